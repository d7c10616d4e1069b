import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def tcl(tmp_path, body):
    script = (f"source {ROOT / 'benches' / 'lib' / 'cp.tcl'}\n"
              f"set bench::corner [dict create dir {tmp_path} vdd 0.7 header h.spice netlist n.spice]\n"
              f"{body}\n")
    path = tmp_path / "test.tcl"
    path.write_text(script)
    return subprocess.run(["tclsh", str(path)], capture_output=True, text=True, cwd=ROOT)


def div_source(text):
    return re.search(r"^Vdiv div_s 0 (.*)$", text, re.M).group(1)


@pytest.mark.parametrize("previous, start", [
    ("late", "PWL(0 0"),
    ("early", "PWL(0 {vdd} 200p {vdd} 230p 0"),
])
def test_shared_run_holds_div_and_each_delay_adds_its_edge(tmp_path, previous, start):
    result = tcl(tmp_path, f"""
        set deck [cp::decision_start_deck shared 0 {previous}]
        puts [cp::decision_deck one 0 -12e-12 {previous} [file join [file dirname $deck] start.snap]]""")
    assert result.returncode == 0, result.stderr
    shared = (tmp_path / "shared" / "shared.sp").read_text()
    circuit = (tmp_path / "one" / "circuit.sp").read_text()
    assert div_source(shared) == start + ")"
    rise = 4.1e-9 - 12e-12
    edge = re.search(rf"^Vdiv div_s 0 {re.escape(start)} (\S+) 0 (\S+) {{vdd}}\)$", circuit, re.M)
    assert edge, div_source(circuit)
    assert float(edge.group(1)) == pytest.approx(rise)
    assert float(edge.group(2)) == pytest.approx(rise + 30e-12)
    # the resumed run must keep the shared run's time step ceiling and stop time
    tran = ".tran 1p 4.4n 0 1p"
    assert tran in shared and tran in circuit
    assert "stop when time > 4.05e-9" in shared
    assert "snsave " in shared and "start.snap" in shared


def test_resumed_deck_is_a_script_that_measures_after_the_fork(tmp_path):
    result = tcl(tmp_path, "puts [cp::decision_deck one 15 3e-12 late /x/start.snap]")
    assert result.returncode == 0, result.stderr
    deck = (tmp_path / "one" / "one.sp").read_text()
    assert "script" in deck.splitlines()[0]
    assert f"snload {tmp_path / 'one' / 'circuit.sp'} /x/start.snap" in deck
    # the second reference edge is the first one after the fork
    assert "trig v(ref) val=0.35 rise=1 targ v(div) val=0.35 rise=1" in deck
    assert "at=4.38n" in deck
    assert not re.search(r"^X", deck, re.M)


def test_delay_before_the_fork_fails(tmp_path):
    result = tcl(tmp_path, "cp::decision_deck one 0 -60e-12 late /x/start.snap")
    assert result.returncode != 0
    assert "before the decision runs fork" in result.stderr


def test_aid_of_the_shared_run_is_carried_over(tmp_path):
    result = tcl(tmp_path, """
        set deck [cp::decision_start_deck shared 0 late]
        puts "none=[cp::decision_aid $deck]"
        set text [bench::text $deck]
        set end [string last "\\n.end" $text]
        set handle [open $deck w]
        puts -nonewline $handle [string replace $text $end $end "\\n.options gminfactor=2\\n"]
        close $handle
        set aid [cp::decision_aid $deck]
        puts "aid=$aid"
        cp::decision_deck one 0 1e-12 late /x/start.snap $aid""")
    assert result.returncode == 0, result.stderr
    assert "none=\n" in result.stdout
    assert "aid=.options gminfactor=2" in result.stdout
    circuit = (tmp_path / "one" / "circuit.sp").read_text()
    assert circuit.rstrip().endswith(".options gminfactor=2\n.end")
