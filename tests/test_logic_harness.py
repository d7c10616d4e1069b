import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches" / "logic")]

from cocotb.types import Logic, LogicArray  # noqa: E402

import harness  # noqa: E402


class Handle:
    def __init__(self, value):
        self.value = value


def test_read_bits_of_known_values():
    assert harness.read_bits(Handle(LogicArray("1010")), "band") == 10
    assert harness.read_bits(Handle(LogicArray("0101")), "band") == 5
    assert harness.read_bits(Handle(Logic("1")), "gear") == 1


@pytest.mark.parametrize("value", [LogicArray("10X0"), LogicArray("Z000"), Logic("X")])
def test_read_bits_refuses_unknown_bits(value):
    with pytest.raises(harness.HarnessError, match="band is unknown"):
        harness.read_bits(Handle(value), "band")


def test_channel_needs_a_multiple_of_the_lsb():
    assert harness.channel(20.5) == (20, 32768)
    assert harness.channel(16.0625) == (16, 4096)
    with pytest.raises(harness.HarnessError):
        harness.channel(20.1)
