"""Divider bench measurements: cycle lengths, ratio latency, clock-to-output delay."""

import argparse
import sys

import numpy as np

from fracn.measure import MeasureError, crossings

LATENCY = 2
BASE = 16


def read_table(path, columns):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != columns:
        raise MeasureError(f"{path}: expected {columns} columns and two rows or more")
    return single_times(data)


def single_times(data):
    """Rows with a time of their own: ngspice may write a breakpoint twice, and the later row is kept.

    A time that falls is still an error for the measures to find.
    """
    step = np.diff(data[:, 0])
    keep = np.append(step != 0, True)
    return data[keep]


def started(div_edges, clock_edges):
    """Output edges after the first clock edge; the supply ramp can toggle the output before it."""
    if clock_edges.size < 2:
        raise MeasureError("too few clock edges")
    return div_edges[div_edges > clock_edges[0]]


def launch_edges(clock_edges, div_edges, period):
    """Index of the clock edge that launched each output edge, and the delay from it."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if clock_edges.size < 2 or div_edges.size < 2:
        raise MeasureError("too few clock or output edges")
    index = np.searchsorted(clock_edges, div_edges) - 1
    if np.any(index < 0):
        raise MeasureError("an output edge comes before the first clock edge")
    delay = div_edges - clock_edges[index]
    if np.any(delay > 0.9 * period):
        raise MeasureError("clock-to-output delay near a whole period: launch edge is ambiguous")
    return index, delay


def written_ratios(t, bits, div_edges, level, before=20e-12):
    """Ratio on the bit lines just before each output edge, which is what was written after the previous one."""
    ratios = []
    for edge in div_edges:
        values = [np.interp(edge - before, t, bit) for bit in bits]
        for value in values:
            if abs(value - level) < 0.3 * level:
                raise MeasureError(f"ratio bit between levels at {edge:.4g} s")
        ratios.append(BASE + sum(int(value > level) << k for k, value in enumerate(values)))
    return np.asarray(ratios)


def latency_errors(lengths, ratios, latency, skip):
    """Cycles whose length differs from the ratio written `latency` cycles before.

    lengths[j] is the cycle from output edge j to j+1; ratios[j] was written after edge j-1.
    A ratio written after edge k should set the cycle from edge k+latency-1 to k+latency.
    Returns the wrong cycles, the cycles checked and the ratios they should have had.
    """
    lengths = np.asarray(lengths)
    ratios = np.asarray(ratios)
    errors, checked = 0, []
    for k in range(skip, ratios.size - 1):
        j = k + latency - 1
        if j >= lengths.size:
            break
        checked.append(int(ratios[k + 1]))
        errors += int(lengths[j] != ratios[k + 1])
    return errors, len(checked), checked


def ratio_figures(data, period, level, skip=2, least=10):
    t, clock, div = data[:, 0], data[:, 1], data[:, 2]
    bits = [data[:, 3 + k] for k in range(4)]
    m0 = data[:, 7]
    clock_edges = crossings(t, clock, level)
    div_edges = started(crossings(t, div, level), clock_edges)
    index, delay = launch_edges(clock_edges, div_edges, period)
    lengths = np.diff(index)
    ratios = written_ratios(t, bits, div_edges, level)
    errors, count, checked = latency_errors(lengths, ratios, LATENCY, skip)
    if count < least:
        raise MeasureError(f"{count} cycles to check, fewer than {least}")
    # the latency that fits every cycle, else -1
    latency = -1
    for candidate in (LATENCY, 1, 3):
        wrong, cycles, _ = latency_errors(lengths, ratios, candidate, skip)
        if cycles and not wrong:
            latency = candidate
            break

    # m0 edges against the clock edges around them, as the retime flop sees them
    start = div_edges[min(skip, div_edges.size - 1)]
    margins = {}
    for polarity, name in ((True, "rise"), (False, "fall")):
        edges = crossings(t, m0, level, rising=polarity)
        edges = edges[(edges > max(start, clock_edges[0])) & (edges < clock_edges[-1])]
        if not edges.size:
            raise MeasureError("m0 has no edges")
        after = clock_edges[np.searchsorted(clock_edges, edges)]
        before = clock_edges[np.searchsorted(clock_edges, edges) - 1]
        margins[f"m0_{name}_to_clock_ps"] = float(np.min(after - edges)) * 1e12
        margins[f"m0_{name}_from_clock_ps"] = float(np.min(edges - before)) * 1e12

    # last crossing of any ratio bit after each output edge
    settle = []
    for first, second in zip(div_edges[:-1], div_edges[1:]):
        last = first
        for bit in bits:
            for polarity in (True, False):
                inside = [x for x in crossings(t, bit, level, rising=polarity) if first < x < second]
                if inside:
                    last = max(last, max(inside))
        settle.append(last - first)

    return {
        "cycles": count,
        "ratio_errors": errors,
        "ratio_latency_cycles": latency,
        "ratios_seen": len(set(checked)),
        "delay_ps": float(np.mean(delay[skip:])) * 1e12,
        "delay_spread_ps": float(np.ptp(delay[skip:])) * 1e12,
        **margins,
        "write_settle_ps": float(np.max(settle)) * 1e12,
    }


def delay_figures(data, period, level, skip=0):
    t, clock, div = data[:, 0], data[:, 1], data[:, 2]
    clock_edges = crossings(t, clock, level)
    div_edges = started(crossings(t, div, level), clock_edges)
    if div_edges.size < skip + 1:
        raise MeasureError("no output edge after the start")
    _, delay = launch_edges(clock_edges, div_edges, period)
    return {"delay_ps": float(np.mean(delay[skip:])) * 1e12,
            "delay_spread_ps": float(np.ptp(delay[skip:])) * 1e12}


def chirp_figures(data, level, skip=2, longest=BASE + 9):
    """Highest clock frequency up to which every cycle has the ratio written LATENCY cycles before.

    The clock frequency rises through the record. Cycles are checked in order; the first
    wrong cycle, or an output that stops for longer than the longest ratio, ends the
    count, and the clock frequency at the start of that cycle is the divider's highest.
    An output that counts right to the end gives the last clock frequency, with
    found = 0, so the figure is then only a lower bound.
    """
    t, clock, div = data[:, 0], data[:, 1], data[:, 2]
    bits = [data[:, 3 + k] for k in range(4)]
    clock_edges = crossings(t, clock, level)
    if clock_edges.size < 3:
        raise MeasureError("too few clock edges")
    div_edges = started(crossings(t, div, level), clock_edges)
    if div_edges.size < skip + 3:
        raise MeasureError("the output has too few edges")
    index = np.searchsorted(clock_edges, div_edges) - 1
    lengths = np.diff(index)
    ratios = written_ratios(t, bits, div_edges, level)

    def frequency(edge):
        edge = min(max(int(edge), 0), clock_edges.size - 2)
        return 1.0 / (clock_edges[edge + 1] - clock_edges[edge])

    checked = 0
    for k in range(skip, ratios.size - 1):
        j = k + LATENCY - 1
        if j >= lengths.size:
            break
        if lengths[j] != ratios[k + 1]:
            return {"fmax_hz": frequency(index[j]), "found": 1, "cycles": checked}
        checked += 1
    if checked < 1:
        raise MeasureError("no cycle to check")
    # an output that stopped: no edge within the longest ratio before the record ends
    if clock_edges.size - 1 - index[-1] > longest + 1:
        return {"fmax_hz": frequency(index[-1]), "found": 1, "cycles": checked}
    return {"fmax_hz": frequency(clock_edges.size - 2), "found": 0, "cycles": checked}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=("ratio", "delay", "chirp"))
    parser.add_argument("table")
    parser.add_argument("--fclk", type=float, required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--skip", type=int, default=2)
    parser.add_argument("--least", type=int, default=10)
    args = parser.parse_args(argv)
    try:
        if args.kind == "ratio":
            figures = ratio_figures(read_table(args.table, 8), 1.0 / args.fclk, args.vdd / 2,
                                    args.skip, args.least)
        elif args.kind == "chirp":
            figures = chirp_figures(read_table(args.table, 8), args.vdd / 2, args.skip)
        else:
            figures = delay_figures(read_table(args.table, 3), 1.0 / args.fclk, args.vdd / 2,
                                    args.skip)
    except MeasureError as error:
        print(f"div: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
