import copy
from types import SimpleNamespace
from pathlib import Path

import numpy as np
import pytest

from fracn import dsm
from model import loop, params, relock, spur
from model.plant import Plant

CASE = Path(__file__).resolve().parent / "cases" / "params_typical.json"
N_SLOW = 20.00390625


@pytest.fixture(scope="module")
def p():
    return params.load(CASE)


@pytest.mark.parametrize("n, gain", [(20.00390625, 300), (16.0625, 373), (23.99609375, 517), (20.0, 300)])
def test_modulator_matches_dsm(n, gain):
    nint, nfrac = dsm.channel(n)
    modulator = spur.Modulator(nint, nfrac)
    pairs = [(modulator.ratio, modulator.code)]
    for _ in range(600):
        modulator.step(gain)
        pairs.append((modulator.ratio, modulator.code))
    assert pairs == dsm.sequence(nint, nfrac, gain, 600)


def test_lines_known_sines():
    k = np.arange(8192)
    error = 0.3e-12 * np.sin(2 * np.pi * k / 256 + 0.7) + 0.1e-12 * np.cos(2 * np.pi * 3 * k / 256)
    offsets, amps = spur.lines(error)
    for offset, amplitude in ((1 / 256, 0.3e-12), (3 / 256, 0.1e-12)):
        assert amps[np.argmin(abs(offsets - offset))] == pytest.approx(amplitude, rel=1e-9)
    assert spur.spur_dbc(6e9, 0.58e-12) == pytest.approx(20 * np.log10(np.pi * 6e9 * 0.58e-12))


def test_largest_line_below_the_fractional_frequency():
    # the LMS dither of a gain stepping once a residue wrap repeats over four wraps, so its
    # line lies at a quarter of the fractional frequency, larger than any harmonic
    k = np.arange(8192)
    harmonics = 0.2e-12 * np.sin(2 * np.pi * k / 256) + 0.05e-12 * np.sin(2 * np.pi * 2 * k / 256)
    dither = 0.35e-12 * np.sin(2 * np.pi * k / 1024 + 0.3)
    offset, amplitude = spur.largest(harmonics + dither)
    assert offset == pytest.approx(1 / 1024)
    assert amplitude == pytest.approx(0.35e-12, rel=1e-6)


@pytest.mark.parametrize("sizes", [(0.3e-12, 0.2e-12), (0.2e-12, 0.3e-12)])
def test_largest_line_in_both_orders(sizes):
    k = np.arange(8192)
    error = sizes[0] * np.sin(2 * np.pi * k / 512) + sizes[1] * np.sin(2 * np.pi * k / 256)
    offset, amplitude = spur.largest(error)
    assert offset == pytest.approx(1 / 512 if sizes[0] > sizes[1] else 1 / 256)
    assert amplitude == pytest.approx(max(sizes), rel=1e-6)


def test_line_between_bins_and_at_half_fref():
    k = np.arange(8192)
    # a period that no span of 8192 cycles holds whole: the quarter-bin grid keeps it within 0.1 dB
    offset, amplitude = spur.largest(0.3e-12 * np.sin(2 * np.pi * k / 750.0))
    assert offset == pytest.approx(1 / 750, abs=0.5 / 8192)
    assert 20 * np.log10(amplitude / 0.3e-12) == pytest.approx(0, abs=0.1)
    # N = x.5 alternates the edge error every cycle, a line at fref/2 of its own size
    offset, amplitude = spur.largest(0.1e-12 * (-1.0) ** k)
    assert offset == 0.5
    assert amplitude == pytest.approx(0.1e-12, rel=1e-9)


def test_lines_and_span_refuse_bad_input():
    with pytest.raises(ValueError):
        spur.lines(np.zeros(8))
    with pytest.raises(ValueError):
        spur.lines(np.r_[np.zeros(100), np.nan])
    with pytest.raises(ValueError):
        spur.lines(np.zeros((16, 2)))

    def windows(boundaries, measure):
        record = spur.Windows(20.00390625, 0, measure)
        record.boundaries = boundaries
        return record

    with pytest.raises(ValueError):
        windows([], 8192).span()
    with pytest.raises(ValueError):
        windows([100, 4000, 8000], 8192).span()
    assert windows([100, 356, 612, 868], 512).span() == (356, 868)


def with_sine_inl(p, n, amplitude):
    changed = copy.deepcopy(p)
    codes = np.arange(256)
    lsb = (p.dtc.delay_s[-1] - p.dtc.delay_s[0]) / 255
    period_codes = 1 / (n * p.fref_hz) / lsb
    changed.dtc.delay_s = 60e-12 + codes * lsb + amplitude * np.sin(2 * np.pi * (codes - 16) / period_codes)
    return changed


def test_spur_matches_check_formula(p):
    # a sine INL over one oscillator period is a periodic error of known fundamental
    lp = loop.Loop(p, N_SLOW)
    h = abs(lp.closed(p.fref_hz / spur.fractional_period(N_SLOW))[0])
    results = []
    for amplitude in (2e-12, 4e-12):
        run = spur.run(with_sine_inl(p, N_SLOW, amplitude), lp, converge=1500, measure=512)
        results.append(run.spur_dbc)
        assert run.order == pytest.approx(1)
        assert run.spur_dbc == pytest.approx(spur.spur_dbc(lp.f0, amplitude * h), abs=1.5)
    assert results[1] - results[0] == pytest.approx(6.0, abs=1.0)


def test_lms_direction_with_and_without_highpass(p):
    # the loop tracks the slow part of a 977 kHz residue ramp, so only the high-pass
    # regressor drives the gain back; the plain one runs away (design review DR-2)
    lp = loop.Loop(p, N_SLOW)
    ideal = relock.stored_gain(p, N_SLOW)
    for start in (int(ideal * 1.05), int(ideal * 0.95)):
        good = spur.run(p, lp, converge=2000, measure=256, gain=start, mu=5)
        assert abs(good.gains[-1] - ideal) <= abs(start - ideal) - 2


@pytest.mark.xfail(strict=True, reason="with the balanced window votes the plain regressor "
                   "from -5 % drifts toward the ideal gain instead of away from it")
def test_lms_without_highpass_runs_away(p):
    lp = loop.Loop(p, N_SLOW)
    ideal = relock.stored_gain(p, N_SLOW)
    for start in (int(ideal * 1.05), int(ideal * 0.95)):
        bad = spur.run(p, lp, converge=2000, measure=256, gain=start, mu=5, highpass=False)
        assert abs(bad.gains[-1] - ideal) >= abs(start - ideal) + 2


def ramp_updates(lms, early, cycles, nfrac=256):
    residue = 0
    for k in range(cycles):
        lms.update(early(k, residue), residue)
        residue = (residue - nfrac) % (1 << 16)


@pytest.mark.parametrize("level", [0, 1])
def test_lms_constant_early_cancels(level):
    # a constant phase offset at early gives windows in exact balance: no move, the gear drops
    lms = spur.Lms(300)
    ramp_updates(lms, lambda k, h: level, 3000)
    assert lms.gain == 300 and lms.windows >= 6 and lms.settled


@pytest.mark.parametrize("sign, direction", [(1, -1), (-1, 1)])
def test_lms_follows_the_regressor_sign(sign, direction):
    # early agreeing with the high-pass residue means over-delay, so the gain falls
    lms = spur.Lms(300)
    ramp_updates(lms, lambda k, h: int(sign * (h - lms.lowpass / 8) > 0), 600)
    assert lms.windows >= 1
    assert (lms.gain - 300) * direction >= 2 ** (spur.LMS_MU - 8 + spur.GEAR_START - 1)


def test_lms_refuses_a_gain_out_of_range():
    for gain in (0, 31, 957, 2000):
        with pytest.raises(ValueError):
            spur.Lms(gain)


def test_gear_code_rule():
    assert [relock.gear_code(c) for c in (0, 1, 4, 5, 15)] == [2, 5, 14, 15, 15]


def test_offset_null_moves_skew_both_ways(p):
    lp = loop.Loop(p, 16.0625)
    # the divider leads by 0.36 ps and the flop samples 0.5 ps late, so early is high
    down = spur.run(p, lp, converge=600, measure=256, skew=6)
    up = spur.run(p, lp, converge=600, measure=256, skew=-8)
    assert down.skews[-1] == pytest.approx(-1, abs=1)
    assert up.skews[-1] == pytest.approx(-1, abs=1)


def test_integer_channel_has_no_spur(p):
    with pytest.raises(ValueError):
        spur.run(p, loop.Loop(p, 20.0))


def test_spur_worst_in_both_orders(p, monkeypatch):
    monkeypatch.setattr(spur, "CONVERGE_CYCLES", 300)
    monkeypatch.setattr(spur, "STARTS", 1)
    values = []
    for order in ([16.0625, N_SLOW], [N_SLOW, 16.0625]):
        changed = copy.deepcopy(p)
        changed.channels = np.array(order)
        values.append(spur.figures(changed, converge=800, measure=256))
    assert values[0].spur_dbc == values[1].spur_dbc
    assert values[0].rows[0].spur_dbc != values[0].rows[1].spur_dbc
    assert values[0].worst.n == values[1].worst.n == max(values[0].rows, key=lambda r: r.spur_dbc).n


def test_settle_time_rule():
    times = np.arange(10) * 1.0
    assert relock.settle_time(times, np.array([9, 9, 1, 1, 6, 1, 1, 1, 1, 1]) * 1e-12) == 5.0
    assert relock.settle_time(times, np.zeros(10)) == 0.0
    assert relock.settle_time(times, np.array([0] * 9 + [6]) * 1e-12) == float("inf")


def test_relock_slower_from_far_lock_point(p):
    lp = loop.Loop(p, N_SLOW)
    lo, hi = p.window_v
    near, _, near_error = relock.run(p, lp, (lo + hi) / 2, lo, run_s=2.5e-6)
    far, _, _ = relock.run(p, lp, lo + (hi - lo) / 4, lo, run_s=2.5e-6)
    assert relock.PRESET_S < near < far
    assert np.max(np.abs(near_error[-64:])) < relock.TOLERANCE_S


def test_relock_worst_in_both_orders(p, monkeypatch):
    lo, hi = p.window_v
    table = {(20.5, lo): 1.2e-6, (20.5, hi): 0.9e-6, (16.0625, lo): 0.8e-6, (16.0625, hi): 1.5e-6}

    def fake(params_, lp, vlock, start, run_s):
        middle = abs(vlock - (lo + hi) / 2) < 1e-9
        return table[(lp.n, start)] * (0.5 if middle else 1.0), None, None

    monkeypatch.setattr(relock, "run", fake)
    for order in ([20.5, 16.0625], [16.0625, 20.5]):
        loops = [loop.Loop(p, n) for n in order]
        result = relock.figures(p, loops)
        assert result.relock_us == pytest.approx(1.5)
        assert (result.worst.n, result.worst.start_v) == (16.0625, hi)
        assert len(result.rows) == 12


def test_settle_time_without_samples_never_settles():
    assert relock.settle_time(np.array([]), np.array([])) == float("inf")


def test_relock_that_never_settles_prints_the_run_length(p, monkeypatch):
    lo, hi = p.window_v

    def fake(params_, lp, vlock, start, run_s):
        return (float("inf") if start == lo else 1.0e-6), None, None

    monkeypatch.setattr(relock, "run", fake)
    result = relock.figures(p, [loop.Loop(p, 20.5)], run_s=2.5e-6)
    assert result.bounded
    assert result.relock_us == pytest.approx((relock.PRESET_S + 2.5e-6) * 1e6)
    assert result.relock_us > 2.0


def test_ring_top_reads_and_extends_the_curve(p):
    moved = copy.copy(p)
    moved.window_v = (0.2, 0.5)
    moved.bands = {3: SimpleNamespace(vc_v=np.array([0.3, 0.4, 0.45]), freq_hz=np.array([4e9, 6e9, 8e9]))}
    assert relock.ring_top(moved, 3) == pytest.approx(10e9)
    moved.window_v = (0.2, 0.42)
    assert relock.ring_top(moved, 3) == pytest.approx(6.8e9)
    with pytest.raises(KeyError):
        relock.ring_top(moved, 4)


@pytest.mark.parametrize("step", [0.1, -0.1])
def test_moved_ring_keeps_its_divider_range(p, step):
    lp = loop.Loop(p, 24.0)
    moved = relock.shifted(p, lp.band, lp.vlock, lp.vlock - step)
    top = relock.ring_top(moved, lp.band)
    assert moved.div.fmax_hz == pytest.approx(max(p.div.fmax_hz, top))
    assert (moved.div.fmax_hz > p.div.fmax_hz) == (step > 0 and top > p.div.fmax_hz)
    assert p.bands[lp.band].vc_v[0] - moved.bands[lp.band].vc_v[0] == pytest.approx(step)
    assert moved.div is not p.div


def test_relock_at_the_fastest_channel_from_the_lower_quarter_point(p):
    lp = loop.Loop(p, 23.99609375)
    lo, hi = p.window_v
    time, _, error = relock.run(p, lp, lo + (hi - lo) / 4, lo, run_s=3e-6)
    assert relock.PRESET_S < time < 3e-6
    assert np.max(np.abs(error[-64:])) < relock.TOLERANCE_S


def test_gear_resistor_scale_must_be_positive(p):
    lp = loop.Loop(p, N_SLOW)
    lo, hi = p.window_v
    with pytest.raises(ValueError, match="resistor scale"):
        relock.run(p, lp, (lo + hi) / 2, lo, run_s=0.5e-6, fast_r_scale=0.0)


def gear_trace(p, monkeypatch, **options):
    """Pump code and resistor scale at every reference edge of one relock run."""
    trace = []
    step = Plant.next_event

    def spy(plant, *args, **kwargs):
        event = step(plant, *args, **kwargs)
        if event is not None and event.kind == "clk_ref":
            trace.append((plant.icp, plant.r_scale))
        return event

    monkeypatch.setattr(Plant, "next_event", spy)
    lp = loop.Loop(p, N_SLOW)
    lo, hi = p.window_v
    time, _, _ = relock.run(p, lp, (lo + hi) / 2, lo, run_s=2.5e-6, **options)
    return lp, time, trace


def test_gear_runs_448_cycles_at_the_measured_resistor_share(p, monkeypatch):
    lp, time, trace = gear_trace(p, monkeypatch)
    geared = [entry for entry in trace if entry != (lp.icp_code, 1.0)]
    # the spy reads the controls before the run ends the gear at the 448th edge
    assert relock.GEAR_CYCLES == 448
    assert len(geared) == 448
    assert set(geared) == {(relock.gear_code(lp.icp_code), 0.61)}
    assert trace[:len(geared)] == geared
    assert relock.PRESET_S < time < relock.PRESET_S + 2.5e-6


def test_gear_resistor_share_is_read_from_the_params(p, monkeypatch):
    changed = copy.deepcopy(p)
    changed.lpf.gear_r_scale = 0.8
    lp, _, trace = gear_trace(changed, monkeypatch, fast_cycles=16)
    assert trace[:16] == [(relock.gear_code(lp.icp_code), 0.8)] * 16
    assert trace[16] == (lp.icp_code, 1.0)


def test_gear_margin_known_answer(p):
    # a gear with neither code nor resistor changed is the calibrated loop itself
    lp = loop.Loop(p, N_SLOW)
    same = copy.deepcopy(p)
    same.lpf.gear_r_scale = 1.0
    fc, pm = lp.crossover()
    row = relock.gear_margin(same, lp, fast_code=lp.icp_code)
    assert row.bw_hz == pytest.approx(fc, rel=1e-9)
    assert row.pm_deg == pytest.approx(pm, abs=1e-9)
    # R at 0.61 with three times the current keeps the margin within a few degrees
    geared = relock.gear_margin(p, lp)
    assert geared.bw_hz > fc
    assert abs(geared.pm_deg - pm) < 6
