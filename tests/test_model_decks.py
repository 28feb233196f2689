import ast
import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import pll_model  # noqa: E402

BENCHES = ROOT / "benches"
DECKS = ("model_ring", "model_pump_dc", "model_pump", "model_noise", "model_pump_codes")
CORNER_FILES = ("corner.sp", "cells.sp")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE | re.MULTILINE)

# STIMULUS LINES
# What a driver may write into a stimulus file: comments, parameters, a nodeset, independent
# sources with DC, PWL or pulse values, and data vectors for a control block.
UNSIGNED = r"(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"
NUMBER = rf"[-+]?{UNSIGNED}[a-z]*"
VALUE = rf"(?:{NUMBER}|\{{[^{{}}]+\}})"
ALLOWED = [re.compile(pattern, re.IGNORECASE) for pattern in (
    r"^\*.*$",
    rf"^\.param(?:\s+\w+\s*=\s*{VALUE})+$",
    rf"^\.csparam\s+\w+\s*=\s*{VALUE}$",
    rf"^\.nodeset(?:\s+v\([\w.]+\)\s*=\s*{NUMBER})+$",
    rf"^[vi]\w*\s+[\w.]+\s+[\w.]+\s+(?:dc\s+)?{VALUE}$",
    rf"^[vi]\w*\s+[\w.]+\s+[\w.]+\s+(?:pwl|pulse)\((?:\s*{VALUE})+\s*\)$",
    rf"^let\s+\w+\s*=\s*{NUMBER}$",
    rf"^compose\s+\w+\s+values(?:\s+(?:{UNSIGNED}|\(-{UNSIGNED}\)))+$",
)]


def stimulus_faults(text):
    """Lines of a stimulus file that are none of the allowed kinds."""
    return [line for line in text.splitlines()
            if line.strip() and not any(pattern.match(line.strip()) for pattern in ALLOWED)]


def includes(deck_text):
    return INCLUDE.findall(deck_text)


def missing_includes(folder, deck_text):
    return [name for name in includes(deck_text) if not (Path(folder) / name).is_file()]


# DECK TEXT IN PYTHON
# A string literal of pll_model.py (an f-string with each field read as {}) fails where one of
# its lines is an analysis, a control block or command, an alter, a model card, options, an
# initial condition, a subcircuit or an instance other than an independent source.
DECK_TEXT = {
    "analysis": re.compile(r"^\.?(?:op(?:\s|$)|tran\s+\S+\s+\S+|ac\s+(?:dec|oct|lin|\{\})|"
                           r"dc\s+\S+\s+\S+\s+\S+\s+\S+|noise\s+(?:v\(|i\(|\{\})|"
                           r"(?:pz|tf|sens|disto|four|meas)\s)", re.IGNORECASE),
    "control block": re.compile(r"^\.(?:control|endc)\b", re.IGNORECASE),
    "control command": re.compile(r"^(?:(?:write|wrdata|print|save|setplot|destroy|set|source|"
                                  r"shell|show)\s+\S|(?:run|reset|quit)$)", re.IGNORECASE),
    "alter": re.compile(r"^alter(?:mod)?\s", re.IGNORECASE),
    "model card": re.compile(r"^\.model\b", re.IGNORECASE),
    "options": re.compile(r"^\.options?\b", re.IGNORECASE),
    "initial condition": re.compile(r"^\.ic\b", re.IGNORECASE),
    "subcircuit": re.compile(r"^\.(?:subckt|ends)\b", re.IGNORECASE),
    # An element name spelt as the decks spell it (Xbias, Nfb_p, Rref), then two nodes or more.
    "instance": re.compile(r"^[A-HJ-UW-Z][A-Za-z0-9_]*(?:\s+[\w.{}]+){2,}(?:\s+\S+)*$"),
}
SPICE_WORD = re.compile(r"^[\w.{}()\[\]=*/+\-]+$")


def literal_lines(source):
    """(line number, text) of every line of each string literal that is not a docstring or
    the name given to hasattr or getattr."""
    tree = ast.parse(source)
    skipped = set()
    for node in ast.walk(tree):
        if isinstance(node, (ast.Module, ast.FunctionDef, ast.ClassDef, ast.AsyncFunctionDef)):
            if node.body and isinstance(node.body[0], ast.Expr) and isinstance(
                    node.body[0].value, ast.Constant):
                skipped.add(id(node.body[0].value))
        if isinstance(node, ast.JoinedStr):
            skipped.update(id(part) for part in node.values)
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
                and node.func.id in ("hasattr", "getattr") and len(node.args) > 1):
            skipped.add(id(node.args[1]))
    found = []
    for node in ast.walk(tree):
        if id(node) in skipped:
            continue
        if isinstance(node, ast.Constant) and isinstance(node.value, str):
            text = node.value
        elif isinstance(node, ast.JoinedStr):
            text = "".join(part.value if isinstance(part, ast.Constant) else "{}"
                           for part in node.values)
        else:
            continue
        found += [(node.lineno, line.strip()) for line in text.splitlines() if line.strip()]
    return found


def deck_text_in(source):
    hits = []
    for number, line in literal_lines(source):
        for kind, pattern in DECK_TEXT.items():
            if not pattern.match(line):
                continue
            if kind == "instance" and not all(SPICE_WORD.match(word) for word in line.split()):
                continue
            hits.append((number, kind, line))
    return hits


def test_pll_model_holds_no_deck_text():
    assert deck_text_in((BENCHES / "pll_model.py").read_text()) == []


def test_deck_text_scan_finds_each_kind_and_passes_data():
    planted = '''
def deck(stop, name):
    lines = [".tran 1p 2n 0 4p", f".tran 1p {stop} 0 {stop}", "op", "ac dec 3 1e4 1e9",
             f"dc Vctrl 0.2 {stop} 0.025", f"noise v(out) Vin dec 3 1 {stop} 1", ".control",
             "run", f"write {name}.raw v(out)", "alter Vf1 dc = 0.3", ".model nch nmos",
             ".options method=trap", ".ic v(n1)=0", "Xbias pd iu iamp vbias vmid vdd 0 bias",
             f"Nfb fb {name} vdd vdd pmos_lvt l=20n nfin=3", ".endc\\n"]
    return lines
'''
    kinds = [kind for _, kind, _ in deck_text_in(planted)]
    for kind, count in (("analysis", 6), ("control block", 2), ("control command", 2),
                        ("alter", 1), ("model card", 1), ("options", 1),
                        ("initial condition", 1), ("instance", 2)):
        assert kinds.count(kind) == count, kind
    data = '''
def data(values):
    """Xbias pd iu is a docstring and is not read."""
    return [f"Vpd pd 0 {values}", "Ikick 0 xvco.n1 0", f".param tstop={values} tmax=4p",
            "let channel_count = 6", f"compose n1_level values {values}",
            "the small-signal and noise runs use different frequencies", "noise at bias points",
            f"{values}: band {values} does not reach {values} GHz inside the control window"]
'''
    assert deck_text_in(data) == []


def test_stimulus_lines_allow_data_and_refuse_deck_text():
    good = ("* Hand-run default: a comment\n.param tstop=7.58e-08 tmax=4e-12\nVpd pd 0 0\n"
            "Vhold hold 0 {vdd}\nVctrl vctrl 0 PWL(0 0.2 3.96e-09 0.2 4e-09 0.275)\n"
            "Vref ref_source 0 PULSE(0 {vdd} 4n 20p 20p 1.98n 4n 5)\nIkick 0 xvco.n1 0\n"
            ".nodeset v(iamp)=0.289656 v(xbias.start)=0.0018617\nlet kicked = -1\n"
            "compose n1_level values 0.340945 (-0.0123) 1e-05\n.csparam supply={vdd}\n")
    assert stimulus_faults(good) == []
    for bad in (".tran 1p 1n", ".control", "alter Vf1 dc = 0.3", "Xbias pd iu bias",
                "Rload out 0 1k", ".options gminsteps=0", ".ic v(n1)=0", "run",
                "compose n1_level values 0.3 -0.2", "let x = y + 1", "write out.raw all"):
        assert stimulus_faults(good + bad + "\n") == [bad]


# DRIVERS

class Stop(Exception):
    pass


def stop(*args, **kwargs):
    raise Stop


def fake_corner(folder, temp=25.0):
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text("* tt\n.param vdd=0.7\n")
    netlist.write_text((ROOT / "spice" / "lpf.sp").read_text()
                       + (ROOT / "spice" / "bias.sp").read_text())
    return SimpleNamespace(name="tt", vdd=0.7, temp=temp, header=header, netlist=netlist)


def noise_channels():
    levels = {node: np.linspace(0.05, 0.65, pll_model.BIAS_POINTS) + shift
              for node, shift in (("n1", 0.0), ("n2", -0.06), ("n3", 0.01))}
    return {"integer 14": {"band": 13, "vctrl": 0.359985, "icp": 10, "trim": 25, "levels": levels},
            "spread 3.875 GHz top": {"band": 9, "vctrl": 0.41, "icp": 11, "trim": 31,
                                     "levels": levels}}


def drivers(tmp_path, corner):
    ledger = pll_model.Ledger()
    segments = [(0.0, 8, 0.35), (2e-9, 9, 0.2)]
    return {
        "model_ring": lambda: pll_model.ring_deck(corner, tmp_path / "ring", ledger, "ring",
                                                  segments, 5e-9, 4e-12, kicks=[3e-9, 3.5e-9]),
        "model_pump_dc": lambda: pll_model.pump_dc(corner, tmp_path / "pump_dc", ledger, 11),
        "model_pump": lambda: pll_model.pump_transient(corner, tmp_path / "pump", ledger, 11,
                                                       0.36),
        "model_noise": lambda: pll_model.noise_deck(
            corner, tmp_path / "noise", ledger, noise_channels(), "spread 3.875 GHz top",
            {"vbias": 0.328643, "xbias.start": 0.0018617}),
        "model_pump_codes": lambda: pll_model.pump_trims(corner, tmp_path / "codes", ledger,
                                                         [10, 11, 12, 13, 14], 11,
                                                         table=pll_model.NOMINAL_TABLE),
    }


def deck_parameters(text):
    names = set()
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            names.update(name.lower() for name in re.findall(r"(\w+)\s*=", line))
    return names


@pytest.mark.parametrize("deck", DECKS)
def test_each_driver_writes_every_file_its_deck_includes(tmp_path, monkeypatch, deck):
    corner = fake_corner(tmp_path / "corner")
    seen = {}

    def run(text, folder, name, **_):
        seen.update(text=text, folder=Path(folder), name=name)
        raise Stop

    monkeypatch.setattr(pll_model.ngspice, "run", run)
    with pytest.raises(Stop):
        drivers(tmp_path, corner)[deck]()
    committed = (BENCHES / f"{deck}.sp").read_text()
    assert seen["name"] == deck and seen["text"] == committed
    folder = seen["folder"]
    named = includes(committed)
    assert named[:2] == list(CORNER_FILES) and len(named) > 2
    assert missing_includes(folder, committed) == []
    assert (folder / "corner.sp").read_text() == f".include {corner.header}\n"
    cells = f".include {corner.netlist}\n"
    if deck == "model_pump_codes":
        # the trim's meters go into the bias block's text
        cells = pll_model.blocks.metered_bias(corner.netlist.read_text(), pll_model.TRIM_LEGS)
    assert (folder / "cells.sp").read_text() == cells
    defaults = deck_parameters(committed)
    for stimulus in named[2:]:
        text = (folder / stimulus).read_text()
        assert stimulus_faults(text) == [], stimulus
        assert deck_parameters(text) <= defaults, stimulus


def test_a_driver_that_forgets_a_stimulus_file_is_caught(tmp_path, monkeypatch):
    corner = fake_corner(tmp_path / "corner")
    monkeypatch.setattr(pll_model.ngspice, "run", stop)
    written = {}
    original = pll_model.simulate

    def forgetful(corner_, folder, name, files, outputs=()):
        written.update(folder=folder, forgotten=next(iter(files)))
        return original(corner_, folder, name, dict(list(files.items())[1:]), outputs)

    monkeypatch.setattr(pll_model, "simulate", forgetful)
    with pytest.raises(Stop):
        drivers(tmp_path, corner)["model_noise"]()
    deck = (BENCHES / "model_noise.sp").read_text()
    assert missing_includes(written["folder"], deck) == [written["forgotten"]]


@pytest.mark.parametrize("deck", DECKS)
def test_every_stimulus_file_has_a_hand_run_default(deck):
    committed = (BENCHES / f"{deck}.sp").read_text()
    lines = committed.splitlines()
    assert lines[0].startswith("* bamspreadclock model bench: ")
    defaults = deck_parameters(committed)
    for stimulus in includes(committed)[2:]:
        text = (BENCHES / stimulus).read_text()
        comments = [line for line in text.splitlines() if line.startswith("*")]
        assert len(comments) == 1 and text.startswith("* Hand-run default: "), stimulus
        assert stimulus_faults(text) == [], stimulus
        assert deck_parameters(text) <= defaults, stimulus


def test_seed_runs_take_the_seed_netlist_in_place_of_the_corner_cells(tmp_path, monkeypatch):
    corner = fake_corner(tmp_path / "corner")
    monkeypatch.setattr(pll_model.ngspice, "run", stop)
    seed_text = "* seed 3\n" + (ROOT / "spice" / "bias.sp").read_text()
    ledger = pll_model.Ledger()
    with pytest.raises(Stop):
        pll_model.pump_trims(corner, tmp_path / "codes", ledger, [10, 11], netlist=seed_text)
    written = (tmp_path / "codes" / "cells.sp").read_text()
    assert written.startswith("* seed 3\n") and "Vmeter_trim6 trim6_meter iu 0" in written
    assert (tmp_path / "codes" / "model_pump_codes_list.sp").read_text().splitlines() == [
        "let first_code = 10", "let last_code = 11", "let whole = 1", "let table_code = 10",
        "let table_count = 0", "compose table_trims values 40 40", "let op_retry = 0"]
    with pytest.raises(Stop):
        pll_model.level_ring(corner, tmp_path / "ring", ledger, 9, (0.28, 0.35, 0.42), 3.875e9,
                             netlist=seed_text)
    assert (tmp_path / "ring" / "cells.sp").read_text() == seed_text


def test_pump_deck_prints_every_filter_element():
    elements = pll_model.blocks.lpf_elements((ROOT / "spice" / "lpf.sp").read_text())
    printed = re.findall(r"^print @([rc])\.xlpf\.(\w+)\[(resistance|capacitance)\]$",
                         (BENCHES / "model_pump.sp").read_text(), re.MULTILINE)
    names = sorted(name for group in elements.values() for name in group)
    assert sorted(name for _, name, _ in printed) == names
    assert all((kind == "r") == (value == "resistance") for kind, _, value in printed)


def test_noise_deck_tests_the_shared_nodes_of_the_driver():
    text = (BENCHES / "model_noise.sp").read_text()
    vectors = "i(vs1) " + " ".join(f"v(xvco.{node})" for _, _, node in pll_model.SHARED_NODES)
    for test, source, node in pll_model.SHARED_NODES:
        assert f"alter {source.lower()} acmag = 1" in text
        assert f"wrdata ac_{test}_{{$&channel}}_{{$&point}}.txt {vectors}" in text
        assert f"noise v(xvco.{node}) vnoise_input" in text
        assert f"write node_{test}_{{$&channel}}.raw all" in text


def test_noise_points_hold_each_channel_in_turn(tmp_path, monkeypatch):
    corner = fake_corner(tmp_path / "corner")
    monkeypatch.setattr(pll_model.ngspice, "run", stop)
    with pytest.raises(Stop):
        drivers(tmp_path, corner)["model_noise"]()
    lines = (tmp_path / "noise" / "model_noise_points.sp").read_text().splitlines()
    assert lines[:3] == ["let channel_count = 2", f"let point_count = {pll_model.BIAS_POINTS}",
                         "let kicked = 1"]
    assert lines[3] == "compose channels values 13 10 0.359985 25 9 11 0.41 31"
    levels = lines[4].split()
    assert levels[:3] == ["compose", "levels", "values"]
    assert levels[3:9] == ["0.05", "(-0.01)", "0.06", "0.104545", "0.0445455", "0.114545"]
    assert len(levels) == 3 + 2 * pll_model.BIAS_POINTS * 3
    nodeset = (tmp_path / "noise" / "model_noise_nodeset.sp").read_text()
    assert nodeset == ".nodeset v(vbias)=0.328643 v(xbias.start)=0.0018617\n"


def test_noise_deck_refuses_a_transient_operating_point(tmp_path, monkeypatch):
    corner = fake_corner(tmp_path / "corner")
    logs = {"clean": "Note: Starting source stepping\nNote: Source stepping completed\n",
            "fallen back": "Warning: source stepping failed\nNote: Transient op started\n"
                           "Note: Transient op finished successfully\n"}
    for name, log in logs.items():
        monkeypatch.setattr(pll_model.ngspice, "run",
                            lambda deck, folder, deck_name, log=log: SimpleNamespace(
                                log=log, cpu_seconds=0.0))
        run = lambda: pll_model.noise_deck(corner, tmp_path / name, pll_model.Ledger(),
                                           noise_channels(), None, {"vbias": 0.33})
        if name == "clean":
            assert run() == {"integer 14": 0, "spread 3.875 GHz top": 1}
        else:
            with pytest.raises(pll_model.BenchError):
                run()


def test_noise_deck_refuses_a_channel_short_of_bias_points(tmp_path, monkeypatch):
    corner = fake_corner(tmp_path / "corner")
    monkeypatch.setattr(pll_model.ngspice, "run", stop)
    channels = noise_channels()
    channels["integer 14"]["levels"]["n3"] = channels["integer 14"]["levels"]["n3"][:-1]
    with pytest.raises(pll_model.BenchError):
        pll_model.noise_deck(corner, tmp_path / "noise", pll_model.Ledger(), channels, None, {})


def test_vector_line_reads_back_in_ngspice(tmp_path):
    values = [0.340945, -0.0123456, 1e-05, -3.5e-07, 13]
    line = pll_model.vector_line("levels", values)
    assert line == "compose levels values 0.340945 (-0.0123456) 1e-05 (-3.5e-07) 13"
    with pytest.raises(pll_model.BenchError):
        pll_model.vector_line("levels", [])
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "data.sp").write_text(line + "\n")
    (tmp_path / "read.sp").write_text(
        "* vector read-back\nV1 a 0 1\nR1 a 0 1k\n.control\n.include data.sp\nset numdgt=15\n"
        "print levels\nop\n.endc\n.end\n")
    ran = subprocess.run(["ngspice", "-b", "read.sp"], cwd=tmp_path, capture_output=True,
                         text=True)
    assert ran.returncode == 0 and "error" not in (ran.stdout + ran.stderr).lower()
    rows = re.findall(r"^\d+\s+(\S+)\s*$", ran.stdout, re.MULTILINE)
    assert np.allclose([float(row) for row in rows], values, rtol=1e-12, atol=0)


def test_ring_deck_runs_again_with_a_smaller_gmin_factor_only_without_an_operating_point(
        tmp_path, monkeypatch):
    corner = fake_corner(tmp_path / "corner")
    segments = [(0.0, 8, 0.35), (2e-9, 9, 0.4)]
    failed = "Note: Starting source stepping\nError: The operating point could not be simulated successfully.\n"
    for outcomes, expected in ((["ok"], [(0, 0)]), ([failed, "ok"], [(0, 0), (1, 0)]),
                               (["Error: Timestep too small"], None),
                               ([failed, failed, "ok"], [(0, 0), (1, 0), (0, 1)]),
                               ([failed, failed, failed], None)):
        calls = []

        def run(deck, folder, name, outcomes=outcomes, calls=calls):
            steps = (Path(folder) / "model_ring_steps.sp").read_text()
            retry = int(re.search(r"^\.csparam op_retry=(\d)$", steps, re.M).group(1))
            start = int(re.search(r"^\.param start_n3=(\d)$", steps, re.M).group(1))
            calls.append((retry, start))
            log = outcomes[len(calls) - 1]
            (Path(folder) / "model_ring.log").write_text(log)
            if log != "ok":
                raise pll_model.ngspice.SimulationError(log.splitlines()[-1])
            return SimpleNamespace(log=log, cpu_seconds=0.0)

        monkeypatch.setattr(pll_model.ngspice, "run", run)
        monkeypatch.setattr(pll_model.ngspice, "read_raw", lambda path: {"time": np.zeros(1)})
        folder = tmp_path / f"ring_{len(outcomes)}_{outcomes[-1][:2]}"
        if expected is None:
            with pytest.raises(pll_model.ngspice.SimulationError):
                pll_model.ring_deck(corner, folder, pll_model.Ledger(), "ring", segments, 5e-9, 8e-12)
        else:
            pll_model.ring_deck(corner, folder, pll_model.Ledger(), "ring", segments, 5e-9, 8e-12)
            assert calls == expected
    deck = (BENCHES / "model_ring.sp").read_text()
    assert "if op_retry = 1\n  option gminfactor=2\nend\n" in deck
    assert (".if (start_n3 == 1)\n.ic v(xvco.n3)=0\n.else\n.ic v(xvco.n1)=0\n.endif\n" in deck
            and "start_n3=0" in deck.splitlines()[2])


# GMIN STEPPING

GMIN_FAILED_LOG = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                   "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
                   "Note: Starting source stepping\nNote: Source stepping completed\n")
GMIN_DONE_LOG = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
NO_OP_LOG = "Error: The operating point could not be simulated successfully.\n"


def scripted_ring_runs(monkeypatch, outcomes):
    """ngspice runs of the ring deck that log outcomes in turn, raising on an error line, and
    the (op_retry, skip_gmin) of each."""
    calls = []

    def run(deck, folder, name):
        steps = (Path(folder) / "model_ring_steps.sp").read_text()
        calls.append(tuple(int(re.search(rf"^\.csparam {key}=(\d)$", steps, re.M).group(1))
                           for key in ("op_retry", "skip_gmin")))
        log = outcomes[len(calls) - 1]
        (Path(folder) / "model_ring.log").write_text(log)
        if "error" in log.lower():
            raise pll_model.ngspice.SimulationError(log.splitlines()[-1])
        return SimpleNamespace(log=log, cpu_seconds=0.0)

    monkeypatch.setattr(pll_model.ngspice, "run", run)
    monkeypatch.setattr(pll_model.ngspice, "read_raw", lambda path: {"time": np.zeros(1)})
    return calls


def test_ring_decks_skip_gmin_stepping_only_after_it_failed_at_the_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(pll_model, "SOURCE_STEPPING", set())
    corner = fake_corner(tmp_path / "corner")
    segments = [(0.0, 8, 0.35), (2e-9, 9, 0.4)]

    def deck(name):
        pll_model.ring_deck(corner, tmp_path / name, pll_model.Ledger(), "ring", segments, 5e-9,
                            8e-12)

    # gmin stepping that succeeds, or fails before true gmin stepping succeeds, stays
    partial = GMIN_FAILED_LOG.replace("Warning: True gmin stepping failed\n", "")
    calls = scripted_ring_runs(monkeypatch, [GMIN_DONE_LOG, partial, "ok"])
    for name in ("first", "second", "third"):
        deck(name)
    assert calls == [(0, 0), (0, 0), (0, 0)] and not pll_model.SOURCE_STEPPING

    calls = scripted_ring_runs(monkeypatch, [GMIN_FAILED_LOG, "ok", "ok"])
    deck("failed")
    assert pll_model.SOURCE_STEPPING == {"tt"}
    deck("skipped")
    assert calls == [(0, 0), (0, 1)]
    other = SimpleNamespace(**dict(vars(corner), name="ff_cold"))
    pll_model.ring_deck(other, tmp_path / "other", pll_model.Ledger(), "ring", segments, 5e-9,
                        8e-12)
    assert calls[-1] == (0, 0)


def test_a_ring_deck_without_gmin_stepping_falls_back_to_it(tmp_path, monkeypatch):
    corner = fake_corner(tmp_path / "corner")
    segments = [(0.0, 8, 0.35), (2e-9, 9, 0.4)]
    transient = "Warning: source stepping failed\nNote: Transient op started\n"
    for outcomes, expected in ((["ok"], [(0, 1)]),
                               (["Error: Timestep too small", "ok"], [(0, 1), (0, 0)]),
                               ([transient, "ok"], [(0, 1), (0, 0)]),
                               ([NO_OP_LOG, NO_OP_LOG, "ok"], [(0, 1), (0, 0), (1, 0)]),
                               ([NO_OP_LOG] * 3 + ["ok"], [(0, 1), (0, 0), (1, 0), (0, 0)]),
                               ([NO_OP_LOG] * 4, None),
                               ([NO_OP_LOG, "Error: Timestep too small"], None)):
        monkeypatch.setattr(pll_model, "SOURCE_STEPPING", {"tt"})
        calls = scripted_ring_runs(monkeypatch, outcomes)
        run = lambda: pll_model.ring_deck(corner, tmp_path / f"ring_{id(outcomes)}",
                                          pll_model.Ledger(), "ring", segments, 5e-9, 8e-12)
        if expected is None:
            with pytest.raises(pll_model.ngspice.SimulationError):
                run()
        else:
            run()
            assert calls == expected
    deck = (BENCHES / "model_ring.sp").read_text()
    assert "if skip_gmin = 1\n  option gminsteps=0\nend\n" in deck
    assert deck.index("option gminsteps=0") < deck.index("\nrun\n")


def test_noise_deck_skips_gmin_stepping_where_the_ring_did_and_falls_back(tmp_path, monkeypatch):
    corner = fake_corner(tmp_path / "corner")
    clean = "Note: Starting source stepping\nNote: Source stepping completed\n"
    transient = "Warning: source stepping failed\nNote: Transient op started\n"
    failed = "NOISE operating point failed -\n"
    for skipping, outcomes, expected in ((False, [clean], [0]), (True, [clean], [1]),
                                         (True, [failed, clean], [1, 0]),
                                         (True, [transient, clean], [1, 0]),
                                         (True, [failed, failed], None),
                                         (True, [transient, transient], "transient")):
        monkeypatch.setattr(pll_model, "SOURCE_STEPPING", {"tt"} if skipping else set())
        calls = []

        def run(deck, folder, name, outcomes=outcomes, calls=calls):
            points = (Path(folder) / "model_noise_points.sp").read_text()
            calls.append(int(re.search(r"^let skip_gmin = (\d)$", points, re.M).group(1)))
            log = outcomes[len(calls) - 1]
            if "failed -" in log:
                raise pll_model.ngspice.SimulationError(log.strip())
            return SimpleNamespace(log=log, cpu_seconds=0.0)

        monkeypatch.setattr(pll_model.ngspice, "run", run)
        noise = lambda: pll_model.noise_deck(corner, tmp_path / "noise", pll_model.Ledger(),
                                             noise_channels(), None, {"vbias": 0.33})
        if expected is None:
            with pytest.raises(pll_model.ngspice.SimulationError):
                noise()
        elif expected == "transient":
            with pytest.raises(pll_model.BenchError):
                noise()
        else:
            assert noise() == {"integer 14": 0, "spread 3.875 GHz top": 1}
            assert calls == expected
    deck = (BENCHES / "model_noise.sp").read_text()
    assert deck.index("if skip_gmin = 1\n  option gminsteps=0\nend\n") < deck.index("noise v(")
