"""Edge jitter of a block from .noise at the switching points of its stages."""

import json
import sys

import numpy as np

from fracn.measure import MeasureError, crossings
from fracn.noise import read_noise, split
from fracn.waves import read_table

# the flicker part is refitted as one power law over this span
FLICKER_FIT_HZ = (1e3, 1e6)


def switching(time, trigger, nodes, level, settle):
    """Crossing of every node after the trigger's first rising crossing past settle.

    nodes: name -> series. Returns name -> (time, slew in V/s, swing, rising, level).
    """
    starts = crossings(time, trigger, level, rising=True)
    starts = starts[starts > settle]
    if starts.size == 0:
        raise MeasureError("the trigger never rises after settling")
    start = starts[0]
    after = time > settle
    result = {}
    for name, values in nodes.items():
        values = np.asarray(values, dtype=float)
        swing = float(values[after].max() - values[after].min())
        # a node that moves less than the level has not switched in the run
        if swing < level:
            raise MeasureError(f"{name} swings {swing:.3f} V after settling, less than {level} V")
        found = []
        for rising in (True, False):
            times = crossings(time, values, level, rising=rising)
            times = times[times > start]
            if times.size:
                found.append((times[0], rising))
        if not found:
            raise MeasureError(f"{name} does not cross {level} V after the trigger edge")
        when, up = min(found)
        index = int(np.searchsorted(time, when))
        index = min(max(index, 1), time.size - 1)
        slew = abs(values[index] - values[index - 1]) / (time[index] - time[index - 1])
        if slew <= 0:
            raise MeasureError(f"{name} has no slew at its crossing")
        result[name] = (float(when), float(slew), swing, bool(up), level)
    return result


def stage_parts(floor, flicker, cnode, gnode, slew, swing):
    """Per-edge variance (s^2) of the thermal floor, and the flicker coefficient in time.

    The node is driven by I = C * slew and gathers noise charge while the edge runs from
    its start to the crossing, tau = swing / 2 / slew, less what its own conductance g
    bleeds away (the stage's output conductance with its inputs held). The charge shifts
    the crossing by q / I. A white current of one-sided density B gives
    var(q) = B / 2 * C / (2 g) * (1 - exp(-2 g tau / C)), a slow one
    q = i * C / g * (1 - exp(-g tau / C)); both tend to tau for g = 0. Returns
    (variance, factor), the flicker time density being factor times the current's.
    """
    for value, what in ((cnode, "node capacitance"), (slew, "slew"), (swing, "swing")):
        if not np.isfinite(value) or value <= 0:
            raise MeasureError(f"{what} must be positive, not {value}")
    if not np.isfinite(gnode):
        raise MeasureError(f"node conductance is not finite: {gnode}")
    if floor < 0 or flicker < 0:
        raise MeasureError("noise densities must not be negative")
    current = cnode * slew
    tau = swing / 2 / slew
    # a node with no restoring conductance (or a regenerative one) keeps the whole window
    rate = max(gnode, 0.0) / cnode
    if rate * tau > 1e-9:
        white = -np.expm1(-2 * rate * tau) / (2 * rate)
        slow = -np.expm1(-rate * tau) / rate
    else:
        white, slow = tau, tau
    return floor * white / (2 * current ** 2), flicker * (slow / current) ** 2


def block(stages, fref):
    """Timing noise of one block at its output edge, from each stage's records.

    stages: dicts with freq_hz, current_a2_per_hz, cnode_f, gnode_s, slew_v_per_s, swing_v.
    Returns the one-sided white time density of the sampled edge (2 var / fref, flat to
    fref / 2), the per-edge rms, and the summed flicker refitted as K / f^a.
    """
    if not stages:
        raise MeasureError("a block needs one stage or more")
    if not fref > 0:
        raise MeasureError("the reference frequency must be positive")
    variance = 0.0
    grid = None
    flicker = None
    parts = []
    for stage in stages:
        frequency = np.asarray(stage["freq_hz"], dtype=float)
        floor, scale, exponent, corner = split(frequency, stage["current_a2_per_hz"])
        var, factor = stage_parts(floor, scale, stage["cnode_f"], stage["gnode_s"], stage["slew_v_per_s"],
                                  stage["swing_v"])
        k = factor
        if grid is None:
            grid, flicker = frequency, np.zeros_like(frequency)
        elif grid.shape != frequency.shape or np.any(grid != frequency):
            raise MeasureError("stages are on different frequency grids")
        if k > 0:
            flicker = flicker + k / frequency ** exponent
        variance += var
        parts.append({"node": stage.get("node", ""), "edge_rms_s": float(np.sqrt(var)),
                      "flicker_corner_hz": corner})
    scale, exponent = 0.0, 0.0
    low, high = FLICKER_FIT_HZ
    use = (grid >= low) & (grid <= high) & (flicker > 0)
    if np.count_nonzero(use) >= 3:
        slope, intercept = np.polyfit(np.log(grid[use]), np.log(flicker[use]), 1)
        scale, exponent = float(np.exp(intercept)), float(-slope)
    return {"time_s2_per_hz": 2 * variance / fref, "edge_rms_s": float(np.sqrt(variance)),
            "flicker_s2": scale, "flicker_exponent": exponent, "stages": parts}


def in_band(entry, low, high, points=400):
    """Edge variance (s^2) of a block's time density between low and high."""
    frequency = np.logspace(np.log10(low), np.log10(high), points)
    density = np.full(points, float(entry["time_s2_per_hz"]))
    if entry["flicker_s2"] > 0:
        density += entry["flicker_s2"] / frequency ** entry["flicker_exponent"]
    return float(np.trapezoid(density, frequency))


def worst(entries, low, high):
    """The entry of largest in-band edge variance."""
    if not entries:
        raise MeasureError("no entries to pick from")
    return max(entries, key=lambda entry: in_band(entry, low, high))


def _points(argv):
    # FILE SETTLE LEVEL TRIGGER "NET..." -- STAGE...
    if len(argv) < 6 or argv[5] != "--":
        raise SystemExit("usage: python3 -m fracn.edge points FILE SETTLE LEVEL TRIGGER 'NET...' -- STAGE...")
    path, settle, level, trigger = argv[0], float(argv[1]), float(argv[2]), argv[3]
    columns, stages = argv[4].split(), argv[6:]
    if not stages:
        raise MeasureError("no stage node given")
    for name in [trigger] + stages:
        if name not in columns:
            raise MeasureError(f"{name} is not among the saved nets")
    table = read_table(path, columns)
    found = switching(table["time"], table[trigger], {name: table[name] for name in stages}, level, settle)
    for name in stages:
        when, slew, swing, up, crossing = found[name]
        print(f"stage {name} {when:.9e} {slew:.6e} {swing:.6f} {crossing:.6f} {'rise' if up else 'fall'}")
        for column in columns:
            print(f"at {name} {column} {np.interp(when, table['time'], table[column]):.6f}")


def _block(path):
    try:
        with open(path) as handle:
            setup = json.load(handle)
        fref = float(setup["fref_hz"])
        stages = []
        for stage in setup["stages"]:
            frequency, densities = read_noise(stage["file"], ["total"])
            stages.append({"node": stage["node"], "freq_hz": frequency,
                           "current_a2_per_hz": densities["total"], "cnode_f": float(stage["cnode_f"]),
                           "gnode_s": float(stage["gnode_s"]),
                           "slew_v_per_s": float(stage["slew_v_per_s"]), "swing_v": float(stage["swing_v"])})
        name, path_name, label = setup["name"], setup["path"], setup["label"]
    except (OSError, KeyError, TypeError, ValueError) as error:
        if isinstance(error, MeasureError):
            raise
        raise MeasureError(f"{path}: {error}") from error
    if path_name not in ("reference", "feedback"):
        raise MeasureError(f"{path}: path must be reference or feedback, not {path_name!r}")
    entry = dict(block(stages, fref), name=name, path=path_name, label=label)
    print(json.dumps(entry))


def _worst(argv):
    if len(argv) < 3:
        raise SystemExit("usage: python3 -m fracn.edge worst LOW HIGH ENTRY.json...")
    low, high = float(argv[0]), float(argv[1])
    entries = []
    for path in argv[2:]:
        try:
            with open(path) as handle:
                entries.append(json.load(handle))
        except (OSError, ValueError) as error:
            raise MeasureError(f"{path}: {error}") from error
    print(json.dumps(worst(entries, low, high)))


def _summary(path):
    try:
        with open(path) as handle:
            entry = json.load(handle)
        rms, scale, exponent = float(entry["edge_rms_s"]), float(entry["flicker_s2"]), float(entry["flicker_exponent"])
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    print(f"edge_rms_fs = {rms * 1e15:.6g}")
    print(f"flicker_10khz_s2_per_hz = {scale / 1e4 ** exponent if scale > 0 else 0.0:.6g}")


def main(argv):
    usage = "usage: python3 -m fracn.edge points ... | block SETUP.json | worst LOW HIGH ENTRY.json... | summary ENTRY.json"
    if not argv:
        raise SystemExit(usage)
    if argv[0] == "points":
        _points(argv[1:])
    elif argv[0] == "block" and len(argv) == 2:
        _block(argv[1])
    elif argv[0] == "summary" and len(argv) == 2:
        _summary(argv[1])
    elif argv[0] == "worst":
        _worst(argv[1:])
    else:
        raise SystemExit(usage)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        raise SystemExit(f"edge: {error}")