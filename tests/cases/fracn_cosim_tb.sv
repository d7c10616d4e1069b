`timescale 1fs/1fs

// icarus reference of the fracn_cosim wrapper: the clocks of the ngspice demo, one
// line of outputs 1 ns after each div_clk rising edge
module fracn_cosim_tb #(
    parameter int NINT = 20,
    parameter int NFRAC = 0,
    parameter int GAIN = 800,
    parameter int BAND = 8,
    parameter int ICP = 7,
    parameter int SKEW = 0,
    parameter int STEP_FS = 0,
    parameter int GEAR_FS = 0,
    parameter int GEAR_CLOSE = 0,
    parameter int CYCLES = 60,
    // both clocks high from time 0 for this long, over the handover
    parameter int HIGH_FS = 0
);

    logic clk_ref = 1'b0;
    logic div_clk = 1'b0;
    logic early = 1'b0;
    logic [30:0] taps;
    logic [0:0] gear_taps;

    fracn_cosim #(.NINT(NINT), .NFRAC(NFRAC), .GAIN(GAIN), .BAND(BAND), .ICP(ICP), .SKEW(SKEW), .STEP_FS(STEP_FS), .GEAR_FS(GEAR_FS), .GEAR_CLOSE(GEAR_CLOSE)) wrapper (.pins({clk_ref, div_clk, early}), .taps(taps), .gear_taps(gear_taps));

    initial begin
        if (HIGH_FS > 0) begin
            clk_ref = 1'b1;
            div_clk = 1'b1;
            #(HIGH_FS) clk_ref = 1'b0;
            div_clk = 1'b0;
        end
    end

    initial begin
        #1_000_000;
        forever begin
            clk_ref = 1'b1;
            #2_000_000 clk_ref = 1'b0;
            #2_000_000;
        end
    end

    initial begin
        #1_300_000;
        repeat (CYCLES) begin
            div_clk = 1'b1;
            #1_000_000 $display("%0d %b%b", $time, taps, gear_taps);
            #1_000_000 div_clk = 1'b0;
            #2_000_000;
        end
        $finish;
    end

endmodule
