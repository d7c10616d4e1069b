// First-order fractional-N modulator with the reference DTC code.
//
// Phase relation. The accumulator counts down by nfrac every div_clk cycle and a
// borrow selects nint + 1. Let a_k be the accumulator and c_k the borrow after
// div_clk edge k (a_0 = 0 in reset), so a_k = a_(k-1) - nfrac + 2^16 c_k, and let
// N = nint + nfrac / 2^16. The divider counts the ratio set at edge k in the cycle
// from edge k + 1 to edge k + 2 (spice/mmd.spice). The ring phase at feedback edge m
// then exceeds the ideal m N by (a_(m-2) - 2 nfrac) / 2^16 oscillator periods: the
// feedback edge is late by the residue h = a_(m-2), in 2^-16 periods, plus a
// constant. Delaying reference edge m by h / 2^16 periods lines it up with feedback
// edge m, the delay is never negative, and with nfrac = 0 it is zero, so the code
// rests at its bias of 16.
//
// One DTC LSB is 4 / gain oscillator periods, so the delay in LSBs is gain h / 2^18.
// The integer part goes to the code, and the fraction below bit 18 is summed in an
// 18-bit accumulator whose carry adds one code. The per-edge error stays within
// (-1, +1) LSB and is first-order shaped.
//
// Latency. Every output settles within one register clock-to-output delay after a
// div_clk rising edge. At edge k, ratio takes the borrow c_k and dtc_code takes the
// code of a_(k-1), the residue held before that edge. The code set at edge k delays
// reference edge k + 1, which the PFD compares with div_clk edge k + 1. The ratio
// set at edge k sets the cycle that edge k + 2 ends, so it belongs with the code set
// one edge later. In reset ratio is nint, which the divider counts in the first two
// cycles, and the code is 16, so the first reference edge after reset is off by
// nfrac / 2^16 periods and every later one is aligned.
//
// Limits. ratio is clamped to 16..25 (ratio[3:0] 0..9), so an nint below 16 gives
// 16 and an nint + borrow above 25 gives 25; the mean ratio then differs from N.
// dtc_code saturates at 255; the lost delay is seen by the PFD as phase error and
// the sub-LSB accumulator runs on. gain up to 956 keeps the code below 255.
//
// enable low clears both accumulators at the next edge, which gives the integer-N
// pair (nint, 16). nint and nfrac are static while enable is high. ratio follows nint through a
// small adder, so the reset value needs no register load.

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

    localparam logic [8:0] CODE_BIAS = 9'd16;
    localparam logic [5:0] RATIO_MIN = 6'd16;
    localparam logic [5:0] RATIO_MAX = 6'd25;

    logic [15:0] residue;
    logic [17:0] shaper;
    logic        borrow;

    // next residue and borrow
    logic [16:0] difference;
    logic [15:0] residue_next;
    logic        borrow_next;

    assign difference   = {1'b0, residue} - {1'b0, nfrac};
    assign residue_next = difference[15:0];
    assign borrow_next  = difference[16];

    // code of the residue held before this edge
    logic [25:0] product;
    logic [18:0] shaper_sum;
    logic [8:0]  code_sum;
    logic [7:0]  code_next;

    assign product    = gain * residue;
    assign shaper_sum = {1'b0, shaper} + {1'b0, product[17:0]};
    assign code_sum   = CODE_BIAS + {1'b0, product[25:18]} + {8'd0, shaper_sum[18]};
    assign code_next  = code_sum[8] ? 8'd255 : code_sum[7:0];

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            residue  <= '0;
            shaper   <= '0;
            borrow   <= 1'b0;
            dtc_code <= CODE_BIAS[7:0];
        end else if (!enable) begin
            residue  <= '0;
            shaper   <= '0;
            borrow   <= 1'b0;
            dtc_code <= CODE_BIAS[7:0];
        end else begin
            residue  <= residue_next;
            shaper   <= shaper_sum[17:0];
            borrow   <= borrow_next;
            dtc_code <= code_next;
        end
    end

    // modulus with clamp
    logic [5:0] ratio_sum;
    logic [5:0] ratio_clamped;

    assign ratio_sum = {1'b0, nint} + {5'd0, borrow};

    always_comb begin
        if (ratio_sum < RATIO_MIN)
            ratio_clamped = RATIO_MIN;
        else if (ratio_sum > RATIO_MAX)
            ratio_clamped = RATIO_MAX;
        else
            ratio_clamped = ratio_sum;
    end

    assign ratio = 4'(ratio_clamped - RATIO_MIN);

endmodule
