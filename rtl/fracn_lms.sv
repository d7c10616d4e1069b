module fracn_lms #(
    parameter logic [9:0] GAIN_RESET = 10'd299
) (
    input  logic        div_clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        fractional,
    input  logic        early,
    input  logic [15:0] residue,
    input  logic [3:0]  mu,
    input  logic        load,
    input  logic [9:0]  load_gain,
    input  logic        load_fine,
    output logic [9:0]  gain,
    output logic        changed,
    output logic        settled,
    output logic        at_limit
);

    localparam logic [9:0]  GAIN_MIN = 10'd32;
    localparam logic [9:0]  GAIN_MAX = 10'd956;
    localparam logic [13:0] WINDOW_MIN = 14'd127;
    localparam logic [13:0] WINDOW_MAX = 14'd8191;
    localparam logic [13:0] SIGN_MIN = 14'd8;
    localparam logic [10:0] LIMIT_CYCLES = 11'd1024;
    localparam logic [2:0]  GEAR_START   = 3'd5;
    localparam logic [2:0]  GEAR_CHANNEL = 3'd2;

    // early settles one flop delay after the div_clk edge, so take it on the falling edge
    logic early_fall;

    always_ff @(negedge div_clk or negedge rst_n) begin
        if (!rst_n) early_fall <= 1'b0;
        else        early_fall <= early;
    end

    // residue that the captured decision judged, two edges back
    logic [15:0] residue_1;
    logic [15:0] residue_2;
    logic [18:0] lowpass;
    logic [16:0] highpass;

    logic        positive;
    logic        negative;
    logic        last_positive;

    assign highpass = {1'b0, residue_2} - {1'b0, lowpass[18:3]};
    assign positive = !highpass[16] && (highpass != '0);
    assign negative = highpass[16];

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            residue_1     <= '0;
            residue_2     <= '0;
            lowpass       <= '0;
            last_positive <= 1'b0;
        end else begin
            if (positive || negative) last_positive <= positive;
            residue_1 <= residue;
            residue_2 <= residue_1;
            lowpass   <= lowpass + {3'd0, residue_2} - {3'd0, lowpass[18:3]};
        end
    end

    // window sums split by the regressor sign: sign(early) times |highpass|, and |highpass|
    // alone as the weight of that sign
    logic        active;
    logic [13:0] cycles;
    logic        first_window;
    logic [13:0] count_pos;
    logic [13:0] count_neg;
    logic [11:0] magnitude;
    logic [25:0] vote;
    logic [25:0] sum_pos;
    logic [25:0] sum_neg;
    logic [24:0] weight_pos;
    logic [24:0] weight_neg;
    logic        close;

    assign active    = run && fractional;
    assign magnitude = 12'((highpass[16] ? -highpass : highpass) >> 4);
    assign vote      = early_fall ? {14'd0, magnitude} : -{14'd0, magnitude};

    // windows start and end where the regressor changes sign, so none splits a run
    logic boundary;
    assign boundary = (positive || negative) && positive != last_positive;
    assign close    = !first_window && cycles >= WINDOW_MIN && count_pos >= SIGN_MIN
                      && count_neg >= SIGN_MIN && boundary;

    // commit pipeline
    logic        stage_1;
    logic        stage_2;
    logic        stage_3;
    logic [24:0] hold_weight_pos;
    logic [24:0] hold_weight_neg;
    logic [25:0] hold_sum_pos;
    logic [25:0] hold_sum_neg;
    logic signed [51:0] product_pos;
    logic signed [51:0] product_neg;
    logic        move;
    logic        down;

    // the mean vote of each regressor sign, each cross-multiplied by the other sign's
    // weight, so both signs carry the same weight and a constant offset cancels exactly
    logic signed [51:0] weighted_pos;
    logic signed [51:0] weighted_neg;
    assign weighted_pos = $signed({27'd0, hold_weight_neg}) * $signed({{26{hold_sum_pos[25]}}, hold_sum_pos});
    assign weighted_neg = $signed({27'd0, hold_weight_pos}) * $signed({{26{hold_sum_neg[25]}}, hold_sum_neg});

    // accumulator of the gain, 10 integer and 10 fraction bits
    logic [19:0] accumulator;
    logic [31:0] step;
    logic [31:0] widened;
    logic [19:0] updated;
    localparam logic [31:0] ACC_MIN = 32'(GAIN_MIN) << 10;
    localparam logic [31:0] ACC_MAX = (32'(GAIN_MAX) << 10) + 32'd1023;

    // one step a window, of 2^(mu + gear - 8) gain LSBs; the gear starts coarse and
    // drops at each turn of the update direction, so a large start error settles in a
    // few windows and the settled gain dithers by the fine step alone
    logic [2:0]  gear;
    logic        last_down;
    logic        have_last;
    assign step    = 32'd4 << ({1'b0, mu} + {2'd0, gear});
    assign widened = {12'd0, accumulator};
    assign updated = 20'(down ? (widened > ACC_MIN + step ? widened - step : ACC_MIN)
                              : (widened + step < ACC_MAX ? widened + step : ACC_MAX));
    assign gain    = accumulator[19:10];

    logic [10:0] limit_timer;

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            cycles         <= '0;
            count_pos      <= '0;
            count_neg      <= '0;
            sum_pos        <= '0;
            sum_neg        <= '0;
            weight_pos     <= '0;
            weight_neg     <= '0;
            stage_1        <= 1'b0;
            stage_2        <= 1'b0;
            stage_3        <= 1'b0;
            hold_weight_pos <= '0;
            hold_weight_neg <= '0;
            hold_sum_pos   <= '0;
            hold_sum_neg   <= '0;
            product_pos    <= '0;
            product_neg    <= '0;
            move           <= 1'b0;
            down           <= 1'b0;
            accumulator    <= {GAIN_RESET, 10'd0};
            changed        <= 1'b0;
            limit_timer    <= '0;
            gear           <= GEAR_START;
            last_down      <= 1'b0;
            have_last      <= 1'b0;
            first_window   <= 1'b1;
            settled        <= 1'b0;
        end else if (load) begin
            cycles      <= '0;
            count_pos   <= '0;
            count_neg   <= '0;
            sum_pos     <= '0;
            sum_neg     <= '0;
            weight_pos  <= '0;
            weight_neg  <= '0;
            stage_1     <= 1'b0;
            stage_2     <= 1'b0;
            stage_3     <= 1'b0;
            accumulator <= {load_gain, 10'd0};
            changed     <= 1'b1;
            limit_timer <= '0;
            gear        <= load_fine ? GEAR_CHANNEL : GEAR_START;
            have_last   <= 1'b0;
            first_window <= 1'b1;
            settled     <= 1'b0;
        end else if (!active) begin
            // frozen: the window restarts and the limit timer holds
            cycles    <= '0;
            count_pos <= '0;
            count_neg <= '0;
            sum_pos   <= '0;
            sum_neg   <= '0;
            weight_pos <= '0;
            weight_neg <= '0;
            stage_1   <= 1'b0;
            stage_2   <= 1'b0;
            stage_3   <= 1'b0;
            changed   <= 1'b0;
            have_last <= 1'b0;
            first_window <= 1'b1;
        end else begin
            changed <= 1'b0;

            // window, from the first change of regressor sign after LMS starts
            if (first_window) begin
                if (boundary) first_window <= 1'b0;
            end else if (close || cycles == WINDOW_MAX) begin
                cycles     <= '0;
                count_pos  <= '0;
                count_neg  <= '0;
                sum_pos    <= '0;
                sum_neg    <= '0;
                weight_pos <= '0;
                weight_neg <= '0;
            end else begin
                cycles <= cycles + 14'd1;
                if (positive) begin
                    count_pos  <= count_pos + 14'd1;
                    sum_pos    <= sum_pos + vote;
                    weight_pos <= weight_pos + {13'd0, magnitude};
                end
                if (negative) begin
                    count_neg  <= count_neg + 14'd1;
                    sum_neg    <= sum_neg + vote;
                    weight_neg <= weight_neg + {13'd0, magnitude};
                end
            end

            // commit
            stage_1 <= close;
            if (close) begin
                hold_weight_pos <= weight_pos;
                hold_weight_neg <= weight_neg;
                hold_sum_pos    <= sum_pos;
                hold_sum_neg    <= sum_neg;
            end
            stage_2 <= stage_1;
            if (stage_1) begin
                product_pos <= weighted_pos;
                product_neg <= weighted_neg;
            end
            if (stage_2) begin
                move <= product_pos != product_neg;
                down <= product_pos > product_neg;
            end
            stage_3 <= stage_2;
            // a turn or a window in exact balance drops the gear; one more at the fine
            // gear marks the gain settled
            if (stage_3) begin
                if (move) begin
                    accumulator <= updated;
                    changed     <= 1'b1;
                    last_down   <= down;
                    have_last   <= 1'b1;
                end
                if (!move || (have_last && last_down != down)) begin
                    if (gear != 3'd0) gear <= gear - 3'd1;
                    else              settled <= 1'b1;
                end
            end

            // limit timer
            if (gain == GAIN_MIN || gain == GAIN_MAX) begin
                if (limit_timer != LIMIT_CYCLES) limit_timer <= limit_timer + 11'd1;
            end else begin
                limit_timer <= '0;
            end
        end
    end

    assign at_limit = limit_timer == LIMIT_CYCLES;

endmodule
