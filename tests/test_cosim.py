import re
import resource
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
    for image in re.findall(r'sim_args=\["([^"]+)"', Path(deck).read_text()):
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


def ring_frequency(deck):
    text = deck.read_text()
    control = float(re.search(r"\.param vctl=(\S+)", text).group(1))
    cntl = [float(x) for x in re.search(r"cntl_array=\[([^\]]+)\]", text).group(1).split()]
    freq = [float(x) for x in re.search(r"freq_array=\[([^\]]+)\]", text).group(1).split()]
    return float(np.interp(control, cntl, freq))


def demo(name, top, n, folder):
    nint, nfrac = build(top, n, folder)
    deck = COSIM / name
    ngspice(deck, folder)
    return nint, nfrac


@pytest.mark.parametrize("n", [20.00390625, 20.5])
def test_behav_div_periods_and_codes(tmp_path, n):
    nint, nfrac = demo("div_demo.sp", "behav_div", n, tmp_path)
    rows = events(tmp_path / "div_events.txt", 9)
    frequency = ring_frequency(COSIM / "div_demo.sp")
    edges = rising(rows, 0)
    assert edges.size >= 41

    pairs = dsm.sequence(nint, nfrac, GAIN, edges.size)
    ratios = np.array(dsm.cycle_ratios(pairs))

    # ring edges lead by half a period
    expected = 15e-12 + (np.cumsum(ratios[:edges.size]) - 0.5) / frequency
    assert np.max(np.abs(edges - expected)) < 5e-15
    assert np.max(np.abs(np.diff(edges) - ratios[1:edges.size] / frequency)) < 5e-15
    assert len(set(ratios[1:edges.size])) == (2 if nfrac else 1)

    codes = [value_at(rows, edge + 1e-10, range(1, 9)) for edge in edges]
    assert codes == [code for _, code in pairs[1:edges.size + 1]]
    assert value_at(rows, edges[0] - 1e-10, range(1, 9)) == pairs[0][1]

    # dac_bridge ramp centre lies half a rise time after the event
    data = np.loadtxt(tmp_path / "div_analog.txt")
    analog = crossings(data[:, 0], data[:, 1], VDD / 2)
    assert analog.size == edges.size
    assert np.max(np.abs(analog - edges - 10e-12)) < 1e-15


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
    with pytest.raises(CosimError, match="behav_div.vvp is not in"):
        ngspice(COSIM / "div_demo.sp", tmp_path)


def test_bad_setting_fails_build(tmp_path):
    with pytest.raises(CosimError, match="does not fit"):
        subprocess_build(tmp_path, "gain=1024")
    with pytest.raises(CosimError, match="top must be"):
        subprocess_build(tmp_path, "top=fracn_dsm")


def subprocess_build(folder, setting):
    arguments = {"top": "behav_div", "nint": "20", "nfrac": "0", "gain": "800",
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


COST_DECK = """* analog time points and CPU of d_osc and behav_div
vctl vc 0 0.43
rf vc x 1k
cf x 0 1p
{ring}
.control
set num_threads=1
tran 1n 1u
let points = length(time)
print points
.endc
.end
"""

RING = """aring vc ring ring_clock
.model ring_clock d_osc(cntl_array=[0.3 0.4 0.5] freq_array=[4.2e9 5.0e9 5.6e9]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
"""

DIVIDER = """adiv [ring] [div d0 d1 d2 d3 d4 d5 d6 d7] divider
.model divider d_cosim simulation="ivlng" sim_args=["behav_div.vvp"] delay=15e-12
abridge [div d0 d1 d2 d3 d4 d5 d6 d7] [div_a d0_a d1_a d2_a d3_a d4_a d5_a d6_a d7_a] to_vdd
.model to_vdd dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise=20e-12 t_fall=20e-12)
"""


def cost(folder, ring):
    deck = folder / "cost.sp"
    deck.write_text(COST_DECK.format(ring=ring))
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = ngspice(deck, folder)
    stop = resource.getrusage(resource.RUSAGE_CHILDREN)
    points = float(re.search(r"points\s*=\s*(\S+)", log).group(1))
    seconds = (stop.ru_utime + stop.ru_stime) - (start.ru_utime + start.ru_stime)
    return points, seconds


def test_cost_of_one_microsecond(tmp_path):
    build("behav_div", 20.5, tmp_path)
    bare, _ = cost(tmp_path, "")
    oscillator, _ = cost(tmp_path, RING)
    divider, seconds = cost(tmp_path, RING + DIVIDER)
    print(f"\nanalog points per us: bare {bare:.0f}, d_osc {oscillator:.0f}, "
          f"d_osc + behav_div {divider:.0f}; CPU {seconds:.2f} s per us")
    # ring edges are events only; divider edges and dac ramps add breakpoints
    assert oscillator == bare
    cycles = 1e-6 * 5.18e9 / 20.5
    assert bare < divider < bare + 20 * cycles
    assert seconds < 10
