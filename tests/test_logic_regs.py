import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"

# each "w ADDR DATA" or "r ADDR" line of the script is one APB transfer; "c N" runs N cycles
TESTBENCH = r"""
`timescale 1ps/1ps
module regs_tb;
    logic clk_ref = 1'b0, rst_n = 1'b1;
    logic psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0] paddr = '0;
    logic [15:0] pwdata = '0;
    logic div_clk = 1'b0, early = 1'b0;
    logic [15:0] prdata;
    logic pready, lock, preset_en, cp_en, ring_en, gear;
    logic [3:0] band, icp, ratio;
    logic [2:0] trim;
    logic [4:0] skew;
    logic [7:0] dtc_code;
    integer file, code, address, data, cycles;
    byte kind;

    fracn_logic dut (.*);

    always #2000 clk_ref = !clk_ref;

    task automatic transfer(input logic write, input integer where, input integer value);
        @(posedge clk_ref) #100;
        psel = 1'b1; pwrite = write; paddr = 8'(where); pwdata = 16'(value); penable = 1'b0;
        @(posedge clk_ref) #100;
        penable = 1'b1;
        @(posedge clk_ref);
        if (!write) $display("read %0d %0d", where, prdata);
        #100 psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    endtask

    initial begin
        string script;
        if (!$value$plusargs("script=%s", script)) $fatal(1, "script missing");
        file = $fopen(script, "r");
        if (file == 0) $fatal(1, "cannot open %s", script);
        #1000 rst_n = 1'b0;
        repeat (4) @(posedge clk_ref);
        #100 rst_n = 1'b1;
        while (!$feof(file)) begin
            code = $fscanf(file, " %c", kind);
            if (code != 1) break;
            if (kind == "w") begin
                code = $fscanf(file, " %d %d", address, data);
                transfer(1'b1, address, data);
            end else if (kind == "r") begin
                code = $fscanf(file, " %d", address);
                transfer(1'b0, address, 0);
            end else if (kind == "c") begin
                code = $fscanf(file, " %d", cycles);
                repeat (cycles) @(posedge clk_ref);
            end else begin
                $fatal(1, "bad script line starting %c", kind);
            end
        end
        $display("done");
        $finish;
    end
endmodule
"""

CTRL, NINT, NFRAC, STATUS, BAND, ICP, DTC_GAIN, LMS_MU, TRIM_DEFAULT, SKEW = range(10)
WERR = 1 << 5
BUSY = 1 << 4


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    folder = tmp_path_factory.mktemp("regs")
    source = folder / "regs_tb.sv"
    source.write_text(TESTBENCH)
    built = folder / "regs_tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", f"-I{RTL}", "-o", str(built), "-s", "regs_tb",
                             *map(str, sorted(RTL.glob("*.sv"))), str(source)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return built


def run(image, tmp_path, lines):
    script = tmp_path / "script.txt"
    script.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["vvp", "-n", str(image), f"+script={script}"], capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0 and "done" in result.stdout, result.stdout + result.stderr
    reads = re.findall(r"^read (\d+) (\S+)$", result.stdout, re.M)
    for address, value in reads:
        assert value.isdigit(), f"read of {address} gave {value}"
    return [int(value) for _, value in reads]


def reset_codes():
    table = (RTL / "fracn_trim_table.svh").read_text()
    codes = [int(c) for c in re.findall(r"3'd(\d)", table)][::-1]
    assert len(codes) == 16
    return codes


def test_reset_values(image, tmp_path):
    values = run(image, tmp_path, [f"r {a}" for a in range(10)] + [f"r {16 + b}" for b in range(16)])
    assert values[:10] == [0, 20, 0, 0, 8, 7, 299, 8, 4, 0]
    assert values[10:] == reset_codes()


def test_writes_read_back_while_idle(image, tmp_path):
    values = run(image, tmp_path, [
        f"w {NINT} 23", f"w {NFRAC} 65280", f"w {BAND} 3", f"w {ICP} 12", f"w {DTC_GAIN} 517",
        f"w {LMS_MU} 5", f"w {TRIM_DEFAULT} 6", f"w {SKEW} 27", "w 21 2", "w 16 7",
        f"r {NINT}", f"r {NFRAC}", f"r {BAND}", f"r {ICP}", f"r {DTC_GAIN}", f"r {LMS_MU}",
        f"r {TRIM_DEFAULT}", f"r {SKEW}", "r 21", "r 16", "r 17", f"r {STATUS}"])
    assert values == [23, 65280, 3, 12, 517, 5, 6, 27, 2, 7, reset_codes()[1], 0]


@pytest.mark.parametrize("address, value", [
    (0x0A, 1), (0x0F, 0), (0x20, 3), (0xFF, 1),
    (NINT, 15), (NINT, 25), (NINT, 31), (NINT, 0x114),
    (BAND, 16), (ICP, 16), (DTC_GAIN, 31), (DTC_GAIN, 957), (LMS_MU, 16),
    (TRIM_DEFAULT, 8), (SKEW, 32), (0x10, 8), (CTRL, 1 << 6),
])
def test_bad_write_is_refused(image, tmp_path, address, value):
    readable = [CTRL, NINT, NFRAC, BAND, ICP, DTC_GAIN, LMS_MU, TRIM_DEFAULT, SKEW, 0x10]
    before = [f"r {a}" for a in readable]
    values = run(image, tmp_path, before + [f"w {address} {value}"] + before + [f"r {STATUS}"]
                 + [f"w {STATUS} {WERR}", f"r {STATUS}"])
    count = len(readable)
    assert values[:count] == values[count:2 * count], "a refused write changed a register"
    assert values[2 * count] & WERR, "werr not set"
    assert not values[2 * count + 1] & WERR, "werr not cleared by writing 1"


def test_reserved_address_reads_zero(image, tmp_path):
    assert run(image, tmp_path, ["r 10", "r 15", "r 32", "r 255"]) == [0, 0, 0, 0]


def test_start_needs_enable_and_a_valid_channel(image, tmp_path):
    values = run(image, tmp_path, [
        f"w {CTRL} 2", f"r {STATUS}", f"w {STATUS} {WERR}",
        f"w {NINT} 24", f"w {NFRAC} 1", f"w {CTRL} 3", f"r {STATUS}", f"r {CTRL}"])
    assert values[0] & WERR and not values[0] & BUSY
    assert values[1] & WERR and not values[1] & BUSY, "start accepted at N above 24"
    assert values[2] == 0, "a refused CTRL write changed CTRL"


def test_writes_while_busy_are_refused(image, tmp_path):
    # the divider clock never runs here, so the sequencer stays in its preset step
    values = run(image, tmp_path, [
        f"w {CTRL} 3", "c 4", f"r {STATUS}",
        f"w {BAND} 2", f"w {NINT} 22", f"w {DTC_GAIN} 400", f"w {CTRL} 3", f"w {LMS_MU} 3", "w 16 1",
        f"r {STATUS}", f"r {BAND}", f"r {NINT}", f"r {DTC_GAIN}", f"r {LMS_MU}", "r 16",
        f"w {CTRL} 0", "c 2", f"r {STATUS}", f"w {BAND} 2", f"r {BAND}"])
    busy, refused, band, nint, gain, mu, trim, idle, band_idle = values
    assert busy & BUSY and (busy >> 8) & 15 == 1, f"status {busy:#x}"
    assert refused & WERR and refused & BUSY
    assert (band, nint, gain, mu) == (8, 20, 299, 8) and trim == reset_codes()[0]
    assert not idle & BUSY and (idle >> 8) & 15 == 0, "enable low did not return to idle"
    assert band_idle == 2


def test_missing_script_fails(image, tmp_path):
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60)
    assert "script missing" in result.stdout + result.stderr
    assert "done" not in result.stdout
