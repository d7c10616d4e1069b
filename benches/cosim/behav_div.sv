`timescale 1fs/1fs

// d_cosim divider: input vector [ring_clk], output vector [div_clk d0 .. d7]
module behav_div #(
    parameter int NINT = 20,
    parameter int NFRAC = 0,
    parameter int GAIN = 800,
    parameter int HIGH_CYCLES = 4
) (
    input  logic       ring_clk,
    output logic [8:0] taps
);

    logic       rst_n = 1'b1;
    logic       div_clk = 1'b0;
    logic [4:0] count = '0;
    logic [4:0] length = 5'(NINT < 16 ? 16 : NINT > 25 ? 25 : NINT);
    logic [3:0] ratio;
    logic [7:0] dtc_code;

    // the shim puts the first output node on the most significant bit
    always_comb begin
        taps[8] = div_clk;
        for (int i = 0; i < 8; i++) taps[7 - i] = dtc_code[i];
    end

    // reset from an initialiser makes no negedge, so assert it after time 0
    initial begin
        #1 rst_n = 1'b0;
        #1 rst_n = 1'b1;
    end

    // div_clk rises on the ring edge that ends a cycle of length edges. The ratio
    // written after div_clk edge k is taken at edge k + 1 and counted up to edge
    // k + 2, as the transistor divider captures it.
    always_ff @(posedge ring_clk) begin
        if (count == length - 5'd1) begin
            count <= '0;
            div_clk <= 1'b1;
            length <= 5'd16 + 5'(ratio);
        end else begin
            count <= count + 5'd1;
            if (count == 5'(HIGH_CYCLES - 1)) div_clk <= 1'b0;
        end
    end

    fracn_dsm dsm (
        .div_clk  (div_clk),
        .rst_n    (rst_n),
        .enable   (1'b1),
        .nint     (5'(NINT)),
        .nfrac    (16'(NFRAC)),
        .gain     (10'(GAIN)),
        .ratio    (ratio),
        .dtc_code (dtc_code)
    );

endmodule
