"""Loop response to a DTC step, for the comparison with the transistor loop."""

import numpy as np

from . import params as params_module
from .plant import Plant

VLOCK = 0.35
CODE = 64


class StepError(ValueError):
    pass


def linear_params(kv, icp, r, c1, c2, n, lsb, fref=250e6, div_delay=0.0, reset_pulse=30e-12,
                  regulator_pole_hz=None):
    """Parameter dict of a loop with a straight tuning line of slope kv through N fref."""
    for name, value in (("kv", kv), ("icp", icp), ("r", r), ("c1", c1), ("c2", c2), ("n", n),
                        ("lsb", lsb), ("fref", fref), ("reset_pulse", reset_pulse)):
        if not np.isfinite(value) or value <= 0:
            raise StepError(f"{name} = {value!r} must be a positive number")
    f0 = n * fref
    vc = np.linspace(VLOCK - 0.05, VLOCK + 0.05, 5)
    if regulator_pole_hz is None:
        vreg = None
    else:
        freq = np.logspace(3, 10, 71)
        response = 1 / (1 + 1j * freq / regulator_pole_hz)
        vreg = {"freq_hz": freq.tolist(), "ring_per_vc": [[z.real, z.imag] for z in response],
                "ring_per_vdd": [[1e-2, 0.0]] * freq.size, "noise_v2_per_hz": [1e-18] * freq.size}
    isf = {"band": 0, "trim": params_module.TRIM_DEFAULT, "freq_hz": f0, "qmax_c": 1e-14,
           "phase": list(np.linspace(0, 6, 8)), "gamma": [0.0] * 8, "gamma_rms": 0.1, "c0": 0.0,
           "c0_dc": None}
    noise = {"name": "none", "band": 0, "trim": params_module.TRIM_DEFAULT, "freq_hz": [1e3, 1e9],
             "current_a2_per_hz": [1e-24, 1e-24], "gamma_rms": 0.1, "c0": 0.0}
    return {
        "corner": "step", "process": "step", "vdd": 2 * VLOCK + 0.5, "temp": 25.0, "run": "step model",
        "fref_hz": fref, "channels": [n], "window_v": [VLOCK - 0.2, VLOCK + 0.2],
        "preset_v": VLOCK, "preset_r_ohm": 100.0,
        "osc": {"bands": [{"band": 0, "vc_v": vc.tolist(), "freq_hz": (f0 + kv * (vc - VLOCK)).tolist()}]},
        "pump": {"codes": list(range(16)), "up_a": [icp] * 16, "dn_a": [icp] * 16, "reset_pulse_s": reset_pulse},
        "lpf": {"r_ohm": r, "c1_f": c1, "c2_f": c2, "gear_r_scale": 1.0},
        "dtc": {"codes": list(range(256)), "delay_s": (20e-12 + lsb * np.arange(256)).tolist()},
        "sense": {"offset_s": 0.0, "skew_step_s": 1e-12},
        "div": {"delay_s": div_delay, "fmax_hz": 10 * f0},
        "vreg": vreg,
        "pushing_s_per_v": {name: 0.0 for name in params_module.PUSHING_BLOCKS},
        "ring_pushing_hz_per_v": kv, "isf": [isf], "noise": [noise], "ref_noise": [],
        "trim_table": [params_module.TRIM_DEFAULT] * 16,
    }


def step(kv, icp, r, c1, c2, n, lsb, fref=250e6, div_delay=0.0, reset_pulse=30e-12,
         regulator_pole_hz=None, step_lsb=16, cycles=100, settle=2e-6):
    """PFD phase error (div_clk less delayed reference, s) in each of `cycles` reference cycles
    after a DTC step of step_lsb codes, less its value before the step. Integer N only."""
    if n != int(n):
        raise StepError("the step model runs at an integer N")
    plant = Plant(linear_params(kv, icp, r, c1, c2, n, lsb, fref, div_delay, reset_pulse,
                                regulator_pole_hz), band=0, ratio=int(n), dtc_code=CODE)
    plant.cp_en = True

    def record(until, code):
        plant.set_dtc(code)
        first, ref, div = None, [], []
        while plant.time < until:
            event = plant.next_event()
            if event.kind == "clk_ref" and first is None:
                first = event.time
            elif event.kind == "ref_d":
                ref.append(event.time)
            elif event.kind == "div_clk":
                div.append(event.time)
        ref, div = np.array(ref), np.array(div)
        if first is None or ref.size == 0 or div.size == 0:
            raise StepError("the loop gave no edges")
        ref = ref[ref > first]
        return np.array([div[np.argmin(np.abs(div - edge))] - edge for edge in ref])

    base = np.mean(record(settle, CODE)[-16:])
    errors = record(settle + (cycles + 3) / fref, CODE + step_lsb)[:cycles] - base
    if errors.size < cycles:
        raise StepError("the run ended before the last cycle")
    return errors


def step_mismatch_pct(model, transistor):
    """Largest model-to-transistor difference as a share of the transistor response's peak."""
    model = np.asarray(model, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    if model.ndim != 1 or model.shape != transistor.shape or model.size == 0:
        raise StepError("the two responses must be equal-length, non-empty series")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor))):
        raise StepError("a response holds a value that is not finite")
    peak = np.max(np.abs(transistor))
    if peak == 0:
        raise StepError("the transistor response is zero")
    return float(100 * np.max(np.abs(model - transistor)) / peak)
