import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
import stress_scan as scan  # noqa: E402

NETLIST = """
.subckt cell a b g w
XM1 a g b w sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad='int((nf+1)/2) * W/nf * 0.29'
XM2 a g b a sky130_fd_pr__pfet_01v8_lvt L=0.35
+ W=1
XC1 a b sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends
.subckt pair p q g
x1 p q g inner cell
x2 q 0 g inner cell
.ends
xdut top bottom gate pair
xdiode well vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=10 perim=12
"""


def write_raw(path, names, columns):
    data = np.column_stack(columns)
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {data.shape[0]}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode())
        handle.write(data.astype("<f8").tobytes())


def test_trapezoid_above_limit():
    time = np.array([0, 3, 6, 9]) * 1e-9
    value = np.array([0, 3, 3, 0])
    assert scan.longest_above(time, value, 2.1) == pytest.approx(4.8e-9)
    assert scan.longest_above(time, -value, 2.1) == pytest.approx(4.8e-9)
    assert scan.longest_above(time, value, 3.5) == 0


@pytest.mark.parametrize("widths", [(1, 2), (2, 1)])
def test_longest_of_two_stretches_in_either_order(widths):
    time = np.arange(0, 20, 0.5) * 1e-9
    value = np.zeros_like(time)
    value[(time >= 2e-9) & (time < (2 + widths[0]) * 1e-9)] = 3
    value[(time >= 10e-9) & (time < (10 + widths[1]) * 1e-9)] = 3
    assert scan.longest_above(time, value, 2.1) == pytest.approx(1.8e-9, abs=1e-12)


def test_flatten_resolves_hierarchy():
    devices = {path: (kind, terminals) for path, kind, _, terminals in scan.flatten(NETLIST)}
    assert set(devices) == {"xdut.x1.xm1", "xdut.x1.xm2", "xdut.x2.xm1", "xdut.x2.xm2", "xdiode"}
    assert devices["xdut.x1.xm1"] == ("nfet", {"d": "top", "g": "gate", "s": "bottom",
                                               "b": "xdut.inner"})
    assert devices["xdut.x2.xm1"][1]["s"] == "0"
    assert devices["xdiode"] == ("diode", {"a": "well", "c": "vdd"})


def test_flatten_takes_the_local_well_diode_as_a_device():
    text = NETLIST + """
.subckt pw2dn a c area=1 perim=1
dj a c junction area={area} pj={perim}
.ends pw2dn
.subckt wells w1 w2 dnw
xd1 w1 dnw pw2dn area=44 perim=27
xd2 w2 dnw pw2dn area=77 perim=35
.ends
xwells pa pb vdd wells
"""
    devices = {path: (kind, terminals) for path, kind, _, terminals in scan.flatten(text)}
    assert devices["xwells.xd1"] == ("diode", {"a": "pa", "c": "vdd"})
    assert devices["xwells.xd2"] == ("diode", {"a": "pb", "c": "vdd"})


def test_flatten_refuses_unknown_model():
    with pytest.raises(scan.ScanError):
        scan.flatten("x1 a b c d nfet_unknown W=1\n")


def scan_case(tmp_path, gate_volts, bulk_volts):
    time = np.linspace(0, 10e-9, 101)
    names = ["time", "v(top)", "v(bottom)", "v(gate)", "v(xdut.inner)", "v(well)", "v(vdd)"]
    columns = [time, np.full_like(time, 0.5), np.zeros_like(time), gate_volts(time),
               np.full_like(time, bulk_volts), np.zeros_like(time), np.full_like(time, 1.8)]
    path = tmp_path / "stress.raw"
    write_raw(path, names, columns)
    return scan.scan(scan.flatten(NETLIST), *scan.read_raw(path), 2.1)


def test_scan_names_worst_pair_and_forward_bias(tmp_path):
    stress, forward = scan_case(tmp_path, lambda t: np.where((t > 2e-9) & (t < 5e-9), 2.6, 0.0), 0.3)
    longest, peak, path, pair = stress
    assert longest == pytest.approx(3e-9, abs=0.2e-9)
    assert peak == pytest.approx(2.6)
    assert pair in ("gs", "gb", "dg")
    assert forward[0] == pytest.approx(0.3)
    assert forward[1].startswith("xdut.x") and forward[2] in ("bs", "bd")


def test_reverse_bias_is_not_forward(tmp_path):
    _, forward = scan_case(tmp_path, lambda t: np.zeros_like(t), -0.4)
    assert forward[0] == pytest.approx(0.0)


def test_missing_node_fails(tmp_path):
    time = np.linspace(0, 1e-9, 3)
    path = tmp_path / "short.raw"
    write_raw(path, ["time", "v(top)"], [time, time])
    with pytest.raises(scan.ScanError):
        scan.scan(scan.flatten(NETLIST), *scan.read_raw(path), 2.1)


def test_truncated_raw_fails(tmp_path):
    time = np.linspace(0, 1e-9, 3)
    path = tmp_path / "cut.raw"
    write_raw(path, ["time", "v(top)"], [time, time])
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(scan.ScanError):
        scan.read_raw(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(OSError):
        scan.read_raw(tmp_path / "absent.raw")


def test_start_time_drops_the_first_stretch(tmp_path, capsys):
    time = np.linspace(0, 10e-9, 101)
    gate = np.where(time < 3e-9, 2.6, 0.0)
    names = ["time", "v(top)", "v(bottom)", "v(gate)", "v(xdut.inner)", "v(well)", "v(vdd)"]
    columns = [time, np.zeros_like(time), np.zeros_like(time), gate, np.zeros_like(time),
               np.zeros_like(time), np.full_like(time, 1.8)]
    write_raw(tmp_path / "stress.raw", names, columns)
    (tmp_path / "net.sp").write_text(NETLIST)
    scan.main(["stress.raw", "net.sp", "--dir", str(tmp_path)])
    scan.main(["stress.raw", "net.sp", "--dir", str(tmp_path), "--start", "4e-9"])
    printed = [line for line in capsys.readouterr().out.splitlines() if line.startswith("over_ns")]
    assert float(printed[0].split(" = ")[1]) > 2.9
    assert float(printed[1].split(" = ")[1]) == 0


def test_start_after_the_run_fails(tmp_path):
    time = np.linspace(0, 10e-9, 11)
    write_raw(tmp_path / "stress.raw", ["time", "v(top)"], [time, time])
    (tmp_path / "net.sp").write_text(NETLIST)
    with pytest.raises(scan.ScanError):
        scan.main(["stress.raw", "net.sp", "--dir", str(tmp_path), "--start", "1e-6"])
