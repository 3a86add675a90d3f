import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
import spice_deck  # noqa: E402


def write(folder, name, text):
    path = folder / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return str(path)


def test_compose_inlines_and_drops_supplied_cells(tmp_path):
    write(tmp_path, "spice/top.spice", ".subckt core a b\nr1 a b 1\n.ends core\n"
          ".subckt top a b\nxcore a b core\n.ends top\n")
    write(tmp_path, "benches/deck.sp", "title line\n.include spice/top.spice\nxdut 1 0 top\n.end\n")
    netlist = write(tmp_path, "cells.spice", ".subckt core a b\nc1 a b 1p\n.ends\n")
    text = spice_deck.compose("benches/deck.sp", str(tmp_path), "header.spice", netlist)
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert lines[1:3] == [".include header.spice", f".include {netlist}"]
    assert "r1 a b 1" not in text and ".subckt top a b" in text and "xdut 1 0 top" in text


def test_missing_include_fails(tmp_path):
    write(tmp_path, "deck.sp", "title\n.include nothere.spice\n")
    netlist = write(tmp_path, "cells.spice", "")
    with pytest.raises(OSError):
        spice_deck.compose("deck.sp", str(tmp_path), "h", netlist)


def test_unterminated_dropped_subckt_fails(tmp_path):
    write(tmp_path, "deck.sp", "title\n.subckt core a b\nr1 a b 1\n")
    netlist = write(tmp_path, "cells.spice", ".subckt core a b\n.ends\n")
    with pytest.raises(ValueError):
        spice_deck.compose("deck.sp", str(tmp_path), "h", netlist)
