import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

SCRIPT = """
source [file join {root} benches lib noise.tcl]
set bench::corner [dict create dir {dir} vdd 0.7 header header.spice netlist cells.spice]
set which [lindex $argv 0]
if {{$which eq "decks"}} {{
    foreach block {{refbuf mmd retime_ff outbuf}} {{ puts [pushing::deck $block] }}
    foreach code $pushing::codes {{ puts [pushing::deck dtc $code] }}
}} elseif {{$which eq "edge"}} {{
    lassign [noise::edge_lines dtc 37] lines trigger stop settle
    puts "edge $trigger $stop $settle"
    puts [join $lines \\n]
}} else {{
    pushing::setup dtc $which
}}
"""


def tcl(tmp_path, which):
    script = tmp_path / "decks.tcl"
    script.write_text(SCRIPT.format(root=ROOT, dir=tmp_path / "runs"))
    return subprocess.run(["tclsh", str(script), which], capture_output=True, text=True, timeout=60)


def deck(tmp_path, name):
    return (tmp_path / "runs" / name / f"{name}.sp").read_text()


def wires(text):
    return set(re.findall(r"^Cw_(\S+) (\S+) 0 \{cwire\}$", text, re.M))


def test_every_net_between_blocks_has_its_wire(tmp_path):
    result = tcl(tmp_path, "decks")
    assert result.returncode == 0, result.stderr
    expected = {
        "push_refbuf": {"ref_sq", "clk_ref", "out"},
        "push_dtc_0": {"ref_sq", "clk_ref", "out", "up", "upb", "dn", "dnb", "early"},
        "push_mmd": {"clk", "div"},
        "push_retime_ff": {"clk", "d", "q"},
        "push_outbuf": {"in", "out"},
    }
    for name, nets in expected.items():
        assert wires(deck(tmp_path, name)) == {(net, net) for net in nets}, name


@pytest.mark.parametrize("code", [0, 32, 64, 128, 255])
def test_dtc_decks_hold_their_code_and_one_length(tmp_path, code):
    assert tcl(tmp_path, "decks").returncode == 0
    text = deck(tmp_path, f"push_dtc_{code}")
    bits = {int(bit): level for bit, level in re.findall(r"^Vd([0-7]) d\1 0 (\S+)$", text, re.M)}
    assert bits == {bit: "{vdd}" if code >> bit & 1 else "0" for bit in range(8)}
    # two rising edges of a 4 ns period, each held 2 ns; both supplies end at 6 ns, before the second fall
    assert "PULSE(0 {vdd} 100e-12 30e-12 30e-12 1.97e-9 4e-9)" in text
    assert re.findall(r"^tran 1p (\S+) ", text, re.M) == ["6e-09", "6e-09"]


def test_refbuf_run_loads_the_dtc_at_code_128(tmp_path):
    assert tcl(tmp_path, "decks").returncode == 0
    text = deck(tmp_path, "push_refbuf")
    assert re.findall(r"^Vd([0-7]) d\1 0 \{vdd\}$", text, re.M) == ["7"]


def test_edge_run_times_the_second_edge_at_its_code(tmp_path):
    result = tcl(tmp_path, "edge")
    assert result.returncode == 0, result.stderr
    head, *lines = result.stdout.splitlines()
    assert head.split()[:2] == ["edge", "ref_sq"]
    assert [float(word) for word in head.split()[2:]] == pytest.approx([6e-9, 2.5e-9])
    # 37 = 32 + 4 + 1
    assert [line for line in lines if re.match(r"Vd[0-7] d[0-7] 0 \{vdd\}", line)] == [
        "Vd0 d0 0 {vdd}", "Vd2 d2 0 {vdd}", "Vd5 d5 0 {vdd}"]
    assert "Cw_out out 0 {cwire}" in lines


@pytest.mark.parametrize("code", ["256", "-1", "x", "12.5"])
def test_a_code_outside_the_dtc_fails(tmp_path, code):
    result = tcl(tmp_path, code)
    assert result.returncode != 0 and "dtc code" in result.stderr
