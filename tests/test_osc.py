import numpy as np
import pytest

from fracn.measure import MeasureError
from fracn.osc import main, mean_over, ring_figures


def waves(freq=5e9, duty=0.5, stop=4e-9, step=1e-13, vring=0.45, current=4e-3, chirp=0.0):
    t = np.arange(0.0, stop, step)
    phase = freq * t * (1 + chirp * t / stop)
    ring = vring * (0.5 + 0.5 * np.sin(2 * np.pi * phase))
    clock = np.where(np.mod(phase, 1.0) < duty, 0.7, 0.0)
    return t, ring, np.full_like(t, vring), np.full_like(t, -current), clock


def test_frequency_supply_and_current_of_a_known_ring():
    figures = ring_figures(*waves(), settle=1e-9)
    assert figures["freq_hz"] == pytest.approx(5e9, rel=1e-3)
    assert figures["vring_v"] == pytest.approx(0.45)
    assert figures["supply_a"] == pytest.approx(4e-3)


def test_duty_cycle_is_not_inverted():
    low = ring_figures(*waves(duty=0.4), settle=1e-9)["duty"]
    high = ring_figures(*waves(duty=0.6), settle=1e-9)["duty"]
    assert low == pytest.approx(0.4, abs=2e-3)
    assert high == pytest.approx(0.6, abs=2e-3)


def test_a_drifting_ring_fails():
    with pytest.raises(MeasureError, match="still moves"):
        ring_figures(*waves(chirp=0.2), settle=1e-9)


def test_a_stopped_ring_fails():
    t, ring, vring, branch, clock = waves()
    with pytest.raises(MeasureError, match="does not oscillate"):
        ring_figures(t, np.full_like(t, 0.2), vring, branch, clock, settle=1e-9)


def test_too_few_cycles_fail():
    with pytest.raises(MeasureError, match="fewer than five"):
        ring_figures(*waves(freq=1e9, stop=4e-9), settle=1e-9)


def test_settle_past_the_end_fails():
    with pytest.raises(MeasureError):
        ring_figures(*waves(), settle=5e-9)


def test_mean_over_a_ramp():
    t = np.linspace(0, 1, 101)
    assert mean_over(t, 2 * t, 0.0, 1.0) == pytest.approx(1.0)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 1 2\n1 2 3\n")
    with pytest.raises(MeasureError):
        main(["ring", str(path), "1e-9", "0.01"])


def test_overlap_from_the_command_line(capsys):
    main(["overlap", "4e9", "6e9", "5e9", "7e9"])
    assert capsys.readouterr().out.strip() == "overlap_pct = 50"


def test_odd_band_list_fails():
    with pytest.raises(SystemExit):
        main(["overlap", "4e9", "6e9", "5e9"])


from fracn.osc import Tuning, band_search, duty_change, duty_error_pct, landing, read_tuning


def clock_wave(duties, freq=5e9, step=1e-12):
    """A square clock whose duty cycle changes from one value to the next, each for 2 ns."""
    t = np.arange(0.0, 2e-9 * len(duties), step)
    duty = np.asarray(duties)[np.minimum((t // 2e-9).astype(int), len(duties) - 1)]
    return t, np.where(np.mod(freq * t, 1.0) < duty, 0.7, 0.0)


def test_duty_change_of_a_settled_and_a_moving_clock():
    t, clock = clock_wave([0.5, 0.5])
    assert duty_change(t, clock, 0.1e-9) == pytest.approx(0.0, abs=2e-3)
    t, clock = clock_wave([0.46, 0.52])
    assert duty_change(t, clock, 0.1e-9) == pytest.approx(0.06, abs=5e-3)


def test_duty_error_is_the_worst_distance_from_half():
    assert duty_error_pct([0.49, 0.515]) == pytest.approx(1.5)
    assert duty_error_pct([0.515, 0.49]) == pytest.approx(1.5)
    assert duty_error_pct([0.47, 0.51]) == pytest.approx(3.0)
    assert duty_error_pct([0.51, 0.47]) == pytest.approx(3.0)


@pytest.mark.parametrize("duties", [[], [float("nan")], [1.2], [0.0]])
def test_missing_or_impossible_duty_fails(duties):
    with pytest.raises(MeasureError):
        duty_error_pct(duties)


def ideal_table(lo=0.3, hi=0.5, f0=12e9, ratio=1.8, slope=6.0, vcs=None):
    """Ring with f = f0 exp(slope (vc - hi)) / (1 + (ratio - 1) band / 15)."""
    rows = []
    for vc in vcs or [lo, hi]:
        for band in range(16):
            rows.append((band, vc, f0 * np.exp(slope * (vc - hi)) / (1 + (ratio - 1) * band / 15)))
    return [np.array(column) for column in zip(*rows)]


def test_interpolation_is_exact_for_a_capacitive_band_and_exponential_tuning():
    bands, vcs, freqs = ideal_table(vcs=[0.3, 0.35, 0.4, 0.45, 0.5])
    sparse = np.isin(bands, [0, 8, 15]) | np.isclose(vcs, 0.3) | np.isclose(vcs, 0.5)
    tuning = Tuning(bands[sparse], vcs[sparse], freqs[sparse])
    expected = 12e9 * np.exp(6.0 * (0.42 - 0.5)) / (1 + 0.8 * 5 / 15)
    assert tuning.frequency(5, 0.42) == pytest.approx(expected, rel=1e-9)
    assert tuning.crossing(5, expected) == pytest.approx(0.42, abs=1e-9)


def test_band_search_takes_the_slowest_band_still_at_or_above_target():
    tuning = Tuning(*ideal_table())
    for target in (4.1e9, 5.0e9, 5.9e9):
        band = band_search(tuning, 0.45, target)
        assert tuning.frequency(band, 0.45) >= target
        if band < 15:
            assert tuning.frequency(band + 1, 0.45) < target


def test_landing_of_a_known_ring():
    tuning = Tuning(*ideal_table())
    rows, worst = landing(tuning, 0.3, 0.5, 0.4, [5e9])
    target, band, vlock, share = rows[0]
    # band search leaves the lock point at or just below the preset
    assert 0.4 - 0.02 < vlock <= 0.4 + 1e-9
    assert share == pytest.approx(abs(vlock - 0.4) / 0.1)
    assert worst == share


def test_landing_worst_in_both_orders():
    tuning = Tuning(*ideal_table())
    _, forward = landing(tuning, 0.3, 0.5, 0.4, [4.2e9, 5.0e9])
    _, backward = landing(tuning, 0.3, 0.5, 0.4, [5.0e9, 4.2e9])
    shares = [row[3] for row in landing(tuning, 0.3, 0.5, 0.4, [4.2e9, 5.0e9])[0]]
    assert shares[0] != pytest.approx(shares[1])
    assert forward == backward == max(shares)


def test_a_target_beyond_the_bank_lands_outside_the_window():
    tuning = Tuning(*ideal_table())
    # band 0 reaches 12 GHz only at the top of the window, so 15 GHz lies above it
    _, worst = landing(tuning, 0.3, 0.5, 0.4, [15e9])
    assert worst > 1


def test_a_preset_off_the_middle_moves_the_landing():
    tuning = Tuning(*ideal_table())
    _, centred = landing(tuning, 0.3, 0.5, 0.4, [5e9])
    _, high = landing(tuning, 0.3, 0.5, 0.47, [5e9])
    assert high > centred + 0.4


def test_a_table_without_band_15_fails():
    bands, vcs, freqs = ideal_table()
    keep = bands != 15
    with pytest.raises(MeasureError, match="bands 0 and 15"):
        Tuning(bands[keep], vcs[keep], freqs[keep])


def test_a_falling_band_fails():
    bands, vcs, freqs = ideal_table(slope=-6.0)
    with pytest.raises(MeasureError, match="does not rise"):
        Tuning(bands, vcs, freqs).crossing(3, 5e9)


def test_tuning_table_round_trip_and_garbled_file(tmp_path):
    path = tmp_path / "tuning.csv"
    path.write_text("band,trim,vc_v,freq_ghz\n0,4,0.3000,5.0\n15,4,0.3000,3.0\n")
    bands, vcs, freqs = read_tuning(path)
    assert list(bands) == [0, 15] and freqs[1] == pytest.approx(3e9)
    path.write_text("band,trim,vc_v,freq_ghz\n0,4,0.3000,five\n")
    with pytest.raises(MeasureError):
        read_tuning(path)
    with pytest.raises(MeasureError):
        read_tuning(tmp_path / "missing.csv")


def test_landing_from_the_command_line(tmp_path, capsys):
    bands, vcs, freqs = ideal_table()
    path = tmp_path / "tuning.csv"
    lines = ["band,trim,vc_v,freq_ghz"] + [f"{b},4,{v:.4f},{f / 1e9:.6f}" for b, v, f in zip(bands, vcs, freqs)]
    path.write_text("\n".join(lines) + "\n")
    main(["landing", str(path), "0.3", "0.5", "0.4", "4e9", "6e9"])
    out = capsys.readouterr().out
    assert "landing_4p0g = " in out and "band_6p0g = " in out
    assert out.strip().splitlines()[-1].startswith("landing = ")


def write_run(path, t, ring, vring, branch, clock):
    np.savetxt(path, np.column_stack([t, ring, vring, branch, clock]))
    return str(path)


def test_rings_report_every_run_in_order(tmp_path, capsys):
    slow = write_run(tmp_path / "slow.txt", *waves(freq=4e9, vring=0.40))
    fast = write_run(tmp_path / "fast.txt", *waves(freq=6e9, vring=0.50))
    for order in ([slow, fast], [fast, slow]):
        main(["rings", "1e-9", "0.01", *order])
        out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        expected = [4e9, 6e9] if order[0] == slow else [6e9, 4e9]
        for index, frequency in enumerate(expected):
            assert float(out[f"freq_hz_{index}"]) == pytest.approx(frequency, rel=1e-3)
            assert float(out[f"vring_v_{index}"]) == pytest.approx(0.40 if frequency == 4e9 else 0.50)


def test_rings_name_a_run_that_gives_no_figure(tmp_path, capsys):
    good = write_run(tmp_path / "good.txt", *waves())
    short = write_run(tmp_path / "short.txt", *waves(freq=1e9))
    main(["rings", "1e-9", "0.01", short, good])
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert "fewer than five" in out["error_0"]
    assert "freq_hz_0" not in out
    assert float(out["freq_hz_1"]) == pytest.approx(5e9, rel=1e-3)
    assert "error_1" not in out


def test_rings_fail_on_a_missing_or_garbled_file(tmp_path):
    good = write_run(tmp_path / "good.txt", *waves())
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 2\n1 2 3\n")
    with pytest.raises(MeasureError):
        main(["rings", "1e-9", "0.01", good, str(garbled)])
    with pytest.raises(OSError):
        main(["rings", "1e-9", "0.01", good, str(tmp_path / "missing.txt")])


def test_clocks_report_the_change_of_each_run_in_order(tmp_path, capsys):
    t, settled = clock_wave([0.5, 0.5, 0.5, 0.5])
    _, moving = clock_wave([0.5, 0.5, 0.46, 0.52])
    ring = 0.45 * (0.5 + 0.5 * np.sin(2 * np.pi * 5e9 * t))
    supply = np.full_like(t, 0.45)
    paths = [write_run(tmp_path / f"{name}.txt", t, ring, supply, -1e-3 * supply, clock)
             for name, clock in (("settled", settled), ("moving", moving))]
    for order in (paths, paths[::-1]):
        main(["clocks", "4e-9", *order])
        out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        changes = [0.0, 0.06] if order[0] == paths[0] else [0.06, 0.0]
        for index, change in enumerate(changes):
            assert float(out[f"duty_change_{index}"]) == pytest.approx(change, abs=5e-3)


def test_clocks_fail_on_a_garbled_file(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 2\n1 2 3\n")
    with pytest.raises(MeasureError):
        main(["clocks", "4e-9", str(garbled)])
