import argparse
import os
import re
import sys
import textwrap

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import coherent_fft as fft  # noqa: E402
import datasheet  # noqa: E402
import hold_figures  # noqa: E402
import loop_gain  # noqa: E402

# The tran bench's post step reads the record with these settings
TRAN_SKIP = 4
TRAN_POINTS = 128
TRAN_READ_AFTER = 45e-9
SAMPLE_RATE = 10e6

# The step bench reads the fifth CLK rise, 40 ns after it and 5 ns before its long hold ends
STEP_EDGE = 5
STEP_READ = 40e-9
STEP_FINAL = 1e-6 - 5e-9
STEP_SIZE = 0.6


SFDR_LIMIT_DB = 66
SETTLE_LIMIT_PCT = 0.05
MAIN_FIN = 4.921875e6

TRANSISTORS = "transistors, extracted core"


class PlotError(Exception):
    pass


def logged_figure(folder, name):
    """A figure as the bench printed it in run.log or post.log, or None."""
    found = None
    for log in ("run.log", "post.log"):
        path = os.path.join(folder, log)
        if not os.path.exists(path):
            continue
        with open(path) as handle:
            for line in handle:
                match = re.match(rf"^\s*{name}\s*=\s*(\S+)\s*$", line)
                if match:
                    found = float(match.group(1))
    return found


def figure(title, caption, rows=1):
    fig, axes = plt.subplots(rows, 1, figsize=(6, 4), dpi=100, sharex=True, squeeze=False)
    fig.suptitle(title, fontsize=10)
    # about 115 characters of 6 pt text fit across the 6 inch figure
    lines = textwrap.wrap(caption, 115)
    fig.text(0.01, 0.01, "\n".join(lines), fontsize=6, color="0.3")
    fig.caption_lines = len(lines)
    return fig, axes[:, 0]


def save(fig, path):
    fig.tight_layout(rect=(0, 0.035 + 0.025 * fig.caption_lines, 1, 1))
    fig.savefig(path)
    plt.close(fig)


# SPECTRUM

def held_spectrum(path):
    """Frequencies (Hz), spur levels (dBc) and SFDR of the held output record."""
    _, outputs = hold_figures.held_record(path, TRAN_SKIP, TRAN_POINTS, TRAN_READ_AFTER)
    amplitudes = fft.amplitudes(outputs, TRAN_POINTS)
    tone = fft.fundamental_bin(amplitudes)
    floor = np.finfo(float).tiny
    levels = 20 * np.log10(np.maximum(amplitudes, floor) / amplitudes[tone])
    frequencies = np.arange(len(amplitudes)) * SAMPLE_RATE / TRAN_POINTS
    return frequencies, levels, fft.sfdr_db(outputs, TRAN_POINTS)


def plot_spectrum(folder, caption, path):
    frequencies, levels, sfdr = held_spectrum(os.path.join(folder, "tran.txt"))
    logged = logged_figure(folder, "sfdr_db")
    if logged is None or abs(logged - sfdr) > 0.01:
        raise PlotError(f"SFDR of the plotted record is {sfdr:.4f} dB, the bench printed {logged}")
    fig, (axis,) = figure(f"Held output spectrum at tt, SFDR {sfdr:.1f} dB", caption)
    shown = slice(1, None)
    axis.vlines(frequencies[shown] / 1e6, -200, levels[shown], color="tab:blue", linewidth=1)
    axis.plot(frequencies[shown] / 1e6, levels[shown], ".", color="tab:blue", markersize=3)
    axis.axhline(-SFDR_LIMIT_DB, color="tab:red", linestyle="--", linewidth=1,
                 label=f"-{SFDR_LIMIT_DB} dBc (the specification's SFDR)")
    axis.set_ylim(max(levels[shown].min() - 10, -200), 5)
    axis.set_xlim(0, SAMPLE_RATE / 2 / 1e6 * 1.02)
    axis.set_xlabel("Frequency (MHz)")
    axis.set_ylabel("Level (dBc)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="upper right")
    save(fig, path)
    return sfdr


# STEP

def settling_curve(time, held, clock):
    """Time after the read CLK edge and the error (% of the step) against the long hold's end."""
    level = (clock.max() + clock.min()) / 2
    edges = hold_figures.crossings(time, clock, level, rising=True)
    if len(edges) < STEP_EDGE:
        raise PlotError(f"the step record has {len(edges)} CLK rises, need {STEP_EDGE}")
    edge = edges[STEP_EDGE - 1]
    final = fft.sample_at(time, held, [edge + STEP_FINAL])[0]
    window = (time >= edge) & (time <= edge + 100e-9)
    after = time[window] - edge
    error = 100 * np.abs(held[window] - final) / STEP_SIZE
    at_read = 100 * abs(fft.sample_at(time, held, [edge + STEP_READ])[0] - final) / STEP_SIZE
    return after, error, at_read


def plot_step(folder, caption, path):
    record = os.path.join(folder, "step.txt")
    if not os.path.exists(record):
        raise PlotError(f"{record} is missing, so the step bench wrote no waveform")
    time, (held, clock) = fft.read_wrdata(record, 2)
    after, error, at_read = settling_curve(time, held, clock)
    logged = logged_figure(folder, "settle_error_pct")
    if logged is None or abs(logged - at_read) > max(2e-5, 0.05 * logged):
        raise PlotError(f"settling error of the plotted record is {at_read:.4g} %, the bench printed {logged}")
    fig, (axis,) = figure(f"Settling of a {STEP_SIZE:g} V differential step at tt", caption)
    floor = 1e-5
    axis.semilogy(after * 1e9, np.maximum(error, floor), color="tab:blue", linewidth=1)
    axis.axhline(SETTLE_LIMIT_PCT, color="tab:red", linestyle="--", linewidth=1,
                 label=f"{SETTLE_LIMIT_PCT:g} % (the specification's)")
    axis.axvline(STEP_READ * 1e9, color="0.5", linestyle=":", linewidth=1)
    axis.plot([STEP_READ * 1e9], [max(at_read, floor)], "o", color="tab:blue", markersize=4,
              label=f"{at_read:.2g} % at {STEP_READ * 1e9:.0f} ns")
    axis.set_ylim(floor, 200)
    axis.set_xlim(0, after.max() * 1e9)
    axis.set_xlabel("Time after CLK rises (ns)")
    axis.set_ylabel("Error against the final value (%)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, loc="upper right")
    save(fig, path)
    return at_read


# LOOP GAIN

def loop_response(folder):
    frequency, runs = loop_gain.read_level(folder, "mid")
    responses = {}
    for mode, key in (("diff", "d"), ("cm", "c")):
        loop, _ = loop_gain.loop_response(runs[key + "v"], runs[key + "i"], mode)
        responses[mode] = (loop, *loop_gain.crossover(frequency, loop))
    return frequency, responses


def plot_loop(folder, caption, path):
    frequency, responses = loop_response(folder)
    for mode, name in (("diff", "pm_deg_mid"), ("cm", "cm_pm_deg_mid")):
        logged = logged_figure(folder, name)
        if logged is None or abs(logged - responses[mode][2]) > 0.01:
            raise PlotError(f"{mode} phase margin of the plotted runs is {responses[mode][2]:.3f} deg, "
                            f"the bench printed {logged}")
    fig, (magnitude, phase) = figure("Hold-loop gain at tt, outputs held at VCM", caption, rows=2)
    for mode, label, color in (("diff", "differential", "tab:blue"), ("cm", "common mode", "tab:green")):
        loop, unity, margin = responses[mode]
        text = f"{label}: {unity / 1e6:.0f} MHz, {margin:.0f} deg"
        magnitude.semilogx(frequency / 1e6, 20 * np.log10(np.abs(loop)), "-", color=color,
                           linewidth=1, label=text)
        phase.semilogx(frequency / 1e6, np.degrees(np.unwrap(np.angle(loop))), "-", color=color,
                       linewidth=1)
    magnitude.axhline(0, color="0.5", linewidth=0.8)
    phase.axhline(-180, color="0.5", linewidth=0.8)
    magnitude.set_ylabel("Gain (dB)")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (MHz)")
    magnitude.legend(fontsize=7, loc="upper right")
    for axis in (magnitude, phase):
        axis.grid(alpha=0.3, which="both")
    save(fig, path)
    return {mode: response[2] for mode, response in responses.items()}


# SFDR SWEEP

def plot_sweep(sweep_path, path):
    notes, points = datasheet.read_sweep(sweep_path)
    points = np.array([[value if value is not None else np.nan for value in point] for point in points])
    fin = points[:, 0] / 1e6
    fig, (axis,) = figure("SFDR against input frequency", "Model sweep: " + "; ".join(notes))
    axis.plot(fin, points[:, 1], "-", color="tab:blue", linewidth=1, label="model, Icarus")
    axis.plot(fin, points[:, 2], "--", color="tab:orange", linewidth=1, label="model, Verilator")
    measured = ~np.isnan(points[:, 3])
    if measured.any():
        axis.plot(fin[measured], points[measured, 3], "o", color="black", markersize=5,
                  label=f"{TRANSISTORS}, tt")
    axis.axhline(SFDR_LIMIT_DB, color="tab:red", linestyle="--", linewidth=1,
                 label=f"{SFDR_LIMIT_DB} dB (the specification's)")
    axis.axvline(MAIN_FIN / 1e6, color="0.5", linestyle=":", linewidth=1)
    axis.set_xlabel("Input frequency (MHz)")
    axis.set_ylabel("SFDR (dB)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="lower left")
    save(fig, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="plots of the datasheet")
    parser.add_argument("--run", required=True, help="out folder of signoff sim tran step loop at tt")
    parser.add_argument("--command", required=True, help="the signoff sim that made --run")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--sweep", default="doc/runs/sfdr_sweep.csv")
    parser.add_argument("--step-folder", help="run folder of a step deck that is not in --run")
    parser.add_argument("--step-command", help="the signoff sim that made --step-folder")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)

    caption = f"{args.command} at commit {args.commit}; {TRANSISTORS}"
    folders = {bench: os.path.join(args.run, "spec", bench, "tt") for bench in ("tran", "step", "loop")}
    step_caption = caption
    if args.step_folder:
        if not args.step_command:
            parser.error("--step-folder needs --step-command")
        folders["step"] = args.step_folder
        step_caption = f"{args.step_command} at commit {args.commit}; {TRANSISTORS}"
    names = datasheet.PLOTS
    try:
        os.makedirs(args.out, exist_ok=True)
        plot_sweep(args.sweep, os.path.join(args.out, names["sfdr"]))
        sfdr = plot_spectrum(folders["tran"], caption, os.path.join(args.out, names["spectrum"]))
        settle = plot_step(folders["step"], step_caption, os.path.join(args.out, names["step"]))
        margins = plot_loop(folders["loop"], caption, os.path.join(args.out, names["loop"]))
    except (PlotError, fft.RecordError, datasheet.DatasheetError, OSError) as error:
        print(f"datasheet plots failed: {error}", file=sys.stderr)
        return 1
    print(f"sfdr_db = {sfdr:.4f}")
    print(f"settle_error_pct = {settle:.4g}")
    print(f"pm_deg_mid = {margins['diff']:.4g}")
    print(f"cm_pm_deg_mid = {margins['cm']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
