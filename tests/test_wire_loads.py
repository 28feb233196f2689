import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

# Supply rails are a grid with its own decoupling, not a local wire, and vss is the other plate
# of every wire load.
RAIL = re.compile(r"^(vdd|vss)(_\w+)?$|^0$")
# Node counts of the element letters used in spice/; N is an OSDI device (d g s b).
NODES = {"c": 2, "r": 2, "v": 2, "i": 2, "b": 2, "d": 2, "e": 4, "g": 4, "n": 4, "m": 4}


def statements(text):
    """Lines of a netlist with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s\$\s.*$", "", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with no line before it: {raw!r}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(paths):
    """{name: (ports, elements)} of every subcircuit in the files, elements as token lists."""
    found = {}
    for path in paths:
        current = None
        for line in statements(Path(path).read_text()):
            tokens = line.split()
            keyword = tokens[0].lower()
            if keyword == ".subckt":
                current = (tokens[2:], [])
                found[tokens[1]] = current
            elif keyword == ".ends":
                current = None
            elif not keyword.startswith(".") and current is not None:
                current[1].append(tokens)
    return found


def connections(tokens):
    """Nets of one element and, for an instance, the cell's name."""
    kind = tokens[0][0].lower()
    if kind == "x":
        nodes = [token for token in tokens[1:] if "=" not in token]
        return nodes[:-1], nodes[-1]
    if kind not in NODES:
        raise ValueError(f"element {tokens[0]} of an unknown kind")
    return tokens[1:1 + NODES[kind]], None


def wire_load(tokens):
    return tokens[0][0].lower() == "c" and "wload" in " ".join(tokens[3:])


def unloaded(cells):
    """Nets with no wire load, as (cell, net), and the kit cells whose inner nets are excepted."""
    loaded = {}
    for name, (ports, elements) in cells.items():
        loaded[name] = {net for tokens in elements if wire_load(tokens) for net in connections(tokens)[0]}
    missing, kit = [], set()
    for name, (ports, elements) in cells.items():
        nets = set(ports)
        covered = set(loaded[name])
        for tokens in elements:
            nodes, cell = connections(tokens)
            nets.update(nodes)
            if cell is None:
                continue
            if cell not in cells:
                kit.add(cell)
                continue
            inner_ports = cells[cell][0]
            if len(inner_ports) != len(nodes):
                raise ValueError(f"{tokens[0]} in {name} has {len(nodes)} nets for {len(inner_ports)} ports")
            covered.update(net for net, port in zip(nodes, inner_ports) if port in loaded[cell])
        missing += [(name, net) for net in sorted(nets) if net not in covered and not RAIL.match(net)]
    return missing, sorted(kit)


def test_every_net_of_the_blocks_has_a_wire_load():
    cells = subcircuits(sorted((ROOT / "spice").glob("*.sp")))
    assert {"pfd", "cp", "cp_amp", "lpf", "vco", "div", "bias", "clkbuf", "pll_core"} <= set(cells)
    missing, kit = unloaded(cells)
    assert not missing, "nets with no wire-load capacitor: " + ", ".join(f"{cell}.{net}" for cell, net in missing)
    # no kit cell sits inside the blocks now; its inner nets would be excepted and named here
    assert kit == []


def test_a_missing_wire_load_is_named():
    missing, kit = unloaded(subcircuits([CASES / "wire_missing.sp"]))
    # inner.y and outer.tail have none; mid is covered through inner's port a, out is not
    assert missing == [("inner", "y"), ("outer", "out"), ("outer", "spare"), ("outer", "tail")]
    assert kit == ["BUFx2_ASAP7_75t_R"]


def test_a_garbled_netlist_fails(tmp_path):
    path = tmp_path / "garbled.sp"
    path.write_text("+ a b\n.subckt broken a vss\nQ1 a b vss npn\n.ends broken\n")
    with pytest.raises(ValueError):
        unloaded(subcircuits([path]))
    path.write_text(".subckt broken a vss\nKcoupling a vss 1\n.ends broken\n")
    with pytest.raises(ValueError):
        unloaded(subcircuits([path]))
