"""Device noise into a ring node from .noise runs at the cycle's bias points."""

import json
import sys

import numpy as np

from fracn.isf import at_phase
from fracn.measure import MeasureError


def read_noise(path, names):
    """wrdata table of a .noise run: frequency, then one A/sqrt(Hz) column a source.

    Returns the frequency and each source's one-sided density in A^2/Hz.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if data.shape[0] < 4 or data.shape[1] != len(names) + 1:
        raise MeasureError(f"{path}: expected frequency and {len(names)} columns, found {data.shape}")
    if not np.all(np.isfinite(data)) or np.any(data < 0):
        raise MeasureError(f"{path}: a density is negative or not finite")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError(f"{path}: frequency must rise from above zero")
    return frequency, {name: data[:, index + 1] ** 2 for index, name in enumerate(names)}


def split(frequency, density, top=10.0, least=3):
    """Thermal floor and flicker part of one density.

    The floor is the median over the top decade of the sweep. The flicker part is what
    lies above the floor, fitted as K / f^a over the points where it is at least twice
    the floor. Returns (floor, K, a, corner), with K = a = 0 and corner = 0 when no
    point rises that far above the floor or the excess does not fall with frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 4:
        raise MeasureError("frequency and density must be equal series of four points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasureError("a frequency or density is not finite")
    if frequency[-1] < top * frequency[0]:
        raise MeasureError("the sweep must span more than one decade")
    high = frequency >= frequency[-1] / top
    if np.count_nonzero(high) < 2:
        raise MeasureError("fewer than two points in the top decade")
    floor = float(np.median(density[high]))
    if floor <= 0:
        raise MeasureError("no thermal floor")
    excess = density - floor
    low = excess >= floor
    if np.count_nonzero(low) < least:
        return floor, 0.0, 0.0, 0.0
    slope, intercept = np.polyfit(np.log(frequency[low]), np.log(excess[low]), 1)
    exponent = -slope
    # an excess that does not fall with frequency (a coupling capacitor's high-pass
    # with a peak above the floor) is no flicker
    if exponent <= 0.3:
        return floor, 0.0, 0.0, 0.0
    scale = float(np.exp(intercept))
    corner = float((scale / floor) ** (1.0 / exponent))
    return floor, scale, float(exponent), corner


def device_figures(phases, spectra, gamma_phase, gamma, reference_gm=None, c0_threshold=None):
    """One device over the cycle: its reference density and its effective ISF figures.

    phases: the bias points' phases (rad), equally spaced over the cycle; spectra: the
    device's density (A^2/Hz) at each of them, on one frequency grid, with its split
    (floor, K, a, corner) at each point. The reference density is the largest over the
    bias points at each frequency. The thermal noise modulating function is the floor
    over its largest, and the effective Gamma rms is that of the ISF times it. c0 is the
    measured threshold value where there is one, else twice the mean of the ISF times
    the flicker modulating function.
    """
    phases = np.asarray(phases, dtype=float)
    densities = np.asarray([spectrum for spectrum, _ in spectra], dtype=float)
    floors = np.asarray([parts[0] for _, parts in spectra])
    flicker = np.asarray([parts[1] for _, parts in spectra])
    if densities.shape[0] != phases.size or phases.size < 4:
        raise MeasureError("one spectrum is needed at each of four bias points or more")
    if floors.max() <= 0:
        raise MeasureError("device has no thermal noise at any bias point")
    isf = at_phase(gamma_phase, gamma, phases)
    thermal = np.sqrt(floors / floors.max())
    gamma_rms = float(np.sqrt(np.mean((isf * thermal) ** 2)))
    if c0_threshold is not None:
        c0 = float(c0_threshold)
        source = "threshold"
    elif flicker.max() > 0:
        c0 = float(2 * np.mean(isf * np.sqrt(flicker / flicker.max())))
        source = "isf"
    else:
        c0 = float(2 * np.mean(isf * thermal))
        source = "isf"
    return {"current_a2_per_hz": densities.max(axis=0), "gamma_rms": gamma_rms, "c0": c0,
            "c0_source": source, "reference_gm_s": reference_gm}


def shared_figures(phases, spectra, gamma_phase, gamma, nodes):
    """Effective ISF figures of a device whose noise current enters every stage at once.

    The records are those into the measured node; node k sees at phase phi what the
    measured node sees a k-th of the cycle later, with the same sign, since the device
    moves every stage's current the same way. Its contributions through the nodes' ISFs
    add as amplitudes: the effective ISF is the sum over the nodes of the ISF times the
    modulating function, each shifted by its node's share of the cycle. Returns the
    reference density, gamma_rms and c0 of that sum, and those of one node alone.
    """
    phases = np.asarray(phases, dtype=float)
    count = phases.size
    if nodes < 1 or count < 4 or count % nodes:
        raise MeasureError(f"{count} bias points cannot be shared evenly among {nodes} nodes")
    steps = np.diff(np.append(phases, phases[0] + 2 * np.pi))
    if np.any(np.abs(steps - 2 * np.pi / count) > 1e-6):
        raise MeasureError("bias points must be equally spaced over the cycle")
    densities = np.asarray([spectrum for spectrum, _ in spectra], dtype=float)
    floors = np.asarray([parts[0] for _, parts in spectra])
    flicker = np.asarray([parts[1] for _, parts in spectra])
    if densities.shape[0] != count:
        raise MeasureError("one spectrum is needed at each bias point")
    if floors.max() <= 0:
        raise MeasureError("device has no thermal noise at any bias point")
    isf = at_phase(gamma_phase, gamma, phases)
    thermal = isf * np.sqrt(floors / floors.max())
    slow = isf * np.sqrt(flicker / flicker.max()) if flicker.max() > 0 else thermal
    shift = count // nodes
    thermal_sum = sum(np.roll(thermal, -k * shift) for k in range(nodes))
    slow_sum = sum(np.roll(slow, -k * shift) for k in range(nodes))
    return {"current_a2_per_hz": densities.max(axis=0),
            "gamma_rms": float(np.sqrt(np.mean(thermal_sum ** 2))), "c0": float(2 * np.mean(slow_sum)),
            "gamma_rms_node": float(np.sqrt(np.mean(thermal ** 2))), "c0_node": float(2 * np.mean(slow))}


def main(argv):
    usage = "usage: python3 -m fracn.noise SETUP.json | floor FILE"
    if len(argv) == 2 and argv[0] == "floor":
        frequency, densities = read_noise(argv[1], ["total"])
        print(f"floor_a2_per_hz = {split(frequency, densities['total'])[0]:.9g}")
        return
    if len(argv) != 1:
        raise SystemExit(usage)
    try:
        with open(argv[0]) as handle:
            setup = json.load(handle)
        points = setup["points"]
        names = list(setup["sources"])
        isf = setup.get("isf")
        if isf is None and setup.get("isf_file"):
            with open(setup["isf_file"]) as handle:
                isf = json.load(handle)
        threshold = setup.get("threshold", {})
        least = float(setup["least_share"])
        shared = list(setup["shared"])
        nodes = int(setup["nodes"])
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"{argv[0]}: {error}") from error
    if len(points) < 4:
        raise MeasureError("fewer than four bias points")
    for name in shared:
        if name not in names:
            raise MeasureError(f"shared device {name} is not among the sources")
    phases = [float(point["phase"]) for point in points]
    grids = []
    per_point = []
    for point in points:
        frequency, densities = read_noise(point["file"], ["total"] + names)
        grids.append(frequency)
        per_point.append(densities)
    if any(grid.shape != grids[0].shape or np.any(grid != grids[0]) for grid in grids):
        raise MeasureError("bias points are on different frequency grids")
    frequency = grids[0]

    # a source that never reaches this share of the node's total is left out
    totals = np.max([densities["total"] for densities in per_point], axis=0)
    entries = []
    # a shared device's threshold step moves every stage at once, so its c0 from there
    # already is the whole ring's and it is copied like the others
    shared_entries = []
    for name in names:
        spectra = [(densities[name], split(frequency, densities[name]) if densities[name].max() > 0
                    else (0.0, 0.0, 0.0, 0.0)) for densities in per_point]
        peak = np.max([spectrum for spectrum, _ in spectra], axis=0)
        if np.max(peak / totals) < least:
            continue
        measured = threshold.get(name)
        if name in shared and isf is not None and not measured:
            figures = shared_figures(phases, spectra, isf["phase"], isf["gamma"], nodes)
            floor, scale, exponent, corner = split(frequency, figures["current_a2_per_hz"])
            shared_entries.append({"name": f"ring:{name}", "band": setup["band"], "trim": setup["trim"],
                                   "freq_hz": frequency.tolist(),
                                   "current_a2_per_hz": figures["current_a2_per_hz"].tolist(),
                                   "gamma_rms": figures["gamma_rms"], "c0": figures["c0"], "c0_source": "isf",
                                   "gamma_rms_node": figures["gamma_rms_node"], "c0_node": figures["c0_node"],
                                   "thermal_a2_per_hz": floor, "flicker_a2": scale, "flicker_exponent": exponent,
                                   "flicker_corner_hz": corner, "node": "ring", "measured_at": "ring1",
                                   "coherent_nodes": nodes})
            continue
        if isf is None:
            # without kicks only the threshold-stepped drivers have a c0, and no source a Gamma
            if not measured:
                continue
            floor, scale, exponent, corner = split(frequency, peak)
            entries.append({"name": name, "band": setup["band"], "trim": setup["trim"],
                            "freq_hz": frequency.tolist(), "current_a2_per_hz": peak.tolist(),
                            "gamma_rms": None, "c0": float(measured["c0"]), "c0_source": "threshold",
                            "thermal_a2_per_hz": floor, "flicker_a2": scale, "flicker_exponent": exponent,
                            "flicker_corner_hz": corner, "nodes": int(setup["nodes"])})
            continue
        figures = device_figures(phases, spectra, isf["phase"], isf["gamma"],
                                 measured["gm_s"] if measured else None,
                                 measured["c0"] if measured else None)
        floor, scale, exponent, corner = split(frequency, figures["current_a2_per_hz"])
        entries.append({"name": name, "band": setup["band"], "trim": setup["trim"],
                        "freq_hz": frequency.tolist(),
                        "current_a2_per_hz": figures["current_a2_per_hz"].tolist(),
                        "gamma_rms": figures["gamma_rms"], "c0": figures["c0"],
                        "c0_source": figures["c0_source"], "thermal_a2_per_hz": floor,
                        "flicker_a2": scale, "flicker_exponent": exponent, "flicker_corner_hz": corner, "nodes": int(setup["nodes"])})
    if not entries and not shared_entries:
        raise MeasureError("no noise source reaches the node")
    # every node of the ring has the same sources; the measured node stands for each
    copies = list(shared_entries)
    for index in range(1, nodes + 1):
        for entry in entries:
            copy = dict(entry, name=f"ring{index}:{entry['name']}", node=f"ring{index}", measured_at="ring1")
            del copy["nodes"]
            copies.append(copy)
    print(json.dumps(copies))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        raise SystemExit(f"noise: {error}")
