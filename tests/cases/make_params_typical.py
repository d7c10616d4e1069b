"""Writes params_typical.json, a complete model parameter file for the tests.

Figures are the datasheet's typical ones where it has them and the plan's targets
elsewhere; it is a test input, not a bench run.
"""

import json
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
FREF = 250e6
WINDOW = (0.19, 0.53)
MID = 0.36
TRIM_STEP_C0 = 0.012
FALLBACK_C0 = 0.05
GAMMA_RMS = 0.3
QMAX = 40e-15
# the DTC's pushing and edge noise follow its delay, pushing as the delay and edge variance
# as its 1.5th power
DTC_TABLE_CODES = [0, 32, 64, 128, 255]


def band_freq(band, vc):
    return 6.2e9 * 0.965 ** band * np.exp(6.0 * (vc - MID))


def isf_shape(c0, points=64):
    phase = np.arange(points) * 2 * np.pi / points
    base = np.sin(phase) + 0.35 * np.sin(2 * phase + 0.4)
    base *= np.sqrt((GAMMA_RMS ** 2 - c0 ** 2 / 4) / np.mean(base ** 2))
    gamma = c0 / 2 + base
    return phase, gamma


def c0_at(trim):
    return FALLBACK_C0 + (trim - 4) * TRIM_STEP_C0


def main():
    trim_table = [int(np.argmin([abs(c0_at(t)) for t in range(8)]))] * 16
    vc = np.linspace(*WINDOW, 11)
    freq_grid = np.logspace(3, 9, 25)
    vreg_freq = np.logspace(3, 9, 31)
    per_vc = 1 / (1 + 1j * vreg_freq / 60e6)
    per_vdd = 0.007 * (1 + 1j * vreg_freq / 1e5) / (1 + 1j * vreg_freq / 60e6)

    isf, noise = [], []
    for band in range(16):
        for trim in sorted({trim_table[band], 4}):
            c0 = c0_at(trim)
            phase, gamma = isf_shape(c0)
            f0 = float(band_freq(band, MID))
            isf.append({"band": band, "trim": trim, "freq_hz": f0, "qmax_c": QMAX,
                        "phase": phase.tolist(), "gamma": gamma.tolist(),
                        "gamma_rms": float(np.sqrt(np.mean(gamma ** 2))), "c0": float(np.mean(gamma) * 2),
                        "c0_dc": None})
            for name, white, corner, share in (("ring nmos", 1.2e-22, 1e6, 1.1), ("ring pmos", 0.8e-22, 2e6, 0.9)):
                noise.append({"name": name, "band": band, "trim": trim, "freq_hz": freq_grid.tolist(),
                              "current_a2_per_hz": (3 * white * (1 + corner / freq_grid)).tolist(),
                              "gamma_rms": GAMMA_RMS, "c0": c0 * share})

    dtc_codes = np.arange(256)
    x = dtc_codes / 255
    delay = 60e-12 + dtc_codes * 2.67e-12 + 3.27e-12 * 4 * x * (1 - x)

    record = {
        "corner": "tt_0p70v_25c", "process": "tt", "vdd": 0.7, "temp": 25,
        "run": "test input made by tests/cases/make_params_typical.py from the datasheet's typical "
               "figures and the plan's targets, not a bench run",
        "fref_hz": FREF,
        "channels": [16.0, 16.0625, 20.00390625, 20.5, 23.99609375, 24.0],
        "window_v": list(WINDOW), "preset_v": MID, "preset_r_ohm": 150.0,
        "osc": {"bands": [{"band": b, "vc_v": vc.tolist(), "freq_hz": band_freq(b, vc).tolist()}
                          for b in range(16)]},
        "pump": {"codes": list(range(16)),
                 "up_a": [5e-6 * (c + 1) * 42.7 / 40 for c in range(16)],
                 "dn_a": [5e-6 * (c + 1) * 42.2 / 40 for c in range(16)],
                 "reset_pulse_s": 30.5e-12},
        "lpf": {"r_ohm": 500.0, "c1_f": 400e-12, "c2_f": 16e-12, "gear_r_scale": 0.61},
        "dtc": {"codes": dtc_codes.tolist(), "delay_s": delay.tolist()},
        "sense": {"offset_s": 0.5e-12, "skew_step_s": 0.68e-12},
        "div": {"delay_s": 20e-12, "fmax_hz": 20e9},
        "vreg": {"freq_hz": vreg_freq.tolist(),
                 "ring_per_vc": [[z.real, z.imag] for z in per_vc],
                 "ring_per_vdd": [[z.real, z.imag] for z in per_vdd],
                 "noise_v2_per_hz": [4e-18] * vreg_freq.size},
        "pushing_s_per_v": {"refbuf": 0.1e-9, "dtc": 0.4e-9, "mmd": 0.05e-9, "retime_ff": 0.05e-9,
                            "outbuf": 0.075e-9},
        "ring_pushing_hz_per_v": 30e9,
        "ring_pin_pushing_hz_per_v": 200e6,
        "isf": isf,
        "noise": noise,
        "dtc_pushing": {"codes": DTC_TABLE_CODES,
                        "s_per_v": [0.4e-9 * delay[code] / delay[128] for code in DTC_TABLE_CODES]},
        "ref_noise": [{"name": "cp", "path": "reference", "time_s2_per_hz": 6e-32, "flicker_s2": 0,
                       "flicker_exponent": 0},
                      {"name": "retime_ff", "path": "feedback", "time_s2_per_hz": 8e-35, "flicker_s2": 1.4e-30,
                       "flicker_exponent": 1.0}],
        "dtc_edges": {"codes": DTC_TABLE_CODES,
                      "entries": [{"name": "dtc", "path": "reference", "label": f"dtc code {code}",
                                   "time_s2_per_hz": 2.7e-32 * (delay[code] / delay[255]) ** 1.5,
                                   "flicker_s2": 1e-28 * (delay[code] / delay[255]) ** 1.5,
                                   "flicker_exponent": 1.0} for code in DTC_TABLE_CODES]},
        "trim_table": trim_table,
    }
    (HERE / "params_typical.json").write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    main()
