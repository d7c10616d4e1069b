import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def bracket(measured):
    script = f"source {ROOT / 'benches' / 'lib' / 'trim.tcl'}\nputs [trim::bracket {{{measured}}}]\n"
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    return [int(code) for code in result.stdout.split()]


@pytest.mark.parametrize("measured, codes", [
    ("0 -0.04 4 0.01 7 0.04", [3, 4]),
    ("0 -0.01 4 0.04 7 0.07", [0, 1]),
    ("0 -0.07 4 -0.02 7 0.01", [6, 7]),
    ("0 -0.04 4 0 7 0.02", [4]),
])
def test_codes_around_the_change_of_sign(measured, codes):
    assert bracket(measured) == codes


@pytest.mark.parametrize("measured, code", [
    ("0 0.01 4 0.05 7 0.08", 0),
    ("0 -0.08 4 -0.05 7 -0.01", 7),
])
def test_without_a_change_of_sign_the_end_nearer_zero(measured, code):
    assert bracket(measured) == [code]
