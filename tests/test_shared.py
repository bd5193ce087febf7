"""benches/shared.py: the key of a shared run follows what the deck simulates, and nothing else."""
import pytest

from benches import shared, sim

CELLS = """* The cells of bench {bench}
.subckt amp in out vdd vss
Xi in mid vdd vss inv
Xj mid out vdd vss inv wn=1u
.ends
.subckt inv a y vdd vss wn=0.5u
M1 y a vss vss nmos w={{wn}}
.ends
"""
SEQ = """.subckt seq clk q vdd vss
Xk clk q vdd vss inv
.ends
"""
DECK = """* deck
.include {header}
.include {cells}
.include stim.spice
Xa in out
+ vdd 0 amp
.end
"""


def write(tmp, folder, cells, stim="Vin in 0 0.5\n", header="* tt\n.temp 27\n"):
    d = tmp / folder
    d.mkdir()
    (d / "cells.spice").write_text(cells)
    (d / "header.spice").write_text(header)
    (d / "stim.spice").write_text(stim)
    (d / "run.sp").write_text(DECK.format(header=d / "header.spice", cells=d / "cells.spice"))
    return shared.key(d / "run.sp", d / "cells.spice", d / "header.spice")


def test_same_run_in_two_benches(tmp_path):
    a = write(tmp_path, "gain", CELLS.format(bench="gain"))
    b = write(tmp_path, "conv", CELLS.format(bench="conv") + SEQ)
    assert a == b


def test_a_reached_cell_changes_the_key(tmp_path):
    a = write(tmp_path, "one", CELLS.format(bench="x"))
    b = write(tmp_path, "two", CELLS.format(bench="x").replace("w={wn}", "w={2*wn}"))
    assert a != b


def test_corner_and_stimuli_change_the_key(tmp_path):
    a = write(tmp_path, "one", CELLS.format(bench="x"))
    b = write(tmp_path, "two", CELLS.format(bench="x"), header="* ss\n.temp -20\n")
    c = write(tmp_path, "three", CELLS.format(bench="x"), stim="Vin in 0 0.6\n")
    assert len({a, b, c}) == 3


def test_missing_include_and_open_subckt_fail(tmp_path):
    write(tmp_path, "one", CELLS.format(bench="x"))
    (tmp_path / "one" / "stim.spice").unlink()
    with pytest.raises(sim.SimError):
        shared.key(tmp_path / "one" / "run.sp", tmp_path / "one" / "cells.spice",
                   tmp_path / "one" / "header.spice")
    with pytest.raises(sim.SimError):
        shared.subckts(".subckt amp a b\nR1 a b 1k\n")


def test_instance_names_the_last_word_that_is_no_parameter():
    assert shared.instance_of("Xj mid out vdd vss inv wn=1u") == "inv"
    assert shared.instance_of("M1 y a vss vss nmos") is None
