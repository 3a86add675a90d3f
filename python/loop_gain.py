import argparse
import os
import sys

import numpy as np

import coherent_fft as fft

TONES_MHZ = (2, 4, 10, 20, 30, 50, 70, 100, 150, 200, 300, 500)
COLUMNS = ("va_p", "va_n", "vb_p", "vb_n", "iab_p", "iab_n", "ibnet_p", "ibnet_n",
           "top_p", "top_n", "bot_p", "bot_n")


def tone_phasors(time, value, tones, start, span, points):
    """Complex amplitude of value at each tone over a coherent window [start, start + span)."""
    grid = start + np.arange(points) * span / points
    record = fft.sample_at(time, value, grid)
    spectrum = np.fft.rfft(record) * 2 / points
    bins = np.rint(np.asarray(tones) * span).astype(int)
    if np.any(np.abs(bins - np.asarray(tones) * span) > 1e-6) or bins.max() >= points // 2:
        raise fft.RecordError("tones are not coherent with the window, or above its Nyquist")
    return spectrum[bins]


def return_ratio(voltage_ratio, current_ratio):
    """Loop gain from the voltage- and current-injection ratios (Middlebrook, Tian)."""
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def crossover(tones, loop):
    """Unity-gain frequency and phase margin; phase unwrapped from the lowest tone."""
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if magnitude[0] <= 1:
        raise fft.RecordError("loop gain is below one at the lowest tone")
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise fft.RecordError("loop gain stays above one at the highest tone")
    upper = below[0]
    lower = upper - 1
    fraction = np.log(magnitude[lower]) / (np.log(magnitude[lower]) - np.log(magnitude[upper]))
    log_frequency = np.log(tones[lower]) + fraction * (np.log(tones[upper]) - np.log(tones[lower]))
    crossing_phase = phase[lower] + fraction * (phase[upper] - phase[lower])
    # wrapped into (-180, 180] so that positive feedback reads as a negative margin
    margin = (crossing_phase + 360) % 360 - 180
    return float(np.exp(log_frequency)), float(margin)


def combine(columns, mode):
    sign = -1 if mode == "diff" else 1
    return {name: columns[name + "_p"] + sign * columns[name + "_n"]
            for name in ("va", "vb", "iab", "ibnet", "top", "bot")}


def read_run(path, tones, start, span, points):
    time, values = fft.read_wrdata(path, len(COLUMNS))
    if time[-1] < start + span * (1 - 1e-9) or time[0] > start:
        raise fft.RecordError(f"{path} does not cover the window")
    return {name: tone_phasors(time, value, tones, start, span, points)
            for name, value in zip(COLUMNS, values)}


def loop_figures(voltage_run, current_run, tones, mode, cs):
    voltage = combine(voltage_run, mode)
    current = combine(current_run, mode)
    voltage_ratio = -voltage["va"] / voltage["vb"]
    current_ratio = -current["iab"] / current["ibnet"]
    loop = return_ratio(voltage_ratio, current_ratio)
    unity, margin = crossover(tones, loop)
    figures = {"fu_mhz": unity / 1e6, "pm_deg": margin,
               "low_gain_db": 20 * np.log10(np.abs(loop[0])),
               "low_phase_deg": float(np.degrees(np.angle(loop[0])))}
    if mode == "diff":
        middle = int(np.argmin(np.abs(np.asarray(tones) - 20e6)))
        figures["beta"] = float(np.abs(voltage["bot"][middle] / voltage["vb"][middle]))
        high = int(np.argmin(np.abs(np.asarray(tones) - 100e6)))
        omega = 2 * np.pi * tones[high]
        switch_current = 1j * omega * cs * (voltage["top"][high] - voltage["bot"][high])
        figures["flip_ohm"] = float(((voltage["vb"][high] - voltage["top"][high])
                                     / switch_current).real)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="hold-loop gain from two injection runs")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--start", type=float, default=0.75e-6)
    parser.add_argument("--span", type=float, default=0.5e-6)
    parser.add_argument("--points", type=int, default=4096)
    parser.add_argument("--cs", type=float, default=1.0e-12, help="sampling capacitor, F")
    args = parser.parse_args(argv)

    tones = np.array(TONES_MHZ) * 1e6
    runs = {name: read_run(os.path.join(args.dir, f"loop_{name}.txt"), tones, args.start,
                           args.span, args.points)
            for name in ("dv", "di", "cv", "ci")}
    for mode, prefix in (("diff", ""), ("cm", "cm_")):
        key = "d" if mode == "diff" else "c"
        figures = loop_figures(runs[key + "v"], runs[key + "i"], tones, mode, args.cs)
        for name, value in figures.items():
            print(f"{prefix}{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (fft.RecordError, OSError) as error:
        print(f"loop figures failed: {error}", file=sys.stderr)
        sys.exit(1)
