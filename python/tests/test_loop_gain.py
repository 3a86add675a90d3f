import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
import coherent_fft as fft  # noqa: E402
import loop_gain  # noqa: E402

FREQUENCY = np.logspace(2, np.log10(3e9), 151)


def two_pole(frequency, gain=1000, first=100e3, second=150e6):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def reference_margin(**poles):
    dense = np.logspace(6, 9, 200001)
    loop = two_pole(dense, **poles)
    index = np.flatnonzero(np.abs(loop) < 1)[0]
    return dense[index], 180 + np.degrees(np.angle(loop[index]))


def test_crossover_of_two_pole_loop():
    unity, margin = loop_gain.crossover(FREQUENCY, two_pole(FREQUENCY))
    expected_unity, expected_margin = reference_margin()
    assert unity == pytest.approx(expected_unity, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.5)
    assert 50 < margin < 70


def test_positive_feedback_has_no_margin():
    _, margin = loop_gain.crossover(FREQUENCY, -two_pole(FREQUENCY))
    assert margin < 0


def test_crossover_needs_gain_above_one_at_the_lowest_frequency():
    with pytest.raises(fft.RecordError):
        loop_gain.crossover(FREQUENCY, 0.5 * np.ones(len(FREQUENCY), complex))


@pytest.mark.parametrize("output_admittance", [1e-6, 1e-3, 1.0])
def test_return_ratio_recovers_loop_for_any_split(output_admittance):
    transconductance, network = 2e-3 + 0j, 1 / 1500 + 2j * np.pi * 50e6 * 1e-12
    voltage_ratio = (network + transconductance) / output_admittance
    current_ratio = (transconductance + output_admittance) / network
    expected = transconductance / (network + output_admittance)
    assert loop_gain.return_ratio(voltage_ratio, current_ratio) == pytest.approx(expected)


def synthetic_runs(loop, sign, flip_ohm=300.0):
    """Both injection runs for an amplifier with output admittance 1 mS, beta 0.6."""
    output_admittance = 1e-3
    network = 1 / 1500 + 2j * np.pi * FREQUENCY * 1e-12
    transconductance = loop * (network + output_admittance)
    vb = np.ones(len(FREQUENCY), complex)
    va = -(network + transconductance) / output_admittance * vb
    bot = 0.6 * vb
    drop = flip_ohm * 2j * np.pi * FREQUENCY * 1e-12
    top = (vb + drop * bot) / (1 + drop)
    current_network = network * vb
    current_amplifier = -(transconductance + output_admittance) * vb

    def run(values):
        return {f"{name}_{side}": (values[name] if side == "p" else sign * values[name])
                for name in values for side in ("p", "n")}

    voltage = run({"va": va, "vb": vb, "iab": 0 * vb, "ibnet": 0 * vb, "top": top, "bot": bot})
    current = run({"va": vb, "vb": vb, "iab": current_amplifier, "ibnet": current_network,
                   "top": top, "bot": bot})
    return voltage, current


def write_run(path, run):
    columns = [np.column_stack([FREQUENCY, run[name].real, run[name].imag])
               for name in loop_gain.COLUMNS]
    np.savetxt(path, np.hstack(columns), fmt="%.9e")


def write_level(folder, level, differential, common, flip_ohm=300.0):
    dv, di = synthetic_runs(differential, -1, flip_ohm)
    cv, ci = synthetic_runs(common, 1, flip_ohm)
    for injection, run in (("dv", dv), ("di", di), ("cv", cv), ("ci", ci)):
        write_run(os.path.join(folder, f"loop_{level}_{injection}.txt"), run)


def test_loop_figures_differential_and_common_mode():
    voltage, current = synthetic_runs(two_pole(FREQUENCY), -1)
    figures = loop_gain.loop_figures(voltage, current, FREQUENCY, "diff", 1e-12)
    expected_unity, expected_margin = reference_margin()
    assert figures["pm_deg"] == pytest.approx(expected_margin, abs=0.5)
    assert figures["fu_mhz"] == pytest.approx(expected_unity / 1e6, rel=0.01)
    assert figures["low_phase_deg"] == pytest.approx(0, abs=0.1)
    assert figures["low_gain_db"] == pytest.approx(60, abs=0.01)
    assert figures["beta"] == pytest.approx(0.6)
    assert figures["flip_ohm"] == pytest.approx(300, rel=0.01)

    voltage, current = synthetic_runs(two_pole(FREQUENCY, gain=300), 1)
    figures = loop_gain.loop_figures(voltage, current, FREQUENCY, "cm", 1e-12)
    assert figures["low_gain_db"] == pytest.approx(20 * np.log10(300), abs=0.01)


def test_positive_feedback_shows_in_the_low_phase():
    voltage, current = synthetic_runs(-two_pole(FREQUENCY), -1)
    figures = loop_gain.loop_figures(voltage, current, FREQUENCY, "diff", 1e-12)
    assert abs(figures["low_phase_deg"]) == pytest.approx(180, abs=0.1)
    assert figures["pm_deg"] < 0


def test_bench_files_give_the_worst_level(tmp_path):
    # the margins differ by level, so the worst must come from down, then from up
    for low, high in (("up", "down"), ("down", "up")):
        folder = tmp_path / f"{low}_{high}"
        folder.mkdir()
        write_level(folder, "mid", two_pole(FREQUENCY), two_pole(FREQUENCY, gain=300))
        write_level(folder, high, two_pole(FREQUENCY, second=300e6), two_pole(FREQUENCY, gain=300))
        write_level(folder, low, two_pole(FREQUENCY, second=80e6), two_pole(FREQUENCY, gain=100),
                    flip_ohm=450.0)
        by_level = {level: loop_gain.level_figures(str(folder), level, 1e-12)
                    for level in loop_gain.LEVELS}
        lines = loop_gain.summary(by_level)
        assert lines["pm_deg"] == pytest.approx(reference_margin(second=80e6)[1], abs=0.5)
        assert lines["pm_deg"] == lines[f"pm_deg_{low}"]
        assert lines["pm_deg_mid"] == pytest.approx(reference_margin()[1], abs=0.5)
        assert lines["cm_pm_deg"] == lines["cm_pm_deg_mid"]
        assert lines["flip_ohm"] == pytest.approx(450, rel=0.01)
        assert lines["beta"] == pytest.approx(0.6)


def test_ngspice_columns_are_read_in_order(tmp_path):
    path = tmp_path / "run.txt"
    row = []
    for index in range(len(loop_gain.COLUMNS)):
        row += [1e6, index, -index]
    np.savetxt(path, np.array([row, [2e6 if i % 3 == 0 else v for i, v in enumerate(row)]]))
    frequency, values = loop_gain.read_ac(str(path))
    assert list(frequency) == [1e6, 2e6]
    assert values["va_n"][0] == 1 - 1j
    assert values["bot_n"][1] == 11 - 11j


@pytest.mark.parametrize("text, columns", [
    ("1e6 1 0 2e6 1 0\n2e6 1 0 2e6 1 0\n", ("a", "b")),
    ("1e6 1 x\n2e6 1 0\n", ("a",)),
    ("1e6 1 0\n", ("a",)),
    ("2e6 1 0\n1e6 1 0\n", ("a",)),
    ("1e6 nan 0\n2e6 1 0\n", ("a",)),
    ("1e6 1 0 7\n2e6 1 0 7\n", ("a",)),
])
def test_garbled_sweep_fails(tmp_path, text, columns):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(fft.RecordError):
        loop_gain.read_ac(str(path), columns)


def test_missing_run_fails(tmp_path):
    with pytest.raises(OSError):
        loop_gain.main(["--dir", str(tmp_path)])
