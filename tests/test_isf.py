import json

import numpy as np
import pytest

from fracn import isf
from fracn.measure import MeasureError

PERIOD = 200e-12
QMAX = 100e-15
CHARGE = 1e-15


def true_gamma(phase):
    return 0.1 + np.sin(phase) + 0.3 * np.cos(2 * phase)


def runs(count=24, spacing=2, gamma=true_gamma, charge=CHARGE, cycles=80, sign=1.0):
    """Crossings of an unkicked ring and of the same ring kicked at spread phases."""
    rise = np.arange(cycles) * PERIOD + 13e-12
    fall = rise + 0.45 * PERIOD
    kicks = np.array([rise[5] + (k * spacing + k / count) * PERIOD for k in range(count)])
    kick_rise, kick_fall = rise.copy(), fall.copy()
    for time in kicks:
        phase = 2 * np.pi * (((time - rise[rise <= time][-1]) / PERIOD) % 1)
        shift = sign * gamma(phase) * PERIOD / (2 * np.pi) * charge / QMAX
        # the edge right after a kick is only part-way there
        for edges in (kick_rise, kick_fall):
            later = edges > time
            edges[later] -= shift
            nearby = later & (edges < time + 0.5 * PERIOD)
            edges[nearby] += 0.4 * shift
    return (rise, fall), (kick_rise, kick_fall), kicks


def test_kicks_give_the_known_isf():
    ref, kicked, kicks = runs()
    phase, gamma, period = isf.kick_gamma(ref, kicked, kicks, CHARGE, QMAX)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert gamma == pytest.approx(true_gamma(phase), abs=1e-6)
    c0, rms = isf.fourier(phase, gamma)
    assert c0 == pytest.approx(0.2, abs=0.01)
    assert rms == pytest.approx(np.sqrt(0.01 + 0.5 + 0.045), rel=0.02)


def test_a_delay_is_a_negative_isf_and_a_double_charge_halves_it():
    ref, kicked, kicks = runs(sign=-1.0)
    _, gamma, _ = isf.kick_gamma(ref, kicked, kicks, CHARGE, QMAX)
    phase, plain, _ = isf.kick_gamma(*runs()[:2], kicks, CHARGE, QMAX)
    assert gamma == pytest.approx(-plain, abs=1e-9)
    _, half, _ = isf.kick_gamma(*runs()[:2], kicks, 2 * CHARGE, QMAX)
    assert half == pytest.approx(plain / 2, abs=1e-9)


def test_kicks_fail_on_missing_or_short_runs():
    ref, kicked, kicks = runs()
    short = (kicked[0][:-25], kicked[1][:-25])
    with pytest.raises(MeasureError):
        isf.kick_gamma(ref, short, kicks, CHARGE, QMAX)
    with pytest.raises(MeasureError):
        isf.kick_gamma(ref, kicked, kicks[:2], CHARGE, QMAX)
    with pytest.raises(MeasureError):
        isf.kick_gamma(ref, kicked, kicks, 0.0, QMAX)
    garbled = (ref[0].copy(), ref[1])
    garbled[0][10] = np.nan
    with pytest.raises(MeasureError):
        isf.kick_gamma(garbled, kicked, kicks, CHARGE, QMAX)


def test_a_kick_that_moves_an_edge_past_a_quarter_period_fails():
    ref, kicked, kicks = runs(gamma=lambda phase: 60.0 + 0 * phase)
    with pytest.raises(MeasureError):
        isf.kick_gamma(ref, kicked, kicks, CHARGE, QMAX)


def test_fourier_of_unequal_phases():
    phase = np.sort(np.random.default_rng(3).uniform(0, 2 * np.pi, 400))
    c0, rms = isf.fourier(phase, 0.05 + np.cos(phase))
    assert c0 == pytest.approx(0.1, abs=0.005)
    assert rms == pytest.approx(np.sqrt(0.05 ** 2 + 0.5), rel=0.01)
    with pytest.raises(MeasureError):
        isf.fourier(phase + 2 * np.pi, np.cos(phase))


def test_c0_from_a_known_shift_and_its_sign():
    current = 20e-6
    c0 = 0.04
    shift = c0 * current / (4 * np.pi * QMAX)
    assert isf.c0_from_shift(5e9 + shift, 5e9 - shift, current, QMAX) == pytest.approx(c0, rel=1e-6)
    assert isf.c0_from_shift(5e9 - shift, 5e9 + shift, current, QMAX) == pytest.approx(-c0, rel=1e-6)
    with pytest.raises(MeasureError):
        isf.c0_from_shift(5e9, 5e9, 0.0, QMAX)
    with pytest.raises(MeasureError):
        isf.c0_from_shift(float("nan"), 5e9, current, QMAX)


def test_c0_from_a_threshold_step():
    gm, step, c0 = 2e-3, 5e-3, -0.03
    shift = c0 * gm * step / (4 * np.pi * QMAX)
    assert isf.c0_from_threshold(5e9 + shift, 5e9 - shift, step, gm, QMAX, 1) == pytest.approx(c0, rel=1e-6)
    # a pull-down that a positive step strengthens draws current out of the node
    assert isf.c0_from_threshold(5e9 + shift, 5e9 - shift, step, gm, QMAX, -1) == pytest.approx(-c0, rel=1e-6)
    with pytest.raises(MeasureError):
        isf.c0_from_threshold(5e9, 5e9, step, 0.0, QMAX, 1)
    with pytest.raises(MeasureError):
        isf.c0_from_threshold(5e9, 5e9, step, gm, QMAX, 0)


def test_section_frequency_and_too_few_edges():
    rise = np.arange(40) * 250e-12
    assert isf.section_frequency(rise, 1e-9, 5e-9) == pytest.approx(4e9, rel=1e-9)
    with pytest.raises(MeasureError):
        isf.section_frequency(rise, 1e-9, 1.5e-9)


def write_wave(path, rise_times, stop, nodes=1):
    time = np.arange(0, stop, 1e-12)
    phase = np.interp(time, rise_times, np.arange(rise_times.size))
    columns = [0.2 + 0.2 * np.sin(2 * np.pi * (phase - index / 3)) for index in range(nodes)]
    np.savetxt(path, np.column_stack([time] + columns[:1] + columns[:nodes - 1] if nodes > 1 else [time] + columns))


def test_kicks_command_reads_its_setup(tmp_path, capsys):
    (rise, _), (kick_rise, _), kicks = runs(count=8, cycles=40)
    stop = rise[-1]
    write_wave(tmp_path / "ref.txt", rise, stop, nodes=4)
    write_wave(tmp_path / "kick.txt", kick_rise, stop)
    setup = {"reference": str(tmp_path / "ref.txt"), "kicked": str(tmp_path / "kick.txt"),
             "level": 0.2, "qmax_c": QMAX, "charge_c": CHARGE, "kick_times_s": kicks.tolist(),
             "dc_current_a": 1e-6, "dc_plus_s": [2e-9, 4e-9], "dc_minus_s": [4e-9, 6e-9], "dc_plus2_s": [5e-9, 7e-9],
             "free_s": [1e-9, 3e-9]}
    (tmp_path / "setup.json").write_text(json.dumps(setup))
    isf.main(["kicks", str(tmp_path / "setup.json")])
    result = json.loads(capsys.readouterr().out)
    assert result["freq_hz"] == pytest.approx(5e9, rel=1e-6)
    assert len(result["gamma"]) == 8
    # the shape from the kicks, its mean from the DC shift
    assert result["c0"] == pytest.approx(result["c0_dc"], abs=1e-9)
    assert "c0_kicks" in result
    del setup["qmax_c"]
    (tmp_path / "setup.json").write_text(json.dumps(setup))
    with pytest.raises(MeasureError):
        isf.main(["kicks", str(tmp_path / "setup.json")])


def test_bias_points_follow_the_node_from_its_rising_crossing():
    time = np.arange(0, 2e-9, 0.5e-12)
    table = {"time": time}
    for index, name in enumerate(["ring1", "ring2", "ring3"]):
        table[name] = 0.2 - 0.2 * np.cos(2 * np.pi * (5e9 * time - index / 3))
    table["node"] = table["ring1"]
    level, swing, phases, voltages = isf.bias_points(table, (0.2e-9, 1.9e-9), 4)
    assert level == pytest.approx(0.2, abs=1e-3)
    assert swing == pytest.approx(0.4, abs=1e-3)
    # rising mid-swing crossing is phase 0; a quarter cycle later the node is at its top
    assert voltages[:, 0] == pytest.approx([0.2, 0.4, 0.2, 0.0], abs=2e-3)
    with pytest.raises(MeasureError):
        isf.bias_points(table, (0.2e-9, 0.25e-9), 4)


def test_shift_command_on_either_table(tmp_path, capsys):
    rise = np.arange(40) * 200e-12 + 10e-12
    write_wave(tmp_path / "one.txt", rise, rise[-1])
    write_wave(tmp_path / "four.txt", rise, rise[-1], nodes=4)
    for name in ("one.txt", "four.txt"):
        isf.main(["shift", str(tmp_path / name), "0.2", "1e-9", "5e-9"])
        assert float(capsys.readouterr().out.split("=")[1]) == pytest.approx(5e9, rel=1e-6)
    np.savetxt(tmp_path / "three.txt", np.zeros((5, 3)))
    with pytest.raises(MeasureError):
        isf.main(["shift", str(tmp_path / "three.txt"), "0.2", "1e-9", "5e-9"])


def test_retrim_moves_the_shape_by_half_the_c0_change():
    phase = np.linspace(0, 2 * np.pi, 32, endpoint=False)
    shape = {"phase": phase.tolist(), "gamma": (0.01 + np.sin(phase)).tolist(), "c0_dc": 0.03}
    measured = {"freq_hz": 5e9, "qmax_c": 1e-13, "c0_dc": -0.01}
    entry = isf.retrim(shape, measured)
    assert entry["c0"] == pytest.approx(0.02 - 0.04, abs=1e-9)
    assert entry["c0_dc"] == -0.01 and entry["freq_hz"] == 5e9
    with pytest.raises(MeasureError):
        isf.retrim(shape, {"freq_hz": 5e9, "qmax_c": 1e-13})


def test_kicks_that_disagree_with_the_dc_shift_fail():
    isf.check_agreement(-0.107, -0.006, 0.94)
    isf.check_agreement(-0.006, -0.107, 0.94)
    with pytest.raises(MeasureError):
        isf.check_agreement(1.8, 0.004, 0.9)
    with pytest.raises(MeasureError):
        isf.check_agreement(0.004, 1.8, 0.9)
