import pytest

from hibmon import units

CELL = """.subckt cell a b vdd vss
X0 a b vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2
R1 a b 1k
X1 a b vss vss sky130_fd_pr__nfet_01v8_lvt l=2 w = 5
X2 a b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=5
X3 vss b a vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2
X4 a b vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 m=2
X5 a b vss vss sky130_fd_pr__nfet_01v8_lvt
+ w=5 l=2
.ends
"""


def test_identical_units_become_one_instance():
    text, count, kept = units.merge(CELL)
    lines = text.splitlines()
    assert (count, kept) == (5, 3)
    assert lines[1] == "X0 a b vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 m=3"
    # swapped parameters, swapped terminals and an instance with its own m stay apart
    assert any(line.startswith("X2 ") and "m=" not in line for line in lines)
    assert any(line.startswith("X3 ") and "m=" not in line for line in lines)
    assert "X4 a b vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 m=2" in lines
    assert not any(line.startswith(("X1 ", "X5 ")) for line in lines)
    assert "R1 a b 1k" in lines and lines[-1] == ".ends"


def test_lines_outside_subcircuits_are_kept():
    text, count, kept = units.merge("* top\nX0 a b vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2\n" * 2)
    assert (count, kept) == (0, 0)
    assert text.count("X0 a b") == 2


def test_unclosed_subcircuit_fails():
    with pytest.raises(ValueError):
        units.merge(".subckt cell a\nX0 a a a a sky130_fd_pr__nfet_01v8 w=1 l=1\n")


@pytest.mark.parametrize("switch, merged", [("0", True), ("1", False)])
def test_units_stay_apart_with_mismatch(tmp_path, switch, merged):
    header = tmp_path / "header.spice"
    header.write_text(f"* corner\n.param MC_MM_SWITCH={switch}\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELL)
    note = units.simulated_netlist(header, netlist, tmp_path / "simulated.spice")
    assert ("merged" in note) == merged
    assert ("m=3" in (tmp_path / "simulated.spice").read_text()) == merged
