import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "flow"))
import write_netlist  # noqa: E402


def test_junction_areas_from_width_in_both_notations():
    line = write_netlist.with_junctions("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u")
    assert line.endswith("ad=0.1885 as=0.1885 pd=1.88 ps=1.88")
    line = write_netlist.with_junctions("X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15")
    assert line.endswith("ad=0.29 as=0.29 pd=2.58 ps=2.58")


def test_given_areas_and_other_cards_are_kept():
    line = "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.5"
    assert write_netlist.with_junctions(line) == line
    assert write_netlist.with_junctions(".subckt inv A Y") == ".subckt inv A Y"


def test_transistor_without_width_fails():
    with pytest.raises(write_netlist.NetlistError):
        write_netlist.with_junctions("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 l=0.15")
