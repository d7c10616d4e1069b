"""Figures of the closed-loop runs: the settling run and the ten-cycle run."""

import argparse
import sys

import numpy as np

from .measure import MeasureError, _series, crossings, lock_figures
from .waves import read_table, read_vcd_edges

SETTLE_COLUMNS = ["ref_d", "div_a", "vc", "c1top", "vdd_ring", "early", "gear"]
RING_COLUMNS = ["ring", "branch"]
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


def gear_cycles(time, gear, vdd, ref, cycles=64):
    """Reference cycles from the rise of the fast-lock gear to the last edge of the judged
    window (the last `cycles` + 1 reference edges). Fails where the gear is not high over
    the whole window, or fell and rose again before it."""
    time = np.asarray(time, dtype=float)
    gear = np.asarray(gear, dtype=float)
    ref = np.asarray(ref, dtype=float)
    if time.size < 2 or gear.shape != time.shape or not np.all(np.isfinite(gear)):
        raise MeasureError("no gear record")
    if ref.size < cycles + 1:
        raise MeasureError("fewer edges than the window needs")
    start, stop = ref[-(cycles + 1)], ref[-1]
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("no gear samples in the judged window")
    if np.any(gear[inside] < 0.9 * vdd):
        raise MeasureError("the judged window is not wholly inside the fast-lock gear")
    rises = crossings(time, gear, vdd / 2)
    falls = crossings(time, gear, vdd / 2, rising=False)
    if rises.size != 1 or np.any(falls < stop):
        raise MeasureError("the gear does not rise once and stay high up to the judged window")
    period = float(np.median(np.diff(ref)))
    return (stop - rises[0]) / period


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


STEP_LIMIT = 10e-12


def error_steps(errors):
    """Change of the phase error from each judged cycle to the next."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2 or not np.all(np.isfinite(errors)):
        raise MeasureError("need two finite phase errors or more")
    return np.diff(errors)


def ten_figures(table, vdd, first, cycles, c1, c2, early, nint, latency=2, settle=0.5e-9):
    """Ten-cycle run from the feedback edge nearest `first`.

    Checks the oscillator count of every cycle against the ratio written `latency`
    edges before the edge that ends it, that the phase error at the detector changes by
    at most STEP_LIMIT from one cycle to the next (a ratio or code taken a cycle off
    moves it by a large part of an oscillator period in one cycle, and a frequency
    offset adds the same amount every cycle), and that the charge the pump gives the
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
    steps = error_steps(errors)
    worst_step = float(np.max(np.abs(steps)))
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
        "ten_step_max_ps": worst_step * 1e12,
        "ten_step_mean_ps": float(np.mean(steps)) * 1e12,
        "ten_charge_fc": charge * 1e15,
        "ten_sign_ok": int(sign_ok),
        "ten_pass": int(count_errors == 0 and worst_step <= STEP_LIMIT and sign_ok),
    }


def ring_frequency(time, clk, vdd, after):
    """Mean frequency of the restored ring clock from `after` to the end of the run."""
    edges = crossings(time, clk, vdd / 2)
    edges = edges[edges >= after]
    if edges.size < 10:
        raise MeasureError("fewer than ten ring edges after the settling time")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def supply_at(vring, freq, target):
    """Supply at which the tuning rows (vdd_ring, frequency) reach `target`: the quadratic
    through the three points nearest the target, since the tuning curve bends by about a
    tenth of the lock tolerance between two rows 15 mV apart."""
    vring = np.asarray(vring, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vring.ndim != 1 or vring.shape != freq.shape or vring.size < 3:
        raise MeasureError("need three tuning rows or more, each with a frequency")
    if not (np.all(np.isfinite(vring)) and np.all(np.isfinite(freq))):
        raise MeasureError("a tuning row is not a number")
    order = np.argsort(freq)
    vring, freq = vring[order], freq[order]
    if np.any(np.diff(freq) <= 0) or np.any(np.diff(vring) <= 0):
        raise MeasureError("the frequency does not rise with the supply")
    if not freq[0] <= target <= freq[-1]:
        raise MeasureError("the target lies outside the tuning rows")
    nearest = np.sort(np.argsort(np.abs(freq - target))[:3])
    coefficients = np.polyfit(freq[nearest], vring[nearest], 2)
    return float(np.polyval(coefficients, target))


def ring_current(time, ring, branch, after):
    """Mean current that the supply source gives a running ring over its whole cycles from
    `after` to the end of the run; branch is the source current as SPICE gives it."""
    time, ring = _series(time, ring)
    _, branch = _series(time, branch)
    late = time >= after
    if np.count_nonzero(late) < 2:
        raise MeasureError("no samples after the settling time")
    low, high = ring[late].min(), ring[late].max()
    if high - low < 0.5 * high:
        raise MeasureError("the ring does not oscillate")
    edges = crossings(time[late], ring[late], (low + high) / 2)
    if edges.size < 4:
        raise MeasureError("fewer than four ring edges after the settling time")
    inside = (time >= edges[0]) & (time <= edges[-1])
    span = time[inside][-1] - time[inside][0]
    return float(-np.trapezoid(branch[inside], time[inside]) / span)


def step_response(ref, div, step_edge, fref, baseline=16, cycles=100):
    """Phase error (feedback less reference edge) at each reference edge from the first one
    after `step_edge`, less its mean over the `baseline` edges before that one."""
    ref = np.asarray(ref, dtype=float)
    errors = nearest_errors(ref, div)
    if np.max(np.abs(errors)) > 0.5 / fref:
        raise MeasureError("a reference edge has no feedback edge within half a cycle")
    after = np.nonzero(ref > step_edge)[0]
    if after.size == 0 or after[0] < baseline:
        raise MeasureError("fewer reference edges before the step than the baseline needs")
    first = int(after[0])
    if errors.size < first + cycles:
        raise MeasureError("the run ends before the last recorded cycle")
    base = float(np.mean(errors[first - baseline:first]))
    pre_drift = float(errors[first - 1] - errors[first - baseline])
    return errors[first:first + cycles] - base, pre_drift


def step_figures(response):
    """First zero crossing (cycles, interpolated) and overshoot (% of the peak) of a step
    response; the crossing is None when the response keeps its sign."""
    response = np.asarray(response, dtype=float)
    if response.ndim != 1 or response.size < 3 or not np.all(np.isfinite(response)):
        raise MeasureError("need three finite response values or more")
    peak = response[np.argmax(np.abs(response))]
    if peak == 0:
        raise MeasureError("the response is zero")
    signed = response * np.sign(peak)
    crossed = np.nonzero(signed <= 0)[0]
    crossed = crossed[crossed > 0]
    if crossed.size == 0:
        return {"peak": float(peak), "zero_cycle": None, "overshoot_pct": 0.0}
    k = int(crossed[0])
    zero = k - 1 + signed[k - 1] / (signed[k - 1] - signed[k])
    overshoot = max(0.0, float(-np.min(signed[k:])))
    return {"peak": float(peak), "zero_cycle": float(zero), "overshoot_pct": 100 * overshoot / abs(peak)}


SETTLE_TOLERANCE = 12.5e-12
RELEASE_S = 1e-9
START_OFFSET_S = -100e-12
RUN_S = 3e-6


def settle_start(plant, nint, offset):
    """Puts the plant in the settling run's start state: the ring's first rising edge half a
    period in, the divider ending its reset cycle nint - 4 edges from count 4, and the
    reference's first edge at the detector `offset` from the first feedback edge (negative:
    reference early), one period later where that edge would come before the release."""
    import copy

    plant._phase = 4.5
    plant._target = float(nint)
    dry = copy.deepcopy(plant)
    dry.cp_en = False
    while True:
        event = dry.next_event()
        if event is None:
            raise MeasureError("the divider gives no edge at the start")
        if event.kind == "div_clk":
            break
    first = event.time + offset - plant.dtc_delay(plant._dtc_in)
    while first < RELEASE_S + 0.5e-9:
        first += 1 / plant.p.fref_hz
    plant._next_ref = first
    return first


def settle_model(p, loop, vstart, offset=START_OFFSET_S, run_s=RUN_S, gear=None):
    """Feedback edges of the model started as the settling run starts: vc and C1 at vstart,
    preset released and pump enabled at RELEASE_S, the reference `offset` from the first
    feedback edge. Returns edge times and the oscillator's phase error against the ideal
    fractional phase, aligned over the last edges.

    With `gear` as (pump code, share of R, reference cycles) the close runs in the fast-lock
    gear, and the run ends with the gear's last cycle, since the judged window must lie
    inside the gear."""
    from fracn import dsm
    from model import relock
    from model.plant import Plant

    moved = relock.shifted(p, loop.band, loop.vlock, loop.vlock)
    plant = Plant(moved, band=loop.band, icp=loop.icp_code, vc=vstart, c1=vstart,
                  trim=p.trim_table[loop.band])
    nint, nfrac = dsm.channel(loop.n)
    pairs = dsm.sequence(nint, nfrac, relock.stored_gain(p, loop.n), int(run_s * p.fref_hz * 1.5) + 10)
    plant.set_ratio(pairs[0][0])
    plant.set_dtc(pairs[0][1])
    settle_start(plant, nint, offset)
    gear_cycles = None
    if gear is not None:
        code, share, gear_cycles = gear
        plant.icp = int(code)
        plant.r_scale = float(share)

    plant.preset_en = True
    plant.advance(RELEASE_S)
    plant.preset_en = False
    plant.cp_en = True

    k, count, ratios = 0, 0, dsm.cycle_ratios(pairs)
    times, counts = [], []
    references = 0
    while plant.time < RELEASE_S + run_s:
        event = plant.next_event()
        if event is None:
            raise MeasureError("the model loop gives no more edges")
        if event.kind == "clk_ref":
            references += 1
            if references == gear_cycles:
                break
        if event.kind == "div_clk":
            count += ratios[k] if k else 0
            times.append(event.time)
            counts.append(count)
            k += 1
            plant.set_ratio(pairs[k][0])
            plant.set_dtc(pairs[k][1])
    if len(times) <= relock.TAIL:
        raise MeasureError("too few feedback edges in the model run")
    times = np.array(times)
    return times, relock.phase_error(times, counts, loop.n, p.fref_hz)


GEAR_CODE = 15


def predicted_settle(fit_vc, fit_f, vstart, n, icp, r, c1, c2, lsb, div_delay, fref=250e6,
                     tolerance=SETTLE_TOLERANCE, gear=None):
    """Time from the release until the model's oscillator phase error stays within
    `tolerance` of its final value, in seconds, with the model started as the settling run
    starts. Half the lock residual's 25 ps keeps every error of the judged window within
    25 ps of its mean.

    `icp` is the pump current at the stored code. With `gear` as (pump current, share of R,
    reference cycles) the close runs in the fast-lock gear at that current and share of R,
    and only until the gear's end (see settle_model)."""
    from model import params as params_module
    from model import relock
    from model import step as model_step
    from model.loop import Loop

    fit_vc = np.asarray(fit_vc, dtype=float)
    fit_f = np.asarray(fit_f, dtype=float)
    if fit_vc.shape != fit_f.shape or fit_vc.size < 2 or np.any(np.diff(fit_vc) <= 0):
        raise MeasureError("the tuning fit needs rising vc points with a frequency each")
    kv = float(np.polyfit(fit_vc, fit_f, 1)[0])
    params = model_step.linear_params(kv, icp, r, c1, c2, n, lsb, fref, div_delay)
    params["osc"]["bands"][0] = {"band": 0, "vc_v": fit_vc.tolist(), "freq_hz": fit_f.tolist()}
    params["preset_v"] = float(vstart)
    params["window_v"] = [float(fit_vc[0]), float(fit_vc[-1])]
    model_gear = None
    if gear is not None:
        current, share, cycles = (float(value) for value in gear)
        if not (np.isfinite(current) and current > 0 and 0 < share <= 1 and cycles >= 1):
            raise MeasureError(f"gear current {current!r} A, share of R {share!r} and {cycles!r} cycles")
        params["pump"]["up_a"][GEAR_CODE] = current
        params["pump"]["dn_a"][GEAR_CODE] = current
        params["lpf"]["gear_r_scale"] = share
        model_gear = (GEAR_CODE, share, int(cycles))
    p = params_module.coerce(params)
    loop = Loop(p, n, icp_code=7, band=0)
    times, error = settle_model(p, loop, vstart, gear=model_gear)
    return relock.settle_time(times, error, tolerance) - RELEASE_S


def numbers(text):
    try:
        values = [float(word) for word in text.split(",")]
    except ValueError as error:
        raise argparse.ArgumentTypeError(f"not a list of numbers: {text}") from error
    return values


def step_main(args):
    table = read_table(args.dat, SETTLE_COLUMNS)
    ref = crossings(table["time"], table["ref_d"], args.vdd / 2)
    div = crossings(table["time"], table["div_a"], args.vdd / 2)
    response, pre_drift = step_response(ref, div, args.step_edge, args.fref, cycles=args.cycles)
    shape = step_figures(response)
    figures = {"step_peak_ps": shape["peak"] * 1e12, "step_overshoot_pct": shape["overshoot_pct"],
               "step_pre_drift_ps": pre_drift * 1e12}
    notes = []
    if shape["zero_cycle"] is None:
        notes.append(f"the transistor step response keeps its sign over {args.cycles} cycles")
    else:
        figures["step_zero_cycle"] = shape["zero_cycle"]
    model = None
    if args.kv is not None:
        from model.step import step as model_step, step_mismatch_pct
        model = model_step(args.kv, args.icp, args.r, args.c1, args.c2, args.n, args.lsb, args.fref,
                           div_delay=args.div_delay, step_lsb=args.lsbs, cycles=args.cycles)
        model_shape = step_figures(model)
        figures["model_peak_ps"] = model_shape["peak"] * 1e12
        figures["model_overshoot_pct"] = model_shape["overshoot_pct"]
        if model_shape["zero_cycle"] is not None:
            figures["model_zero_cycle"] = model_shape["zero_cycle"]
        figures["step_mismatch_pct"] = step_mismatch_pct(model, response)
    with open(args.csv, "w") as handle:
        handle.write("cycle,transistor_ps" + (",model_ps" if model is not None else "") + "\n")
        for k, value in enumerate(response):
            row = f"{k},{value * 1e12:.4f}"
            if model is not None:
                row += f",{model[k] * 1e12:.4f}"
            handle.write(row + "\n")
    return figures, notes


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
    settle.add_argument("--gear", action="store_true")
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
    frequency = sub.add_parser("frequency")
    frequency.add_argument("dat")
    frequency.add_argument("--vdd", type=float, required=True)
    frequency.add_argument("--after", type=float, required=True)
    supply = sub.add_parser("supply-at")
    supply.add_argument("--vring", type=numbers, required=True)
    supply.add_argument("--freq", type=numbers, required=True)
    supply.add_argument("--target", type=float, required=True)
    ring = sub.add_parser("ring-current")
    ring.add_argument("dat")
    ring.add_argument("--after", type=float, required=True)
    step = sub.add_parser("step")
    step.add_argument("dat")
    step.add_argument("--vdd", type=float, required=True)
    step.add_argument("--step-edge", type=float, required=True)
    step.add_argument("--csv", required=True)
    step.add_argument("--fref", type=float, default=250e6)
    step.add_argument("--cycles", type=int, default=100)
    step.add_argument("--lsbs", type=int, default=16)
    for name in ("kv", "icp", "r", "c1", "c2", "n", "lsb", "div-delay"):
        step.add_argument(f"--{name}", type=float)
    predict = sub.add_parser("predict")
    predict.add_argument("--fit-vc", type=numbers, required=True)
    predict.add_argument("--fit-f", type=numbers, required=True)
    for name in ("vstart", "n", "icp", "r", "c1", "c2", "lsb", "div-delay"):
        predict.add_argument(f"--{name}", type=float, required=True)
    for name in ("gear-icp", "gear-r-share", "gear-cycles"):
        predict.add_argument(f"--{name}", type=float)
    args = parser.parse_args(argv)
    notes = []
    try:
        if args.run == "settle":
            table = read_table(args.dat, SETTLE_COLUMNS)
            ref = crossings(table["time"], table["ref_d"], args.vdd / 2)
            div = crossings(table["time"], table["div_a"], args.vdd / 2)
            ring = read_vcd_edges(args.vcd, "ring_clk")
            figures = settle_figures(ref, div, ring, args.n, args.fref, args.nint)
            if args.gear:
                figures["settle_gear_cycles"] = gear_cycles(table["time"], table["gear"], args.vdd, ref)
        elif args.run == "align":
            table = read_table(args.dat, TEN_COLUMNS)
            first, shift = align_shift(table, args.vdd, args.offset, args.lsb, args.dtc_delay)
            figures = {"first": first, "shift": shift}
        elif args.run == "frequency":
            table = read_table(args.dat, TEN_COLUMNS)
            figures = {"ring_hz": ring_frequency(table["time"], table["clk_div"], args.vdd, args.after)}
        elif args.run == "supply-at":
            figures = {"vring_v": supply_at(args.vring, args.freq, args.target)}
        elif args.run == "ring-current":
            table = read_table(args.dat, RING_COLUMNS)
            figures = {"ring_a": ring_current(table["time"], table["ring"], table["branch"], args.after)}
        elif args.run == "step":
            given = [getattr(args, name) is None for name in ("kv", "icp", "r", "c1", "c2", "n", "lsb", "div_delay")]
            if any(given) and not all(given):
                parser.error("the model needs every loop parameter or none")
            figures, notes = step_main(args)
        elif args.run == "predict":
            gear = (args.gear_icp, args.gear_r_share, args.gear_cycles)
            if any(value is None for value in gear):
                if not all(value is None for value in gear):
                    parser.error("the gear needs its current, share of R and cycles, or none of them")
                gear = None
            seconds = predicted_settle(args.fit_vc, args.fit_f, args.vstart, args.n, args.icp, args.r,
                                       args.c1, args.c2, args.lsb, args.div_delay, gear=gear)
            if not np.isfinite(seconds):
                raise MeasureError("the model does not settle within its run")
            figures = {"predicted_settle_ns": seconds * 1e9}
        else:
            table = read_table(args.dat, TEN_COLUMNS)
            figures = ten_figures(table, args.vdd, args.first, args.cycles, args.c1, args.c2,
                                  early=not args.late, nint=args.nint)
    except (MeasureError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    for note in notes:
        print(f"note: {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
