import copy
import json
import os
import pathlib
import re
import shutil
import subprocess
from types import SimpleNamespace

import numpy as np
import pytest

from model import mismatch, params

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DEVICES = [f"nm{index}" for index in range(40)]


def test_draws_repeat_for_one_seed_and_instance():
    first = mismatch.draws(3, "Xcp", DEVICES, 0.015)
    again = mismatch.draws(3, "xcp", [name.upper() for name in DEVICES], "0.015")
    assert first == again
    assert first != mismatch.draws(4, "xcp", DEVICES, 0.015)


def test_draws_have_the_stated_sigma():
    values = np.array(list(mismatch.draws(1, "xbig", [f"n{i}" for i in range(20000)], 0.015).values()))
    assert np.std(values) == pytest.approx(0.015, rel=0.03)
    assert abs(np.mean(values)) < 0.015 * 0.03
    doubled = np.array(list(mismatch.draws(1, "xbig", [f"n{i}" for i in range(20000)], 0.030).values()))
    assert np.allclose(doubled, 2 * values)


def test_each_instance_gets_its_own_draw():
    names = [f"n{i}" for i in range(2000)]
    one = np.array(list(mismatch.draws(5, "xa", names, 0.015).values()))
    two = np.array(list(mismatch.draws(5, "xb", names, 0.015).values()))
    assert not np.allclose(one, two)
    assert abs(np.corrcoef(one, two)[0, 1]) < 0.1


@pytest.mark.parametrize("sigma", [None, "", "nan", "0", "-0.015", "fifteen"])
def test_a_missing_or_garbled_sigma_fails(sigma):
    with pytest.raises(mismatch.MismatchError):
        mismatch.draws(1, "xa", DEVICES, sigma)


def test_bad_seed_or_repeated_device_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.draws(-1, "xa", DEVICES, 0.015)
    with pytest.raises(mismatch.MismatchError):
        mismatch.draws(1, "xa", ["n1", "N1"], 0.015)


def test_draw_command_reads_pairs_and_fails_on_a_garbled_line(tmp_path):
    listing = tmp_path / "devices.txt"
    listing.write_text("xa n1\nxa n2\nxb n1\n")
    run = subprocess.run(["python3", "-m", "model.mismatch", "draws", "2", "0.015", str(listing)],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 0, run.stderr
    values = {tuple(line.split()[:2]): float(line.split()[2]) for line in run.stdout.split("\n") if line}
    assert values[("xa", "n1")] == pytest.approx(mismatch.draws(2, "xa", ["n1", "n2"], 0.015)["n1"], rel=1e-8)
    assert values[("xa", "n1")] != values[("xb", "n1")]
    listing.write_text("xa n1 n2\n")
    run = subprocess.run(["python3", "-m", "model.mismatch", "draws", "2", "0.015", str(listing)],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 1
    listing.write_text("xa n1\n")
    run = subprocess.run(["python3", "-m", "model.mismatch", "draws", "2", "", str(listing)],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 1


# dtc transfer fit

CODES = [0, 1, 2, 4, 8, 16, 32, 64, 128, 23, 41, 50, 66, 97, 170]
BASE = 60e-12 + 2.7e-12 * np.arange(256) + 0.8e-12 * np.sin(np.pi * np.arange(256) / 255)


def bit_change(codes, offset, weights):
    codes = np.asarray(codes)
    return offset + sum(weight * ((codes >> bit) & 1) for bit, weight in enumerate(weights))


WEIGHTS = [0.05e-12, -0.1e-12, 0.2e-12, 0, 0.3e-12, -0.4e-12, 0.1e-12, 0.6e-12]


@pytest.mark.parametrize("scale", [0.05, -0.08])
def test_fit_recovers_weights_and_scale(scale):
    nominal = BASE[CODES]
    change = bit_change(CODES, 0.25e-12, WEIGHTS) + scale * nominal
    solution, misfit = mismatch.transfer_fit(CODES, nominal, change)
    assert solution[0] == pytest.approx(0.25e-12, abs=1e-15)
    assert np.allclose(solution[1:-1], WEIGHTS, atol=1e-15)
    assert solution[-1] == pytest.approx(scale, rel=1e-6)
    assert misfit < 1e-15


def test_fit_shows_a_change_it_cannot_carry():
    change = np.zeros(len(CODES))
    change[CODES.index(50)] = 0.2e-12
    _, misfit = mismatch.transfer_fit(CODES, BASE[CODES], change)
    assert misfit > mismatch.FIT_TOLERANCE_S


def test_fit_fails_on_garbled_codes():
    with pytest.raises(mismatch.MismatchError):
        mismatch.transfer_fit([0, 1, 2, 4], BASE[[0, 1, 2, 4]], [0, 0, 0, 0])
    with pytest.raises(mismatch.MismatchError):
        mismatch.transfer_fit(CODES, BASE[CODES], [0.0] * (len(CODES) - 1) + [float("nan")])
    with pytest.raises(mismatch.MismatchError):
        mismatch.transfer_fit(CODES[:-1] + [0], BASE[CODES], [0.0] * len(CODES))
    with pytest.raises(mismatch.MismatchError):
        mismatch.transfer_fit(CODES, BASE[CODES][:-1], [0.0] * len(CODES))


def test_transfer_moves_every_code_by_its_bits_and_scale():
    nominal = BASE[CODES] + 0.02e-12
    weights = [0, 0, 0, 0, 0.2e-12, 0, 0, 0]
    drawn = nominal + bit_change(CODES, 0.1e-12, weights) + 0.1 * nominal
    delays, misfit = mismatch.dtc_transfer(BASE, CODES, nominal, drawn)
    assert misfit < 1e-15
    # the scale applies to the base transfer, which sits 0.02 ps below the nominal runs
    assert delays[15] - BASE[15] == pytest.approx(0.1e-12 + 0.1 * BASE[15], abs=1e-15)
    assert delays[16] - BASE[16] == pytest.approx(0.3e-12 + 0.1 * BASE[16], abs=1e-15)


# a drawn chip's record

def base_record():
    record = json.loads((CASES / "params_typical.json").read_text())
    return record


def nominal_chip(base):
    codes = CODES
    return {"up_a": list(base["pump"]["up_a"]), "dn_a": list(base["pump"]["dn_a"]), "dtc_codes": codes,
            "dtc_delay_s": [base["dtc"]["delay_s"][code] + 1e-12 for code in codes],
            "late_s": base["sense"]["offset_s"] - 0.5e-12, "early_s": base["sense"]["offset_s"] + 0.5e-12,
            "clock_step_s": 0.7e-12}


def test_nominal_chip_must_match_the_file():
    base = base_record()
    mismatch.check_nominal(base, nominal_chip(base))
    for change in ({"up_a": [value * 1.02 for value in base["pump"]["up_a"]]},
                   {"late_s": base["sense"]["offset_s"] + 0.5e-12},
                   {"dtc_delay_s": [base["dtc"]["delay_s"][code] + (0.5e-12 if code == 50 else 0) for code in CODES]}):
        chip = nominal_chip(base)
        chip.update(change)
        with pytest.raises(mismatch.MismatchError):
            mismatch.check_nominal(base, chip)


@pytest.mark.parametrize("shift", [1e-12, -2e-12])
def test_drawn_record_moves_offset_and_step(shift):
    base = base_record()
    nominal = nominal_chip(base)
    drawn = copy.deepcopy(nominal)
    drawn["late_s"] += shift
    drawn["early_s"] += shift
    drawn["clock_step_s"] *= 2
    drawn["up_a"][7] *= 1.1
    record, misfit = mismatch.seed_record(base, nominal, drawn)
    assert record["sense"]["offset_s"] == pytest.approx(base["sense"]["offset_s"] + shift, abs=1e-18)
    assert record["sense"]["skew_step_s"] == pytest.approx(2 * base["sense"]["skew_step_s"])
    assert record["pump"]["up_a"][7] == pytest.approx(1.1 * base["pump"]["up_a"][7])
    assert record["dtc"]["delay_s"] == pytest.approx(base["dtc"]["delay_s"], abs=1e-15)
    params.from_dict(record)


def test_pump_mismatch_sign():
    assert mismatch.pump_mismatch_pct(1.1, 0.9) == pytest.approx(20.0)
    assert mismatch.pump_mismatch_pct(0.9, 1.1) == pytest.approx(-20.0)


def test_null_follows_the_pump_offset_after_bandwidth_calibration():
    # 10 % more UP current at the reset code only: the loop locks with div early by about
    # 3 ps there, so the first null steps skew down, and after calibration moves to a
    # balanced code the last null steps back up
    record = base_record()
    record["pump"]["up_a"][7] = 1.1 * record["pump"]["dn_a"][7]
    for code in range(16):
        if code != 7:
            record["pump"]["up_a"][code] = record["pump"]["dn_a"][code]
    p = params.from_dict(record)
    row = mismatch.run(p, 20.5, converge=512, measure=512)
    assert row.icp_code != 7
    first, _, last = row.null_skews
    assert first <= last - 3
    assert np.isfinite(row.spur_dbc)


# deck rewriting in Tcl

NETLIST = """* cells
.subckt cp a b vss
NM1 a b vss vss nmos_lvt l=20e-9 nfin=2
NM2 a b vss vss nmos_lvt l=20e-9
+ nfin=4
C1 a vss 1f
.ends
.subckt other a vss
NM1 a a vss vss nmos_lvt l=20e-9 nfin=2
.ends
"""

APPLY = """
source {bench}
source {pool}
source {lib}
set bench::corner [dict create dir [lindex $argv 0] netlist [lindex $argv 1] sigma_vt [lindex $argv 2]]
puts "count = [mismatch::apply [lindex $argv 3] [lindex $argv 4] [lindex $argv 2]]"
"""


def apply(tmp_path, deck_text, seed=3, sigma="0.015", netlist_text=NETLIST):
    # the cells arrive through an include, as signoff writes them
    (tmp_path / "cp.spice").write_text(netlist_text)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f'* cells\n.include "{tmp_path / "cp.spice"}"\n')
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(deck_text.replace("{netlist}", str(netlist)))
    script = tmp_path / "apply.tcl"
    script.write_text(APPLY.format(bench=ROOT / "benches/lib/bench.tcl", pool=ROOT / "benches/lib/pool.tcl",
                                   lib=ROOT / "benches/lib/mismatch.tcl"))
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    run = subprocess.run(["tclsh", str(script), str(tmp_path), str(netlist), sigma, str(deck), str(seed)],
                         capture_output=True, text=True, env=env, cwd=ROOT)
    return run, deck


DECK = """* two pumps
.include header.spice
.include {netlist}
Xa out1 in 0 cp
Xb out2 in 0 cp
Xc out3 0 other
.end
"""


def test_apply_draws_each_instance_and_leaves_other_cells(tmp_path):
    run, deck = apply(tmp_path, DECK)
    assert run.returncode == 0, run.stderr
    assert "count = 4" in run.stdout
    text = deck.read_text()
    assert re.search(r"^Xa out1 in 0 cp_mm_xa$", text, re.M)
    assert re.search(r"^Xb out2 in 0 cp_mm_xb$", text, re.M)
    assert re.search(r"^Xc out3 0 other$", text, re.M)
    copies = (deck.parent / "mismatch.spice").read_text()
    values = dict(re.findall(r"^\.subckt (cp_mm_x[ab]) .*?\nNM1 .*?delvtrand=(\S+)", copies, re.M | re.S))
    assert float(values["cp_mm_xa"]) == pytest.approx(mismatch.draws(3, "xa", ["nm1", "nm2"], 0.015)["nm1"],
                                                      rel=1e-8)
    assert float(values["cp_mm_xb"]) == pytest.approx(mismatch.draws(3, "xb", ["nm1", "nm2"], 0.015)["nm1"],
                                                      rel=1e-8)
    assert "nfin=4 delvtrand=" in copies
    assert "C1 a vss 1f\n" in copies


def test_apply_fails_without_a_drawn_instance_or_sigma(tmp_path):
    run, _ = apply(tmp_path, "* none\n.include {netlist}\nXc out3 0 other\n.end\n")
    assert run.returncode != 0
    run, _ = apply(tmp_path, DECK, sigma="")
    assert run.returncode != 0


CHECK = """* delvtrand reaches the device
.include {models}
.include {netlist}
Vg g 0 0.35
Vda da 0 0.35
Vdb db 0 0.35
Vdr dr 0 0.35
Xa da g 0 cp
Xb db g 0 cp
Xref dr g 0 other
.control
op
print i(vda) i(vdb) i(vdr)
.endc
.end
"""


@pytest.mark.parametrize("seed", [1, 2])
def test_delvtrand_moves_each_drawn_devices_current(tmp_path, seed):
    # one device a cell, so each instance's current follows its own draw against the
    # undrawn one; a positive delvtrand strengthens the device
    models = pathlib.Path(os.environ["PDK_ROOT"]) / "asap7/models/ngspice/7nm_TT.pm"
    osdi = pathlib.Path(os.environ["PDK_ROOT"]) / "asap7/models/osdi/bsimcmg.osdi"
    assert models.exists() and osdi.exists() and shutil.which("ngspice")
    one_device = ("* cells\n.subckt cp d g vss\nNM1 d g vss vss nmos_lvt l=20e-9 nfin=2\n.ends\n"
                  ".subckt other d g vss\nNM1 d g vss vss nmos_lvt l=20e-9 nfin=2\n.ends\n")
    run, deck = apply(tmp_path, CHECK.replace("{models}", str(models)), seed=seed, netlist_text=one_device)
    assert run.returncode == 0, run.stderr
    (deck.parent / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    sim = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True, cwd=deck.parent)
    assert sim.returncode == 0, sim.stdout + sim.stderr
    current = {name: -float(re.search(rf"i\({name}\)\s*=\s*(\S+)", sim.stdout).group(1))
               for name in ("vda", "vdb", "vdr")}
    assert current["vdr"] > 0
    for source, instance in (("vda", "xa"), ("vdb", "xb")):
        draw = mismatch.draws(seed, instance, ["nm1"], 0.015)["nm1"]
        change = current[source] / current["vdr"] - 1
        assert change * draw > 0
        # a few percent of current a 15 mV step near threshold, not a rounding
        assert abs(change) > 0.2 * abs(draw)


def entry(label, spur, pump7, pump, offset, inl):
    return SimpleNamespace(label=label, spur_dbc=spur, n=20.5, pump7_pct=pump7, pump_pct=pump,
                           offset_ps=offset, inl_fund_ps=inl)


@pytest.mark.parametrize("order", [1, -1])
def test_spreads_take_the_worst_drawn_chip_in_either_order(order):
    chips = [entry("seed1", -45.0, 10.0, -30.0, 2.0, 0.12), entry("seed2", -41.0, -5.0, 4.0, 4.0, 0.16)]
    table = [entry("nominal", -30.0, 0.5, 0.5, 3.0, 0.13)] + chips[::order]
    figures, worst = mismatch.spreads(table)
    assert worst.label == "seed2"
    assert figures["spur_dbc"] == -41.0
    assert figures["nominal_spur_dbc"] == -30.0
    assert figures["pump_mismatch_worst_pct"] == pytest.approx(30.0)
    assert figures["pump_mismatch_rms_pct"] == pytest.approx(np.sqrt((100 + 900 + 25 + 16) / 4))
    assert figures["sense_offset_span_ps"] == pytest.approx(2.0)
    assert figures["sense_offset_std_ps"] == pytest.approx(np.sqrt(2.0))
    assert figures["dtc_inl_fund_max_ps"] == pytest.approx(0.16)


def test_spreads_need_the_nominal_and_two_drawn_chips():
    with pytest.raises(mismatch.MismatchError):
        mismatch.spreads([entry("seed1", -45.0, 1, 1, 1, 0.1), entry("seed2", -45.0, 1, 1, 1, 0.1)])
    with pytest.raises(mismatch.MismatchError):
        mismatch.spreads([entry("nominal", -45.0, 1, 1, 1, 0.1), entry("seed2", -45.0, 1, 1, 1, 0.1)])
