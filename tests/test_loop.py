import numpy as np
import pytest

from fracn.loop import (cycle_counts, error_steps, main, nearest_errors, ratio_written, ring_current, ring_frequency,
                        settle_figures, step_figures, step_response, ten_figures)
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


def table_for(ratios, written, first_error, charge_sign, vdd=0.7, drift_at=None, errors=None):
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
    errors = np.full(div.size, first_error) if errors is None else np.asarray(errors, dtype=float)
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


def test_error_steps_known_answer():
    steps = error_steps(np.array([20.0, 18.0, 17.0, 17.5]) * 1e-12)
    assert steps == pytest.approx(np.array([-2.0, -1.0, 0.5]) * 1e-12)
    assert error_steps(np.array([20.0, 16.0]) * 1e-12) == pytest.approx([-4e-12])


@pytest.mark.parametrize("errors", [[20e-12], [20e-12, float("nan"), 19e-12], [[1e-12, 2e-12]]])
def test_error_steps_refuse_garbled_input(errors):
    with pytest.raises(MeasureError):
        error_steps(errors)


def judged(errors, nint=20):
    """Ten-cycle table whose judged errors (from div[3] on) are `errors`."""
    written = alternating(16)
    ratios = [20, 20] + written[:14]
    full = np.concatenate([np.full(3, errors[0]), errors, np.full(16 - 3 - len(errors), errors[-1])])
    table, div = table_for(ratios, written, errors[0], +1, errors=full)
    return ten_figures(table, 0.7, div[3], 10, 400e-12, 16e-12, early=True, nint=nint)


def test_ten_cycles_pass_a_small_frequency_offset():
    # 3 ps a cycle adds up to 30 ps over ten cycles, more than a drift limit of 25 ps
    figures = judged(20e-12 + 3e-12 * np.arange(11))
    assert figures["ten_step_max_ps"] == pytest.approx(3, abs=0.2)
    assert figures["ten_step_mean_ps"] == pytest.approx(3, abs=0.2)
    assert figures["ten_error_drift_ps"] == pytest.approx(30, abs=0.5)
    assert figures["ten_pass"] == 1


def test_ten_cycles_catch_a_misaligned_code_that_stays_within_the_drift():
    # a code a cycle off moves every other error by 12 ps: never 25 ps from the first
    figures = judged(20e-12 - 12e-12 * (np.arange(11) % 2))
    assert figures["ten_error_drift_ps"] < 25
    assert figures["ten_step_max_ps"] == pytest.approx(12, abs=1.2)
    assert figures["ten_pass"] == 0


def test_ten_cycles_step_limit_catches_twice_the_allowed_step():
    assert judged(20e-12 + 5e-12 * np.arange(11))["ten_pass"] == 1
    assert judged(20e-12 + 10.5e-12 * np.arange(11))["ten_pass"] == 0


@pytest.mark.parametrize("where", [1, 9])
def test_ten_cycles_find_the_largest_step_wherever_it_is(where):
    errors = 20e-12 + 1e-12 * np.arange(11)
    errors[where:] += 14e-12
    figures = judged(errors)
    assert figures["ten_step_max_ps"] == pytest.approx(15, abs=0.2)
    assert figures["ten_pass"] == 0


def square(frequency, stop, vdd=0.7, step=1e-12):
    time = np.arange(0, stop, step)
    return time, vdd / 2 * (1 + np.sin(2 * np.pi * frequency * time))


def test_ring_frequency_known_answer():
    time, clock = square(5e9, 10e-9)
    assert ring_frequency(time, clock, 0.7, 4e-9) == pytest.approx(5e9, rel=1e-4)
    time, clock = square(2.5e9, 10e-9)
    assert ring_frequency(time, clock, 0.7, 4e-9) == pytest.approx(2.5e9, rel=1e-4)


def test_ring_frequency_needs_edges_after_the_settling_time():
    time, clock = square(5e9, 10e-9)
    with pytest.raises(MeasureError):
        ring_frequency(time, clock, 0.7, 9e-9)


def ring_run(stop=3e-9, frequency=5.09e9, mean=1.98e-3, step=1e-12):
    """Ring node and supply branch: the branch carries the mean, a ripple at the ring
    rate and, before 0.5 ns, a start-up surge that the settling time leaves out."""
    time = np.arange(0, stop, step)
    ring = 0.2 * (1 + np.sin(2 * np.pi * frequency * time))
    ripple = 1.5e-3 * np.sin(2 * np.pi * frequency * time + 0.7)
    surge = np.where(time < 0.5e-9, 4e-3, 0.0)
    return time, ring, -(mean + ripple + surge)


def test_ring_current_known_answer():
    time, ring, branch = ring_run()
    assert ring_current(time, ring, branch, 1e-9) == pytest.approx(1.98e-3, rel=1e-3)
    time, ring, branch = ring_run(frequency=4.1e9, mean=3.28e-3)
    assert ring_current(time, ring, branch, 1e-9) == pytest.approx(3.28e-3, rel=1e-3)


def test_ring_current_refuses_a_stopped_ring_and_a_short_run():
    time, ring, branch = ring_run()
    with pytest.raises(MeasureError):
        ring_current(time, np.full_like(ring, 0.4), branch, 1e-9)
    with pytest.raises(MeasureError):
        ring_current(time, ring, branch, 2.8e-9)


def test_ring_current_refuses_garbled_input():
    time, ring, branch = ring_run()
    branch[1500] = np.nan
    with pytest.raises(MeasureError):
        ring_current(time, ring, branch, 1e-9)
    with pytest.raises(MeasureError):
        ring_current(time[::-1], ring, branch, 1e-9)


def test_ring_current_command_fails_on_a_missing_or_garbled_table(tmp_path, capsys):
    time, ring, branch = ring_run()
    good = tmp_path / "ring.dat"
    np.savetxt(good, np.column_stack([time, ring, branch]))
    assert main(["ring-current", str(good), "--after", "1e-9"]) == 0
    value = float(capsys.readouterr().out.split("ring_a = ")[1])
    assert value == pytest.approx(1.98e-3, rel=1e-3)
    assert main(["ring-current", str(tmp_path / "absent.dat"), "--after", "1e-9"]) == 1
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(good.read_text().replace("\n", "\n1e-10 x 0\n", 1))
    assert main(["ring-current", str(garbled), "--after", "1e-9"]) == 1
    short = tmp_path / "short.dat"
    np.savetxt(short, np.column_stack([time, ring]))
    assert main(["ring-current", str(short), "--after", "1e-9"]) == 1


def damped(sign=-1.0, amplitude=80e-12, count=100, tau=40.0, period=40.0):
    k = np.arange(count)
    return sign * amplitude * np.exp(-k / tau) * np.cos(2 * np.pi * k / period)


@pytest.mark.parametrize("sign", [-1.0, 1.0])
def test_step_figures_known_answer_in_both_directions(sign):
    shape = step_figures(damped(sign))
    assert shape["zero_cycle"] == pytest.approx(10, abs=1e-6)
    k = np.arange(10, 100)
    expected = 100 * np.max(-np.exp(-k / 40.0) * np.cos(2 * np.pi * k / 40.0))
    assert expected == pytest.approx(61.4, abs=0.1)
    assert shape["overshoot_pct"] == pytest.approx(expected, abs=1e-9)
    assert shape["peak"] == pytest.approx(sign * 80e-12)


def test_step_figures_scale_with_the_response_and_time():
    assert step_figures(damped(amplitude=160e-12))["peak"] == pytest.approx(-160e-12)
    assert step_figures(damped(period=80.0))["zero_cycle"] == pytest.approx(20, abs=1e-6)


def test_step_figures_without_a_crossing():
    shape = step_figures(-80e-12 * np.exp(-np.arange(100) / 10.0))
    assert shape["zero_cycle"] is None
    assert shape["overshoot_pct"] == 0.0


@pytest.mark.parametrize("response", [[1e-12, 2e-12], [1e-12, float("nan"), 0.0], np.zeros(10)])
def test_step_figures_refuse_garbled_input(response):
    with pytest.raises(MeasureError):
        step_figures(response)


def test_step_response_takes_the_baseline_before_the_step():
    ref = np.arange(1, 200) * 4e-9
    errors = np.full(ref.size, 5e-12)
    errors[60:] += damped(count=ref.size - 60)
    response, pre_drift = step_response(ref, ref + errors, ref[60] - 1e-9, FREF)
    assert response[0] == pytest.approx(-80e-12, abs=1e-15)
    assert response[10] == pytest.approx(0, abs=1e-15)
    assert pre_drift == pytest.approx(0, abs=1e-15)


def test_step_response_needs_the_baseline_and_the_record():
    ref = np.arange(1, 150) * 4e-9
    with pytest.raises(MeasureError):
        step_response(ref, ref + 5e-12, ref[10] - 1e-9, FREF)
    with pytest.raises(MeasureError):
        step_response(ref, ref + 5e-12, ref[100] - 1e-9, FREF)


def test_step_response_refuses_a_slipped_cycle():
    ref = np.arange(1, 150) * 4e-9
    div = ref + 5e-12
    div[70] += 2.5e-9
    with pytest.raises(MeasureError):
        step_response(ref, div, ref[30] - 1e-9, FREF)


FIT_VC = [0.3445, 0.3745, 0.3895, 0.4045, 0.4195, 0.4345, 0.4645]
FIT_F = [3.232e9, 3.963e9, 4.339e9, 4.718e9, 5.104e9, 5.489e9, 6.260e9]


def test_predicted_settle_grows_with_the_start_offset():
    from fracn.loop import predicted_settle
    args = (20.00390625, 40e-6, 600.0, 480e-12, 19.2e-12, 5e-12, 25e-12)
    near = predicted_settle(FIT_VC, FIT_F, 0.4165, *args)
    far = predicted_settle(FIT_VC, FIT_F, 0.4015, *args)
    assert 0 < near < far < 3e-6


def test_predicted_settle_refuses_a_garbled_fit():
    from fracn.loop import predicted_settle
    with pytest.raises(MeasureError):
        predicted_settle(FIT_VC[::-1], FIT_F, 0.40, 20.0, 40e-6, 600.0, 480e-12, 19.2e-12, 5e-12, 25e-12)
    with pytest.raises(MeasureError):
        predicted_settle(FIT_VC[:3], FIT_F, 0.40, 20.0, 40e-6, 600.0, 480e-12, 19.2e-12, 5e-12, 25e-12)
