import math
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import measure  # noqa: E402
import ngspice  # noqa: E402
import qsense  # noqa: E402
from measure import MeasurementError  # noqa: E402
from model import blocks, noise  # noqa: E402
from model.noise import NoiseError  # noqa: E402

DECK = Path(__file__).resolve().parent / "qsense_noise.sp"
RAW = "qsense_noise.raw"
# The zeroing takes out what lies below the band, and the later stages and the decision delay
# bound it above. The first stage's output noise is referred to vctrl by its gain at the lower
# edge, where the gain is flat.
BAND = (50e6, 2e9)  # Hz


class SenseNoise(NamedTuple):
    sigma: float  # V rms at vctrl, the two parts below in rms
    stage: float  # V rms, the first stage's output noise over BAND referred to vctrl
    ktc: float  # V rms, kT/C of the input capacitor
    gain: float  # vctrl to the first stage's output at BAND[0]
    filter_values: tuple  # C1, C2 (F) and R1 (ohm) of the filter the comparator reads
    cpu: float  # s


def stage_noise(raw, band=BAND):
    """rms output noise of a .noise run over band, referred to its input by the gain at the
    band's lower edge, and that gain."""
    missing = [name for name in ("frequency", "onoise_spectrum", "inoise_spectrum") if name not in raw]
    if missing:
        raise MeasurementError("the noise run holds no " + ", ".join(missing))
    frequency = measure.vector("frequency", raw["frequency"])
    output = measure.vector("output noise", raw["onoise_spectrum"])
    referred = measure.vector("input noise", raw["inoise_spectrum"])
    if output.shape != frequency.shape or referred.shape != frequency.shape:
        raise MeasurementError("the noise run's vectors differ in length")
    if np.any(output <= 0) or np.any(referred <= 0):
        raise MeasurementError("a noise density is not positive")
    low, high = band
    try:
        power = noise.integrate(frequency, output ** 2, low, high)
    except NoiseError as error:
        raise MeasurementError(f"the noise run is unusable: {error}") from error
    gain = float(np.exp(np.interp(math.log(low), np.log(frequency), np.log(output / referred))))
    if not gain > 1:
        raise MeasurementError(f"the first stage's gain at {low / 1e6:.0f} MHz is {gain:.3g}")
    return math.sqrt(power) / gain, gain


def fold(stage, ktc):
    """Input noise of the comparator: the first stage and kT/C in rms."""
    for name, value in (("stage noise", stage), ("kT/C", ktc)):
        if not (math.isfinite(value) and value > 0):
            raise MeasurementError(f"{name} {value!r} V is not positive")
    return math.hypot(stage, ktc)


def input_noise(corner, folder):
    """The comparator's input noise at the corner, from the noise deck of qsense on the filter
    in hold, with kT/C of its input capacitor from the corner's netlist, and the filter's
    element values that the same run printed."""
    folder = Path(folder)
    netlist = Path(corner.netlist).read_text()
    elements = blocks.lpf_elements(netlist)
    corner.write_includes(folder)
    (folder / RAW).unlink(missing_ok=True)
    result = ngspice.run(DECK, folder, DECK.stem)
    stage, gain = stage_noise(ngspice.read_raw(folder / RAW))
    values = blocks.lpf_values(elements, blocks.element_values(result.log))
    capacitance = qsense.input_capacitance(netlist, corner.cscale)
    ktc = qsense.ktc_noise(corner.temp, capacitance)
    return SenseNoise(fold(stage, ktc), stage, ktc, gain,
                      (values["c1"], values["c2"], values["r1"]), result.cpu_seconds)


def describe(sensed):
    return (f"comparator input noise {sensed.sigma * 1e6:.1f} uV rms: first stage "
            f"{sensed.stage * 1e6:.1f} uV from {BAND[0] / 1e6:.0f} MHz to {BAND[1] / 1e9:.0f} GHz "
            f"(gain {sensed.gain:.2f}), kT/C {sensed.ktc * 1e6:.1f} uV; {sensed.cpu:.1f} s CPU")
