import dataclasses
import math


class SeedError(ValueError):
    pass


def _value(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SeedError(f"{name} is {value!r}, not a number")
    if not (math.isfinite(value) and value > 0):
        raise SeedError(f"{name} is {value!r}, not positive and finite")
    return float(value)


def _seeds(name, table):
    if not isinstance(table, dict) or not table:
        raise SeedError(f"{name} holds no seed")
    for seed in table:
        if isinstance(seed, bool) or not isinstance(seed, int):
            raise SeedError(f"{name}: seed {seed!r} is not a seed number")
    return sorted(table)


def pump_ratios(nominal, seeds):
    """Pump current of each seed over the nominal netlist's, code by code.

    nominal maps each code to its current (A), and seeds maps each seed to such a mapping with
    every code of nominal.
    """
    if not isinstance(nominal, dict) or not nominal:
        raise SeedError("the nominal pump holds no code")
    base = {code: _value(f"nominal pump current at code {code}", current)
            for code, current in nominal.items()}
    ratios = {}
    for seed in _seeds("the pump runs", seeds):
        row = seeds[seed]
        if not isinstance(row, dict) or set(row) != set(base):
            found = sorted(row) if isinstance(row, dict) else row
            raise SeedError(f"seed {seed} gives pump codes {found}, not {sorted(base)}")
        ratios[seed] = {code: _value(f"seed {seed} pump current at code {code}", row[code])
                        / base[code] for code in base}
    return ratios


def ring_ratios(nominal, seeds):
    """Ring gain of each seed at the locked point over the nominal netlist's."""
    base = _value("nominal ring gain", nominal)
    return {seed: _value(f"seed {seed} ring gain", seeds[seed]) / base
            for seed in _seeds("the ring runs", seeds)}


def gain_ratios(pump, ring):
    """Loop gain of each seed over the nominal, code by code: its pump ratio times its ring
    ratio."""
    if set(_seeds("the pump ratios", pump)) != set(_seeds("the ring ratios", ring)):
        raise SeedError(f"pump seeds {sorted(pump)} and ring seeds {sorted(ring)} differ")
    return {seed: {code: ratio * ring[seed] for code, ratio in pump[seed].items()}
            for seed in sorted(pump)}


def extremes(gains):
    """The seed whose loop gain is lowest at any code and the seed whose is highest; of equal
    seeds the lower number."""
    seeds = _seeds("the loop gains", gains)
    for seed in seeds:
        if not isinstance(gains[seed], dict) or not gains[seed]:
            raise SeedError(f"seed {seed} has no loop gain")
        for code, ratio in gains[seed].items():
            _value(f"seed {seed} loop gain at code {code}", ratio)
    lowest = min(seeds, key=lambda seed: (min(gains[seed].values()), seed))
    highest = max(seeds, key=lambda seed: (max(gains[seed].values()), -seed))
    return lowest, highest


def scaled(loop, pump_ratio, ring_ratio):
    """The sampled loop with its charge gain scaled by pump_ratio and its ring gain by
    ring_ratio."""
    return dataclasses.replace(loop, gain=loop.gain * _value("pump ratio", pump_ratio),
                               kvco=loop.kvco * _value("ring ratio", ring_ratio))
