import re
import shutil
import subprocess
from fractions import Fraction
from pathlib import Path

import pytest

from fracn import dsm

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / "fracn_dsm.sv", ROOT / "rtl" / "fracn_dsm_core.sv"]

# outputs are sampled 1 ns after each div_clk edge, and once in reset
TESTBENCH = r"""
`timescale 1ps/1ps
module dsm_tb;
    logic div_clk = 1'b0, rst_n = 1'b1, enable = 1'b1;
    logic [4:0] nint;
    logic [15:0] nfrac;
    logic [9:0] gain;
    logic [3:0] ratio;
    logic [7:0] dtc_code;
    integer value, cycles, off, on, k;

    fracn_dsm dut (.*);

    initial begin
        if (!$value$plusargs("nint=%d", value)) $fatal(1, "nint missing");
        nint = value;
        if (!$value$plusargs("nfrac=%d", value)) $fatal(1, "nfrac missing");
        nfrac = value;
        if (!$value$plusargs("gain=%d", value)) $fatal(1, "gain missing");
        gain = value;
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "cycles missing");
        if (!$value$plusargs("off=%d", off)) off = -1;
        if (!$value$plusargs("on=%d", on)) on = -1;

        // a reset asserted by an initialiser makes no negedge
        #100 rst_n = 1'b0;
        #900 $display("pair 0 %b %b", ratio, dtc_code);
        #1000 rst_n = 1'b1;
        for (k = 1; k <= cycles; k = k + 1) begin
            enable = !(k >= off && k < on);
            #1000 div_clk = 1'b1;
            #1000 $display("pair %0d %b %b", k, ratio, dtc_code);
            #1000 div_clk = 1'b0;
            #1000;
        end
        $finish;
    end
endmodule
"""

CHANNELS = [16.0, 16.0625, 20.00390625, 20.5, 23.99609375, 24.0]
GAINS = [1, 517, 800, 956]


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    folder = tmp_path_factory.mktemp("dsm")
    source = folder / "dsm_tb.sv"
    source.write_text(TESTBENCH)
    image = folder / "dsm_tb.vvp"
    result = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), "-s", "dsm_tb", *map(str, RTL), str(source)],
        capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return image


def simulate(image, nint, nfrac, gain, cycles, off=None, on=None):
    settings = {"nint": nint, "nfrac": nfrac, "gain": gain, "cycles": cycles}
    if off is not None:
        settings.update(off=off, on=on)
    return run_bench(image, settings)


def run_bench(image, settings):
    args = ["vvp", "-n", str(image)] + [f"+{key}={value}" for key, value in settings.items()]
    cycles = settings.get("cycles", 0)
    result = subprocess.run(args, capture_output=True, text=True, timeout=60)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise RuntimeError(f"vvp failed: {result.stdout}{result.stderr}")
    pairs = []
    for line in result.stdout.splitlines():
        found = re.fullmatch(r"pair (\d+) ([01xz]{4}) ([01xz]{8})", line.strip())
        if not found:
            continue
        index, ratio, code = found.groups()
        assert int(index) == len(pairs), "pairs out of order"
        if set(ratio + code) - {"0", "1"}:
            raise AssertionError(f"unknown output in pair {index}: {ratio} {code}")
        pairs.append((16 + int(ratio, 2), int(code, 2)))
    if len(pairs) != cycles + 1:
        raise RuntimeError(f"expected {cycles + 1} pairs, got {len(pairs)}")
    return pairs


def run_channel(image, n, gain, periods=2):
    nint, nfrac = dsm.channel(n)
    cycles = max(periods * dsm.fractional_period(nfrac), 40) + 1
    return nint, nfrac, simulate(image, nint, nfrac, gain, cycles)


@pytest.mark.parametrize("n", CHANNELS)
@pytest.mark.parametrize("gain", GAINS)
def test_rtl_matches_model(bench, n, gain):
    nint, nfrac, pairs = run_channel(bench, n, gain)
    assert pairs == dsm.sequence(nint, nfrac, gain, len(pairs) - 1)


@pytest.mark.parametrize("n", CHANNELS)
def test_mean_ratio_is_exact(bench, n):
    nint, nfrac, pairs = run_channel(bench, n, 800)
    period = dsm.fractional_period(nfrac)
    for start in (1, 7):
        window = pairs[start:start + period]
        assert sum(ratio for ratio, _ in window) == period * Fraction(n)
    assert {ratio for ratio, _ in pairs} <= {nint, nint + 1}


@pytest.mark.parametrize("n", CHANNELS)
@pytest.mark.parametrize("gain", [517, 956])
def test_dtc_cancels_quantization(bench, n, gain):
    nint, nfrac, pairs = run_channel(bench, n, gain)
    lsb = dsm.lsb_periods(gain)
    offset = Fraction(-dsm.RATIO_LATENCY * nfrac, 1 << 16)
    errors = [(residual - offset) / lsb for residual in dsm.phase_residual(pairs, nint, nfrac, gain)]
    # the first edge after reset has no residue before it
    assert errors[0] * lsb == Fraction(nfrac, 1 << 16)
    errors = errors[1:]
    assert max(abs(error) for error in errors) < 1
    # the sub-LSB shaper leaves no mean error
    period = dsm.fractional_period(nfrac)
    window = errors[1:1 + period]
    assert abs(sum(window) / len(window)) <= Fraction(1, len(window))


def test_uncompensated_error_is_a_period(bench):
    # without the DTC the feedback phase wanders by nearly a whole period
    nint, nfrac, pairs = run_channel(bench, 20.00390625, 800)
    target = Fraction(nint) + Fraction(nfrac, 1 << 16)
    count, excess = 0, []
    for m, ratio in enumerate(dsm.cycle_ratios(pairs), start=1):
        count += ratio
        excess.append(count - m * target)
    assert max(excess) - min(excess) == Fraction(255, 256)


def test_code_rests_at_bias_without_fraction(bench):
    pairs = simulate(bench, 20, 0, 1023, 50)
    assert pairs == [(20, 16)] * 51


def test_code_saturates(bench):
    nint, nfrac = dsm.channel(23.99609375)
    pairs = simulate(bench, nint, nfrac, 1023, 300)
    assert pairs == dsm.sequence(nint, nfrac, 1023, 300)
    assert max(code for _, code in pairs) == 255
    assert max(code for _, code in dsm.sequence(nint, nfrac, dsm.GAIN_SAFE, 300)) <= 255


def test_enable_low_gives_integer_mode(bench):
    nint, nfrac = dsm.channel(20.5)
    pairs = simulate(bench, nint, nfrac, 800, 30, off=10, on=20)
    enable = [not 10 <= k < 20 for k in range(1, 31)]
    assert pairs == dsm.sequence(nint, nfrac, 800, 30, enable=enable)
    assert pairs[10:20] == [(20, 16)] * 10
    assert pairs[20] == pairs[1]


@pytest.mark.parametrize("nint, expected", [(30, 25), (25, 25), (5, 16), (0, 16)])
def test_out_of_range_ratio_is_clamped(bench, nint, expected):
    pairs = simulate(bench, nint, 32768, 800, 20)
    assert pairs == dsm.sequence(nint, 32768, 800, 20)
    assert pairs[1][0] == expected
    assert all(16 <= ratio <= 25 for ratio, _ in pairs)


def test_missing_setting_fails(bench):
    with pytest.raises(RuntimeError, match="gain missing"):
        run_bench(bench, {"nint": 20, "nfrac": 0, "cycles": 5})


@pytest.mark.parametrize("call", [
    lambda: dsm.sequence(32, 0, 800, 10),
    lambda: dsm.sequence(20, 1 << 16, 800, 10),
    lambda: dsm.sequence(20, 0, 1024, 10),
    lambda: dsm.sequence(20, 0, 800, -1),
    lambda: dsm.sequence(20, 0.5, 800, 10),
    lambda: dsm.sequence(20, 0, 800, 3, enable=[True]),
    lambda: dsm.channel(20.1),
    lambda: dsm.channel(25.5),
    lambda: dsm.channel(15.0),
    lambda: dsm.lsb_periods(0),
])
def test_model_rejects_bad_settings(call):
    with pytest.raises(dsm.DsmError):
        call()
