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
    output logic [9:0]  gain,
    output logic        changed,
    output logic        at_limit
);

    localparam logic [9:0]  GAIN_MIN = 10'd32;
    localparam logic [9:0]  GAIN_MAX = 10'd956;
    localparam logic [13:0] WINDOW_MIN = 14'd255;
    localparam logic [13:0] WINDOW_MAX = 14'd8191;
    localparam logic [13:0] SIGN_MIN = 14'd8;
    localparam logic [10:0] LIMIT_CYCLES = 11'd1024;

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

    assign highpass = {1'b0, residue_2} - {1'b0, lowpass[18:3]};

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            residue_1 <= '0;
            residue_2 <= '0;
            lowpass   <= '0;
        end else begin
            residue_1 <= residue;
            residue_2 <= residue_1;
            lowpass   <= lowpass + {3'd0, residue_2} - {3'd0, lowpass[18:3]};
        end
    end

    // window sums of sign(early) split by the regressor sign
    logic        active;
    logic        positive;
    logic        negative;
    logic [13:0] cycles;
    logic [13:0] count_pos;
    logic [13:0] count_neg;
    logic [14:0] sum_pos;
    logic [14:0] sum_neg;
    logic [14:0] vote;
    logic        close;

    assign active   = run && fractional;
    assign positive = !highpass[16] && (highpass != '0);
    assign negative = highpass[16];
    assign vote     = early_fall ? 15'sd1 : -15'sd1;
    assign close    = cycles >= WINDOW_MIN && count_pos >= SIGN_MIN && count_neg >= SIGN_MIN;

    // commit pipeline
    logic        stage_1;
    logic        stage_2;
    logic        stage_3;
    logic [13:0] hold_count_pos;
    logic [13:0] hold_count_neg;
    logic [14:0] hold_sum_pos;
    logic [14:0] hold_sum_neg;
    logic signed [29:0] product_pos;
    logic signed [29:0] product_neg;
    logic [3:0]  scale;
    logic signed [30:0] delta;

    // each positive-regressor vote is weighted by the negative count and the other way
    // round, so both signs carry the same weight and a constant offset cancels
    logic signed [29:0] weighted_pos;
    logic signed [29:0] weighted_neg;
    assign weighted_pos = $signed({16'd0, hold_count_neg}) * $signed({{15{hold_sum_pos[14]}}, hold_sum_pos});
    assign weighted_neg = $signed({16'd0, hold_count_pos}) * $signed({{15{hold_sum_neg[14]}}, hold_sum_neg});

    // normalise by the samples in the window, to the power of two below
    logic [14:0] samples;
    logic [3:0]  magnitude;
    assign samples = {1'b0, hold_count_pos} + {1'b0, hold_count_neg};

    always_comb begin
        magnitude = '0;
        for (int i = 0; i < 15; i++) begin
            if (samples[i]) magnitude = 4'(i);
        end
    end

    // accumulator of the gain, 10 integer and 10 fraction bits
    logic [19:0] accumulator;
    logic signed [31:0] step;
    logic signed [31:0] updated;
    localparam logic signed [31:0] ACC_MIN = 32'(GAIN_MIN) <<< 10;
    localparam logic signed [31:0] ACC_MAX = (32'(GAIN_MAX) <<< 10) + 32'sd1023;

    assign step    = 32'(delta) <<< mu;
    assign updated = $signed({12'd0, accumulator}) - step;
    assign gain    = accumulator[19:10];

    logic [10:0] limit_timer;

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            cycles         <= '0;
            count_pos      <= '0;
            count_neg      <= '0;
            sum_pos        <= '0;
            sum_neg        <= '0;
            stage_1        <= 1'b0;
            stage_2        <= 1'b0;
            stage_3        <= 1'b0;
            hold_count_pos <= '0;
            hold_count_neg <= '0;
            hold_sum_pos   <= '0;
            hold_sum_neg   <= '0;
            product_pos    <= '0;
            product_neg    <= '0;
            scale          <= '0;
            delta          <= '0;
            accumulator    <= {GAIN_RESET, 10'd0};
            changed        <= 1'b0;
            limit_timer    <= '0;
        end else if (load) begin
            cycles      <= '0;
            count_pos   <= '0;
            count_neg   <= '0;
            sum_pos     <= '0;
            sum_neg     <= '0;
            stage_1     <= 1'b0;
            stage_2     <= 1'b0;
            stage_3     <= 1'b0;
            accumulator <= {load_gain, 10'd0};
            changed     <= 1'b1;
            limit_timer <= '0;
        end else if (!active) begin
            // frozen: the window restarts and the limit timer holds
            cycles    <= '0;
            count_pos <= '0;
            count_neg <= '0;
            sum_pos   <= '0;
            sum_neg   <= '0;
            stage_1   <= 1'b0;
            stage_2   <= 1'b0;
            stage_3   <= 1'b0;
            changed   <= 1'b0;
        end else begin
            changed <= 1'b0;

            // window
            if (close || cycles == WINDOW_MAX) begin
                cycles    <= '0;
                count_pos <= '0;
                count_neg <= '0;
                sum_pos   <= '0;
                sum_neg   <= '0;
            end else begin
                cycles <= cycles + 14'd1;
                if (positive) begin
                    count_pos <= count_pos + 14'd1;
                    sum_pos   <= sum_pos + vote;
                end
                if (negative) begin
                    count_neg <= count_neg + 14'd1;
                    sum_neg   <= sum_neg + vote;
                end
            end

            // commit
            stage_1 <= close;
            if (close) begin
                hold_count_pos <= count_pos;
                hold_count_neg <= count_neg;
                hold_sum_pos   <= sum_pos;
                hold_sum_neg   <= sum_neg;
            end
            stage_2 <= stage_1;
            if (stage_1) begin
                product_pos <= weighted_pos;
                product_neg <= weighted_neg;
                scale       <= magnitude;
            end
            if (stage_2) begin
                delta <= (31'(product_pos) - 31'(product_neg)) >>> scale;
            end
            stage_3 <= stage_2;
            if (stage_3) begin
                if (updated < ACC_MIN)      accumulator <= 20'(ACC_MIN);
                else if (updated > ACC_MAX) accumulator <= 20'(ACC_MAX);
                else                        accumulator <= 20'(updated);
                changed <= 1'b1;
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
