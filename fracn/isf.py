"""Impulse sensitivity of the ring from kicked and unkicked transients."""

import json
import sys

import numpy as np

from fracn.measure import MeasureError, crossings
from fracn.waves import read_table


def _times(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} must be a finite 1-D series")
    return values


def node_crossings(table, node, level):
    """Rising and falling mid-swing crossings of one node."""
    rise = crossings(table["time"], table[node], level, rising=True)
    fall = crossings(table["time"], table[node], level, rising=False)
    return rise, fall


def section_frequency(rise, start, stop, least=4):
    """Frequency from the rising crossings inside [start, stop], by a straight-line fit."""
    rise = _times(rise, "crossings")
    inside = rise[(rise >= start) & (rise <= stop)]
    if inside.size < least:
        raise MeasureError(f"{inside.size} rising crossings between {start:.4g} and {stop:.4g} s, need {least}")
    slope = np.polyfit(np.arange(inside.size), inside, 1)[0]
    if slope <= 0:
        raise MeasureError("crossings do not advance")
    return 1.0 / slope


def match(reference, kicked, period):
    """Advance of each kicked crossing on its reference crossing (reference minus kicked)."""
    reference = _times(reference, "reference crossings")
    kicked = _times(kicked, "kicked crossings")
    if kicked.size == 0 or reference.size == 0:
        raise MeasureError("no crossings to match")
    index = np.clip(np.searchsorted(kicked, reference), 1, kicked.size - 1)
    nearer = np.where(np.abs(kicked[index - 1] - reference) < np.abs(kicked[index] - reference),
                      index - 1, index)
    advance = reference - kicked[nearer]
    if np.any(np.abs(advance) > period / 4):
        raise MeasureError("a kicked crossing is more than a quarter period from its reference")
    return advance


def kick_gamma(ref_edges, kick_edges, kick_times, charge, qmax, settle=1.0):
    """Phase (rad, from the reference rising crossing) and ISF value of each kick.

    ref_edges and kick_edges: (rise, fall) crossing times of the kicked node in the
    unkicked and kicked runs. kick_times: centres of the charge pulses, charge: the
    charge of each pulse into the node. The advance is averaged over the crossings from
    `settle` periods after a kick to the next kick, and its step at each kick gives
    Gamma = 2 pi dt / T * qmax / q.
    """
    ref_rise, ref_fall = (_times(edges, "reference crossings") for edges in ref_edges)
    kick_rise, kick_fall = (_times(edges, "kicked crossings") for edges in kick_edges)
    kick_times = np.sort(_times(kick_times, "kick times"))
    if charge == 0 or qmax <= 0:
        raise MeasureError("kick charge must be non-zero and qmax positive")
    if kick_times.size < 4:
        raise MeasureError("fewer than four kicks")
    first = kick_times[0]
    early = ref_rise[ref_rise < first]
    if early.size < 3:
        raise MeasureError("fewer than three reference cycles before the first kick")
    period = float(np.mean(np.diff(early[-3:])))
    gaps = np.diff(kick_times)
    if np.any(gaps < (settle + 0.5) * period):
        raise MeasureError("kicks are closer than the settling time allows")

    starts = np.concatenate([[first - 2 * period], kick_times + settle * period])
    stops = np.concatenate([kick_times - 0.05 * period, [kick_times[-1] + (settle + 1.5) * period]])
    if stops[-1] > min(ref_rise[-1], ref_fall[-1], kick_rise[-1], kick_fall[-1]):
        raise MeasureError("a run ends before the last kick has settled")
    used_rise = ref_rise[ref_rise <= stops[-1]]
    used_fall = ref_fall[ref_fall <= stops[-1]]
    period = float((used_rise[-1] - early[-3]) / (used_rise.size - early.size + 2))
    times = np.concatenate([used_rise, used_fall])
    advance = np.concatenate([match(used_rise, kick_rise, period), match(used_fall, kick_fall, period)])
    levels = []
    for start, stop in zip(starts, stops):
        inside = (times >= start) & (times <= stop)
        if not np.any(inside):
            raise MeasureError(f"no crossing between {start:.4g} and {stop:.4g} s to judge a kick by")
        levels.append(np.mean(advance[inside]))
    steps = np.diff(levels)

    phase = []
    for time in kick_times:
        before = ref_rise[ref_rise <= time]
        if before.size == 0:
            raise MeasureError("a kick comes before the first reference crossing")
        phase.append(2 * np.pi * (((time - before[-1]) / period) % 1.0))
    gamma = 2 * np.pi * steps / period * qmax / charge
    return np.asarray(phase), gamma, period


def fourier(phase, gamma):
    """c0 (twice the mean) and rms of a periodic ISF sampled at unequal phases."""
    phase = _times(phase, "phase")
    gamma = _times(gamma, "gamma")
    if phase.size != gamma.size or phase.size < 4:
        raise MeasureError("phase and gamma must be equal series of four points or more")
    if np.any((phase < 0) | (phase >= 2 * np.pi)):
        raise MeasureError("phase must lie in [0, 2 pi)")
    order = np.argsort(phase)
    x = np.append(phase[order], phase[order][0] + 2 * np.pi)
    y = np.append(gamma[order], gamma[order][0])
    mean = np.trapezoid(y, x) / (2 * np.pi)
    square = np.trapezoid(y ** 2, x) / (2 * np.pi)
    return 2 * mean, float(np.sqrt(square))


def at_phase(phase, gamma, points):
    """The ISF, linearly interpolated around the cycle, at other phases."""
    order = np.argsort(phase)
    return np.interp(np.asarray(points, dtype=float), np.asarray(phase)[order],
                     np.asarray(gamma)[order], period=2 * np.pi)


def c0_from_shift(f_plus, f_minus, current, qmax):
    """c0 from the frequency under +current and -current into the node: df = c0 I / (4 pi qmax)."""
    if current <= 0 or qmax <= 0:
        raise MeasureError("current and qmax must be positive")
    for value in (f_plus, f_minus):
        if not np.isfinite(value) or value <= 0:
            raise MeasureError("frequencies must be positive")
    return 4 * np.pi * qmax * (f_plus - f_minus) / (2 * current)


def c0_from_threshold(f_plus, f_minus, step, gm, qmax, into_node):
    """A device's effective c0 for its flicker noise, from the frequency under +step and
    -step of its delvtrand. gm is the device's largest over the cycle, which refers the
    step to a drain current at the bias point where its noise density is taken.
    into_node is +1 where a positive step adds current into the node (a pull-up: a
    positive delvtrand strengthens either device type) and -1 where it draws current
    out (a pull-down), so that the sign reads as that of a node c0."""
    if step <= 0 or gm <= 0 or qmax <= 0:
        raise MeasureError("step, gm and qmax must be positive")
    if into_node not in (1, -1):
        raise MeasureError("into_node must be +1 or -1")
    for value in (f_plus, f_minus):
        if not np.isfinite(value) or value <= 0:
            raise MeasureError("frequencies must be positive")
    return into_node * 4 * np.pi * qmax * (f_plus - f_minus) / (2 * step) / gm


def check_agreement(c0_kicks, c0_dc, gamma_rms, limit=0.3):
    """Kicks resolve c0 to a small share of Gamma rms only; a larger disagreement with
    the DC shift means that the kicked and unkicked runs parted for another reason."""
    if abs(c0_kicks - c0_dc) > limit * gamma_rms:
        raise MeasureError(f"c0 from kicks ({c0_kicks:.3g}) and from the DC shift ({c0_dc:.3g}) differ by "
                           f"more than {limit} of Gamma rms ({gamma_rms:.3g})")


def sections(rise, bounds):
    """Frequency of each [start, stop] window."""
    return [section_frequency(rise, start, stop) for start, stop in bounds]


def bias_points(table, window, count):
    """Mid-swing level, swing, and the three node voltages at count equally spaced phases
    of the last whole cycle inside the window, phase 0 at the node's rising crossing."""
    start, stop = window
    inside = (table["time"] >= start) & (table["time"] <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError("too few samples in the bias window")
    node = table["node"][inside]
    level = (node.max() + node.min()) / 2
    swing = node.max() - node.min()
    rise = crossings(table["time"][inside], node, level, rising=True)
    if rise.size < 2:
        raise MeasureError("no whole cycle in the bias window")
    first, last = rise[-2], rise[-1]
    phases = 2 * np.pi * np.arange(count) / count
    times = first + phases / (2 * np.pi) * (last - first)
    voltages = [np.interp(times, table["time"], table[name]) for name in ("ring1", "ring2", "ring3")]
    return level, swing, phases, np.column_stack(voltages)


def retrim(shape, measured):
    """The ISF of another trim code of the same band: the kicked shape moved by half the
    change of c0 that the DC-shift runs of the two codes give, with the other code's own
    frequency, qmax and c0_dc."""
    try:
        phase = np.asarray(shape["phase"], dtype=float)
        gamma = np.asarray(shape["gamma"], dtype=float) + (float(measured["c0_dc"]) - float(shape["c0_dc"])) / 2
        freq, qmax, c0_dc = float(measured["freq_hz"]), float(measured["qmax_c"]), float(measured["c0_dc"])
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"retrim: {error}") from error
    c0, rms = fourier(phase, gamma)
    return {"freq_hz": freq, "qmax_c": qmax, "phase": phase.tolist(), "gamma": gamma.tolist(),
            "gamma_rms": rms, "c0": c0, "c0_dc": c0_dc, "isf_source": "shape of the kicked code, moved by c0_dc"}


def main(argv):
    usage = ("usage: python3 -m fracn.isf kicks SETUP.json | shift FILE LEVEL START STOP [START STOP]... "
             "| retrim SHAPE.json MEASURED.json | bias FILE START STOP COUNT | dcshift F_PLUS F_MINUS CURRENT QMAX | threshold F_PLUS F_MINUS STEP GM QMAX SIGN")
    if len(argv) == 2 and argv[0] == "kicks":
        # one setup file: waveforms, kick times and charges, dc sections, qmax
        try:
            with open(argv[1]) as handle:
                setup = json.load(handle)
            ref = read_table(setup["reference"], ["node", "ring1", "ring2", "ring3"])
            kicked = read_table(setup["kicked"], ["node"])
            level = float(setup["level"])
            qmax = float(setup["qmax_c"])
            charge = float(setup["charge_c"])
            kicks = [float(time) for time in setup["kick_times_s"]]
            current = float(setup["dc_current_a"])
            plus = [float(time) for time in setup["dc_plus_s"]]
            minus = [float(time) for time in setup["dc_minus_s"]]
            plus2 = [float(time) for time in setup["dc_plus2_s"]]
            free = [float(time) for time in setup["free_s"]]
        except (OSError, KeyError, TypeError, ValueError) as error:
            raise MeasureError(f"{argv[1]}: {error}") from error
        ref_edges = node_crossings(ref, "node", level)
        kick_edges = node_crossings(kicked, "node", level)
        phase, gamma, period = kick_gamma(ref_edges, kick_edges, kicks, charge, qmax)
        order = np.argsort(phase)
        phase, gamma = phase[order], gamma[order]
        c0_kicks, rms_kicks = fourier(phase, gamma)
        f_free, f_plus, f_minus, f_plus2 = sections(ref_edges[0], [free, plus, minus, plus2])
        f_plus = (f_plus + f_plus2) / 2
        c0_dc = c0_from_shift(f_plus, f_minus, current, qmax)
        check_agreement(c0_kicks, c0_dc, rms_kicks)
        # the kicks give the shape; the DC shift gives the mean, which kicks resolve poorly
        shifted = gamma + (c0_dc - c0_kicks) / 2
        c0, rms = fourier(phase, shifted)
        result = {"freq_hz": f_free, "qmax_c": qmax, "phase": phase.tolist(), "gamma": shifted.tolist(),
                  "gamma_rms": rms, "c0": c0, "c0_dc": c0_dc, "c0_kicks": c0_kicks,
                  "gamma_rms_kicks": rms_kicks, "kick_period_s": period,
                  "isf_source": "kicks, moved to the DC-shift c0"}
        print(json.dumps(result))
    elif len(argv) == 3 and argv[0] == "retrim":
        try:
            with open(argv[1]) as handle:
                shape = json.load(handle)
            with open(argv[2]) as handle:
                measured = json.load(handle)
        except (OSError, ValueError) as error:
            raise MeasureError(f"retrim: {error}") from error
        print(json.dumps(retrim(shape, measured)))
    elif len(argv) >= 5 and argv[0] == "shift" and len(argv) % 2 == 1:
        # the node is the first column after time; the unkicked run carries all three nodes after it
        try:
            with open(argv[1]) as handle:
                width = len(handle.readline().split())
        except OSError as error:
            raise MeasureError(f"{argv[1]}: {error}") from error
        if width not in (2, 5):
            raise MeasureError(f"{argv[1]}: {width} columns, expected 2 or 5")
        table = read_table(argv[1], ["node", "ring1", "ring2", "ring3"][:width - 1])
        rise = crossings(table["time"], table["node"], float(argv[2]), rising=True)
        windows = np.array([float(word) for word in argv[3:]]).reshape(-1, 2)
        for index, frequency in enumerate(sections(rise, windows)):
            print(f"freq{index} = {frequency:.12g}")
    elif len(argv) == 5 and argv[0] == "bias":
        table = read_table(argv[1], ["node", "ring1", "ring2", "ring3"])
        level, swing, phases, voltages = bias_points(table, (float(argv[2]), float(argv[3])), int(argv[4]))
        print(f"level = {level:.9g}")
        print(f"swing = {swing:.9g}")
        for phase, row in zip(phases, voltages):
            print(f"point {phase:.9g} {row[0]:.9g} {row[1]:.9g} {row[2]:.9g}")
    elif len(argv) == 5 and argv[0] == "dcshift":
        print(f"c0 = {c0_from_shift(*(float(word) for word in argv[1:])):.9g}")
    elif len(argv) == 7 and argv[0] == "threshold":
        values = [float(word) for word in argv[1:6]]
        print(f"c0 = {c0_from_threshold(*values, int(argv[6])):.9g}")
    else:
        raise SystemExit(usage)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        raise SystemExit(f"isf: {error}")
