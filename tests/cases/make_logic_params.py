"""Writes the corner parameter files of the logic bench from params_typical.json.

No model bench run has made corner files yet, so these carry the datasheet's figures at each
corner (DTC slope, skew step, control window and preset) and the design review's cases. The
noise and ISF lists are cut to one entry each, because the plant reads only the tuning curves,
pump, filter, DTC, sense flop and divider.
"""

import copy
import json
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
SOURCE = "tests/cases/make_logic_params.py"

# ring at the preset in the middle band relative to typical, control window, preset
CORNERS = {
    "slow": dict(corner="ss_0p665v_125c", process="ss", vdd=0.665, temp=125, scale=0.8,
                 window=(0.23, 0.47), preset=0.35, dtc_lsb=4.981e-12, dtc_offset=90e-12,
                 skew_step=0.89e-12, pump=0.85,
                 note="the datasheet's slow-corner figures: DTC slope 4.981 ps a code, skew step "
                      "0.89 ps, control window 0.23 to 0.47 V; pump current 0.85 of typical"),
    "fast": dict(corner="ff_0p735v_m40c", process="ff", vdd=0.735, temp=-40, scale=1.3,
                 window=(0.28, 0.54), preset=0.41, dtc_lsb=1.405e-12, dtc_offset=40e-12,
                 skew_step=0.52e-12, pump=1.1,
                 note="the datasheet's fast-corner figures: DTC slope 1.405 ps a code, skew step "
                      "0.52 ps, control window 0.28 to 0.54 V, ring up to 17 GHz in band 0; pump "
                      "current 1.1 of typical"),
}


def trimmed(record):
    record = copy.deepcopy(record)
    record["isf"] = record["isf"][:1]
    record["noise"] = record["noise"][:1]
    return record


def dtc_curve(lsb, offset, bow=3.27e-12):
    code = np.arange(256)
    x = code / 255
    return (offset + code * lsb + bow * 4 * x * (1 - x)).tolist()


def corner(record, name):
    c = CORNERS[name]
    out = trimmed(record)
    out.update(corner=c["corner"], process=c["process"], vdd=c["vdd"], temp=c["temp"])
    mid_typical = record["preset_v"]
    out["window_v"] = list(c["window"])
    out["preset_v"] = c["preset"]
    vc = np.linspace(*c["window"], 11)
    for band in out["osc"]["bands"]:
        b = band["band"]
        band["vc_v"] = vc.tolist()
        band["freq_hz"] = (c["scale"] * 6.2e9 * 0.965 ** b * np.exp(6.0 * (vc - c["preset"]))).tolist()
    assert mid_typical > 0
    out["pump"]["up_a"] = [i * c["pump"] for i in record["pump"]["up_a"]]
    out["pump"]["dn_a"] = [i * c["pump"] for i in record["pump"]["dn_a"]]
    out["dtc"]["delay_s"] = dtc_curve(c["dtc_lsb"], c["dtc_offset"])
    out["sense"]["skew_step_s"] = c["skew_step"]
    out["run"] = f"test input written by {SOURCE} from {c['note']}; not a bench run"
    return out


def main():
    typical = json.loads((HERE / "params_typical.json").read_text())
    files = {}
    files["params_logic_slow.json"] = corner(typical, "slow")
    files["params_logic_fast.json"] = corner(typical, "fast")

    # FL-7: the divider stops above 5 GHz while the fast ring reaches 17 GHz
    stops = corner(typical, "fast")
    stops["div"]["fmax_hz"] = 5.0e9
    stops["run"] = (f"test input written by {SOURCE}: the fast-corner file with a divider that stops "
                    "above 5 GHz (design review FL-7); not a bench run")
    files["params_logic_divider_stops.json"] = stops

    # a DTC of 0.9 ps a code spans 230 ps, short of one 4 GHz period
    short = trimmed(typical)
    short["dtc"]["delay_s"] = dtc_curve(0.9e-12, 60e-12, bow=1e-12)
    short["run"] = (f"test input written by {SOURCE}: the typical file with a DTC of 0.9 ps a code, "
                    "whose 255 codes fall short of one 4 GHz period; not a bench run")
    files["params_logic_short_dtc.json"] = short

    # tuning curves that flatten at 5 GHz, so N = 24 is beyond every band
    beyond = trimmed(typical)
    for band in beyond["osc"]["bands"]:
        band["freq_hz"] = np.minimum(np.array(band["freq_hz"]) * 0.75, 5.0e9).tolist()
        band["freq_hz"][-1] = band["freq_hz"][-2]
    beyond["run"] = (f"test input written by {SOURCE}: the typical file with every tuning curve "
                     "0.75 of typical and flat at 5 GHz at most, so 6 GHz is beyond the bands; "
                     "not a bench run")
    files["params_logic_beyond_bands.json"] = beyond

    for name, record in files.items():
        (HERE / name).write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    main()
