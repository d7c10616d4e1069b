module fracn_dsm (
    input  logic        div_clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [4:0]  nint,
    input  logic [15:0] nfrac,
    input  logic [9:0]  gain,
    output logic [3:0]  ratio,
    output logic [7:0]  dtc_code
);

    // the residue is left open here; fracn_logic takes it from the core for LMS
    /* verilator lint_off PINCONNECTEMPTY */
    fracn_dsm_core core (
        .div_clk  (div_clk),
        .rst_n    (rst_n),
        .enable   (enable),
        .nint     (nint),
        .nfrac    (nfrac),
        .gain     (gain),
        .ratio    (ratio),
        .dtc_code (dtc_code),
        .residue  ()
    );
    /* verilator lint_on PINCONNECTEMPTY */

endmodule
