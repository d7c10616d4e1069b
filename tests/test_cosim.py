import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from fracn import dsm
from fracn.measure import crossings

ROOT = Path(__file__).resolve().parents[1]
COSIM = ROOT / "benches" / "cosim"
LOGIC = ROOT / "scripts" / "logic.tcl"
GAIN = 800
VDD = 0.7

# ngspice exits 0 after some of these
LOG_FAILURES = [r"[Aa]borted", r"Timestep too small", r"singular matrix", r"[Ee]rror:", r"[Ff]atal",
                r"no convergence", r"Cannot open", r"WARNING: output scheduled"]


class CosimError(RuntimeError):
    pass


def require(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not on PATH")


def build(top, n, folder):
    require("tclsh")
    nint, nfrac = dsm.channel(n)
    image = folder / f"{top}.vvp"
    result = subprocess.run(
        ["tclsh", str(LOGIC), f"top={top}", f"nint={nint}", f"nfrac={nfrac}", f"gain={GAIN}",
         f"out={image}"], capture_output=True, text=True)
    if result.returncode != 0:
        raise CosimError(result.stdout + result.stderr)
    return nint, nfrac


def ngspice(deck, folder):
    require("ngspice")
    # a missing image leaves ngspice waiting forever, so look for it first
    text = Path(deck).read_text()
    for image in re.findall(r'sim_args=\["([^"]+)"', text) + re.findall(r'simulation="\./([^"]+)"', text):
        if not (Path(folder) / image).is_file():
            raise CosimError(f"{deck}: {image} is not in {folder}")
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                                text=True, timeout=120)
    except subprocess.TimeoutExpired as error:
        raise CosimError(f"{deck}: ngspice still running after {error.timeout} s") from error
    log = result.stdout + result.stderr
    if result.returncode != 0:
        raise CosimError(f"ngspice exit {result.returncode}\n{log[-2000:]}")
    for pattern in LOG_FAILURES:
        found = re.search(f"^.*{pattern}.*$", log, re.MULTILINE)
        if found:
            raise CosimError(found.group(0))
    return log


def events(path, count):
    """Rows of eprint: time and `count` logic values, unknown as -1."""
    rows = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or not re.fullmatch(r"[-+0-9.eE]+", words[0]):
            continue
        if len(words) != count + 1:
            raise CosimError(f"{path}: row with {len(words) - 1} values, not {count}: {line}")
        levels = []
        for word in words[1:]:
            if word[0] not in "01U" or word[1:] not in {"s", "r", "z", "u"}:
                raise CosimError(f"{path}: unreadable value {word}")
            levels.append(-1 if word[0] == "U" else int(word[0]))
        rows.append((float(words[0]), levels))
    if not rows:
        raise CosimError(f"{path} holds no events")
    return rows


def value_at(rows, time, bits):
    """Integer on the listed columns (LSB first) as it stands at `time`."""
    levels = None
    for when, row in rows:
        if when > time:
            break
        levels = row
    if levels is None or any(levels[bit] < 0 for bit in bits):
        raise CosimError(f"no defined value at {time}")
    return sum(levels[bit] << place for place, bit in enumerate(bits))


def rising(rows, column):
    times, previous = [], 0
    for when, row in rows:
        if row[column] == 1 and previous == 0:
            times.append(when)
        previous = row[column]
    return np.array(times)


def demo(name, top, n, folder):
    nint, nfrac = build(top, n, folder)
    deck = COSIM / name
    ngspice(deck, folder)
    return nint, nfrac


@pytest.mark.parametrize("n", [20.00390625, 20.5])
def test_dsm_cosim_with_pulse_clock(tmp_path, n):
    nint, nfrac = demo("dsm_demo.sp", "dsm_cosim", n, tmp_path)
    rows = events(tmp_path / "dsm_events.txt", 13)
    edges = rising(rows, 0)
    assert edges.size >= 60
    # adc_bridge places an edge up to one time step (50 ps) late
    assert np.max(np.abs(np.diff(edges) - 4e-9)) < 50e-12

    pairs = dsm.sequence(nint, nfrac, GAIN, edges.size)
    seen = [(16 + value_at(rows, edge + 1e-9, range(1, 5)), value_at(rows, edge + 1e-9, range(5, 13)))
            for edge in edges]
    assert seen == pairs[1:]
    assert (16 + value_at(rows, edges[0] - 1e-10, range(1, 5)), value_at(rows, edges[0] - 1e-10, range(5, 13))) == pairs[0]

    # every output change follows its div_clk edge by the model delay
    changes = [when for when, _ in rows if when > 1e-10 and all(abs(when - edge) > 1e-13 for edge in edges)]
    for when in changes:
        before = edges[edges < when]
        if before.size and when - before[-1] < 1e-9:
            assert when - before[-1] == pytest.approx(40e-12, abs=1e-15)


def test_missing_image_fails(tmp_path):
    with pytest.raises(CosimError, match="dsm_cosim.vvp is not in"):
        ngspice(COSIM / "dsm_demo.sp", tmp_path)


def test_bad_setting_fails_build(tmp_path):
    with pytest.raises(CosimError, match="does not fit"):
        subprocess_build(tmp_path, "gain=1024")
    with pytest.raises(CosimError, match="top must be"):
        subprocess_build(tmp_path, "top=fracn_dsm")


def subprocess_build(folder, setting):
    arguments = {"top": "dsm_cosim", "nint": "20", "nfrac": "0", "gain": "800",
                 "out": str(folder / "image.vvp")}
    key, value = setting.split("=")
    arguments[key] = value
    result = subprocess.run(["tclsh", str(LOGIC)] + [f"{k}={v}" for k, v in arguments.items()],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise CosimError(result.stdout + result.stderr)


def test_garbled_events_fail(tmp_path):
    path = tmp_path / "events.txt"
    path.write_text("1.0e-9    1s    0s\n")
    with pytest.raises(CosimError):
        events(path, 9)
    path.write_text("1.0e-9    1s    7q\n")
    with pytest.raises(CosimError):
        events(path, 2)
    path.write_text("no events\n")
    with pytest.raises(CosimError):
        events(path, 1)


WRAPPER = COSIM / "fracn_cosim.sv"
BENCH_TB = ROOT / "tests" / "cases" / "fracn_cosim_tb.sv"
PRESETS = {"band": 5, "icp": 4, "skew": 3}
# output nodes as fracn_demo.sp prints them after div_clk, and as the Icarus bench prints
# taps and then gear_taps; lsb first in each field
FIELDS = {"band": range(0, 4), "trim": range(4, 7), "icp": range(7, 11), "skew": range(11, 16),
          "preset_en": [16], "cp_en": [17], "ring_en": [18], "ratio": range(19, 23), "code": range(23, 31),
          "gear": [31]}


def build_logic(folder, n, simulator, **settings):
    require("tclsh")
    nint, nfrac = dsm.channel(n)
    image = folder / ("fracn_cosim.so" if simulator == "verilator" else "fracn_cosim.vvp")
    arguments = {"top": "fracn_cosim", "sim": simulator, "nint": nint, "nfrac": nfrac, "gain": GAIN,
                 **settings, "out": image}
    result = subprocess.run(["tclsh", str(LOGIC)] + [f"{k}={v}" for k, v in arguments.items()],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise CosimError(result.stdout + result.stderr)
    return nint, nfrac


def icarus_taps(folder, nint, nfrac, **settings):
    """Output words of the Icarus run, one a div_clk cycle, sampled 1 ns after its edge."""
    require("iverilog")
    require("vvp")
    parameters = {"NINT": nint, "NFRAC": nfrac, "GAIN": GAIN,
                  **{key.upper(): value for key, value in settings.items()}}
    image = folder / "tb.vvp"
    command = ["iverilog", "-g2012", f"-I{ROOT / 'rtl'}", "-o", str(image), "-s", "fracn_cosim_tb"]
    command += [f"-Pfracn_cosim_tb.{key}={value}" for key, value in parameters.items()]
    command += [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))] + [str(WRAPPER), str(BENCH_TB)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise CosimError(result.stdout + result.stderr)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60)
    rows = []
    for line in result.stdout.splitlines():
        found = re.fullmatch(r"(\d+) ([01]{32})", line.strip())
        if found:
            # the word's msb is the first output node
            rows.append((int(found.group(1)) * 1e-15, [int(bit) for bit in found.group(2)]))
        elif line.strip() and "$finish" not in line:
            raise CosimError(f"icarus run: unreadable line {line}")
    if result.returncode != 0 or not rows:
        raise CosimError(f"icarus run gave no outputs\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return rows


def field(levels, name):
    bits = FIELDS[name]
    if any(levels[bit] < 0 for bit in bits):
        raise CosimError(f"{name} undefined")
    return sum(levels[bit] << place for place, bit in enumerate(bits))


@pytest.mark.parametrize("n", [20.1875, 20.5])
def test_fracn_cosim_matches_icarus(tmp_path, n):
    nint, nfrac = build_logic(tmp_path, n, "verilator", **PRESETS)
    ngspice(COSIM / "fracn_demo.sp", tmp_path)
    rows = events(tmp_path / "fracn_events.txt", 33)
    spice = [(when, levels[1:]) for when, levels in rows]
    reference = icarus_taps(tmp_path, nint, nfrac, **PRESETS)
    assert len(reference) == 60

    edges = rising(rows, 0)
    assert edges.size >= 60
    assert edges[0] == pytest.approx(1.3e-9, abs=5e-11)
    for when, word in reference:
        levels = None
        for time, row in spice:
            if time > when:
                break
            levels = row
        assert levels == word, f"outputs differ at {when:.4g} s"

    # known answers: the preset registers, the close step and the modulator's sequence
    last = reference[-1][1]
    assert {name: field(last, name) for name in PRESETS} == PRESETS
    assert field(last, "trim") == 4
    assert (field(last, "preset_en"), field(last, "cp_en"), field(last, "ring_en")) == (0, 1, 1)
    # a manual close runs no gear
    assert all(field(word, "gear") == 0 for _, word in reference)
    pairs = dsm.sequence(nint, nfrac, GAIN, len(reference) + 1)
    seen = [(16 + field(word, "ratio"), field(word, "code")) for _, word in reference]
    assert seen == pairs[1:len(reference) + 1]


def test_fracn_cosim_step_is_forced_late(tmp_path):
    nint, nfrac = dsm.channel(20.0)
    words = icarus_taps(tmp_path, nint, nfrac, step_fs=100_000_000)
    codes = [field(word, "code") for _, word in words]
    # integer channel: bias code, then +16 two div_clk edges after the forced step
    assert codes[:26] == [16] * 26
    assert codes[26:] == [32] * (len(codes) - 26)


def test_fracn_cosim_gear_bit(tmp_path):
    # the gear forced on at 100 ns reaches its own node in ngspice as in the Icarus run
    nint, nfrac = build_logic(tmp_path, 20.5, "verilator", gear_fs=100_000_000)
    ngspice(COSIM / "fracn_demo.sp", tmp_path)
    rows = events(tmp_path / "fracn_events.txt", 33)
    reference = icarus_taps(tmp_path, nint, nfrac, gear_fs=100_000_000)
    gears = [field(word, "gear") for _, word in reference]
    assert 0 < gears.index(1) and all(gears[gears.index(1):])
    for when, word in reference:
        levels = [row for time, row in rows if time <= when][-1][1:]
        assert levels == word, f"outputs differ at {when:.4g} s"
    # the pump code follows the gear: three times the stored code and two, capped at 15
    assert field(reference[-1][1], "icp") == min(3 * 7 + 2, 15)


def test_fracn_cosim_handover_makes_no_edge(tmp_path):
    nint, nfrac = dsm.channel(20.5)
    low = icarus_taps(tmp_path, nint, nfrac)
    high = icarus_taps(tmp_path, nint, nfrac, high_fs=500_000)
    assert [word for _, word in high] == [word for _, word in low]


def test_fracn_cosim_bad_band_fails_build(tmp_path):
    with pytest.raises(CosimError, match="does not fit"):
        build_logic(tmp_path, 20.5, "verilator", band=16)


def test_fracn_cosim_missing_library_fails(tmp_path):
    with pytest.raises(CosimError, match="fracn_cosim.so is not in"):
        ngspice(COSIM / "fracn_demo.sp", tmp_path)


def tcl(script, folder):
    require("tclsh")
    # a script on stdin runs interactively and exits 0 after an error, so it goes in a file
    path = folder / "script.tcl"
    path.write_text(f"source {ROOT / 'benches' / 'lib' / 'cosim.tcl'}\n{script}\n")
    return subprocess.run(["tclsh", str(path)], capture_output=True, text=True)


def test_cosim_instance_lines(tmp_path):
    result = tcl("puts [cosim::instance lib.so clk_ref div_clk early {p0 q0 d7 code7}]", tmp_path)
    assert result.returncode == 0, result.stderr
    assert re.search(r"^alogic_clocks \[clk_ref div_clk\] \[logic_clk_ref logic_div_clk\] logic_clocks$",
                     result.stdout, re.MULTILINE)
    assert re.search(r"^alogic_early \[early\] \[logic_early\] logic_data$", result.stdout, re.MULTILINE)
    found = re.search(r"^alogic \[logic_clk_ref logic_div_clk logic_early\] \[([^\]]+)\] logic_model$",
                      result.stdout, re.MULTILINE)
    assert found
    nodes = found.group(1).split()
    assert len(nodes) == 32
    assert nodes[:3] == ["l_gear", "l_b0", "l_b1"]
    assert nodes[20] == "q0" and nodes[31] == "code7" and nodes[21] == "l_p1"
    assert 'simulation="lib.so"' in result.stdout


def test_cosim_input_bridges_have_delays(tmp_path):
    result = tcl("puts [cosim::instance lib.so clk_ref div_clk early {}]", tmp_path)
    assert result.returncode == 0, result.stderr
    for model in ("logic_clocks", "logic_data"):
        line = re.search(rf"^\.model {model} adc_bridge\((.*)\)$", result.stdout, re.MULTILINE).group(1)
        rise = float(re.search(r"rise_delay=(\S+)", line).group(1))
        fall = float(re.search(r"fall_delay=(\S+)", line).group(1))
        assert rise == fall and 5e-12 <= rise <= 100e-12


def test_cosim_drive_counts_must_match(tmp_path):
    result = tcl("puts [cosim::drive {l_b0 l_b1} {b0}]", tmp_path)
    assert result.returncode != 0
    assert "2 nodes onto 1 nets" in result.stderr


def test_cosim_unknown_setting_fails(tmp_path):
    result = tcl(f"cosim::image {tmp_path} {{band 5 colour 3}}", tmp_path)
    assert result.returncode != 0
    assert "no setting colour" in result.stderr


def loop_tcl(script, folder):
    lib = ROOT / "benches" / "lib"
    return tcl(f"source {lib / 'bench.tcl'}\nsource {lib / 'loop.tcl'}\n{script}", folder)


def test_ten_deck_controls_from_the_logic(tmp_path):
    result = loop_tcl("puts [loop::controls {logic lib.so enable_at 5e-09}]", tmp_path)
    assert result.returncode == 0, result.stderr
    dac = re.search(r"^alogic_dac \[([^\]]+)\] \[([^\]]+)\] logic_dac$", result.stdout, re.MULTILINE)
    digital, analog = dac.group(1).split(), dac.group(2).split()
    assert len(digital) == len(analog) == 32
    assert dict(zip(analog, digital))["gear"] == "l_gear"
    assert dict(zip(analog, digital))["pfd_en"] == "pump_en"
    assert dict(zip(analog, digital))["ring_en"] == "l_ring_en"
    assert re.search(r"^apump \[l_cp_en bench_pump\] pump_en pump_and$", result.stdout, re.MULTILINE)
    assert "pwl(0 0 5e-09 0" in result.stdout
    assert "R_b0" not in result.stdout and "adsm" not in result.stdout


def test_ten_deck_pump_held_off_without_enable(tmp_path):
    result = loop_tcl("puts [loop::controls {logic lib.so enable_at {}}]", tmp_path)
    assert result.returncode == 0, result.stderr
    assert re.search(r"^Vbench_pump bench_pump_v 0 0$", result.stdout, re.MULTILINE)


def test_ten_deck_logic_refuses_a_release(tmp_path):
    result = loop_tcl("puts [loop::controls {logic lib.so enable_at {} release 1e-9}]", tmp_path)
    assert result.returncode != 0
    assert "releases the preset itself" in result.stderr


def test_ten_deck_controls_without_the_logic(tmp_path):
    result = loop_tcl("puts [loop::controls {cosim {20 16} enable_at {} band 3 trim 4 icp 7}]", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "R_b0 b0 vdd 1" in result.stdout and "R_pfd_en pfd_en 0 1" in result.stdout
    assert "alogic" not in result.stdout


def test_settling_controls_from_the_logic(tmp_path):
    result = loop_tcl("puts [loop::settle_controls {logic lib.so release 1e-09 icp 7}]", tmp_path)
    assert result.returncode == 0, result.stderr
    instance = re.search(r"^alogic \[[^\]]+\] \[([^\]]+)\] logic_model$", result.stdout, re.MULTILINE)
    nodes = instance.group(1).split()
    assert nodes[0] == "l_gear"
    assert nodes[20:24] == ["q0", "q1", "q2", "q3"] and nodes[24] == "code0" and nodes[31] == "code7"
    dac = re.search(r"^alogic_dac \[([^\]]+)\] \[([^\]]+)\] logic_dac$", result.stdout, re.MULTILINE)
    pairs = dict(zip(dac.group(2).split(), dac.group(1).split()))
    assert pairs == {**{f"i{bit}": f"l_i{bit}" for bit in range(4)}, **{f"s{bit}": f"l_s{bit}" for bit in range(5)},
                     "preset_en": "preset_on", "pfd_en": "pump_en", "gear": "l_gear"}
    assert re.search(r"^apreset \[l_preset_en bench_preset\] preset_on preset_or$", result.stdout, re.MULTILINE)
    assert re.search(r"^Vbench_preset bench_preset_v 0 pwl\(0 \{vdd\} 1e-0?9 \{vdd\} ", result.stdout, re.MULTILINE)


def test_step_controls_take_the_preset_from_the_logic(tmp_path):
    result = loop_tcl("puts [loop::settle_controls {logic lib.so release 1e-09 icp 7 vlock 0.37}]", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "apreset" not in result.stdout
    dac = re.search(r"^alogic_dac \[([^\]]+)\] \[([^\]]+)\] logic_dac$", result.stdout, re.MULTILINE)
    assert dict(zip(dac.group(2).split(), dac.group(1).split()))["preset_en"] == "l_preset_en"


def test_divider_without_a_source_of_its_own(tmp_path):
    result = loop_tcl(f"puts [loop::behav_divider {tmp_path / 'states.txt'} 20 {{}} 18e-12]", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "adsm" not in result.stdout and "logic_one" not in result.stdout
    assert re.search(r"^adiv \[q0 q1 q2 q3\] ring_clk", result.stdout, re.MULTILINE)


def test_step_run_needs_the_logic_step_size(tmp_path):
    result = loop_tcl("loop::step_config {} {} 18e-12 40e-12 20 8 60 100 {}", tmp_path)
    assert result.returncode != 0
    assert "16 LSB, not 8" in result.stderr
