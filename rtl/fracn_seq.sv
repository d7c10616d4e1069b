module fracn_seq #(
    parameter logic [9:0] GAIN_RESET = 10'd299
) (
    input  logic        clk_ref,
    input  logic        rst_n,

    // control from the registers
    input  logic        enable,
    input  logic        lms_en,
    input  logic        bwcal_en,
    input  logic        manual,
    input  logic        start,
    input  logic [4:0]  nint,
    input  logic [15:0] nfrac,
    input  logic        band_we,
    input  logic        icp_we,
    input  logic        skew_we,
    input  logic        gain_we,
    input  logic [9:0]  wdata,
    input  logic        lol_clear,

    // from the divider domain, synchronised
    input  logic        early,
    input  logic [11:0] div_count,
    input  logic        gain_valid,
    input  logic [9:0]  gain_readback,
    input  logic        gain_limit,
    input  logic        gain_settled,

    // status
    output logic [3:0]  state,
    output logic        busy,
    output logic        quiet,
    output logic        lock,
    output logic        lol,
    output logic        search_fail,
    output logic        cal_fail,
    output logic [9:0]  gain_shadow,

    // controls
    output logic [3:0]  band,
    output logic [3:0]  icp,
    output logic [3:0]  icp_stored,
    output logic [4:0]  skew,
    output logic        preset_en,
    output logic        cp_en,
    output logic        ring_en,
    output logic        gear,
    output logic        mod_en,
    output logic        lms_run,
    output logic        step_pos,
    output logic        step_neg,
    output logic [4:0]  nint_active,
    output logic [15:0] nfrac_active,
    output logic        gain_toggle,
    output logic [9:0]  gain_load,
    output logic        gain_load_fine
);

    typedef enum logic [3:0] {
        IDLE    = 4'd0,
        PRESET  = 4'd1,
        SEARCH  = 4'd2,
        CLOSE   = 4'd3,
        FLOCK   = 4'd4,
        NULL    = 4'd5,
        LMS     = 4'd6,
        BWCAL   = 4'd7,
        LOCKED  = 4'd8,
        CHANNEL = 4'd9,
        FAIL    = 4'd10
    } state_t;

    state_t current;
    assign state = current;
    assign busy  = !(current == IDLE || current == LOCKED || current == FAIL);
    assign quiet = current == IDLE || current == FAIL;

    // counts of the steps, in reference cycles
    localparam logic [11:0] PRESET_CYCLES    = 12'd50;
    localparam logic [11:0] PRESET_TIMEOUT   = 12'd562;
    localparam logic [8:0]  PRESET_WINDOW    = 9'd32;
    localparam logic [8:0]  TRIAL_SETTLE     = 9'd16;
    localparam logic [8:0]  TRIAL_WINDOW     = 9'd128;
    localparam logic [11:0] TRIAL_TARGET     = 12'd128;
    localparam logic [11:0] TRIAL_STOPPED    = 12'd64;
    localparam logic [8:0]  CLOSE_CYCLES     = 9'd8;
    localparam logic [8:0]  LOCK_WINDOW      = 9'd256;
    localparam logic [11:0] FLOCK_TIMEOUT    = 12'd2048;
    localparam logic [8:0]  NULL_WINDOW      = 9'd16;
    localparam logic [6:0]  NULL_TIMEOUT     = 7'd64;
    localparam logic [11:0] LMS_TIMEOUT      = 12'd4095;
    localparam logic [11:0] STEP_CYCLES      = 12'd96;
    localparam logic [11:0] STEP_LATENCY     = 12'd6;
    localparam logic [11:0] STEP_TIMEOUT     = 12'd64;
    localparam logic [9:0]  BW_LATENCY_SUM   = 10'd44;
    localparam logic [20:0] BW_TARGET_SUM    = 21'd148;
    localparam logic [8:0]  LOL_MASK         = 9'd256;
    localparam logic [9:0]  GAIN_MIN         = 10'd32;
    localparam logic [9:0]  GAIN_MAX         = 10'd956;
    localparam logic [8:0]  GEAR_CYCLES      = 9'd448;

    // window counts of divider edges
    logic [8:0]  window;
    logic [11:0] snapshot;
    logic [11:0] count;
    logic [11:0] previous;
    logic        have_previous;
    assign count = div_count - snapshot;

    logic [11:0] timer;
    logic [3:0]  substep;
    logic [1:0]  bit_index;
    logic [2:0]  good_windows;
    logic        relock;
    logic        retry;
    logic        manual_run;
    logic [1:0]  cal_stage;
    logic [20:0] n_search;

    // offset null
    logic [8:0]  highs;
    logic [8:0]  highs_total;
    logic [6:0]  null_windows;
    logic        null_stepped;
    logic        null_down;
    assign highs_total = highs + {8'd0, early};

    // bandwidth steps
    logic [2:0]  step_index;
    logic        step_found;
    logic        step_armed;
    logic [6:0]  step_count;
    logic [9:0]  step_sum;
    logic [3:0]  step_fails;
    logic        step_up;
    assign step_up = step_index[1:0] == 2'd0 || step_index[1:0] == 2'd3;

    logic [8:0]  lol_mask;

    logic [9:0]  step_total;
    logic [9:0]  step_excess;
    assign step_total  = step_sum + {3'd0, step_count};
    assign step_excess = step_total > BW_LATENCY_SUM ? step_total - BW_LATENCY_SUM : '0;

    // trial of the band search
    logic [3:0]  trial_bit;
    logic [3:0]  kept_band;
    logic        too_fast;
    assign trial_bit = 4'b0001 << bit_index;
    assign too_fast  = count > TRIAL_TARGET || count < TRIAL_STOPPED;
    assign kept_band = too_fast ? band : band & ~trial_bit;

    // decision of one null window
    logic        null_high;
    logic        null_low;
    logic        null_rail;
    logic        null_finished;
    assign null_high     = highs_total > (NULL_WINDOW >> 1);
    assign null_low      = highs_total < (NULL_WINDOW >> 1);
    assign null_rail     = (null_high && skew == 5'b10000) || (null_low && skew == 5'b01111);
    assign null_finished = !(null_high || null_low) || null_rail
                           || (null_stepped && null_down != null_high)
                           || null_windows == NULL_TIMEOUT - 7'd1;

    // divider for the bandwidth and channel ratios
    logic        divide_start;
    logic [31:0] dividend;
    logic [20:0] divisor;
    logic [31:0] quotient;
    logic        divide_done;

    fracn_divide divide (
        .clk      (clk_ref),
        .rst_n    (rst_n),
        .start    (divide_start),
        .dividend (dividend),
        .divisor  (divisor),
        .quotient (quotient),
        .done     (divide_done)
    );

    // channels
    logic [20:0] n_active;
    logic [20:0] n_staged;
    logic [20:0] n_distance;
    logic [26:0] n_scaled_distance;
    logic        far_move;
    logic        fractional;
    assign n_active          = {nint_active, nfrac_active};
    assign n_staged          = {nint, nfrac};
    assign n_distance        = n_staged > n_search ? n_staged - n_search : n_search - n_staged;
    assign n_scaled_distance = {1'b0, n_distance, 5'd0} + {3'd0, n_distance, 3'd0};
    assign far_move          = n_scaled_distance > {6'd0, n_search};
    assign fractional        = nfrac_active != '0;

    // channel that the gain in use belongs to; 0 for a preset gain
    logic [20:0] n_gain;
    logic        gain_scaling;
    logic [31:0] gain_rescaled;
    assign gain_rescaled = 32'(gain_shadow) * 32'(n_gain) + 32'(n_staged >> 1);

    logic [9:0]  gain_scaled;
    assign gain_scaled = quotient > 32'(GAIN_MAX) ? GAIN_MAX :
                         quotient < 32'(GAIN_MIN) ? GAIN_MIN : quotient[9:0];

    logic [3:0]  icp_scaled;
    assign icp_scaled = quotient > 32'd16 ? 4'd15 : quotient == 32'd0 ? 4'd0 : 4'(quotient - 32'd1);

    // fast-lock gear: three times the stored pump current and R lowered by rgear for the
    // first cycles of a close, so vc slews to a lock point far from the preset three
    // times faster. gear is its own flop, high exactly while the timer runs, because it
    // switches the filter's resistor and a decode of the counting timer could glitch.
    logic [8:0]  gear_timer;
    logic [5:0]  gear_sum;
    logic [3:0]  gear_icp;
    assign gear_sum = 6'(icp_stored) * 6'd3 + 6'd2;
    assign gear_icp = gear_sum > 6'd15 ? 4'd15 : gear_sum[3:0];
    assign icp      = gear ? gear_icp : icp_stored;

    // outputs of each step
    always_comb begin
        ring_en   = 1'b1;
        preset_en = 1'b0;
        cp_en     = 1'b1;
        mod_en    = 1'b1;
        lms_run   = 1'b0;
        case (current)
            IDLE: begin
                ring_en = 1'b0;
                cp_en   = 1'b0;
                mod_en  = 1'b0;
            end
            PRESET, SEARCH: begin
                preset_en = 1'b1;
                cp_en     = 1'b0;
            end
            FAIL: begin
                preset_en = 1'b1;
                cp_en     = 1'b0;
                mod_en    = 1'b0;
            end
            CHANNEL: mod_en = substep < 4'd2;
            NULL:    lms_run = lms_en && cal_stage != 2'd0;
            LMS, LOCKED: lms_run = lms_en;
            default: ;
        endcase
    end

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            current       <= IDLE;
            lock          <= 1'b0;
            lol           <= 1'b0;
            search_fail   <= 1'b0;
            cal_fail      <= 1'b0;
            gain_shadow   <= GAIN_RESET;
            band          <= 4'd8;
            icp_stored    <= 4'd7;
            gear_timer    <= '0;
            gear          <= 1'b0;
            skew          <= 5'd0;
            step_pos      <= 1'b0;
            step_neg      <= 1'b0;
            nint_active   <= 5'd20;
            nfrac_active  <= '0;
            gain_toggle   <= 1'b0;
            gain_load     <= GAIN_RESET;
            gain_load_fine <= 1'b0;
            n_gain        <= '0;
            gain_scaling  <= 1'b0;
            window        <= '0;
            snapshot      <= '0;
            previous      <= '0;
            have_previous <= 1'b0;
            timer         <= '0;
            substep       <= '0;
            bit_index     <= '0;
            good_windows  <= '0;
            relock        <= 1'b0;
            retry         <= 1'b0;
            manual_run    <= 1'b0;
            cal_stage     <= '0;
            n_search      <= {5'd20, 16'd0};
            highs         <= '0;
            null_windows  <= '0;
            null_stepped  <= 1'b0;
            null_down     <= 1'b0;
            step_index    <= '0;
            step_found    <= 1'b0;
            step_armed    <= 1'b0;
            step_count    <= '0;
            step_sum      <= '0;
            step_fails    <= '0;
            lol_mask      <= '0;
            divide_start  <= 1'b0;
            dividend      <= '0;
            divisor       <= '0;
        end else begin
            divide_start <= 1'b0;
            timer        <= timer + 12'd1;
            if (gear_timer != '0) gear_timer <= gear_timer - 9'd1;
            if (gear_timer == 9'd1) gear <= 1'b0;
            window       <= window + 9'd1;

            // preset writes, accepted by the registers only while quiet
            if (band_we) band <= wdata[3:0];
            if (icp_we)  icp_stored  <= wdata[3:0];
            if (skew_we) skew <= wdata[4:0];
            // a preset gain is loaded by the next start
            if (gain_we) begin
                gain_shadow  <= wdata[9:0];
                n_gain       <= '0;
                gain_scaling <= 1'b0;
            end else if (gain_scaling && divide_done) begin
                gain_shadow    <= gain_scaled;
                gain_load      <= gain_scaled;
                gain_load_fine <= 1'b0;
                gain_toggle    <= !gain_toggle;
                gain_scaling   <= 1'b0;
                n_gain         <= n_active;
            end else if (gain_valid) begin
                gain_shadow <= gain_readback;
            end

            if (lol_clear) lol <= 1'b0;
            if (gain_limit && lms_run) cal_fail <= 1'b1;

            case (current)
                IDLE, FAIL: begin
                    lock <= 1'b0;
                    if (start) begin
                        search_fail  <= 1'b0;
                        cal_fail     <= 1'b0;
                        nint_active  <= nint;
                        nfrac_active <= nfrac;
                        // every cold start loads a gain with the LMS gear at its start, which
                        // clears the settled flag of the last calibration. A held gain is
                        // scaled by N_gain / N_new and lands when the division is done.
                        if (n_gain == '0) begin
                            gain_load      <= gain_shadow;
                            gain_load_fine <= 1'b0;
                            gain_toggle    <= !gain_toggle;
                            n_gain         <= n_staged;
                        end else begin
                            dividend     <= gain_rescaled;
                            divisor      <= n_staged;
                            divide_start <= 1'b1;
                            gain_scaling <= 1'b1;
                        end
                        retry        <= 1'b1;
                        relock       <= 1'b0;
                        cal_stage    <= '0;
                        manual_run   <= manual;
                        timer        <= '0;
                        window       <= '0;
                        snapshot     <= div_count;
                        have_previous <= 1'b0;
                        if (manual) current <= CLOSE;
                        else        current <= PRESET;
                    end
                end

                // vc and C1 to mid-window; a cold start also waits for the count to settle
                PRESET: begin
                    if (relock) begin
                        if (timer == PRESET_CYCLES - 12'd1) begin
                            window     <= '0;
                            gear_timer <= GEAR_CYCLES;
                            gear       <= 1'b1;
                            current    <= CLOSE;
                        end
                    end else if (timer < PRESET_CYCLES) begin
                        window   <= '0;
                        snapshot <= div_count;
                    end else if (window == PRESET_WINDOW - 9'd1) begin
                        window        <= '0;
                        snapshot      <= div_count;
                        previous      <= count;
                        have_previous <= 1'b1;
                        if ((have_previous && (count - previous + 12'd1) <= 12'd2)
                                || timer >= PRESET_TIMEOUT) begin
                            band      <= 4'b1000;
                            bit_index <= 2'd3;
                            substep   <= '0;
                            current   <= SEARCH;
                        end
                    end
                end

                // binary search; a count under half the target is a divider that stopped
                // above its range, which reads like a slow ring, so it moves to a slower band
                SEARCH: begin
                    if (substep == 4'd0) begin
                        if (window == TRIAL_SETTLE - 9'd1) begin
                            window   <= '0;
                            snapshot <= div_count;
                            substep  <= 4'd1;
                        end
                    end else if (window == TRIAL_WINDOW - 9'd1) begin
                        window  <= '0;
                        substep <= '0;
                        if (bit_index == 2'd0) begin
                            band     <= kept_band;
                            n_search   <= n_active;
                            gear_timer <= GEAR_CYCLES;
                            gear       <= 1'b1;
                            current    <= CLOSE;
                        end else begin
                            band      <= kept_band | (trial_bit >> 1);
                            bit_index <= bit_index - 2'd1;
                        end
                    end
                end

                CLOSE: begin
                    if (window == CLOSE_CYCLES - 9'd1) begin
                        window       <= '0;
                        snapshot     <= div_count;
                        timer        <= '0;
                        good_windows <= '0;
                        current      <= FLOCK;
                    end
                end

                // four windows in a row of 256 +- 1 divider edges
                FLOCK: begin
                    if (window == LOCK_WINDOW - 9'd1) begin
                        window   <= '0;
                        snapshot <= div_count;
                        if (count >= 12'd255 && count <= 12'd257) good_windows <= good_windows + 3'd1;
                        else good_windows <= '0;
                    end
                    if (window == LOCK_WINDOW - 9'd1 && count >= 12'd255 && count <= 12'd257
                            && good_windows == 3'd3) begin
                        if (relock) begin
                            lol_mask <= LOL_MASK;
                            lock     <= 1'b1;
                            current  <= LOCKED;
                        end else begin
                            cal_stage    <= '0;
                            highs        <= '0;
                            null_windows <= '0;
                            null_stepped <= 1'b0;
                            current      <= NULL;
                        end
                    end else if (timer == FLOCK_TIMEOUT - 12'd1
                            || (window == LOCK_WINDOW - 9'd1 && count < TRIAL_TARGET)) begin
                        timer <= '0;
                        if (retry) begin
                            retry         <= 1'b0;
                            relock        <= 1'b0;
                            have_previous <= 1'b0;
                            current       <= PRESET;
                        end else begin
                            search_fail <= 1'b1;
                            current     <= FAIL;
                        end
                    end
                end

                // sign-sign null of the skew trim until early is high half the time
                NULL: begin
                    if (manual_run) begin
                        window <= '0;
                        timer  <= '0;
                        if (cal_stage == 2'd0 && lms_en && fractional) current <= LMS;
                        else if (cal_stage != 2'd2 && bwcal_en) current <= BWCAL;
                        else begin
                            lol_mask <= LOL_MASK;
                            lock     <= 1'b1;
                            current  <= LOCKED;
                        end
                        cal_stage  <= cal_stage == 2'd0 && lms_en && fractional ? 2'd1 : 2'd2;
                        step_index <= '0;
                        step_sum   <= '0;
                        step_fails <= '0;
                        step_found <= 1'b0;
                    end else if (window == NULL_WINDOW - 9'd1) begin
                        window       <= '0;
                        highs        <= '0;
                        null_windows <= null_windows + 7'd1;
                        if (null_rail) cal_fail <= 1'b1;
                        if (!null_finished) begin
                            skew         <= null_high ? skew - 5'd1 : skew + 5'd1;
                            null_down    <= null_high;
                            null_stepped <= 1'b1;
                        end
                        if (null_finished) begin
                            null_stepped <= 1'b0;
                            null_windows <= '0;
                            timer        <= '0;
                            step_index   <= '0;
                            step_sum     <= '0;
                            step_fails   <= '0;
                            step_found   <= 1'b0;
                            if (cal_stage == 2'd0 && lms_en && fractional) begin
                                cal_stage <= 2'd1;
                                current   <= LMS;
                            end else if (cal_stage != 2'd2 && bwcal_en) begin
                                cal_stage <= 2'd2;
                                current   <= BWCAL;
                            end else begin
                                lol_mask <= LOL_MASK;
                                lock     <= 1'b1;
                                window   <= '0;
                                snapshot <= div_count;
                                current  <= LOCKED;
                            end
                        end
                    end else begin
                        highs <= highs_total;
                    end
                end

                // until the gain has turned six times, five drops of the LMS gear and a turn at the fine step
                LMS: begin
                    if (gain_settled || timer == LMS_TIMEOUT) begin
                        window       <= '0;
                        highs        <= '0;
                        null_windows <= '0;
                        null_stepped <= 1'b0;
                        current      <= NULL;
                    end
                end

                // eight 16 LSB steps of the DTC code, counting cycles to the first crossing
                BWCAL: begin
                    if (substep == 4'd1) begin
                        if (divide_done) begin
                            icp_stored     <= icp_scaled;
                            substep <= '0;
                            window  <= '0;
                            highs   <= '0;
                            null_windows <= '0;
                            null_stepped <= 1'b0;
                            current <= NULL;
                        end
                    end else begin
                        if (timer == 12'd0) begin
                            step_pos   <= step_index[1:0] == 2'd0;
                            step_neg   <= step_index[1:0] == 2'd2;
                            step_armed <= 1'b0;
                        end
                        // armed once early shows the step, then counted to its first crossing
                        if (!step_armed && timer >= STEP_LATENCY && early == step_up) step_armed <= 1'b1;
                        if (!step_found && step_armed && early == !step_up) begin
                            step_found <= 1'b1;
                            step_count <= timer[6:0];
                        end else if (!step_found && timer == STEP_TIMEOUT) begin
                            step_found <= 1'b1;
                            step_count <= 7'd64;
                            step_fails <= step_fails + 4'd1;
                        end
                        if (timer == STEP_CYCLES - 12'd1) begin
                            timer      <= '0;
                            step_found <= 1'b0;
                            step_armed <= 1'b0;
                            step_sum   <= step_sum + {3'd0, step_count};
                            step_index <= step_index + 3'd1;
                            if (step_index == 3'd7) begin
                                if (step_fails != '0) begin
                                    cal_fail     <= 1'b1;
                                    window       <= '0;
                                    highs        <= '0;
                                    null_windows <= '0;
                                    null_stepped <= 1'b0;
                                    current      <= NULL;
                                end else begin
                                    dividend     <= 32'({1'b0, icp_stored} + 5'd1) * 32'(step_excess)
                                                    + 32'(BW_TARGET_SUM >> 1);
                                    divisor      <= BW_TARGET_SUM;
                                    divide_start <= 1'b1;
                                    substep      <= 4'd1;
                                end
                            end
                        end
                    end
                end

                // count windows; lol masked after calibration steps; background null
                LOCKED: begin
                    if (lol_mask != '0) lol_mask <= lol_mask - 9'd1;
                    if (window == LOCK_WINDOW - 9'd1) begin
                        window   <= '0;
                        snapshot <= div_count;
                        highs    <= '0;
                        if (!manual_run) begin
                            if (highs_total > 9'd160 && skew != 5'b10000) skew <= skew - 5'd1;
                            else if (highs_total < 9'd96 && skew != 5'b01111) skew <= skew + 5'd1;
                        end
                    end else begin
                        highs <= highs_total;
                    end
                    if (start) begin
                        lock    <= 1'b0;
                        timer   <= '0;
                        substep <= '0;
                        current <= CHANNEL;
                    end else if (window == LOCK_WINDOW - 9'd1 && lol_mask == '0
                            && (count < 12'd254 || count > 12'd258)) begin
                        lock    <= 1'b0;
                        lol     <= 1'b1;
                        relock  <= 1'b1;
                        retry   <= 1'b1;
                        timer   <= '0;
                        current <= PRESET;
                    end
                end

                // new channel: gain scaled by N_old / N_new, modulator off while N changes
                CHANNEL: begin
                    case (substep)
                        4'd0: if (timer == 12'd7) begin
                            dividend     <= gain_rescaled;
                            divisor      <= n_staged;
                            divide_start <= 1'b1;
                            substep      <= 4'd1;
                        end
                        4'd1: if (divide_done) begin
                            gain_load      <= gain_scaled;
                            gain_load_fine <= 1'b1;
                            timer     <= '0;
                            substep   <= 4'd2;
                        end
                        4'd2: if (timer == 12'd3) begin
                            nint_active  <= nint;
                            nfrac_active <= nfrac;
                            gain_toggle  <= !gain_toggle;
                            gain_shadow  <= gain_load;
                            n_gain       <= n_staged;
                            timer        <= '0;
                            substep      <= 4'd3;
                        end
                        default: if (timer == 12'd3) begin
                            substep      <= '0;
                            window       <= '0;
                            snapshot     <= div_count;
                            timer        <= '0;
                            relock       <= 1'b0;
                            retry        <= 1'b1;
                            have_previous <= 1'b0;
                            if (far_move) current <= PRESET;
                            else begin
                                gear_timer <= GEAR_CYCLES;
                                gear       <= 1'b1;
                                current    <= CLOSE;
                            end
                        end
                    endcase
                end

                default: current <= IDLE;
            endcase

            if (current != BWCAL) begin
                step_pos <= 1'b0;
                step_neg <= 1'b0;
            end

            if (!enable) begin
                lock       <= 1'b0;
                gear_timer <= '0;
                gear       <= 1'b0;
                current    <= IDLE;
            end
        end
    end

endmodule
