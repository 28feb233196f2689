import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "dsm_bench.sv"
SOURCES = [ROOT / "rtl" / "dsm2.sv", ROOT / "rtl" / "spread_profile.sv"]
ONE = 1 << 20
FIRST_LIMIT = 1 << 22  # first accumulator holds -4 to 4
SECOND_LIMIT = 1 << 28  # second accumulator holds -256 to 256
HALF_PERIOD = 4000
RAMP_TOP = round(0.2 * ONE)


# PYTHON MODELS

def clamp(value, limit):
    return min(max(value, -limit), limit - 1)


def modulator_model(fractions, enables=None, bounded=False):
    """The modulator's equations, on unbounded integers or clamped to the RTL's widths.

    Returns mod and both accumulators as they stand before each edge.
    """
    enables = np.ones(len(fractions), int) if enables is None else enables
    first_limit, second_limit = (FIRST_LIMIT, SECOND_LIMIT) if bounded else (np.inf, np.inf)
    first, second = 0, -1
    mods, firsts, seconds = [], [], []
    for fraction, enable in zip(fractions, enables):
        mod = 1 if second >= 0 else 0
        mods.append(mod)
        firsts.append(first)
        seconds.append(second)
        if enable:
            first, second = (clamp(first + int(fraction) - mod * ONE, first_limit),
                             clamp(second + first - 2 * mod * ONE, second_limit))
        else:
            first, second = 0, -1
    return np.array(mods), np.array(firsts), np.array(seconds)


def first_order_model(fractions):
    accumulator, mods = 0, []
    for fraction in fractions:
        accumulator += int(fraction)
        mods.append(accumulator >> 20)
        accumulator &= ONE - 1
    return np.array(mods)


def depth(n, k0):
    return (n * ONE + k0 + 100) // 200


def ramp(cycles=HALF_PERIOD, hold=2000):
    up = [RAMP_TOP * step // cycles for step in range(cycles + 1)]
    return up + [RAMP_TOP] * hold + up[::-1]


# SIMULATION

@pytest.fixture(scope="module")
def programs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dsm2")
    built = {}
    for top in ("dsm2_bench", "profile_bench"):
        command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", f"{top}.vvp",
                   str(BENCH), *[str(path) for path in SOURCES]]
        process = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        assert process.returncode == 0, process.stderr
        assert "warning" not in process.stderr.lower(), process.stderr
        built[top] = folder / f"{top}.vvp"
    return folder, built


def simulate(programs, top, rows, name):
    folder, built = programs
    stimulus = folder / f"{name}.txt"
    stimulus.write_text("".join(" ".join(str(int(value)) for value in row) + "\n" for row in rows))
    process = subprocess.run(["vvp", "-n", str(built[top]), f"+stimulus={stimulus}"], cwd=folder,
                             capture_output=True, text=True)
    assert process.returncode == 0, process.stderr
    lines = [line for line in process.stdout.splitlines() if line and not line.startswith("VCD")]
    reset = [line for line in lines if line.startswith("reset")]
    body = [line.split() for line in lines if line[0] in "0123456789xz"]
    return reset[0].split()[1:], body


def run_modulator(programs, fractions, enables=None, name="modulator"):
    enables = np.ones(len(fractions), int) if enables is None else enables
    reset, body = simulate(programs, "dsm2_bench", zip(fractions, enables), name)
    assert len(body) == len(fractions)
    assert not any("x" in value or "z" in value for row in body for value in row)
    table = np.array([[int(value) for value in row] for row in body])
    return reset, table[:, 0], table[:, 1], table[:, 2], table[:, 3]


def run_profile(programs, rows, name="profile"):
    reset, body = simulate(programs, "profile_bench", rows, name)
    assert len(body) == len(rows)
    assert not any("x" in value or "z" in value for row in body for value in row)
    table = np.array([[int(value) for value in row] for row in body])
    return reset, table[:, 0], table[:, 1]


def slope_db_per_decade(error, segment=1 << 13):
    window = np.hanning(segment)
    power = np.zeros(segment // 2 + 1)
    for start in range(0, error.size - segment + 1, segment // 2):
        power += np.abs(np.fft.rfft(error[start:start + segment] * window)) ** 2
    frequency = np.fft.rfftfreq(segment)

    def band(low):
        return power[(frequency >= low) & (frequency < 2 * low)].mean()

    return 10 * np.log10(band(1e-2) / band(1e-3))


# MODULATOR

def test_reset_leaves_no_unknown(programs):
    reset, mod, overload, first, second = run_modulator(programs, [ONE // 2] * 4, name="reset")
    assert reset == ["0", "0"]
    assert (first[0], second[0]) == (0, -1)


@pytest.mark.parametrize("fraction", [0.1, 0.5, 0.9])
def test_mean_equals_fraction(programs, fraction):
    k = round(fraction * ONE)
    cycles = 20000
    _, mod, overload, first, _ = run_modulator(programs, [k] * cycles, name=f"mean_{fraction}")

    # The first accumulator holds what the bits still owe, so the sum is exact.
    assert mod[:-1].sum() * ONE == (cycles - 1) * k - first[-1]
    assert abs(mod.mean() - k / ONE) <= 2 / cycles
    assert not overload.any()


def test_matches_model_bit_for_bit(programs):
    generator = np.random.default_rng(7)
    fractions = np.concatenate([
        generator.integers(round(0.1 * ONE), round(0.9 * ONE), 3000),
        np.full(1000, round(0.1 * ONE)), np.full(1000, round(0.9 * ONE)),
        np.full(500, 0), np.full(500, ONE - 1)])
    enables = np.ones(fractions.size, int)
    enables[4000:4003] = 0
    _, mod, _, first, second = run_modulator(programs, fractions, enables, name="random")
    model_mod, model_first, model_second = modulator_model(fractions, enables, bounded=True)
    mismatch = np.nonzero(mod != model_mod)[0]
    assert mismatch.size == 0, f"first mismatch at cycle {mismatch[:1]}"
    assert np.array_equal(first, model_first)
    assert np.array_equal(second, model_second)


def test_enable_low_clears_to_the_zero_fixed_point(programs):
    fractions = [round(0.37 * ONE)] * 50 + [0] * 50
    enables = [1] * 50 + [0] + [1] * 49
    _, mod, _, first, second = run_modulator(programs, fractions, enables, name="clear")
    assert not mod[51:].any()
    assert (first[51:] == 0).all() and (second[51:] == -1).all()


def test_ramp_stays_inside_the_accumulators(programs):
    fractions = ramp()
    _, mod, overload, first, second = run_modulator(programs, fractions, name="ramp")
    model_mod, model_first, model_second = modulator_model(fractions)
    assert np.array_equal(mod, model_mod)
    assert np.array_equal(second, model_second)
    assert not overload.any()
    margin_first = FIRST_LIMIT / np.abs(first).max()
    margin_second = SECOND_LIMIT / np.abs(second).max()
    assert margin_first > 1.5 and margin_second > 1.5, (margin_first, margin_second)

    # The second accumulator's low point, near -132, is what set its width.
    assert -140 * ONE < second.min() < -120 * ONE


def test_zero_fraction_after_ramp_saturates_instead_of_wrapping(programs):
    fractions = ramp() + [0] * 1000
    _, mod, overload, _, second = run_modulator(programs, fractions, name="zero")
    _, _, model_second = modulator_model(fractions)
    assert model_second.min() < -SECOND_LIMIT
    assert overload.any()
    assert second.min() == -SECOND_LIMIT
    assert not mod[-500:].any()


def test_noise_transfer_is_second_order(programs):
    # A small dither keeps the first-order reference free of idle tones.
    cycles = 1 << 16
    generator = np.random.default_rng(3)
    fractions = np.round((0.4123 + 0.01 * (generator.random(cycles) - 0.5)) * ONE).astype(int)
    _, mod, _, _, _ = run_modulator(programs, fractions, name="spectrum")
    slope = slope_db_per_decade(mod[1:] - fractions[:-1] / ONE)
    reference = slope_db_per_decade(first_order_model(fractions) - fractions / ONE)
    assert 32 < slope < 48, slope
    assert 12 < reference < 28, reference


# SPREAD PROFILE

@pytest.mark.parametrize("n, fraction", [(15, 0.5), (14, 0.2), (18, 0.85)])
def test_profile_depth_and_period(programs, n, fraction):
    k0 = round(fraction * ONE)
    cycles = 2 * 2 * HALF_PERIOD + 100
    _, k, sweeping = run_profile(programs, [(n, k0, 1)] * cycles, name=f"profile_{n}")
    expected = depth(n, k0)
    ratio = n * ONE + k0

    # Depth lands within 0.01 % and the bottoms are exactly one period apart.
    bottoms = np.nonzero(k == k.min())[0]
    assert abs((k0 - k.min()) - expected) <= 1e-4 * expected
    assert np.array_equal(np.diff(bottoms), [2 * HALF_PERIOD])
    tops = np.nonzero(sweeping.astype(bool) & (k == k0))[0]
    assert np.array_equal(np.diff(tops), [2 * HALF_PERIOD] * (tops.size - 1))
    assert tops.size == 3

    # Each step is ratio / 800,000 rounded one way or the other, down then up.
    start = tops[0]
    steps = np.diff(k[start:start + 2 * HALF_PERIOD + 1])
    quotient = ratio // 800_000
    assert set(-steps[:HALF_PERIOD]) <= {quotient, quotient + 1}
    assert set(steps[HALF_PERIOD:]) <= {quotient, quotient + 1}
    triangle = np.minimum(np.arange(2 * HALF_PERIOD + 1), 2 * HALF_PERIOD
                          - np.arange(2 * HALF_PERIOD + 1)) / HALF_PERIOD
    ideal = k0 - ratio / 200 * triangle
    assert np.abs(k[start:start + 2 * HALF_PERIOD + 1] - ideal).max() <= 1


def test_profile_parks_and_turns_only_at_the_top(programs):
    n, k0 = 15, round(0.5 * ONE)
    quotient = (n * ONE + k0) // 800_000
    rows = [(n, k0, 0)] * 100 + [(n, k0, 1)] * 3000 + [(n, k0, 0)] * 6000 + [(n, k0, 1)] * 200
    reset, k, sweeping = run_profile(programs, rows, name="park")
    assert reset == [str(k0), "0"]
    assert (k[:100] == k0).all() and not sweeping[:100].any()

    # Off in mid-sweep, the triangle finishes its period before parking.
    on = np.nonzero(sweeping)[0]
    assert np.abs(np.diff(k)).max() <= quotient + 1
    changes = np.nonzero(np.diff(sweeping))[0] + 1
    assert (k[changes] == k0).all()
    assert on[0] < 110
    first_run = on[on < 9100]
    assert first_run[-1] - first_run[0] + 1 == 2 * HALF_PERIOD
    assert (k[first_run[-1] + 1:9100] == k0).all()


def test_profile_takes_a_new_ratio_only_at_the_top(programs):
    n, k0, moved = 15, round(0.5 * ONE), round(0.6 * ONE)
    quotient = (n * ONE + moved) // 800_000
    rows = [(n, k0, 1)] * 2000 + [(n, moved, 1)] * 11000
    _, k, sweeping = run_profile(programs, rows, name="move")

    # The one step larger than a slope step is from k0 to the new fraction, at the top.
    jumps = np.nonzero(np.abs(np.diff(k)) > quotient + 1)[0]
    assert jumps.size == 1
    jump = jumps[0]
    assert (k[jump], k[jump + 1]) == (k0, moved)
    assert jump >= 2 * HALF_PERIOD
    assert k[:jump + 1].min() == k0 - depth(n, k0)
    assert k[jump + 1:].min() == moved - depth(n, moved)
    assert sweeping[-1]
