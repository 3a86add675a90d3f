import argparse
import csv
import math
import os
import re
import sys

import spec_rows

SAMPLE_FOLDER = re.compile(r"^(\w+?)_sample_(\d+)$")


ReportError = spec_rows.RowError
parse_number = spec_rows.parse_number
margin = spec_rows.margin
limit_text = spec_rows.limit_text


def load_config(path):
    """The [[spec]] rows of a configuration and of every file it includes, in order, and the
    names of the cells that it simulates from a layout."""
    merged = spec_rows.load_config(path)
    return merged["spec"], [cell["name"] for cell in merged["cell"] if cell.get("layout")]


def read_values(path):
    """values.csv of a signoff run as {(row, corner): value}.

    A corner's own settings (" vdd=1.98", ", sigma of 30 samples") are dropped from its name, and
    the lines of single mismatch samples are left out.
    """
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from None
    if not records or not {"row", "where", "value"} <= set(records[0]):
        raise ReportError(f"{path} has no row, where and value columns")
    values = {}
    for record in records:
        if re.search(r"\bsample \d+", record["where"]):
            continue
        corner = re.split(r"[ ,]", record["where"].strip(), maxsplit=1)[0]
        key = (record["row"], corner)
        if key in values:
            raise ReportError(f"{path}: {record['row']} appears twice at {corner}")
        values[key] = parse_number(record["value"], path)
    return values


def cell(row, value, worst, judged=True):
    if not judged:
        return "not judged here"
    if value is None:
        return "no value (the run gave none)"
    text = f"{value:.4g}"
    if margin(row, value) < 0:
        text += " (missed)"
    if worst:
        text = f"**{text}**"
    return text


def row_bench(row):
    return row["figure"].split(".", 1)[0]


def judged_corners(row, corners):
    """The corners of the sweep at which a row holds: all, or those that the row names."""
    return [corner for corner in corners if corner in row.get("corners", corners)]


def list_table(header, lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header] + lines:
        out.append(f"   * - {line[0]}")
        out.extend(f"     - {item}" for item in line[1:])
    return out


def corners_report(rows, values, corners, heading, benches=None):
    """Each row against each corner that it holds at, with its worst corner marked and every miss
    and empty value named. Rows of benches that the sweep did not run are listed apart."""
    rows = [row for row in rows if not row.get("samples")]
    skipped = [row["name"] for row in rows if benches is not None and row_bench(row) not in benches]
    rows = [row for row in rows if row["name"] not in skipped]
    summary = []
    worst_of = {}
    for row in rows:
        own = judged_corners(row, corners)
        found = [(margin(row, values[(row["name"], corner)]), corner)
                 for corner in own if (row["name"], corner) in values]
        absent = [corner for corner in own if (row["name"], corner) not in values]
        missed = [corner for corner in own
                  if (row["name"], corner) in values and margin(row, values[(row["name"], corner)]) < 0]
        if found:
            worst_margin, worst_corner = min(found)
            worst_of[row["name"]] = worst_corner
            worst_text = f"{values[(row['name'], worst_corner)]:.4g} ({worst_corner})"
        elif own:
            worst_text = "no value (no run gave one)"
        else:
            worst_text = "not judged (the row holds at " + ", ".join(row["corners"]) + " only)"
        parts = []
        if missed:
            parts.append("missed at " + ", ".join(missed))
        if absent:
            parts.append("no value at " + ", ".join(absent))
        status = "stretch, gates nothing" if row.get("stretch") else ("; ".join(parts) or "met")
        summary.append([row["name"], limit_text(row), worst_text, status])
    lines = [heading, "=" * len(heading), ""]
    lines += list_table(["Row", "Limit", "Worst (corner)", "Status"], summary)
    if skipped:
        lines += ["", "Rows of benches that this sweep did not run: " + ", ".join(skipped) + "."]
    lines += ["", "Every figure at every corner, the worst of each row in bold:", ""]
    grid = []
    for corner in corners:
        grid.append([corner] + [cell(row, values.get((row["name"], corner)),
                                     worst_of.get(row["name"]) == corner,
                                     corner in judged_corners(row, corners)) for row in rows])
    lines += list_table(["Corner"] + [row["name"] for row in rows], grid)
    return lines


def read_figures(folder):
    """The `name = value` lines of a run's logs."""
    figures = {}
    logs = [name for name in ("run.log", "post.log") if os.path.exists(os.path.join(folder, name))]
    if "run.log" not in logs:
        raise ReportError(f"{folder} has no run.log")
    for name in logs:
        with open(os.path.join(folder, name)) as handle:
            for line in handle:
                match = spec_rows.FIGURE_LINE.match(line)
                if match:
                    figures[match.group(1)] = match.group(2)
    return figures


def figures_report(out, corners, names):
    """Bench figures that no row judges, one column each, at every corner of the sweep."""
    grid = []
    for corner in corners:
        line = [corner]
        for name in names:
            bench, _, figure = name.partition(".")
            if not bench or not figure:
                raise ReportError(f"{name} is not BENCH.FIGURE")
            found = read_figures(os.path.join(out, "spec", bench, corner))
            if figure not in found:
                raise ReportError(f"{bench} at {corner} printed no {figure}")
            line.append(f"{spec_rows.parse_number(found[figure], f'{bench}.{figure} at {corner}'):.4g}")
        grid.append(line)
    lines = ["", "Figures that no row judges, at every corner:", ""]
    return lines + list_table(["Corner"] + [f"``{name}``" for name in names], grid)


def mismatch_report(rows, out, heading):
    """Each sample's figures for every row that has samples, with mean, sigma and worst."""
    lines = [heading, "=" * len(heading), ""]
    benches = {}
    for row in rows:
        if row.get("samples"):
            bench, figure = row["figure"].split(".", 1)
            benches.setdefault(bench, []).append((row, figure))
    if not benches:
        raise ReportError("no row has samples")
    for bench, entries in benches.items():
        folder = os.path.join(out, "spec", bench)
        samples = []
        for name in sorted(os.listdir(folder)) if os.path.isdir(folder) else []:
            match = SAMPLE_FOLDER.match(name)
            if match:
                samples.append((int(match.group(2)), os.path.join(folder, name)))
        wanted = max(row["samples"] for row, _ in entries)
        if len(samples) < wanted:
            raise ReportError(f"{folder}: {len(samples)} samples, the rows ask for {wanted}")
        samples.sort()
        figures = sorted({figure for _, figure in entries})
        table = []
        columns = {figure: [] for figure in figures}
        failed = []
        for seed, path in samples:
            found = read_figures(path)
            line = [str(seed)]
            for figure in figures:
                if figure not in found:
                    line.append("no value")
                    failed.append(seed)
                    continue
                value = parse_number(found[figure], path)
                columns[figure].append(value)
                line.append(f"{value:.4g}")
            table.append(line)
        if any(len(columns[figure]) < 2 for figure in figures):
            raise ReportError(f"{folder}: fewer than two samples print every figure")
        bound = {figure: row for row, figure in entries}
        mean = ["Mean"]
        sigma = ["Sigma"]
        worst = ["Worst"]
        for figure in figures:
            data = columns[figure]
            average = sum(data) / len(data)
            spread = math.sqrt(sum((value - average) ** 2 for value in data) / (len(data) - 1))
            row = bound[figure]
            if row.get("statistic") == "sigma":
                worst_value = max(data, key=lambda value: abs(value - average))
            else:
                worst_value = min(data, key=lambda value: margin(row, value))
            mean.append(f"{average:.4g}")
            sigma.append(f"{spread:.4g}")
            worst.append(f"{worst_value:.4g}")
        heading = f"``{bench}``, {len(samples)} samples (seed = sample number)"
        if failed:
            seeds = ", ".join(str(seed) for seed in sorted(set(failed)))
            heading += (f". The runs of seeds {seeds} gave no value, so the mean, sigma and worst "
                        f"are over the other {len(samples) - len(set(failed))}")
        lines += [heading, ""]
        lines += list_table(["Seed"] + figures, table + [mean, sigma, worst])
        lines.append("")
    return lines


def netlist_text(drawn):
    if not drawn:
        return "Every block is simulated from its schematic netlist."
    names = ", ".join(f"``{name}``" for name in drawn)
    return (f"The drawn cells ({names}) are simulated from their extracted layout, every other "
            "block from its schematic netlist.")


def main(argv=None):
    parser = argparse.ArgumentParser(description="reStructuredText report of a signoff sweep")
    parser.add_argument("kind", choices=("corners", "mismatch"))
    parser.add_argument("--out", required=True, help="the sweep's signoff output folder")
    parser.add_argument("--config", required=True)
    parser.add_argument("--corners", help="corner names, with commas between them")
    parser.add_argument("--benches", help="the benches that the sweep ran, with spaces between them")
    parser.add_argument("--command", required=True, help="the command that made the sweep")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--seconds", type=float, required=True, help="wall time of the sweep")
    parser.add_argument("--note", default="", help="a sentence on how the sweep differs from CI")
    parser.add_argument("--figure", action="append", default=[],
                        help="BENCH.FIGURE printed at every corner beside the rows (corners only)")
    args = parser.parse_args(argv)

    try:
        rows, drawn = load_config(args.config)
        if args.kind == "corners":
            if not args.corners:
                raise ReportError("--corners is needed for a corner report")
            values = read_values(os.path.join(args.out, "spec", "values.csv"))
            benches = args.benches.split() if args.benches else None
            body = corners_report(rows, values, args.corners.split(","), "Corner sweep", benches)
            if args.figure:
                body += figures_report(args.out, args.corners.split(","), args.figure)
        else:
            body = mismatch_report(rows, args.out, "Mismatch sweep")
    except (ReportError, OSError, KeyError, ValueError) as error:
        print(f"sweep report failed: {error}", file=sys.stderr)
        return 1

    minutes = args.seconds / 60
    intro = [f"Made by ``{args.command}`` on commit {args.commit}, in {minutes:.0f} minutes of wall "
             f"time, with ``python/sweep_report.py`` from the signoff output in ``{args.out}``. "
             f"{netlist_text(drawn)}" + (f" {args.note}" if args.note else ""), ""]
    print("\n".join(body[:3] + intro + body[3:]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
