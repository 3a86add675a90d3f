import argparse
import csv
import glob
import os
import re
import sys

import run_figures
import spec_rows

VALUE_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "configured", "layout")
SWEEP_HEADER = ["fin_hz", "model_icarus_db", "model_verilator_db", "transistor_db"]
KICK_FIGURES = ("kick_mv", "kick_ma", "hold_kick_mv")
# The drawn blocks: figure key of the area in the recorded run, picture, name and content
DRAWN = (
    ("core.area_um2", "core", "kea_hold_core", "the input switches, sampling capacitors and bottom-plate switches"),
    ("flipsw.area_um2", "flipsw", "flipsw", "the flip switches and the output short"),
    ("ota.area_um2", "ota", "ota", "the hold amplifier"),
    ("cmfb.area_um2", "cmfb", "cmfb", "the switched-capacitor common-mode feedback"),
)
AREA_KEYS = tuple(key for key, _, _, _ in DRAWN)
RUN_KEYS = ("command", "commit", "verdict", "minutes") + AREA_KEYS + ("caught", "note")
PLOTS = {
    "sfdr": "datasheet_sfdr.png",
    "spectrum": "datasheet_spectrum.png",
    "step": "datasheet_step.png",
    "loop": "datasheet_loop.png",
    "core": "kea_hold_core.png",
    "flipsw": "flipsw.png",
    "ota": "ota.png",
    "cmfb": "cmfb.png",
}

PINS = (
    ("VDD", "supply", "power", "Supply, 1.62 to 1.98 V. Also biases the deep n-wells of the switches."),
    ("VSS", "ground", "power", "Ground and substrate."),
    ("INP", "input", "analog", "Positive input, 0.3 V peak around VCM. Driven through 50 ohm."),
    ("INN", "input", "analog", "Negative input, in antiphase with INP."),
    ("OUTP", "output", "analog", "Positive held output. Valid 40 ns after CLK rises, until CLK falls. "
     "Shorted to OUTN while tracking. Loaded by the SAR DAC (1 pF)."),
    ("OUTN", "output", "analog", "Negative held output."),
    ("VCM", "input", "analog", "Common-mode reference, VDD/2. Sets the input and output common mode."),
    ("IBIAS", "input", "analog", "Bias current, 10 uA into the pin, for the amplifier and the "
     "bottom-plate reference."),
    ("CLK", "input", "digital, CLK", "Sampling clock, 10 MHz. Low tracks and high holds. The sample "
     "is taken just after the rising edge by the early phase. It may stop high for at most 10 ms "
     "and low for at most 500 us. CLK must start within 500 us of the supply reaching its value. "
     "A longer stop low, or a later start, is outside the stated use: the output common mode "
     "drifts toward VDD, and the first hold phases after the clock returns overstress the flip "
     "switches at 1.98 V."),
    ("RST_N", "input", "digital, CLK", "Controller reset, active low. Asserted asynchronously, "
     "released on CLK. READY stays low after reset until the start-up count ends."),
    ("TEST_TRACK", "input", "digital, CLK", "Forces track while asserted (synchronised to CLK), for "
     "at most 500 us at a time. READY drops, and the start-up count runs again when it is released; "
     "the first hold after it recharges the boost capacitors."),
    ("READY", "output", "digital, CLK", "High once the output common mode has settled after reset "
     "or after a forced track."),
)

CONDITIONS = (
    ("Supply (VDD)", "1.62 to 1.98 V, 1.8 V typical"),
    ("Temperature", "0 to 105 C, 27 C typical"),
    ("Process", "SKY130 tt, ss, ff, sf and fs, with the PDK's resistor and capacitor corners"),
    ("Sample rate", "10 MS/s, CLK high for hold"),
    ("Bias current", "10 uA into IBIAS"),
    ("Common mode (VCM)", "VDD/2"),
    ("Input", "1.2 Vpp differential, through 50 ohm per side"),
    ("Load", "1 pF per side"),
)

# Rows whose figure does not come from a transistor netlist
ROW_SOURCES = {
    "switch_hd3_model": "model (HD3 equation on an ngspice Vth sweep of nfet_01v8)",
    "model_agreement": "model in Icarus and Verilator, against the transistors",
    "logic_bench": "Icarus and Verilator",
    "logic_reset": "Icarus",
    "logic_setup_slack": "OpenROAD",
    "logic_hold_slack": "OpenROAD",
    "logic_route": "OpenROAD",
}
# Rows of benches that simulate no process corner: what their one figure covers
NO_CORNER = {
    "logic_bench": "no corner (event-driven)",
    "logic_reset": "no corner (event-driven)",
    "logic_setup_slack": "the figure is the worse of ss_100C_1v60 and ff_n40C_1v95",
    "logic_hold_slack": "the figure is the worse of ss_100C_1v60 and ff_n40C_1v95",
    "logic_route": "no corner (routing)",
}
# Conditions of a locked row's figure, stated after its definition
DEFINITION_NOTES = {
    "startup": "The figures are for a 1 us supply ramp, with the common mode read 45 ns into each "
               "hold. A faster ramp takes longer.",
}
WHOLE_CIRCUIT = re.compile(r"(?im)^\s*x\S*\s.*\bkea_hold(?:_break|_open)?\s*$")


DatasheetError = spec_rows.RowError
read_toml = spec_rows.read_toml
load_config = spec_rows.load_config
parse_number = spec_rows.parse_number
margin = spec_rows.margin
limit_text = spec_rows.limit_text


# INPUTS

def read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None



def split_where(where):
    """Corner name and the rest ("tt vdd=1.98" gives tt and vdd=1.98)."""
    corner = re.split(r"[ ,]", where.strip(), maxsplit=1)[0]
    return corner, where.strip()[len(corner):].strip(" ,")


def read_values(path, rows):
    """values.csv of a signoff run as {row: [(value or None, where, netlist)]}.

    An empty value is kept as None, so the row shows as having no value.
    """
    units = {row["name"]: row.get("unit", "") for row in rows}
    values = {name: [] for name in units}
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    if not lines or lines[0] != VALUE_HEADER:
        raise DatasheetError(f"{path}: the first line must be {','.join(VALUE_HEADER)}")
    for number, fields in enumerate(lines[1:], 2):
        where = f"{path}:{number}"
        if not fields:
            continue
        if len(fields) != len(VALUE_HEADER):
            raise DatasheetError(f"{where}: {len(fields)} fields, expected {len(VALUE_HEADER)}")
        name, place, text, unit, netlist = fields
        if name not in units:
            raise DatasheetError(f"{where}: row {name!r} is not in the configuration")
        if unit != units[name]:
            raise DatasheetError(f"{where}: unit {unit!r} of {name}, the configuration says {units[name]!r}")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{where}: unknown netlist {netlist!r}")
        if not place.strip():
            raise DatasheetError(f"{where}: no corner")
        value = parse_number(text, where) if text.strip() else None
        values[name].append((value, place.strip(), netlist))
    return values


def read_run_note(path):
    note = {}
    lines = read_lines(path)
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, equals, text = line.partition("=")
        key = key.strip()
        if not equals or key not in RUN_KEYS or not text.strip():
            raise DatasheetError(f"{path}:{number}: expected one of {', '.join(RUN_KEYS)} = text")
        if key in note:
            raise DatasheetError(f"{path}:{number}: {key} given twice")
        note[key] = text.strip()
    for key in ("command", "commit"):
        if key not in note:
            raise DatasheetError(f"{path} does not name the run's {key}")
    for key in ("minutes",) + AREA_KEYS:
        if key in note:
            note[key] = parse_number(note[key], f"{path} ({key})")
    return note


def read_sweep(path):
    """Notes and (fin_hz, icarus_db, verilator_db, transistor_db or None) of the model's sweep."""
    notes = []
    points = []
    header = None
    lines = read_lines(path)
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        if line.startswith("#"):
            if header is not None:
                raise DatasheetError(f"{where}: a note after the header")
            if line[1:].strip():
                notes.append(line[1:].strip())
            continue
        if not line.strip():
            continue
        fields = [field.strip() for field in line.split(",")]
        if header is None:
            if fields != SWEEP_HEADER:
                raise DatasheetError(f"{where}: the header must be {','.join(SWEEP_HEADER)}")
            header = fields
            continue
        if len(fields) != len(SWEEP_HEADER):
            raise DatasheetError(f"{where}: {len(fields)} fields, expected {len(SWEEP_HEADER)}")
        point = [parse_number(text, where) for text in fields[:3]]
        point.append(parse_number(fields[3], where) if fields[3] else None)
        if point[0] <= 0 or points and point[0] <= points[-1][0]:
            raise DatasheetError(f"{where}: frequencies must be positive and increasing")
        points.append(tuple(point))
    if header is None or not points:
        raise DatasheetError(f"{path} holds no sweep")
    if not notes:
        raise DatasheetError(f"{path} does not name the run that made it")
    return notes, points


def read_kick(path):
    """Note and {(figure, corner): value} of the input kick that tran printed in the recorded run."""
    notes = []
    rows = []
    for number, line in enumerate(read_lines(path), 1):
        if line.startswith("#"):
            notes.append(line[1:].strip())
        elif line.strip():
            rows.append((f"{path}:{number}", [field.strip() for field in line.split(",")]))
    if not rows or rows[0][1] != run_figures.HEADER:
        raise DatasheetError(f"{path}: the header must be {','.join(run_figures.HEADER)}")
    if not notes:
        raise DatasheetError(f"{path} does not name the run that made it")
    values = {}
    for where, fields in rows[1:]:
        if len(fields) != len(run_figures.HEADER) or fields[0] != "tran":
            raise DatasheetError(f"{where}: expected a tran figure with four fields")
        values[(fields[1], fields[2])] = parse_number(fields[3], where)
    for name in KICK_FIGURES:
        if not any(figure == name for figure, _ in values):
            raise DatasheetError(f"{path} holds no {name}")
    return notes, values


def kick_text(notes, values):
    corner, volts = run_figures.worst(values, "kick_mv")
    current = values.get(("kick_ma", corner))
    hold_corner, hold = run_figures.worst(values, "hold_kick_mv")
    if current is None:
        raise DatasheetError(f"the kick figures have no kick_ma at {corner}")
    typical = values.get(("kick_mv", "tt"))
    source = "; ".join(re.sub(r"^Generated by \S+ from ", "", note) for note in notes)
    tt_text = f" ({typical:.3g} mV at tt)" if typical is not None else ""
    return (f"Input kick: when track begins, each sampling capacitor takes the difference between "
            f"its held value and the input through the source, so the pin steps by at most "
            f"{volts:.3g} mV through 50 ohm, a peak of {current:.3g} mA, at {corner}{tt_text}. "
            f"When hold begins the pin steps by at most {hold:.3g} mV ({hold_corner}). "
            f"These figures come from {source}.")


def read_pending(path):
    entries = []
    lines = read_lines(path)
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) < 2:
            raise DatasheetError(f"{path}:{number}: an item with no reason")
        entries.append((fields[0], fields[1].strip()))
    return entries


def rst_tables(path):
    """The first paragraph and every list-table of a report, each table with its caption."""
    lines = read_lines(path)
    paragraphs = []
    tables = []
    caption = ""
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.startswith(".. list-table::"):
            index += 1
            records = []
            while index < len(lines) and (not lines[index].strip() or lines[index].startswith("   ")):
                text = lines[index]
                if text.startswith("   * - "):
                    records.append([text[7:].strip()])
                elif text.startswith("     - "):
                    if not records:
                        raise DatasheetError(f"{path}:{index + 1}: a cell before the first record")
                    records[-1].append(text[7:].strip())
                elif text.strip() and not text.strip().startswith(":"):
                    raise DatasheetError(f"{path}:{index + 1}: unparsed table line")
                index += 1
            if not records or any(len(record) != len(records[0]) for record in records):
                raise DatasheetError(f"{path}: a list-table with uneven or no records")
            tables.append((caption, records))
            continue
        if line.strip() and not set(line.strip()) <= set("=-"):
            caption = line.strip()
            paragraphs.append(caption)
        index += 1
    if len(paragraphs) < 2 or not tables:
        raise DatasheetError(f"{path} holds no report")
    return paragraphs[1], tables


def made_by(paragraph, path):
    match = re.search(r"Made by ``(.+?)`` on commit (\w+)", paragraph)
    if not match:
        raise DatasheetError(f"{path} does not say which run made it")
    minutes = re.search(r"in (\d+) minutes", paragraph)
    return match.group(1), match.group(2), minutes.group(1) if minutes else None


# FIGURES


def number_text(value, unit):
    return f"{value:.4g} {unit}".strip()



def row_label(row):
    conditions = []
    for name, setting in row.get("at", {}).items():
        unit = {"vdd": " V", "temp": " C"}.get(name, "")
        settings = setting if isinstance(setting, list) else [setting]
        conditions.append(", ".join(f"{value:g}{unit}" for value in settings))
    return row["name"] + (f" ({'; '.join(conditions)})" if conditions else "")


def pending_keys(pending, config_name):
    return {key.split(":", 2)[2]: reason for key, reason in pending
            if key.count(":") == 2 and key.split(":")[:2] == [config_name, "spec"]}


def summarise(row, entries, pending_rows):
    """Typical, worst (with its place) and status of one row."""
    unit = row.get("unit", "")
    measured = [(value, where, netlist) for value, where, netlist in entries if value is not None]
    typical = [entry for entry in measured if split_where(entry[1])[0] == "tt"]
    summary = {"typical": "no value", "worst": "no value"}
    if typical:
        value, where, _ = min(typical, key=lambda entry: margin(row, entry[0]))
        qualifier = split_where(where)[1]
        summary["typical"] = number_text(value, unit) + (f" ({qualifier})" if "sample" in qualifier else "")
    if measured:
        value, where, _ = min(measured, key=lambda entry: margin(row, entry[0]))
        corners = {split_where(entry[1])[0] for entry in measured}
        summary["worst"] = "tt only" if corners == {"tt"} else f"{number_text(value, unit)} ({where})"
        summary["missed"] = margin(row, value) < 0
    empty = [where for value, where, _ in entries if value is None]
    if not measured:
        status = "no value"
    else:
        parts = ["missed"] * summary["missed"] + [f"no value at {', '.join(empty)}"] * bool(empty)
        status = ", ".join(parts) or "met"
    if status != "met" and row["name"] in pending_rows:
        status = "pending" if not measured else status + ", pending"
    if row.get("stretch"):
        status += " (stretch, gates nothing)"
    summary["status"] = status
    return summary


def source_text(row, entries, benches):
    if row["name"] in ROW_SOURCES:
        return ROW_SOURCES[row["name"]]
    bench = benches.get(row["figure"].rpartition(".")[0])
    if bench is None:
        return "no bench yet"
    deck = bench.get("deck")
    if deck:
        try:
            with open(deck) as handle:
                text = handle.read()
        except OSError as error:
            raise DatasheetError(f"cannot read deck {deck}: {error}") from None
        if WHOLE_CIRCUIT.search(text) or ".include benches/harness.sp" in text:
            return "transistors, extracted blocks"
    netlists = {netlist for _, _, netlist in entries}
    return "transistors, schematic" if netlists <= {"schematic"} else "transistors"


def fault_entries(configs):
    """(name, configuration, slip, caught by) for every [[fault]] of the configurations."""
    found = []
    for path in configs:
        config = load_config(path)
        rows = {row["name"]: row for row in config["spec"]}
        for fault in config["fault"]:
            patch = fault.get("patch", "")
            name = fault.get("name") or os.path.splitext(os.path.basename(patch))[0]
            try:
                with open(patch) as handle:
                    header = handle.read().split("\n---", 1)[0]
            except OSError as error:
                raise DatasheetError(f"cannot read the patch of fault {name}: {error}") from None
            slip = " ".join(header.split())
            slip = re.sub(r"^Deliberate test bug:\s*", "", slip)
            slip = slip[:1].upper() + slip[1:]
            if not slip:
                raise DatasheetError(f"the patch of fault {name} does not describe its slip")
            checks = fault.get("fails", "")
            checks = checks if isinstance(checks, list) else [checks]
            caught = []
            for check in checks:
                if check.startswith("spec:"):
                    row = rows.get(check[5:])
                    if row is None:
                        raise DatasheetError(f"fault {name} names a row {check[5:]!r} that {path} lacks")
                    caught.append(f"row {row['name']} ({limit_text(row)})")
                else:
                    caught.append(check.upper() if check in ("lvs", "drc") else check)
            found.append((name, os.path.splitext(os.path.basename(path))[0], slip, ", ".join(caught)))
    return found


def corner_text(corner):
    text = f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C"
    if corner.get("res"):
        text += f", passives {corner['res']}"
    return f"{corner['name']} ({text})"


# DOCUMENT

def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(item).replace("|", "\\|") for item in line) + " |" for line in lines]
    return out


def corners_section(path):
    paragraph, tables = rst_tables(path)
    command, commit, minutes = made_by(paragraph, path)
    summary = tables[0][1]
    if summary[0][:3] != ["Row", "Limit", "Worst (corner)"]:
        raise DatasheetError(f"{path}: the first table is not the summary")
    grid = tables[1][1] if len(tables) > 1 else None
    if not grid or grid[0][0] != "Corner":
        raise DatasheetError(f"{path}: no table of every corner")
    names = grid[0][1:]
    corners = [line[0] for line in grid[1:]]
    lines = []
    for row_name, limit, worst, _ in summary[1:]:
        if row_name not in names:
            raise DatasheetError(f"{path}: row {row_name} is not in the table of every corner")
        column = names.index(row_name) + 1
        cells = [line[column] for line in grid[1:]]
        missed = [corner for corner, cell in zip(corners, cells) if "missed" in cell]
        empty = [corner for corner, cell in zip(corners, cells) if "no value" in cell]
        if len(empty) == len(corners):
            where = "no value at any corner: no run of its bench gave one in that sweep"
        else:
            parts = []
            if missed:
                parts.append("missed at " + ", ".join(missed))
            if empty:
                parts.append("no value at " + ", ".join(empty))
            where = "; ".join(parts) or f"met at all {len(corners)} corners"
        lines.append([row_name, limit, worst, where])
    text = [f"The corner sweep ran `{command}` on commit {commit}"
            + (f" in {minutes} minutes" if minutes else "")
            + f", over the {len(corners)} corners that its record names with every figure at each.", ""]
    return text + table(["Row", "Limit", "Worst (corner)", "Result"], lines)


def mismatch_section(path):
    paragraph, tables = rst_tables(path)
    command, commit, minutes = made_by(paragraph, path)
    lines = []
    for caption, records in tables:
        bench = re.match(r"``(\w+)``, (\d+) samples", caption)
        if not bench or records[0][0] != "Seed":
            raise DatasheetError(f"{path}: a table without its bench and samples")
        rows = {record[0]: record[1:] for record in records[1:]}
        for label in ("Mean", "Sigma", "Worst"):
            if label not in rows:
                raise DatasheetError(f"{path}: bench {bench.group(1)} has no {label} line")
        seeds = [record for record in records[1:] if record[0].isdigit()]
        for column, figure in enumerate(records[0][1:]):
            valued = sum(record[column + 1] != "no value" for record in seeds)
            count = f"{valued} of {bench.group(2)}" if valued != int(bench.group(2)) else bench.group(2)
            lines.append([bench.group(1), figure, count, rows["Mean"][column], rows["Sigma"][column],
                          rows["Worst"][column]])
    text = [f"The mismatch run `{command}` on commit {commit}"
            + (f" ({minutes} minutes)" if minutes else "")
            + " draws fixed seeds at tt (seed = sample number). Samples that gave no value are left "
            "out of the mean, sigma and worst, and counted below.", ""]
    return text + table(["Bench", "Figure", "Samples", "Mean", "Sigma", "Worst"], lines)


def write_datasheet(args):
    config = load_config(args.config)
    config_name = os.path.splitext(os.path.basename(args.config))[0]
    rows = config["spec"]
    benches = {bench["name"]: bench for bench in config["bench"]}
    values = read_values(args.values, rows)
    run = read_run_note(args.run)
    notes, sweep = read_sweep(args.sweep)
    pending = read_pending(args.pending)
    pending_rows = pending_keys(pending, config_name)
    faults = fault_entries(args.fault_configs)
    for name in PLOTS.values():
        if not os.path.isfile(os.path.join(args.plots, name)):
            raise DatasheetError(f"plot {os.path.join(args.plots, name)} is missing")
    corners = corners_section(args.corners)
    mismatch = mismatch_section(args.mismatch)
    by_name = {row["name"]: row for row in rows}
    home = os.path.dirname(os.path.abspath(args.out))
    image = {key: os.path.relpath(os.path.abspath(os.path.join(args.plots, name)), home)
             for key, name in PLOTS.items()}

    out = ["<!-- Generated by make datasheet (python/datasheet.py). Edit its inputs, not this file. -->",
           "# kea-hold", ""]
    out += ["kea-hold is a differential bootstrapped track-and-hold for SKY130 (1.8 V devices) in front "
            "of a 10-bit SAR converter at 10 MS/s. Its main figure is an SFDR of at least 66 dB with "
            "a 1.2 Vpp differential input at 4.921875 MHz.", "",
            "Each input switch is a bootstrapped nfet_01v8 in an isolated p-well over a deep n-well. "
            "While it tracks, the p-well follows the input, so the body effect drops out of the "
            "switch's third harmonic. Bottom-plate switches opened by an early phase set the sampling "
            "instant, and a two-stage amplifier holds the sample in flip-around, with switched-capacitor "
            "common-mode feedback to VCM. A small controller (kea_hold_ctrl) makes the track "
            "request from TEST_TRACK and raises READY once the circuit has started.", ""]

    out += ["## Pins", ""]
    out += table(["Pin", "Direction", "Domain", "Function"], PINS)
    out += ["", "## Operating conditions", ""]
    out += table(["Condition", "Value"], CONDITIONS)

    out += ["", "## Characteristics", ""]
    corner_list = "; ".join(corner_text(corner) for corner in config["corner"])
    verdict = f", which ended {run['verdict']}" if "verdict" in run else ""
    minutes = f" in {run['minutes']:.0f} minutes" if "minutes" in run else ""
    note = f" {run['note'][:1].upper()}{run['note'][1:]}." if "note" in run else ""
    out += [f"Every figure below comes from one run of `{run['command']}` on commit {run['commit']}"
            f"{minutes}{verdict}.{note} Typical is tt. The worst is taken over the sign-off corners: "
            f"{corner_list}. A row limited to fewer corners says so.", "",
            "In the source column, \"extracted blocks\" means the whole circuit with the drawn core, "
            "flip switches, amplifier and CMFB simulated from their capacitance extraction, the "
            "routes between them from estimated wire loads, and the clock generator and the bias "
            "from their schematic netlists.", ""]
    lines = []
    missed = []
    for row in rows:
        summary = summarise(row, values[row["name"]], pending_rows)
        if row["name"] in NO_CORNER and summary["worst"] == "tt only":
            summary["worst"] = NO_CORNER[row["name"]]
        lines.append([row_label(row), limit_text(row), summary["typical"], summary["worst"],
                      source_text(row, values[row["name"]], benches), summary["status"]])
        if summary["status"].startswith(("missed", "no value")) and not row.get("stretch") \
                and row["name"] not in pending_rows:
            missed.append(row["name"])
    out += table(["Row", "Limit", "Typical", "Worst (corner)", "Source", "Status"], lines)
    out += ["", kick_text(*read_kick(args.kick))]
    out += ["", "Definitions:", ""]
    out += [f"- `{row['name']}`: {row.get('about', 'no definition given')}."
            + (f" Judged at {', '.join(row['corners'])} alone ({row['reason']})." if row.get("corners") else "")
            + (f" {DEFINITION_NOTES[row['name']]}" if row["name"] in DEFINITION_NOTES else "")
            for row in rows]

    out += ["", "## Power and area", ""]
    power = by_name.get("power")
    if power is None:
        raise DatasheetError(f"{args.config} has no power row")
    power_entries = [entry for entry in values["power"] if entry[0] is not None]
    if power_entries:
        value, where, _ = power_entries[0]
        out.append(f"Power at {where} is {number_text(value, power.get('unit', ''))} against the "
                   f"specification's {limit_text(power)}, with the 10 uA bias current included.")
    else:
        out.append(f"The recorded run gives no power figure (the specification's limit is {limit_text(power)}).")
    out.append("")
    areas = [[f"`{cell}`", what, f"{run[key]:.0f}" if key in run else "not in the recorded run"]
             for key, _, cell, what in DRAWN]
    out.append("Areas of the drawn blocks, as signoff measures them in the recorded run. The clock "
               "generator and the bias are not drawn yet, and the routes between blocks are not drawn.")
    out.append("")
    out += table(["Block", "Content", "Area (um2)"], areas)

    out += ["", "## Planted faults", "",
            "Each fault is a patch that signoff applies to a copy of the project. The check that catches "
            "it must fail on the copy.", ""]
    caught = {name.strip() for name in run.get("caught", "").split(",") if name.strip()}
    fault_lines = []
    for name, owner, slip, check in faults:
        result = "caught" if name in caught else "not recorded"
        fault_lines.append([f"`{name}`", owner, slip, check, result])
    out += table(["Fault", "Configuration", "Slip", "Caught by", "In the recorded run"], fault_lines)

    out += ["", "## Not met", ""]
    if missed:
        out += [f"The recorded run misses or gives no value for {', '.join(missed)}, which the pending "
                "list does not name.", ""]
    out += ["Every row not met yet and every part not built stands in the pending list with its reason:", ""]
    out += table(["Item", "Reason"], [[f"`{key}`", reason] for key, reason in pending])

    out += ["", "## Corner sweep", ""]
    out += corners
    out += ["", "## Mismatch", ""]
    out += mismatch

    out += ["", "## SFDR against frequency", "",
            "The real-number model runs the SFDR sweep in Icarus and Verilator. Transistor points are "
            "whole-circuit tran runs at tt with the extracted core. The sweep file's header: "
            + "; ".join(notes) + ".", "",
            f"![SFDR against input frequency]({image['sfdr']})", ""]
    sweep_lines = [[f"{fin / 1e6:.6g}", f"{icarus:.1f}", f"{verilator:.1f}",
                    "not run" if transistor is None else f"{transistor:.1f}"]
                   for fin, icarus, verilator, transistor in sweep]
    out += table(["Input (MHz)", "Model, Icarus (dB)", "Model, Verilator (dB)", "Transistors (dB)"],
                 sweep_lines)

    plot_run = f"`{args.plot_command}` on commit {args.plot_commit}"
    out += ["", "## Waveforms", "",
            f"The spectrum, the step and the loop gain come from {plot_run}, transistors with the "
            "extracted blocks at tt.", "",
            f"![Held output spectrum at tt]({image['spectrum']})", "",
            f"![Settling of a 0.6 V differential step at tt]({image['step']})", "",
            f"![Hold-loop gain at tt]({image['loop']})", "",
            "The drawn blocks, from `make core`, `make flipsw`, `make ota` and `make cmfb`:", ""]
    for _, picture, cell, what in DRAWN:
        out += [f"![{cell}, {what}]({image[picture]})", ""]

    sources = [args.values, args.run, args.sweep, args.kick, args.pending, args.corners, args.mismatch,
               args.config] + list(args.fault_configs)
    out += ["---", "",
            "Generated by `make datasheet` (`python/datasheet.py`) from "
            + ", ".join(f"`{source}`" for source in dict.fromkeys(sources))
            + ", with the plots of `python/datasheet_plots.py`.", ""]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="writes the datasheet from the recorded runs")
    parser.add_argument("--config", default="signoff/kea_hold.toml")
    parser.add_argument("--values", default="doc/runs/kea_hold_values.csv")
    parser.add_argument("--run", default="doc/runs/kea_hold_run.txt", help="note naming the run")
    parser.add_argument("--sweep", default="doc/runs/sfdr_sweep.csv")
    parser.add_argument("--kick", default="doc/runs/kea_hold_kick.csv",
                        help="tran's input kick at each corner of the recorded run")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--corners", default="doc/corners.rst")
    parser.add_argument("--mismatch", default="doc/mismatch.rst")
    parser.add_argument("--fault-configs", nargs="+")
    parser.add_argument("--plots", default="doc", help="folder of the PNG plots")
    parser.add_argument("--plot-command", required=True, help="the signoff sim that made the plots")
    parser.add_argument("--plot-commit", required=True)
    parser.add_argument("--out", default="doc/datasheet.md")
    args = parser.parse_args(argv)
    if not args.fault_configs:
        args.fault_configs = sorted(path for path in glob.glob("signoff/*.toml")
                                    if not path.endswith(".limits.toml"))

    try:
        text = write_datasheet(args)
    except DatasheetError as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        return 1
    temporary = args.out + ".new"
    with open(temporary, "w") as handle:
        handle.write(text)
    os.replace(temporary, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
