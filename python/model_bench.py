import argparse
import concurrent.futures
import os
import re
import subprocess
import sys

import numpy as np

import coherent_fft as fft
import hold_figures
import model_params as params
import model_record
import spice_deck

MODEL_SOURCES = ("model/kea_hold_model.sv", "model/kea_hold_model_tb.sv")
TOP = "kea_hold_model_tb"

# Block simulations, longest first. Each is a deck of the project run on this corner's netlist.
DECKS = {
    "hold_transfer": "model/decks/hold_transfer.sp",
    "switch_drive": "model/decks/switch_drive.sp",
    "settle": "model/decks/settle.sp",
    "noise": "benches/noise.sp",
    "loop": "benches/loop.sp",
    "offset": "benches/offset.sp",
}

# TRANSISTORS
# The tran record in four pieces of 32 periods each, run side by side, at full and at half scale.
# Piece k starts where the unsplit record's input has turned by 32 k periods of the sample clock.
# reltol 1e-6 is the setting at which the tt figure converges (see the note on the transistors'
# SFDR). The tran deck leaves the controller out.
PIECES = 4
POINTS = 128
SAMPLE_RATE = 10e6
DEFAULT_FIN = 4.921875e6
SCALES = {"full": 0.3, "half": 0.15}
TRAN_EDITS = {
    ".options reltol=1e-5": ".options reltol=1e-6 vntol=1e-9",
}


def piece_phase(piece, fin):
    """Input phase in degrees at the first sample of a piece."""
    cycles = fin * POINTS / SAMPLE_RATE
    if abs(cycles - round(cycles)) > 1e-6:
        raise BenchError(f"{fin} Hz is not on a bin of the {POINTS}-sample record")
    return (piece * (POINTS // PIECES) * round(cycles) * 360.0 / POINTS) % 360.0


def transistor_runs(scales=SCALES, fin=None, suffix=""):
    """The tran pieces of each scale."""
    runs = {}
    for scale, amplitude in scales.items():
        for piece in range(PIECES):
            name = f"tran_{scale}_{piece}{suffix}"
            overrides = {"amp": amplitude, "cycles": POINTS // PIECES,
                         "phase": piece_phase(piece, DEFAULT_FIN if fin is None else fin)}
            if fin is not None:
                overrides["fin"] = fin
            edits = dict(TRAN_EDITS)
            edits["wrdata tran.txt"] = f"wrdata {name}.txt"
            runs[name] = ("benches/tran.sp", overrides, edits)
    return runs


def joined_record(folder, scale, suffix=""):
    parts = [hold_figures.held_record(os.path.join(folder, f"tran_{scale}_{piece}{suffix}.txt"), 4,
                                      POINTS // PIECES, 45e-9)[1] for piece in range(PIECES)]
    return np.concatenate(parts)


# A circuit's spur of order 3 or more falls by at least 12 dB at half scale, the solver's rises.
SCALING_DROP_DB = 9.0


class BenchError(RuntimeError):
    pass


def set_params(text, values):
    """Deck text with the named .param defaults replaced."""
    lines = []
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in values.items():
                line = re.sub(rf"\b{name}=\S+", f"{name}={value:.9g}", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def run_deck(name, deck, env, overrides=None, replacements=None):
    folder = env["SIGNOFF_DIR"]
    text = spice_deck.compose(deck, os.getcwd(), env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    if overrides:
        text = set_params(text, overrides)
    for old, new in (replacements or {}).items():
        if old not in text:
            raise BenchError(f"{deck} holds no {old!r}")
        text = text.replace(old, new)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {name} (exit {result.returncode}), see {log}")
    with open(log) as handle:
        text = handle.read()
    if re.search(r"^\s*(Error|\*\*\* ERROR)", text, re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"ngspice reported an error on {name}, see {log}")
    return text


def run(command, folder, log):
    with open(os.path.join(folder, log), "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} failed (exit {result.returncode}), see {log}")
    with open(os.path.join(folder, log)) as handle:
        return handle.read()


# MODEL IN BOTH SIMULATORS

def build_models(folder, root):
    sources = [os.path.join(root, source) for source in MODEL_SOURCES]
    run(["iverilog", "-g2012", "-o", "model_icarus.vvp", "-s", TOP] + sources, folder,
        "icarus_build.log")
    run(["verilator", "--binary", "--timing", "-O2", "-Wno-fatal", "--top-module", TOP,
         "-Mdir", "verilator", "-o", "model_verilator"] + sources, folder, "verilator_build.log")
    return {"icarus": ["vvp", "-n", "model_icarus.vvp"],
            "verilator": [os.path.join("verilator", "model_verilator")]}


def run_model(command, folder, log, arguments):
    text = run(command + arguments, folder, log)
    return model_record.figures(*model_record.parse_record(text))


# PARAMETERS FROM THE BLOCK SIMULATIONS

def parameters(folder, logs, env):
    vcm = float(env["SIGNOFF_VDD"]) / 2
    with open(env["SIGNOFF_NETLIST"]) as handle:
        geometry = params.core_geometry(handle.read())

    vgs, share, curvature = params.gate_drive(*params.drive_points(logs["switch_drive"]), vcm)
    moved = params.drive_points(logs["switch_drive"], "moved_", "moves")
    share_track = params.track_share(*moved, vcm, vgs)
    switch = {"vgs": vgs, "share": share, "curvature": curvature, "share_track": share_track}

    device_log = run_deck("device", "model/decks/device.sp", env, {
        "width": geometry["width"], "length": geometry["length"], "fingers": geometry["fingers"],
        "vgs": vgs, "vq": vcm, "boost_w": geometry["boost_w"], "boost_l": geometry["boost_l"],
        "sample_w": geometry["sample_w"], "sample_l": geometry["sample_l"]})
    device = params.read_figures(device_log, ("r0_ohm", "vth_q", "cboost_f", "csample_f",
                                              "r_up_ohm", "r_down_ohm", "vgs_step"), "device log")
    device["r_series"] = params.series_resistance(device["r0_ohm"], device["r_up_ohm"],
                                                  device["r_down_ohm"], device["vgs_step"],
                                                  vgs - device["vth_q"])
    device["v1"], device["v2"] = params.threshold_slopes(*params.sweep_points(device_log), vcm)

    time, (difference, clock, phase2) = fft.read_wrdata(os.path.join(folder, "settle.txt"), 3)
    settle = params.settling(time, difference, clock, phase2)

    amp = params.read_figures(logs["loop"], ("gain_db_mid", "gain_db_up", "gain_db_down",
                                            "held_level_v"), "loop log")
    amp["level"] = amp["held_level_v"]
    noise = params.read_figures(logs["noise"], ("beta", "vn_track_uv", "vn_hold_uv"), "noise log")
    offset = params.read_figures(logs["offset"], ("offset_mv",), "offset log")["offset_mv"]
    transfer_gain, cubic = params.static_transfer(*params.transfer_points(logs["hold_transfer"]))
    amp_loss = params.compression(amp["gain_db_mid"], amp["gain_db_up"], amp["gain_db_down"],
                                  amp["level"])[1]
    values = params.model_parameters(geometry, device, switch, settle, amp, noise, offset, vcm,
                                     cubic)
    return values, {"hold_transfer_gain": transfer_gain, "hold_transfer_cubic": cubic,
                    "amp_compression": amp_loss, "vgs": vgs, "share": share,
                    "share_track": share_track,
                    "tau_ns": settle["tau"] * 1e9,
                    "switch_width_um": geometry["width"]}


def bench(args):
    env = dict(os.environ)
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not env.get(name):
            raise BenchError(f"{name} is not set; the model bench runs under signoff")
    folder = env["SIGNOFF_DIR"]
    root = os.getcwd()

    runs = transistor_runs()
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        pieces = [pool.submit(run_deck, name, deck, env, overrides, edits)
                  for name, (deck, overrides, edits) in runs.items()]
        futures = {name: pool.submit(run_deck, name, deck, env) for name, deck in DECKS.items()}
        models = pool.submit(build_models, folder, root)
        logs = {name: future.result() for name, future in futures.items()}
        commands = models.result()
        for piece in pieces:
            piece.result()

    values, extra = parameters(folder, logs, env)
    with open(os.path.join(folder, "params.txt"), "w") as handle:
        handle.write(params.write_parameters(values))
    arguments = params.plusargs(values) + [f"+fin={args.fin}", f"+amplitude={args.amplitude}"]

    results = {}
    for simulator, command in commands.items():
        results[simulator] = run_model(command, folder, f"model_{simulator}.log",
                                       arguments + ["+noise_on=0"])
    noisy = run_model(commands["icarus"], folder, "model_noise.log",
                      arguments + ["+noise_on=1", f"+seed={args.seed}"])

    records = {scale: joined_record(folder, scale) for scale in SCALES}
    transistor = fft.sfdr_db(records["full"], 128)
    order, full_dbc, half_dbc = model_record.spur_scaling(records["full"], records["half"], 128)

    for name, value in values.items():
        print(f"param_{name} = {value:.6g}")
    for name, value in extra.items():
        print(f"{name} = {value:.6g}")
    for simulator, figures in results.items():
        print(f"sfdr_{simulator}_db = {figures['sfdr_db']:.4f}")
        print(f"hd3_{simulator}_dbc = {figures['hd3_dbc']:.4f}")
    print(f"model_gain = {results['icarus']['gain']:.6f}")
    print(f"model_snr_db = {noisy['snr_db']:.3f}")
    print(f"transistor_sfdr_db = {transistor:.4f}")
    print(f"transistor_spur_order = {order or 0}")
    print(f"transistor_spur_drop_db = {full_dbc - half_dbc:.3f}")

    # Compared only where the transistors' largest spur is a distortion of the circuit.
    if order is None or order < 3 or full_dbc - half_dbc < SCALING_DROP_DB:
        print("model bench: the transistors' largest spur does not fall with the input as a "
              "distortion must, so it is the solver's and the model is not compared with it")
        return 0
    error = max(abs(figures["sfdr_db"] - transistor) for figures in results.values())
    print(f"sfdr_error_db = {error:.4f}")
    return 0


# SFDR AGAINST FREQUENCY

def bench_figure(text, name, source):
    return params.read_figures(text, (name,), source)[name]


def sweep(args):
    """Model over the odd bins; transistors at the bench's fin and at the extra bins, in pieces.

    The transistor runs reuse the model bench's run folder for its header and cell netlist, so
    that they see the same corner and the same circuit.
    """
    root = os.getcwd()
    bench_folder = os.path.abspath(args.bench)
    folder = os.path.abspath(args.folder)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(bench_folder, "params.txt")) as handle:
        values = params.read_parameters(handle.read(), "params.txt")
    with open(os.path.join(bench_folder, "command.log")) as handle:
        log = handle.read()
    measured = {args.fin: bench_figure(log, "transistor_sfdr_db", "model bench log")}

    # ngspice must read the .spiceinit that signoff wrote for the bench's run, or it reads the
    # kit differently.
    init = os.path.normpath(os.path.join(bench_folder, "..", "..", "..", "spice"))
    if not os.path.isfile(os.path.join(init, ".spiceinit")):
        raise BenchError(f"no .spiceinit in {init}, the run folder of the model bench")
    env = dict(os.environ)
    env.update({"SPICE_USERINIT_DIR": init, "SIGNOFF_DIR": folder,
                "SIGNOFF_HEADER": os.path.join(bench_folder, "header.spice"),
                "SIGNOFF_NETLIST": os.path.join(bench_folder, "cells.spice")})
    fins = [float(fin) for fin in args.transistor_fins.split(",")] if args.transistor_fins else []
    extra = {fin: f"_{int(round(fin * 128 / 10e6))}" for fin in fins}
    runs = {}
    for fin, suffix in extra.items():
        runs.update(transistor_runs({"full": SCALES["full"]}, fin, suffix))
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        pieces = [pool.submit(run_deck, name, deck, env, overrides, edits)
                  for name, (deck, overrides, edits) in runs.items()]
        commands = build_models(folder, root)
        for piece in pieces:
            piece.result()
    for fin, suffix in extra.items():
        measured[fin] = fft.sfdr_db(joined_record(folder, "full", suffix), 128)

    rows = []
    for index in range(args.first_bin, 64, 2):
        fin = index * 10e6 / 128
        arguments = params.plusargs(values) + [f"+fin={fin}", f"+amplitude={args.amplitude}",
                                               "+noise_on=0"]
        sfdr = {simulator: run_model(command, folder, f"sweep_{simulator}_{index}.log",
                                     arguments)["sfdr_db"]
                for simulator, command in commands.items()}
        transistor = next((value for key, value in measured.items() if abs(key - fin) < 1.0), None)
        rows.append((fin, sfdr["icarus"], sfdr["verilator"], transistor))
    unmatched = [fin for fin in measured if not any(abs(fin - row[0]) < 1.0 for row in rows)]
    if unmatched:
        raise BenchError(f"transistor points off the odd bins: {unmatched}")

    with open(args.out, "w") as handle:
        handle.write(f"# Made by make model: the model in Icarus and Verilator with the parameters "
                     f"of the model bench at {args.bench}; transistors from its tran pieces at "
                     f"reltol 1e-6, without the controller\n")
        for note in args.note:
            handle.write(f"# {note}\n")
        handle.write("fin_hz,model_icarus_db,model_verilator_db,transistor_db\n")
        for fin, icarus, verilator, transistor in rows:
            measured_text = "" if transistor is None else f"{transistor:.4f}"
            handle.write(f"{fin:.6f},{icarus:.4f},{verilator:.4f},{measured_text}\n")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="model parameters from block simulations, "
                                     "the model in Icarus and Verilator, and the transistors")
    parser.add_argument("--fin", type=float, default=DEFAULT_FIN)
    parser.add_argument("--amplitude", type=float, default=0.3)
    parser.add_argument("--seed", type=int, default=1)
    # four tran pieces, and hold_transfer beside switch_drive, so that the decks end before the pieces
    parser.add_argument("--jobs", type=int, default=12)
    commands = parser.add_subparsers(dest="command")
    swept = commands.add_parser("sweep", help="model SFDR over the odd bins of the record")
    swept.add_argument("--bench", required=True, help="run folder of the model bench")
    swept.add_argument("--transistor-fins", help="more odd bins for the transistors, comma-separated")
    swept.add_argument("--folder", default="build/model/sweep")
    swept.add_argument("--out", required=True)
    swept.add_argument("--first-bin", type=int, default=7)
    swept.add_argument("--note", action="append", default=[])
    args = parser.parse_args(argv)
    return sweep(args) if args.command == "sweep" else bench(args)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, params.ParameterError, fft.RecordError, OSError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
