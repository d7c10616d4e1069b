import pathlib
import subprocess

import numpy as np
import pytest

from fracn.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIB = ROOT / "benches" / "lib"
FREF = 250e6

FIT_VC = [0.3445, 0.3745, 0.3895, 0.4045, 0.4195, 0.4345, 0.4645]
FIT_F = [3.232e9, 3.963e9, 4.339e9, 4.718e9, 5.104e9, 5.489e9, 6.260e9]
N = 20.00390625


def model_loop(vstart=0.4045):
    from model import params as params_module
    from model import step as model_step
    from model.loop import Loop

    kv = float(np.polyfit(FIT_VC, FIT_F, 1)[0])
    params = model_step.linear_params(kv, 40e-6, 500.0, 400e-12, 16e-12, N, 2.5e-12, FREF, 20e-12)
    params["osc"]["bands"][0] = {"band": 0, "vc_v": FIT_VC, "freq_hz": FIT_F}
    params["preset_v"] = vstart
    params["window_v"] = [FIT_VC[0], FIT_VC[-1]]
    p = params_module.coerce(params)
    return p, Loop(p, N, icp_code=7, band=0)


def first_edges(plant):
    ref = div = None
    while ref is None or div is None:
        event = plant.next_event()
        if event.kind == "ref_d" and ref is None:
            ref = event.time
        elif event.kind == "div_clk" and div is None:
            div = event.time
    return ref, div


@pytest.mark.parametrize("offset", [-100e-12, 150e-12])
def test_settle_start_puts_the_reference_at_the_offset(offset):
    from fracn.loop import RELEASE_S, settle_start
    from model.plant import Plant

    p, loop = model_loop()
    plant = Plant(p, band=0, vc=0.4045, c1=0.4045)
    plant.preset_en = True
    settle_start(plant, 20, offset)
    ref, div = first_edges(plant)
    assert ref - div == pytest.approx(offset, abs=0.5e-12)
    assert ref > RELEASE_S


def test_settle_start_moves_an_edge_before_the_release_one_period_on():
    from fracn.loop import RELEASE_S, settle_start
    from model.plant import Plant

    p, loop = model_loop()
    plant = Plant(p, band=0, vc=0.4045, c1=0.4045)
    plant.preset_en = True
    first = settle_start(plant, 16, -1e-9)
    ref, div = first_edges(plant)
    assert first > RELEASE_S + 0.5e-9
    assert ref - div == pytest.approx(-1e-9 + 1 / FREF, abs=0.5e-12)


def test_settle_model_settles_sooner_from_the_lock_voltage():
    from fracn.loop import settle_model
    from model import relock

    p, loop = model_loop()
    times, near = settle_model(p, loop, loop.vlock)
    _, far = settle_model(p, loop, loop.vlock + 0.01)
    _, below = settle_model(p, loop, loop.vlock - 0.01)
    settle_near = relock.settle_time(times, near, 12.5e-12)
    assert settle_near < relock.settle_time(times, far, 12.5e-12)
    assert settle_near < relock.settle_time(times, below, 12.5e-12)
    # a start above the lock voltage runs fast, so the feedback edges come early first
    assert np.min(far[:40]) < -100e-12 and np.max(below[:40]) > 100e-12


def tcl(tmp_path, body):
    script = tmp_path / "case.tcl"
    script.write_text(f"source {LIB / 'bench.tcl'}\nsource {LIB / 'loop.tcl'}\n{body}\n")
    result = subprocess.run(["tclsh", str(script)], capture_output=True, text=True)
    return result.returncode, result.stdout.strip(), result.stderr.strip()


CFG = "set cfg [dict create tref0 2.5e-9 tstop 900e-9 release 1e-9 window 64 every 8 margin 0.5]"


def test_settle_stop_reads_the_cycle_and_time(tmp_path):
    code, out, _ = tcl(tmp_path, CFG + "\nputs [loop::settle_stop \"x\\nwindow met at cycle 137: residual 1e-11 s\\n\" $cfg]")
    assert code == 0
    cycle, seconds = out.split()
    assert int(cycle) == 137
    assert float(seconds) == pytest.approx(2.5e-9 + 137 / FREF + 2e-9, rel=1e-9)


def test_settle_stop_without_the_window_runs_to_the_end(tmp_path):
    code, out, _ = tcl(tmp_path, CFG + "\nputs [loop::settle_stop \"window not met by the end of the run\\n\" $cfg]")
    assert code == 0
    assert out.split() == ["{}", "900e-9"]


@pytest.mark.parametrize("log", ["", "window met at cycle x1: residual\\n", "window met at cycle\\n"])
def test_settle_stop_fails_on_a_missing_or_garbled_line(tmp_path, log):
    code, _, err = tcl(tmp_path, CFG + f"\nloop::settle_stop \"{log}\" $cfg")
    assert code != 0 and "settling run" in err


def test_run_commands_check_half_the_lock_rule(tmp_path):
    code, out, _ = tcl(tmp_path, "set bench::corner [dict create vdd 0.7]\n" + CFG + "\nputs [loop::run_commands $cfg]")
    assert code == 0
    # half of 25 ps about the mean, and half of 100 ppm over 64 cycles of 4 ns (25.6 ps)
    assert "if spread <= 1.25e-11 and walk <= 1.28e-11 and vecmax(abs(errors)) < 4e-9" in out
    assert "val=0.35" in out
    # the first check needs 65 reference edges after the release
    assert "let cycle = 65\n" in out
    assert "let errors = vector(65)" in out
    assert "let edge_error = 1\n" in out


def test_run_commands_plain_without_a_window(tmp_path):
    code, out, _ = tcl(tmp_path, "puts [loop::run_commands [dict create tref0 1e-9]]")
    assert code == 0 and out == "run"


PAUSE = ("7 : condition met: stop  when time > 4.08478e-08\n"
         "doAnalyses: Too many iterations without convergence\n\n"
         "run simulation interrupted\n"
         "8 : condition met: stop  when time > 4.48478e-08\n"
         "doAnalyses: pause requested\n\n"
         "simulation interrupted\n"
         "10: condition met: stop  when time > 3.60516e-07\n"
         "doAnalyses: pause requested\n\n"
         "simulation interrupted\n")


def check_log(tmp_path, text):
    log = tmp_path / "case.log"
    log.write_text(text)
    code, out, _ = tcl(tmp_path, f"set file [open {log}]\nset log [read $file]\nclose $file\n"
                       "if {[catch {bench::check_log case $log} message]} { puts \"failed: $message\" } "
                       "else { puts passed }")
    assert code == 0
    return out


def test_pauses_at_the_decks_own_stops_pass(tmp_path):
    assert check_log(tmp_path, PAUSE) == "passed"


@pytest.mark.parametrize("text", [
    "doAnalyses: Too many iterations without convergence\n\nrun simulation interrupted\n",
    PAUSE + "doAnalyses: TRAN:  Timestep too small; time = 4.5e-08\nrun simulation(s) aborted\n",
    "7 : condition met: stop  when time > 4e-08\ndoAnalyses: TRAN:  Timestep too small; time = 4e-08\n"
    "run simulation(s) aborted\n",
])
def test_failures_beside_pauses_stand(tmp_path, text):
    assert check_log(tmp_path, text).startswith("failed")


FAKE = """#!/bin/sh
deck="$2"
name="${deck%.sp}"
if grep -q "chgtol=1e-17" "$deck" && grep -q "once" "$deck"; then echo recovered; exit 0; fi
grep -v "^.options" "$deck"
grep -q fail "$deck" && exit 3
exit 0
"""


def chain(tmp_path, fake_ngspice, texts):
    bin_dir = fake_ngspice(FAKE)
    decks = []
    for index, text in enumerate(texts):
        folder = tmp_path / f"run{index}"
        folder.mkdir(exist_ok=True)
        deck = folder / f"run{index}.sp"
        deck.write_text(text + "\n")
        decks.append(str(deck))
    script = tmp_path / "chain.tcl"
    script.write_text(f"source {LIB / 'bench.tcl'}\nsource {LIB / 'loop.tcl'}\n"
                      f"set logs [loop::wait_chain [loop::start_chain {{{' '.join(decks)}}}]]\n"
                      "foreach log $logs { puts [string trim $log] }\n")
    env = {"PATH": f"{bin_dir}:/usr/bin:/bin"}
    result = subprocess.run(["tclsh", str(script)], capture_output=True, text=True, env=env)
    return result.returncode, result.stdout.split(), result.stderr


def test_chain_returns_each_log_in_order(tmp_path, fake_ngspice):
    code, out, _ = chain(tmp_path, fake_ngspice, ["first", "second"])
    assert code == 0 and out == ["first", "second"]


def test_chain_leaves_a_claimed_run_to_the_caller(tmp_path, fake_ngspice):
    (tmp_path / "run1").mkdir()
    (tmp_path / "run1" / "claimed").mkdir()
    code, out, _ = chain(tmp_path, fake_ngspice, ["first", "second"])
    assert code == 0 and out == ["first"]


def test_claim_is_given_once(tmp_path):
    deck = tmp_path / "run" / "run.sp"
    deck.parent.mkdir()
    code, out, _ = tcl(tmp_path, f"puts [loop::claim {deck}]\nputs [loop::claim {deck}]")
    assert code == 0 and out.split() == ["1", "0"]


@pytest.mark.parametrize("texts, name", [(["fail", "second"], "run0"), (["first", "fail"], "run1"),
                                         (["Timestep too small", "second"], "run0")])
def test_chain_fails_on_any_failed_run(tmp_path, fake_ngspice, texts, name):
    code, _, err = chain(tmp_path, fake_ngspice, texts)
    assert code != 0 and f"run {name}" in err


def test_chain_runs_a_failed_run_again_with_its_aid(tmp_path, fake_ngspice):
    code, out, _ = chain(tmp_path, fake_ngspice, ["Timestep too small once", "second"])
    text = " ".join(out)
    assert code == 0 and text.endswith("recovered second")
    assert "note: run run0 ended on a time step too small" in text
    assert (tmp_path / "run0" / "run0.aid0.log").read_text().startswith("Timestep too small")


def test_chain_run_that_fails_again_stands(tmp_path, fake_ngspice):
    code, _, err = chain(tmp_path, fake_ngspice, ["Error: The operating point could not be simulated successfully.", "second"])
    assert code != 0 and "run run0" in err
