import os
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
CP = ROOT / "benches" / "lib" / "cp.tcl"

# stand-in for ngspice: each wrdata file gets an unsolved first row, then the swept rows
SCRIPT = """
source {lib}
set bench::corner [dict create dir [pwd] header h.spice netlist n.spice vdd 0.7]
proc bench::run_all {{decks {{rerun {{}}}}}} {{
    foreach deck $decks {{
        set lines [split [bench::text $deck] \\n]
        set start [lsearch -exact $lines $cp::start]
        set first [lsearch -glob $lines {{dc vc *}}]
        puts "deck [file tail $deck]: start $start first dc $first control [lsearch -exact $lines .control]"
        foreach {{-> file}} [regexp -all -inline -line {{^wrdata (\\S+) i\\(vc\\)$}} [join $lines \\n]] {{
            set sign [expr {{[string match dn* [file tail $file]] ? -1 : 1}}]
            lassign [regexp -inline {{dc vc (\\S+) (\\S+) (\\S+)}} [lindex $lines $first]] -> from to step
            set handle [open $file w]
            puts $handle "$from [expr {{$sign * 1e-3}}]"
            for {{set vc [expr {{$from + $step}}]}} {{$vc <= $to + 1e-9}} {{set vc [expr {{$vc + $step}}]}} {{
                puts $handle "$vc [expr {{$sign * {current}}}]"
            }}
            close $handle
        }}
    }}
    return {{}}
}}
{call}
"""


def run(tmp_path, call, current="5e-6"):
    script = tmp_path / "start.tcl"
    script.write_text(SCRIPT.format(lib=CP, call=call, current=current))
    env = dict(os.environ, PDK_ROOT="/nonexistent")
    return subprocess.run(["tclsh", str(script)], cwd=tmp_path, capture_output=True, text=True, env=env)


def test_code_decks_set_the_transient_start_ahead_of_every_sweep(tmp_path):
    result = run(tmp_path, "puts [cp::code_currents {0 1 2} 0.4]")
    assert result.returncode == 0, result.stderr
    decks = [line for line in result.stdout.splitlines() if line.startswith("deck ")]
    assert len(decks) == 2
    for line in decks:
        words = line.split()
        control, start, first = int(words[-1]), int(words[3]), int(words[6])
        assert control >= 0 and start == control + 1 and first > start
    assert result.stdout.splitlines()[-1] == "{5.0 5.0} {5.0 5.0} {5.0 5.0}"


def test_sweep_drops_the_unsolved_first_row(tmp_path):
    result = run(tmp_path, "puts [cp::sweep 7 0.1 0.12 0.005]")
    assert result.returncode == 0, result.stderr
    rows = result.stdout.splitlines()[-1]
    assert "1000.0" not in rows
    assert rows.startswith("{0.10500000000000001 5.0 5.0}") or rows.startswith("{0.105 5.0 5.0}")
    assert rows.count("{") == 4


def test_a_dead_bias_fails(tmp_path):
    result = run(tmp_path, "puts [cp::code_currents {0 1} 0.4]", current="0")
    assert result.returncode != 0
    assert "no pump current at code 0" in result.stderr
