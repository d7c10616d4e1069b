import numpy as np
import pytest

from fracn.measure import MeasureError
from fracn.vreg import (bandwidth, loop_gain, main, noise_figures, phase_margin, read_complex,
                        regulator, rejection_db, ring_load, sine_ratio, table_at)

FREQUENCY = np.logspace(3, 10, 281)


def two_pole(frequency, dc=100.0, first=1e6, second=200e6):
    s = 1j * frequency
    return dc / ((1 + s / first) * (1 + s / second))


def probe_runs(gain, input_impedance, output_impedance):
    """Both injection runs on an amplifier of gain -gain with an input and an output impedance."""
    forward = 1.0
    ret = -(gain + output_impedance / input_impedance) * forward
    i_forward = 1 / input_impedance
    i_ret = (1 + gain) / output_impedance
    share = i_ret / (i_ret + i_forward)
    return ret, np.full_like(ret, forward), share


def ring_waves(current=3e-3, conductance=20e-3, capacitance=0.4e-12, modulation=250e6,
               amplitude=0.01, supply=0.4, ring_hz=5e9, stop=17e-9, step=1e-12, start=1e-9):
    t = np.arange(0.0, stop, step)
    phase = 2 * np.pi * modulation * (t - start)
    vring = supply + np.where(t >= start, amplitude * np.sin(phase), 0.0)
    drawn = current + np.where(t >= start, conductance * amplitude * np.sin(phase)
                               + capacitance * 2 * np.pi * modulation * amplitude * np.cos(phase), 0.0)
    # the ring's own ripple at its frequency rides on the drawn current
    drawn = drawn + 2e-3 * np.sin(2 * np.pi * ring_hz * t)
    ring = supply * (0.5 + 0.5 * np.sin(2 * np.pi * ring_hz * t))
    return t, ring, vring, -drawn


def test_ring_load_of_a_known_admittance():
    figures = ring_load(*ring_waves(), modulation=250e6, start=1e-9)
    assert figures["current_a"] == pytest.approx(3e-3, rel=2e-3)
    assert figures["conductance_s"] == pytest.approx(20e-3, rel=2e-2)
    assert figures["capacitance_f"] == pytest.approx(0.4e-12, rel=5e-2)
    assert figures["freq_hz"] == pytest.approx(5e9, rel=1e-3)


def test_ring_load_tells_conductance_from_capacitance():
    small = ring_load(*ring_waves(conductance=10e-3, capacitance=1e-12), modulation=250e6, start=1e-9)
    large = ring_load(*ring_waves(conductance=30e-3, capacitance=0.2e-12), modulation=250e6, start=1e-9)
    assert small["conductance_s"] == pytest.approx(10e-3, rel=2e-2)
    assert large["conductance_s"] == pytest.approx(30e-3, rel=2e-2)
    assert small["capacitance_f"] == pytest.approx(1e-12, rel=3e-2)
    assert large["capacitance_f"] == pytest.approx(0.2e-12, rel=0.15)


def test_ring_load_needs_a_sine_and_a_running_ring():
    t, ring, vring, branch = ring_waves(amplitude=0.0)
    with pytest.raises(MeasureError, match="no sine"):
        ring_load(t, ring, vring, branch, modulation=250e6, start=1e-9)
    with pytest.raises(MeasureError, match="does not oscillate"):
        ring_load(t, np.full_like(t, 0.2), vring, branch, modulation=250e6, start=1e-9)
    with pytest.raises(MeasureError, match="two periods"):
        ring_load(*ring_waves(stop=2.5e-9), modulation=250e6, start=1e-9)


def test_middlebrook_gives_the_loop_gain_whatever_the_impedances():
    gain = two_pole(FREQUENCY)
    for zin, zout in ((1e3, 1.0), (1.0, 1.0), (50.0, 200.0)):
        ret, forward, share = probe_runs(gain, zin, zout)
        expected = gain * zin / (zin + zout)
        assert np.allclose(loop_gain(ret, forward, share), expected, rtol=1e-9)


def test_loop_gain_of_unequal_runs_fails():
    with pytest.raises(MeasureError):
        loop_gain(np.ones(4), np.ones(3), np.zeros(4))
    with pytest.raises(MeasureError, match="no signal"):
        loop_gain(np.ones(4), np.zeros(4), np.zeros(4))


def test_phase_margin_of_two_poles():
    gain = two_pole(FREQUENCY)
    margin, crossing = phase_margin(FREQUENCY, gain)
    # unity crossing of dc 100, poles at 1 MHz and 200 MHz, by its own equation
    s = 1j * FREQUENCY
    magnitude = np.abs(gain)
    index = np.argmin(np.abs(magnitude - 1))
    exact = 180 + np.degrees(np.angle(gain[index]))
    assert crossing == pytest.approx(FREQUENCY[index], rel=0.05)
    assert margin == pytest.approx(exact, abs=1.0)
    assert 45 < margin < 70
    del s


def test_phase_margin_reads_the_worse_of_two_crossings():
    s = 1j * FREQUENCY
    # a resonance that lifts the gain above unity again near 2 GHz
    resonance = 1 / (1 + s / (2e9 * 0.02) + (s / 2e9) ** 2)
    base = two_pole(FREQUENCY, second=2e9)
    gain = base * resonance
    margin, _ = phase_margin(FREQUENCY, gain)
    assert margin < phase_margin(FREQUENCY, base)[0] - 30


def test_phase_margin_of_positive_feedback_or_low_gain_fails():
    with pytest.raises(MeasureError, match="not negative feedback"):
        phase_margin(FREQUENCY, -two_pole(FREQUENCY))
    with pytest.raises(MeasureError, match="below one"):
        phase_margin(FREQUENCY, two_pole(FREQUENCY, dc=0.5))
    with pytest.raises(MeasureError, match="never crosses"):
        phase_margin(FREQUENCY, two_pole(FREQUENCY, dc=1e9, first=1e12, second=1e13))


def test_bandwidth_of_a_single_pole():
    s = 1j * FREQUENCY
    assert bandwidth(FREQUENCY, 1 / (1 + s / 80e6)) / 1e6 == pytest.approx(80, rel=0.01)
    assert bandwidth(FREQUENCY, 0.9 / (1 + s / 160e6)) / 1e6 == pytest.approx(160, rel=0.01)
    with pytest.raises(MeasureError, match="never falls"):
        bandwidth(FREQUENCY, np.ones_like(s))


def test_rejection_sign_and_level():
    s = 1j * FREQUENCY
    supply = 0.01 * (1 + s / 1e6)
    assert rejection_db(FREQUENCY, supply, 1e5) == pytest.approx(40, abs=0.1)
    assert rejection_db(FREQUENCY, 10 * supply, 1e5) == pytest.approx(20, abs=0.1)
    with pytest.raises(MeasureError, match="outside"):
        rejection_db(FREQUENCY, supply, 10.0)


def test_noise_worst_is_found_at_either_end():
    falling = 3e-9 * np.sqrt(1e6 / FREQUENCY) + 1e-9
    rising = falling[::-1]
    low = noise_figures(FREQUENCY, falling)
    high = noise_figures(FREQUENCY, rising)
    assert low["noise_nv_rthz"] == pytest.approx(low["noise_1m_nv_rthz"])
    assert low["noise_1m_nv_rthz"] == pytest.approx(4.0, rel=1e-3)
    assert low["noise_100m_nv_rthz"] == pytest.approx(1.3, rel=1e-3)
    assert high["noise_nv_rthz"] == pytest.approx(high["noise_100m_nv_rthz"])
    assert high["noise_nv_rthz"] > 3


def test_noise_peak_inside_the_band():
    density = 1e-9 * np.ones_like(FREQUENCY)
    density[np.argmin(np.abs(FREQUENCY - 2e7))] = 5e-9
    assert noise_figures(FREQUENCY, density)["noise_nv_rthz"] == pytest.approx(5.0)


def test_noise_must_be_real_and_positive():
    with pytest.raises(MeasureError):
        noise_figures(FREQUENCY, -np.ones_like(FREQUENCY))
    with pytest.raises(MeasureError):
        noise_figures(FREQUENCY[:10], np.ones(10))


def write_runs(folder, supply_gain=0.01):
    s = 1j * FREQUENCY
    closed = 1 / (1 + s / 90e6)
    supply = supply_gain * (1 + s / 1e6) / (1 + s / 90e6)
    ret, forward, share = probe_runs(two_pole(FREQUENCY), 1e6, 1.0)
    columns = [FREQUENCY]
    for vector in (closed, supply, ret, forward, share):
        columns += [vector.real, vector.imag]
    ac = folder / "ac.txt"
    np.savetxt(ac, np.column_stack(columns))
    noise = folder / "noise.txt"
    np.savetxt(noise, np.column_stack([FREQUENCY, 2e-9 * np.ones_like(FREQUENCY)]))
    return ac, noise


def test_regulator_figures_and_tables(tmp_path):
    ac, noise = write_runs(tmp_path)
    figures = regulator(str(ac), str(noise), str(tmp_path / "tables"))
    assert figures["bw_mhz"] == pytest.approx(90, rel=0.01)
    assert figures["psrr_100k_db"] == pytest.approx(40, abs=0.1)
    assert figures["noise_nv_rthz"] == pytest.approx(2.0)
    assert figures["loop_dc_db"] == pytest.approx(40, abs=0.01)
    frequency, (table,) = read_complex_csv(tmp_path / "tables" / "vc_to_ring.csv")
    assert table[0] == pytest.approx(1.0, abs=1e-4)
    v2 = np.loadtxt(tmp_path / "tables" / "ring_noise.csv", delimiter=",", skiprows=1)
    assert v2[0, 1] == pytest.approx(4e-18)


def read_complex_csv(path):
    data = np.loadtxt(path, delimiter=",", skiprows=1)
    return data[:, 0], [data[:, 1] + 1j * data[:, 2]]


def test_garbled_or_missing_runs_fail(tmp_path, capsys):
    ac, noise = write_runs(tmp_path)
    ac_good = tmp_path / "good.txt"
    ac_good.write_text(ac.read_text())
    with pytest.raises(MeasureError):
        regulator(str(tmp_path / "none.txt"), str(noise), str(tmp_path))
    ac.write_text(ac.read_text().replace("e", "x", 1))
    with pytest.raises(MeasureError):
        read_complex(str(ac), 5)
    short = tmp_path / "short.txt"
    np.savetxt(short, np.ones((5, 7)))
    with pytest.raises(MeasureError, match="columns"):
        read_complex(str(short), 5)
    with pytest.raises(MeasureError, match="columns"):
        regulator(str(ac_good), str(short), str(tmp_path))
    with pytest.raises(SystemExit):
        main(["regulator", str(short)])


def test_sine_ratio_with_a_settling_drift():
    t = np.arange(0.0, 60e-9, 2e-12)
    start = 20e-9
    drive = 0.36 + np.where(t >= start, 0.005 * np.sin(2 * np.pi * 50e6 * (t - start)), 0.0)
    lag = np.radians(-26.0)
    # vdd_ring still settling by 1 mV over the window
    response = 0.359 + 2.5e4 * (t - start) \
        + np.where(t >= start, 1.01 * 0.005 * np.sin(2 * np.pi * 50e6 * (t - start) + lag), 0.0)
    ratio = sine_ratio(t, drive, response, 50e6, start)
    assert abs(ratio) == pytest.approx(1.01, rel=1e-3)
    assert np.degrees(np.angle(ratio)) == pytest.approx(-26.0, abs=0.1)
    inverted = sine_ratio(t, drive, 2 * 0.359 - response, 50e6, start)
    assert np.degrees(np.angle(inverted)) == pytest.approx(154.0, abs=0.1)


def test_sine_ratio_needs_a_drive_and_a_period():
    t = np.arange(0.0, 60e-9, 2e-12)
    with pytest.raises(MeasureError, match="no sine"):
        sine_ratio(t, np.full_like(t, 0.36), np.full_like(t, 0.36), 50e6, 20e-9)
    with pytest.raises(MeasureError, match="one period"):
        sine_ratio(t, np.sin(t), np.sin(t), 50e6, 50e-9)


def test_check_against_the_table(tmp_path, capsys):
    s = 1j * FREQUENCY
    table = tmp_path / "vc_to_ring.csv"
    closed = 1 / (1 + s / 100e6)
    np.savetxt(table, np.column_stack([FREQUENCY, closed.real, closed.imag]), delimiter=",",
               header="freq_hz,re,im", comments="")
    assert table_at(str(table), 50e6) == pytest.approx(1 / (1 + 0.5j), rel=2e-3)
    t = np.arange(0.0, 60e-9, 2e-12)
    drive = 0.36 + 0.005 * np.sin(2 * np.pi * 50e6 * (t - 20e-9))
    expected = 1 / (1 + 0.5j)
    response = 0.36 + 0.005 * abs(expected) * 1.1 * np.sin(2 * np.pi * 50e6 * (t - 20e-9) + np.angle(expected))
    run = tmp_path / "check.txt"
    np.savetxt(run, np.column_stack([t, drive, response]))
    main(["check", str(run), "50e6", "20e-9", str(table)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["check_gain_pct"]) == pytest.approx(10.0, abs=0.1)
    assert float(printed["check_phase_deg"]) == pytest.approx(0.0, abs=0.1)
    with pytest.raises(MeasureError):
        table_at(str(tmp_path / "none.csv"), 50e6)
