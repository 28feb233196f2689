import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import ngspice  # noqa: E402
import simcache  # noqa: E402

INIT = "set num_threads=1\n"
CELLS = """* cells
.subckt inv a y vdd vss
Rup vdd y 1k
.ends
.subckt pair a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv
.ends
.subckt spare a y
Rspare a y 5k
.ends
"""
DECK = """* test deck
.include cells.sp
Vdd vdd 0 0.7
xpair in out vdd 0 pair
.end
"""


def run_folder(tmp_path, name, cells=CELLS, deck=DECK):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "cells.sp").write_text(cells)
    return folder, deck


def key_of(folder, deck):
    return simcache.key(deck, folder, INIT)


# KEYS

def test_same_inputs_in_two_folders_give_one_key(tmp_path):
    first = key_of(*run_folder(tmp_path, "a"))
    second = key_of(*run_folder(tmp_path, "b"))
    assert first == second


def test_changed_subckt_that_is_reached_changes_the_key(tmp_path):
    nominal = key_of(*run_folder(tmp_path, "a"))
    changed = key_of(*run_folder(tmp_path, "b", cells=CELLS.replace("Rup vdd y 1k", "Rup vdd y 2k")))
    assert nominal != changed


def test_changed_subckt_that_is_not_reached_keeps_the_key(tmp_path):
    nominal = key_of(*run_folder(tmp_path, "a"))
    changed = key_of(*run_folder(tmp_path, "b", cells=CELLS.replace("Rspare a y 5k", "Rspare a y 6k")))
    assert nominal == changed


def test_instance_of_unknown_subckt_keeps_every_line(tmp_path):
    deck = DECK.replace("xpair in out vdd 0 pair", "xpair in out vdd 0 pair\nxother in out missing")
    nominal = key_of(*run_folder(tmp_path, "a", deck=deck))
    changed = key_of(*run_folder(tmp_path, "b", deck=deck,
                                 cells=CELLS.replace("Rspare a y 5k", "Rspare a y 6k")))
    assert nominal != changed


def test_subckt_defined_twice_keeps_every_line(tmp_path):
    twice = CELLS + ".subckt inv a y vdd vss\nRup vdd y 3k\n.ends\n"
    nominal = key_of(*run_folder(tmp_path, "a", cells=twice))
    changed = key_of(*run_folder(tmp_path, "b", cells=twice.replace("Rup vdd y 1k", "Rup vdd y 2k")))
    assert nominal != changed


def test_library_file_named_in_an_included_file_is_read_into_the_key(tmp_path):
    deck = DECK.replace(".include cells.sp", ".include cells.sp\n.include kit/corner.sp")
    keys = []
    for name, threshold in (("a", "0.3"), ("b", "0.4")):
        folder, _ = run_folder(tmp_path, name, deck=deck)
        (folder / "kit").mkdir()
        (folder / "kit" / "corner.sp").write_text(".lib models.lib tt\n")
        (folder / "kit" / "models.lib").write_text(f".lib tt\n.model n nmos vto={threshold}\n.endl\n")
        keys.append(key_of(folder, deck))
    assert keys[0] != keys[1]


def test_instance_parameters_do_not_hide_the_subckt(tmp_path):
    assert simcache.subckt_of("x1 a b inv w=2 l=3".split()) == "inv"
    assert simcache.subckt_of("x1 a b INV params: w=2".split()) == "inv"
    assert simcache.subckt_of(["x1"]) is None


def test_changed_deck_line_or_continuation_changes_the_key(tmp_path):
    nominal = key_of(*run_folder(tmp_path, "a"))
    changed = key_of(*run_folder(tmp_path, "b", deck=DECK.replace("0.7", "0.7\n+ dc 0")))
    assert nominal != changed


def test_comments_and_paths_of_the_folder_leave_the_key(tmp_path):
    nominal = key_of(*run_folder(tmp_path, "a"))
    folder, deck = run_folder(tmp_path, "b", deck="* another title\n" + DECK)
    assert key_of(folder, deck) == nominal


def test_file_named_in_the_deck_is_read_into_the_key(tmp_path):
    deck = DECK.replace(".end\n", ".control\nsource stimulus.txt\n.endc\n.end\n")
    folder_a, _ = run_folder(tmp_path, "a", deck=deck)
    folder_b, _ = run_folder(tmp_path, "b", deck=deck)
    (folder_a / "stimulus.txt").write_text("1 2 3\n")
    (folder_b / "stimulus.txt").write_text("1 2 4\n")
    assert key_of(folder_a, deck) != key_of(folder_b, deck)


def test_missing_include_stays_as_its_line(tmp_path):
    folder, deck = run_folder(tmp_path, "a", deck=DECK.replace("cells.sp", "absent.sp"))
    lines = simcache.expand(deck, folder, folder)
    assert any("absent.sp" in line for line in lines)


def test_include_loop_fails(tmp_path):
    folder = tmp_path / "loop"
    folder.mkdir()
    (folder / "self.sp").write_text(".include self.sp\n")
    with pytest.raises(simcache.CacheError):
        simcache.key(".include self.sp\n", folder, INIT)


# ENTRIES

def test_stored_run_comes_back_whole(tmp_path):
    cache = tmp_path / "cache"
    folder = tmp_path / "run"
    folder.mkdir()
    before = simcache.snapshot(folder)
    (folder / "deck.sp").write_text("deck")
    (folder / "deck.raw").write_bytes(b"\x00\x01raw")
    (folder / "log").write_text("a file called log")
    files = simcache.outputs(before, simcache.snapshot(folder), "deck")
    assert files == ["deck.raw", "log"]
    simcache.store(cache, "ab" * 32, folder, files, "the log")

    other = tmp_path / "other"
    other.mkdir()
    assert simcache.load(cache, "ab" * 32, other) == "the log"
    assert (other / "deck.raw").read_bytes() == b"\x00\x01raw"
    assert (other / "log").read_text() == "a file called log"
    assert simcache.load(cache, "cd" * 32, other) is None


def test_cache_can_be_switched_off(monkeypatch):
    monkeypatch.setenv("BAMSPREAD_SIMCACHE", "off")
    assert simcache.folder_of_cache() is None
    assert simcache.load(None, "ab" * 32, ".") is None


# NGSPICE

def test_second_run_of_a_deck_is_read_back(tmp_path, monkeypatch):
    monkeypatch.setenv("BAMSPREAD_SIMCACHE", str(tmp_path / "cache"))
    deck = ("* rc\nV1 in 0 pulse(0 1 0 10p 10p 1n 2n)\nR1 in out 1k\nC1 out 0 100f\n"
            ".tran 10p 2n\n.control\nset filetype=binary\nrun\nwrite rc.raw v(out)\n.endc\n.end\n")
    first = ngspice.run(deck, tmp_path / "a", "rc")
    second = ngspice.run(deck, tmp_path / "b", "rc")
    assert not first.cached and second.cached
    assert second.cpu_seconds == 0.0
    assert (first.raw()["v(out)"] == second.raw()["v(out)"]).all()
    changed = ngspice.run(deck.replace("100f", "200f"), tmp_path / "c", "rc")
    assert not changed.cached
