import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
HEADER = "row,where,value,unit,netlist\n"


def run(tmp_path, one, twos):
    args = ["tclsh", str(ROOT / "scripts" / "margin_table.tcl")]
    path = tmp_path / "one.csv"
    path.write_text(one)
    args += [str(path), "run one"]
    for index, (text, name) in enumerate(twos):
        path = tmp_path / f"two{index}.csv"
        path.write_text(text)
        args += [str(path), name]
    return subprocess.run(args, capture_output=True, text=True)


def cells(output, row):
    lines = output.splitlines()
    start = lines.index(f"   * - ``{row}``")
    return [line.strip()[2:] for line in lines[start + 1:start + 6]]


@pytest.mark.parametrize("order", [(8.9, 11.2), (11.2, 8.9)])
def test_min_row_takes_the_least_in_both_orders(tmp_path, order):
    one = HEADER + "".join(f"range_high,ss_0p665v_125c temp={t},{v},GHz,configured\n"
                           for t, v in zip((-40, 125), order))
    two = HEADER + ("range_high,ss_0p665v_125c cwire=3e-16 temp=-40,11.1,GHz,configured\n"
                    "range_high,tt_0p70v_25c cwire=3e-16 temp=125,8.7,GHz,configured\n")
    result = run(tmp_path, one, [(two, "wire run")])
    assert result.returncode == 0, result.stderr
    where = "ss_0p665v_125c temp=125" if order[1] == 8.9 else "ss_0p665v_125c temp=-40"
    assert cells(result.stdout, "range_high") == [
        "≥ 6.0 GHz", f"8.9 ({where})", "8.7 (tt_0p70v_25c temp=125)", "-0.2", "wire run"]


def test_max_row_and_a_row_with_both_limits(tmp_path):
    one = HEADER + ("spur,tt_0p70v_25c,-48.3,dBc,configured\n"
                    "spur,ss_0p665v_125c,-43.9,dBc,configured\n"
                    "bandwidth,tt_0p70v_25c,4.9,MHz,configured\n"
                    "bandwidth,ss_0p665v_125c,3.0,MHz,configured\n")
    two = [(HEADER + "spur,tt_0p70v_25c cwire=3e-16,-47.0,dBc,configured\n"
                     "bandwidth,tt_0p70v_25c cwire=3e-16,5.1,MHz,configured\n", "model tt"),
           (HEADER + "spur,ff_0p735v_m40c cwire=3e-16,-44.9,dBc,configured\n", "model ff")]
    result = run(tmp_path, one, two)
    assert result.returncode == 0, result.stderr
    assert cells(result.stdout, "spur") == [
        "≤ -32 dBc", "-43.9 (ss_0p665v_125c)", "-44.9 (ff_0p735v_m40c)", "-1", "model tt; model ff"]
    # 3.0 has 0.2 MHz of room to 2.8, 4.9 has 0.3 to 5.2
    assert cells(result.stdout, "bandwidth")[1:4] == ["3 (ss_0p665v_125c)", "5.1 (tt_0p70v_25c)", "+2.1"]


def test_rows_without_a_2x_figure_say_so(tmp_path):
    one = HEADER + "power,tt_0p70v_25c,3.1,mW,configured\n"
    two = HEADER + "spur,tt_0p70v_25c cwire=3e-16,-47.0,dBc,configured\n"
    result = run(tmp_path, one, [(two, "model tt")])
    assert cells(result.stdout, "power") == ["≤ 30 mW", "3.1 (tt_0p70v_25c)", "—", "—", "not run"]


@pytest.mark.parametrize("text", [HEADER + "spur,tt_0p70v_25c,abc,dBc,configured\n",
                                  HEADER + "spur,tt_0p70v_25c\n",
                                  "name,value\n"])
def test_garbled_values_fail(tmp_path, text):
    good = HEADER + "spur,tt_0p70v_25c,-47.0,dBc,configured\n"
    assert run(tmp_path, text, [(good, "x")]).returncode != 0
    assert run(tmp_path, good, [(text, "x")]).returncode != 0


def test_missing_file_and_odd_arguments_fail(tmp_path):
    good = HEADER + "spur,tt_0p70v_25c,-47.0,dBc,configured\n"
    (tmp_path / "good.csv").write_text(good)
    script = str(ROOT / "scripts" / "margin_table.tcl")
    assert subprocess.run(["tclsh", script, str(tmp_path / "good.csv"), "one", str(tmp_path / "none.csv"), "x"],
                          capture_output=True).returncode != 0
    assert subprocess.run(["tclsh", script, str(tmp_path / "good.csv"), "one", str(tmp_path / "good.csv")],
                          capture_output=True).returncode != 0
