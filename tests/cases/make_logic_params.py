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
    record["isf"] = record["isf"][:1]
    record["noise"] = record["noise"][:1]
    return record


def dtc_curve(lsb, offset, bow=3.27e-12):
    code = np.arange(256)
    x = code / 255
    return (offset + code * lsb + bow * 4 * x * (1 - x)).tolist()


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

    # FL-7: the divider stops above 5 GHz, far below the fast ring's top
    stops = copy.deepcopy(fast)
    stops["div"]["fmax_hz"] = 5.0e9
    stops["run"] = (f"test input written by {SOURCE}: the fast-corner file ({fast['run']}) with a "
                    "divider that stops above 5 GHz (design review FL-7)")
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
