"""Writes the logic bench's parameter files.

The slow and fast files are the model bench's own parameter files of one run at each corner
(given on the command line), cut to one ISF and one noise entry, because the plant reads only
the tuning curves, pump, filter, DTC, sense flop and divider. The other cases are derived from
them or from params_typical.json.

    python3 tests/cases/make_logic_params.py SLOW_PARAMS_JSON FAST_PARAMS_JSON
"""

import copy
import json
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
SOURCE = "tests/cases/make_logic_params.py"


def trimmed(record):
    record = copy.deepcopy(record)
    # runs made before the edge noise carry the pump's entry alone, with no path or flicker part
    for entry in record.get("ref_noise", []):
        if "path" not in entry:
            if entry.get("name") != "cp":
                raise SystemExit(f"ref_noise entry {entry.get('name')!r} has no path")
            entry.update(path="reference", flicker_s2=0, flicker_exponent=0)
    record["isf"] = record["isf"][:1]
    record["noise"] = record["noise"][:1]
    return record


def dtc_curve(lsb, offset, bow=3.27e-12):
    code = np.arange(256)
    x = code / 255
    return (offset + code * lsb + bow * 4 * x * (1 - x)).tolist()


# the divider-stop case keeps a synthetic fast corner, whose band 15 runs below the 5 GHz
# stop at the preset: the real fast corner's band 15 runs at 5.8 GHz there
FAST_SYNTHETIC = dict(window=(0.28, 0.54), preset=0.41, scale=1.3, dtc_lsb=1.405e-12, dtc_offset=40e-12,
                      skew_step=0.52e-12, pump=1.1)


def synthetic_fast(record):
    c = FAST_SYNTHETIC
    out = trimmed(record)
    out.update(corner="ff_0p735v_m40c", process="ff", vdd=0.735, temp=-40)
    out["window_v"] = list(c["window"])
    out["preset_v"] = c["preset"]
    vc = np.linspace(*c["window"], 11)
    for band in out["osc"]["bands"]:
        band["vc_v"] = vc.tolist()
        band["freq_hz"] = (c["scale"] * 6.2e9 * 0.965 ** band["band"] * np.exp(6.0 * (vc - c["preset"]))).tolist()
    out["pump"]["up_a"] = [i * c["pump"] for i in record["pump"]["up_a"]]
    out["pump"]["dn_a"] = [i * c["pump"] for i in record["pump"]["dn_a"]]
    out["dtc"]["delay_s"] = dtc_curve(c["dtc_lsb"], c["dtc_offset"])
    out["sense"]["skew_step_s"] = c["skew_step"]
    return out


def from_run(path):
    record = json.loads(Path(path).read_text())
    for key in ("corner", "run", "osc", "pump", "dtc", "sense", "div", "window_v", "preset_v"):
        if key not in record:
            raise SystemExit(f"{path}: no {key}")
    out = trimmed(record)
    out["run"] = f"{record['run']}, cut to one ISF and one noise entry by {SOURCE}"
    return out


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    typical = json.loads((HERE / "params_typical.json").read_text())
    slow, fast = from_run(sys.argv[1]), from_run(sys.argv[2])
    if slow["corner"] != "ss_0p665v_125c" or fast["corner"] != "ff_0p735v_m40c":
        raise SystemExit(f"corners {slow['corner']} and {fast['corner']}: expected the slow one, then the fast one")
    files = {}
    files["params_logic_slow.json"] = slow
    files["params_logic_fast.json"] = fast

    # FL-7: the divider stops above 5 GHz while the ring reaches 17 GHz
    stops = synthetic_fast(typical)
    stops["div"]["fmax_hz"] = 5.0e9
    stops["run"] = (f"test input written by {SOURCE}: the typical file scaled to a synthetic fast corner "
                    "(ring 1.3 times typical, window 0.28 to 0.54 V, DTC 1.405 ps a code, skew step 0.52 ps, "
                    "pump 1.1 times typical) with a divider that stops above 5 GHz (design review FL-7); not a "
                    "bench run")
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
