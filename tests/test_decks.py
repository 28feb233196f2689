import io
import re
import subprocess
from pathlib import Path

import pytest

import cancel
import cosim
import cycles
import deck_scan
import divider
import hand
import level_source
import loop
import ngspice
import osc
import osc_extremes
import pfd_check
import mismatch
import pump
import pump_current
import qdac
import qsense
import sense_noise
import tuning

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
DECKS = ("osc", "divider", "divider_ring", "loop", "pump", "cycles", "pfd_check", "pfd_reset",
         "pump_current", "cancel", "qdac", "qsense", "vcal", "qsense_noise")
SHARED = ("corner.sp", "cells.sp")  # written into every run folder, no default in benches/
COPIED = ("modulator.sp", "cancel_logic.sp")  # committed includes that a driver copies into its run folder


def includes(text):
    return re.findall(r"^\s*\.include\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)


def stimulus_files(deck):
    return [name for name in includes((BENCHES / f"{deck}.sp").read_text())
            if name not in SHARED + COPIED]


# CORNER HEADERS

def test_corner_headers_hold_the_signoff_corners():
    assert ngspice.CORNERS == {
        "tt": {"process": "tt", "vdd": 0.70, "temp": 25, "rscale": 1.0, "cscale": 1.0},
        "ss_hot": {"process": "ss", "vdd": 0.665, "temp": 125, "rscale": 1.2, "cscale": 1.2},
        "ff_cold": {"process": "ff", "vdd": 0.735, "temp": -40, "rscale": 0.8, "cscale": 0.8},
        "ss_hot_rlow": {"process": "ss", "vdd": 0.665, "temp": 125, "rscale": 0.8, "cscale": 0.8},
        "ff_cold_rhigh": {"process": "ff", "vdd": 0.735, "temp": -40, "rscale": 1.2, "cscale": 1.2}}
    assert list(ngspice.CORNERS) == list(ngspice.CORNER_NAMES)
    for name in ngspice.CORNER_NAMES:
        text = (ngspice.CORNER_FOLDER / f"{name}.sp").read_text()
        process = ngspice.CORNERS[name]["process"].upper()
        assert f".include $PDK_ROOT/asap7/models/ngspice/7nm_{process}.pm" in text.splitlines()


@pytest.mark.parametrize("change", [
    (".temp 125\n", ""),
    ("rscale=1.2", "rscale=1.2 wload=1f"),
    ("vdd=0.665", "vdd=0,665"),
    ("7nm_SS.pm", "7nm_XX.pm"),
    (".temp 125\n", ".temp 125\n.option seed=1\n"),
])
def test_a_garbled_corner_header_fails(tmp_path, change):
    text = (ngspice.CORNER_FOLDER / "ss_hot.sp").read_text()
    assert change[0] in text
    (tmp_path / "ss_hot.sp").write_text(text.replace(*change))
    assert ngspice.read_corner(ngspice.CORNER_FOLDER / "ss_hot.sp")["temp"] == 125
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_corner(tmp_path / "ss_hot.sp")


def test_a_missing_corner_header_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_corner(tmp_path / "tt.sp")


def test_hand_header_includes_the_corner_and_the_wire():
    lines = ngspice.hand_header("ff_cold", "2x").splitlines()
    assert lines == [f".include {ngspice.CORNER_FOLDER / 'ff_cold.sp'}",
                     f".include {ROOT / 'spice' / 'wire_2x.sp'}"]
    with pytest.raises(ngspice.SimulationError):
        ngspice.hand_header("tt_hot")
    with pytest.raises(ngspice.SimulationError):
        ngspice.hand_header("tt", "4x")
    with pytest.raises(ngspice.SimulationError):
        ngspice.hand_cells(("pfd", "nosuchblock"))


# DECKS AND THEIR DEFAULTS

@pytest.mark.parametrize("deck", DECKS)
def test_decks_include_their_files_by_fixed_relative_names(deck):
    text = (BENCHES / f"{deck}.sp").read_text()
    assert text.startswith("* bamspreadclock ")
    names = includes(text)
    assert names[:2] == list(SHARED)
    assert all("$" not in name and "/" not in name for name in names)
    assert len(set(names)) == len(names)
    for name in stimulus_files(deck):
        assert name.startswith(deck.split("_")[0]), f"{name} is not named after its deck"


def test_every_stimulus_file_belongs_to_one_deck():
    owners = {}
    for deck in DECKS:
        for name in stimulus_files(deck):
            owners.setdefault(name, []).append(deck)
    assert all(len(decks) == 1 for decks in owners.values()), owners


@pytest.mark.parametrize("name", sorted({name for deck in DECKS for name in stimulus_files(deck)}))
def test_stimulus_defaults_are_short_and_hold_no_deck_text(name):
    lines = (BENCHES / name).read_text().splitlines()
    comments = [line for line in lines if line.startswith("*")]
    assert comments == [lines[0]] and lines[0].startswith("* default of a run by hand: ")
    assert not any(deck_scan.kind(line) for line in lines[1:])
    assert all(line.split()[0].lower() in (".param", "compose") or line[0] in "VI"
               for line in lines[1:])
    stops = re.findall(r"\bstop=(\d+)n\b", "\n".join(lines))
    assert all(int(stop) <= 20 for stop in stops)


# DRIVERS

class Stopped(Exception):
    pass


class Recorder:
    """Stands in for ngspice.run: checks the run folder against the deck's includes."""

    def __init__(self):
        self.runs = []

    def __call__(self, deck, folder, name, **options):
        assert isinstance(deck, Path) and deck.parent == BENCHES, deck
        folder = Path(folder)
        missing = [include for include in includes(deck.read_text())
                   if not (folder / include).is_file()]
        for shared in SHARED:
            for path in includes((folder / shared).read_text()):
                assert Path(path).is_absolute() and Path(path).is_file(), path
        self.runs.append((deck.stem, missing))
        raise Stopped


def signoff_corner(folder):
    """A corner as signoff hands it over, with the cells' netlists inline."""
    header = folder / "header.spice"
    header.write_text(ngspice.hand_header("tt"))
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "spice" / f"{cell}.sp").read_text()
                               for cell in ngspice.BLOCKS))
    return ngspice.Corner({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                           "SIGNOFF_DIR": str(folder / "run"), "SIGNOFF_CORNER": "tt",
                           "SIGNOFF_VDD": "0.7", "SIGNOFF_TEMP": "25"})


def run_loop(corner, folder, monkeypatch):
    loop.probe(corner, 10, 0.35, [])


def run_seed(corner, folder, monkeypatch):
    bench = pump.Bench(corner)
    netlist, _ = mismatch.mismatch_netlist(bench.netlist, pump.MISMATCH_CELLS, seed=1)
    pump.pump_cycles(bench, "seed_01", [0.0], 8, 0.35, 16, 12, netlist=netlist)


def run_qdac(corner, folder, monkeypatch):
    # the corner's cells hold qdac, as ngspice.BLOCKS does
    qdac.Runs(folder / "qdac", corner.header, corner.netlist, corner.vdd).run(
        "probe", corner.netlist.read_text(), 0.35)


CLOCK = ([4e-9], 2e-9)
DRIVERS = {
    "osc": lambda corner, folder, patch: osc.measure(corner, osc.points(corner.vdd)),
    "divider_ring": lambda corner, folder, patch: divider.ring_frequency(corner),
    "divider": lambda corner, folder, patch: divider.divider_sweep(corner, [6e9, 7.2e9]),
    "loop": run_loop,
    "pump ring": lambda corner, folder, patch: pump.ring_frequencies(
        pump.Bench(corner), "ring", [(8, 0.35)], [1.2e-9]),
    "pump seed": run_seed,
    "cycles": lambda corner, folder, patch: cycles.Runs(corner, 6, 0.376).run("probe", 1e-6, 6e-9),
    "cancel": lambda corner, folder, patch: cancel.Runs(corner, 5, 0.348).run("probe", 1e-6, 6e-9,
                                                                              0, probe=True),
    "pfd_check": lambda corner, folder, patch: pfd_check.simulate(
        pfd_check.Setup("tt", "1x", str(folder)), CLOCK, CLOCK, 8e-9, "transfer"),
    "pfd_reset": lambda corner, folder, patch: pfd_check.reset_recovery(
        pfd_check.Setup("tt", "1x", str(folder))),
    "pump_current": lambda corner, folder, patch: pump_current.measure("tt", folder),
    "qdac": run_qdac,
    "tuning": lambda corner, folder, patch: tuning.sweep(
        ngspice.HandCorner("tt", folder, cells=("vco", "bias", "clkbuf", "div"))),
    "osc extremes": lambda corner, folder, patch: osc_extremes.measure("ss_0.665V_-40C_rc1.2", folder),
    "qsense": lambda corner, folder, patch: qsense.Bench(corner).run("probe", [20e-6], 0.35),
    "level source": lambda corner, folder, patch: level_source.measure("tt", folder),
    "qsense_noise": lambda corner, folder, patch: sense_noise.input_noise(corner, folder / "noise"),
}
DECK_OF = {"pump ring": "pump", "pump seed": "pump", "tuning": "osc", "osc extremes": "osc",
           "level source": "vcal"}


@pytest.mark.parametrize("driver", sorted(DRIVERS))
def test_every_driver_writes_every_file_its_deck_includes(driver, tmp_path, monkeypatch):
    recorder = Recorder()
    monkeypatch.setattr(ngspice, "run", recorder)
    with pytest.raises(Stopped):
        DRIVERS[driver](signoff_corner(tmp_path), tmp_path, monkeypatch)
    assert recorder.runs == [(DECK_OF.get(driver, driver), [])]


def test_every_deck_has_a_driver():
    assert {DECK_OF.get(driver, driver) for driver in DRIVERS} == set(DECKS)


def test_a_driver_that_leaves_a_file_out_is_caught(tmp_path, monkeypatch):
    recorder = Recorder()
    monkeypatch.setattr(ngspice, "run", recorder)
    monkeypatch.setattr(osc, "SEGMENTS", "osc_other.sp")
    with pytest.raises(Stopped):
        osc.measure(signoff_corner(tmp_path), [(8, 0.35)])
    assert recorder.runs == [("osc", ["osc_segments.sp"])]


class Finished:
    """Stands for an ngspice process that prints output and exits 0."""
    output = b""

    def __init__(self, command, cwd, stdout, stderr):
        self.stdout = io.BytesIO(self.output)
        self.returncode = 0

    def wait(self):
        return 0


def test_run_copies_the_committed_deck_unchanged(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice.subprocess, "Popen", Finished)
    ngspice.run(osc.DECK, tmp_path, "osc")
    assert (tmp_path / "osc.sp").read_text() == osc.DECK.read_text()


def test_run_reports_each_100_ns_of_the_transient(tmp_path, monkeypatch, capsys):
    class Progressing(Finished):
        output = (b"Doing analysis\nReference value :  4.5e-08\rReference value :  1.02e-07\r"
                  b"Reference value :  1.9e-07\rReference value : garbled\r"
                  b"Reference value :  3.05e-07\rNo. of Data Rows : 10\n")
    monkeypatch.setattr(ngspice.subprocess, "Popen", Progressing)
    result = ngspice.run("* deck\n.end\n", tmp_path, "core", progress=100e-9)
    lines = capsys.readouterr().err.splitlines()
    assert lines == ["core: 100 ns simulated", "core: 200 ns simulated", "core: 300 ns simulated"]
    assert "No. of Data Rows" in result.log


def test_run_is_quiet_without_progress(tmp_path, monkeypatch, capsys):
    class Progressing(Finished):
        output = b"Reference value :  3.05e-07\r"
    monkeypatch.setattr(ngspice.subprocess, "Popen", Progressing)
    ngspice.run("* deck\n.end\n", tmp_path, "core")
    assert capsys.readouterr().err == ""


# DECK TEXT IN PYTHON

EXPECTED = [
    (19, "control command", "alter Vdd dc = 0.7"),
    (19, "control command", "run"),
    (19, "control command", "write {}.raw v(out)"),
    (19, "dot command", ".control"),
    (19, "dot command", ".endc"),
    (19, "dot command", ".model bridge adc_bridge(in_low=0.35 in_high=0.35)"),
    (19, "dot command", ".options method=trap"),
    (19, "dot command", ".tran 1p {}n"),
    (19, "instance", "Aclock [fb] [clock] {}_bridge"),
    (19, "instance", "Rload out 0 {1k*rscale}"),
    (19, "instance", "Xcore ref fb {} pll_core"),
]


def test_scan_finds_deck_text_and_leaves_sources_data_and_messages():
    assert deck_scan.deck_text(CASES / "deck_in_strings.py") == EXPECTED


def test_scan_fails_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(OSError):
        deck_scan.deck_text(tmp_path / "absent.py")
    (tmp_path / "garbled.py").write_text('text = ".tran 1p 10n\n')
    with pytest.raises(SyntaxError):
        deck_scan.deck_text(tmp_path / "garbled.py")


@pytest.mark.parametrize("path", sorted(BENCHES.glob("*.py")), ids=lambda path: path.name)
def test_no_python_file_under_benches_holds_deck_text(path):
    assert deck_scan.deck_text(path) == []


# HAND RUNS

def test_hand_folder_holds_what_every_deck_includes(tmp_path):
    folder = hand.write(tmp_path / "tt-1x", "tt", "1x")
    assert (folder / ".spiceinit").read_text().splitlines() == [
        "set num_threads=1", f"osdi {ngspice.OSDI}"]
    assert (folder / "corner.sp").read_text() == ngspice.hand_header("tt", "1x")
    cells = includes((folder / "cells.sp").read_text())
    blocks = sorted(str(path) for path in (ROOT / "spice").glob("*.sp")
                    if not path.name.startswith("wire_"))
    assert cells == blocks + [str(folder / f"{cosim.BUFFER}.sp")]
    assert str(ngspice.CORE) in cells
    assert f".subckt {cosim.BUFFER} " in (folder / f"{cosim.BUFFER}.sp").read_text()
    assert (folder / cosim.PROGRAM).is_file()
    for deck in DECKS:
        for name in includes((BENCHES / f"{deck}.sp").read_text()):
            assert (folder / name).is_file() or (BENCHES / name).is_file(), (deck, name)


def test_hand_folder_refuses_an_unknown_corner_or_wire(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        hand.write(tmp_path / "x", "tt_hot", "1x")
    with pytest.raises(ngspice.SimulationError):
        hand.write(tmp_path / "y", "tt", "4x")


# LOG SCREENING

def test_a_stepping_warning_alone_passes_but_a_failed_operating_point_fails():
    steps = "Warning: source stepping failed\nWarning: Dynamic gmin stepping failed\nNo. of Data Rows : 12\n"
    ngspice.check_log(steps, "deck")
    for line in ("Error: The operating point could not be simulated successfully.",
                 "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node ref",
                 "run simulation(s) aborted"):
        with pytest.raises(ngspice.SimulationError):
            ngspice.check_log(steps + line + "\n", "deck")


def test_a_failed_solution_with_text_after_the_word_fails():
    converged = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                 "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
                 "Note: Starting source stepping\nWarning: source stepping failed\n"
                 "Warning: singular matrix:  check node xdiv.q1\nInitial Transient Solution\n")
    ngspice.check_log(converged, "deck")
    for line in ("DC solution failed -", "Transient solution failed -", "operating point failed - ",
                 "Warning: Dynamic gmin stepping failed; no solution"):
        with pytest.raises(ngspice.SimulationError):
            ngspice.check_log(converged + line + "\n", "deck")
