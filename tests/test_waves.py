from pathlib import Path

import numpy as np
import pytest

from fracn.measure import MeasureError
from fracn.waves import read_table, read_vcd_edges

CASES = Path(__file__).parent / "cases"


def test_vcd_rising_edges_of_one_signal():
    edges = read_vcd_edges(CASES / "two_signals_vcd.txt", "ring_clk")
    assert edges == pytest.approx([100e-12, 300e-12, 500e-12])


def test_vcd_falling_edges_are_not_the_rising_ones():
    edges = read_vcd_edges(CASES / "two_signals_vcd.txt", "ring_clk", rising=False)
    assert edges == pytest.approx([200e-12, 450e-12])


def test_vcd_other_signal_is_kept_apart():
    assert read_vcd_edges(CASES / "two_signals_vcd.txt", "div_dig") == pytest.approx([200e-12])


def test_vcd_missing_signal_or_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_vcd_edges(CASES / "two_signals_vcd.txt", "nothere")
    with pytest.raises(MeasureError):
        read_vcd_edges(tmp_path / "absent.vcd", "ring_clk")


def test_vcd_garbled_value_fails(tmp_path):
    text = (CASES / "two_signals_vcd.txt").read_text().replace("1!\n#200000", "q!\n#200000")
    path = tmp_path / "bad.vcd"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_vcd_edges(path, "ring_clk")


def test_table_columns(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("0 1 2\n1e-9 3 4\n")
    table = read_table(path, ["a", "b"])
    assert table["time"] == pytest.approx([0, 1e-9])
    assert table["b"] == pytest.approx([2, 4])


def test_table_with_wrong_columns_or_text_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("0 1 2\n1e-9 3 4\n")
    with pytest.raises(MeasureError):
        read_table(path, ["a"])
    path.write_text("0 1 x\n1e-9 3 4\n")
    with pytest.raises(MeasureError):
        read_table(path, ["a", "b"])
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.dat", ["a", "b"])


def test_table_drops_a_repeated_time_point(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("0 1 2\n1e-9 3 4\n1e-9 5 6\n2e-9 7 8\n")
    table = read_table(path, ["a", "b"])
    assert table["time"] == pytest.approx([0, 1e-9, 2e-9])
    assert table["a"] == pytest.approx([1, 5, 7])


def test_table_with_time_running_backwards_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("0 1 2\n2e-9 3 4\n1e-9 5 6\n")
    with pytest.raises(MeasureError):
        read_table(path, ["a", "b"])
