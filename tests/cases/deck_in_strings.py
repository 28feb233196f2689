# Input of tests/test_decks.py for the scan of Python strings for deck text: the flagged lines
# are the ones that the test lists, and every other string is allowed.
from pathlib import Path

VDD = 0.7


def stimulus(folder, stop, points):
    """Runs a deck whose .tran line this docstring names, which the scan leaves alone."""
    lines = [f".param stop={stop:.6g} step=2p",
             f"Vctrl vctrl 0 PWL({points})",
             "Iload out 0 1u",
             "compose ratios values 14 15 16",
             f".include {folder}/corner.sp"]
    Path(folder, "stimulus.sp").write_text("\n".join(lines) + "\n")


def deck(folder, name):
    text = (f"Xcore ref fb {name} pll_core\n"
            "Rload out 0 {1k*rscale}\n"
            f"Aclock [fb] [clock] {name}_bridge\n"
            ".model bridge adc_bridge(in_low=0.35 in_high=0.35)\n"
            ".options method=trap\n"
            f".tran 1p {VDD:.3g}n\n"
            ".control\nrun\n"
            f"write {name}.raw v(out)\n"
            "alter Vdd dc = 0.7\n"
            ".endc\n")
    Path(folder, "deck.sp").write_text(text)


def messages(count, keyword):
    if keyword == ".subckt":
        print(f"run {count} of the band search")
    label = "Transistor loop at tt, spread mode, 3.875 GHz (schematic)"
    table = f"{count} | {keyword} | 3 % | ring"
    note = "noise and jitter"
    return [label, table, note, "run", "noise", f"{count} ps at zero pin error"]


def failing(edges):
    if not edges:
        raise ValueError("Xbias ref fb pll_core is not connected")
    assert edges != ".tran 1p 10n", "a .tran line"
