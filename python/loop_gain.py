import argparse
import os
import sys

import numpy as np

from coherent_fft import RecordError, read_table

COLUMNS = ("va_p", "va_n", "vb_p", "vb_n", "iab_p", "iab_n", "ibnet_p", "ibnet_n",
           "top_p", "top_n", "bot_p", "bot_n")
LEVELS = ("mid", "up", "down")
INJECTIONS = ("dv", "di", "cv", "ci")
BETA_HZ = 20e6
FLIP_HZ = 100e6


def read_ac(path, columns=COLUMNS):
    """ngspice wrdata of complex vectors: (frequency, real, imaginary) per vector, per row."""
    data = read_table(path, 3 * len(columns), "sweep")
    frequency = data[:, 0]
    if np.any(data[:, 0::3] != frequency[:, None]) or np.any(np.diff(frequency) <= 0):
        raise RecordError(f"{path}: the frequency columns disagree or do not increase")
    values = {name: data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2]
              for index, name in enumerate(columns)}
    return frequency, values


def return_ratio(voltage_ratio, current_ratio):
    """Loop gain from the voltage- and current-injection ratios (Middlebrook, Tian)."""
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def crossover(frequency, loop):
    """Unity-gain frequency and phase margin; phase unwrapped from the lowest frequency."""
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if magnitude[0] <= 1:
        raise RecordError("loop gain is below one at the lowest frequency")
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise RecordError("loop gain stays above one at the highest frequency")
    upper = below[0]
    lower = upper - 1
    fraction = np.log(magnitude[lower]) / (np.log(magnitude[lower]) - np.log(magnitude[upper]))
    log_frequency = np.log(frequency[lower]) + fraction * (np.log(frequency[upper]) - np.log(frequency[lower]))
    crossing_phase = phase[lower] + fraction * (phase[upper] - phase[lower])
    # wrapped into (-180, 180] so that positive feedback reads as a negative margin
    margin = (crossing_phase + 360) % 360 - 180
    return float(np.exp(log_frequency)), float(margin)


def combine(columns, mode):
    sign = -1 if mode == "diff" else 1
    return {name: columns[name + "_p"] + sign * columns[name + "_n"]
            for name in ("va", "vb", "iab", "ibnet", "top", "bot")}


def loop_response(voltage_run, current_run, mode):
    voltage = combine(voltage_run, mode)
    current = combine(current_run, mode)
    return return_ratio(-voltage["va"] / voltage["vb"], -current["iab"] / current["ibnet"]), voltage


def nearest(frequency, target):
    return int(np.argmin(np.abs(np.log(frequency / target))))


def loop_figures(voltage_run, current_run, frequency, mode, cs):
    loop, voltage = loop_response(voltage_run, current_run, mode)
    unity, margin = crossover(frequency, loop)
    figures = {"fu_mhz": unity / 1e6, "pm_deg": margin,
               "low_gain_db": 20 * np.log10(np.abs(loop[0])),
               "low_phase_deg": float(np.degrees(np.angle(loop[0])))}
    if mode == "diff":
        middle = nearest(frequency, BETA_HZ)
        figures["beta"] = float(np.abs(voltage["bot"][middle] / voltage["vb"][middle]))
        high = nearest(frequency, FLIP_HZ)
        omega = 2 * np.pi * frequency[high]
        switch_current = 1j * omega * cs * (voltage["top"][high] - voltage["bot"][high])
        figures["flip_ohm"] = float(((voltage["vb"][high] - voltage["top"][high])
                                     / switch_current).real)
    return figures


def read_level(folder, level):
    runs = {}
    frequency = None
    for injection in INJECTIONS:
        path = os.path.join(folder, f"loop_{level}_{injection}.txt")
        grid, runs[injection] = read_ac(path)
        if frequency is not None and not np.array_equal(grid, frequency):
            raise RecordError(f"{path}: its frequencies differ from the level's other runs")
        frequency = grid
    return frequency, runs


def level_figures(folder, level, cs):
    frequency, runs = read_level(folder, level)
    figures = {}
    for mode, key, prefix in (("diff", "d", ""), ("cm", "c", "cm_")):
        for name, value in loop_figures(runs[key + "v"], runs[key + "i"], frequency, mode, cs).items():
            figures[prefix + name] = value
    return figures


def summary(by_level):
    """Every level's figures, and the worst margins and the highest flip resistance over them."""
    lines = {}
    for level, figures in by_level.items():
        for name in ("pm_deg", "cm_pm_deg", "fu_mhz", "cm_fu_mhz", "flip_ohm"):
            lines[f"{name}_{level}"] = figures[name]
    middle = by_level["mid"]
    for name in ("fu_mhz", "low_gain_db", "low_phase_deg", "beta", "cm_fu_mhz", "cm_low_gain_db",
                 "cm_low_phase_deg"):
        lines[name] = middle[name]
    lines["pm_deg"] = min(figures["pm_deg"] for figures in by_level.values())
    lines["cm_pm_deg"] = min(figures["cm_pm_deg"] for figures in by_level.values())
    lines["flip_ohm"] = max(figures["flip_ohm"] for figures in by_level.values())
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="hold-loop gain from the loop bench's .ac runs")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--cs", type=float, default=1.0e-12, help="sampling capacitor, F")
    args = parser.parse_args(argv)

    by_level = {level: level_figures(args.dir, level, args.cs) for level in LEVELS}
    for name, value in summary(by_level).items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, OSError) as error:
        print(f"loop figures failed: {error}", file=sys.stderr)
        sys.exit(1)
