module fracn_divide (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [31:0] dividend,
    input  logic [20:0] divisor,
    output logic [31:0] quotient,
    output logic        done
);

    // restoring division, one quotient bit a cycle
    logic [5:0]  bit_index;
    logic        running;
    logic [31:0] numerator;
    logic [20:0] remainder;
    logic [21:0] shifted;
    logic [20:0] trial;
    logic        fits;

    assign shifted = {remainder, numerator[31]};
    assign fits    = shifted >= {1'b0, divisor};
    assign trial   = 21'(shifted - {1'b0, divisor});

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bit_index <= '0;
            running   <= 1'b0;
            numerator <= '0;
            remainder <= '0;
            quotient  <= '0;
            done      <= 1'b0;
        end else if (start) begin
            bit_index <= 6'd32;
            running   <= 1'b1;
            numerator <= dividend;
            remainder <= '0;
            quotient  <= '0;
            done      <= 1'b0;
        end else if (running) begin
            numerator <= {numerator[30:0], 1'b0};
            if (fits) begin
                remainder <= trial;
                quotient  <= {quotient[30:0], 1'b1};
            end else begin
                remainder <= shifted[20:0];
                quotient  <= {quotient[30:0], 1'b0};
            end
            bit_index <= bit_index - 6'd1;
            if (bit_index == 6'd1) begin
                running <= 1'b0;
                done    <= 1'b1;
            end
        end else begin
            // done is a pulse: a level would still be high on the cycle after the next
            // start and hand that division the last quotient
            done <= 1'b0;
        end
    end

endmodule
