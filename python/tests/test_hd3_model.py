import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import hd3_model  # noqa: E402


def sweep_log(vs, vth, scalars=None, chatter=True, share=0.1):
    lines = []
    if chatter:
        lines += ["Circuit: vth of nfet_01v8 against source voltage, bulk at 0",
                  "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    header = {"w_um": 20, "l_um": 0.15, "vds": 0.02, "points": len(vs)}
    header.update(scalars or {})
    lines += [f"{name} = {value}" for name, value in header.items()]
    if share is not None:
        lines.append("drive_points = 3")
        for index, vin in enumerate((0.8, 0.9, 1.0)):
            lines.append(f"drive_vin_{index} = {vin}")
            lines.append(f"drive_vgate_{index} = {vin + 1.6 - share * (vin - 0.9):.9g}")
    for index, (source, threshold) in enumerate(zip(vs, vth)):
        lines.append(f"vs_{index} = {source:.6g}")
        lines.append(f"vth_{index} = {threshold:.9g}")
        if chatter:
            lines.append("No. of Data Rows : 1")
    return "\n".join(lines) + "\n"


def known_curve(vq=0.9):
    vs = np.arange(25) * 0.05 + 0.3
    x = vs - vq
    vth = 0.85 + 0.12 * x - 0.04 * x**2 + 0.01 * x**3
    return vs, vth


# FIT

def test_fit_recovers_known_coefficients():
    vs, vth = known_curve()
    v0, v1, v2 = hd3_model.fit_vth(vs, vth, 0.9)
    assert v0 == pytest.approx(0.85, abs=1e-6)
    assert v1 == pytest.approx(0.12, rel=1e-4)
    assert v2 == pytest.approx(-0.04, rel=1e-3)


def test_fit_is_about_the_quiescent_point():
    vs, vth = known_curve(vq=0.81)
    _, v1, v2 = hd3_model.fit_vth(vs, vth, 0.81)
    assert v1 == pytest.approx(0.12, rel=1e-4)
    assert v2 == pytest.approx(-0.04, rel=1e-3)
    _, v1_shifted, _ = hd3_model.fit_vth(vs, vth, 1.11)
    assert v1_shifted == pytest.approx(0.12 - 2 * 0.04 * 0.3 + 3 * 0.01 * 0.09, rel=1e-3)


def test_fit_needs_points_on_both_sides():
    vs, vth = known_curve()
    with pytest.raises(ValueError):
        hd3_model.fit_vth(vs[:8], vth[:8], 0.9)


# EQUATION 14

def test_eq14_against_hand_value():
    # 2*pi*5e6 * 1e-12 * 100 * 0.09 / 4 = 7.0686e-5
    # k = 0.1, so 2 * (0.1 + 0.1)^2 / 0.81 - 0.03 / 0.9 = 0.098765 - 0.033333 = 0.065432
    ratio = hd3_model.hd3_ratio(r0=100, cl=1e-12, fin=5e6, amp=0.3, vq=0.9,
                                share=0.1, v1=0.1, v2=-0.03)
    assert ratio == pytest.approx(7.0686e-5 * 0.065432, rel=1e-4)
    assert hd3_model.to_dbc(ratio) == pytest.approx(-106.70, abs=0.01)


def test_eq14_follow_keeps_only_charge_sharing():
    ratio = hd3_model.hd3_ratio(r0=100, cl=1e-12, fin=5e6, amp=0.3, vq=0.9,
                                share=0.1, v1=0.0, v2=0.0)
    assert ratio == pytest.approx(7.0686e-5 * 2 * 0.01 / 0.81, rel=1e-4)


def test_eq14_sign_of_v1_matters():
    common = dict(r0=100, cl=1e-12, fin=5e6, amp=0.3, vq=0.9, share=0.1)
    plus = hd3_model.hd3_ratio(**common, v1=0.1, v2=0.0)
    minus = hd3_model.hd3_ratio(**common, v1=-0.05, v2=0.0)
    assert plus == pytest.approx(minus * 16, rel=1e-6)


def test_eq14_rejects_nonsense():
    with pytest.raises(ValueError):
        hd3_model.hd3_ratio(r0=0, cl=1e-12, fin=5e6, amp=0.3, vq=0.9,
                            share=0.1, v1=0.1, v2=0.0)


# PARSING

def test_parse_reads_every_point_in_order():
    vs, vth = known_curve()
    sweep = hd3_model.parse_sweep(sweep_log(vs, vth))
    assert sweep["w_um"] == 20 and sweep["l_um"] == 0.15 and sweep["vds"] == 0.02
    np.testing.assert_allclose(sweep["vs"], vs, atol=1e-9)
    np.testing.assert_allclose(sweep["vth"], vth, atol=1e-8)


def test_parse_rejects_truncated_log():
    vs, vth = known_curve()
    text = sweep_log(vs, vth)
    cut = text[: text.index("vth_20 =")]
    with pytest.raises(ValueError):
        hd3_model.parse_sweep(cut)


@pytest.mark.parametrize("bad", ["vth_7 = ", "vth_7 = 0.8x1", "vth_7 = nan", "vth_7 = 0.8 V"])
def test_parse_rejects_garbled_value(bad):
    vs, vth = known_curve()
    text = sweep_log(vs, vth)
    lines = [bad if line.startswith("vth_7 =") else line for line in text.splitlines()]
    with pytest.raises(ValueError):
        hd3_model.parse_sweep("\n".join(lines))


def test_parse_rejects_missing_geometry():
    vs, vth = known_curve()
    text = sweep_log(vs, vth)
    lines = [line for line in text.splitlines() if not line.startswith("l_um")]
    with pytest.raises(ValueError):
        hd3_model.parse_sweep("\n".join(lines))


def test_parse_rejects_repeated_point():
    vs, vth = known_curve()
    text = sweep_log(vs, vth) + "vth_3 = 0.8\n"
    with pytest.raises(ValueError):
        hd3_model.parse_sweep(text)


def test_parse_rejects_empty_log():
    with pytest.raises(ValueError):
        hd3_model.parse_sweep("")


# COMMAND LINE

def test_command_line_prints_figures(tmp_path, capsys):
    vs, vth = known_curve()
    log = tmp_path / "vth.log"
    log.write_text(sweep_log(vs, vth))
    code = hd3_model.main([str(log), "--r0", "100",
                           "--fin", "5e6", "--vq", "0.9"])
    assert code == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["v1"]) == pytest.approx(0.12, rel=1e-3)
    assert float(figures["v2"]) == pytest.approx(-0.04, rel=1e-2)
    expected = 20 * math.log10(7.0686e-5 * (2 * 0.22**2 / 0.81 - 0.04 / 0.9))
    assert float(figures["hd3_grounded_dbc"]) == pytest.approx(expected, abs=0.02)
    assert float(figures["hd3_follow_dbc"]) == pytest.approx(
        20 * math.log10(7.0686e-5 * 0.02 / 0.81), abs=0.02)


def test_command_line_fails_on_garbled_log(tmp_path, capsys):
    log = tmp_path / "vth.log"
    log.write_text("w_um = 20\nl_um = 0.15\nvds = 0.02\npoints = 25\nvth_0 = oops\n")
    code = hd3_model.main([str(log), "--r0", "100"])
    assert code != 0
    assert "hd3_grounded_dbc" not in capsys.readouterr().out


def test_command_line_fails_on_missing_log(tmp_path):
    code = hd3_model.main([str(tmp_path / "absent.log"), "--r0", "100"])
    assert code != 0


def test_command_line_takes_r0_from_the_log(tmp_path, capsys):
    vs, vth = known_curve()
    log = tmp_path / "vth.log"
    log.write_text(sweep_log(vs, vth, {"r0_ohm": 50}))
    code = hd3_model.main([str(log), "--fin", "5e6",
                           "--vq", "0.9"])
    assert code == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["r0_ohm"]) == 50
    assert float(figures["hd3_follow_dbc"]) == pytest.approx(
        20 * math.log10(7.0686e-5 / 2 * 0.02 / 0.81), abs=0.02)


def test_command_line_fails_without_any_r0(tmp_path):
    vs, vth = known_curve()
    log = tmp_path / "vth.log"
    log.write_text(sweep_log(vs, vth))
    assert hd3_model.main([str(log), "--vq", "0.9"]) != 0


def test_command_line_takes_vq_from_the_log(tmp_path, capsys):
    # the curve is centred on 0.81 V, a 1.62 V corner; fitted about 0.9 V its V1 and V2 would differ
    vs, vth = known_curve(vq=0.81)
    log = tmp_path / "vth.log"
    log.write_text(sweep_log(vs, vth, {"r0_ohm": 100, "vq": 0.81}))
    code = hd3_model.main([str(log), "--fin", "5e6"])
    assert code == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["vq_v"]) == pytest.approx(0.81)
    assert float(figures["v1"]) == pytest.approx(0.12, rel=1e-3)
    assert float(figures["v2"]) == pytest.approx(-0.04, rel=1e-2)
    assert float(figures["hd3_follow_dbc"]) == pytest.approx(
        20 * math.log10(7.0686e-5 * 0.02 / 0.81**2), abs=0.02)


def test_command_line_fails_without_any_vq(tmp_path):
    vs, vth = known_curve()
    log = tmp_path / "vth.log"
    log.write_text(sweep_log(vs, vth, {"r0_ohm": 100}))
    assert hd3_model.main([str(log)]) != 0


# SHARE FROM THE GATE DRIVE

def test_share_is_the_fall_of_the_drive():
    vin = np.array([0.8, 0.9, 1.0])
    assert hd3_model.drive_share(vin, vin + 1.6 - 0.05 * (vin - 0.9)) == pytest.approx(0.05)
    assert hd3_model.drive_share(vin[::-1], (vin + 1.6 - 0.05 * (vin - 0.9))[::-1]) == \
        pytest.approx(0.05)


def test_share_rejects_a_rising_drive():
    vin = np.array([0.8, 0.9, 1.0])
    with pytest.raises(ValueError, match="outside"):
        hd3_model.drive_share(vin, vin + 1.6 + 0.05 * (vin - 0.9))


def test_share_rejects_points_that_do_not_span():
    with pytest.raises(ValueError):
        hd3_model.drive_share([0.9, 0.9], [2.5, 2.5])


def test_command_line_uses_the_measured_share(tmp_path, capsys):
    vs, vth = known_curve()
    log = tmp_path / "vth.log"
    log.write_text(sweep_log(vs, vth, share=0.05))
    assert hd3_model.main([str(log), "--r0", "100", "--fin", "5e6", "--vq", "0.9"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["share_k"]) == pytest.approx(0.05, rel=1e-4)
    assert float(figures["hd3_follow_dbc"]) == pytest.approx(
        20 * math.log10(7.0686e-5 * 2 * 0.0025 / 0.81), abs=0.02)


def test_command_line_fails_without_drive_points(tmp_path):
    vs, vth = known_curve()
    log = tmp_path / "vth.log"
    log.write_text(sweep_log(vs, vth, share=None))
    assert hd3_model.main([str(log), "--r0", "100", "--vq", "0.9"]) != 0


def test_parse_rejects_a_missing_drive_point():
    vs, vth = known_curve()
    text = sweep_log(vs, vth)
    lines = [line for line in text.splitlines() if not line.startswith("drive_vgate_1")]
    with pytest.raises(ValueError):
        hd3_model.parse_sweep("\n".join(lines))
