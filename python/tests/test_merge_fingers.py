import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
import merge_fingers  # noqa: E402

FLAT = """* NGSPICE file created from amp.ext - technology: sky130A

.subckt amp VDD VSS INP OUT
X0 OUT INP TAIL VDD sky130_fd_pr__pfet_01v8 ad=0.5 pd=3 as=0.2 ps=1 w=2 l=0.35
X1 TAIL INP OUT VDD sky130_fd_pr__pfet_01v8 ad=0.2 pd=1 as=0.5 ps=3
+ w=2 l=0.35
X2 OUT INP TAIL VDD sky130_fd_pr__pfet_01v8 ad=0.5 pd=3 as=0.1 ps=0.5 w=2 l=0.35
X3 TAIL VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=2 l=0.35
X4 OUT INP TAIL VDD sky130_fd_pr__pfet_01v8 ad=0.5 pd=3 as=0.2 ps=1 w=1 l=0.35
X5 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 OUT VSS 2.5f
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_fingers_in_either_orientation_join_with_their_areas():
    text, fingers, count = merge_fingers.merge_netlist(FLAT)
    assert (fingers, count) == (5, 3)
    joined = [words for words in devices(text) if "nf=3" in words]
    assert len(joined) == 1
    words = joined[0]
    assert words[1:6] == ["OUT", "INP", "TAIL", "VDD", "sky130_fd_pr__pfet_01v8"]
    assert "w=6" in words and "l=0.35" in words
    # X1 is drawn the other way round, so its as lands on OUT and its ad on TAIL
    assert "ad=1.5" in words and "as=0.5" in words and "pd=9" in words and "ps=2.5" in words


def test_magic_suffixes_are_read():
    text, _, _ = merge_fingers.merge_netlist(FLAT.replace("ad=0.5 pd=3 as=0.1", "ad=0.5 pd=3k as=100m"))
    words = [words for words in devices(text) if "nf=3" in words][0]
    assert "pd=3006" in words and "as=0.5" in words


def test_other_width_gate_or_nets_stay_apart():
    text, _, _ = merge_fingers.merge_netlist(FLAT)
    lines = devices(text)
    assert any("w=1" in words and "nf=1" in words for words in lines)
    assert any(words[2] == "VDD" and "nf=1" in words for words in lines if "pfet" in words[5])


def test_capacitors_and_the_mim_are_kept():
    text, _, _ = merge_fingers.merge_netlist(FLAT)
    assert "C0 OUT VSS 2.5f" in text
    assert "X5 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10" in text
    assert text.splitlines()[0] == ".subckt amp VDD VSS INP OUT"
    assert text.rstrip().endswith(".ends")


@pytest.mark.parametrize("text", [
    FLAT.replace("w=2 l=0.35\nX2", "w=2x l=0.35\nX2"),
    FLAT.replace(" l=0.35\nX2", "\nX2"),
    FLAT.replace(".ends\n", ""),
    FLAT.replace("X3 TAIL VDD VDD VDD", "X3 TAIL VDD"),
    "+ w=2\n" + FLAT,
    FLAT.replace("w=2 l=0.35\nX2", "w=2 l=0.35 nf=2\nX2"),
    "\n".join(line for line in FLAT.splitlines() if not line.startswith("X")) + "\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge_netlist(text)


def test_missing_file_fails(tmp_path):
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1


def test_written_file_names_its_source(tmp_path):
    source = tmp_path / "amp.flat.spice"
    source.write_text(FLAT)
    target = tmp_path / "amp.spice"
    assert merge_fingers.main([str(source), str(target)]) == 0
    first = target.read_text().splitlines()[0]
    assert "merge_fingers.py" in first and str(source) in first
