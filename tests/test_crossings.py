import os
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CP = ROOT / "benches" / "lib" / "cp.tcl"

DECKS = """
source {lib}
bench::spiceinit [pwd]
set bench::corner [dict create dir [pwd] header h.spice netlist n.spice vdd 0.7]
proc bench::deck {{name text}} {{ return $text }}
puts "late: [cp::decision_deck late 0 1e-12 late]\n=="
puts "early: [cp::decision_deck early 0 1e-12 early]\n=="
puts "clock: [cp::sense_deck 0]\n=="
"""


def lines_of(tmp_path, label):
    script = tmp_path / "decks.tcl"
    script.write_text(DECKS.format(lib=CP))
    env = dict(os.environ, PDK_ROOT="/nonexistent")
    text = subprocess.run(["tclsh", str(script)], cwd=tmp_path, capture_output=True, text=True,
                          check=True, env=env).stdout
    deck = text.split(f"{label}: ", 1)[1].split("\n==\n", 1)[0]
    return [line for line in deck.splitlines() if line.startswith(".ic")]


def test_late_sample_starts_with_early_high(tmp_path):
    assert lines_of(tmp_path, "late") == [".ic v(xs.f_q)=0"]


def test_early_sample_starts_with_early_low_and_the_foot_at_vss(tmp_path):
    assert lines_of(tmp_path, "early") == [".ic v(xs.f_q)={vdd} v(xs.f_b)=0"]


def test_clock_deck_starts_opposite_to_its_early_first_sample(tmp_path):
    assert lines_of(tmp_path, "clock")[0].startswith(".ic v(xs.f_q)={vdd}")


AIDS = """
source {lib}
proc bench::run_all {{decks}} {{
    puts "aids: [llength $bench::aids] [string match *rshunt* $bench::aids]"
    if {{$decks eq "fail"}} {{ error "no operating point" }}
    return $decks
}}
cp::sense_runs ok
catch {{cp::sense_runs fail}}
puts "after: [llength $bench::aids] [string match *rshunt* $bench::aids]"
"""


def test_sense_runs_take_no_shunt_and_restore_the_aids(tmp_path):
    script = tmp_path / "aids.tcl"
    script.write_text(AIDS.format(lib=CP))
    text = subprocess.run(["tclsh", str(script)], capture_output=True, text=True, check=True).stdout
    assert text.splitlines() == ["aids: 2 0", "aids: 2 0", "after: 5 1"]


# scratch tree with a stand-in signoff that reports what it was asked and exits as told
FAKE = """#!/bin/sh
config=$2
corner=$5
grep -q "name = \\"$corner\\"" build/crossings/fracn.limits.toml || { echo "no corner $corner"; exit 2; }
grep -q '^include = "build/crossings/fracn.limits.toml"$' "$config" || { echo "no include"; exit 2; }
mkdir -p "$9/spec/$3/point"
printf 'note: x.sp found no operating point, run again with .options gminfactor=2\nlate_ps = 4.5\ncpu_s = 1\n' > "$9/spec/$3/point/command.log"
echo "$3 $corner $7: cpu_s=1$MORE"
if [ "$3" = "$FAIL_BENCH" ]; then
    echo "row gear_leak, missed: 9 nA (at most 5) at $corner"
    exit 1
fi
echo "row gear_leak, met: 0.3 nA (at most 5) at $corner"
echo "Not a sign-off. Configured netlists"
"""


@pytest.fixture
def tree(tmp_path):
    for part in ("scripts/crossings.tcl", "signoff/fracn.toml", "signoff/fracn.limits.toml"):
        (tmp_path / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / part, tmp_path / part)
    (tmp_path / "runs").mkdir()
    (tmp_path / "runs" / "crossings.txt").write_text("record\n")
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    (bin_folder / "signoff").write_text(FAKE)
    (bin_folder / "signoff").chmod(0o755)
    for command in (["init", "-q"], ["add", "."], ["-c", "user.name=t", "-c", "user.email=t@t", "commit", "-qm", "x"]):
        subprocess.run(["git", *command], cwd=tmp_path, check=True, capture_output=True)
    return tmp_path


def run(tree, **settings):
    env = dict(os.environ, PATH=f"{tree / 'bin'}:{os.environ['PATH']}", **settings)
    return subprocess.run(["tclsh", "scripts/crossings.tcl"], cwd=tree, capture_output=True, text=True, env=env)


def test_every_bench_runs_at_every_crossing_at_its_temperature(tree):
    result = run(tree)
    assert result.returncode == 0, result.stdout + result.stderr
    record = (tree / "runs" / "crossings.txt").read_text()
    assert record.startswith("record\n")
    assert record.count("make crossings: signoff sim") == 20
    assert "lpf ss_0p665v_m40c temp=-40: cpu_s=1" in record
    assert "div ff_0p665v_125c temp=125" in record
    assert "preset ff_0p735v_m40c_rc1p2 temp=-40" in record
    assert "Not a sign-off" not in record
    assert record.count("  note: x.sp found no operating point") == 20
    assert "figures:" not in record
    limits = (tree / "build" / "crossings" / "fracn.limits.toml").read_text()
    assert "rscale = 0.8, cscale = 0.8" in limits.split('name = "ss_0p665v_125c_rc0p8"')[1].split("[[")[0]
    assert "rscale = 1.2, cscale = 1.2" in limits.split('name = "ff_0p735v_m40c_rc1p2"')[1]
    assert (tree / "signoff" / "fracn.toml").read_text() == (ROOT / "signoff" / "fracn.toml").read_text()


def test_a_missed_row_is_recorded_and_fails(tree):
    result = run(tree, CROSSINGS="ff_0p665v_125c", CROSSING_BENCHES="lpf cp", FAIL_BENCH="lpf")
    assert result.returncode == 1
    record = (tree / "runs" / "crossings.txt").read_text()
    assert record.count("make crossings:") == 2
    assert (tree / "build" / "crossings" / "fracn.limits.toml").read_text().count("[[corner]]") == 7
    assert "row gear_leak, missed: 9 nA" in record
    assert "result: failed or missed a row, 0 of 1 rows met" in record
    assert "result: ran, 1 of 1 rows met" in record


@pytest.mark.parametrize("setting", [{"CROSSINGS": "ss_0p7v_m40c"}, {"CROSSING_BENCHES": "osc"}])
def test_an_unknown_name_fails_before_any_run(tree, setting):
    result = run(tree, **setting)
    assert result.returncode != 0
    assert (tree / "runs" / "crossings.txt").read_text() == "record\n"


def test_a_configuration_without_the_include_fails(tree):
    path = tree / "signoff" / "fracn.toml"
    path.write_text(path.read_text().replace("include =", "# include ="))
    result = run(tree)
    assert result.returncode != 0 and "no include line" in result.stderr


def test_figures_that_the_summary_leaves_out_come_from_the_log(tree):
    result = run(tree, CROSSINGS="ss_0p665v_m40c", CROSSING_BENCHES="div", MORE=" and 2 more")
    assert result.returncode == 0
    assert "  figures: late_ps=4.5, cpu_s=1\n" in (tree / "runs" / "crossings.txt").read_text()
