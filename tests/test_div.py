import numpy as np
import pytest

from fracn import div
from fracn.measure import MeasureError

PERIOD = 150e-12
VDD = 0.7
EDGE = 10e-12


def wave(t, rises, falls):
    """Full-swing signal with linear edges, low before the first rise."""
    points = [(0.0, 0.0)]
    for time, level in sorted([(x, VDD) for x in rises] + [(x, 0.0) for x in falls]):
        points.append((time, points[-1][1]))
        points.append((time + EDGE, level))
    times, levels = zip(*points)
    return np.interp(t, times, levels)


def divider(lengths, written, delay=20e-12, write_delay=100e-12, first=10):
    """Table of a divider whose cycle j lasts lengths[j] clock cycles and whose bits hold written[j] before edge j."""
    index = np.concatenate([[first], first + np.cumsum(lengths)])
    clock_edges = 100e-12 + np.arange(index[-1] + 4) * PERIOD
    stop = clock_edges[-1] + PERIOD
    t = np.arange(0.0, stop, 0.5e-12)
    clock = wave(t, clock_edges - EDGE / 2, clock_edges + PERIOD / 2 - EDGE / 2)
    crossing = clock_edges[index] + delay
    out = wave(t, crossing - EDGE / 2, crossing + PERIOD - EDGE / 2)
    m0 = wave(t, clock_edges[index - 1] + 15e-12 - EDGE / 2, clock_edges[index] + 15e-12 - EDGE / 2)
    bits = []
    changes = np.concatenate([[0.0], crossing[:-1] + write_delay])
    for bit in range(4):
        level = [(value - 16) >> bit & 1 for value in written]
        rises = [time for time, now, before in zip(changes, level, [0] + level[:-1]) if now and not before]
        falls = [time for time, now, before in zip(changes, level, [0] + level[:-1]) if before and not now]
        bits.append(wave(t, rises, falls))
    return np.column_stack([t, clock, out, *bits, m0])


SEQUENCE = [16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 16, 17]


def test_latency_two_is_found():
    # latency 2: the cycle from edge j to j+1 has the ratio on the bits just before edge j
    data = divider(SEQUENCE[:-1], SEQUENCE)
    figures = div.ratio_figures(data, PERIOD, VDD / 2, skip=0, least=10)
    assert figures["ratio_errors"] == 0
    assert figures["ratio_latency_cycles"] == 2
    assert figures["ratios_seen"] == 10
    assert figures["delay_ps"] == pytest.approx(20.0, abs=0.5)
    assert figures["m0_rise_from_clock_ps"] == pytest.approx(15.0, abs=0.5)
    assert figures["m0_rise_to_clock_ps"] == pytest.approx(135.0, abs=0.5)
    assert figures["write_settle_ps"] == pytest.approx(100.0 + EDGE / 2e-12, abs=1.0)


def test_latency_one_counts_errors():
    # one cycle early: every length is the next written ratio
    data = divider(SEQUENCE[1:], SEQUENCE)
    figures = div.ratio_figures(data, PERIOD, VDD / 2, skip=0, least=10)
    assert figures["ratio_latency_cycles"] == 1
    assert figures["ratio_errors"] == figures["cycles"]


def test_single_wrong_cycle():
    lengths = list(SEQUENCE[:-1])
    lengths[5] += 1
    figures = div.ratio_figures(divider(lengths, SEQUENCE), PERIOD, VDD / 2, skip=0, least=10)
    assert figures["ratio_errors"] == 1
    assert figures["ratio_latency_cycles"] == -1


def test_latency_errors_both_orders():
    assert div.latency_errors([9, 16, 17], [16, 16, 17], 2, 0)[0] == 0
    assert div.latency_errors([9, 17, 16], [16, 16, 17], 2, 0)[0] == 2
    assert div.latency_errors([9, 16, 17], [16, 17, 16], 2, 0)[0] == 2


def test_delay_is_not_halved_or_doubled():
    data = divider(SEQUENCE[:-1], SEQUENCE, delay=40e-12)
    figures = div.delay_figures(data[:, :3], PERIOD, VDD / 2)
    assert figures["delay_ps"] == pytest.approx(40.0, abs=0.5)


def test_ambiguous_delay_fails():
    data = divider(SEQUENCE[:-1], SEQUENCE, delay=140e-12)
    with pytest.raises(MeasureError):
        div.delay_figures(data[:, :3], PERIOD, VDD / 2)


def test_bit_between_levels_fails():
    data = divider(SEQUENCE[:-1], SEQUENCE)
    data[:, 3] = VDD / 2
    with pytest.raises(MeasureError):
        div.ratio_figures(data, PERIOD, VDD / 2, skip=0, least=10)


def test_too_few_cycles_fails():
    data = divider(SEQUENCE[:4], SEQUENCE[:5])
    with pytest.raises(MeasureError):
        div.ratio_figures(data, PERIOD, VDD / 2, skip=0, least=10)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text("0 0 0\n1e-12 0.1 nan-ish\n")
    assert div.main(["delay", str(path), "--fclk", "6e9", "--vdd", "0.7"]) == 1
    short = tmp_path / "short.dat"
    short.write_text("0 0\n1e-12 0.1\n")
    assert div.main(["delay", str(short), "--fclk", "6e9", "--vdd", "0.7"]) == 1


def test_missing_table_fails(tmp_path):
    assert div.main(["ratio", str(tmp_path / "none.dat"), "--fclk", "6e9", "--vdd", "0.7"]) == 1


def chirped(lengths, written, first=150e-12, last=75e-12, first_edge=10, stop_after=None):
    """Divider table on a clock whose period falls linearly from first to last.

    The first cycle (lengths[0]) is never judged: the ratio check starts one cycle in.
    """
    index = np.concatenate([[first_edge], first_edge + np.cumsum(lengths)])
    count = index[-1] + 20
    periods = np.linspace(first, last, count)
    clock_edges = 100e-12 + np.concatenate([[0.0], np.cumsum(periods[:-1])])
    t = np.arange(0.0, clock_edges[-1] + first, 0.25e-12)
    clock = wave(t, clock_edges - 2e-12, clock_edges + periods / 2 - 2e-12)
    crossing = clock_edges[index] + 20e-12
    if stop_after is not None:
        crossing = crossing[:stop_after]
    out = wave(t, crossing - EDGE / 2, crossing + 40e-12 - EDGE / 2)
    bits = []
    changes = np.concatenate([[0.0], crossing[:-1] + 30e-12])
    shown = list(written[:len(changes)])
    for bit in range(4):
        level = [(value - 16) >> bit & 1 for value in shown]
        rises = [time for time, now, before in zip(changes, level, [0] + level[:-1]) if now and not before]
        falls = [time for time, now, before in zip(changes, level, [0] + level[:-1]) if before and not now]
        bits.append(wave(t, rises, falls))
    table = np.column_stack([t, clock, out, *bits, np.zeros_like(t)])
    return table, clock_edges, periods, index


def test_chirp_counting_right_gives_a_lower_bound():
    data, _, periods, _ = chirped(SEQUENCE[:-1], SEQUENCE)
    figures = div.chirp_figures(data, VDD / 2, skip=0)
    assert figures["found"] == 0
    assert figures["cycles"] == 10
    assert figures["fmax_hz"] == pytest.approx(1 / periods[-2], rel=0.01)


def test_chirp_first_wrong_cycle_sets_the_frequency():
    for wrong in (3, 7):
        lengths = list(SEQUENCE[:-1])
        lengths[wrong] += 1
        data, _, periods, index = chirped(lengths, SEQUENCE)
        figures = div.chirp_figures(data, VDD / 2, skip=0)
        assert figures["found"] == 1
        assert figures["cycles"] == wrong - 1
        assert figures["fmax_hz"] == pytest.approx(1 / periods[index[wrong]], rel=0.01)
    # the earlier of two wrong cycles, in either order of size
    lengths = list(SEQUENCE[:-1])
    lengths[2] -= 1
    lengths[6] += 2
    data, _, periods, index = chirped(lengths, SEQUENCE)
    assert div.chirp_figures(data, VDD / 2, skip=0)["cycles"] == 1


def test_chirp_stopped_output_is_found():
    data, _, periods, index = chirped(SEQUENCE[:-1], SEQUENCE, stop_after=6)
    figures = div.chirp_figures(data, VDD / 2, skip=0)
    assert figures["found"] == 1
    assert figures["fmax_hz"] == pytest.approx(1 / periods[index[5]], rel=0.01)


def test_chirp_garbled_input_fails(tmp_path):
    data, _, _, _ = chirped(SEQUENCE[:-1], SEQUENCE)
    flat = data.copy()
    flat[:, 2] = 0.0
    with pytest.raises(MeasureError):
        div.chirp_figures(flat, VDD / 2, skip=0)
    path = tmp_path / "chirp.dat"
    path.write_text("0 0 0 0 0 0 0 0\n1e-12 0 0 0 0 0 0 x\n")
    assert div.main(["chirp", str(path), "--fclk", "6e9", "--vdd", "0.7"]) == 1


def test_repeated_time_rows_are_merged():
    data = np.array([[0.0, 1.0], [1.0, 2.0], [1.0, 3.0], [2.0, 4.0]])
    merged = div.single_times(data)
    assert merged[:, 0].tolist() == [0.0, 1.0, 2.0]
    assert merged[:, 1].tolist() == [1.0, 3.0, 4.0]


def test_falling_time_still_fails(tmp_path):
    data = divider([16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 16, 17], SEQUENCE)
    data[500, 0] = data[498, 0]
    path = tmp_path / "ratio.dat"
    np.savetxt(path, data)
    with pytest.raises(MeasureError):
        div.ratio_figures(div.read_table(path, 8), PERIOD, VDD / 2, skip=0, least=10)
