import json
from pathlib import Path

import cocotb
import numpy as np
from cocotb.simtime import get_sim_time

from model import rtl
from model.fits import Fit

ROOT = Path(__file__).resolve().parents[2]
CASES = json.loads((ROOT / "tests" / "cases" / "logic_cases.json").read_text())
TT = Fit.from_json(ROOT / "tests" / "cases" / CASES["fit"])
RESOLUTION = CASES["resolution_counts"]
WINDOW = 256
LOCK_WINDOW = 64
COLD_START_LIMIT = 20e-6
LOCK_TIMEOUT = 8e-6
HOLD_LIMIT = 8e-6
CHECKS = []


def register(name, body, *arguments):
    async def check(dut):
        await body(dut, *arguments)

    check.__name__ = check.__qualname__ = name
    globals()[name] = cocotb.test()(check)
    CHECKS.append(name)


# RINGS

def ring(vmid_hz, band, step, span):
    """A made-up ring whose band runs at vmid_hz at mid-window."""
    fastest = vmid_hz * (1 + step) ** band * 2 / (1 + 1 / (1 + span))
    return Fit.synthetic(fastest_hz=fastest, step=step, span=span)


def edge_ring():
    return Fit.synthetic(**CASES["range_edge"]["ring"])


def start(dut, fit):
    return rtl.Harness(dut, fit, origin_fs=int(get_sim_time("fs")))


def counts(fit, target_hz):
    return np.array([WINDOW * fit.frequency(band, fit.vmid) / target_hz for band in range(16)])


def nearest_bands(fit, target_hz):
    """Bands the search may pick: the nearest, and its neighbour where the count alone
    cannot tell them apart."""
    distance = np.abs(counts(fit, target_hz) - WINDOW)
    best = int(np.argmin(distance))
    return {band for band in range(16) if distance[band] - distance[best] <= RESOLUTION}


def middle_hz(fit, nint, frac=0.0, spread=False, pair=False):
    if pair:
        return (nint + frac / 2) * fit.f_ref
    ratio = nint + frac
    return ratio * (1 - 0.0025 if spread else 1.0) * fit.f_ref


def require(condition, message):
    assert condition, message


# COLD START

def check_locked(result, message=""):
    require(not result["cal_fail"], f"cal_fail raised{message}: {result}")
    require(result["lock_asserted_s"] is not None, f"lock never asserted{message}: {result}")
    require(result["lock_time_s"] is not None, f"never settled{message}: {result}")
    require(result["lock_time_s"] <= COLD_START_LIMIT, f"lock took {result['lock_time_s']}")
    require(result["slips"] == 0, f"{result['slips']} slips after release")
    require(result["vbias_settled"], f"ring bias not settled at the search: {result}")


async def cold_start(dut, case):
    harness = start(dut, TT)
    frac = case.get("frac", 0.0)
    result = await rtl.cold_start_run(harness, case["nint"], rtl.fraction_code(frac),
                                      case.get("spread", False))
    check_locked(result)
    allowed = nearest_bands(TT, middle_hz(TT, case["nint"], frac, case.get("spread", False)))
    require(result["band"] in allowed, f"band {result['band']}, expected one of {allowed}")


async def range_edge(dut, case):
    harness = start(dut, edge_ring())
    result = await rtl.cold_start_run(harness, case["nint"])
    check_locked(result)


async def range_miss(dut, case):
    config = CASES["range_miss"]
    target = case["nint"] * TT.f_ref
    fit = ring(target * case["vmid_over_target"], case["band"], config["step"], config["span"])
    harness = start(dut, fit)
    await harness.power_up()
    await harness.configure(case["nint"])
    await harness.run(until=lambda: harness.status["cal_fail"], duration=10e-6)
    await harness.run(duration=1e-6)
    require(harness.status["cal_fail"] == 1, f"no cal_fail, state {harness.state}")
    require(not harness.ever("lock", 1), "lock claimed")
    require(not harness.ever("hold", 0, harness.reset_release), "loop released")
    require(harness.status["band"] == case["band"], f"band {harness.status['band']}")
    status = await harness.read(rtl.STATUS)
    require(status & rtl.CAL_FAIL and not status & rtl.LOCK, f"STATUS {status:#x}")


# BAND CHOICE

async def band_choice(dut, bracket, steps_from_faster):
    config = CASES["band_choice"]
    step = config["step"]
    target = config["nint"] * TT.f_ref
    fit = ring(target * (1 + step) ** steps_from_faster, bracket[0], step, config["span"])
    harness = start(dut, fit)
    await harness.power_up()
    await harness.configure(config["nint"])
    await harness.run(until=lambda: harness.state in ("lock_wait", "failed"), duration=8e-6)
    require(harness.state == "lock_wait", f"search ended in {harness.state}")
    allowed = nearest_bands(fit, target)
    require(allowed <= set(bracket), f"bad case: {allowed} outside {bracket}")
    require(harness.status["band"] in allowed,
            f"band {harness.status['band']}, expected one of {sorted(allowed)}")


# LOCK DETECTION

async def frequency_error(dut):
    config = CASES["frequency_error"]
    target = config["nint"] * TT.f_ref
    fit = ring(target * (1 + config["error"]), config["band"], config["step"], config["span"])
    harness = start(dut, fit)
    harness.force_hold = True
    await harness.power_up()
    await harness.configure(config["nint"])
    await harness.run(until=lambda: harness.status["cal_fail"], duration=20e-6)
    release = harness.first("hold", 0, harness.reset_release)
    failed = harness.first("cal_fail", 1, harness.reset_release)
    require(harness.status["band"] == config["band"], f"band {harness.status['band']}")
    require(release is not None, "never released")
    require(not harness.ever("lock", 1), "lock claimed on a steady frequency error")
    require(failed is not None and abs(failed - release - LOCK_TIMEOUT) < 0.1e-6,
            f"cal_fail at {failed} after release at {release}")


async def stopped_fb(dut):
    config = CASES["stopped_fb"]
    harness = start(dut, TT)
    result = await rtl.cold_start_run(harness, config["nint"])
    check_locked(result)
    stop = harness.now
    harness.stop_ring = True
    await harness.run(duration=config["gap_s"])
    harness.stop_ring = False
    lost = harness.first("lock", 0, stop)
    restarted = harness.first("state", 1, stop)
    require(lost is not None and lost - stop <= 2 * LOCK_WINDOW / TT.f_ref + 20e-9,
            f"lock lost at {lost}, ring stopped at {stop}")
    require(restarted is not None and restarted - lost < 20e-9, "no restart on loss of lock")
    require(harness.status["lol"] == 1, "lol not set")
    await harness.run(until=lambda: harness.status["lock"] or harness.status["cal_fail"],
                      duration=20e-6)
    require(harness.status["lock"] == 1, f"no lock after the restart, state {harness.state}")
    status = await harness.read(rtl.STATUS)
    require(status & rtl.LOL and status & rtl.LOCK, f"STATUS {status:#x}")
    await harness.write(rtl.STATUS, rtl.LOL)
    status = await harness.read(rtl.STATUS)
    require(not status & rtl.LOL, f"lol not cleared, STATUS {status:#x}")


async def no_fb_from_reset(dut):
    harness = start(dut, TT)
    harness.stop_ring = True
    await harness.power_up()
    await harness.configure(15)
    await harness.run(until=lambda: harness.status["cal_fail"], duration=10e-6)
    failed = harness.first("cal_fail", 1)
    require(failed is not None and failed - harness.reset_release < HOLD_LIMIT + 2e-6,
            f"cal_fail at {failed}")
    require(not harness.ever("lock", 1), "lock claimed")
    status = await harness.read(rtl.STATUS)
    require(status & rtl.CAL_FAIL, f"STATUS {status:#x}")
    await harness.write(rtl.CTRL, 0)
    await harness.write(rtl.FRAC, rtl.fraction_code(0.5))
    require(await harness.read(rtl.FRAC) == rtl.fraction_code(0.5), "bus stopped answering")


# REGISTER CHECKS

async def refused(dut, write):
    config = CASES["refused"]
    code = rtl.fraction_code(config["frac"])
    harness = start(dut, TT)
    result = await rtl.cold_start_run(harness, config["nint"], code, spread=True)
    check_locked(result)
    before = [await harness.read(address) for address in (rtl.CTRL, rtl.NINT, rtl.FRAC)]
    requests = []
    harness.on_ref.append(lambda h: requests.append(h._read("request", h.dut.request)))
    moment = harness.now
    value = write["value"] if "value" in write else rtl.fraction_code(write["fraction"])
    await harness.write(getattr(rtl, write["register"]), value)
    await harness.run(duration=2 * LOCK_WINDOW / TT.f_ref * 2)
    after = [await harness.read(address) for address in (rtl.CTRL, rtl.NINT, rtl.FRAC)]
    status = await harness.read(rtl.STATUS)
    require(status & rtl.REFUSED, f"STATUS {status:#x} without the refused bit")
    require(after == before, f"channel moved from {before} to {after}")
    require(not harness.ever("lock", 0, moment), "lock lost")
    require(not status & rtl.LOL, "lol set")
    require(len(set(requests)) == 1, "the channel was sent to the fb domain again")
    await harness.write(rtl.STATUS, rtl.REFUSED)
    status = await harness.read(rtl.STATUS)
    require(not status & rtl.REFUSED, f"refused bit not cleared, STATUS {status:#x}")


# MODE SWITCHES

def check_switch(result):
    require(result["locked"], f"no lock before the switch: {result}")
    require(result["slips"] == 0, f"{result['slips']} slips")
    require(result["overloads"] == 0, f"modulator clamped {result['overloads']} times")
    require(not result["lost_lock"], "lock lost")
    require(not result["new_searches"], "a new band search ran")


async def integer_to_spread(dut):
    config = CASES["mode_switch"]
    harness = start(dut, TT)
    result = await rtl.integer_spread_run(harness, config["nint"], config["frac"], False,
                                          legs=(True,), dwell=config["dwell_s"])
    check_switch(result)
    leg = result["legs"][0]
    goal = rtl.fraction_code(config["frac"])
    require(leg["arrived"], f"fraction never reached {goal}")
    require(leg["ramp_cycles"] == 4000, f"ramp of {leg['ramp_cycles']} fb cycles")
    require(leg["largest_step"] <= -(-goal // 4000), f"ramp step of {leg['largest_step']}")
    require(leg["sweeps_after"], "the triangle did not start after the ramp")
    ring_cycle = 1 / (config["nint"] * TT.f_ref)
    require(result["max_error_s"] < 2 * ring_cycle, f"phase error {result['max_error_s']} s")


async def spread_to_integer(dut):
    config = CASES["mode_switch"]
    harness = start(dut, TT)
    result = await rtl.integer_spread_run(harness, config["nint"], config["frac"], True,
                                          legs=(False,), dwell=config["dwell_s"])
    check_switch(result)
    leg = result["legs"][0]
    require(leg["arrived"], "fraction never reached 0")
    require(leg["ramp_cycles"] == 4000, f"ramp of {leg['ramp_cycles']} fb cycles")
    require(not leg["sweeps_after"], "still sweeping after the ramp")
    require(leg["mod_after"] == 0, f"mod set {leg['mod_after']} times in integer mode")
    ring_cycle = 1 / (config["nint"] * TT.f_ref)
    require(result["max_error_s"] < 2 * ring_cycle, f"phase error {result['max_error_s']} s")


async def spread_off_mid_triangle(dut):
    config = CASES["spread_off"]
    harness = start(dut, TT)
    result = await rtl.spread_on_off_run(harness, config["nint"], config["frac"],
                                         config["sweep_share"])
    require(result["locked"], f"no lock before the switch: {result}")
    require(result["slips"] == 0, f"{result['slips']} slips")
    require(result["overloads"] == 0, f"modulator clamped {result['overloads']} times")
    require(not result["lost_lock"] and not result["new_searches"], "lock lost or new search")
    require(result["starts_at_top"], "the triangle did not start at its top")
    require(result["sweep_gaps"] == 0 and result["sweep_cycles"] == 8000,
            f"swept {result['sweep_cycles']} cycles with {result['sweep_gaps']} gaps")
    require(result["off_requested_at_cycle"] < 8000 * 0.6, "spread off came too late")
    require(result["ends_at_top"], "the fraction did not park at its top")
    code = rtl.fraction_code(config["frac"])
    depth = (config["nint"] * rtl.ONE + code + 100) // 200
    require(abs(result["depth"] - depth) <= 1, f"depth {result['depth']}, expected {depth}")


# REGISTRY

for case in CASES["cold_start"]:
    register(f"cold_start_{case['name']}", cold_start, case)
for case in CASES["range_edge"]["channels"]:
    register(f"cold_start_edge_ring_{case['name']}", range_edge, case)
for case in CASES["range_miss"]["cases"]:
    register(f"range_miss_{case['name']}", range_miss, case)
for side in ("faster", "slower"):
    config = CASES["band_choice"][side]
    for share in config["steps"]:
        steps = share if side == "faster" else 1 - share
        label = f"{share:g}".replace(".", "p")
        register(f"band_choice_{label}_from_{side}", band_choice, config["bracket"], steps)
register("frequency_error_0p65", frequency_error)
register("stopped_fb_while_locked", stopped_fb)
register("no_fb_from_reset", no_fb_from_reset)
for write in CASES["refused"]["writes"]:
    register(f"refused_{write['name']}", refused, write)
register("mode_switch_integer_to_spread", integer_to_spread)
register("mode_switch_spread_to_integer", spread_to_integer)
register("spread_off_mid_triangle", spread_off_mid_triangle)
