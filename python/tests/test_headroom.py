import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
import headroom  # noqa: E402
from stress_scan import flatten  # noqa: E402

NETLIST = """
.subckt ota vdd vss inp outp bias ph1
XM1 outp inp tail vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10
XM2 tail bias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10
XM3 outp ph1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1
XM4 outp nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=5
XC1 outp vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends
.subckt bias vdd vss bias
XM1 bias bias vss vss sky130_fd_pr__nfet_01v8 L=2 W=1
XM2 nb bias vss vss sky130_fd_pr__nfet_01v8 L=2 W=1
.ends
.subckt cmfb vdd vss outp ph2
XM1 outp ph2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1
.ends
.subckt open vdd vss inp outp
xota vdd vss inp outp bias ph1 ota
xbias vdd vss bias bias
xcmfb vdd vss outp ph2 cmfb
xclk vdd vss ph1 clk
.ends
.subckt clk vdd vss ph1
XM1 ph1 vss vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
.ends
.subckt kea_hold_break vdd vss inp outp
xopen vdd vss inp outp open
.ends
xdut vdd vss inp outp kea_hold_break
"""

# margins in mV: ota xm1 300, ota xm2 -150 (triode), ota xm4 120, bias xm2 80
VALUES = {
    "xdut.xopen.xota.xm1.msky130_fd_pr__pfet_01v8": (0.5, 0.2),
    "xdut.xopen.xota.xm2.msky130_fd_pr__pfet_01v8": (0.05, 0.2),
    "xdut.xopen.xota.xm3.msky130_fd_pr__nfet_01v8_lvt": (0.001, 0.4),
    "xdut.xopen.xota.xm4.msky130_fd_pr__nfet_01v8": (0.42, 0.3),
    "xdut.xopen.xbias.xm1.msky130_fd_pr__nfet_01v8": (0.7, 0.2),
    "xdut.xopen.xbias.xm2.msky130_fd_pr__nfet_01v8": (0.38, 0.3),
    "xdut.xopen.xcmfb.xm1.msky130_fd_pr__nfet_01v8_lvt": (-0.002, 0.05),
    "xdut.xopen.xclk.xm1.msky130_fd_pr__pfet_01v8": (0.0, 0.3),
}


def show_text(values, order=None):
    names = order if order is not None else list(values)
    blocks = []
    for name in names:
        vds, vdsat = values[name]
        path = name.rsplit(".", 1)[0]
        blocks.append(f"m.{name}:\n    model              = {path}:model.3\n"
                      f"        vds {vds:>21}\n        vgs {0.9:>21}\n      vdsat {vdsat:>21}\n")
    return "".join(blocks)


def run(values=VALUES, netlist=NETLIST, order=None):
    return headroom.judge(flatten(netlist), headroom.read_show(show_text(values, order)))


def test_known_answer_includes_triode_and_leaves_out_switches_and_diodes():
    judged, excluded = run()
    margins = {path: round(margin * 1e3, 6) for margin, path, _, _ in judged}
    assert margins == {"xdut.xopen.xota.xm1": 300.0, "xdut.xopen.xota.xm2": -150.0,
                       "xdut.xopen.xota.xm4": 120.0, "xdut.xopen.xbias.xm2": 80.0}
    assert judged[0][1] == "xdut.xopen.xota.xm2"
    assert dict(excluded) == {"xdut.xopen.xota.xm3": "switch", "xdut.xopen.xcmfb.xm1": "switch",
                              "xdut.xopen.xbias.xm1": "diode"}


def test_worst_is_found_in_both_orders():
    values = dict(VALUES)
    values["xdut.xopen.xota.xm2.msky130_fd_pr__pfet_01v8"] = (0.5, 0.2)
    forward = run(values)[0]
    backward = run(values, order=list(reversed(list(values))))[0]
    assert forward[0][1] == backward[0][1] == "xdut.xopen.xbias.xm2"
    assert forward[0][0] == pytest.approx(0.08)

    swapped = dict(values)
    swapped["xdut.xopen.xbias.xm2.msky130_fd_pr__nfet_01v8"] = (0.42, 0.3)
    swapped["xdut.xopen.xota.xm4.msky130_fd_pr__nfet_01v8"] = (0.38, 0.3)
    assert run(swapped)[0][0][1] == "xdut.xopen.xota.xm4"
    assert run(swapped, order=list(reversed(list(swapped))))[0][0][1] == "xdut.xopen.xota.xm4"


def test_main_prints_figures(tmp_path, capsys):
    (tmp_path / "show.txt").write_text(show_text(VALUES))
    (tmp_path / "cells.spice").write_text(NETLIST)
    assert headroom.main(["show.txt", "cells.spice", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "margin_mv = -150\n" in out
    assert "devices = 4\n" in out
    assert "worst device: xdut.xopen.xota.xm2\n" in out


def test_garbled_value_fails():
    text = show_text(VALUES).replace("0.42", "0.4x2")
    with pytest.raises(headroom.HeadroomError):
        headroom.read_show(text)


def test_judged_device_missing_from_listing_fails():
    values = dict(VALUES)
    del values["xdut.xopen.xota.xm4.msky130_fd_pr__nfet_01v8"]
    with pytest.raises(headroom.HeadroomError, match="xota.xm4"):
        run(values)


def test_missing_vdsat_fails():
    lines = show_text(VALUES).splitlines(keepends=True)
    start = lines.index("m.xdut.xopen.xota.xm4.msky130_fd_pr__nfet_01v8:\n")
    text = "".join(lines[:start + 4] + lines[start + 5:])
    with pytest.raises(headroom.HeadroomError, match="vdsat"):
        headroom.judge(flatten(NETLIST), headroom.read_show(text))


def test_empty_listing_and_missing_block_fail():
    with pytest.raises(headroom.HeadroomError):
        headroom.read_show("\n\n")
    with pytest.raises(headroom.HeadroomError, match="xcmfb"):
        headroom.judge(flatten(NETLIST.replace("xcmfb vdd vss outp ph2 cmfb\n", "")),
                       headroom.read_show(show_text(VALUES)))


def test_missing_file_exits_nonzero(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    script = os.path.join(os.path.dirname(__file__), "..", "headroom.py")
    result = subprocess.run([sys.executable, script, "absent.txt", "cells.spice",
                             "--dir", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 1
    assert "margin_mv" not in result.stdout


# The amplifier as Magic extracts it: renumbered fingers, one device each, ports in capitals,
# inner nets in lower case, a shorted dummy and wiring capacitors.
EXTRACTED = NETLIST.replace("""XM1 outp inp tail vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10
XM2 tail bias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10
XM3 outp ph1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1
XM4 outp nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=5
XC1 outp vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
""", """X0 OUTP INP tail VDD sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.5
X1 tail INP OUTP VDD sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.5
X2 tail BIAS VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=10 l=1
X3 OUTP PH1 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=1 l=0.15
X4 tail tail tail tail sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.5
X5 OUTP nb VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2.5 l=2
X6 VSS nb OUTP VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2.5 l=2
X7 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X8 VSS nb nb VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=2
Cw0 OUTP tail 1.2e-15
""").replace(".subckt ota vdd vss inp outp bias ph1", ".subckt ota VDD VSS INP OUTP BIAS PH1")

# margins in mV: x0 300, x1 250, x2 -150, x5 120, x6 90, bias xm2 80. X1 and X6 have drain and
# source the other way round, so their vds reads negative.
EXTRACTED_VALUES = {
    "xdut.xopen.xota.x0.msky130_fd_pr__pfet_01v8": (0.5, 0.2),
    "xdut.xopen.xota.x1.msky130_fd_pr__pfet_01v8": (-0.45, 0.2),
    "xdut.xopen.xota.x2.msky130_fd_pr__pfet_01v8": (0.05, 0.2),
    "xdut.xopen.xota.x3.msky130_fd_pr__nfet_01v8_lvt": (0.001, 0.4),
    "xdut.xopen.xota.x4.msky130_fd_pr__pfet_01v8": (0.0, 0.2),
    "xdut.xopen.xota.x5.msky130_fd_pr__nfet_01v8": (0.42, 0.3),
    "xdut.xopen.xota.x6.msky130_fd_pr__nfet_01v8": (-0.39, 0.3),
    "xdut.xopen.xota.x8.msky130_fd_pr__nfet_01v8": (-0.7, 0.3),
    "xdut.xopen.xbias.xm1.msky130_fd_pr__nfet_01v8": (0.7, 0.2),
    "xdut.xopen.xbias.xm2.msky130_fd_pr__nfet_01v8": (0.38, 0.3),
    "xdut.xopen.xcmfb.xm1.msky130_fd_pr__nfet_01v8_lvt": (-0.002, 0.05),
    "xdut.xopen.xclk.xm1.msky130_fd_pr__pfet_01v8": (0.0, 0.3),
}


def test_extracted_fingers_are_each_judged_and_dummies_left_out():
    judged, excluded = run(EXTRACTED_VALUES, EXTRACTED)
    margins = {path: round(margin * 1e3, 6) for margin, path, _, _ in judged}
    assert margins == {"xdut.xopen.xota.x0": 300.0, "xdut.xopen.xota.x1": 250.0,
                       "xdut.xopen.xota.x2": -150.0, "xdut.xopen.xota.x5": 120.0,
                       "xdut.xopen.xota.x6": 90.0, "xdut.xopen.xbias.xm2": 80.0}
    assert dict(excluded) == {"xdut.xopen.xota.x3": "switch", "xdut.xopen.xota.x4": "dummy",
                              "xdut.xopen.xota.x8": "diode", "xdut.xopen.xcmfb.xm1": "switch",
                              "xdut.xopen.xbias.xm1": "diode"}


def test_worst_finger_is_found_in_both_orders():
    values = dict(EXTRACTED_VALUES)
    values["xdut.xopen.xota.x2.msky130_fd_pr__pfet_01v8"] = (0.5, 0.2)
    values["xdut.xopen.xbias.xm2.msky130_fd_pr__nfet_01v8"] = (0.5, 0.2)
    for order in (list(values), list(reversed(list(values)))):
        worst = run(values, EXTRACTED, order)[0][0]
        assert worst[1] == "xdut.xopen.xota.x6"
        assert worst[0] == pytest.approx(0.09)
    values["xdut.xopen.xota.x5.msky130_fd_pr__nfet_01v8"] = (0.36, 0.3)
    values["xdut.xopen.xota.x6.msky130_fd_pr__nfet_01v8"] = (-0.42, 0.3)
    for order in (list(values), list(reversed(list(values)))):
        assert run(values, EXTRACTED, order)[0][0][1] == "xdut.xopen.xota.x5"


def test_main_counts_fingers_per_block(tmp_path, capsys):
    (tmp_path / "show.txt").write_text(show_text(EXTRACTED_VALUES))
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    assert headroom.main(["show.txt", "cells.spice", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "judged in xdut.xopen.xota: 5\n" in out
    assert "judged in xdut.xopen.xbias: 1\n" in out
    assert "devices = 6\n" in out


def test_extracted_finger_missing_from_listing_fails():
    values = dict(EXTRACTED_VALUES)
    del values["xdut.xopen.xota.x6.msky130_fd_pr__nfet_01v8"]
    with pytest.raises(headroom.HeadroomError, match="xota.x6"):
        run(values, EXTRACTED)
