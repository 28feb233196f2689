import heapq
import itertools
import json
import math
import os
import resource
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from collections import deque
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import ReadOnly, Timer

from model.events import LoopModel
from model.fits import Fit

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

SOURCES = [ROOT / "rtl" / name for name in (
    "sscg_ctrl.sv", "regs.sv", "sequencer.sv", "band_search.sv", "lock_detect.sv",
    "gray_count.sv", "synchronizer.sv", "ratio_ramp.sv", "spread_profile.sv", "dsm2.sv",
    "qcancel.sv", "gain_calibration.sv", "gain_trim.sv")]
TOP = "sscg_ctrl"
ONE = 1 << 20

# REGISTERS
CTRL, NINT, FRAC, STATUS, CANCEL, GAIN, TRIM = range(7)
ENABLE, SPREAD, MODE, PAIR = 1, 2, 4, 8
LOCK, LOL, CAL_FAIL, REFUSED, TRIM_LIMIT = 1, 2, 4, 8, 128
CANCEL_ENABLE, FREEZE, STEP_SHIFT, STEP_RESET = 1, 2, 4, 4
GAIN_MASK, GAIN_LIMIT = 0x1FF, 1 << 16
GAIN_MIN, GAIN_MAX = 128, 384  # 0.5 and 1.5
TRIM_MASK, TRIM_FORCE, DIFFERENCE_SHIFT = 0x7F, 0x80, 16
TRIM_RESET = 40
STATES = ("off", "hold", "search", "lock_wait", "locked", "failed", "calibrate")

# GAIN CALIBRATION
KINDS = ("integer", "fixed", "spread", "pair")  # the code of each is its index
CAL_SETTLE, CAL_WINDOW = 128, 640  # ref cycles, the RTL's own parameters
TRIM_BENCH = ROOT / "model" / "gain_trim_bench.sv"
TRIM_SOURCES = [ROOT / "rtl" / "gain_trim.sv"]
COUNT_LAG = 3  # ref edges from a fb count's sample to the count the calibration reads

# CLOCKS
FB_HIGH_FS = 400_000  # the divider's output pulse
RESET_CYCLES = 8
BUS_READY_CYCLES = 4

# CANCELLATION DAC AND SENSE
DAC_LSBS_A_PERIOD = 16  # a DAC LSB is 1/16 of a ring period's charge, i_unit T_ref / 16
# kT/C estimate of the sense comparator's input noise, until its own figure is measured
SENSE_NOISE = 300e-6  # V rms
SENSE_SEED = 2024
SENSE_READ_FS = 1000  # after the falling edge, once its flops have moved

# RUN LENGTHS
LOCK_LIMIT = 30e-6  # s after reset release
SETTLE_STEP = 0.5e-6  # s
SETTLE_LIMIT = 40e-6  # s after reset release
VBIAS_TOLERANCE = 1e-3  # share of the settled ring bias
# The triangle starts within about ten fb cycles of a ramp's end and the loop settles
# within about 0.3 us, so a longer dwell after each switch only costs CPU.
SWITCH_DWELL = 0.5e-6  # s


class HarnessError(RuntimeError):
    pass


def fraction_code(fraction):
    """The FRAC register code of a fraction given as a number from 0 to 1."""
    if isinstance(fraction, bool) or not isinstance(fraction, (int, float)):
        raise ValueError(f"fraction {fraction!r} is not a number")
    if not 0 <= fraction < 1:
        raise ValueError(f"fraction {fraction} is outside 0 to 1")
    return round(fraction * ONE)


def control_word(enable=True, spread=False, fractional=False, pair=False):
    return (ENABLE if enable else 0) | (SPREAD if spread else 0) | (MODE if fractional else 0) \
        | (PAIR if pair else 0)


def cancel_word(enable=True, freeze=False, step=STEP_RESET):
    if not 0 <= int(step) < 16:
        raise ValueError(f"step {step} does not fit 4 bits")
    return (CANCEL_ENABLE if enable else 0) | (FREEZE if freeze else 0) | int(step) << STEP_SHIFT


def trim_word(code, force=True):
    """A TRIM register write: the forced code and the force bit."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= TRIM_MASK:
        raise ValueError(f"trim code {code!r} does not fit 7 bits")
    return code | (TRIM_FORCE if force else 0)


def read_trim(word):
    """Applied code, force bit and count difference D (signed) of a TRIM register read."""
    difference = (word >> DIFFERENCE_SHIFT) & 0x3FF
    if difference >= 0x200:
        difference -= 0x400
    return word & TRIM_MASK, bool(word & TRIM_FORCE), difference


def channel_kind(frac=0, spread=False, fractional=None, pair=False):
    """Kind of a channel (KINDS) as the sequencer decodes it, with configure()'s defaults."""
    fractional = (frac != 0 and not pair) if fractional is None else fractional
    return "pair" if pair else "integer" if not fractional else "spread" if spread else "fixed"


def trim_arithmetic(count_low, count_high, nint, k_mode):
    """The trim code c = round(K / (D N)) - 40 with D = count_high - count_low, rounded half
    up and clamped to 0 to 127, as (code, limit, D). D <= 0 gives code 127 with the limit."""
    for name, value in (("count_low", count_low), ("count_high", count_high), ("nint", nint),
                        ("k_mode", k_mode)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 0:
            raise ValueError(f"{name} {value!r} is not a count")
    difference = int(count_high) - int(count_low)
    if difference <= 0 or nint == 0:
        return 127, True, difference
    product = difference * int(nint)
    code = (2 * int(k_mode) + product) // (2 * product) - TRIM_RESET
    return min(max(code, 0), 127), not 0 <= code <= 127, difference


class BusOperation:
    def __init__(self, address, data=None):
        self.address = address
        self.data = data
        self.started = False
        self.done = False
        self.value = None


class Harness:
    """sscg_ctrl in Icarus closed around the event model of the loop.

    clk_ref rises at the model's own reference edges. clk_fb rises at each fb edge that the
    model gives, dividing by 14 + nsel + the mod bit launched fit.latency divisions earlier.
    band, icp, hold, pd, trim and the calibration levels (cal_low, cal_high) go into the model
    at every clk_ref edge; the ring runs only while pd is low. stop_ring stops it whatever pd
    says, and force_hold keeps the loop open. Every fb edge's time is kept in fb_times_fs.

    The cancellation DAC puts dac_code * i_unit T_ref / 16 * dac_unit into the model in each
    reference cycle, sunk with dac_sign high, from the code that stands at the rising edge.
    The sense comparator holds the model's vctrl at the falling edge where sense_sample falls,
    and where sense_compare rises it answers sense_sign = 1 when vctrl has risen since, with a
    seeded Gaussian noise of sense_noise (V rms). While compare is low it gives random bits.
    """

    def __init__(self, dut, fit, start_vctrl=0.0, origin_fs=0, dac_unit=1.0,
                 sense_noise=SENSE_NOISE, seed=SENSE_SEED):
        self.dut = dut
        self.fit = fit
        self.period_fs = round(1e15 / fit.f_ref)
        self.origin_fs = origin_fs  # simulator time of the harness's start
        self.model = LoopModel(fit, band=8, vctrl=start_vctrl, vzero=start_vctrl, icp=11,
                               hold=True, running=False,
                               ref_start=(origin_fs + self.period_fs) * 1e-15,
                               dac=self._dac_charge)
        self.dac_lsb = fit.i_unit / fit.f_ref / DAC_LSBS_A_PERIOD * dac_unit  # C
        self.dac_codes = {}  # signed code of each model reference cycle
        self.sense_noise = sense_noise
        self.random = np.random.default_rng(seed)
        self.sense_levels = (1, 1)  # sense_sample and sense_compare after the last falling edge
        self.held = None  # vctrl that the comparator holds
        self.decisions = []  # (time, vctrl step, sense_sign)
        self.dac_code = 0  # signed, fired in the cycle that began at the last rising edge
        self.stopped_codes = 0  # codes fired although the edge before had hold high or no lock
        self.released_trims = 0  # edges at which the trim moved with hold low
        self.fired_codes = 0  # codes other than 0
        self.running = False  # lock asserted and hold low at the last rising edge
        self.now_fs = origin_fs
        self.read_only = False
        self.ref_index = 1
        self.events = []
        self.order = itertools.count()
        self.bus = deque()
        self.operation = None
        self.stop_ring = False
        self.force_hold = False
        self.mods = deque([0] * (fit.latency - 1))  # mod bits launched but not yet used
        self.nsel = 1
        self.ratio = 15.0
        self.fb_edges = 0
        self.fb_times_fs = []
        self.controls = {}
        self.status = {}
        self.changes = {name: [] for name in ("state", "lock", "cal_fail", "lol", "band", "hold",
                                              "pd", "nsel", "icp", "trim", "cal_low", "cal_high")}
        self.on_ref = []
        self.on_fb = []
        self.reset_release = None
        self.calibrations = CalibrationWatch(self)

    # TIME

    @property
    def now(self):
        return self.now_fs * 1e-15

    def _schedule(self, when_fs, action):
        heapq.heappush(self.events, (when_fs, next(self.order), action))

    async def _advance(self, when_fs):
        while self.events and self.events[0][0] <= when_fs:
            moment, _, action = heapq.heappop(self.events)
            await self._wait_until(moment)
            action()
        await self._wait_until(when_fs)

    async def _wait_until(self, when_fs):
        # Inputs cannot change in the read-only phase, so a tie moves on by 1 fs.
        if when_fs <= self.now_fs and self.read_only:
            when_fs = self.now_fs + 1
        if when_fs > self.now_fs:
            await Timer(when_fs - self.now_fs, unit="fs")
            self.now_fs = when_fs
            self.read_only = False

    async def _read_only(self):
        await ReadOnly()
        self.read_only = True

    # SIGNALS

    def _read(self, name, handle=None):
        value = (handle if handle is not None else getattr(self.dut, name)).value
        if not value.is_resolvable:
            raise HarnessError(f"{name} is {value} at {self.now * 1e9:.3f} ns")
        return int(value)

    def _record(self, name, value):
        history = self.changes[name]
        if not history or history[-1][1] != value:
            history.append((self.now, value))

    def _on_ref_rise(self):
        band = self._read("band")
        icp = self._read("icp")
        hold = self._read("hold")
        pd = self._read("pd")
        trim = self._read("trim")
        cal_low = self._read("cal_low")
        cal_high = self._read("cal_high")
        if cal_low and cal_high:
            raise HarnessError(f"cal_low and cal_high both high at {self.now * 1e9:.3f} ns")
        running = not pd and not self.stop_ring
        held = bool(hold) or self.force_hold
        wanted = {"band": band, "icp": icp, "hold": held, "running": running,
                  "level": cal_high - cal_low, "trim": trim}
        changed = {key: value for key, value in wanted.items() if self.controls.get(key) != value}
        if changed:
            self.model.set_controls(**changed)
            self.controls.update(changed)
        if self.status and trim != self.status["trim"] and not hold:
            self.released_trims += 1
        state = self._read("state", self.dut.control.state)
        self.status = {"state": state, "lock": self._read("lock"),
                       "cal_fail": self._read("cal_fail"), "lol": self._read("lol"),
                       "band": band, "hold": hold, "pd": pd, "icp": icp, "trim": trim,
                       "cal_low": cal_low, "cal_high": cal_high}
        for name, value in self.status.items():
            self._record(name, value)
        if self.operation is not None and self.operation.started and not self.operation.done:
            self.operation.value = self._read("read_data")
            self.operation.done = True
        # The code changes at the falling edge, so it answers to the controls of the edge
        # before it.
        code = self._read("dac_code")
        self.dac_code = -code if self._read("dac_sign") else code
        self.dac_codes[self.ref_index - 1] = self.dac_code
        if self.dac_code:
            self.fired_codes += 1
            if not self.running:
                self.stopped_codes += 1
        self.running = bool(self.status["lock"]) and not hold
        for action in self.on_ref:
            action(self)

    # CANCELLATION DAC AND SENSE

    def _dac_charge(self, cycle):
        if cycle not in self.dac_codes:
            raise HarnessError(f"the model asked for the DAC charge of cycle {cycle} before its "
                               "rising edge")
        return self.dac_codes.pop(cycle) * self.dac_lsb

    def _on_sense(self, fall):
        """The comparator after falling edge fall (the model's count) has moved its controls."""
        sample = self._read("sense_sample")
        compare = self._read("sense_compare")
        was_sample, was_compare = self.sense_levels
        self.sense_levels = (sample, compare)
        if fall >= len(self.model.vctrl_at_falls):
            raise HarnessError(f"the model has not reached falling edge {fall}")
        vctrl = self.model.vctrl_at_falls[fall]
        if compare and not was_compare and self.held is not None:
            step = vctrl - self.held
            sign = int(step + self.random.normal(0.0, self.sense_noise) > 0)
            self.dut.sense_sign.value = sign
            self.decisions.append((self.now, step, sign))
        elif not compare:
            self.dut.sense_sign.value = int(self.random.integers(2))
        if was_sample and not sample:
            self.held = vctrl
        elif sample:
            self.held = None

    def _on_ref_fall(self, fall):
        self.dut.clk_ref.value = 0
        self._schedule(self.now_fs + SENSE_READ_FS, lambda: self._on_sense(fall))
        if self.operation is not None and self.operation.done:
            self.dut.write.value = 0
            self.operation = None
        if self.operation is None and self.bus:
            self.operation = self.bus.popleft()
            self.operation.started = True
            self.dut.address.value = self.operation.address
            if self.operation.data is not None:
                self.dut.write_data.value = self.operation.data
                self.dut.write.value = 1

    def _before_fb_rise(self):
        # mod and nsel still hold what the previous fb edge launched, so they are read just
        # before this edge rather than in a read-only phase after the last one.
        mod = self._read("mod")
        self.nsel = self._read("nsel")
        self._record("nsel", self.nsel)
        self.fb_edges += 1
        self.fb_times_fs.append(self.now_fs)
        self.mods.append(mod)
        launched = self.mods.popleft()
        for action in self.on_fb:
            action(self)
        return launched

    def _fb_fall(self):
        self.dut.clk_fb.value = 0

    # STEPS

    async def step(self):
        """One reference period, from its rising edge to the last fb edge before the next."""
        rise = self.origin_fs + self.ref_index * self.period_fs
        await self._advance(rise)
        self.dut.clk_ref.value = 1
        await self._read_only()
        self._on_ref_rise()
        fall = self.ref_index - 1
        self._schedule(rise + self.period_fs // 2, lambda: self._on_ref_fall(fall))
        self.ref_index += 1
        limit = (rise + self.period_fs) * 1e-15
        while True:
            edge = self.model.next_fb_edge(self.ratio, limit)
            if edge is None:
                break
            moment = max(round(edge * 1e15), self.now_fs + 1)
            await self._advance(moment)
            launched = self._before_fb_rise()
            self.dut.clk_fb.value = 1
            self._schedule(moment + FB_HIGH_FS, self._fb_fall)
            self.ratio = 14 + self.nsel + launched

    async def run(self, until=None, duration=None, stop=None):
        """Steps until until() holds, for duration seconds or to stop (s), whichever is first.

        Returns whether until() held.
        """
        end = math.inf
        if duration is not None:
            end = min(end, self.now + duration)
        if stop is not None:
            end = min(end, stop)
        if end == math.inf and until is None:
            raise HarnessError("run needs a condition or an end")
        while (self.origin_fs + self.ref_index * self.period_fs) * 1e-15 < end:
            await self.step()
            if until is not None and until():
                return True
        return False

    # BUS

    async def write(self, address, data):
        operation = BusOperation(address, int(data))
        self.bus.append(operation)
        while not operation.done:
            await self.step()

    async def read(self, address):
        operation = BusOperation(address)
        self.bus.append(operation)
        while not operation.done:
            await self.step()
        return operation.value

    # SEQUENCES

    async def power_up(self):
        """Reset with clk_fb still and the ring off, then reset release between two clk_ref edges."""
        self.read_only = True
        await self._wait_until(self.now_fs)
        for name in ("clk_ref", "clk_fb", "write", "address", "write_data", "sense_sign"):
            getattr(self.dut, name).value = 0
        self.dut.reset.value = 1
        for _ in range(RESET_CYCLES):
            await self.step()
        release = self.origin_fs + self.ref_index * self.period_fs - self.period_fs // 4

        def release_reset():
            self.dut.reset.value = 0

        self._schedule(release, release_reset)
        self.reset_release = release * 1e-15

        # The register block leaves reset two clk_ref edges after release.
        for _ in range(BUS_READY_CYCLES):
            await self.step()

    async def configure(self, nint, frac=0, spread=False, fractional=None, pair=False):
        """Writes the channel and then enable; fractional defaults to a non-zero frac."""
        fractional = (frac != 0 and not pair) if fractional is None else fractional
        await self.write(NINT, nint)
        await self.write(FRAC, frac)
        await self.write(CTRL, control_word(True, spread, fractional, pair))

    # OBSERVATIONS

    @property
    def state(self):
        return STATES[self.status["state"]] if self.status.get("state", 99) < len(STATES) \
            else "unknown"

    def first(self, name, value, after=0.0):
        """Time of the first change of name to value at or after after (s), or None."""
        for moment, seen in self.changes[name]:
            if moment >= after and seen == value:
                return moment
        return None

    def ever(self, name, value, after=0.0):
        return self.first(name, value, after) is not None

    def moved(self, name, after=0.0):
        """Whether name changed at or after after (s)."""
        return any(moment >= after for moment, _ in self.changes[name][1:])

    def slips_after(self, start):
        return sum(1 for moment in self.model.slips if moment >= start)

    def errors_after(self, start):
        t, error = self.model.phase_errors()
        keep = t >= start
        return t[keep], error[keep]

    def settling(self, start):
        """Settling time (s) of the phase error after start, or None."""
        t, error = self.errors_after(start)
        if t.size == 0:
            return None
        try:
            return measure.settle(t, error, max(self.now, self.model.now)).time
        except measure.NotSettled:
            return None


# COLD START

async def cold_start_run(harness, nint, frac=0, spread=False, pair=False, fractional=None,
                         lock_limit=LOCK_LIMIT, settle_limit=SETTLE_LIMIT):
    """Reset release through band search and calibration to settled and lock asserted. The
    result holds the trim on the pins, TRIM as read at the end and the calibration's record."""
    bias = {}

    def watch_bias(h):
        state = h.status["state"]
        if state == 2 and "search" not in bias:
            bias["search"] = h.model.bias
        if state == 3 and "release" not in bias:
            bias["release"] = h.model.bias

    harness.on_ref.append(watch_bias)
    await harness.power_up()
    start = harness.reset_release
    await harness.configure(nint, frac, spread, fractional, pair)
    await harness.run(until=lambda: harness.status["lock"] or harness.status["cal_fail"],
                      stop=start + lock_limit)
    lock_asserted = harness.first("lock", 1, start)
    release = harness.first("hold", 0, start)

    # The loop has mostly settled long before lock is asserted, so it is judged first on
    # what has run, and run on only where that is not enough.
    settled = None
    if lock_asserted is not None:
        while True:
            settled = harness.settling(release)
            if settled is not None and harness.now - settled >= 200e-9:
                break
            if harness.now - start >= settle_limit:
                break
            await harness.run(duration=SETTLE_STEP)
    harness.on_ref.remove(watch_bias)
    code, forced, difference = read_trim(await harness.read(TRIM))

    def since(moment):
        return None if moment is None else moment - start

    lock_time = None
    if settled is not None and lock_asserted is not None:
        lock_time = max(settled, lock_asserted) - start
    search = harness.first("state", 2, start)
    calibration = harness.first("state", 6, start)
    runs = [run for run in harness.calibrations.runs if run["start_s"] >= start]
    return {
        "lock_time_s": lock_time,
        "settle_time_s": since(settled),
        "lock_asserted_s": since(lock_asserted),
        "release_s": since(release),
        "search_start_s": since(search),
        "calibration_start_s": since(calibration),
        "band": harness.status["band"],
        "trim": harness.status["trim"],
        "trim_register": {"code": code, "force": forced, "difference": difference},
        "calibration": runs[-1] if runs else None,
        "cal_fail": bool(harness.status["cal_fail"]),
        "state": harness.state,
        "slips": harness.slips_after(release if release is not None else start),
        "vbias_error_at_search": None if "search" not in bias else 1 - bias["search"],
        "vbias_error_at_release": None if "release" not in bias else 1 - bias["release"],
        "vbias_settled": "search" in bias and 1 - bias["search"] <= VBIAS_TOLERANCE,
        "run_end_s": harness.now - start,
        "ring_hz": harness.model.frequency(),
        "stopped_codes": harness.stopped_codes,
        "fired_codes": harness.fired_codes,
        "released_trims": harness.released_trims,
    }


# GAIN CALIBRATION

class CalibrationWatch:
    """Every calibration the RTL runs, as a dict: for each level ("low", "high") the span of
    ref edges (fs) whose fb counts it differences, the RTL's count and the model's own fb edges
    over that span; then the RTL's channel integer part, kind, applied code, limit and D.

    The count that the calibration reads at a ref edge is the fb edge count sampled COUNT_LAG
    edges earlier, so each span is the window's own edges moved back by that lag.
    """

    IDLE, LOW_SETTLE, LOW_COUNT, HIGH_SETTLE, HIGH_COUNT, MID_SETTLE, ALIGN, FINISHED = range(8)

    def __init__(self, harness):
        self.runs = []
        self.state = self.IDLE
        harness.on_ref.append(self)

    def _edges(self, harness, start, stop):
        times = harness.fb_times_fs
        return int(np.searchsorted(times, stop, "left") - np.searchsorted(times, start, "left"))

    def __call__(self, harness):
        unit = harness.dut.calibration
        state = harness._read("calibration state", unit.state)
        sampled = harness.now_fs - COUNT_LAG * harness.period_fs
        previous, self.state = self.state, state
        if state == previous:
            return
        if state == self.LOW_SETTLE:
            self.runs.append({"start_s": harness.now, "low": {}, "high": {}, "done": False,
                              "no_edge": False})
        if not self.runs:
            return
        run = self.runs[-1]
        if state in (self.LOW_COUNT, self.HIGH_COUNT):
            run["low" if state == self.LOW_COUNT else "high"]["span_fs"] = [sampled, None]
        if previous in (self.LOW_COUNT, self.HIGH_COUNT) and state != self.IDLE:
            level = run["low" if previous == self.LOW_COUNT else "high"]
            level["span_fs"][1] = sampled
            level["model"] = self._edges(harness, *level["span_fs"])
            name = "count_low" if previous == self.LOW_COUNT else "count_high"
            level["rtl"] = harness._read(name, getattr(unit, name))
        if state == self.FINISHED:
            run.update({
                "done": True,
                "end_s": harness.now,
                "no_edge": bool(harness._read("no_edge", unit.no_edge)),
                "nint": harness._read("nint", unit.nint),
                "kind": KINDS[harness._read("kind", unit.kind)],
                "trim": harness._read("trim", unit.trim),
                "limit": bool(harness._read("limit", unit.limit)),
                "difference": unit.difference.value.to_signed(),
            })


def calibration_constants(dut):
    """K of each channel kind, from the parameters of the RTL's gain_trim."""
    arithmetic = dut.calibration.arithmetic
    names = {"integer": "K_INTEGER", "fixed": "K_FIXED", "spread": "K_SPREAD", "pair": "K_PAIR"}
    return {kind: int(getattr(arithmetic, name).value) for kind, name in names.items()}


def check_calibration(run, constants):
    """Problems (strings) of one calibration's record against the model's own counts and the
    trim arithmetic in Python; an empty list when the RTL agrees."""
    problems = []
    if not run["done"] or run["no_edge"]:
        return [f"the calibration did not finish with both counts: {run}"]
    counts = {}
    for name in ("low", "high"):
        level = run[name]
        if level.get("rtl") is None or level.get("model") is None:
            return [f"no {name} count in {run}"]
        if level["rtl"] != level["model"]:
            problems.append(f"{name} count {level['rtl']} in the RTL, {level['model']} fb edges "
                            "in the model over its span")
        counts[name] = level["model"]
    code, limit, difference = trim_arithmetic(counts["low"], counts["high"], run["nint"],
                                              constants[run["kind"]])
    register = max(min(difference, 511), -512)
    if (run["trim"], run["limit"], run["difference"]) != (code, limit, register):
        problems.append(f"RTL trim {run['trim']}, limit {run['limit']}, D {run['difference']}; "
                        f"Python {code}, {limit}, {register} from the model's counts")
    return problems


def trim_codes(cases, folder):
    """Runs rtl/gain_trim.sv alone in Icarus on each (count_low, count_high, nint, kind) and
    returns (code, limit, D) for each, with K of each kind as the RTL holds it.

    kind is a name of KINDS or its index. Fails on a build warning, an unknown output or a
    result missing or left over.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    rows = []
    for case in cases:
        count_low, count_high, nint, kind = case
        kind = KINDS.index(kind) if isinstance(kind, str) else int(kind)
        if not (0 <= int(count_low) < 4096 and 0 <= int(count_high) < 4096
                and 0 <= int(nint) < 32 and 0 <= kind < len(KINDS)):
            raise HarnessError(f"trim case {case!r} does not fit the ports")
        rows.append(f"{int(count_low)} {int(count_high)} {int(nint)} {kind}\n")
    if not rows:
        raise HarnessError("no trim case to run")
    program = folder / "gain_trim.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s",
                            "gain_trim_bench", "-o", str(program), str(TRIM_BENCH),
                            *[str(path) for path in TRIM_SOURCES]],
                           capture_output=True, text=True)
    message = (build.stdout + build.stderr).strip()
    if build.returncode != 0 or message:
        raise HarnessError(f"iverilog failed or warned on the trim bench: {message}")
    stimulus = folder / "trim_cases.txt"
    stimulus.write_text("".join(rows))
    run = subprocess.run(["vvp", "-n", str(program), f"+stimulus={stimulus}"], cwd=folder,
                         capture_output=True, text=True)
    (folder / "trim.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise HarnessError(f"the trim bench exited with {run.returncode}: {run.stderr.strip()}")
    return parse_trim(run.stdout, len(rows))


def parse_trim(text, cases):
    """(code, limit, D) of each case and K of each kind from the trim bench's output.

    Fails unless the output holds one line of constants and exactly one result a case.
    """
    results, constants = [], []
    for line in text.splitlines():
        words = line.split()
        if words[:1] not in (["constants"], ["trim"]):
            continue
        numbers = words[1:]
        if not all(word.lstrip("-").isdigit() for word in numbers):
            raise HarnessError(f"unreadable trim line {line!r}")
        if words[0] == "constants" and len(numbers) == len(KINDS):
            constants.append(dict(zip(KINDS, (int(word) for word in numbers))))
        elif words[0] == "trim" and len(numbers) == 4:
            code, limit, difference = (int(word) for word in numbers[:3])
            if not (0 <= code <= 127 and limit in (0, 1) and -512 <= difference <= 511):
                raise HarnessError(f"unreadable trim line {line!r}")
            results.append((code, bool(limit), difference))
        else:
            raise HarnessError(f"unreadable trim line {line!r}")
    if len(constants) != 1 or len(results) != cases:
        raise HarnessError(f"the trim bench gave {len(results)} results for {cases} cases and "
                           f"{len(constants)} lines of constants")
    return results, constants[0]


def trim_code(count_low, count_high, nint, kind, folder):
    """The code, limit flag and count difference D that rtl/gain_trim.sv gives, alone in Icarus."""
    results, _ = trim_codes([(count_low, count_high, nint, kind)], folder)
    return results[0]


# CANCELLATION

class CancelWatch:
    """The cancel logic at every clk_ref rising edge: gain word, limit flag, the code that
    fires in the cycle (negative when it sinks), and the s~ (2^-10) and gain that the next code
    is made of."""

    def __init__(self, harness):
        self.times = []
        self.gains = []
        self.limits = []
        self.codes = []
        self.sums = []
        self.gains_used = []
        harness.on_ref.append(self)

    def __call__(self, harness):
        cancel = harness.dut.cancel
        self.times.append(harness.now)
        self.gains.append(harness._read("gain", cancel.gain))
        self.limits.append(harness._read("limit", cancel.limit))
        self.codes.append(harness.dac_code)
        self.sums.append(cancel.sum.value.to_signed())
        self.gains_used.append(harness._read("gain_used", cancel.gain_used))

    def since(self, start, stop=math.inf):
        """Times and gains from start to stop (s) as arrays."""
        times = np.array(self.times)
        keep = (times >= start) & (times < stop)
        return times[keep], np.array(self.gains)[keep]

    def shaping_errors(self):
        """Each code less gain / 256 * 16 * s~ of the values it was made of, in LSBs. A code
        sinks for s~ > 0, so it counts here with the sign of s~."""
        codes = -np.array(self.codes[1:], dtype=float)
        wanted = np.array(self.gains_used[:-1]) * np.array(self.sums[:-1]) / 16384
        return codes - wanted


def gain_settling(times, gains, start, hold, tolerance, value=None):
    """Settled gain and settling time (s from start) of the gain words from start on.

    The settled value is value, or else the mean over the last hold seconds, and the gain has
    settled once it stays within tolerance (a share) of it to the end. The time is None when
    the gain leaves that band inside the last hold seconds.
    """
    times, gains = np.asarray(times, dtype=float), np.asarray(gains, dtype=float)
    if times.ndim != 1 or times.shape != gains.shape or not np.all(np.isfinite(times)) \
            or not np.all(np.isfinite(gains)):
        raise HarnessError("times and gains must be finite and of one length")
    if np.any(np.diff(times) <= 0):
        raise HarnessError("times do not rise")
    if not (0 < tolerance < 1 and hold > 0):
        raise HarnessError(f"tolerance {tolerance} or hold {hold} s is unusable")
    keep = times >= start
    times, gains = times[keep], gains[keep]
    if times.size < 2 or times[-1] - times[0] < 2 * hold:
        raise HarnessError(f"{times.size} samples from {start} s do not span twice the hold")
    window = times >= times[-1] - hold
    value = float(gains[window].mean()) if value is None else float(value)
    if not value > 0:
        raise HarnessError(f"settled gain {value} is not positive")
    outside = np.flatnonzero(np.abs(gains - value) > tolerance * value)
    if outside.size == 0:
        return value, 0.0
    last = outside[-1]
    if window[last]:
        return value, None
    return value, float(times[last + 1] - start)


# MODE SWITCHES

class FbWatch:
    """The fb-domain datapath at every fb edge: ramp fraction, swept fraction, overloads, and
    the sequencer state seen at the last clk_ref edge."""

    def __init__(self, harness):
        self.overloads = 0
        self.ramp = []
        self.fractions = []
        self.sweeping = []
        self.mods = []
        self.states = []
        harness.on_fb.append(self)

    def __call__(self, harness):
        dut = harness.dut
        self.overloads += harness._read("overload", dut.modulator.overload)
        self.ramp.append(harness._read("fraction", dut.ramp.fraction))
        self.fractions.append(harness._read("k", dut.profile.k))
        self.sweeping.append(harness._read("sweeping", dut.profile.sweeping))
        self.mods.append(harness._read("mod"))
        self.states.append(harness.status.get("state"))


def _span(values):
    changes = np.flatnonzero(np.diff(np.asarray(values)) != 0)
    return int(changes[-1] - changes[0] + 1) if changes.size else 0


async def spread_on_off_run(harness, nint=15, frac=0.5, sweep_share=0.5):
    """A fixed fraction locked, spread on, and spread off sweep_share into the triangle."""
    code = fraction_code(frac)
    start_result = await cold_start_run(harness, nint, code)
    if harness.status["lock"] != 1:
        return {"locked": False, "cold_start": start_result, "slips": None}
    watch = FbWatch(harness)
    switched = harness.now
    await harness.write(CTRL, control_word(True, True, True))
    period = 8000
    await harness.run(until=lambda: sum(watch.sweeping) > period * sweep_share, duration=60e-6)
    off_request = len(watch.fractions)
    await harness.write(CTRL, control_word(True, False, True))
    await harness.run(until=lambda: len(watch.sweeping) > off_request + 10
                      and not any(watch.sweeping[-10:]), duration=60e-6)
    await harness.run(duration=1e-6)
    fractions = np.array(watch.fractions)
    sweeping = np.array(watch.sweeping, dtype=bool)
    on = np.flatnonzero(sweeping)
    after = fractions[on[-1] + 1:] if on.size else fractions[:0]
    return {
        "locked": True,
        "cold_start": start_result,
        "slips": harness.slips_after(switched),
        "overloads": watch.overloads,
        "lost_lock": harness.ever("lock", 0, switched),
        "kept": {name: not harness.moved(name, switched) for name in ("band", "trim")},
        "released_trims": harness.released_trims,
        "recalibrated": harness.ever("cal_low", 1, switched),
        "new_searches": harness.ever("state", 2, switched),
        "sweep_cycles": int(on[-1] - on[0] + 1) if on.size else 0,
        "sweep_gaps": int(np.count_nonzero(~sweeping[on[0]:on[-1] + 1])) if on.size else 0,
        "starts_at_top": bool(on.size and fractions[on[0]] == code),
        "ends_at_top": bool(after.size and np.all(after == code)),
        "depth": int(code - fractions.min()),
        "off_requested_at_cycle": int(off_request - (on[0] if on.size else 0)),
        "stopped_codes": harness.stopped_codes,
        "max_error_s": float(np.abs(harness.errors_after(switched)[1]).max()),
    }


async def integer_spread_run(harness, nint=15, frac=0.9, start_fractional=False, legs=None,
                             dwell=SWITCH_DWELL):
    """Integer mode and spread mode into each other by the ramp, with the loop closed.

    The band search aims at the middle of the pair. legs lists the modes to switch to in turn
    (True for spread), by default the other mode and back.
    """
    code = fraction_code(frac)
    legs = (not start_fractional, start_fractional) if legs is None else legs
    start_result = await cold_start_run(harness, nint, code, spread=True, pair=True,
                                        fractional=start_fractional)
    if harness.status["lock"] != 1:
        return {"locked": False, "cold_start": start_result, "slips": None}
    watch = FbWatch(harness)
    switched = harness.now
    results = []
    for fractional in legs:
        begin = len(watch.ramp)
        await harness.write(CTRL, control_word(True, True, fractional, True))
        target = code if fractional else 0

        def arrived():
            return (len(watch.ramp) > begin + 8 and watch.ramp[-1] == target
                    and not harness._read("ramping", harness.dut.ramp.ramping))

        await harness.run(until=arrived, duration=80e-6)
        done = arrived()
        # The code follows the modulator's state two cycles on.
        await harness.run(duration=4 / harness.fit.f_ref)
        fired = harness.fired_codes
        await harness.run(duration=dwell)
        ramp = np.array(watch.ramp[begin:])
        sweeping = np.array(watch.sweeping[begin:], dtype=bool)
        moving = np.flatnonzero(np.diff(ramp) != 0)
        last_move = moving[-1] + 1 if moving.size else 0
        results.append({
            "to": "spread" if fractional else "integer",
            "arrived": done,
            "ramp_cycles": _span(ramp),
            "largest_step": int(np.abs(np.diff(ramp)).max()) if ramp.size > 1 else 0,
            "swept_before_ramp": bool(moving.size and sweeping[:moving[0] + 1].any()),
            "sweeps_after": bool(sweeping[last_move:].any()),
            "mod_after": int(np.count_nonzero(watch.mods[begin + last_move + 2:])),
            "codes_after": harness.fired_codes - fired,
        })
    return {
        "locked": True,
        "cold_start": start_result,
        "slips": harness.slips_after(switched),
        "overloads": watch.overloads,
        "lost_lock": harness.ever("lock", 0, switched),
        "kept": {name: not harness.moved(name, switched) for name in ("band", "trim")},
        "released_trims": harness.released_trims,
        "recalibrated": harness.ever("cal_low", 1, switched),
        "new_searches": harness.ever("state", 2, switched),
        "legs": results,
        "max_error_s": float(np.abs(harness.errors_after(switched)[1]).max()),
        "stopped_codes": harness.stopped_codes,
    }


# SIMULATOR

def build(folder):
    """Compiles sscg_ctrl for cocotb into folder/sim_build."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=[str(path) for path in SOURCES], hdl_toplevel=TOP,
                 build_dir=str(Path(folder) / "sim_build"), timescale=("1ns", "1fs"),
                 build_args=["-Wall"], always=True, log_file=str(Path(folder) / "build.log"))
    log = (Path(folder) / "build.log").read_text()
    if "warning" in log.lower() or "error" in log.lower():
        raise HarnessError(f"iverilog warned or failed:\n{log}")
    return runner


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_tests(folder, module, testcase=None, environment=None):
    """Runs cocotb tests of module on sscg_ctrl in folder and returns {test: passed}, with
    the CPU seconds of the build and the simulation in folder/cpu_seconds.

    A missing or unreadable results file raises HarnessError.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = child_cpu()
    runner = build(folder)
    # The runner hands the simulator's Python this process's own sys.path.
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    results = folder / "results.xml"
    if results.exists():
        results.unlink()
    runner.test(test_module=module, hdl_toplevel=TOP, testcase=testcase, test_dir=str(folder),
                build_dir=str(folder / "sim_build"), results_xml=str(results), seed=1,
                extra_env=dict(environment or {}), log_file=str(folder / "sim.log"))
    (folder / "cpu_seconds").write_text(f"{child_cpu() - started:.2f}\n")
    return read_results(results)


def read_results(path):
    """{test name: passed} from a cocotb results file."""
    path = Path(path)
    if not path.is_file():
        raise HarnessError(f"no results file {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise HarnessError(f"{path} is not readable: {error}") from error
    outcome = {}
    for case in tree.getroot().iter("testcase"):
        name = case.get("name")
        if not name:
            raise HarnessError(f"{path} holds a test case without a name")
        failed = case.find("failure") is not None or case.find("error") is not None
        skipped = case.find("skipped") is not None
        outcome[name] = not failed and not skipped
    if not outcome:
        raise HarnessError(f"{path} lists no test")
    return outcome


# JOBS FOR THE MODEL BENCH

def cold_start_job(fit, nint, frac=0, spread=False):
    """A cold start for run_jobs(): reset release to settled and lock asserted.

    frac is the fraction (0 to 1) of a fixed-fraction or spread channel, 0 for integer mode.
    Times are in seconds from reset release.
    """
    return {"kind": "cold_start", "fit": json.loads(fit.to_json()),
            "arguments": {"nint": int(nint), "frac": fraction_code(frac), "spread": bool(spread)}}


def mode_switch_job(fit, nint=15, frac=0.9, spread_nint=15, spread_frac=0.5, spread_on_off=True):
    """Mode switches for run_jobs(): spread on and off at spread_nint + spread_frac, and
    integer nint to spread at nint + frac and back through the ramp. slips adds both runs.
    Without spread_on_off only the ramp is run, and the result holds None for the other run.
    """
    return {"kind": "mode_switch", "fit": json.loads(fit.to_json()),
            "arguments": {"nint": int(nint), "frac": float(frac), "spread_nint": int(spread_nint),
                          "spread_frac": float(spread_frac),
                          "spread_on_off": bool(spread_on_off)}}


def run_jobs(folder, jobs):
    """Runs the jobs one after another in one simulation, each from its own power-up, and
    returns their results in order.

    One simulation saves the build and start-up of each (about 2 CPU seconds). Each result's
    cpu_s is the simulator's CPU for its own run, and folder/cpu_seconds holds the whole.
    """
    if not jobs:
        raise HarnessError("no job to run")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    request = folder / "job.json"
    answer = folder / "result.json"
    if answer.exists():
        answer.unlink()
    request.write_text(json.dumps({"jobs": list(jobs)}, indent=1) + "\n")
    outcome = run_tests(folder, "model.rtl", testcase="job", environment={"RTL_JOB": str(request)})
    if outcome != {"job": True} or not answer.is_file():
        raise HarnessError(f"the runs in {folder} failed, see its sim.log")
    results = json.loads(answer.read_text())
    if not isinstance(results, list) or len(results) != len(jobs):
        raise HarnessError(f"{answer} holds no result for every run")
    return results


def cold_start(fit, folder, nint, frac=0, spread=False):
    """One cold start in its own simulation, as cold_start_job() describes it."""
    return run_jobs(folder, [cold_start_job(fit, nint, frac, spread)])[0]


def mode_switch(fit, folder, nint=15, frac=0.9, spread_nint=15, spread_frac=0.5,
                spread_on_off=True):
    """The mode switches in their own simulation, as mode_switch_job() describes them."""
    return run_jobs(folder, [mode_switch_job(fit, nint, frac, spread_nint, spread_frac,
                                             spread_on_off)])[0]


async def _run(dut, kind, fit, arguments, origin_fs):
    """One job from its own power-up at origin_fs; returns its result and the end (fs)."""
    harness = Harness(dut, fit, origin_fs=origin_fs)
    if kind == "cold_start":
        result = await cold_start_run(harness, arguments["nint"], arguments["frac"],
                                      arguments["spread"])
    elif kind == "mode_switch":
        spread = None
        if arguments.get("spread_on_off", True):
            spread = await spread_on_off_run(harness, arguments["spread_nint"],
                                             arguments["spread_frac"])
            harness = Harness(dut, fit, origin_fs=harness.now_fs)
        ramp = await integer_spread_run(harness, arguments["nint"], arguments["frac"])
        runs = [run for run in (spread, ramp) if run is not None]
        slips = None if any(run["slips"] is None for run in runs) \
            else sum(run["slips"] for run in runs)
        result = {"slips": slips, "spread_on_off": spread, "integer_spread": ramp}
    else:
        raise HarnessError(f"unknown job {kind!r}")
    return result, harness.now_fs


@cocotb.test()
async def job(dut):
    request = json.loads(Path(os.environ["RTL_JOB"]).read_text())
    results = []
    origin_fs = 0
    for entry in request["jobs"]:
        fit = Fit.from_text(json.dumps(entry["fit"]))
        began = time.process_time()
        result, origin_fs = await _run(dut, entry["kind"], fit, entry["arguments"], origin_fs)
        result["cpu_s"] = time.process_time() - began
        results.append(result)
    (Path(os.environ["RTL_JOB"]).parent / "result.json").write_text(
        json.dumps(results, indent=1) + "\n")
