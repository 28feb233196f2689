import json
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.simtime import get_sim_time

from model import rtl
from model.fits import Fit

ROOT = Path(__file__).resolve().parents[2]
CASES = json.loads((ROOT / "tests" / "cases" / "logic_cases.json").read_text())
TT = Fit.from_json(ROOT / "tests" / "cases" / CASES["fit"])
CORNER_FITS = {corner: ROOT / "tests" / "cases" / name
               for corner, name in CASES["trim_corner"]["fits"].items()}
RESOLUTION = CASES["resolution_counts"]
WINDOW = 128
LOCK_WINDOW = 64
COLD_START_LIMIT = 20e-6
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


def start(dut, fit, dac_unit=1.0):
    return rtl.Harness(dut, fit, origin_fs=int(get_sim_time("fs")), dac_unit=dac_unit)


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
    require(result["stopped_codes"] == 0,
            f"{result['stopped_codes']} DAC codes fired with hold high or without lock")
    require(result["released_trims"] == 0,
            f"the trim moved {result['released_trims']} times with hold low")


def check_trim(dut, harness, run, forced=None):
    """The calibration's counts and trim against the model's own fb edges and the arithmetic
    in Python, with the trim on the pins and in the model."""
    constants = rtl.calibration_constants(dut)
    problems = rtl.check_calibration(run, constants)
    if forced is not None:
        # The forced code is applied; the calibration's own limit and D still stand.
        problems = [problem for problem in problems if not problem.startswith("RTL trim")]
        code, limit, difference = rtl.trim_arithmetic(run["low"]["model"], run["high"]["model"],
                                                      run["nint"], constants[run["kind"]])
        require((run["trim"], run["limit"], run["difference"]) == (forced, limit, difference),
                f"forced {forced}: applied {run['trim']}, limit {run['limit']}, D "
                f"{run['difference']}, against {limit} and {difference} from the model's counts")
    require(not problems, "; ".join(problems))
    require(harness.status["trim"] == run["trim"] == harness.model.trim,
            f"trim {harness.status['trim']} on the pins, {harness.model.trim} in the model, "
            f"{run['trim']} applied")


async def check_registers(harness, run, forced=False):
    code, force, difference = rtl.read_trim(await harness.read(rtl.TRIM))
    status = await harness.read(rtl.STATUS)
    require((code, force, difference) == (run["trim"], forced, run["difference"]),
            f"TRIM reads code {code}, force {force}, D {difference} against {run}")
    require(bool(status & rtl.TRIM_LIMIT) == run["limit"],
            f"STATUS {status:#x}, limit {run['limit']}")


async def cold_start(dut, case):
    harness = start(dut, TT)
    frac = case.get("frac", 0.0)
    result = await rtl.cold_start_run(harness, case["nint"], rtl.fraction_code(frac),
                                      case.get("spread", False))
    check_locked(result)
    check_trim(dut, harness, result["calibration"])
    allowed = nearest_bands(TT, middle_hz(TT, case["nint"], frac, case.get("spread", False)))
    require(result["band"] in allowed, f"band {result['band']}, expected one of {allowed}")
    if not frac:
        require(result["fired_codes"] == 0, f"{result['fired_codes']} DAC codes in integer mode")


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
    await harness.run(until=lambda: harness.state in ("calibrate", "failed"), duration=8e-6)
    require(harness.state == "calibrate", f"search ended in {harness.state}")
    allowed = nearest_bands(fit, target)
    require(allowed <= set(bracket), f"bad case: {allowed} outside {bracket}")
    require(harness.status["band"] in allowed,
            f"band {harness.status['band']}, expected one of {sorted(allowed)}")


# LOCK DETECTION

def cycles_between(fit, early, late):
    return round((late - early) * fit.f_ref)


async def frequency_error(dut, case):
    config = CASES["frequency_error"]
    target = config["nint"] * TT.f_ref
    fit = ring(target * (1 + case["error"]), config["band"], config["step"], config["span"])
    harness = start(dut, fit)
    harness.force_hold = True
    await harness.power_up()
    await harness.configure(config["nint"])
    await harness.run(until=lambda: harness.status["cal_fail"], duration=40e-6)
    release = harness.first("hold", 0, harness.reset_release)
    failed = harness.first("cal_fail", 1, harness.reset_release)
    locks = [moment for moment, value in harness.changes["lock"] if value == 1]
    searches = [moment for moment, value in harness.changes["state"] if value == 2]
    dut._log.info(f"error {case['error']:+.4f}: band {harness.status['band']}, release "
                  f"{release}, lock at {locks}, searches at {searches}, cal_fail at {failed}")
    require(harness.status["band"] == config["band"], f"band {harness.status['band']}")
    require(release is not None, "never released")
    require(not locks, f"lock claimed on a steady frequency error at {locks}")
    require(failed is not None, "no cal_fail")
    cycles = cycles_between(fit, release, failed)
    require(abs(cycles - config["cal_fail_cycles"]) <= 1,
            f"cal_fail {cycles} ref cycles after release")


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


async def second_loss(dut):
    config = CASES["second_loss"]
    harness = start(dut, TT)
    result = await rtl.cold_start_run(harness, config["nint"])
    check_locked(result)
    stops = []
    for _ in range(2):
        await harness.run(until=lambda: harness.status["lock"] or harness.status["cal_fail"],
                          duration=20e-6)
        if not harness.status["lock"]:
            break
        stops.append(harness.now)
        harness.stop_ring = True
        await harness.run(duration=config["gap_s"])
        harness.stop_ring = False
    await harness.run(duration=2e-6)
    losses = [moment for moment, value in harness.changes["lock"]
              if value == 0 and stops and moment >= stops[0]]
    failed = harness.first("cal_fail", 1, harness.reset_release)
    dut._log.info(f"ring stopped at {stops}, lock lost at {losses}, cal_fail at {failed}, "
                  f"state {harness.state}")
    require(len(stops) == 2, f"no lock again after the first loss, state {harness.state}")
    require(harness.ever("state", 2, stops[0]), "no new search after the first loss")
    require(not harness.ever("state", 1, stops[1]), "a new start after the second loss")
    require(harness.state == "failed" and harness.status["cal_fail"] == 1,
            f"state {harness.state} after the second loss")
    require(failed is not None and cycles_between(TT, stops[1], failed) <= config["loss_cycles"],
            f"cal_fail at {failed}, ring stopped at {stops[1]}")
    status = await harness.read(rtl.STATUS)
    require(status & rtl.CAL_FAIL and status & rtl.LOL and not status & rtl.LOCK,
            f"STATUS {status:#x}")

    # A new channel clears the count of losses.
    moment = harness.now
    await harness.write(rtl.NINT, config["new_nint"])
    await harness.run(until=lambda: harness.status["lock"], duration=20e-6)
    require(harness.status["lock"] == 1 and harness.status["cal_fail"] == 0,
            f"no lock on the new channel, state {harness.state}")
    require(harness.ever("state", 2, moment), "no search for the new channel")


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


# CHANNEL LOAD IN SPREAD

def search_middle(nint, code):
    """Nominal middle of a spread channel's sweep, as a FRAC code."""
    return code - (nint * rtl.ONE + code) / 400


def fraction_span(codes):
    return f"{codes.min() / rtl.ONE:.4f} to {codes.max() / rtl.ONE:.4f}" if codes.size else "none"


async def channel_load(dut):
    config = CASES["channel_load"]
    nint, code = config["nint"], rtl.fraction_code(config["frac"])
    new_code = rtl.fraction_code(config["new_frac"])
    depth = round((nint * rtl.ONE + new_code) / 200)
    harness = start(dut, TT)
    result = await rtl.cold_start_run(harness, nint, code, spread=True)
    check_locked(result)
    watch = rtl.FbWatch(harness)
    await harness.run(until=lambda: sum(watch.sweeping) >= config["slope_cycles"], duration=40e-6)
    require(sum(watch.sweeping) >= config["slope_cycles"], "the triangle never ran")
    written = harness.now
    begin = len(watch.fractions)
    await harness.write(rtl.FRAC, new_code)
    await harness.run(duration=written + config["watch_s"] - harness.now)
    status = await harness.read(rtl.STATUS)
    require(not status & rtl.REFUSED, f"the write was refused, STATUS {status:#x}")

    states = np.array(watch.states[begin:])
    fractions = np.array(watch.fractions[begin:])
    searching = np.flatnonzero(states == 2)
    require(searching.size > 0, "no band search after the write")
    states, fractions = states[searching[0]:], fractions[searching[0]:]
    searched = fractions[states == 2]
    released = np.flatnonzero(states >= 3)
    locked = fractions[states == 4]
    lock_at = harness.first("lock", 1, written)
    error_times, errors = harness.errors_after(lock_at if lock_at is not None else harness.now)
    largest = float(np.abs(errors).max()) if errors.size else None
    largest_at = float(error_times[np.argmax(np.abs(errors))]) - written if errors.size else None
    dut._log.info(f"written at {written} s, search fraction {fraction_span(searched)} against "
                  f"{search_middle(nint, new_code) / rtl.ONE:.4f}, lock at "
                  f"{None if lock_at is None else lock_at - written} s after the write, locked "
                  f"fraction {fraction_span(locked)}, largest error after lock {largest} s at "
                  f"{largest_at} s after the write")
    require(searched.min() == searched.max()
            and abs(searched[0] - search_middle(nint, new_code)) <= config["search_tolerance_codes"],
            f"the search counted with fractions {searched.min()} to {searched.max()}")
    require(lock_at is not None and lock_at - written <= config["lock_limit_s"],
            f"lock at {lock_at} after the write at {written}")
    after = fractions[released[0]:] if released.size else fractions[:0]
    require(after.size and after.max() <= new_code and after.min() >= new_code - depth - 1,
            f"fraction after release from {after.min() if after.size else None} to "
            f"{after.max() if after.size else None}, channel {new_code} less {depth}")
    ring_cycle = 1 / ((nint + config["new_frac"]) * TT.f_ref)
    require(largest is not None and largest < 2 * ring_cycle,
            f"phase error {largest} s after lock")
    await check_cancel_running(harness)


# MODE SWITCHES

def check_switch(result):
    require(result["locked"], f"no lock before the switch: {result}")
    require(result["stopped_codes"] == 0,
            f"{result['stopped_codes']} DAC codes fired with hold high or without lock")
    require(result["slips"] == 0, f"{result['slips']} slips")
    require(result["overloads"] == 0, f"modulator clamped {result['overloads']} times")
    require(not result["lost_lock"], "lock lost")
    require(not result["new_searches"], "a new band search ran")
    require(not result["recalibrated"] and all(result["kept"].values())
            and result["released_trims"] == 0,
            f"recalibrated {result['recalibrated']}, kept {result['kept']}, trim moved "
            f"{result['released_trims']} times with hold low")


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
    await check_cancel_running(harness)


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
    require(leg["codes_after"] == 0, f"{leg['codes_after']} DAC codes in integer mode")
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
    require(not result["recalibrated"] and all(result["kept"].values())
            and result["released_trims"] == 0,
            f"recalibrated {result['recalibrated']}, kept {result['kept']}, trim moved "
            f"{result['released_trims']} times with hold low")
    require(result["starts_at_top"], "the triangle did not start at its top")
    require(result["sweep_gaps"] == 0 and result["sweep_cycles"] == 8000,
            f"swept {result['sweep_cycles']} cycles with {result['sweep_gaps']} gaps")
    require(result["off_requested_at_cycle"] < 8000 * 0.6, "spread off came too late")
    require(result["ends_at_top"], "the fraction did not park at its top")
    code = rtl.fraction_code(config["frac"])
    depth = (config["nint"] * rtl.ONE + code + 100) // 200
    require(abs(result["depth"] - depth) <= 1, f"depth {result['depth']}, expected {depth}")
    require(result["stopped_codes"] == 0,
            f"{result['stopped_codes']} DAC codes fired with hold high or without lock")
    await check_cancel_running(harness)


# CANCELLATION

FIGURES = "LOGIC_FIGURES"  # file for the bench's figures


def write_figures(figures):
    path = Path(os.environ[FIGURES])
    known = json.loads(path.read_text()) if path.is_file() else {}
    path.write_text(json.dumps({**known, **figures}, indent=1) + "\n")


async def check_cancel_running(harness):
    """The cancel logic fires codes at the end of a run, and its gain is at no limit."""
    fired = harness.fired_codes
    await harness.run(duration=64 / TT.f_ref)
    require(harness.fired_codes > fired, "no DAC code at the end of the run")
    word = await harness.read(rtl.GAIN)
    require(not word & rtl.GAIN_LIMIT, f"gain at a limit, GAIN {word:#x}")
    require(harness.stopped_codes == 0,
            f"{harness.stopped_codes} DAC codes fired with hold high or without lock")


def check_steady(harness, lock_at):
    require(not harness.ever("lock", 0, lock_at), "lock lost")
    require(harness.slips_after(lock_at) == 0, f"{harness.slips_after(lock_at)} slips")
    require(not harness.ever("state", 2, lock_at), "a new band search ran")
    require(harness.status["lol"] == 0, "lol set")


async def cancel_settling(dut):
    config = CASES["cancel_settle"]
    harness = start(dut, TT)
    watch = rtl.CancelWatch(harness)
    result = await rtl.cold_start_run(harness, config["nint"], rtl.fraction_code(config["frac"]),
                                      spread=True)
    check_locked(result)
    lock_at = harness.first("lock", 1)
    segments = [("reset", lock_at)]
    await harness.run(stop=lock_at + config["segment_s"])
    for preset in config["presets"]:
        await harness.write(rtl.GAIN, preset["gain"])
        segments.append((preset["name"], harness.now))
        await harness.run(duration=config["segment_s"])
    # Every segment is timed against the value that the gain settled at from lock.
    ends = [moment for _, moment in segments[1:]] + [harness.now]
    settled, value = {}, None
    for (name, begin), end in zip(segments, ends):
        times, gains = watch.since(begin, end)
        value, settled[name] = rtl.gain_settling(times, gains, begin, config["hold_s"],
                                                 config["tolerance"], value)
    dut._log.info(f"gain settled at {value} from lock at {lock_at} s, settling times {settled}")
    figures = {f"cancel_settle_{name}_us": None if time is None else time * 1e6
               for name, time in settled.items()}
    figures["cancel_gain"] = value / 256
    if None not in settled.values():
        figures["cancel_settle_us"] = max(settled.values()) * 1e6
    write_figures(figures)
    require(None not in settled.values(), f"the gain did not settle: {settled}")
    require(not any(watch.limits), "the limit flag rose")
    require(rtl.GAIN_MIN < value < rtl.GAIN_MAX, f"gain {value}")
    check_steady(harness, lock_at)
    require(harness.stopped_codes == 0,
            f"{harness.stopped_codes} DAC codes fired with hold high or without lock")


async def cancel_limit(dut, case):
    config = CASES["cancel_limit"]
    harness = start(dut, TT, dac_unit=case["unit"])
    result = await rtl.cold_start_run(harness, config["nint"], rtl.fraction_code(config["frac"]),
                                      spread=True)
    check_locked(result)
    lock_at = harness.first("lock", 1)
    await harness.run(stop=lock_at + config["run_s"])
    word = await harness.read(rtl.GAIN)
    dut._log.info(f"DAC unit {case['unit']}: GAIN {word:#x}")
    require(word & rtl.GAIN_LIMIT, f"no limit flag, GAIN {word:#x}")
    require(abs((word & rtl.GAIN_MASK) - case["gain"]) <= config["near_lsb"],
            f"gain {word & rtl.GAIN_MASK}")
    check_steady(harness, lock_at)


async def fixed_fraction(dut, case):
    config = {**CASES["cancel_fixed_fraction"], **case}
    harness = start(dut, TT)
    result = await rtl.cold_start_run(harness, config["nint"], rtl.fraction_code(config["frac"]))
    check_locked(result)
    lock_at = harness.first("lock", 1)
    watch = rtl.CancelWatch(harness)
    await harness.run(duration=config["run_s"])
    errors = watch.shaping_errors()[2:]
    span = config["average_cycles"]
    averaged = np.convolve(errors, np.ones(span) / span, mode="valid")
    largest = float(np.abs(errors).max())
    inband = float(np.sqrt(np.mean(averaged ** 2)))
    dut._log.info(f"shaping error up to {largest:.3f} LSB, {inband:.4f} LSB rms over {span} cycles")
    require(errors.size > 1000 and np.count_nonzero(watch.codes) > errors.size // 2,
            "the DAC hardly ran")
    require(largest <= 1.0, f"shaping error {largest} LSB")
    require(inband <= config["limit_lsb"], f"shaping error {inband} LSB rms in the loop band")
    check_steady(harness, lock_at)
    word = await harness.read(rtl.GAIN)
    dut._log.info(f"GAIN {word:#x}, gains {min(watch.gains)} to {max(watch.gains)}, "
                  f"{len(harness.decisions)} decisions")
    require(not word & rtl.GAIN_LIMIT and not any(watch.limits), f"gain at a limit, GAIN {word:#x}")


async def cancel_off(dut):
    config = CASES["cancel_off"]
    harness = start(dut, TT)
    sense = []
    harness.on_ref.append(lambda h: sense.append(h._read("sense_sample")
                                                 & h._read("sense_compare")))
    await harness.power_up()
    await harness.write(rtl.CANCEL, rtl.cancel_word(enable=False))
    await harness.configure(config["nint"], rtl.fraction_code(config["frac"]), spread=True)
    await harness.run(until=lambda: harness.status["lock"] or harness.status["cal_fail"],
                      duration=rtl.LOCK_LIMIT)
    require(harness.status["lock"] == 1, f"no lock, state {harness.state}")
    await harness.run(duration=config["run_s"])
    word = await harness.read(rtl.GAIN)
    require(harness.fired_codes == 0, f"{harness.fired_codes} DAC codes with cancellation off")
    require(all(sense), "the sense comparator was driven with cancellation off")
    require(word == 256, f"GAIN {word:#x} moved")
    control = await harness.read(rtl.CANCEL)
    require(control == rtl.cancel_word(enable=False), f"CANCEL {control:#x}")


# GAIN CALIBRATION

def search_ratio(nint, frac=0.0, spread=False, pair=False):
    return middle_hz(TT, nint, frac, spread, pair) / TT.f_ref


def check_levels(fit, run, band, ratio):
    """Each count of the model's fb edges against the ring's own frequency at its level."""
    for name, step in (("low", -1), ("high", 1)):
        expected = fit.frequency(band, fit.level(step)) / ratio * rtl.CAL_WINDOW / fit.f_ref
        counted = run[name]["model"]
        require(abs(counted - expected) <= 1.5,
                f"{name} level: {counted} fb edges against {expected:.2f} from the tuning curve")


async def trim_corner(dut, corner, case):
    fit = Fit.from_json(CORNER_FITS[corner])
    harness = start(dut, fit)
    code = rtl.fraction_code(case.get("frac", 0.0))
    pair = case.get("pair", False)
    result = await rtl.cold_start_run(harness, case["nint"], code, case.get("spread", False),
                                      pair=pair, fractional=False if pair else None)
    check_locked(result)
    run = result["calibration"]
    kind = rtl.channel_kind(code, case.get("spread", False), None if not pair else False, pair)
    dut._log.info(f"{corner}: {run}")
    require(run["kind"] == kind and run["nint"] == case["nint"], f"channel {run}, kind {kind}")
    check_trim(dut, harness, run)
    check_levels(fit, run, result["band"],
                 search_ratio(case["nint"], case.get("frac", 0.0), case.get("spread", False), pair))
    await check_registers(harness, run)


async def trim_reach(dut, case):
    config = CASES["trim_reach"]
    target = config["nint"] * TT.f_ref
    fit = ring(target, config["band"], config["step"], case["span"])
    harness = start(dut, fit)
    result = await rtl.cold_start_run(harness, config["nint"])
    run = result["calibration"]
    dut._log.info(f"span {case['span']}: {run}")
    require(run is not None and run["limit"] and run["trim"] == case["code"],
            f"trim {None if run is None else run['trim']}, expected {case['code']} with the limit")
    check_trim(dut, harness, run)
    check_locked(result)
    await check_registers(harness, run)


async def calibration_no_edge(dut):
    config = CASES["calibration_no_edge"]
    harness = start(dut, TT)

    def stop_in_window(h):
        if h._read("calibration state", h.dut.calibration.state) == config["stop_state"]:
            h.stop_ring = True

    harness.on_ref.append(stop_in_window)
    await harness.power_up()
    await harness.configure(config["nint"])
    await harness.run(until=lambda: harness.status["cal_fail"], duration=config["limit_s"])
    await harness.run(duration=1e-6)
    runs = harness.calibrations.runs
    require(harness.status["cal_fail"] == 1 and harness.state == "failed",
            f"no cal_fail, state {harness.state}")
    require(runs and runs[-1]["no_edge"], f"the calibration saw an edge: {runs}")
    require(not harness.ever("lock", 1), "lock claimed")
    require(not harness.ever("hold", 0, harness.reset_release), "loop released")
    require(not harness.moved("trim"), "the trim moved")
    status = await harness.read(rtl.STATUS)
    require(status & rtl.CAL_FAIL and not status & rtl.LOCK, f"STATUS {status:#x}")


async def channel_load_recalibrates(dut):
    config = CASES["channel_load_recalibrates"]
    harness = start(dut, TT)
    result = await rtl.cold_start_run(harness, config["nint"])
    check_locked(result)
    first = result["calibration"]
    check_trim(dut, harness, first)
    written = harness.now
    await harness.write(rtl.NINT, config["new_nint"])
    await harness.run(until=lambda: harness.status["lock"] and harness.first("lock", 1, written),
                      duration=config["lock_limit_s"])
    runs = [run for run in harness.calibrations.runs if run["start_s"] >= written]
    dut._log.info(f"first {first}, after the write {runs}")
    require(harness.status["lock"] == 1, f"no lock after the write, state {harness.state}")
    require(len(runs) == 1, f"{len(runs)} calibrations after the write")
    require(runs[0]["nint"] == config["new_nint"], f"calibrated at {runs[0]['nint']}")
    check_trim(dut, harness, runs[0])
    await check_registers(harness, runs[0])
    require(runs[0]["trim"] != first["trim"], f"trim {first['trim']} on both channels")
    require(harness.slips_after(harness.first("hold", 0, written)) == 0, "slips after release")
    require(harness.released_trims == 0,
            f"the trim moved {harness.released_trims} times with hold low")


async def forced_trim(dut):
    config = CASES["forced_trim"]
    harness = start(dut, TT)
    await harness.power_up()
    await harness.write(rtl.TRIM, rtl.trim_word(config["code"]))
    require(harness.status["trim"] == rtl.TRIM_RESET, "the forced code reached the pins in off")
    await harness.configure(config["nint"])
    await harness.run(until=lambda: harness.status["lock"] or harness.status["cal_fail"],
                      duration=rtl.LOCK_LIMIT)
    require(harness.status["lock"] == 1, f"no lock, state {harness.state}")
    run = harness.calibrations.runs[-1]
    check_trim(dut, harness, run, forced=config["code"])
    await check_registers(harness, run, forced=True)
    require(harness.first("trim", config["code"]) < harness.first("hold", 0),
            "the forced code came after release")

    # A write with a bit above the field is refused, and clearing force waits for the next
    # calibration.
    await harness.write(rtl.TRIM, rtl.trim_word(config["code"]) | config["refused_bit"])
    status = await harness.read(rtl.STATUS)
    require(status & rtl.REFUSED, f"STATUS {status:#x} without the refused bit")
    await check_registers(harness, run, forced=True)
    cleared = harness.now
    await harness.write(rtl.TRIM, rtl.trim_word(config["code"], force=False))
    await harness.run(duration=config["hold_s"])
    require(not harness.moved("trim", cleared), "the trim moved with the loop closed")
    require(not harness.ever("lock", 0, cleared), "lock lost")
    written = harness.now
    await harness.write(rtl.NINT, config["new_nint"])
    await harness.run(until=lambda: harness.status["lock"] and harness.first("lock", 1, written),
                      duration=rtl.LOCK_LIMIT)
    require(harness.status["lock"] == 1, f"no lock on NINT {config['new_nint']}")
    run = harness.calibrations.runs[-1]
    check_trim(dut, harness, run)
    await check_registers(harness, run)
    require(harness.released_trims == 0,
            f"the trim moved {harness.released_trims} times with hold low")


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
for case in CASES["frequency_error"]["cases"]:
    register(f"frequency_error_{case['name']}", frequency_error, case)
register("stopped_fb_while_locked", stopped_fb)
register("second_loss_fails", second_loss)
register("no_fb_from_reset", no_fb_from_reset)
for write in CASES["refused"]["writes"]:
    register(f"refused_{write['name']}", refused, write)
register("mode_switch_integer_to_spread", integer_to_spread)
register("mode_switch_spread_to_integer", spread_to_integer)
register("spread_off_mid_triangle", spread_off_mid_triangle)
register("channel_load_in_spread", channel_load)
register("cancel_settling", cancel_settling)
for case in CASES["cancel_limit"]["cases"]:
    register(f"cancel_limit_{case['name']}", cancel_limit, case)
for case in CASES["cancel_fixed_fraction"]["cases"]:
    register(case["check"], fixed_fraction, case)
for corner, case in CASES["trim_corner"]["channels"].items():
    register(f"trim_corner_{corner}", trim_corner, corner, case)
for case in CASES["trim_reach"]["cases"]:
    register(f"trim_reach_{case['name']}", trim_reach, case)
register("calibration_no_edge", calibration_no_edge)
register("channel_load_recalibrates", channel_load_recalibrates)
register("forced_trim", forced_trim)
register("cancel_off", cancel_off)
