import math

import numpy as np
import pytest

from fracn.loop import gear_cycles, main, predicted_settle
from fracn.measure import MeasureError
from test_cosim import loop_tcl

FIT_VC = [0.3445, 0.3745, 0.3895, 0.4045, 0.4195, 0.4345, 0.4645]
FIT_F = [3.232e9, 3.963e9, 4.339e9, 4.718e9, 5.104e9, 5.489e9, 6.260e9]
N = 20.00390625
ICP = 40e-6
R = 600.0
LOOP = (480e-12, 19.2e-12, 5e-12, 25e-12)
START = 0.4015


def settle(icp, r, gear):
    return predicted_settle(FIT_VC, FIT_F, START, N, icp, r, *LOOP, gear=gear)


def test_gear_takes_its_current_and_share_of_r():
    # the gear's current and share of R stand in for the stored current and R, so a loop with
    # those as its own values settles at exactly the same time
    geared = settle(ICP, R, (2 * ICP, 0.5, 446))
    plain = settle(2 * ICP, 0.5 * R, (2 * ICP, 1.0, 446))
    assert math.isfinite(geared)
    assert geared == plain
    assert settle(ICP, R, (2 * ICP, 0.5, 446)) != settle(ICP, R, (ICP, 0.5, 446))
    assert settle(ICP, R, (2 * ICP, 0.5, 446)) != settle(ICP, R, (2 * ICP, 1.0, 446))


def test_gear_halves_the_settling():
    # twice the pump current and R at 0.53: the slew and the tail both about halve
    manual = predicted_settle(FIT_VC, FIT_F, START, N, ICP, R, *LOOP)
    geared = settle(ICP, R, (2 * ICP, 0.53, 446))
    assert 0.35 < geared / manual < 0.65


def test_gear_too_short_never_settles():
    assert settle(ICP, R, (2 * ICP, 0.53, 120)) == float("inf")


def test_gear_refuses_garbled_values():
    for gear in [(2 * ICP, 1.5, 446), (2 * ICP, 0.0, 446), (-ICP, 0.5, 446), (float("nan"), 0.5, 446),
                 (2 * ICP, 0.5, 0)]:
        with pytest.raises(MeasureError):
            settle(ICP, R, gear)


def test_predict_needs_every_gear_value(capsys):
    arguments = ["predict", "--fit-vc", ",".join(map(str, FIT_VC)), "--fit-f", ",".join(map(str, FIT_F)),
                 "--vstart", str(START), "--n", str(N), "--icp", str(ICP), "--r", str(R), "--c1", "480e-12",
                 "--c2", "19.2e-12", "--lsb", "5e-12", "--div-delay", "25e-12"]
    with pytest.raises(SystemExit):
        main(arguments + ["--gear-icp", "80e-6", "--gear-r-share", "0.53"])
    assert main(arguments + ["--gear-icp", "80e-6", "--gear-r-share", "0.53", "--gear-cycles", "446"]) == 0
    figure = float(capsys.readouterr().out.split("=")[1])
    assert figure == pytest.approx(settle(ICP, R, (80e-6, 0.53, 446)) * 1e9)


def gear_record(rise, fall):
    time = np.arange(0, 1200e-9, 0.5e-9)
    gear = np.where((time > rise) & (time < fall), 0.7, 0.0)
    ref = 10e-9 + 4e-9 * np.arange(150)
    return time, gear, ref


def test_gear_cycles_from_the_rise_to_the_window_end():
    # gear up at 6 ns, window's last edge at 606 ns: 150 cycles of 4 ns
    time, gear, ref = gear_record(6e-9, 2e-6)
    assert gear_cycles(time, gear, 0.7, ref) == pytest.approx(150.0, abs=0.2)
    time, gear, ref = gear_record(6e-9, 646e-9)
    assert gear_cycles(time, gear, 0.7, ref) == pytest.approx(150.0, abs=0.2)


def test_gear_cycles_fail_across_the_fall():
    time, gear, ref = gear_record(6e-9, 500e-9)
    with pytest.raises(MeasureError, match="not wholly inside"):
        gear_cycles(time, gear, 0.7, ref)
    time, gear, ref = gear_record(6e-9, 2e-6)
    gear[(time > 100e-9) & (time < 104e-9)] = 0.0
    with pytest.raises(MeasureError, match="rise once"):
        gear_cycles(time, gear, 0.7, ref)
    with pytest.raises(MeasureError):
        gear_cycles(time, np.zeros_like(time), 0.7, ref)
    with pytest.raises(MeasureError):
        gear_cycles(time, gear[:-1], 0.7, ref)
    with pytest.raises(MeasureError):
        gear_cycles(time, np.full_like(time, np.nan), 0.7, ref)
    with pytest.raises(MeasureError):
        gear_cycles(time, gear, 0.7, ref[:40])


def test_settle_length_ends_inside_the_gear(tmp_path):
    # tref0 1.5 ns: the gear's end bound is 1.5 ns + 438 cycles = 1753.5 ns
    # 1 + 600 + 256 + 300 + 40 ns
    result = loop_tcl("puts [loop::settle_length 600e-9 1.5e-9]", tmp_path)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == pytest.approx(1200e-9)
    result = loop_tcl("puts [loop::settle_length 1200e-9 1.5e-9]", tmp_path)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == pytest.approx(1750e-9)
    result = loop_tcl("puts [loop::settle_length 1500e-9 1.5e-9]", tmp_path)
    assert result.returncode != 0
    assert "past the gear's end" in result.stderr


def test_instances_leave_out_a_block_missing_from_models(tmp_path):
    models = "refbuf cell dtc cell pfd cell cp cell sense_ff cell lpf cell preset cell cgm_bias cell vreg cell"
    result = loop_tcl(f"puts [loop::instances {{{models}}}]", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "Xrgear" not in result.stdout and "Xlpf vc c1top 0 lpf" in result.stdout
    result = loop_tcl(f"puts [loop::instances {{{models} rgear cell}}]", tmp_path)
    assert "Xrgear gear vc c1top vdd 0 rgear" in result.stdout
