import os
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
import coherent_fft as fft  # noqa: E402
import datasheet_plots as plots  # noqa: E402
from test_hold_figures import tran_file, write_columns  # noqa: E402

FAKE_SWEEP = pathlib.Path(__file__).resolve().parents[2] / "tests" / "cases" / "datasheet_sfdr_sweep.csv"
TAU = 5e-9


def step_record(tau=TAU, step=0.6, edge=5):
    """CLK rising every 100 ns from 50 ns, then high; the held output settles from 0 after rise `edge`."""
    time = np.arange(0, 1.5e-6, 0.1e-9)
    rises = 50e-9 + 100e-9 * np.arange(edge)
    clock = np.zeros_like(time)
    for rise in rises[:-1]:
        clock[(time >= rise) & (time < rise + 50e-9)] = 1.8
    clock[time >= rises[-1]] = 1.8
    settled = time >= rises[-1]
    held = np.where(settled, step * (1 - np.exp(-(time - rises[-1]) / tau)), 0.0)
    # earlier holds settle much slower, so a wrong edge reads a wrong error
    for rise in rises[:-1]:
        inside = (time >= rise) & (time < rise + 50e-9)
        held[inside] = -step * (1 - np.exp(-(time[inside] - rise) / (4 * tau)))
    return time, held, clock


def test_settling_error_at_forty_ns():
    time, held, clock = step_record()
    after, error, at_read = plots.settling_curve(time, held, clock)
    expected = 100 * np.exp(-40e-9 / TAU)
    assert at_read == pytest.approx(expected, rel=0.02)
    assert error[0] == pytest.approx(100, rel=1e-3)
    assert after[0] == pytest.approx(0, abs=0.2e-9)


def test_settling_needs_five_edges():
    time, held, clock = step_record(edge=4)
    with pytest.raises(plots.PlotError):
        plots.settling_curve(time, held, clock)


def test_step_plot_agrees_with_the_bench(tmp_path):
    time, held, clock = step_record()
    write_columns(tmp_path / "step.txt", time, [held, clock])
    expected = 100 * np.exp(-40e-9 / TAU)
    (tmp_path / "run.log").write_text(f"settle_error_pct = {expected:.6e}\n")
    assert plots.plot_step(str(tmp_path), "test", str(tmp_path / "step.png")) == pytest.approx(expected, rel=0.02)
    (tmp_path / "run.log").write_text(f"settle_error_pct = {2 * expected:.6e}\n")
    with pytest.raises(plots.PlotError):
        plots.plot_step(str(tmp_path), "test", str(tmp_path / "step.png"))


def test_step_plot_without_waveform_fails(tmp_path):
    (tmp_path / "run.log").write_text("settle_error_pct = 1e-4\n")
    with pytest.raises(plots.PlotError):
        plots.plot_step(str(tmp_path), "test", str(tmp_path / "step.png"))


def test_held_spectrum_shows_planted_third_harmonic(tmp_path):
    tran_file(tmp_path / "tran.txt", 140, 0.995, -70)
    frequencies, levels, sfdr = plots.held_spectrum(str(tmp_path / "tran.txt"))
    third = fft.folded_bin(3 * 63, 128)
    assert levels[63] == pytest.approx(0, abs=1e-9)
    assert levels[third] == pytest.approx(-70 - 20 * np.log10(0.995), abs=0.1)
    assert frequencies[third] == pytest.approx(third * 10e6 / 128)
    assert sfdr == pytest.approx(70 + 20 * np.log10(0.995), abs=0.1)


def test_spectrum_plot_fails_when_the_bench_disagrees(tmp_path):
    tran_file(tmp_path / "tran.txt", 140, 0.995, -70)
    (tmp_path / "post.log").write_text("sfdr_db = 75.0\n")
    with pytest.raises(plots.PlotError):
        plots.plot_spectrum(str(tmp_path), "test", str(tmp_path / "spectrum.png"))


def test_sweep_plot_size(tmp_path):
    import matplotlib.image

    plots.plot_sweep(str(FAKE_SWEEP), str(tmp_path / "sfdr.png"))
    assert matplotlib.image.imread(str(tmp_path / "sfdr.png")).shape[:2] == (400, 600)


def test_missing_run_fails(tmp_path):
    args = ["--run", str(tmp_path / "absent"), "--command", "signoff sim", "--commit", "0000000",
            "--sweep", str(FAKE_SWEEP), "--out", str(tmp_path)]
    assert plots.main(args) == 1
