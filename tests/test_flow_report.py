import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

TIMING = """
source {bench}
set handle [open [lindex $argv 0]]
set text [read $handle]
close $handle
if {{[catch {{flow::parse_timing $text}} result]}} {{
    puts "failed: $result"
}} else {{
    dict for {{name value}} $result {{ puts "$name $value" }}
}}
"""

VIOLATIONS = """
source {bench}
set texts {{}}
foreach path $argv {{
    set handle [open $path]
    lappend texts [read $handle]
    close $handle
}}
if {{[catch {{flow::parse_violations {{*}}$texts}} result]}} {{
    puts "failed: $result"
}} else {{
    puts "violations $result"
}}
"""


def run(tmp_path, template, *paths):
    script = tmp_path / "parse.tcl"
    script.write_text(template.format(bench=ROOT / "benches" / "flow.tcl"))
    result = subprocess.run(["tclsh", str(script), *map(str, paths)], capture_output=True, text=True,
                            check=True)
    return result.stdout.strip()


def timing(tmp_path, text):
    report = tmp_path / "timing.rpt"
    report.write_text(text)
    output = run(tmp_path, TIMING, report)
    if output.startswith("failed"):
        return output
    return {name: float(value) for name, value in (line.split() for line in output.splitlines())}


def known():
    return (CASES / "flow_timing.rpt").read_text()


def test_known_report_gives_its_figures_in_ns(tmp_path):
    figures = timing(tmp_path, known())
    assert figures["clock_period_ns"] == pytest.approx(4.0)
    assert figures["setup_slack_slow_ns"] == pytest.approx(1.2505)
    assert figures["setup_slack_fast_ns"] == pytest.approx(2.875125)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.01225)
    assert figures["hold_slack_fast_ns"] == pytest.approx(-0.0035)
    assert figures["derate_pct"] == pytest.approx(5.0)
    assert figures["area_um2"] == pytest.approx(812)
    assert figures["cells"] == 9876
    assert figures["power_uw"] == pytest.approx(200)


def test_clock_period_is_the_longer_clock_in_either_order(tmp_path):
    swapped = known().replace("clk_ref              4000.00        0.00  2000.00",
                              "clk_ref              3500.00        0.00  1750.00", 1)
    swapped = swapped.replace("div_clk              3500.00        0.00  1750.00",
                              "div_clk              4000.00        0.00  2000.00", 1)
    assert timing(tmp_path, swapped)["clock_period_ns"] == pytest.approx(4.0)


def test_derate_is_the_smaller_side_in_either_order(tmp_path):
    # late 5 % and early 6 %, the known report's sides swapped
    swapped = known().replace("derated 636.000000 plain 600.000000", "derated 630.000000 plain 600.000000")
    swapped = swapped.replace("derated 57.000000 plain 60.000000", "derated 56.400000 plain 60.000000")
    assert timing(tmp_path, swapped)["derate_pct"] == pytest.approx(5.0)


def test_single_precision_rounding_reads_as_the_derate(tmp_path):
    # arrivals of the first flow run on fdbe575
    text = known().replace("derated 57.000000 plain 60.000000", "derated 194.760468 plain 205.011017")
    assert timing(tmp_path, text)["derate_pct"] == 5.0


def test_derate_of_a_hundredth_less_reads_below_five(tmp_path):
    text = known().replace("derated 57.000000 plain 60.000000", "derated 57.006000 plain 60.000000")
    assert timing(tmp_path, text)["derate_pct"] == pytest.approx(4.99)


def test_no_derate_reads_zero(tmp_path):
    plain = known().replace("derated 636.000000", "derated 600.000000").replace("derated 57.000000",
                                                                                "derated 60.000000")
    assert timing(tmp_path, plain)["derate_pct"] == pytest.approx(0.0)


def test_nanosecond_units_are_not_scaled(tmp_path):
    text = known().replace(" time 1ps", " time 1ns").replace("4000.00        0.00  2000.00",
                                                               "4.00        0.00  2.00")
    text = text.replace("3500.00        0.00  1750.00", "3.50        0.00  1.75")
    text = text.replace("worst slack max 1250.500", "worst slack max 1.2505")
    text = text.replace("worst slack min 12.250", "worst slack min 0.01225")
    text = text.replace("worst slack max 2875.125", "worst slack max 2.875125")
    text = text.replace("worst slack min -3.500", "worst slack min -0.0035")
    figures = timing(tmp_path, text)
    assert figures["clock_period_ns"] == pytest.approx(4.0)
    assert figures["setup_slack_slow_ns"] == pytest.approx(1.2505)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.01225)


def test_garbled_slack_fails(tmp_path):
    result = timing(tmp_path, (CASES / "flow_timing_garbled.rpt").read_text())
    assert result.startswith("failed") and "max slack at fast" in result


def test_missing_derate_section_fails(tmp_path):
    result = timing(tmp_path, (CASES / "flow_timing_no_derate.rpt").read_text())
    assert result.startswith("failed") and "'derate' is missing" in result


def test_missing_clock_fails(tmp_path):
    text = "\n".join(line for line in known().splitlines() if not line.startswith("div_clk"))
    result = timing(tmp_path, text)
    assert result.startswith("failed") and "div_clk" in result


def test_infinite_slack_fails(tmp_path):
    result = timing(tmp_path, known().replace("worst slack min 12.250", "worst slack min INF"))
    assert result.startswith("failed")


def test_slack_of_a_period_or_more_fails(tmp_path):
    result = timing(tmp_path, known().replace("worst slack min 12.250", "worst slack min 1.000e+30"))
    assert result.startswith("failed") and "nothing was timed" in result


def test_unknown_time_unit_fails(tmp_path):
    result = timing(tmp_path, known().replace(" time 1ps", " time 10ps"))
    assert result.startswith("failed") and "time unit" in result


def test_violations_agree_between_report_and_log(tmp_path):
    output = run(tmp_path, VIOLATIONS, CASES / "flow_route_drc.rpt", CASES / "flow_route.log")
    assert output == "violations 2"


def test_empty_report_and_a_clean_log_give_zero(tmp_path):
    report = tmp_path / "drc.rpt"
    report.write_text("")
    log = tmp_path / "route.log"
    log.write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    assert run(tmp_path, VIOLATIONS, report, log) == "violations 0"


def test_violations_disagreeing_with_the_log_fail(tmp_path):
    report = tmp_path / "drc.rpt"
    report.write_text("")
    output = run(tmp_path, VIOLATIONS, report, CASES / "flow_route.log")
    assert output.startswith("failed") and "log counts 2" in output


def test_log_without_a_count_fails(tmp_path):
    log = tmp_path / "route.log"
    log.write_text("[INFO DRT-0198] Complete detail routing.\n")
    output = run(tmp_path, VIOLATIONS, CASES / "flow_route_drc.rpt", log)
    assert output.startswith("failed") and "no violation count" in output
