"""Threshold mismatch: seeded draws for the benches, and the spur of each drawn chip."""

import argparse
import copy
import json
import math
import sys
import zlib
from types import SimpleNamespace

import numpy as np

from fracn import dsm
from fracn import dtc as dtc_figures

from . import parallel, params, spur
from .loop import Loop
from .plant import Plant
from .relock import stored_gain

ICP_RESET = 7
BWCAL_CYCLES = 8 * 96
DTC_BITS = 8

# the nominal blocks of the mismatch bench against the typical parameter file it builds on
PUMP_TOLERANCE = 0.01
DTC_TOLERANCE_S = 0.3e-12
SENSE_TOLERANCE_S = 0.3e-12
# largest misfit of a drawn DTC's delay change at a measured code
FIT_TOLERANCE_S = 0.05e-12


class MismatchError(ValueError):
    pass


def sigma_of(text):
    try:
        sigma = float(text)
    except (TypeError, ValueError):
        raise MismatchError(f"sigma_vt {text!r} is not a number") from None
    if not math.isfinite(sigma) or sigma <= 0:
        raise MismatchError(f"sigma_vt {text!r} must be a positive threshold sigma in volts")
    return sigma


def draws(seed, instance, devices, sigma):
    """delvtrand (V) of each device of one instance; the seed and the instance name set the stream."""
    sigma = sigma_of(sigma)
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise MismatchError(f"seed {seed!r} must be a non-negative integer")
    if not instance or not devices:
        raise MismatchError("an instance and its devices are needed for a draw")
    names = [name.lower() for name in devices]
    if len(set(names)) != len(names):
        raise MismatchError(f"instance {instance} lists a device twice")
    key = zlib.crc32(instance.lower().encode())
    rng = np.random.default_rng([seed, key])
    return dict(zip(names, (float(value) for value in rng.normal(0.0, sigma, len(names)))))


def draw_lines(seed, sigma, pairs):
    """'instance device value' lines for (instance, device) pairs, drawn an instance at a time."""
    order, devices = [], {}
    for instance, device in pairs:
        key = instance.lower()
        if key not in devices:
            order.append(key)
            devices[key] = []
        devices[key].append(device)
    lines = []
    for instance in order:
        for device, value in draws(seed, instance, devices[instance], sigma).items():
            lines.append(f"{instance} {device} {value:.9e}")
    return lines


# the drawn blocks

def transfer_fit(codes, nominal, change):
    """Offset, bit weights and delay scale of a delay change over codes, and the largest misfit.

    The change is a constant, a weight for each code bit (the bank switches) and a share
    of the nominal delay (the ramp current and the threshold that ends it).
    """
    codes = np.asarray(codes, dtype=int)
    nominal = np.asarray(nominal, dtype=float)
    change = np.asarray(change, dtype=float)
    if (codes.ndim != 1 or codes.size != change.size or codes.size != nominal.size
            or not np.all(np.isfinite(change)) or not np.all(np.isfinite(nominal))):
        raise MismatchError("a DTC code without a finite delay and delay change")
    if np.any(codes < 0) or np.any(codes > 255) or len(set(codes.tolist())) != codes.size:
        raise MismatchError("DTC codes must be distinct and within 0..255")
    # in ps, so that the columns are of one size
    matrix = np.column_stack(bit_columns(codes) + [nominal * 1e12])
    if np.linalg.matrix_rank(matrix) < DTC_BITS + 2 or codes.size < DTC_BITS + 4:
        raise MismatchError("the measured codes do not set every bit and the delay scale apart")
    solution, *_ = np.linalg.lstsq(matrix, change * 1e12, rcond=None)
    misfit = float(np.max(np.abs(matrix @ solution - change * 1e12))) * 1e-12
    solution[:-1] *= 1e-12
    return solution, misfit


def bit_columns(codes):
    return [np.ones(codes.size)] + [(codes >> bit) & 1 for bit in range(DTC_BITS)]


def dtc_transfer(base_delays, codes, nominal, drawn):
    """Base transfer moved by the fit of (drawn - nominal); returns delays and misfit."""
    nominal = np.asarray(nominal, float)
    solution, misfit = transfer_fit(codes, nominal, np.asarray(drawn, float) - nominal)
    base = np.asarray(base_delays, float)
    every = np.arange(base.size)
    return base + np.column_stack(bit_columns(every)) @ solution[:-1] + solution[-1] * base, misfit


def pump_mismatch_pct(up, dn):
    return 200.0 * (up - dn) / (up + dn)


def check_nominal(base, nominal):
    """The bench's nominal blocks must be those of the parameter file it builds on."""
    problems = []
    up, dn = np.asarray(nominal["up_a"], float), np.asarray(nominal["dn_a"], float)
    for name, measured, filed in (("up", up, base["pump"]["up_a"]), ("dn", dn, base["pump"]["dn_a"])):
        error = np.max(np.abs(measured / np.asarray(filed, float) - 1))
        if not error <= PUMP_TOLERANCE:
            problems.append(f"pump {name} currents differ by {100 * error:.2f} %")
    codes = np.asarray(nominal["dtc_codes"], int)
    difference = np.asarray(nominal["dtc_delay_s"], float) - np.asarray(base["dtc"]["delay_s"], float)[codes]
    spread = float(np.max(np.abs(difference - np.mean(difference))))
    if not spread <= DTC_TOLERANCE_S:
        problems.append(f"DTC delays differ in shape by {spread * 1e12:.3f} ps")
    offset = 0.5 * (nominal["late_s"] + nominal["early_s"])
    if not abs(offset - base["sense"]["offset_s"]) <= SENSE_TOLERANCE_S:
        problems.append(f"sense offset {offset * 1e12:.3f} ps against {base['sense']['offset_s'] * 1e12:.3f} ps")
    if problems:
        raise MismatchError("the parameter file does not match the nominal blocks: " + "; ".join(problems))


def seed_record(base, nominal, drawn):
    """Parameter record of one drawn chip: pump as measured, DTC and sense flop moved by their change."""
    record = copy.deepcopy(base)
    record["pump"]["up_a"] = [float(value) for value in drawn["up_a"]]
    record["pump"]["dn_a"] = [float(value) for value in drawn["dn_a"]]
    delays, misfit = dtc_transfer(base["dtc"]["delay_s"], drawn["dtc_codes"], nominal["dtc_delay_s"],
                                  drawn["dtc_delay_s"])
    if list(drawn["dtc_codes"]) != list(nominal["dtc_codes"]):
        raise MismatchError("the drawn and nominal DTC runs measured different codes")
    if not misfit <= FIT_TOLERANCE_S:
        raise MismatchError(f"the DTC's delay change does not fit bit weights and a delay scale: "
                            f"misfit {misfit * 1e12:.3f} ps")
    record["dtc"]["delay_s"] = [float(value) for value in delays]
    shift = 0.5 * (drawn["late_s"] + drawn["early_s"]) - 0.5 * (nominal["late_s"] + nominal["early_s"])
    record["sense"]["offset_s"] = base["sense"]["offset_s"] + shift
    record["sense"]["skew_step_s"] = base["sense"]["skew_step_s"] * drawn["clock_step_s"] / nominal["clock_step_s"]
    record["run"] = f"{base['run']}, with the mismatch bench's drawn pump, DTC and sense flop"
    return record, misfit


# the loop in the logic's order

def run(p, n, converge=spur.CONVERGE_CYCLES, measure=spur.MEASURE_CYCLES, seed=0):
    """Spur of one fractional channel after the sequencer's calibrations, in its order.

    From frequency lock at the reset pump code: offset null with LMS frozen, LMS, offset
    null, bandwidth calibration (LMS and null frozen, then the calibrated code), offset
    null, and the locked step with the background null.
    """
    loop = Loop(p, float(n))
    period = spur.fractional_period(loop.n)
    if period == 0:
        raise MismatchError(f"N = {n} has no fractional spur")
    nint, nfrac = dsm.channel(loop.n)
    modulator = spur.Modulator(nint, nfrac)
    lms = spur.Lms(stored_gain(p, loop.n))
    offset = spur.OffsetNull(0)
    plant = Plant(p, seed=seed, band=loop.band, icp=ICP_RESET, trim=p.trim_table[loop.band],
                  vc=loop.vlock, c1=loop.vlock, ratio=modulator.ratio, dtc_code=modulator.code, skew=0)
    plant.cp_en = True

    steps = ["settle", "null", "lms", "null", "bwcal", "null", "locked"]
    step, step_cycles, locked, nulls = steps.pop(0), 0, 0, 0
    pending, ratios = [], [modulator.ratio]
    times, counts = [], []
    null_skews, rails = [], []
    windows = spur.Windows(loop.n, converge, measure)
    count = 0
    while not windows.done:
        event = plant.next_event()
        if event.kind != "div_clk":
            continue
        if times:
            count += ratios.pop(0)
        times.append(event.time)
        counts.append(count)

        residue = pending.pop(0) if pending else 0
        ends = lms.ends
        if step in ("settle", "bwcal") or (step == "null" and nulls == 0):
            lms.freeze(residue)
        else:
            lms.update(event.early, residue)
        if step == "locked":
            windows.note(locked, len(times) - 1, lms.ends != ends)

        step_cycles += 1
        if step == "settle":
            finished = step_cycles >= spur.SETTLE_CYCLES
        elif step == "null":
            offset.foreground(event.early)
            finished = offset.done
        elif step == "lms":
            finished = lms.settled or step_cycles >= spur.LMS_TIMEOUT
        elif step == "bwcal":
            finished = step_cycles >= BWCAL_CYCLES
        else:
            offset.background(event.early)
            locked += 1
            finished = False
        if finished:
            if step == "null":
                nulls += 1
                null_skews.append(offset.skew)
                rails.append(offset.rail)
            if step == "bwcal":
                plant.icp = loop.icp_code
            step, step_cycles = steps.pop(0), 0
            offset.restart()
        plant.skew = offset.skew

        pending.append(modulator.step(lms.gain))
        ratios.append(modulator.ratio)
        plant.set_ratio(modulator.ratio)
        plant.set_dtc(modulator.code)

    judged = spur.judge(times, counts, loop.n, p.fref_hz, loop.f0, windows)
    return SimpleNamespace(n=loop.n, spur_dbc=judged.spur_dbc, offset_hz=judged.offset_hz,
                           order=judged.offset * period, icp_code=loop.icp_code, gain=lms.gain,
                           settled=lms.settled, null_skews=null_skews, final_skew=offset.skew,
                           rail=any(rails))


def chip(record):
    """Spur of every fractional channel of one parameter record, and the worst."""
    p = params.from_dict(record)
    channels = [float(n) for n in p.channels if spur.fractional_period(float(n))]
    if not channels:
        raise MismatchError("no fractional model channel")
    rows = parallel.starmap(run, [(p, n) for n in channels])
    return rows, max(rows, key=lambda row: row.spur_dbc)


def spreads(table):
    """Figures over the drawn chips, and the chip with the worst spur."""
    drawn = [entry for entry in table if entry.label != "nominal"]
    nominal = [entry for entry in table if entry.label == "nominal"]
    if len(drawn) < 2 or len(nominal) != 1:
        raise MismatchError("the figures need the nominal chip and at least two drawn chips")
    pumps = np.array([entry.pump_pct for entry in drawn] + [entry.pump7_pct for entry in drawn])
    offsets = np.array([entry.offset_ps for entry in drawn])
    inls = np.array([entry.inl_fund_ps for entry in drawn])
    worst = max(drawn, key=lambda entry: entry.spur_dbc)
    figures = {
        "pump_mismatch_rms_pct": float(np.sqrt(np.mean(pumps ** 2))),
        "pump_mismatch_worst_pct": float(np.max(np.abs(pumps))),
        "sense_offset_std_ps": float(np.std(offsets, ddof=1)),
        "sense_offset_span_ps": float(np.max(offsets) - np.min(offsets)),
        "dtc_inl_fund_max_ps": float(np.max(inls)),
        "dtc_inl_fund_mean_ps": float(np.mean(inls)),
        "nominal_spur_dbc": nominal[0].spur_dbc,
        "spur_dbc": worst.spur_dbc,
    }
    return figures, worst


def report(base, seeds, out=print):
    """Figures of the mismatch bench: each chip's line, the spreads, and the worst spur."""
    if "nominal" not in seeds or len(seeds) < 2:
        raise MismatchError("the seeds file needs the nominal chip and at least one drawn chip")
    nominal = seeds["nominal"]
    check_nominal(base, nominal)
    out(f"note: parameters other than the drawn blocks from {base['run']}")
    table = []
    for label, drawn in seeds.items():
        if label == "nominal":
            record, misfit = copy.deepcopy(base), 0.0
        else:
            record, misfit = seed_record(base, nominal, drawn)
        rows, worst = chip(record)
        icp = worst.icp_code
        up, dn = record["pump"]["up_a"], record["pump"]["dn_a"]
        inl = dtc_figures.figures(record["dtc"]["delay_s"])["inl_fund_ps"]
        entry = SimpleNamespace(label=label, spur_dbc=worst.spur_dbc, n=worst.n, icp=icp,
                                pump7_pct=pump_mismatch_pct(up[ICP_RESET], dn[ICP_RESET]),
                                pump_pct=pump_mismatch_pct(up[icp], dn[icp]),
                                offset_ps=record["sense"]["offset_s"] * 1e12,
                                step_ps=record["sense"]["skew_step_s"] * 1e12,
                                inl_fund_ps=inl, misfit_ps=misfit * 1e12, rows=rows)
        table.append(entry)
        channels = ", ".join(f"N={row.n} {row.spur_dbc:.2f} dBc icp {row.icp_code} skew {row.final_skew}"
                             + (" null rail" if row.rail else "") + ("" if row.settled else " LMS unsettled")
                             for row in rows)
        out(f"chip {label}: spur {entry.spur_dbc:.2f} dBc at N={entry.n}, pump mismatch "
            f"{entry.pump7_pct:+.2f} % at code 7 and {entry.pump_pct:+.2f} % at code {icp}, sense offset "
            f"{entry.offset_ps:+.3f} ps, skew step {entry.step_ps:.3f} ps, DTC INL fundamental "
            f"{entry.inl_fund_ps:.3f} ps, fit misfit {entry.misfit_ps:.3f} ps; {channels}")
    figures, worst = spreads(table)
    out(f"note: worst chip {worst.label}, at N={worst.n}")
    for name, value in figures.items():
        out(f"{name} = {value:.6g}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    draw = commands.add_parser("draws", help="delvtrand of 'instance device' lines read from a file")
    draw.add_argument("seed", type=int)
    draw.add_argument("sigma")
    draw.add_argument("devices")
    chips = commands.add_parser("chips", help="spur of the nominal and drawn chips")
    chips.add_argument("params", help="typical parameter file the chips build on")
    chips.add_argument("seeds", help="the bench's measured blocks of every chip")
    args = parser.parse_args(argv)
    try:
        if args.command == "draws":
            pairs = []
            with open(args.devices) as handle:
                for line in handle:
                    words = line.split()
                    if not words:
                        continue
                    if len(words) != 2:
                        raise MismatchError(f"{args.devices}: not 'instance device': {line.strip()!r}")
                    pairs.append(tuple(words))
            if not pairs:
                raise MismatchError(f"{args.devices} lists no device")
            print("\n".join(draw_lines(args.seed, args.sigma, pairs)))
        else:
            with open(args.params) as handle:
                base = json.load(handle)
            params.from_dict(base)
            with open(args.seeds) as handle:
                seeds = json.load(handle)
            figures = report(base, seeds)
            if not all(math.isfinite(value) for value in figures.values()):
                raise MismatchError("a figure is not finite")
    except (OSError, ValueError, KeyError, TypeError, ArithmeticError) as error:
        print(f"error: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
