import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "tests" / "logic" / "cancel_bench.sv"
COSIM_BENCH = ROOT / "tests" / "logic" / "cosim_cancel_bench.sv"
SOURCES = [ROOT / "rtl" / "dsm2.sv", ROOT / "rtl" / "qcancel.sv"]
WRAPPER_SOURCES = [ROOT / "rtl" / "spread_profile.sv", *SOURCES]
ONE = 1 << 20
CODE_MAX = 63
GAIN_MAX = 384
RAMP_STEPS = 4000


# SIMULATION

def build(folder, top, sources, parameters):
    program = folder / f"{top}_{'_'.join(f'{key}{value}' for key, value in parameters.items())}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(program),
               *[f"-P{top}.{key}={value}" for key, value in parameters.items()],
               *[str(path) for path in sources]]
    process = subprocess.run(command, capture_output=True, text=True)
    assert process.returncode == 0 and not (process.stdout + process.stderr).strip(), \
        process.stdout + process.stderr
    return program


def run_bench(folder, rows, gain=256, depth=1, name="cancel", residue=None):
    """k, mod, captured s~ (2^-10), dac_sign and dac_code of each division of cancel_bench.

    rows holds (k, enable, run) for each division. residue (2^-10) forces the residue register.
    """
    forced = {} if residue is None else {"FORCE": 1, "RESIDUE": int(residue)}
    program = build(folder, "cancel_bench", [BENCH, *SOURCES],
                    {"GAIN": gain, "DEPTH": depth, **forced})
    stimulus = folder / f"{name}.txt"
    stimulus.write_text("".join(f"{int(k)} {int(on)} {int(running)}\n" for k, on, running in rows))
    process = subprocess.run(["vvp", "-n", str(program), f"+stimulus={stimulus}"],
                             capture_output=True, text=True)
    assert process.returncode == 0, process.stderr
    lines = [line.split() for line in process.stdout.splitlines()]
    assert [line for line in lines if line[:1] == ["reset"]] == [["reset", "0", "0"]]
    body = [line for line in lines if line and line[0][0] in "0123456789-xz"]
    assert len(body) == len(rows)
    assert not any("x" in value or "z" in value for line in body for value in line)
    table = np.array(body, dtype=np.int64)
    return {"k": table[:, 0], "mod": table[:, 1], "sum": table[:, 2], "sign": table[:, 3],
            "code": table[:, 4]}


def rows_of(fractions, enables=None, runs=None):
    fractions = np.asarray(fractions, dtype=np.int64)
    enables = np.ones(fractions.size, int) if enables is None else enables
    runs = np.ones(fractions.size, int) if runs is None else runs
    return list(zip(fractions, enables, runs))


def ramp(start, stop, steps=RAMP_STEPS, before=500, after=2000):
    moving = start + (stop - start) * np.arange(1, steps + 1) // steps
    return np.concatenate((np.full(before, start), moving, np.full(after, stop)))


# MODELS

def s_tilde(mod, k):
    """s~[n] = s[n] + (k[n] + k[n-1]) / 2^20 in units of 2^-20, where s[n] is the running sum
    of mod less k / 2^20 from the first division after reset."""
    mod, k = np.asarray(mod, dtype=np.int64), np.asarray(k, dtype=np.int64)
    running = np.cumsum(mod * ONE - k)
    return running + k + np.concatenate(([0], k[:-1]))


def rtl_sum(exact):
    """s~ as the logic rounds it, to 2^-10."""
    return (exact + 512) // 1024


def codes(sums, gain, depth=1, runs=None):
    """Signed codes that the logic puts out at the falling edge of each division: gain / 256
    times 16 s~ of the division depth earlier, reshaped by first-order error feedback and
    saturated at 63."""
    runs = np.ones(len(sums), int) if runs is None else runs
    captured = np.where(np.asarray(runs) == 1, sums, 0)
    out, carried = [], 0
    line = [0] * depth
    for index, running in enumerate(runs):
        source = line[-1]
        line = [int(captured[index])] + line[:-1]
        if not running:
            out.append(0)
            carried = 0
            continue
        shaped = ((gain * source) >> 6) + carried
        level, carried = shaped >> 8, shaped & 255
        out.append(max(-CODE_MAX, min(CODE_MAX, level)))
    return np.array(out)


def signed(result):
    return np.where(result["sign"] == 1, result["code"], -result["code"])


# S~ FROM THE MODULATOR'S STATE

def test_s_tilde_from_the_state_equals_the_running_sum(tmp_path):
    generator = np.random.default_rng(11)
    fractions = np.concatenate([
        generator.integers(round(0.1 * ONE), round(0.9 * ONE), 3000),
        np.full(1500, round(0.1 * ONE)), np.full(1500, round(0.9 * ONE)),
        ramp(round(0.9 * ONE), 0, before=0, after=500)])
    result = run_bench(tmp_path, rows_of(fractions))
    exact = s_tilde(result["mod"], result["k"])
    mismatch = np.nonzero(result["sum"] != rtl_sum(exact))[0]
    assert mismatch.size == 0, f"first mismatch at division {mismatch[:1]}"
    assert np.abs(result["sum"] / 1024 - exact / ONE).max() <= 2 ** -11


@pytest.mark.parametrize("fraction", [0.1, 0.5, 0.9])
def test_s_tilde_has_zero_mean_where_s_has_minus_two_alpha(tmp_path, fraction):
    k = round(fraction * ONE)
    result = run_bench(tmp_path, rows_of([k] * 6000), name=f"mean_{fraction}")
    s = np.cumsum(result["mod"] * ONE - result["k"])[1000:] / ONE
    tilde = result["sum"][1000:] / 1024
    assert abs(s.mean() + 2 * fraction) < 0.02, s.mean()
    assert abs(tilde.mean()) < 0.01, tilde.mean()
    assert np.abs(tilde).max() <= 0.92


def test_s_tilde_range_over_the_channels_and_the_ramp(tmp_path):
    # Each fraction runs from a cleared modulator, and its first divisions are left out since
    # a channel loads in hold; the ramps run the ratio ramp's 4,000 steps.
    segment, settle = 1200, 100
    fractions = np.round(np.linspace(0.1, 0.9, 33) * ONE).astype(np.int64)
    channels = np.concatenate([np.full(segment, value) for value in fractions])
    enables = np.ones(channels.size, int)
    enables[segment - 1::segment] = 0
    ramps = np.concatenate([ramp(0, round(0.9 * ONE)), ramp(round(0.9 * ONE), 0),
                            ramp(0, round(0.1 * ONE)), ramp(round(0.1 * ONE), 0)])
    result = run_bench(tmp_path, rows_of(np.concatenate((channels, ramps)),
                                         np.concatenate((enables, np.ones(ramps.size, int)))),
                       gain=GAIN_MAX)
    tilde = result["sum"] / 1024
    steady = tilde[:channels.size].reshape(-1, segment)[:, settle:]
    moving = tilde[channels.size:]
    assert np.abs(steady).max() <= 0.92, np.abs(steady).max()
    assert -2.0 <= moving.min() and moving.max() <= 1.01, (moving.min(), moving.max())
    assert moving.min() < -1.5

    # At the upper gain limit the code stays below saturation, 16 * 1.5 * 1.97 = 47.3.
    assert np.abs(signed(result)[channels.size:]).max() <= 49
    assert np.abs(signed(result)[:channels.size].reshape(-1, segment)[:, settle:]).max() <= 23


# CODE

@pytest.mark.parametrize("gain, depth", [(248, 1), (GAIN_MAX, 1), (200, 2)])
def test_codes_bit_for_bit(tmp_path, gain, depth):
    generator = np.random.default_rng(5)
    fractions = np.concatenate([generator.integers(round(0.1 * ONE), round(0.9 * ONE), 2000),
                                ramp(0, round(0.9 * ONE), after=200)])
    runs = np.ones(fractions.size, int)
    runs[700:720] = 0
    result = run_bench(tmp_path, rows_of(fractions, runs=runs), gain, depth)
    expected = codes(result["sum"], gain, depth, runs)
    mismatch = np.nonzero(signed(result) != expected)[0]
    assert mismatch.size == 0, f"first mismatch at division {mismatch[:1]}"
    assert not result["code"][runs == 0].any() and not result["sign"][runs == 0].any()
    assert not result["sign"][result["code"] == 0].any()


def test_code_follows_gain_times_sixteen_s_tilde(tmp_path):
    # A check apart from the bit-true model: sign and size of every code, and no bias.
    fractions = np.full(8000, round(0.37 * ONE))
    gain = 300
    result = run_bench(tmp_path, rows_of(fractions), gain)
    wanted = gain / 256 * 16 * result["sum"][:-1] / 1024
    code = signed(result)[1:]
    assert np.abs(code - wanted).max() <= 1.0
    clear = np.abs(wanted) >= 1.5
    assert np.array_equal(result["sign"][1:][clear], (wanted[clear] > 0).astype(int))
    assert abs((code - wanted).mean()) < 2 / code.size * 100


def test_truncation_error_is_shaped_to_first_order(tmp_path):
    generator = np.random.default_rng(3)
    cycles = 1 << 15
    fractions = np.round((0.4123 + 0.01 * (generator.random(cycles) - 0.5)) * ONE)
    gain = 251
    result = run_bench(tmp_path, rows_of(fractions), gain)
    error = signed(result)[1:] - gain / 256 * 16 * result["sum"][:-1] / 1024
    segment = 1 << 12
    power = np.zeros(segment // 2 + 1)
    for start in range(0, error.size - segment + 1, segment // 2):
        power += np.abs(np.fft.rfft(error[start:start + segment] * np.hanning(segment))) ** 2
    frequency = np.fft.rfftfreq(segment)

    def band(low):
        return power[(frequency >= low) & (frequency < 2 * low)].mean()

    slope = 10 * np.log10(band(2e-2) / band(2e-3))
    assert 14 < slope < 26, slope


@pytest.mark.parametrize("residue", [3 * 1024, -3 * 1024 - 1, 5 * 1024])
def test_saturates_rather_than_wraps(tmp_path, residue):
    # No legal fraction or ramp takes s~ past -1.97, so the residue is forced beyond it.
    fractions = np.full(200, round(0.5 * ONE))
    result = run_bench(tmp_path, rows_of(fractions), 511, residue=residue, name="saturate")
    assert np.all(np.abs(result["sum"] - residue) <= 1024)
    assert np.array_equal(signed(result)[2:], np.sign(residue) * np.full(198, CODE_MAX))
    assert np.array_equal(signed(result), codes(result["sum"], 511))


def test_code_zero_while_stopped_and_in_integer_mode(tmp_path):
    fractions = np.concatenate((np.full(300, round(0.5 * ONE)), np.zeros(300, np.int64)))
    enables = np.concatenate((np.ones(300, int), np.zeros(300, int)))
    runs = np.ones(600, int)
    runs[100:200] = 0
    result = run_bench(tmp_path, rows_of(fractions, enables, runs), 380)
    assert result["code"][1:100].any()
    assert not result["code"][100:201].any()
    assert not result["code"][305:].any() and not result["sum"][305:].any()


# WRAPPERS

def model_dsm(folder, cancel, cycles=3000, n=15, k0=555_555, spread_at=500, gain=248):
    program = build(folder, "model_dsm", [ROOT / "benches" / "model_dsm.sv", *WRAPPER_SOURCES],
                    {"N": n, "K0": k0, "SPREAD_AT": spread_at, "CYCLES": cycles,
                     "CANCEL": int(cancel), "GAIN": gain})
    process = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    assert process.returncode == 0, process.stderr
    rows = [line.split() for line in process.stdout.splitlines() if line[:1].isdigit()]
    assert len(rows) == cycles
    return np.array(rows, dtype=np.int64)


def test_model_dsm_keeps_two_columns_without_cancel(tmp_path):
    table = model_dsm(tmp_path, cancel=False)
    assert table.shape[1] == 2
    cancelled = model_dsm(tmp_path, cancel=True)
    assert np.array_equal(cancelled[:, :2], table)


def test_model_dsm_code_fires_two_divisions_after_its_s_tilde(tmp_path):
    gain = 248
    table = model_dsm(tmp_path, cancel=True, gain=gain)
    k, mod, sign, code = table.T
    # Line n holds k and the mod bit that fb edge n launches, and the code of the reference
    # cycle that begins at edge n. Before line 0 stands the cleared modulator, with mod low.
    sums = rtl_sum(s_tilde(np.concatenate(([0], mod)), np.concatenate((k[:1], k))))
    expected = codes(sums, gain)[:-1]
    got = np.where(sign == 1, code, -code)
    mismatch = np.nonzero(got != expected)[0]
    assert mismatch.size == 0, f"first mismatch at line {mismatch[:1]}"
    assert np.abs(got).max() > 8

    # That code cancels s~ of the bits launched up to edge n - 2, which the divider spends in
    # the divisions that end at edge n. The cleared modulator before line 0 took k[0] with
    # mod low. The code has no mean.
    owed = np.cumsum(mod * ONE - k) + k + np.concatenate((k[:1], k[:-1])) - k[0]
    wanted = gain / 256 * 16 * owed[:-2] / ONE
    assert np.abs(got[2:] - wanted).max() <= 1.01
    assert abs(got.mean()) < 0.05


def cosim(folder, cancel, cycles=600, n=15, k0=555_555, spread=1, gain=248, skew_ps=300):
    sources = [COSIM_BENCH, ROOT / "rtl" / "dsm_cosim.sv", *WRAPPER_SOURCES]
    program = build(folder, "cosim_cancel_bench", sources,
                    {"N": n, "K0": k0, "SPREAD": spread, "CANCEL": int(cancel), "GAIN": gain,
                     "SKEW": skew_ps, "CYCLES": cycles})
    process = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    assert process.returncode == 0, process.stderr
    rows = [line.split() for line in process.stdout.splitlines() if line[:1] in "01"]
    assert len(rows) == cycles
    return np.array([[int(value, 2) for value in row] for row in rows])


@pytest.mark.parametrize("skew_ps", [-400, 300])
def test_dsm_cosim_gives_the_model_source_codes(tmp_path, skew_ps):
    plain = cosim(tmp_path, cancel=False, skew_ps=skew_ps)
    assert plain.shape[1] == 1
    vector = cosim(tmp_path, cancel=True, skew_ps=skew_ps)
    mod, sign, code = vector[:, 0] >> 7, (vector[:, 0] >> 6) & 1, vector[:, 0] & 63
    assert np.array_equal(mod, plain[:, 0])
    # The wrapper's reset takes four fb edges, model_dsm's four clock cycles before its lines.
    table = model_dsm(tmp_path, cancel=True, cycles=len(mod) - 4, spread_at=0)
    assert np.array_equal(mod[4:], table[:, 1])
    assert np.array_equal(np.where(sign == 1, code, -code)[4:],
                          np.where(table[:, 2] == 1, table[:, 3], -table[:, 3]))
