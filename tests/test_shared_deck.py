"""The benches of one signoff run share a deck's files at a corner: the second bench takes them, a changed
input runs the deck again, and a failed run leaves nothing for the next bench."""
from dataclasses import replace

import pytest

from quedal import bench


def setting(root, bench_name, corner="tt"):
    folder = root / "spec" / bench_name / corner
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(f"* {corner}\n.temp 27\n")
    (folder / "cells.spice").write_text(f"* The cells of bench {bench_name}\n.subckt core a b\n.ends\n")
    return bench.Setting(corner, 1.2, 27, folder, folder / "header.spice", folder / "cells.spice", root / "shared")


def run_deck(run, deck, text, ran):
    with bench.shared(run, "calibration", deck.replace("FOLDER", str(run.folder)), [run.header, run.netlist], ["out.txt"]) as fresh:
        if fresh:
            ran.append(run.folder)
            (run.folder / "out.txt").write_text(text)
    return (run.folder / "out.txt").read_text()


def test_second_bench_takes_the_first_ones_files(tmp_path):
    ran = []
    first, second = setting(tmp_path, "channel"), setting(tmp_path, "loop")
    deck = '.include "FOLDER/cells.spice"\ntran 1n 1u\n'
    assert run_deck(first, deck, "from channel", ran) == "from channel"
    assert run_deck(second, deck, "from loop", ran) == "from channel"
    assert ran == [first.folder]
    assert str(first.folder) in (second.folder / "calibration.shared").read_text()


def test_changed_input_runs_again(tmp_path):
    ran = []
    first, second = setting(tmp_path, "channel"), setting(tmp_path, "loop")
    deck = '.include "FOLDER/cells.spice"\ntran 1n 1u\n'
    run_deck(first, deck, "a", ran)
    second.netlist.write_text("* The cells of bench loop\n.subckt core a c\n.ends\n")
    assert run_deck(second, deck, "b", ran) == "b"
    assert run_deck(setting(tmp_path, "p1db"), deck.replace("1u", "2u"), "c", ran) == "c"
    assert len(ran) == 3


def test_failed_run_leaves_nothing(tmp_path):
    ran = []
    first, second = setting(tmp_path, "channel"), setting(tmp_path, "loop")
    deck = "tran 1n 1u\n"
    with pytest.raises(RuntimeError):
        with bench.shared(first, "calibration", deck, [first.header], ["out.txt"]) as fresh:
            assert fresh
            raise RuntimeError("ngspice failed")
    assert run_deck(second, deck, "from loop", ran) == "from loop"
    assert ran == [second.folder]


def test_no_store_always_runs(tmp_path):
    run = replace(setting(tmp_path, "channel"), store=None)
    ran = []
    run_deck(run, "tran 1n 1u\n", "a", ran)
    run_deck(run, "tran 1n 1u\n", "b", ran)
    assert len(ran) == 2
