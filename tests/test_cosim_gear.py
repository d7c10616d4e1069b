import pytest

from fracn import dsm
from test_cosim import field, icarus_taps

GEAR_CYCLES = 448


def close_words(folder, n, **settings):
    nint, nfrac = dsm.channel(n)
    return nint, nfrac, icarus_taps(folder, nint, nfrac, cycles=480, **settings)


def test_gear_close_runs_the_sequencers_gear(tmp_path):
    nint, nfrac, words = close_words(tmp_path, 20.5, gear_close=1)
    gears = [field(word, "gear") for _, word in words]
    codes = [field(word, "icp") for _, word in words]

    # high from the handover for the timer's 448 reference cycles less the few that the
    # timer counted on the wrapper's clock; the tb's reference and divider share a period
    assert gears[0] == 1
    fall = gears.index(0)
    assert GEAR_CYCLES - 8 <= fall <= GEAR_CYCLES
    assert not any(gears[fall:])

    # pump at the gear code min(3 icp + 2, 15) while the gear is high, then the stored code
    assert set(codes[:fall]) == {min(3 * 7 + 2, 15)}
    assert set(codes[fall + 1:]) == {7}
    assert (field(words[0][1], "preset_en"), field(words[0][1], "cp_en")) == (0, 1)

    # the modulator restarts from reset as in the manual close
    pairs = dsm.sequence(nint, nfrac, 800, len(words) + 1)
    seen = [(16 + field(word, "ratio"), field(word, "code")) for _, word in words]
    assert seen == pairs[1:len(words) + 1]


def test_gear_close_with_a_low_stored_code(tmp_path):
    _, _, words = close_words(tmp_path, 20.1875, gear_close=1, icp=3)
    assert field(words[0][1], "icp") == 11
    assert field(words[-1][1], "icp") == 3


def test_manual_close_has_no_gear(tmp_path):
    _, _, words = close_words(tmp_path, 20.5)
    assert all(field(word, "gear") == 0 for _, word in words)
    assert {field(word, "icp") for _, word in words} == {7}


def test_gear_close_takes_one_bit(tmp_path):
    from test_cosim import CosimError, build_logic
    with pytest.raises(CosimError, match="does not fit"):
        build_logic(tmp_path, 20.5, "verilator", gear_close=2)
