"""Cases of the logic bench; each case checks its own result."""

import time

import cocotb
import numpy as np

import measure

from harness import (BAND, BWCAL_EN, CTRL, DTC_GAIN, ENABLE, FALLBACK, ICP, LMS_EN, LMS_MU, MANUAL,
                     NFRAC, NINT, SKEW, START, TRIM, TRIM_DEFAULT, Harness, channel, load_case)
from harness import read_bits
from model import loop as model_loop
from model import params as model_params
from model.regulator import Regulator

TYPICAL = "params_typical.json"
SLOW = "params_logic_slow.json"
FAST = "params_logic_fast.json"
FULL = ENABLE | START | LMS_EN | BWCAL_EN
GAIN_MAX = 956
LMS_GEAR_START = 5
LMS_TOLERANCE = 0.02


# helpers

def ideal_gain(p, n):
    return measure.ideal_gain(p.dtc.delay_s, n, p.fref_hz)


def bandwidth(p, n, band, icp):
    _, _, kv = model_loop.lock_point(p, n, band)
    fc, _ = model_loop.crossover(p, n, model_loop.pump_current(p, icp), kv, Regulator(p.vreg))
    return fc


def early_duty(h, count=512):
    levels = list(h.early_levels)[-count:]
    return sum(levels) / len(levels)


def residual_offset(h, count=256):
    """Sense sampling point less the mean divider edge, after the skew trim (s)."""
    skew = measure.skew_code(int(h.dut.skew.value))
    error = np.mean(h.recent_errors(count))
    return h.p.sense.offset_s + skew * h.p.sense.skew_step_s - error


def finish(dut, h, name, started):
    dut._log.info("%s: %d reference cycles, %.1f s of CPU; steps %s", name, h.cycles,
                  time.process_time() - started, h.trace)


async def locked(h, limit):
    done = await h.run_until(lambda h: h.state() in ("locked", "fail"), limit)
    return done and h.state() == "locked"


async def cold_start(h, n, flags=FULL, limit=12000):
    await h.write_channel(n)
    await h.write(CTRL, flags)
    return await locked(h, limit)


async def manual_start(h, n, gain, icp=6, skew=0, flags=ENABLE | START | MANUAL, limit=4000):
    band = model_loop.band_search(h.p, n)
    await h.write(BAND, band)
    await h.write(ICP, icp)
    await h.write(DTC_GAIN, gain)
    await h.write(SKEW, skew & 31)
    await h.write_channel(n)
    await h.write(CTRL, flags)
    return await locked(h, limit)


async def hop(h, n, flags, limit=8000):
    await h.write_channel(n)
    mark = len(h.trace)
    await h.write(CTRL, flags)
    ok = await locked(h, limit)
    searched = any(step == "search" for _, step in h.trace[mark:])
    return ok, searched


async def start_figures(h, n, flags=FULL):
    """Cold start to lock, 256 cycles locked, then the registers the checks read."""
    assert await cold_start(h, n, flags), f"no lock at N = {n}, state {h.state()}"
    await h.run(256)
    return {"status": await h.status(), "gain": await h.read(DTC_GAIN), "band": await h.read(BAND),
            "icp": await h.read(ICP)}


def check_figures(dut, h, n, figures, gain_tolerance=0.03, check_bandwidth=True, flags=FULL):
    status, gain, band, icp = (figures[key] for key in ("status", "gain", "band", "icp"))
    dut._log.info("band %d icp %d gain %d (ideal %.1f) vc %.3f early duty %.2f", band, icp, gain,
                  ideal_gain(h.p, n), h.plant.vc, early_duty(h))
    assert status["lock"] and not status["lol"], status
    assert not status["search_fail"] and not status["cal_fail"], status
    low, high = h.p.window_v
    assert low < h.plant.vc < high, f"vc {h.plant.vc:.3f} V outside the window"
    assert abs(band - model_loop.band_search(h.p, n)) <= 1, f"band {band}"
    if n % 1 and flags & LMS_EN:
        assert abs(gain / ideal_gain(h.p, n) - 1) <= gain_tolerance, f"gain {gain}"
    if check_bandwidth:
        fc = bandwidth(h.p, n, band, icp)
        dut._log.info("bandwidth %.2f MHz at icp %d", fc / 1e6, icp)
        assert abs(fc / 4e6 - 1) <= 0.15, f"bandwidth {fc / 1e6:.2f} MHz at icp {icp}"
    assert abs(residual_offset(h)) <= 1.5 * h.p.sense.skew_step_s, \
        f"offset {residual_offset(h) * 1e12:.2f} ps left after the null"


async def check_cold(dut, name, record, n, check_bandwidth=True, flags=FULL):
    started = time.process_time()
    h = Harness(dut, record, seed=1)
    await h.reset()
    figures = await start_figures(h, n, flags)
    finish(dut, h, name, started)
    check_figures(dut, h, n, figures, check_bandwidth=check_bandwidth, flags=flags)
    return h


# cold start at every model channel, the corners spread over them

@cocotb.test()
async def cold_start_and_bwcal_typical_n16_0(dut):
    await check_cold(dut, "N = 16.0, typical", load_case(TYPICAL), 16.0)


@cocotb.test()
async def cold_start_and_bwcal_slow_n16_0625_reset_gain(dut):
    # the reset gain of 299 is 50 % high here (design review DR-12)
    await check_cold(dut, "N = 16.0625, slow", load_case(SLOW), 16.0625)


@cocotb.test()
async def cold_start_fast_n20_00390625(dut):
    await check_cold(dut, "N = 20.00390625, fast", load_case(FAST), 20.00390625)


@cocotb.test()
async def cold_start_slow_n23_99609375_reset_gain(dut):
    await check_cold(dut, "N = 23.99609375, slow", load_case(SLOW), 23.99609375)


@cocotb.test()
async def cold_start_and_bwcal_fast_n24_0(dut):
    await check_cold(dut, "N = 24.0, fast", load_case(FAST), 24.0)


@cocotb.test()
async def cold_start_divider_stops_above_range(dut):
    # FL-7: a stopped divider reads as a slow ring unless the search treats it as too fast
    await check_cold(dut, "divider stops above 5 GHz", load_case("params_logic_divider_stops.json"), 16.0,
                     check_bandwidth=False, flags=ENABLE | START)


# offset null (DR-1) and drift after it

@cocotb.test()
async def offset_plus_6ps_n16_0(dut):
    record = load_case(TYPICAL)
    record["sense"]["offset_s"] = 6e-12
    h = await check_cold(dut, "offset +6 ps", record, 16.0, check_bandwidth=False, flags=ENABLE | START)
    assert measure.skew_code(int(dut.skew.value)) < -5, "skew did not move against the offset"


@cocotb.test()
async def offset_minus_6ps_n20_00390625_then_2ps_drift(dut):
    record = load_case(TYPICAL)
    record["sense"]["offset_s"] = -6e-12
    h = await check_cold(dut, "offset -6 ps", record, 20.00390625, check_bandwidth=False,
                         flags=ENABLE | START | LMS_EN)
    assert measure.skew_code(int(dut.skew.value)) > 5, "skew did not move against the offset"
    before = measure.skew_code(int(dut.skew.value))
    h.plant.p.sense.offset_s += 2e-12
    await h.run(1024)
    after = measure.skew_code(int(dut.skew.value))
    dut._log.info("skew %d before the drift, %d after", before, after)
    assert h.lock(), "lock lost after the drift"
    assert after < before, "the background null did not follow the drift"
    assert abs(residual_offset(h)) <= 1.5 * h.p.sense.skew_step_s, \
        f"offset {residual_offset(h) * 1e12:.2f} ps left after the drift"
    gain = await h.read(DTC_GAIN)
    assert abs(gain / ideal_gain(h.p, 20.00390625) - 1) <= 0.03, f"gain {gain} after the drift"


# LMS from a gain error (DR-2), with an offset left after the null (R2-1)

async def lms_case(dut, name, n, error, offset=0.5e-12, mu=8, cycles=512, tolerance=0.02):
    started = time.process_time()
    record = load_case(TYPICAL)
    record["sense"]["offset_s"] = offset
    h = Harness(dut, record, seed=2)
    await h.reset()
    ideal = ideal_gain(h.p, n)
    await h.write(LMS_MU, mu)
    ok = await manual_start(h, n, round(ideal * (1 + error)), flags=ENABLE | START | MANUAL | LMS_EN,
                            limit=6000)
    assert ok, f"no lock, state {h.state()}"
    await h.run(cycles)
    gain = await h.read(DTC_GAIN)
    status = await h.status()
    finish(dut, h, name, started)
    dut._log.info("gain %d, ideal %.1f, started at %d", gain, ideal, round(ideal * (1 + error)))
    assert status["lock"] and not status["cal_fail"], status
    assert abs(gain / ideal - 1) <= tolerance, f"gain {gain} against {ideal:.1f}"


@cocotb.test()
async def lms_plus_5pct_n20_00390625(dut):
    await lms_case(dut, "LMS +5 %", 20.00390625, 0.05)


@cocotb.test()
async def lms_minus_5pct_n23_99609375_offset_2ps(dut):
    await lms_case(dut, "LMS -5 % with 2 ps offset", 23.99609375, -0.05, offset=2e-12)


@cocotb.test()
async def lms_plus_5pct_nfrac16_then_2ps_drift(dut):
    # one residue wrap, so one LMS window, in 4096 cycles; LMS_MU = 6 makes the coarse step
    # 8 LSBs, which crosses the 5 % error in two windows and halves from the third
    started = time.process_time()
    n = 20 + 16 / 65536
    h = Harness(dut, load_case(TYPICAL), seed=3)
    await h.reset()
    ideal = ideal_gain(h.p, n)
    await h.write(LMS_MU, 6)
    await h.write(DTC_GAIN, round(ideal * 1.05))
    assert await cold_start(h, n, ENABLE | START | LMS_EN), f"no lock, state {h.state()}"
    h.plant.p.sense.offset_s += 2e-12
    await h.run(5 * 4096)
    gain = await h.read(DTC_GAIN)
    status = await h.status()
    finish(dut, h, "LMS +5 % at NFRAC = 16, then 2 ps drift", started)
    dut._log.info("gain %d, ideal %.1f", gain, ideal)
    assert status["lock"] and not status["cal_fail"], status
    assert abs(gain / ideal - 1) <= 0.02, f"gain {gain} against {ideal:.1f}"
    assert abs(residual_offset(h)) <= 1.5 * h.p.sense.skew_step_s, \
        f"offset {residual_offset(h) * 1e12:.2f} ps left after the drift"


# LMS frozen at an integer channel (DR-3)

@cocotb.test()
async def integer_channel_then_fractional(dut):
    # 1600 cycles at LMS_MU = 14 move an unfrozen gain as far as 102 400 cycles at the default 8
    started = time.process_time()
    h = Harness(dut, load_case(TYPICAL), seed=3)
    await h.reset()
    await h.write(LMS_MU, 14)
    assert await cold_start(h, 20.0, ENABLE | START | LMS_EN), f"no lock, state {h.state()}"
    gain_before = await h.read(DTC_GAIN)
    await h.run(1600)
    gain_after = await h.read(DTC_GAIN)
    status = await h.status()
    assert gain_after == gain_before, f"gain moved from {gain_before} to {gain_after} at NFRAC = 0"
    assert not status["cal_fail"] and status["lock"], status
    await h.write(LMS_MU, 8)
    ok, searched = await hop(h, 20.00390625, ENABLE | START | LMS_EN)
    await h.run(256)
    gain = await h.read(DTC_GAIN)
    status = await h.status()
    finish(dut, h, "NFRAC = 0 then 20.00390625", started)
    assert ok and status["lock"] and not status["cal_fail"], status
    assert not searched, "a 0.02 % move started a band search"
    assert abs(gain / ideal_gain(h.p, 20.00390625) - 1) <= 0.03, f"gain {gain}"


# channel moves (DR-5, R2-3)

@cocotb.test()
async def hops_16_24_16_and_1pct(dut):
    started = time.process_time()
    h = Harness(dut, load_case(TYPICAL), seed=4)
    await h.reset()
    flags = ENABLE | START | LMS_EN
    assert await cold_start(h, 16.0, flags), "no lock at 16"
    gain16 = await h.read(DTC_GAIN)
    ok, searched = await hop(h, 24.0, flags)
    gain24 = await h.read(DTC_GAIN)
    band24 = await h.read(BAND)
    assert ok and searched, f"16 -> 24: lock {ok}, search {searched}"
    assert abs(gain24 - gain16 * 16 / 24) <= 1, f"gain {gain16} -> {gain24}, not scaled by 16/24"
    assert abs(band24 - model_loop.band_search(h.p, 24.0)) <= 1, f"band {band24} at 24"
    ok, searched = await hop(h, 16.0, flags)
    band16 = await h.read(BAND)
    gain16 = await h.read(DTC_GAIN)
    assert ok and searched, f"24 -> 16: lock {ok}, search {searched}"
    assert abs(gain16 - gain24 * 24 / 16) <= 1, f"gain {gain24} -> {gain16}, not scaled by 24/16"
    assert abs(band16 - model_loop.band_search(h.p, 16.0)) <= 1, f"band {band16} at 16"
    ok, searched = await hop(h, 16.16015625, flags)
    assert ok and not searched, f"1 % move: lock {ok}, search {searched}"
    assert await h.read(BAND) == band16, "band changed on a 1 % move"
    low, high = h.p.window_v
    assert low < h.plant.vc < high, f"vc {h.plant.vc:.3f} V outside the window"
    finish(dut, h, "hops", started)


@cocotb.test()
async def steps_of_2pct_16_to_24_then_relock(dut):
    started = time.process_time()
    h = Harness(dut, load_case(TYPICAL), seed=5)
    await h.reset()
    flags = ENABLE | START
    assert await cold_start(h, 16.0, flags), "no lock at 16"
    last_search = 16.0
    n = 16.0
    low, high = h.p.window_v
    while n < 24.0:
        n = min(round(n * 1.02 * 65536) / 65536, 24.0)
        ok, searched = await hop(h, n, flags)
        expected = abs(n - last_search) > 0.025 * last_search
        assert ok, f"no lock at N = {n}"
        assert searched == expected, f"N = {n}: search {searched}, expected {expected}"
        if searched:
            last_search = n
        assert low < h.plant.vc < high, f"vc {h.plant.vc:.3f} V outside the window at N = {n}"
    h.plant.state[:] = [low] * 3
    lost = await h.run_until(lambda h: not h.lock(), 1024)
    mark = h.cycles
    relocked = await locked(h, 4000)
    status = await h.status()
    finish(dut, h, "2 % steps", started)
    dut._log.info("relock to the lock flag in %d cycles", h.cycles - mark)
    assert lost and relocked and status["lol"], f"lost {lost}, relocked {relocked}, {status}"
    assert low < h.plant.vc < high, f"vc {h.plant.vc:.3f} V outside the window after the relock"


# two cold starts at different channels (RV-1); the first is the model channel N = 20.5 at typical

@cocotb.test()
async def cold_start_typical_n20_5_then_idle_and_n16_0625(dut):
    first, second = 20.5, 16.0625
    h = await check_cold(dut, "N = 20.5, typical", load_case(TYPICAL), first)
    started = time.process_time()
    await h.write(CTRL, 0)
    await h.run(16)
    held = await h.read(DTC_GAIN)
    scaled = round(held * first / second)
    ideal = ideal_gain(h.p, second)

    # step, LMS gear and gain in use at every reference cycle of the second start
    samples = []
    h.watchers.append(lambda h: samples.append((h.state(), read_bits(h.dut.lms.gear, "LMS gear"),
                                                read_bits(h.dut.gain, "gain"))))
    figures = await start_figures(h, second)
    finish(dut, h, "second cold start", started)

    def first_in(step):
        found = [sample for sample in samples if sample[0] == step]
        assert found, f"no {step} step in the second start"
        return found[0]

    _, _, loaded = first_in("close")
    _, lms_gear, _ = first_in("lms")
    _, _, bwcal_gain = first_in("bwcal")
    lms_cycles = sum(step == "lms" for step, _, _ in samples)
    dut._log.info("gain %d held at N = %s, %d in close (scaled %d), LMS from gear %d for %d cycles, "
                  "%d in bandwidth calibration, ideal %.1f", held, first, loaded, scaled, lms_gear,
                  lms_cycles, bwcal_gain, ideal)
    assert loaded == scaled, f"gain {loaded} in close, not {scaled} ({held} scaled by {first}/{second})"
    assert lms_gear == LMS_GEAR_START, f"LMS started at gear {lms_gear}"
    assert lms_cycles >= 128, f"LMS step of {lms_cycles} cycles"
    assert abs(bwcal_gain / ideal - 1) <= LMS_TOLERANCE, f"bandwidth calibration on gain {bwcal_gain}"
    check_figures(dut, h, second, figures, gain_tolerance=LMS_TOLERANCE)


# bandwidth calibration that cannot count (DR-6)

@cocotb.test()
async def bwcal_timeouts_unnulled_offset(dut):
    started = time.process_time()
    record = load_case(TYPICAL)
    record["sense"]["offset_s"] = 30e-12
    h = Harness(dut, record, seed=6)
    fails = []
    h.watchers.append(lambda h: fails.append(int(h.dut.seq.step_fails.value)))
    await h.reset()
    ok = await manual_start(h, 16.0, round(ideal_gain(h.p, 16.0)), icp=6,
                            flags=ENABLE | START | MANUAL | BWCAL_EN)
    status = await h.status()
    finish(dut, h, "bandwidth steps toward a 30 ps offset", started)
    assert ok, f"the sequencer hung in {h.state()}"
    assert max(fails) > 0, "no count timed out"
    assert status["cal_fail"] and status["lock"], status
    assert await h.read(ICP) == 6, "icp moved on counts that timed out"


# failures the logic must flag

@cocotb.test()
async def short_dtc_sets_cal_fail_and_stays_locked(dut):
    started = time.process_time()
    h = Harness(dut, load_case("params_logic_short_dtc.json"), seed=7)
    await h.reset()
    n = 16.0625
    await h.write(LMS_MU, 10)
    ok = await manual_start(h, n, 900, flags=ENABLE | START | MANUAL | LMS_EN, limit=6000)
    assert ok, f"no lock, state {h.state()}"
    flagged = await h.run_until(lambda h: int(h.dut.seq.cal_fail.value) == 1, 8192)
    status = await h.status()
    gain = await h.read(DTC_GAIN)
    finish(dut, h, "short DTC", started)
    dut._log.info("gain %d, ideal %.0f", gain, ideal_gain(h.p, n))
    assert flagged and status["cal_fail"], status
    assert gain == GAIN_MAX, f"gain {gain} not at its limit"
    await h.run(512)
    assert h.lock() and h.state() == "locked", "lock lost after cal_fail"


@cocotb.test()
async def channel_beyond_bands_sets_search_fail(dut):
    started = time.process_time()
    h = Harness(dut, load_case("params_logic_beyond_bands.json"), seed=8)
    await h.reset()
    await h.write_channel(24.0)
    await h.write(CTRL, ENABLE | START)
    ended = await h.run_until(lambda h: h.state() == "fail", 8000)
    status = await h.status()
    finish(dut, h, "beyond the bands", started)
    searches = sum(step == "search" for _, step in h.trace)
    assert ended and status["search_fail"] and not status["lock"], status
    assert searches == 2, f"{searches} searches, not one retry"
    assert not int(dut.cp_en.value) and int(dut.preset_en.value), "pump left on after search_fail"


@cocotb.test()
async def loss_of_lock_and_relock(dut):
    started = time.process_time()
    h = Harness(dut, load_case(TYPICAL), seed=9)
    await h.reset()
    n = 20.5
    assert await manual_start(h, n, round(ideal_gain(h.p, n))), "no lock"
    band = await h.read(BAND)
    h.plant.state[:] = [h.p.window_v[1] + 0.05] * 3
    lost = await h.run_until(lambda h: not h.lock(), 1024, step=4)
    mark = h.cycles
    relocked = await locked(h, 4000)
    status = await h.status()
    finish(dut, h, "loss of lock", started)
    dut._log.info("relock to the lock flag in %d cycles", h.cycles - mark)
    assert lost and relocked, f"lost {lost}, relocked {relocked}"
    assert status["lol"] and status["lock"], status
    assert await h.read(BAND) == band, "a same-channel relock changed band"
    await h.write(3, 2)
    assert not (await h.status())["lol"], "lol not cleared by writing 1"


@cocotb.test()
async def fallback_on_and_off(dut):
    started = time.process_time()
    h = Harness(dut, load_case(TYPICAL), seed=10)
    await h.reset()
    n = 20.5
    band = model_loop.band_search(h.p, n)
    await h.write(TRIM + band, 0)
    await h.write(TRIM_DEFAULT, 4)
    assert await manual_start(h, n, round(ideal_gain(h.p, n))), "no lock"
    assert int(dut.trim.value) == 0, f"trim {int(dut.trim.value)}, not the table's code"
    flags = ENABLE | MANUAL
    await h.write(CTRL, flags | FALLBACK)
    await h.run(768)
    assert int(dut.trim.value) == 4 and h.lock(), f"fallback: trim {int(dut.trim.value)}, lock {h.lock()}"
    await h.write(CTRL, flags)
    await h.run(768)
    status = await h.status()
    finish(dut, h, "fallback", started)
    assert int(dut.trim.value) == 0 and status["lock"] and not status["lol"], status


@cocotb.test()
async def bad_writes_are_refused(dut):
    started = time.process_time()
    h = Harness(dut, load_case(TYPICAL), seed=11)
    await h.reset()
    n = 20.5
    await h.write_channel(n)
    await h.write(CTRL, ENABLE | START)
    await h.run_until(lambda h: h.state() == "search", 400, step=4)

    # while busy: presets, channel and start refused, the search goes on
    for address, value in ((BAND, 3), (ICP, 1), (DTC_GAIN, 500), (SKEW, 5), (NINT, 22), (NFRAC, 7),
                           (TRIM, 1), (CTRL, ENABLE | START)):
        await h.write(address, value)
        status = await h.status()
        assert status["werr"] and status["busy"], f"write of {value} to {address:#04x}: {status}"
        await h.write(3, 1 << 5)
    assert await h.read(NINT) == 20 and await h.read(NFRAC) == 32768, "channel changed while busy"
    assert await h.read(ICP) == 7 and await h.read(SKEW) == 0, "presets changed while busy"
    assert await locked(h, 6000), f"no lock after refused writes, state {h.state()}"

    # while locked: reserved address, NINT out of range, presets
    for address, value in ((0x0A, 1), (0x20, 1), (NINT, 25), (NINT, 15), (BAND, 2), (DTC_GAIN, 20),
                           (CTRL, 1 << 6)):
        await h.write(address, value)
        status = await h.status()
        assert status["werr"], f"write of {value} to {address:#04x} not refused"
        await h.write(3, 1 << 5)
    assert await h.read(0x0A) == 0, "a reserved address reads non-zero"
    assert await h.read(NINT) == 20 and await h.read(BAND) != 2, "state changed by a refused write"
    await h.run(512)
    status = await h.status()
    finish(dut, h, "bad writes", started)
    assert status["lock"] and not status["lol"] and not status["werr"], status


@cocotb.test()
async def relock_quarter_window_below_preset_fast_gear(dut):
    # the band's curve is moved so that it locks a quarter window below the preset; the
    # relock close must run the fast-lock gear for exactly 448 cycles, pump code and filter
    # resistor together, and then drop back
    started = time.process_time()
    record = load_case(TYPICAL)
    n = 20.5
    p = model_params.coerce(load_case(TYPICAL))
    band = model_loop.band_search(p, n)
    _, vlock, _ = model_loop.lock_point(p, n, band)
    low, high = p.window_v
    shift = (low + (high - low) / 4) - vlock
    for entry in record["osc"]["bands"]:
        if entry["band"] == band:
            entry["vc_v"] = [v + shift for v in entry["vc_v"]]
    h = Harness(dut, record, seed=5)
    await h.reset()
    icp = 5
    assert await manual_start(h, n, round(ideal_gain(h.p, n)), icp=icp), "no lock"

    codes = {}
    h.watchers.append(lambda h: codes.setdefault(h.cycles, (h.state(), read_bits(h.dut.icp, "icp"),
                                                            read_bits(h.dut.gear, "gear"), h.plant.r_scale)))
    h.plant.state[:] = [high + 0.05] * 3
    lost = await h.run_until(lambda h: not h.lock(), 1024, step=4)
    mark = h.cycles
    relocked = await locked(h, 4000)
    finish(dut, h, "relock with the fast gear", started)
    geared = [code for state, code, _, _ in codes.values() if state in ("close", "flock") and code != icp]
    gears = [gear for _, _, gear, _ in (codes[cycle] for cycle in sorted(codes))]
    runs = [len(run) for run in "".join(str(gear) for gear in gears).split("0") if run]
    dut._log.info("relock to the lock flag in %d cycles, %d cycles at icp %s", h.cycles - mark,
                  len(geared), sorted(set(geared)))
    assert lost and relocked, f"lost {lost}, relocked {relocked}"
    assert set(geared) == {min(3 * icp + 2, 15)}, f"gear codes {sorted(set(geared))}"
    assert runs == [448], f"gear runs of {runs} cycles"
    assert len(geared) == 448, f"pump geared for {len(geared)} cycles"
    assert all((code != icp) == bool(gear) and scale == (h.p.lpf.gear_r_scale if gear else 1.0)
               for _, code, gear, scale in codes.values()), "pump code, gear and filter resistor disagree"
    assert codes[max(codes)][1] == icp and await h.read(ICP) == icp, "pump code not back at the stored code"
    assert abs(h.plant.vc - (vlock + shift)) < 0.02, f"vc {h.plant.vc:.3f} V off the lock point"
