import numpy as np
import pytest

from fracn.loop import cycle_counts, nearest_errors, ratio_written, settle_figures, ten_figures
from fracn.measure import MeasureError

FREF = 250e6


def test_reference_early_is_a_positive_error():
    ref = np.array([0.0, 4e-9])
    assert nearest_errors(ref, ref + 20e-12) == pytest.approx([20e-12, 20e-12])
    assert nearest_errors(ref, ref - 20e-12) == pytest.approx([-20e-12, -20e-12])


def test_cycle_counts_take_edges_after_each_feedback_edge():
    ring = np.arange(1, 60) * 1.0
    div = np.array([0.5, 20.5, 41.5])
    assert list(cycle_counts(div, ring)) == [20, 21]


def fractional_run(n=20.25, nint=20, cycles=200, extra=None):
    """Ring edges and feedback edges of an ideal loop at n, feedback on ring edges."""
    period = 1 / (n * FREF)
    ring = np.arange(1, int(cycles * n) + 40) * period
    ratios = [nint + (1 if (k % 4) == 3 else 0) for k in range(cycles)]
    if extra is not None:
        ratios[extra] += 1
    index = np.cumsum(ratios)
    div = ring[index - 1]
    # the dtc lines each reference edge up with its feedback edge, 3 ps early
    return div - 3e-12, div, ring


def test_settle_figures_in_lock():
    ref, div, ring = fractional_run()
    figures = settle_figures(ref, div, ring, 20.25, FREF, 20)
    assert figures["settle_locked"] == 1
    assert figures["settle_count_errors"] == 0
    assert abs(figures["settle_freq_error_ppm"]) < 1


def test_settle_figures_catch_a_wrong_ring_count():
    ref, div, ring = fractional_run(extra=151)
    figures = settle_figures(ref, div, ring, 20.25, FREF, 20)
    assert figures["settle_count_errors"] == 1
    assert figures["settle_locked"] == 0


def table_for(ratios, written, first_error, charge_sign, vdd=0.7, drift_at=None):
    """A ten-cycle table: ring at 5 GHz, feedback at the ratio counts, program bits
    showing `written` after each feedback edge, filter voltages stepping by sign."""
    step = 1e-12
    period = 200e-12
    ring = np.arange(1, sum(ratios) + 2) * period
    # div_clk rises a retime delay after the ring edge that ends its cycle
    div = ring[np.cumsum(ratios) - 1] + 19e-12
    stop = div[-1] + 2e-9
    time = np.arange(0, stop, step)
    table = {"time": time}
    table["clk_div"] = np.where(np.mod(time, period) < period / 2, vdd, 0.0)
    table["div_clk"] = np.zeros_like(time)
    for edge in div:
        table["div_clk"][(time >= edge) & (time < edge + 100e-12)] = vdd
    errors = np.full(div.size, first_error)
    if drift_at is not None:
        errors[drift_at:] += 100e-12
    table["ref_d"] = np.zeros_like(time)
    for edge, error in zip(div, errors):
        table["ref_d"][(time >= edge - error) & (time < edge - error + 1e-9)] = vdd
    for bit in range(4):
        table[f"p{bit}"] = np.zeros_like(time)
    for bit in range(8):
        table[f"d{bit}"] = np.zeros_like(time)
    for k, edge in enumerate(div):
        after = time >= edge + 100e-12
        for bit in range(4):
            table[f"p{bit}"][after] = vdd if ((written[k] - 16) >> bit) & 1 else 0.0
    table["vc"] = 0.4 + charge_sign * 1e-3 * (time > div[3])
    table["c1top"] = 0.4 + charge_sign * 1e-4 * (time > div[3])
    return table, div


def alternating(count):
    return [20 + (k % 2) for k in range(count)]


def test_ten_cycles_pass_with_counts_two_edges_after_writing():
    written = alternating(16)
    ratios = [20, 20] + written[:14]
    table, div = table_for(ratios, written, 20e-12, +1)
    figures = ten_figures(table, 0.7, div[3], 10, 400e-12, 16e-12, early=True, nint=20)
    assert figures["ten_count_errors"] == 0
    assert figures["ten_first_error_ps"] == pytest.approx(20, abs=1.5)
    assert figures["ten_sign_ok"] == 1
    assert figures["ten_pass"] == 1


def test_ten_cycles_catch_a_ratio_taken_one_cycle_early():
    written = alternating(16)
    ratios = [20] + written[:15]
    table, div = table_for(ratios, written, 20e-12, +1)
    figures = ten_figures(table, 0.7, div[3], 10, 400e-12, 16e-12, early=True, nint=20)
    assert figures["ten_count_errors"] == 10
    assert figures["ten_pass"] == 0


def test_ten_cycles_catch_a_phase_jump():
    written = alternating(16)
    ratios = [20, 20] + written[:14]
    table, div = table_for(ratios, written, 20e-12, +1, drift_at=6)
    figures = ten_figures(table, 0.7, div[3], 10, 400e-12, 16e-12, early=True, nint=20)
    assert figures["ten_error_drift_ps"] == pytest.approx(100, abs=2)
    assert figures["ten_pass"] == 0


@pytest.mark.parametrize("sign,early,ok", [(+1, True, 1), (-1, True, 0), (-1, False, 1), (+1, False, 0)])
def test_ten_cycles_charge_sign_in_both_directions(sign, early, ok):
    written = alternating(16)
    ratios = [20, 20] + written[:14]
    table, div = table_for(ratios, written, 20e-12 if early else -20e-12, sign)
    figures = ten_figures(table, 0.7, div[3], 10, 400e-12, 16e-12, early=early, nint=20)
    assert figures["ten_sign_ok"] == ok
    assert np.sign(figures["ten_charge_fc"]) == sign


def test_program_bits_between_levels_fail():
    time = np.linspace(0, 1e-9, 11)
    bits = [np.full(11, 0.35)] + [np.zeros(11)] * 3
    with pytest.raises(MeasureError):
        ratio_written(time, bits, 0.7, [0.1e-9], 0.2e-9)


def test_ten_cycles_need_enough_edges():
    written = alternating(8)
    ratios = [20, 20] + written[:6]
    table, div = table_for(ratios, written, 20e-12, +1)
    with pytest.raises(MeasureError):
        ten_figures(table, 0.7, div[3], 10, 400e-12, 16e-12, early=True, nint=20)


def test_ten_cycles_catch_a_stuck_program_bit():
    # the program bits read back 16/17 and the divider counts them: the counts agree
    # with the bits, but not with the channel
    written = [16 + (k % 2) for k in range(16)]
    ratios = [16, 16] + written[:14]
    table, div = table_for(ratios, written, 20e-12, +1)
    figures = ten_figures(table, 0.7, div[3], 10, 400e-12, 16e-12, early=True, nint=20)
    assert figures["ten_count_errors"] == 10
    assert figures["ten_pass"] == 0


def test_align_shift_puts_the_reference_at_the_offset():
    from fracn.loop import align_shift
    written = alternating(16)
    ratios = [20, 20] + written[:14]
    table, div = table_for(ratios, written, 300e-12, +1)
    first, shift = align_shift(table, 0.7, -20e-12, 2e-12, 100e-12)
    later = div[div > 1e-9]
    assert first == pytest.approx(later[1], abs=2e-12)
    # the reference edge stood 300 ps before it, with one code throughout
    assert shift == pytest.approx(280e-12, abs=2e-12)
    late, shift_late = align_shift(table, 0.7, +20e-12, 2e-12, 100e-12)
    assert shift_late == pytest.approx(320e-12, abs=2e-12)
