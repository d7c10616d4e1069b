"""Model rows of one corner: python3 -m model.report PARAMS.json"""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from . import codes, dj, leeson, loop, noise, params, relock, spur

ROWS = ("bw_mhz", "pm_deg", "gear_pm_deg", "relock_us", "rj_trim_ps", "rj_fallback_ps", "f3_ratio",
        "spur_dbc", "dj_pp_ps", "dj_ring_pp_ps", "leeson_f", "leeson_corner_hz")
LOOP_ROWS = ("bw_mhz", "pm_deg", "gear_pm_deg")
# the DTC taken at one code on every channel, printed beside the rows
BOUNDS = ("dj_pp_code128_ps", "rj_trim_code255_ps", "rj_fallback_code255_ps")


def write_csv(path, channel):
    columns = {"offset_hz": channel.df}
    for mode in ("trim", "fallback"):
        data = channel.modes[mode]
        for name, values in data.table.items():
            columns[f"{mode}:{name}"] = values
        columns[f"{mode}:total"] = data.total
        columns[f"{mode}:free-running ring"] = data.free
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(list(columns))
        for row in zip(*columns.values()):
            writer.writerow([f"{value:.6e}" for value in row])


def leeson_figures(p, channel, lp):
    entry = noise.isf_entry(p, lp.band, channel.modes["trim"].trim)
    vswing = lp.vlock if p.vreg is None else lp.vlock * abs(p.vreg.ring_per_vc[0])
    power = leeson.ring_power(entry.qmax_c, vswing, lp.f0)
    return {mode: leeson.fit(channel.df, channel.modes[mode].free, lp.f0, power, p.temp)
            for mode in ("trim", "fallback")}


def compute(p, out):
    figures, failures = {}, []
    try:
        loops = _channels(p, figures, out)
    except (ValueError, ArithmeticError) as error:
        failures.append(f"loop: {error}")
        return figures, failures

    for lp in loops:
        try:
            used = codes.channel_codes(p, lp.n)
            out(f"dtc codes at N={lp.n}: gain {used.gain}, mean code {used.mean:.2f}, codes {used.low} to {used.high}")
        except (ValueError, ArithmeticError) as error:
            failures.append(f"dtc codes: {error}")

    try:
        _gear(p, loops, figures, out)
    except (ValueError, ArithmeticError) as error:
        failures.append(f"gear_pm_deg: {error}")

    try:
        nf = noise.figures(p, loops)
        figures["rj_trim_ps"], figures["rj_fallback_ps"] = nf.rj_trim_ps, nf.rj_fallback_ps
        figures["f3_ratio"] = nf.f3_ratio
        worst = nf.worst_trim
        lp = next(item for item in loops if item.n == worst.n)
        fit = leeson_figures(p, worst, lp)
        figures["leeson_f"] = fit["trim"].noise_factor
        figures["leeson_corner_hz"] = fit["trim"].corner_hz
        out(f"note: Leeson fit of the free-running ring at N={worst.n}, Q of 3 sqrt(3)/4, "
            f"fallback corner {fit['fallback'].corner_hz:.4g} Hz")
        for mode in ("trim", "fallback"):
            data = worst.modes[mode]
            parts = ", ".join(f"{name} {value * 1e12:.3f}" for name, value in data.jitter_by_source.items())
            out(f"jitter by source at N={worst.n}, {mode} (trim {data.trim}), ps rms: {parts}")
            groups = noise.jitter_by_group(p, data.jitter_by_source)
            parts = ", ".join(f"{name} {value * 1e12:.3f}" for name, value in groups.items())
            out(f"jitter by group at N={worst.n}, {mode}, ps rms: {parts}")
        figures["_noise_channel"] = worst
        bound = noise.figures(p, loops, share=codes.one_code(noise.BOUND_CODE))
        figures["rj_trim_code255_ps"] = bound.rj_trim_ps
        figures["rj_fallback_code255_ps"] = bound.rj_fallback_ps
        data = bound.worst_trim.modes["trim"]
        out(f"note: bound with the DTC's edge noise at code {noise.BOUND_CODE} on every channel: rj_trim "
            f"{bound.rj_trim_ps:.4g} ps at N={bound.worst_trim.n} (DTC {data.jitter_by_source['dtc'] * 1e12:.3f} "
            f"ps rms), rj_fallback {bound.rj_fallback_ps:.4g} ps")
    except (ValueError, ArithmeticError) as error:
        failures.append(f"noise: {error}")

    for name, module, key in (("relock_us", relock, "relock_us"), ("spur_dbc", spur, "spur_dbc"),
                              ("dj_pp_ps", dj, "dj_pp_ps")):
        try:
            result = module.figures(p, loops)
            figures[name] = getattr(result, key)
            if name == "relock_us":
                w = result.worst
                out(f"note: relock worst at N={w.n}, lock point {w.vlock:.4f} V, start {w.start_v:.3f} V")
                out(f"note: relock with a gear of {relock.GEAR_CYCLES} cycles, R at "
                    f"{p.lpf.gear_r_scale:.3f} of R1")
                if getattr(result, "bounded", False):
                    out("note: the worst relock never settled within the run, so relock_us is the "
                        "run's length, a lower bound")
            elif name == "spur_dbc":
                w = result.worst
                first, last = w.span
                out(f"note: spur worst at N={w.n}, LMS start +{w.start} cycles, line at {w.offset_hz / 1e3:.1f} "
                    f"kHz ({w.order:.4g} of the fractional frequency), amplitude {w.amplitude_s * 1e12:.3f} ps, "
                    f"gain {w.gains[first:last].min()} to {w.gains[first:last].max()} "
                    f"(stored {relock.stored_gain(p, w.n)}), over cycles {first} to {last}")
                for r in result.rows:
                    out(f"spur at N={r.n}: {r.spur_dbc:.2f} dBc at {r.offset_hz / 1e3:.1f} kHz "
                        f"({r.order:.4g} of the fractional frequency), worst of {r.starts} LMS starts "
                        f"over one residue wrap at +{r.start} cycles, best {r.best_dbc:.2f} dBc")
                railed = [r for r in result.rows if r.null_rail]
                if railed:
                    out(f"note: the offset null ends on its skew rail at N={', '.join(str(r.n) for r in railed)} "
                        f"(sense offset {p.sense.offset_s * 1e12:.2f} ps, skew step {p.sense.skew_step_s * 1e12:.3f} ps): "
                        "the logic sets cal_fail, early keeps one sign and LMS holds the stored gain")
            else:
                w = result.worst
                parts = ", ".join(f"{k} {v * 1e12:.3f}" for k, v in w.pp_by_path.items())
                out(f"dj by path at N={w.n}, DTC at mean code {w.code:.2f} "
                    f"({w.dtc_s_per_v * 1e9:.4g} ps/mV), ps pp: {parts}")
                b = result.bound
                parts = ", ".join(f"{k} {v * 1e12:.3f}" for k, v in b.pp_by_path.items())
                out(f"note: bound with the DTC's pushing at code {dj.BOUND_CODE} ({b.dtc_s_per_v * 1e9:.4g} "
                    f"ps/mV) on every channel: dj {result.bound_pp_ps:.4g} ps pp at N={b.n}, ps pp: {parts}")
                figures["dj_pp_code128_ps"] = result.bound_pp_ps
                figures["dj_ring_pp_ps"] = result.ring_pp_ps
                r = result.ring
                out(f"note: regulator and ring at N={r.n}: {p.ring_pushing_hz_per_v / 1e9:.4g} GHz/V by "
                    f"vdd_ring through the regulator's {abs(r.rail_per_vdd):.4g} V/V at 100 kHz, and "
                    f"{p.ring_pin_pushing_hz_per_v / 1e6:.4g} MHz/V by the vco's own vdd pin")
        except (ValueError, ArithmeticError) as error:
            failures.append(f"{name}: {error}")
    return figures, failures


def loop_figures(p, out):
    """bw_mhz, pm_deg and gear_pm_deg alone, from the linear loop of every channel."""
    figures, failures = {}, []
    try:
        _gear(p, _channels(p, figures, out), figures, out)
    except (ValueError, ArithmeticError) as error:
        failures.append(f"loop: {error}")
    return figures, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.report")
    parser.add_argument("params", type=Path)
    parser.add_argument("--loop", action="store_true", help="the linear loop's rows alone")
    args = parser.parse_args(argv)
    try:
        p = params.load(args.params, params.loop_from_dict if args.loop else params.from_dict)
    except params.ParamsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    if args.loop:
        print(f"note: linear loop at {p.corner} from {p.run}")
        if p.vreg is None:
            print("note: regulator not measured, taken as ideal (no pole)")
        figures, failures = loop_figures(p, print)
        return _print_figures(figures, failures, LOOP_ROWS, LOOP_ROWS)

    print(f"note: model figures at {p.corner} from {p.run}")
    print("note: random jitter and phase noise are estimates from simulated ISF sensitivities "
          "and device noise, not from a noise simulation of the loop")
    if p.vreg is None:
        print("note: regulator not measured, taken as ideal (no pole, no noise, no supply path)")
    figures, failures = compute(p, print)

    channel = figures.pop("_noise_channel", None)
    if channel is not None:
        path = args.params.with_name(args.params.stem + "_phase_noise.csv")
        write_csv(path, channel)
        print(f"note: phase noise by source at N={channel.n} written to {path}")
    return _print_figures(figures, failures, ROWS + BOUNDS, ROWS)


def _channels(p, figures, out):
    """Bandwidth and phase margin of the linear loop at every channel; its loops."""
    lf = loop.figures(p)
    figures["bw_mhz"], figures["pm_deg"] = lf.bw_mhz, lf.pm_deg
    for r in lf.rows:
        out(f"channel N={r.n}: band {r.band}, vlock {r.vlock:.4f} V, Kv {r.kv / 1e9:.2f} GHz/V, "
            f"icp {r.icp_code}, bandwidth {r.bw_hz / 1e6:.3f} MHz, margin {r.pm_deg:.1f} deg"
            + ("" if r.in_window else ", lock point outside the control window"))
    return [loop.Loop(p, r.n, icp_code=r.icp_code, band=r.band) for r in lf.rows]


def _gear(p, loops, figures, out):
    """The loop's phase margin in the fast-lock gear at each channel."""
    gf = relock.gear_figures(p, loops)
    figures["gear_pm_deg"] = gf.gear_pm_deg
    for g in gf.rows:
        out(f"gear at N={g.n}: code {g.icp_code}, R at {p.lpf.gear_r_scale:.3f} of R1, "
            f"bandwidth {g.bw_hz / 1e6:.3f} MHz, margin {g.pm_deg:.1f} deg")


def _print_figures(figures, failures, printed, required):
    """Print each figure; a figure that is not finite, or a required one that is missing, fails."""
    for name in printed:
        if name in figures and np.isfinite(figures[name]):
            print(f"{name} = {figures[name]:.6g}")
        elif name in figures:
            failures.append(f"{name} is {figures[name]}")
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    missing = [name for name in required if name not in figures]
    if missing:
        print(f"error: no figure for {', '.join(missing)}", file=sys.stderr)
    return 1 if failures or missing else 0


if __name__ == "__main__":
    sys.exit(main())
