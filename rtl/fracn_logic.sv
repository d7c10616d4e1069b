module fracn_logic (
    input  logic        clk_ref,
    input  logic        rst_n,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,
    output logic        lock,

    input  logic        div_clk,
    input  logic        early,

    output logic [3:0]  band,
    output logic [2:0]  trim,
    output logic [3:0]  icp,
    output logic [4:0]  skew,
    output logic        preset_en,
    output logic        cp_en,
    output logic        ring_en,
    output logic        gear,
    output logic [3:0]  ratio,
    output logic [7:0]  dtc_code
);

    localparam logic [9:0] GAIN_RESET = 10'd299;

    // reference domain
    logic        enable;
    logic        fallback;
    logic        lms_en;
    logic        bwcal_en;
    logic        manual;
    logic        start;
    logic [4:0]  nint;
    logic [15:0] nfrac;
    logic [3:0]  mu;
    logic [2:0]  trim_default;
    logic [47:0] trim_table;
    logic        band_we;
    logic        icp_we;
    logic [3:0]  icp_stored;
    logic        skew_we;
    logic        gain_we;
    logic        lol_clear;
    logic [9:0]  wdata;

    logic [3:0]  state;
    logic        busy;
    logic        quiet;
    logic        lol;
    logic        search_fail;
    logic        cal_fail;
    logic [9:0]  gain_shadow;

    logic        mod_en;
    logic        lms_run;
    logic        step_pos;
    logic        step_neg;
    logic [4:0]  nint_active;
    logic [15:0] nfrac_active;
    logic        gain_toggle;
    logic [9:0]  gain_load;
    logic        gain_load_fine;

    logic        early_ref;
    logic [11:0] div_count_ref;
    logic        gain_valid;
    logic [9:0]  gain_readback;
    logic        gain_limit_ref;
    logic        gain_settled_ref;

    assign wdata = pwdata[9:0];

    fracn_regs regs (
        .clk_ref      (clk_ref),
        .rst_n        (rst_n),
        .psel         (psel),
        .penable      (penable),
        .pwrite       (pwrite),
        .paddr        (paddr),
        .pwdata       (pwdata),
        .prdata       (prdata),
        .pready       (pready),
        .state        (state),
        .busy         (busy),
        .quiet        (quiet),
        .lock         (lock),
        .lol          (lol),
        .search_fail  (search_fail),
        .cal_fail     (cal_fail),
        .band         (band),
        .icp          (icp_stored),
        .skew         (skew),
        .gain         (gain_shadow),
        .enable       (enable),
        .fallback     (fallback),
        .lms_en       (lms_en),
        .bwcal_en     (bwcal_en),
        .manual       (manual),
        .start        (start),
        .nint         (nint),
        .nfrac        (nfrac),
        .mu           (mu),
        .trim_default (trim_default),
        .trim_table   (trim_table),
        .band_we      (band_we),
        .icp_we       (icp_we),
        .skew_we      (skew_we),
        .gain_we      (gain_we),
        .lol_clear    (lol_clear)
    );

    fracn_seq #(.GAIN_RESET(GAIN_RESET)) seq (
        .clk_ref       (clk_ref),
        .rst_n         (rst_n),
        .enable        (enable),
        .lms_en        (lms_en),
        .bwcal_en      (bwcal_en),
        .manual        (manual),
        .start         (start),
        .nint          (nint),
        .nfrac         (nfrac),
        .band_we       (band_we),
        .icp_we        (icp_we),
        .skew_we       (skew_we),
        .gain_we       (gain_we),
        .wdata         (wdata),
        .lol_clear     (lol_clear),
        .early         (early_ref),
        .div_count     (div_count_ref),
        .gain_valid    (gain_valid),
        .gain_readback (gain_readback),
        .gain_limit    (gain_limit_ref),
        .gain_settled  (gain_settled_ref),
        .state         (state),
        .busy          (busy),
        .quiet         (quiet),
        .lock          (lock),
        .lol           (lol),
        .search_fail   (search_fail),
        .cal_fail      (cal_fail),
        .gain_shadow   (gain_shadow),
        .band          (band),
        .icp           (icp),
        .icp_stored    (icp_stored),
        .skew          (skew),
        .preset_en     (preset_en),
        .cp_en         (cp_en),
        .ring_en       (ring_en),
        .gear          (gear),
        .mod_en        (mod_en),
        .lms_run       (lms_run),
        .step_pos      (step_pos),
        .step_neg      (step_neg),
        .nint_active   (nint_active),
        .nfrac_active  (nfrac_active),
        .gain_toggle   (gain_toggle),
        .gain_load     (gain_load),
        .gain_load_fine(gain_load_fine)
    );

    // trim of the band in use
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) trim <= 3'd4;
        else        trim <= fallback ? trim_default : trim_table[3 * band +: 3];
    end

    // divider domain reset: asserted with rst_n, released on div_clk
    logic [1:0] div_reset;
    logic       div_rst_n;

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) div_reset <= '0;
        else        div_reset <= {div_reset[0], 1'b1};
    end
    assign div_rst_n = div_reset[1];

    // into the divider domain: level bits, and the gain load as a toggle
    logic        mod_en_div;
    logic        lms_run_div;
    logic        step_pos_div;
    logic        step_neg_div;
    logic        gain_toggle_div;
    logic        gain_toggle_seen;
    logic        gain_load_div;
    logic [3:0]  mu_div;

    fracn_sync #(.WIDTH(5)) to_div (
        .clk   (div_clk),
        .rst_n (div_rst_n),
        .d     ({mod_en, lms_run, step_pos, step_neg, gain_toggle}),
        .q     ({mod_en_div, lms_run_div, step_pos_div, step_neg_div, gain_toggle_div})
    );

    // mu is used only on the commit edge of an LMS window, so a write that lands on that
    // edge can mix old and new bits for one update at most
    fracn_sync #(.WIDTH(4), .RESET(4'd8)) mu_to_div (
        .clk   (div_clk),
        .rst_n (div_rst_n),
        .d     (mu),
        .q     (mu_div)
    );

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) gain_toggle_seen <= 1'b0;
        else            gain_toggle_seen <= gain_toggle_div;
    end
    assign gain_load_div = gain_toggle_div != gain_toggle_seen;

    // modulator and DTC code
    logic [9:0]  gain;
    logic [7:0]  code;
    logic [15:0] residue;
    logic        fractional_div;

    assign fractional_div = nfrac_active != '0;

    fracn_dsm_core dsm (
        .div_clk  (div_clk),
        .rst_n    (div_rst_n),
        .enable   (mod_en_div),
        .nint     (nint_active),
        .nfrac    (nfrac_active),
        .gain     (gain),
        .ratio    (ratio),
        .dtc_code (code),
        .residue  (residue)
    );

    // bandwidth steps of +-16 LSB; the code bias of 16 keeps both inside 0..255
    logic [8:0] stepped;
    assign stepped  = {1'b0, code} + (step_pos_div ? 9'd16 : 9'd0) - (step_neg_div ? 9'd16 : 9'd0);
    assign dtc_code = step_neg_div && code < 8'd16 ? 8'd0 : stepped[8] ? 8'd255 : stepped[7:0];

    // gain by LMS
    logic gain_changed;
    logic gain_settled;
    logic gain_at_limit;

    fracn_lms #(.GAIN_RESET(GAIN_RESET)) lms (
        .div_clk    (div_clk),
        .rst_n      (div_rst_n),
        .run        (lms_run_div),
        .fractional (fractional_div),
        .early      (early),
        .residue    (residue),
        .mu         (mu_div),
        .load       (gain_load_div),
        .load_gain  (gain_load),
        .load_fine  (gain_load_fine),
        .gain       (gain),
        .changed    (gain_changed),
        .settled    (gain_settled),
        .at_limit   (gain_at_limit)
    );

    // back to the reference domain: gain by toggle, edge count in Gray code
    logic [9:0]  gain_hold;
    logic        gain_hold_toggle;
    logic [11:0] div_count;
    logic [11:0] div_gray;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            gain_hold        <= GAIN_RESET;
            gain_hold_toggle <= 1'b0;
            div_count        <= '0;
            div_gray         <= '0;
        end else begin
            if (gain_changed) begin
                gain_hold        <= gain;
                gain_hold_toggle <= !gain_hold_toggle;
            end
            div_count <= div_count + 12'd1;
            div_gray  <= (div_count + 12'd1) ^ ((div_count + 12'd1) >> 1);
        end
    end

    logic        gain_hold_toggle_ref;
    logic        gain_hold_toggle_seen;
    logic [11:0] div_gray_ref;

    fracn_sync #(.WIDTH(15)) to_ref (
        .clk   (clk_ref),
        .rst_n (rst_n),
        .d     ({early, gain_at_limit, gain_settled, div_gray}),
        .q     ({early_ref, gain_limit_ref, gain_settled_ref, div_gray_ref})
    );

    fracn_sync to_ref_toggle (
        .clk   (clk_ref),
        .rst_n (rst_n),
        .d     (gain_hold_toggle),
        .q     (gain_hold_toggle_ref)
    );

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) gain_hold_toggle_seen <= 1'b0;
        else        gain_hold_toggle_seen <= gain_hold_toggle_ref;
    end
    assign gain_valid    = gain_hold_toggle_ref != gain_hold_toggle_seen;
    assign gain_readback = gain_hold;

    always_comb begin
        for (int i = 0; i < 12; i++) div_count_ref[i] = ^(div_gray_ref >> i);
    end

endmodule
