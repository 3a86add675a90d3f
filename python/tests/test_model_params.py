import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
import model_params as params  # noqa: E402

CORE = """\
.subckt kea_hold_core VDD VSS INP INN TOPP TOPN BOTP BOTN VBP PWP PWN PWBP PWBN
X0 INP xswp_g TOPP PWP sky130_fd_pr__nfet_01v8 ad=1.55 w=5 l=0.15
X1 TOPP xswp_g INP PWP sky130_fd_pr__nfet_01v8 ad=1.55 w=5 l=0.15
X2 INP xswp_g PWP PWP sky130_fd_pr__nfet_01v8 w=2 l=0.15
X3 BOTP TOPP sky130_fd_pr__cap_mim_m3_1 l=22.4 w=22.4
X4 xswp_ct PWBP sky130_fd_pr__cap_mim_m3_1 l=28 w=28
X5 INN xswn_g TOPN PWN sky130_fd_pr__nfet_01v8 w=7 l=0.15
.ends
"""


def test_figures_read_once_each():
    text = "noise\nbeta = 0.45\nvn_hold_uv = 120.5\n"
    assert params.read_figures(text, ("beta", "vn_hold_uv")) == {"beta": 0.45, "vn_hold_uv": 120.5}


@pytest.mark.parametrize("text", ["beta = 0.45\n", "beta = 0.45\nvn_hold_uv = 1o\n",
                                  "beta = 0.45\nbeta = 0.46\nvn_hold_uv = 1\n",
                                  "beta = nan\nvn_hold_uv = 1\n"])
def test_missing_garbled_or_repeated_figure_fails(text):
    with pytest.raises(params.ParameterError):
        params.read_figures(text, ("beta", "vn_hold_uv"))


def test_core_geometry_by_connectivity():
    geometry = params.core_geometry(CORE)
    assert geometry["width"] == 10 and geometry["fingers"] == 2 and geometry["length"] == 0.15
    assert (geometry["boost_w"], geometry["sample_w"]) == (28, 22.4)


def test_core_without_switch_fails():
    with pytest.raises(params.ParameterError):
        params.core_geometry(CORE.replace("TOPP PWP sky130", "XX PWP sky130")
                             .replace("X1 TOPP", "X1 YY"))


def test_gate_drive_reads_share_with_its_sign():
    vin = 0.9 + np.array([-0.3, -0.2, -0.1, 0, 0.1, 0.2, 0.3])
    for share in (0.02, 0.08):
        vgate = vin + 1.6 - share * (vin - 0.9)
        vgs, fitted, curvature = params.gate_drive(vin, vgate, 0.9)
        assert vgs == pytest.approx(1.6) and fitted == pytest.approx(share)
        assert curvature == pytest.approx(0, abs=1e-9)
    vgs, fitted, curvature = params.gate_drive(vin, vin + 1.6 + 0.05 * (vin - 0.9)
                                               + 0.004 * (vin - 0.9) ** 2, 0.9)
    assert fitted == pytest.approx(-0.05) and curvature == pytest.approx(0.004)


def test_drive_points_from_log():
    text = "points = 5\n" + "".join(f"vin_{i} = {0.6 + 0.15 * i}\nvgate_{i} = {2.2 + 0.15 * i}\n"
                                      for i in range(5))
    vin, vgate = params.drive_points(text)
    assert vin[4] == pytest.approx(1.2) and vgate[0] == pytest.approx(2.2)
    with pytest.raises(params.ParameterError):
        params.drive_points(text.replace("vgate_3", "vgate_7"))
    with pytest.raises(params.ParameterError):
        params.gate_drive(vin[:3], vgate[:3], 0.9)


def test_threshold_slopes_are_derivatives():
    vs = np.arange(0.3, 1.55, 0.05)
    vth = 0.7 + 0.1 * (vs - 0.9) + 0.02 * (vs - 0.9) ** 2
    v1, v2 = params.threshold_slopes(vs, vth, 0.9)
    assert v1 == pytest.approx(0.1) and v2 == pytest.approx(0.02)


def test_compression_from_gains_in_either_order():
    gain0, loss = params.compression(100, 94, 94, 0.6)
    assert gain0 == pytest.approx(1e5)
    assert loss == pytest.approx((10 ** (6 / 20) - 1) / 0.36)
    assert params.compression(100, 94, 100, 0.6)[1] == pytest.approx(params.compression(100, 100, 94, 0.6)[1])
    assert params.compression(100, 106, 106, 0.6)[1] < 0


def test_series_resistance_from_the_slope_of_ron():
    # Ron = 30 + 50 * 0.9 / Vov around Vov = 0.9: the slope is -50/0.9 ohm/V
    ron = lambda vov: 30 + 50 * 0.9 / vov  # noqa: E731
    r_series = params.series_resistance(ron(0.9), ron(0.95), ron(0.85), 0.05, 0.9)
    assert r_series == pytest.approx(30, rel=1e-9)
    # a pure 1/Vov leaves no series part; the step in the wrong order reads a rising Ron
    assert params.series_resistance(80, 80 * 0.9 / 0.95, 80 * 0.9 / 0.85, 0.05, 0.9) == pytest.approx(0, abs=1e-9)
    with pytest.raises(params.ParameterError):
        params.series_resistance(ron(0.9), ron(0.85), ron(0.95), 0.05, 0.9)
    with pytest.raises(params.ParameterError):
        params.series_resistance(80, 70, 90, 0.05, 0.9)


def settling_record(slew, tau, step, start=2e-9):
    time = np.arange(0, 1.2e-6, 0.02e-9)
    edge = 100e-9
    clock = np.where(time >= edge, 1.8, 0.0)
    phase2 = np.where(time >= edge + start, 1.8, 0.0)
    t = np.maximum(time - edge - start, 0)
    linear = slew * tau
    slewing = (abs(step) - linear) / slew
    value = np.where(t < slewing, slew * t, abs(step) - linear * np.exp(-(t - slewing) / tau))
    return time, np.sign(step) * value, clock, phase2


def test_settling_reads_slew_tau_and_delay():
    time, value, clock, phase2 = settling_record(1e8, 1e-9, 0.6)
    result = params.settling(time, value, clock, phase2)
    assert result["slew"] == pytest.approx(1e8, rel=1e-3)
    assert result["tau"] == pytest.approx(1e-9, rel=1e-3)
    assert result["settle_start"] == pytest.approx(2.0, abs=0.03)
    time, value, clock, phase2 = settling_record(1e8, 1e-9, -0.6)
    result = params.settling(time, value, clock, phase2)
    assert result["final"] == pytest.approx(-0.6, rel=1e-6)
    assert result["slew"] == pytest.approx(1e8, rel=1e-3)


def test_settling_without_clock_edge_fails():
    time, value, clock, phase2 = settling_record(1e9, 4e-9, 0.6)
    with pytest.raises(params.ParameterError):
        params.settling(time, value, np.zeros_like(clock), phase2)


def test_parameter_file_round_trip_and_missing_name():
    values = {name: index + 0.5 for index, name in enumerate(params.MODEL_PARAMETERS)}
    assert params.read_parameters(params.write_parameters(values)) == pytest.approx(values)
    del values["beta"]
    with pytest.raises(params.ParameterError):
        params.write_parameters(values)


def test_cgg_from_share():
    values = params.model_parameters(
        {}, {"cboost_f": 1.5e-12, "csample_f": 1e-12, "r0_ohm": 80, "vth_q": 0.7, "v1": 0, "v2": 0,
         "r_series": 30},
        {"vgs": 1.6, "share": 0.0625, "curvature": 0.004, "share_track": 0.0625 / 2}, {"tau": 4e-9, "slew": 1e9, "settle_start": 1.5},
        {"gain_db_mid": 100, "gain_db_up": 99, "gain_db_down": 99, "level": 0.6},
        {"beta": 0.5, "vn_track_uv": 100, "vn_hold_uv": 50}, 0.1, 0.9, -2e-5)
    assert values["cgg"] == pytest.approx(0.1e-12)
    assert values["vq"] == pytest.approx(0.9)
    assert values["r_series"] == 30
    assert values["f_unity"] == pytest.approx(1 / (2 * math.pi * 0.5 * 4e-9))
    assert values["offset"] == pytest.approx(1e-4) and values["noise_hold"] == pytest.approx(5e-5)
    assert values["compression"] == pytest.approx(2e-5 * 1e5 * 0.5)


def test_settling_tail_after_an_overshoot():
    time, value, clock, phase2 = settling_record(1e8, 1e-9, 0.6)
    t = np.maximum(time - 102e-9 - 5e-9, 0)
    value = value + np.where(t > 0, 2e-2 * (np.exp(-t / 2e-9) - np.exp(-t / 0.3e-9)), 0)
    result = params.settling(time, value, clock, phase2)
    assert result["tau"] == pytest.approx(2e-9, rel=0.05)


def test_track_share_with_its_sign():
    vin = 0.9 + np.array([-0.2, -0.1, 0.1, 0.2])
    assert params.track_share(vin, vin + 1.6 - 0.02 * (vin - 0.9), 0.9, 1.6) == pytest.approx(0.02)
    assert params.track_share(vin, vin + 1.6 + 0.02 * (vin - 0.9), 0.9, 1.6) == pytest.approx(-0.02)
    with pytest.raises(params.ParameterError):
        params.track_share(vin[2:], vin[2:] + 1.6, 0.9, 1.6)


def test_static_transfer_cubic_with_its_sign():
    inputs = np.linspace(-0.6, 0.6, 9)
    for cubic in (-1e-5, 2e-5):
        held = 0.01 + 0.9999 * inputs * (1 + cubic * inputs**2) + 3e-6 * inputs**2
        gain, fitted = params.static_transfer(inputs, held)
        assert gain == pytest.approx(0.9999, rel=1e-9) and fitted == pytest.approx(cubic, rel=1e-4)
    with pytest.raises(params.ParameterError):
        params.static_transfer(inputs[:5], inputs[:5])


def test_transfer_points_need_every_level():
    text = "levels = 7\n" + "".join(f"input_{i} = {i * 0.2 - 0.6}\nheld_{i} = {i * 0.2 - 0.6}\n"
                                      for i in range(7))
    inputs, held = params.transfer_points(text)
    assert inputs[0] == pytest.approx(-0.6) and held[6] == pytest.approx(0.6)
    with pytest.raises(params.ParameterError):
        params.transfer_points(text.replace("held_5 = ", "held_5 = q"))
