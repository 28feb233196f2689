import json
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy as np

BANDS = 16
F_REF = 250e6
REQUIRED = ("corner", "vdd", "vctrl", "band_hz", "i_unit", "r1", "c1", "c2", "reset_width")
RESIDUAL = 0.01  # largest share by which a band's polynomial may miss its own points
TRIM_CODES = 128
TRIM_BASE = 40  # fins always on; a code c switches on c more of the 80-fin reference's


def ideal_trim():
    """The pump unit's trim t(c) = (40 + c) / 80 for every 7-bit code c."""
    return (TRIM_BASE + np.arange(TRIM_CODES)) / 80.0


class FitError(ValueError):
    pass


def _polynomial(voltages, frequencies):
    """Coefficients, highest power first, of the least-squares polynomial f(v) of degree up to 3."""
    degree = min(3, voltages.size - 1)
    return np.polyfit(voltages, frequencies, degree)


@dataclass
class Fit:
    """Parameters of the loop at one corner, as the block benches measured them.

    The ring of band b runs at band_hz[b, j] with the control at vctrl[j]. The pump sources
    i_up(v) = (icp + 4) i_unit up_scale(v) into the filter while up is set, and sinks
    i_dn(v) = (icp + 4) i_unit dn_scale(v) while dn is set; up and dn rise up_delay and dn_delay
    after their edges and fall reset_width after both are set. The filter is R1 in series with C1,
    beside C2. In hold the pump is steered away, and the level source drives both vctrl and the
    R1 to C1 node to vmid, or to vmid - delta_v and vmid + delta_v for the calibration's counts,
    relaxing with tau_cal. r_hold is the measured hold switch, which the model no longer uses.
    The pump's unit scales with its trim code c as trim_ratio[c] / trim_ratio[trim_fit], where
    trim_fit is the code at which i_unit and the charge table were measured.
    """

    corner: str
    vdd: float
    vctrl: np.ndarray  # V, grid shared by every band
    band_hz: np.ndarray  # Hz, one row a band, band 0 fastest
    i_unit: float  # A
    r1: float  # ohm
    c1: float  # F
    c2: float  # F
    reset_width: float  # s
    up_scale: np.ndarray = None  # on the vctrl grid, default 1
    dn_scale: np.ndarray = None
    up_delay: float = 0.0  # s
    dn_delay: float = 0.0  # s
    divider_delay: float = 0.0  # s, ring edge to fb edge
    latency: int = 1  # divisions from a mod value to the division it stretches
    window: tuple = (0.2, None)  # V, None for vdd - 0.2
    vmid: float = None  # V, default vdd / 2
    r_hold: float = 2e3  # ohm, hold switch
    delta_v: float = 0.07  # V, calibration levels either side of vmid
    tau_cal: float = 60e-9  # s, level source's settling of vctrl and the R1 to C1 node
    trim_ratio: np.ndarray = None  # t(c) for codes 0 to 127, default (40 + c) / 80
    trim_fit: int = TRIM_BASE  # code at which the pump was measured
    bias_tau_hold: float = 20e-9  # s, ring bias settling with its filter shorted
    bias_tau_open: float = 8e-6  # s, ring bias settling through its 20 kHz filter
    f_ref: float = F_REF  # Hz
    charge_error: np.ndarray = None  # s, phase errors of the measured charge table
    charge: np.ndarray = None  # C, net charge into the filter a cycle at each error
    charge_icp: int = 11  # code and control voltage at which the table was measured
    charge_vctrl: float = None  # V, default vmid
    measured_bands: list = None  # bands whose whole curve was measured, default all
    source: str = ""  # the run that made it
    _coefficients: list = field(default=None, repr=False)

    def __post_init__(self):
        self.vctrl = np.asarray(self.vctrl, dtype=float)
        self.band_hz = np.asarray(self.band_hz, dtype=float)
        if self.vctrl.ndim != 1 or self.vctrl.size < 2 or np.any(np.diff(self.vctrl) <= 0):
            raise FitError("vctrl must be an increasing grid of at least two voltages")
        if self.band_hz.shape != (BANDS, self.vctrl.size):
            raise FitError(f"band_hz must be {BANDS} rows of {self.vctrl.size}, not {self.band_hz.shape}")
        if not np.all(np.isfinite(self.band_hz)) or np.any(self.band_hz <= 0):
            raise FitError("a band frequency is not positive and finite")
        for name in ("up_scale", "dn_scale"):
            value = getattr(self, name)
            value = np.ones(self.vctrl.size) if value is None else np.asarray(value, dtype=float)
            if value.shape != self.vctrl.shape or np.any(value <= 0):
                raise FitError(f"{name} must be positive on the vctrl grid")
            setattr(self, name, value)
        for name in ("vdd", "i_unit", "r1", "c1", "c2", "f_ref", "bias_tau_hold", "bias_tau_open",
                     "delta_v", "tau_cal"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and np.isfinite(value) and value > 0):
                raise FitError(f"{name} must be a positive number, not {value!r}")
        if not 0 <= self.reset_width < 1 / self.f_ref:
            raise FitError(f"reset_width {self.reset_width} s is not inside a reference period")
        if self.vmid is None:
            self.vmid = self.vdd / 2
        self._check_trim()
        if self.charge_vctrl is None:
            self.charge_vctrl = self.vmid
        self.measured_bands = (list(range(BANDS)) if self.measured_bands is None
                               else sorted({self._band(b) for b in self.measured_bands}))
        self._check_charge()
        low, high = self.window
        self.window = (float(low), float(self.vdd - 0.2 if high is None else high))
        self._coefficients = [_polynomial(self.vctrl, row) for row in self.band_hz]
        for band, (row, coefficients) in enumerate(zip(self.band_hz, self._coefficients)):
            miss = np.max(np.abs(np.polyval(coefficients, self.vctrl) / row - 1))
            if miss > RESIDUAL:
                raise FitError(f"band {band}'s cubic misses its points by {100 * miss:.2f} %")

    # RING

    def frequency(self, band, v):
        """Ring frequency (Hz) of band at control voltage v, from the band's fitted polynomial.

        Outside the measured grid the curve goes on along its end tangent.
        """
        coefficients = self._coefficients[self._band(band)]
        low, high = self.vctrl[0], self.vctrl[-1]
        if v < low or v > high:
            edge = low if v < low else high
            value = float(np.polyval(coefficients, edge))
            slope = float(np.polyval(np.polyder(coefficients), edge))
            return max(value + slope * (v - edge), 0.0)
        return max(float(np.polyval(coefficients, v)), 0.0)

    def kvco(self, band, v):
        """Local gain df/dv (Hz/V) of band at v."""
        coefficients = self._coefficients[self._band(band)]
        v = min(max(v, self.vctrl[0]), self.vctrl[-1])
        return float(np.polyval(np.polyder(coefficients), v))

    def coefficients(self, band):
        return self._coefficients[self._band(band)]

    def falling_below(self, band, points=601):
        """The highest control voltage of the window at which band's fitted curve still falls,
        or None where it rises over the whole window."""
        low, high = self.window
        grid = np.linspace(low, high, points)
        slope = np.polyval(np.polyder(self.coefficients(band)), grid)
        falling = np.flatnonzero(slope <= 0)
        return float(grid[falling[-1]]) if falling.size else None

    def _band(self, band):
        band = int(band)
        if not 0 <= band < BANDS:
            raise FitError(f"band {band} is outside 0 to {BANDS - 1}")
        return band

    # PUMP

    def pump_current(self, icp):
        if not 0 <= int(icp) <= 15:
            raise FitError(f"icp {icp} is outside 0 to 15")
        return (int(icp) + 4) * self.i_unit

    def scales(self, v):
        """UP and DN current scales at control voltage v."""
        return (float(np.interp(v, self.vctrl, self.up_scale)),
                float(np.interp(v, self.vctrl, self.dn_scale)))

    # TRIM AND CALIBRATION LEVELS

    def _check_trim(self):
        ratio = ideal_trim() if self.trim_ratio is None else np.asarray(self.trim_ratio, dtype=float)
        if ratio.shape != (TRIM_CODES,) or not np.all(np.isfinite(ratio)) or np.any(ratio <= 0):
            raise FitError(f"trim_ratio must be {TRIM_CODES} positive values, one a code")
        self.trim_ratio = ratio
        if isinstance(self.trim_fit, bool) or not isinstance(self.trim_fit, (int, np.integer)) \
                or not 0 <= self.trim_fit < TRIM_CODES:
            raise FitError(f"trim_fit {self.trim_fit!r} is not a code from 0 to {TRIM_CODES - 1}")
        self.trim_fit = int(self.trim_fit)
        if not 0 < self.vmid - self.delta_v < self.vmid + self.delta_v < self.vdd:
            raise FitError(f"vmid +- delta_v ({self.vmid:.3f} +- {self.delta_v:.3f} V) leaves "
                           "the supply")

    def trim_scale(self, code):
        """Pump unit at trim code over the unit that the fit measured."""
        if isinstance(code, bool) or not 0 <= int(code) < TRIM_CODES or int(code) != code:
            raise FitError(f"trim code {code!r} is outside 0 to {TRIM_CODES - 1}")
        return float(self.trim_ratio[int(code)] / self.trim_ratio[self.trim_fit])

    def level(self, step):
        """Voltage (V) that the level source holds for step -1 (cal_low), 0 or +1 (cal_high)."""
        if step not in (-1, 0, 1):
            raise FitError(f"level step {step!r} is not -1, 0 or 1")
        return self.vmid + step * self.delta_v

    # MEASURED CHARGE AGAINST PHASE

    def _check_charge(self):
        if self.charge_error is None and self.charge is None:
            return
        if self.charge_error is None or self.charge is None:
            raise FitError("charge_error and charge come together")
        self.charge_error = np.asarray(self.charge_error, dtype=float)
        self.charge = np.asarray(self.charge, dtype=float)
        if (self.charge_error.ndim != 1 or self.charge_error.shape != self.charge.shape
                or self.charge_error.size < 3):
            raise FitError("the charge table needs three or more errors with one charge each")
        if not (np.all(np.isfinite(self.charge_error)) and np.all(np.isfinite(self.charge))):
            raise FitError("the charge table holds a value that is not finite")
        if np.any(np.diff(self.charge_error) <= 0):
            raise FitError("the charge table's errors must increase")
        if not (self.charge_error[0] < 0 < self.charge_error[-1]):
            raise FitError("the charge table must span zero error")
        if np.any(np.diff(self.charge) <= 0):
            raise FitError("the measured charge does not rise with the phase error")
        self.pump_current(self.charge_icp)

    def ideal_charge(self, error, icp, v):
        """Charge a cycle (C) of the event model's own pulses for a phase error (fb less ref)."""
        up_scale, dn_scale = self.scales(v)
        unit = self.pump_current(icp)
        up_rise = self.up_delay
        dn_rise = error + self.dn_delay
        reset = max(up_rise, dn_rise) + self.reset_width
        return unit * (up_scale * (reset - up_rise) - dn_scale * (reset - dn_rise))

    def charge_correction(self, error, icp, v):
        """Measured less ideal charge (C) at a phase error, scaled from the table's code and
        control voltage to these by the pump current; the ends of the table hold outside it."""
        if self.charge is None:
            return 0.0
        edge = min(max(error, self.charge_error[0]), self.charge_error[-1])
        measured = float(np.interp(edge, self.charge_error, self.charge))
        table = measured - self.ideal_charge(edge, self.charge_icp, self.charge_vctrl)
        here = self.pump_current(icp) * sum(self.scales(v))
        there = self.pump_current(self.charge_icp) * sum(self.scales(self.charge_vctrl))
        return table * here / there

    def charge_gain(self, icp, v, span=30e-12):
        """Charge a cycle per second of phase error (A) near the zero-charge error."""
        up_scale, dn_scale = self.scales(v)
        unit = self.pump_current(icp)
        if self.charge is None:
            return unit * (up_scale + dn_scale) / 2
        zero = self.zero_charge_error()
        near = np.abs(self.charge_error - zero) <= span
        if np.count_nonzero(near) < 2:
            below = np.searchsorted(self.charge_error, zero)
            near = np.zeros(self.charge_error.size, dtype=bool)
            near[max(below - 1, 0): below + 1] = True
        slope = float(np.polyfit(self.charge_error[near], self.charge[near], 1)[0])
        there = self.pump_current(self.charge_icp) * sum(self.scales(self.charge_vctrl))
        return slope * unit * (up_scale + dn_scale) / there

    def average_charge_gain(self, icp, v, low, high):
        """Charge a cycle per second of phase error (A) averaged over errors from low to high:
        the chord of the measured table between them, scaled as charge_gain."""
        if not (np.isfinite(low) and np.isfinite(high) and low < high):
            raise FitError(f"errors {low!r} to {high!r} s are not a range")
        if self.charge is None:
            return self.charge_gain(icp, v)
        if low < self.charge_error[0] or high > self.charge_error[-1]:
            raise FitError(f"errors {low * 1e12:.1f} to {high * 1e12:.1f} ps reach outside the "
                           "measured table")
        charge = np.interp([low, high], self.charge_error, self.charge)
        slope = float((charge[1] - charge[0]) / (high - low))
        up_scale, dn_scale = self.scales(v)
        there = self.pump_current(self.charge_icp) * sum(self.scales(self.charge_vctrl))
        return slope * self.pump_current(icp) * (up_scale + dn_scale) / there

    def zero_charge_error(self):
        """Phase error (s) at which the measured table delivers no net charge."""
        if self.charge is None:
            raise FitError("the fit holds no measured charge table")
        if not self.charge[0] < 0 < self.charge[-1]:
            raise FitError("the measured charge does not change sign over the table")
        return float(np.interp(0.0, self.charge, self.charge_error))

    # FILES

    def to_json(self, path=None):
        data = {}
        for item in fields(self):
            if item.name.startswith("_"):
                continue
            value = getattr(self, item.name)
            data[item.name] = value.tolist() if isinstance(value, np.ndarray) else value
        data["window"] = list(self.window)
        text = json.dumps(data, indent=1) + "\n"
        if path is not None:
            Path(path).write_text(text)
        return text

    @classmethod
    def from_json(cls, path):
        """A Fit from a JSON file; every field without a default must be present."""
        return cls.from_text(Path(path).read_text())

    @classmethod
    def from_text(cls, text):
        try:
            data = json.loads(text)
        except json.JSONDecodeError as error:
            raise FitError(f"fit is not JSON: {error}") from error
        if not isinstance(data, dict):
            raise FitError("fit must be a JSON object")
        known = {item.name for item in fields(cls) if not item.name.startswith("_")}
        unknown = set(data) - known
        if unknown:
            raise FitError(f"unknown fit fields {sorted(unknown)}")
        missing = set(REQUIRED) - set(data)
        if missing:
            raise FitError(f"fit lacks {sorted(missing)}")
        if "window" in data:
            data["window"] = tuple(data["window"])
        try:
            return cls(**data)
        except (TypeError, ValueError) as error:
            raise FitError(f"fit fields unusable: {error}") from error

    @classmethod
    def synthetic(cls, fastest_hz=5.2e9, step=0.06, span=0.13, vdd=0.7, i_unit=2.5e-6,
                  r1=14.5e3, c1=7.6e-12, c2=0.76e-12, reset_width=40e-12, corner="made-up", **options):
        """A made-up ring whose band b spans span over the window, each band step times slower.

        Band 0 at the top of the window runs at fastest_hz; the tuning curve is linear in v.
        """
        low, high = 0.2, vdd - 0.2
        vctrl = np.linspace(low, high, 7)
        tops = fastest_hz * (1 + step) ** -np.arange(BANDS)
        bottoms = tops / (1 + span)
        band_hz = bottoms[:, None] + (tops - bottoms)[:, None] * (vctrl - low) / (high - low)
        options.setdefault("source", "synthetic")
        return cls(corner=corner, vdd=vdd, vctrl=vctrl, band_hz=band_hz, i_unit=i_unit, r1=r1,
                   c1=c1, c2=c2, reset_width=reset_width, **options)
