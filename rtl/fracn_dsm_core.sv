module fracn_dsm_core (
    input  logic        div_clk,
    input  logic        rst_n,
    input  logic        enable,
    // nint and nfrac must hold still while enable is high
    input  logic [4:0]  nint,
    input  logic [15:0] nfrac,
    input  logic [9:0]  gain,
    output logic [3:0]  ratio,
    output logic [7:0]  dtc_code,
    output logic [15:0] residue
);

    localparam logic [8:0] CODE_BIAS = 9'd16;
    localparam logic [5:0] RATIO_MIN = 6'd16;
    localparam logic [5:0] RATIO_MAX = 6'd25;

    logic [17:0] shaper;
    logic        borrow;

    // next residue and borrow
    logic [16:0] difference;
    logic [15:0] residue_next;
    logic        borrow_next;

    assign difference   = {1'b0, residue} - {1'b0, nfrac};
    assign residue_next = difference[15:0];
    assign borrow_next  = difference[16];

    // code of the residue held before this edge
    logic [25:0] product;
    logic [18:0] shaper_sum;
    logic [8:0]  code_sum;
    logic [7:0]  code_next;

    assign product    = gain * residue;
    assign shaper_sum = {1'b0, shaper} + {1'b0, product[17:0]};
    assign code_sum   = CODE_BIAS + {1'b0, product[25:18]} + {8'd0, shaper_sum[18]};
    assign code_next  = code_sum[8] ? 8'd255 : code_sum[7:0];

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            residue  <= '0;
            shaper   <= '0;
            borrow   <= 1'b0;
            dtc_code <= CODE_BIAS[7:0];
        end else if (!enable) begin
            residue  <= '0;
            shaper   <= '0;
            borrow   <= 1'b0;
            dtc_code <= CODE_BIAS[7:0];
        end else begin
            residue  <= residue_next;
            shaper   <= shaper_sum[17:0];
            borrow   <= borrow_next;
            dtc_code <= code_next;
        end
    end

    // ratio follows nint through this adder, so its reset value needs no register load
    // modulus with clamp
    logic [5:0] ratio_sum;
    logic [5:0] ratio_clamped;

    assign ratio_sum = {1'b0, nint} + {5'd0, borrow};

    always_comb begin
        if (ratio_sum < RATIO_MIN)
            ratio_clamped = RATIO_MIN;
        else if (ratio_sum > RATIO_MAX)
            ratio_clamped = RATIO_MAX;
        else
            ratio_clamped = ratio_sum;
    end

    assign ratio = 4'(ratio_clamped - RATIO_MIN);

endmodule
