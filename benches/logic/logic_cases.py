"""Cases of the logic bench; each case checks its own result."""

import os
import time

import cocotb

from harness import (BAND, BWCAL_EN, CTRL, DTC_GAIN, ENABLE, ICP, LMS_EN, LMS_MU, MANUAL, SKEW,
                     START, Harness, channel, load_case)

TYPICAL = "params_typical.json"
FULL = ENABLE | START | LMS_EN | BWCAL_EN


def report(dut, name, h, started):
    dut._log.info("%s: %d cycles, %.1f s of CPU", name, h.cycles, time.process_time() - started)


async def cold_start(h, n, flags=FULL, limit=12000):
    await h.write_channel(n)
    await h.write(CTRL, flags)
    ok = await h.run_until(lambda h: h.state() == "locked" or h.state() == "fail", limit)
    return ok and h.state() == "locked"


@cocotb.test()
async def cold_start_typical_20_0039(dut):
    started = time.process_time()
    h = Harness(dut, load_case(TYPICAL), seed=1)
    await h.reset()
    assert await cold_start(h, 20.00390625), f"no lock, state {h.state()}"
    status = await h.status()
    report(dut, "cold start", h, started)
    dut._log.info("trace %s", h.trace)
    for address, name in ((BAND, "band"), (ICP, "icp"), (DTC_GAIN, "gain"), (SKEW, "skew")):
        dut._log.info("%s = %d", name, await h.read(address))
    dut._log.info("vc %.4f errors %s", h.plant.vc, [round(e / 1e-12, 2) for e in h.recent_errors(20)])
    assert status["lock"] and not status["search_fail"] and not status["cal_fail"], status
