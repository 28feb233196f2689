import subprocess
from pathlib import Path

import numpy as np
import pytest

import cosim
import ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VDD = 0.7
PERIOD = 4e-9
FIRST_EDGE = 1e-9
CLOCK_EDGE = 20e-12
ONE = 1 << 20
RESET_CYCLES = 4
# the reference cycles of tests/cases/cosim.sp, about 7 s of CPU, most of it in the kit buffer
CYCLES = 300


# SYNTHETIC WAVEFORMS

def waveform(bits, delay, edge=15e-12):
    """A clock and a mod that takes bit i a delay after rising edge i, as PWL samples."""
    times, clock, mod = [0.0], [0.0], [0.0]
    level = 0.0
    mod_times, mod_levels = [0.0], [0.0]
    for index, bit in enumerate(bits):
        start = FIRST_EDGE + index * PERIOD
        times += [start, start + CLOCK_EDGE, start + PERIOD / 2, start + PERIOD / 2 + CLOCK_EDGE]
        clock += [0.0, VDD, VDD, 0.0]
        mod_times += [start + delay, start + delay + edge]
        mod_levels += [level, bit * VDD]
        level = bit * VDD
    grid = np.union1d(np.array(times), np.array(mod_times))
    grid = np.append(grid, grid[-1] + PERIOD)
    return grid, np.interp(grid, times, clock), np.interp(grid, mod_times, mod_levels)


PATTERN = np.array([1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1, 1, 0, 0, 1, 0])


def test_mod_bits_known_answer():
    time, clock, mod = waveform(PATTERN, 50e-12)
    assert np.array_equal(cosim.mod_bits(time, clock, mod, VDD / 2), PATTERN[:-1])


def test_mod_bits_sees_a_late_launch_one_edge_later():
    # Launched a period late, each bit is read one edge later.
    time, clock, mod = waveform(PATTERN, PERIOD + 50e-12)
    bits = cosim.mod_bits(time, clock, mod, VDD / 2)
    assert np.array_equal(bits, np.concatenate([[0], PATTERN[:-2]]))
    assert not np.array_equal(bits, PATTERN[:-1])


@pytest.mark.parametrize("garble", ["mid_rail", "no_clock", "nan", "short", "threshold"])
def test_mod_bits_rejects_bad_waveforms(garble):
    time, clock, mod = waveform(PATTERN, 50e-12)
    threshold = VDD / 2
    if garble == "mid_rail":
        mod = np.where((time > FIRST_EDGE + 5 * PERIOD) & (time < FIRST_EDGE + 7 * PERIOD),
                       VDD / 2, mod)
    elif garble == "no_clock":
        clock = np.zeros_like(clock)
    elif garble == "nan":
        mod = mod.copy()
        mod[10] = np.nan
    elif garble == "short":
        mod = mod[:-1]
    else:
        threshold = VDD
    with pytest.raises(ValueError):
        cosim.mod_bits(time, clock, mod, threshold)


# MODULATOR INCLUDE

def test_modulator_lines():
    lines = cosim.MODULATOR.read_text().splitlines()
    assert "Acosim_clock [fb] [cosim_clock] cosim_clock_bridge" in lines
    assert any("adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12" in line
               for line in lines)
    assert any(f'd_cosim simulation="ivlng" sim_args=["{cosim.PROGRAM}"] delay=2e-11' in line
               for line in lines)
    assert any("dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1e-11 t_fall=1e-11"
               in line for line in lines)
    assert lines[-1] == f"Xcosim_buffer 0 vdd cosim_drive mod {cosim.BUFFER}"


def test_compiled_program_is_the_one_the_modulator_runs(tmp_path):
    assert cosim.compile_wrapper(tmp_path, 15, ONE // 2, True) == tmp_path / cosim.PROGRAM
    assert (tmp_path / cosim.PROGRAM).is_file()


@pytest.mark.parametrize("arguments", [
    {"n": 32}, {"k0": ONE}, {"k0": -1}, {"spread": 2}, {"program": "Dsm.vvp"},
    {"program": "sub/dsm.vvp"}])
def test_compile_rejects_bad_arguments(tmp_path, arguments):
    values = {"n": 15, "k0": ONE // 2, "spread": 1} | arguments
    with pytest.raises(ValueError):
        cosim.compile_wrapper(tmp_path, **values)


def test_kit_cell():
    text = cosim.kit_cell()
    assert ".subckt BUFx2_ASAP7_75t_R VSS VDD A Y" in text
    devices = [line for line in text.splitlines() if line.startswith("N")]
    assert len(devices) == 6
    assert not any("W=" in line or "$" in line for line in text.splitlines())
    assert text.count(".subckt PM_BUFx2_ASAP7_75t_R%") == 3
    with pytest.raises(ValueError):
        cosim.kit_cell("NOSUCHCELL_ASAP7_75t_R")


# CO-SIMULATION AGAINST PLAIN ICARUS

def cosim_folder(folder, n, k0, spread):
    """The includes of tests/cases/cosim.sp: the tt corner, the kit buffer, the modulator and
    its program."""
    buffer = folder / f"{cosim.BUFFER}.sp"
    buffer.write_text(cosim.kit_cell())
    corner = ngspice.HandCorner("tt", folder, cells=(), extra=[buffer])
    corner.write_includes(folder)
    (folder / cosim.MODULATOR.name).write_text(cosim.MODULATOR.read_text())
    cosim.compile_wrapper(folder, n, k0, spread)


def icarus_reference(folder, n, k0, spread, cycles):
    program = cosim.compile_wrapper(folder, n, k0, spread, program="cosim_bench.vvp",
                                    top="cosim_bench", extra=[ROOT / "tests" / "cosim_bench.sv"])
    process = subprocess.run(["vvp", "-n", str(program), f"+cycles={cycles}"], cwd=folder,
                             capture_output=True, text=True)
    assert process.returncode == 0, process.stderr
    lines = [line.split() for line in process.stdout.splitlines() if line[:1] in "01xz"]
    start = [line for line in process.stdout.splitlines() if line.startswith("start")]
    assert start == ["start 0"]
    assert len(lines) == cycles and not any("x" in "".join(line) for line in lines)
    return np.array([int(line[0]) for line in lines]), np.array([int(line[1]) for line in lines])


def test_cosim_matches_icarus(tmp_path):
    n, k0, spread = 15, 555_555, 1
    cosim_folder(tmp_path, n, k0, spread)
    result = ngspice.run(CASES / "cosim.sp", tmp_path, "cosim")
    wave = result.raw()
    bits = cosim.mod_bits(wave["time"], wave["v(fb)"], wave["v(mod)"], VDD / 2)
    assert bits.size == CYCLES - 1
    reference, k = icarus_reference(tmp_path, n, k0, spread, CYCLES)
    mismatch = np.nonzero(bits != reference[:bits.size])[0]
    assert mismatch.size == 0, f"first mismatch at edge {mismatch[:1]}"

    # Past reset the bits average the fraction that the profile fed them.
    active = bits[RESET_CYCLES:]
    fed = k[RESET_CYCLES - 1:bits.size - 1]
    assert abs(active.mean() - fed.mean() / ONE) <= 2 / active.size
    assert not bits[:RESET_CYCLES].any()
