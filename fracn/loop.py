"""Figures of the closed-loop runs: the settling run and the ten-cycle run."""

import argparse
import sys

import numpy as np

from .measure import MeasureError, crossings, lock_figures
from .waves import read_table, read_vcd_edges

SETTLE_COLUMNS = ["ref_d", "div_a", "vc", "c1top", "vdd_ring", "early"]
TEN_COLUMNS = ["ref_d", "div_clk", "clk_div", "vc", "c1top", "p0", "p1", "p2", "p3",
               "d0", "d1", "d2", "d3", "d4", "d5", "d6", "d7"]


def nearest_errors(ref, div):
    """Feedback edge less reference edge, for each reference edge (ref early is positive)."""
    ref = np.asarray(ref, dtype=float)
    div = np.asarray(div, dtype=float)
    if ref.size == 0 or div.size == 0:
        raise MeasureError("no edges")
    return np.array([div[np.argmin(np.abs(div - edge))] - edge for edge in ref])


def cycle_counts(div, ring):
    """Oscillator rising edges in each feedback cycle, edge k to edge k + 1."""
    div = np.asarray(div, dtype=float)
    ring = np.asarray(ring, dtype=float)
    if div.size < 2:
        raise MeasureError("fewer than two feedback edges")
    return np.array([np.count_nonzero((ring > a) & (ring <= b)) for a, b in zip(div[:-1], div[1:])])


def settle_figures(ref, div, ring, n, fref, nint, cycles=64):
    figures = lock_figures(ref, div, ring, n, fref, cycles)
    counts = cycle_counts(div, ring)[1:]
    wrong = int(np.count_nonzero((counts != nint) & (counts != nint + 1)))
    errors = nearest_errors(ref, div)
    return {
        "settle_locked": int(figures["locked"] and wrong == 0),
        "settle_residual_ps": figures["residual"] * 1e12,
        "settle_freq_error_ppm": figures["ppm"],
        "settle_mean_error_ps": figures["mean_error"] * 1e12,
        "settle_initial_error_ps": errors[0] * 1e12,
        "settle_count_errors": wrong,
    }


def ratio_written(time, bits, vdd, edges, settle):
    """Ratio on the program bits `settle` seconds after each feedback edge."""
    values = []
    for edge in edges:
        index = np.searchsorted(time, edge + settle)
        if index >= time.size:
            raise MeasureError("the run ends before the ratio after an edge settles")
        word = 0
        for bit, series in enumerate(bits):
            level = series[index]
            if abs(level - vdd / 2) < 0.3 * vdd:
                raise MeasureError("a program bit is between levels when it is read")
            word |= int(level > vdd / 2) << bit
        values.append(16 + word)
    return np.array(values)


def code_at(table, vdd, time):
    """DTC code on the code bits at one time."""
    index = int(np.searchsorted(table["time"], time))
    if index >= table["time"].size or index == 0:
        raise MeasureError("the code is read outside the run")
    code = 0
    for bit in range(8):
        level = table[f"d{bit}"][index]
        if abs(level - vdd / 2) < 0.3 * vdd:
            raise MeasureError("a code bit is between levels when it is read")
        code |= int(level > vdd / 2) << bit
    return code


def align_shift(table, vdd, offset, lsb, dtc_delay, after=1e-9):
    """Reference shift that puts the detector's reference edge `offset` from the second
    feedback edge after `after`, in a run whose pump is off.

    The edge that lands there sees the code written at the feedback edge before, which
    may differ from the code its counterpart saw in this run; the difference is taken
    from the DTC slope. Returns (first judged feedback edge, shift).
    """
    time = table["time"]
    ref = crossings(time, table["ref_d"], vdd / 2)
    div = crossings(time, table["div_clk"], vdd / 2)
    later = div[div > after]
    if later.size < 2 or ref.size == 0:
        raise MeasureError("fewer than two feedback edges, or no reference edge")
    first = later[1]
    nearest = ref[np.argmin(np.abs(ref - first))]
    seen = code_at(table, vdd, nearest - dtc_delay)
    wanted = code_at(table, vdd, first - 100e-12)
    shift = first + offset - (nearest + lsb * (wanted - seen))
    return first, shift


def ten_figures(table, vdd, first, cycles, c1, c2, early, nint, latency=2, settle=0.5e-9):
    """Ten-cycle run from the feedback edge nearest `first`.

    Checks the oscillator count of every cycle against the ratio written `latency`
    edges before the edge that ends it, that the phase error at the detector stays
    within 25 ps of the first judged one (a ratio or code taken a cycle off moves it by
    a large part of an oscillator period), and that the charge the pump gives the
    filter over the first judged cycle has the sign that corrects the error.
    """
    time = table["time"]
    ref = crossings(time, table["ref_d"], vdd / 2)
    div = crossings(time, table["div_clk"], vdd / 2)
    ring = crossings(time, table["clk_div"], vdd / 2)
    start = int(np.argmin(np.abs(div - first)))
    if abs(div[start] - first) > 1e-9:
        raise MeasureError("no feedback edge at the first judged time")
    if div.size < start + cycles + 1:
        raise MeasureError("fewer feedback edges than the cycles judged")
    judged = div[start:start + cycles + 1]
    counts = cycle_counts(judged, ring)
    written = ratio_written(time, [table[f"p{bit}"] for bit in range(4)], vdd,
                            div[start - latency + 1:start + cycles - latency + 1], settle)
    count_errors = int(np.count_nonzero((counts != written) | ((counts != nint) & (counts != nint + 1))))
    errors = np.array([judged_edge - ref[np.argmin(np.abs(ref - judged_edge))] for judged_edge in judged])
    drift = float(np.max(np.abs(errors - errors[0])))
    window = (time >= judged[0] - 0.5e-9) & (time <= judged[1] - 0.5e-9)
    if np.count_nonzero(window) < 2:
        raise MeasureError("no samples in the first judged cycle")
    index = np.nonzero(window)[0]
    charge = (c2 * (table["vc"][index[-1]] - table["vc"][index[0]])
              + c1 * (table["c1top"][index[-1]] - table["c1top"][index[0]]))
    sign_ok = bool(charge > 0) if early else bool(charge < 0)
    return {
        "ten_count_errors": count_errors,
        "ten_first_error_ps": errors[0] * 1e12,
        "ten_error_drift_ps": drift * 1e12,
        "ten_charge_fc": charge * 1e15,
        "ten_sign_ok": int(sign_ok),
        "ten_pass": int(count_errors == 0 and drift <= 25e-12 and sign_ok),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fracn.loop")
    sub = parser.add_subparsers(dest="run", required=True)
    settle = sub.add_parser("settle")
    settle.add_argument("dat")
    settle.add_argument("vcd")
    settle.add_argument("--n", type=float, required=True)
    settle.add_argument("--nint", type=int, required=True)
    settle.add_argument("--fref", type=float, default=250e6)
    settle.add_argument("--vdd", type=float, required=True)
    ten = sub.add_parser("ten")
    ten.add_argument("dat")
    ten.add_argument("--vdd", type=float, required=True)
    ten.add_argument("--first", type=float, required=True)
    ten.add_argument("--cycles", type=int, default=10)
    ten.add_argument("--c1", type=float, required=True)
    ten.add_argument("--c2", type=float, required=True)
    ten.add_argument("--late", action="store_true")
    ten.add_argument("--nint", type=int, required=True)
    align = sub.add_parser("align")
    align.add_argument("dat")
    align.add_argument("--vdd", type=float, required=True)
    align.add_argument("--offset", type=float, required=True)
    align.add_argument("--lsb", type=float, required=True)
    align.add_argument("--dtc-delay", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        if args.run == "settle":
            table = read_table(args.dat, SETTLE_COLUMNS)
            ref = crossings(table["time"], table["ref_d"], args.vdd / 2)
            div = crossings(table["time"], table["div_a"], args.vdd / 2)
            ring = read_vcd_edges(args.vcd, "ring_clk")
            figures = settle_figures(ref, div, ring, args.n, args.fref, args.nint)
        elif args.run == "align":
            table = read_table(args.dat, TEN_COLUMNS)
            first, shift = align_shift(table, args.vdd, args.offset, args.lsb, args.dtc_delay)
            figures = {"first": first, "shift": shift}
        else:
            table = read_table(args.dat, TEN_COLUMNS)
            figures = ten_figures(table, args.vdd, args.first, args.cycles, args.c1, args.c2,
                                  early=not args.late, nint=args.nint)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
