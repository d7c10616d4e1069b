import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
HEADER = "row,where,value,unit,netlist\n"


def table(tmp_path, text):
    values = tmp_path / "values.csv"
    values.write_text(text)
    result = subprocess.run(["tclsh", str(ROOT / "scripts" / "results_table.tcl"), str(values), "run x"],
                            capture_output=True, text=True)
    return result


def cells(output, row):
    lines = output.splitlines()
    start = lines.index(f"   * - ``{row}``")
    return [line.strip()[2:] for line in lines[start + 1:start + 6]]


@pytest.mark.parametrize("order", [(0.9, 3.1), (3.1, 0.9)])
def test_worst_of_a_max_row_in_both_orders(tmp_path, order):
    text = HEADER + "".join(f"range_low,tt_0p70v_25c temp={t},{v},GHz,configured\n"
                            for t, v in zip((-40, 125), order))
    result = table(tmp_path, text)
    assert result.returncode == 0, result.stderr
    assert cells(result.stdout, "range_low") == ["≤ 4.0 GHz", "3.1", "—", "—", "schematic"]


def test_min_row_takes_the_least_and_model_rows_say_so(tmp_path):
    text = HEADER + ("range_high,ss_0p665v_125c temp=-40,9.7,GHz,configured\n"
                     "range_high,ss_0p665v_125c temp=125,8.3,GHz,configured\n"
                     "bandwidth,ff_0p735v_m40c,3.9,MHz,configured\n"
                     "bandwidth,ff_0p735v_m40c,4.4,MHz,configured\n")
    result = table(tmp_path, text)
    assert cells(result.stdout, "range_high")[2] == "8.3"
    assert cells(result.stdout, "bandwidth") == ["≥ 2.8 ≤ 5.2 MHz", "—", "—", "3.9 to 4.4", "model"]


@pytest.mark.parametrize("text", [HEADER + "range_low,tt_0p70v_25c,abc,GHz,configured\n",
                                  HEADER + "range_low,tt_0p70v_25c\n",
                                  "name,value\n"])
def test_garbled_values_fail(tmp_path, text):
    assert table(tmp_path, text).returncode != 0


def test_markdown_rows(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(HEADER + "power,tt_0p70v_25c,2.43,mW,configured\n")
    result = subprocess.run(["tclsh", str(ROOT / "scripts" / "results_table.tcl"), "-md", str(values), "run x"],
                            capture_output=True, text=True)
    assert "| power | ≤ 30 mW | 2.43 | — | — | schematic |" in result.stdout.splitlines()


def margins(tmp_path, text, *options):
    values = tmp_path / "values.csv"
    values.write_text(text)
    return subprocess.run(["tclsh", str(ROOT / "scripts" / "results_table.tcl"), *options, "-margin", str(values),
                           "run x"], capture_output=True, text=True)


@pytest.mark.parametrize("order", [((-40, 0.9), (125, 3.1)), ((125, 3.1), (-40, 0.9))])
def test_margin_of_a_max_row_takes_the_worst_in_both_orders(tmp_path, order):
    text = HEADER + "".join(f"range_low,tt_0p70v_25c temp={t},{v},GHz,configured\n" for t, v in order)
    text += "range_low,ss_0p665v_125c temp=125,4.5,GHz,configured\n"
    result = margins(tmp_path, text)
    assert result.returncode == 0, result.stderr
    assert "Margin of each row" in result.stdout and "(run x)" in result.stdout
    assert cells(result.stdout, "range_low") == ["≤ 4.0 GHz", "+0.9", "-0.5", "—", "ss_0p665v_125c"]


@pytest.mark.parametrize("order", [("3.0", "5.0"), ("5.0", "3.0")])
def test_margin_of_a_two_sided_row_is_to_the_nearer_limit(tmp_path, order):
    text = HEADER + "".join(f"bandwidth,{corner},{value},MHz,configured\n"
                            for corner, value in zip(("tt_0p70v_25c", "ff_0p735v_m40c"), order))
    result = margins(tmp_path, text)
    row = cells(result.stdout, "bandwidth")
    assert row[1:4] == (["+0.2", "—", "+0.2"])
    assert row[4] == "tt_0p70v_25c"


def test_margin_of_a_min_row_and_a_zero(tmp_path):
    text = HEADER + ("range_high,ss_0p665v_125c temp=-40,9.7,GHz,configured\n"
                     "range_high,ss_0p665v_125c temp=125,8.3,GHz,configured\n"
                     "range_high,ff_0p735v_m40c temp=125,6.5,GHz,configured\n"
                     "div_range,tt_0p70v_25c,0,,configured\n")
    result = margins(tmp_path, text, "-md")
    lines = result.stdout.splitlines()
    assert "| range_high | ≥ 6.0 GHz | — | +2.3 | +0.5 | ff_0p735v_m40c |" in lines
    assert "| div_range | ≤ 0 | 0 | — | — | tt_0p70v_25c |" in lines
    assert "| flow_period | ≤ 4.0 ns | — | — | — | — |" in lines


@pytest.mark.parametrize("text", [HEADER + "range_low,tt_0p70v_25c,abc,GHz,configured\n", "name,value\n"])
def test_margin_of_garbled_values_fails(tmp_path, text):
    assert margins(tmp_path, text).returncode != 0


def test_unknown_option_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(HEADER + "power,tt_0p70v_25c,2.43,mW,configured\n")
    result = subprocess.run(["tclsh", str(ROOT / "scripts" / "results_table.tcl"), "-margins", str(values), "run x"],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_loop_mode_rows_are_model_rows(tmp_path):
    text = HEADER + ("loop_pm,ss_0p665v_125c,57.91,deg,configured\n"
                     "gear_r_low,ss_0p665v_125c,0.53,,configured\n")
    result = table(tmp_path, text)
    assert result.returncode == 0, result.stderr
    assert cells(result.stdout, "loop_pm") == ["≥ 55 deg", "—", "57.91", "—", "model"]
    assert cells(result.stdout, "gear_r_low")[4] == "schematic"
