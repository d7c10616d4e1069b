`timescale 1ps/1ps

module reset_tb;

    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b1;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [15:0] pwdata = '0;
    logic        div_clk = 1'b0;
    logic        early = 1'b0;
    logic        div_running = 1'b0;

    logic [15:0] prdata;
    logic        pready;
    logic        lock;
    logic [3:0]  band;
    logic [2:0]  trim;
    logic [3:0]  icp;
    logic [4:0]  skew;
    logic        preset_en;
    logic        cp_en;
    logic        ring_en;
    logic        gear;
    logic [3:0]  ratio;
    logic [7:0]  dtc_code;

    fracn_logic dut (.*);

    // every output bit in one vector, and the bits ever seen unknown after reset
    localparam int BITS = 16 + 1 + 1 + 4 + 3 + 4 + 5 + 4 + 4 + 8;
    logic [BITS-1:0] outputs;
    logic [BITS-1:0] unknown = '0;
    assign outputs = {prdata, pready, lock, band, trim, icp, skew, preset_en, cp_en, ring_en, gear, ratio, dtc_code};

    always #2000 clk_ref = !clk_ref;
    always #2100 if (div_running) div_clk = !div_clk;
    always @(posedge div_clk) early <= #300 !early;

    integer cycles;
    integer count;

    initial begin
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 200;

        // assert after time 0, so the reset makes an edge
        #1000 rst_n = 1'b0;
        repeat (8) @(posedge clk_ref);
        #100 rst_n = 1'b1;

        // read every address, with the divider clock stopped and then running
        for (int k = 0; k < cycles; k++) begin
            if (k == cycles / 4) div_running = 1'b1;
            @(posedge clk_ref);
            #100;
            psel    = 1'b1;
            penable = k[0];
            paddr   = 8'(k / 2 % 32);
            #1500 unknown = unknown | (outputs ^ outputs);
            @(negedge clk_ref);
            unknown = unknown | (outputs ^ outputs);
        end

        count = 0;
        for (int i = 0; i < BITS; i++) count += (unknown[i] !== 1'b0) ? 1 : 0;
        $display("reset_unknown = %0d", count);
        $finish;
    end

endmodule
