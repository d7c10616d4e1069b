`timescale 1fs/1fs

module fracn_cosim #(
    parameter int NINT = 20,
    parameter int NFRAC = 0,
    parameter int GAIN = 800,
    parameter int BAND = 8,
    parameter int TRIM = 4,
    parameter int ICP = 7,
    parameter int SKEW = 0,
    // time of a bandwidth-calibration step (+16 LSB) forced in the sequencer; 0 is none
    parameter int STEP_FS = 0,
    // time from which the fast-lock gear is forced on; 0 is none
    parameter int GEAR_FS = 0,
    // 1: the close is the sequencer's own close for a new channel, with the fast-lock gear
    parameter int GEAR_CLOSE = 0
) (
    input  logic [2:0]  pins,
    output logic [30:0] taps,
    // the shim masks bits with an int, so a 32nd bit goes in a vector of its own
    output logic [0:0]  gear_taps
);

    logic clk_ref, div_clk, early;
    assign {clk_ref, div_clk, early} = pins;

    // preset register writes run on a clock of the wrapper's own, a few fs long, and both
    // domains go over to clk_ref and div_clk once the modulator is enabled: the logic
    // is then in its close step with the divider domain running, as after a preset
    logic rolling = 1'b1;
    logic roll = 1'b0;
    logic ref_held = 1'b1;
    logic div_held = 1'b1;
    logic clk_logic, div_logic;
    assign clk_logic = rolling ? roll : ref_held ? 1'b0 : clk_ref;
    assign div_logic = rolling ? roll : div_held ? 1'b0 : div_clk;

    // each domain is held low after the handover until its clock is low. A clock that
    // was high at the handover gave its domain an extra edge, and the modulator took a
    // step before its first divider edge.
    initial begin
        wait (!rolling);
        wait (!clk_ref);
        ref_held = 1'b0;
    end

    initial begin
        wait (!rolling);
        wait (!div_clk);
        div_held = 1'b0;
    end

    logic        rst_n = 1'b1;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [15:0] pwdata = '0;
    logic [15:0] prdata;
    logic        pready;
    logic        lock;

    logic [3:0] band, icp, ratio;
    logic [2:0] trim;
    logic [4:0] skew;
    logic       preset_en, cp_en, ring_en, gear;
    logic [7:0] dtc_code;

    fracn_logic dut (
        .clk_ref   (clk_logic),
        .rst_n     (rst_n),
        .psel      (psel),
        .penable   (penable),
        .pwrite    (pwrite),
        .paddr     (paddr),
        .pwdata    (pwdata),
        .prdata    (prdata),
        .pready    (pready),
        .lock      (lock),
        .div_clk   (div_logic),
        .early     (early),
        .band      (band),
        .trim      (trim),
        .icp       (icp),
        .skew      (skew),
        .preset_en (preset_en),
        .cp_en     (cp_en),
        .ring_en   (ring_en),
        .gear      (gear),
        .ratio     (ratio),
        .dtc_code  (dtc_code)
    );

    // the shim puts the first output node on the most significant bit. The outputs hold
    // at zero until the handover and then change once: changes at successive fs during
    // the writes were posted out of order and some never reached ngspice
    always_comb begin
        taps = '0;
        gear_taps = '0;
        if (!rolling) begin
            gear_taps[0] = gear;
            for (int i = 0; i < 4; i++) taps[30 - i] = band[i];
            for (int i = 0; i < 3; i++) taps[26 - i] = trim[i];
            for (int i = 0; i < 4; i++) taps[23 - i] = icp[i];
            for (int i = 0; i < 5; i++) taps[19 - i] = skew[i];
            taps[14] = preset_en;
            taps[13] = cp_en;
            taps[12] = ring_en;
            for (int i = 0; i < 4; i++) taps[11 - i] = ratio[i];
            for (int i = 0; i < 8; i++) taps[7 - i] = dtc_code[i];
        end
    end

    // in Verilator a clock needs one delayed assignment for each edge; it stops with
    // the handover, so that no events are left to step through for the rest of the run
    initial begin
        while (rolling) begin
            #10 roll = 1'b1;
            #10 roll = 1'b0;
        end
    end

    task automatic write(input logic [7:0] address, input int data);
        @(negedge roll);
        psel = 1'b1;
        pwrite = 1'b1;
        paddr = address;
        pwdata = 16'(data);
        @(negedge roll);
        penable = 1'b1;
        @(negedge roll);
        psel = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;
    endtask

    // reset from an initialiser makes no negedge, so assert it after time 0
    initial begin
        #1 rst_n = 1'b0;
        @(negedge roll);
        @(negedge roll);
        rst_n = 1'b1;
        repeat (4) @(negedge roll);
        write(8'h05, ICP);
        write(8'h04, BAND);
        write(8'h06, GAIN);
        write(8'h09, SKEW);
        write(8'h08, TRIM);
        write(8'h01, NINT);
        write(8'h02, NFRAC);
        // enable, start, fallback (TRIM_DEFAULT is the trim), manual
        write(8'h00, 'h27);
        // the manual close runs into lock on the wrapper's clock, where both domains count
        // alike, and a start from lock on the same channel then enters the sequencer's own
        // close, which loads the gear timer. The modulator restarts from reset there.
        if (GEAR_CLOSE != 0) begin
            wait (lock);
            write(8'h00, 'h27);
            wait (gear);
        end
        while (!dut.mod_en_div) @(negedge roll);
        rolling = 1'b0;
    end

    initial begin
        if (STEP_FS > 0) begin
            #(STEP_FS);
            force dut.seq.step_pos = 1'b1;
        end
    end

    initial begin
        if (GEAR_FS > 0) begin
            #(GEAR_FS);
            force dut.seq.gear = 1'b1;
        end
    end

endmodule
