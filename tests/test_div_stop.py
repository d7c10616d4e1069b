import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

SCRIPT = """
source {root}/benches/lib/bench.tcl
source {root}/benches/lib/div.tcl
if {{[catch {{{command}}} result]}} {{
    puts "failed: $result"
}} else {{
    puts "passed: $result"
}}
"""


def tcl(tmp_path, command):
    script = tmp_path / "case.tcl"
    script.write_text(SCRIPT.format(root=ROOT, command=command))
    result = subprocess.run(["tclsh", str(script)], capture_output=True, text=True, check=True)
    return result.stdout.strip()


def check(tmp_path, text):
    log = tmp_path / "case.log"
    log.write_text(text)
    return tcl(tmp_path, f"bench::check_log case [bench::text {log}]")


START = "Operating point simulation skipped by 'uic',\n  now using transient initial conditions.\n"
PAUSE = ("1 : condition met: stop  when v(edges_done) > 0.5\n"
         "doAnalyses: pause requested\n\nrun simulation interrupted\n")
END = "Note: Simulation executed from .control section \n"


def test_own_pause_passes(tmp_path):
    assert check(tmp_path, START + PAUSE + END).startswith("passed")


def test_pause_on_a_condition_of_time_passes_too(tmp_path):
    other = PAUSE.replace("v(edges_done) > 0.5", "time > 4.08478e-08")
    assert check(tmp_path, START + other + END).startswith("passed")


def test_interruption_without_its_stop_condition_fails(tmp_path):
    text = START + "doAnalyses: pause requested\n\nrun simulation interrupted\n" + END
    assert check(tmp_path, text).startswith("failed")


def test_failure_beside_own_pause_stands(tmp_path):
    text = START + "doAnalyses: TRAN:  Timestep too small; time = 3.9e-10\n" + PAUSE + END
    result = check(tmp_path, text)
    assert result.startswith("failed") and "Timestep too small" in result


def test_log_without_pause_is_checked_as_before(tmp_path):
    assert check(tmp_path, START + END).startswith("passed")
    assert check(tmp_path, START + "simulation(s) aborted\n").startswith("failed")


def decoded(result):
    line = next(line for line in result.splitlines() if line.startswith("Adone "))
    inputs = line.split(" done ")[0].removeprefix("Adone ").strip("[]").split()
    return sorted(int(name.removeprefix("edge")) for name in inputs)


@pytest.mark.parametrize("count, bits, flops", [(14, [1, 2, 3], 4), (6, [1, 2], 3), (8, [3], 4), (5, [0, 2], 3)])
def test_edge_count_decodes_its_own_bits(tmp_path, count, bits, flops):
    result = tcl(tmp_path, f"div::edge_stop {count}")
    assert result.startswith("passed")
    assert decoded(result) == bits
    assert sum(line.startswith("Aedge") for line in result.splitlines()) == flops
    # the first count whose bits cover the decoded ones is the count itself
    assert min(value for value in range(64) if all(value >> bit & 1 for bit in bits)) == count


@pytest.mark.parametrize("count", ["0", "-3", "many"])
def test_edge_count_without_a_count_fails(tmp_path, count):
    assert tcl(tmp_path, f"div::edge_stop {count}").startswith("failed")


@pytest.mark.parametrize("args, ceiling", [
    ("6.6e9 25 4e-12", "4.0e-12"),
    ("4.0e9 25 4e-12", "4.0e-12"),
    ("12.3e9 25 4e-12", "3.2e-12"),
    ("22.4e9 25 4e-12", "1.7e-12"),
    ("6.0e9", "3.3e-12"),
    ("4.0e9", "4.0e-12"),
])
def test_step_ceiling(tmp_path, args, ceiling):
    assert tcl(tmp_path, f"div::step {args}") == f"passed: {ceiling}"


def refine(tmp_path, log_text, count, deck_text=".tran 4e-12 2e-9 0 4e-12 uic\n"):
    deck = tmp_path / "ratio.sp"
    deck.write_text("* ratio\n" + deck_text + ".end\n")
    log = tmp_path / "ratio.log"
    log.write_text(log_text)
    return tcl(tmp_path, f"string trim [div::refine {deck} {log} {count}]")


TOO_SMALL = "doAnalyses: TRAN:  Timestep too small; time = 3.9e-10\nrun simulation(s) aborted\n"


def test_refine_halves_the_step_and_ceiling(tmp_path):
    result = refine(tmp_path, TOO_SMALL, 0)
    assert "passed: * ratio\n.tran 2e-12 2e-9 0 2e-12 uic" in result and "half the step" in result


def test_refine_leaves_a_fourth_try(tmp_path):
    assert refine(tmp_path, TOO_SMALL, 3) == "passed:"


def test_refine_without_a_tran_line_fails(tmp_path):
    assert refine(tmp_path, TOO_SMALL, 0, deck_text="* no analysis\n").startswith("failed")
