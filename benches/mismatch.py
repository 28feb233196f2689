import re

import numpy as np

from measure import MeasurementError

# Threshold mismatch of the specification, drawn with fixed seeds.
SEEDS = range(1, 21)
SIGMA_ONE_FIN = 0.020  # V, divided by sqrt(nfin)


def mismatch_netlist(text, cells, seed, sigma=SIGMA_ONE_FIN):
    """The netlist with a delvtrand on every device of the named subcircuits.

    Each device draws from a normal distribution of sigma / sqrt(nfin), in netlist order, from a
    generator seeded with seed. Returns the new text and rows of (cell, device, nfin, value).
    """
    wanted = {cell.lower() for cell in cells}
    lines = text.splitlines()
    generator = np.random.default_rng(seed)
    draws, seen = [], set()
    cell = None
    index = 0
    while index < len(lines):
        words = lines[index].split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if len(words) < 2:
                raise MeasurementError(f"line {index + 1}: .subckt without a name")
            cell = words[1].lower()
            if cell in wanted:
                seen.add(cell)
        elif keyword == ".ends":
            cell = None
        elif cell in wanted and keyword[:1] == "n":
            last = index
            while last + 1 < len(lines) and lines[last + 1].lstrip().startswith("+"):
                last += 1
            device = " ".join(lines[index:last + 1])
            if re.search(r"\bdelvtrand\s*=", device, re.IGNORECASE):
                raise MeasurementError(f"{words[0]} in {cell} already has a delvtrand")
            fins = re.search(r"\bnfin\s*=\s*(\d+)\b", device, re.IGNORECASE)
            if not fins or int(fins.group(1)) < 1:
                raise MeasurementError(f"{words[0]} in {cell} has no fin count")
            nfin = int(fins.group(1))
            value = float(generator.normal(0.0, sigma / np.sqrt(nfin)))
            # ahead of a trailing comment, where ngspice would drop it
            code, mark, comment = lines[last].partition(" $")
            lines[last] = f"{code} delvtrand={value:.6e}" + (mark + comment if mark else "")
            draws.append((cell, words[0], nfin, value))
            index = last
        index += 1
    missing = wanted - seen
    if missing:
        raise MeasurementError(f"the netlist has no subcircuit {', '.join(sorted(missing))}")
    empty = wanted - {row[0] for row in draws}
    if empty:
        raise MeasurementError(f"no device found in {', '.join(sorted(empty))}")
    return "\n".join(lines) + "\n", draws
