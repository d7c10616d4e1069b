`timescale 1fs/1fs

// d_cosim wrapper: input vector [div_clk], output vector [p0 p1 p2 p3 d0 .. d7]
module dsm_cosim #(
    parameter int NINT = 20,
    parameter int NFRAC = 0,
    parameter int GAIN = 800,
    parameter int RELEASE_FS = 10_000
) (
    input  logic        div_clk,
    output logic [11:0] taps
);

    logic       rst_n = 1'b1;
    logic [3:0] ratio;
    logic [7:0] dtc_code;

    // the shim puts the first output node on the most significant bit
    always_comb begin
        for (int i = 0; i < 4; i++) taps[11 - i] = ratio[i];
        for (int i = 0; i < 8; i++) taps[7 - i] = dtc_code[i];
    end

    // reset from an initialiser makes no negedge, so assert it after time 0
    initial begin
        #1 rst_n = 1'b0;
        #(RELEASE_FS) rst_n = 1'b1;
    end

    // the settings arrive just after time 0: the verilator shim reports only outputs
    // that change, so a ratio bit set by constants alone never reached ngspice
    logic [4:0]  nint = '0;
    logic [15:0] nfrac = '0;
    logic [9:0]  gain = '0;
    initial begin
        #1;
        nint = 5'(NINT);
        nfrac = 16'(NFRAC);
        gain = 10'(GAIN);
    end

    fracn_dsm dsm (
        .div_clk  (div_clk),
        .rst_n    (rst_n),
        .enable   (1'b1),
        .nint     (nint),
        .nfrac    (nfrac),
        .gain     (gain),
        .ratio    (ratio),
        .dtc_code (dtc_code)
    );

endmodule
