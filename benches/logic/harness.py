"""Closes fracn_logic around the phase-domain plant, one plant event at a time."""

import heapq
from collections import deque
from pathlib import Path

from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from measure import edge_errors
from model import params as model_params
from model.plant import Plant

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
PS = 1e-12
HISTORY = 16384

CTRL, NINT, NFRAC, STATUS, BAND, ICP, DTC_GAIN, LMS_MU, TRIM_DEFAULT, SKEW = range(10)
TRIM = 0x10

ENABLE, START, FALLBACK, LMS_EN, BWCAL_EN, MANUAL = (1 << i for i in range(6))

STATES = ["idle", "preset", "search", "close", "flock", "null", "lms", "bwcal", "locked",
          "channel", "fail"]


class HarnessError(RuntimeError):
    pass


def channel(n):
    scaled = round(n * 65536)
    if abs(scaled - n * 65536) > 1e-6:
        raise HarnessError(f"N = {n} is not a multiple of 2^-16")
    return scaled >> 16, scaled & 0xFFFF


def status_fields(word):
    return {
        "lock": word & 1,
        "lol": word >> 1 & 1,
        "search_fail": word >> 2 & 1,
        "cal_fail": word >> 3 & 1,
        "busy": word >> 4 & 1,
        "werr": word >> 5 & 1,
        "state": STATES[word >> 8 & 15] if (word >> 8 & 15) < len(STATES) else word >> 8 & 15,
    }


def read_bits(handle, name):
    value = handle.value
    try:
        return int(value)
    except ValueError:
        raise HarnessError(f"{name} is unknown: {value}") from None


class Harness:
    """One plant, one reset of the logic; times in the plant start at the harness's origin."""

    def __init__(self, dut, record, seed=1, **plant_options):
        self.dut = dut
        self.p = model_params.coerce(record)
        self.period = 1.0 / self.p.fref_hz
        self.plant = Plant(self.p, seed=seed, div_fall=True, **plant_options)
        self.origin_ps = None
        self.local = []
        self.order = 0
        self.apb = []
        self.apb_phase = None
        self.apb_result = None
        self.cycles = 0
        self.div_edges = 0
        self.refd_times = deque(maxlen=HISTORY)
        self.div_times = deque(maxlen=HISTORY)
        self.early_levels = deque(maxlen=HISTORY)
        self.watchers = []
        self.controls = None
        self.trace = []
        self.last_state = None
        # handles read every cycle, looked up once
        self.control_handles = [(getattr(dut, name), name) for name in
                                ("band", "trim", "icp", "skew", "preset_en", "cp_en", "ring_en", "gear")]
        self.ratio_handle = dut.ratio
        self.code_handle = dut.dtc_code
        self.state_handle = dut.seq.current

    # time

    def now_ps(self):
        return get_sim_time("ps") - self.origin_ps

    async def wait_until(self, t):
        target = round(t / PS)
        delay = target - self.now_ps()
        if delay > 0:
            await Timer(delay, "ps")

    def schedule(self, t, kind, value=None):
        self.order += 1
        heapq.heappush(self.local, (t, self.order, kind, value))

    # reset, released on a falling clk_ref so that it is synchronous to the rising edges

    async def reset(self, cycles=4):
        dut = self.dut
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        dut.clk_ref.value = 0
        dut.div_clk.value = 0
        dut.early.value = 0
        await Timer(100, "ps")
        dut.rst_n.value = 0
        await Timer(100, "ps")
        self.origin_ps = get_sim_time("ps")
        self.apply_controls()
        await self.run(cycles)
        dut.rst_n.value = 1

    # plant controls from the logic's outputs

    def apply_controls(self):
        values = tuple(read_bits(handle, name) for handle, name in self.control_handles)
        if values == self.controls:
            return
        self.controls = values
        plant = self.plant
        plant.band, plant.trim, plant.icp, plant.skew = values[:4]
        plant.preset_en = bool(values[4])
        plant.cp_en = bool(values[5])
        plant.ring_en = bool(values[6])
        # the gear resistor beside R1
        plant.r_scale = self.p.lpf.gear_r_scale if values[7] else 1.0

    # APB, driven on the rising edges of clk_ref

    def apb_edge(self):
        dut = self.dut
        if self.apb_phase == "access":
            if self.apb_result is None:
                self.apb_result = read_bits(dut.prdata, "prdata") if not self.apb[0][0] else 0
            done = self.apb.pop(0)
            done[3].append(self.apb_result)
            self.apb_result = None
            self.apb_phase = None
            dut.psel.value = 0
            dut.penable.value = 0
            dut.pwrite.value = 0
        if self.apb_phase is None and self.apb:
            write, address, data, _ = self.apb[0]
            dut.psel.value = 1
            dut.penable.value = 0
            dut.pwrite.value = int(write)
            dut.paddr.value = address
            dut.pwdata.value = data
            self.apb_phase = "setup"
        elif self.apb_phase == "setup":
            dut.penable.value = 1
            self.apb_phase = "access"

    async def transfer(self, write, address, data=0, limit=16):
        result = []
        self.apb.append((write, address, data, result))
        for _ in range(limit):
            await self.run(1)
            if result:
                return result[0]
        raise HarnessError(f"APB transfer to 0x{address:02x} did not finish")

    async def write(self, address, data):
        await self.transfer(True, address, data)

    async def read(self, address):
        return await self.transfer(False, address)

    async def status(self):
        return status_fields(await self.read(STATUS))

    async def write_channel(self, n):
        nint, nfrac = channel(n)
        await self.write(NINT, nint)
        await self.write(NFRAC, nfrac)

    # event loop

    async def run(self, cycles):
        """Run the loop for a number of reference periods."""
        await self.run_to(max(self.plant.time, self.now_ps() * PS) + cycles * self.period)

    async def run_to(self, stop):
        dut = self.dut
        plant = self.plant
        while True:
            event = plant.next_event(limit=max(stop - plant.time, 0.0))
            horizon = stop if event is None else event.time
            while self.local and self.local[0][0] <= horizon:
                t, _, kind, value = heapq.heappop(self.local)
                await self.wait_until(t)
                self.local_event(kind, value)
            if event is None:
                await self.wait_until(stop)
                return
            if event.kind == "ref_d":
                self.refd_times.append(event.time)
                continue
            await self.wait_until(event.time)
            if event.kind == "clk_ref":
                self.cycles += 1
                dut.clk_ref.value = 1
                self.apb_edge()
                self.schedule(event.time + self.period / 2, "clk_fall")
            elif event.kind == "div_clk":
                dut.div_clk.value = 1
                dut.early.value = int(event.early)
                self.div_times.append(event.time)
                self.early_levels.append(int(event.early))
            elif event.kind == "div_fall":
                # ratio and code settled long before; a ratio counts from the next edge on
                # and a code delays the next reference edge, neither of which came yet in lock
                plant.set_ratio(16 + read_bits(self.ratio_handle, "ratio"))
                plant.set_dtc(read_bits(self.code_handle, "dtc_code"))
                dut.div_clk.value = 0

    def local_event(self, kind, value):
        if kind == "clk_fall":
            self.dut.clk_ref.value = 0
            self.apply_controls()
            state = read_bits(self.state_handle, "state")
            if state != self.last_state:
                self.last_state = state
                self.trace.append((self.cycles, STATES[state] if state < len(STATES) else state))
            for watcher in self.watchers:
                watcher(self)

    # checks

    def recent_errors(self, count):
        """div_clk edge less the nearest delayed reference edge, for the last count edges (s)."""
        return edge_errors(list(self.refd_times), list(self.div_times)[-count:])

    async def run_until(self, condition, limit, step=16):
        """Run until condition(self) holds at a check every step cycles; False at the limit."""
        start = self.cycles
        while self.cycles - start < limit:
            await self.run(step)
            if condition(self):
                return True
        return False

    def state(self):
        return STATES[read_bits(self.state_handle, "state")]

    def lock(self):
        return read_bits(self.dut.lock, "lock")


def load_case(name):
    """Parameter record of a case file, as a dict the cases may change."""
    import json
    path = CASES / name
    if not path.exists():
        raise HarnessError(f"{path} is missing")
    return json.loads(path.read_text())
