import os
import pathlib
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
import datasheet  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
FAKE_SWEEP = ROOT / "tests" / "cases" / "datasheet_sfdr_sweep.csv"

LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = 0
res = "high"
cap = "high"

[[spec]]
name = "sfdr"
figure = "tran.sfdr_db"
min = 66
unit = "dB"
about = "SFDR of the held output"

[[spec]]
name = "noise"
figure = "noise.vn_uv"
max = 200
unit = "uV"
about = "output noise"

[[spec]]
name = "power"
figure = "tran.power_mw"
max = 3.6
unit = "mW"
corners = ["tt"]
reason = "the specification states power at the typical corner"

[[spec]]
name = "overstress"
figure = "tran.over_ns"
max = 1
unit = "ns"
at = { vdd = 1.98 }

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "the bench runs in Icarus, where no corner applies"
"""

CORNERS_RST = """Corner sweep
============

Made by ``make corners`` on commit abc1234, in 90 minutes of wall time.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst (corner)
     - Status
   * - sfdr
     - at least 66 dB
     - 80 (ss_cold)
     - met
   * - noise
     - at most 200 uV
     - 212.8 (ff_1v62_105c)
     - missed at ff_1v62_105c

Every figure at every corner, the worst of each row in bold:

.. list-table::
   :header-rows: 1

   * - Corner
     - sfdr
     - noise
   * - ss_cold
     - **80**
     - 150
   * - ff_1v62_105c
     - 90
     - **212.8 (missed)**
"""

MISMATCH_RST = """Mismatch sweep
==============

Made by ``make mc`` on commit abc1234, in 20 minutes of wall time.

``offset``, 3 samples (seed = sample number)

.. list-table::
   :header-rows: 1

   * - Seed
     - offset_mv
   * - 1
     - 1.5
   * - 2
     - no value
   * - 3
     - -0.5
   * - Mean
     - 0.5
   * - Sigma
     - 1.414
   * - Worst
     - 1.5
"""

VALUES = ["sfdr,tt,112.1,dB,schematic", "sfdr,ss_cold,96.44,dB,schematic",
          "noise,tt,155,uV,schematic", "noise,ss_cold,196.1,uV,schematic",
          "power,tt,3.098,mW,schematic", "overstress,tt vdd=1.98,0.14,ns,schematic",
          "overstress,ss_cold vdd=1.98,0.18,ns,schematic"]


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")


def project(tmp_path, values=VALUES):
    """A small project: configuration, recorded runs, reports, a fault and placeholder plots."""
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "tran.sp").write_text("title\nxdut vdd vss inp inn outp outn vcm ibias clk trk kea_hold\n")
    (tmp_path / "fault.patch").write_text("Deliberate test bug: the p-well is tied to VSS.\n\n--- a/x\n+++ b/x\n")
    config = tmp_path / "top.toml"
    config.write_text(f'include = "{tmp_path / "limits.toml"}"\n\n'
                      f'[[bench]]\nname = "tran"\ndeck = "{tmp_path / "tran.sp"}"\n\n'
                      f'[[fault]]\nname = "pwell_to_vss"\npatch = "{tmp_path / "fault.patch"}"\n'
                      'fails = "spec:overstress"\n')
    write_values(tmp_path / "values.csv", values)
    (tmp_path / "run.txt").write_text("# the recorded run\ncommand = signoff run top.toml\n"
                                      "commit = 221ac76\nverdict = SIGNOFF OPEN\ncore.area_um2 = 6780\n"
                                      "caught = pwell_to_vss\n")
    (tmp_path / "pending").write_text("top:spec:logic_bench   the controller is not built yet\n"
                                      "datasheet               make datasheet is not written yet\n")
    (tmp_path / "corners.rst").write_text(CORNERS_RST)
    (tmp_path / "mismatch.rst").write_text(MISMATCH_RST)
    plots = tmp_path / "plots"
    plots.mkdir()
    for name in datasheet.PLOTS.values():
        (plots / name).write_bytes(b"")
    return ["--config", str(config), "--values", str(tmp_path / "values.csv"),
            "--run", str(tmp_path / "run.txt"), "--sweep", str(FAKE_SWEEP),
            "--pending", str(tmp_path / "pending"), "--corners", str(tmp_path / "corners.rst"),
            "--mismatch", str(tmp_path / "mismatch.rst"), "--fault-configs", str(config),
            "--plots", str(plots), "--plot-command", "signoff sim top.toml tran --corner tt",
            "--plot-commit", "221ac76", "--out", str(tmp_path / "datasheet.md")]


def table_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} "))


# WORST CORNER

@pytest.mark.parametrize("order", [1, -1])
def test_worst_and_corner_in_either_order(tmp_path, order):
    (tmp_path / "limits.toml").write_text(LIMITS)
    rows = datasheet.load_config(str(tmp_path / "limits.toml"))["spec"]
    write_values(tmp_path / "values.csv", VALUES[:4][::order])
    values = datasheet.read_values(str(tmp_path / "values.csv"), rows)
    by_name = {row["name"]: row for row in rows}

    sfdr = datasheet.summarise(by_name["sfdr"], values["sfdr"], {})
    assert sfdr["typical"] == "112.1 dB"
    assert sfdr["worst"] == "96.44 dB (ss_cold)"
    assert sfdr["status"] == "met"

    noise = datasheet.summarise(by_name["noise"], values["noise"], {})
    assert noise["typical"] == "155 uV"
    assert noise["worst"] == "196.1 uV (ss_cold)"


@pytest.mark.parametrize("order", [1, -1])
def test_missed_row_is_named(tmp_path, order):
    (tmp_path / "limits.toml").write_text(LIMITS)
    rows = datasheet.load_config(str(tmp_path / "limits.toml"))["spec"]
    write_values(tmp_path / "values.csv", ["noise,tt,155,uV,schematic",
                                           "noise,ss_cold,212.8,uV,schematic"][::order])
    noise = next(row for row in rows if row["name"] == "noise")
    values = datasheet.read_values(str(tmp_path / "values.csv"), rows)
    summary = datasheet.summarise(noise, values["noise"], {})
    assert summary["worst"] == "212.8 uV (ss_cold)"
    assert summary["status"] == "missed"


# WHOLE DOCUMENT

def test_datasheet_holds_every_row(tmp_path):
    assert datasheet.main(project(tmp_path)) == 0
    text = (tmp_path / "datasheet.md").read_text()
    assert text.startswith("<!-- Generated by make datasheet")
    assert "| sfdr | at least 66 dB | 112.1 dB | 96.44 dB (ss_cold) | transistors, extracted core | met |" in text
    assert "| power | at most 3.6 mW | 3.098 mW | tt only |" in text
    assert "| overstress (1.98 V) | at most 1 ns | 0.14 ns | 0.18 ns (ss_cold vdd=1.98) |" in text
    assert table_line(text, "logic_bench").endswith("| Icarus and Verilator | pending |")
    assert "`signoff run top.toml` on commit 221ac76" in text
    assert "6780 um2" in text
    assert "| `pwell_to_vss` | top | The p-well is tied to VSS. | row overstress (at most 1 ns) | caught |" in text
    assert "| noise | at most 200 uV | 212.8 (ff_1v62_105c) | missed at ff_1v62_105c |" in text
    assert "| offset | offset_mv | 2 of 3 | 0.5 | 1.414 | 1.5 |" in text
    assert "| 4.92188 | 78.0 | 78.1 | 95.5 |" in text
    assert "| 2.03125 | 88.0 | 88.2 | not run |" in text


def test_row_without_value_is_shown(tmp_path):
    assert datasheet.main(project(tmp_path, VALUES[:2] + VALUES[4:] + ["noise,tt,,uV,schematic"])) == 0
    text = (tmp_path / "datasheet.md").read_text()
    assert "| noise | at most 200 uV | no value | no value |" in text
    assert "misses or gives no value for noise" in text


def test_row_missing_from_values_is_shown(tmp_path):
    assert datasheet.main(project(tmp_path, VALUES[2:])) == 0
    text = (tmp_path / "datasheet.md").read_text()
    assert "| sfdr | at least 66 dB | no value | no value |" in text


# FAILURES

def test_missing_values_fail(tmp_path):
    args = project(tmp_path)
    os.remove(tmp_path / "values.csv")
    assert datasheet.main(args) == 1
    assert not (tmp_path / "datasheet.md").exists()


@pytest.mark.parametrize("line", ["sfdr,ss_cold,9x6,dB,schematic", "sfdr,ss_cold,96.44,dB",
                                  "sfdr,ss_cold,nan,dB,schematic", "sfdr,ss_cold,96.44,mV,schematic",
                                  "sdfr,ss_cold,96.44,dB,schematic", "sfdr,,96.44,dB,schematic"])
def test_garbled_value_line_fails(tmp_path, line):
    assert datasheet.main(project(tmp_path, VALUES[2:] + [line])) == 1


def test_garbled_header_fails(tmp_path):
    args = project(tmp_path)
    (tmp_path / "values.csv").write_text("row,value\nsfdr,96\n")
    assert datasheet.main(args) == 1


def test_missing_sweep_fails(tmp_path):
    args = project(tmp_path)
    args[args.index("--sweep") + 1] = str(tmp_path / "absent.csv")
    assert datasheet.main(args) == 1


def test_missing_plot_fails(tmp_path):
    args = project(tmp_path)
    os.remove(tmp_path / "plots" / datasheet.PLOTS["loop"])
    assert datasheet.main(args) == 1


def test_run_note_needs_its_commit(tmp_path):
    args = project(tmp_path)
    (tmp_path / "run.txt").write_text("command = signoff run top.toml\n")
    assert datasheet.main(args) == 1


def test_garbled_report_fails(tmp_path):
    args = project(tmp_path)
    (tmp_path / "corners.rst").write_text(CORNERS_RST.replace("     - 150\n", "     150\n"))
    assert datasheet.main(args) == 1


# SWEEP

def test_sweep_reads_every_point():
    notes, points = datasheet.read_sweep(str(FAKE_SWEEP))
    assert notes and "typed in by hand" in notes[0]
    assert len(points) == 6
    assert points[0] == (78125, 96.0, 96.1, None)
    assert points[-1] == (4921875, 78.0, 78.1, 95.5)


@pytest.mark.parametrize("line", ["4921875,78.0,78.1", "4921875,78.0,,95.5", "4921875,78.0,7.81e,95.5",
                                  "1000,78.0,78.1,95.5"])
def test_garbled_sweep_line_fails(tmp_path, line):
    path = tmp_path / "sweep.csv"
    path.write_text(FAKE_SWEEP.read_text() + line + "\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_sweep(str(path))


def test_sweep_without_note_fails(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text("fin_hz,model_icarus_db,model_verilator_db,transistor_db\n1e6,90,90,\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_sweep(str(path))


def test_run_note_follows_the_run(tmp_path):
    arguments = project(tmp_path)
    run = tmp_path / "run.txt"
    run.write_text(run.read_text() + "note = on a clean clone, 8 cores\n")
    assert datasheet.main(arguments) == 0
    text = (tmp_path / "datasheet.md").read_text()
    assert "`signoff run top.toml` on commit 221ac76, which ended SIGNOFF OPEN. On a clean clone, 8 cores." in text


def test_row_without_corners_says_what_its_figure_covers(tmp_path):
    assert datasheet.main(project(tmp_path, VALUES + ["logic_bench,tt,0.0,,configured"])) == 0
    line = table_line((tmp_path / "datasheet.md").read_text(), "logic_bench")
    assert line.startswith("| logic_bench | at most 0 | 0 | no corner (event-driven) |")
    # a corner row measured at tt alone still reads "tt only"
    assert "| power | at most 3.6 mW | 3.098 mW | tt only |" in (tmp_path / "datasheet.md").read_text()
