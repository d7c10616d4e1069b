import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIB = ROOT / "benches" / "lib"

# ngspice stand-in: a deck at reltol 1e-3 that holds "fragile" ends on a time step too
# small, one that holds "broken" fails otherwise; every other run passes
FAKE = """#!/bin/sh
deck="$2"
if grep -q broken "$deck"; then echo "Error: no such model"; exit 1; fi
if grep -q stuck "$deck" || (grep -q fragile "$deck" && grep -q "reltol=1e-3 " "$deck"); then
    echo "doAnalyses: TRAN:  Timestep too small; time = 7.6e-10, timestep = 1.25e-22"
    echo "run simulation(s) aborted"
    exit 0
fi
echo "ran at $(grep -o 'reltol=[^ ]*' "$deck")"
"""


def run(tmp_path, fake_ngspice, body):
    bin_dir = fake_ngspice(FAKE)
    script = tmp_path / "case.tcl"
    script.write_text(f"source {LIB / 'bench.tcl'}\nsource {LIB / 'loop.tcl'}\n"
                      f"set bench::corner [dict create dir {tmp_path / 'runs'}]\n"
                      "proc bench::spiceinit {folder} {}\n"
                      f"{body}\n")
    result = subprocess.run(["tclsh", str(script)], capture_output=True, text=True,
                            env={"PATH": f"{bin_dir}:/usr/bin:/bin"})
    return result.returncode, result.stdout, result.stderr


def deck(word):
    return (f"set deck [bench::deck macro \"* {word}\\n.options method=trap reltol=$loop::macro_reltol "
            "rshunt=1e10 chgtol=1e-15\\n.end\"]\n")


def test_a_run_that_passes_runs_once(tmp_path, fake_ngspice):
    code, out, err = run(tmp_path, fake_ngspice, deck("plain") + "puts [loop::run_macro $deck]")
    assert code == 0, err
    assert "ran at reltol=1e-3" in out and "note:" not in out
    assert not (tmp_path / "runs" / "macro" / "macro.reltol.log").exists()


def test_a_time_step_too_small_runs_again_at_1e_4(tmp_path, fake_ngspice):
    code, out, err = run(tmp_path, fake_ngspice, deck("fragile") + "puts [loop::run_macro $deck]")
    assert code == 0, err
    assert "ran at reltol=1e-4" in out and "run again at 1e-4" in out
    first = (tmp_path / "runs" / "macro" / "macro.reltol.log").read_text()
    assert "Timestep too small" in first


def test_another_failure_stands_without_the_rerun_hook(tmp_path, fake_ngspice):
    code, out, err = run(tmp_path, fake_ngspice, deck("broken") +
                         "proc loop::tighten_macro {args} { puts hook; return {} }\nloop::run_macro $deck")
    assert code != 0 and "macro" in err and "hook" not in out
    assert not (tmp_path / "runs" / "macro" / "macro.reltol.log").exists()


def test_a_deck_without_the_macro_tolerance_fails(tmp_path, fake_ngspice):
    code, _, err = run(tmp_path, fake_ngspice, "set deck [bench::deck macro \"* fragile\\n.options reltol=1e-3 gmin=1e-12\\n.end\"]\n"
                       "loop::run_macro $deck")
    assert code != 0 and "no reltol=1e-3 to tighten" in err


def test_a_second_time_step_too_small_stands(tmp_path, fake_ngspice):
    code, out, err = run(tmp_path, fake_ngspice, deck("stuck") + "loop::run_macro $deck")
    assert code != 0 and "macro" in err
    assert out.count("run again at 1e-4") == 1
    assert "reltol=1e-4 " in (tmp_path / "runs" / "macro" / "macro.sp").read_text()
