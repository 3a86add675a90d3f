import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import sweep_report  # noqa: E402

LIMITS = """
[[spec]]
name = "sfdr"
figure = "tran.sfdr_db"
min = 66
unit = "dB"

[[spec]]
name = "noise"
figure = "noise.vn_uv"
max = 200
unit = "uV"

[[spec]]
name = "function"
figure = "tran.gain"
min = 0.98
max = 1.01

[[spec]]
name = "offset_sigma"
figure = "offset.offset_mv"
max = 2
samples = 3
statistic = "sigma"
"""


def configuration(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    config = tmp_path / "top.toml"
    config.write_text(f'include = "{tmp_path / "limits.toml"}"\n\n[[spec]]\nname = "settling"\n'
                      'figure = "step.settle_error_pct"\nmax = 0.05\n')
    return config


def values_csv(folder, lines):
    spec = folder / "spec"
    spec.mkdir(parents=True, exist_ok=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")


# ROWS

def test_rows_follow_the_include_chain(tmp_path):
    rows, drawn = sweep_report.load_config(str(configuration(tmp_path)))
    assert [row["name"] for row in rows] == ["sfdr", "noise", "function", "offset_sigma", "settling"]
    assert drawn == []


def test_drawn_cells_are_named(tmp_path):
    config = configuration(tmp_path)
    config.write_text(config.read_text() + '\n[[cell]]\nname = "core"\nlayout = "core.gds"\n'
                      '\n[[cell]]\nname = "plain"\n')
    _, drawn = sweep_report.load_config(str(config))
    assert drawn == ["core"]
    assert "``core``" in sweep_report.netlist_text(drawn)


def test_rows_fail_on_a_missing_include(tmp_path):
    config = tmp_path / "top.toml"
    config.write_text('include = "absent.toml"\n')
    with pytest.raises(sweep_report.ReportError):
        sweep_report.load_config(str(config))


# WORST CORNER

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_is_the_lowest_sfdr_in_either_order(tmp_path, order):
    given = {"a": 80.0, "b": 70.0}
    values_csv(tmp_path, [f"sfdr,{corner},{given[corner]},dB,schematic" for corner in order])
    values = sweep_report.read_values(tmp_path / "spec" / "values.csv")
    rows, _ = sweep_report.load_config(str(configuration(tmp_path)))
    text = "\n".join(sweep_report.corners_report(rows, values, ["a", "b"], "Corners"))
    assert "70 (b)" in text
    assert "**70**" in text and "**80**" not in text


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_is_the_highest_noise_in_either_order(tmp_path, order):
    given = {"a": 150.0, "b": 190.0}
    values_csv(tmp_path, [f"noise,{corner},{given[corner]},uV,schematic" for corner in order])
    values = sweep_report.read_values(tmp_path / "spec" / "values.csv")
    rows, _ = sweep_report.load_config(str(configuration(tmp_path)))
    text = "\n".join(sweep_report.corners_report(rows, values, ["a", "b"], "Corners"))
    assert "190 (b)" in text


def test_two_sided_row_takes_the_nearer_bound(tmp_path):
    # 0.985 is 5 m from the lower bound, 1.008 only 2 m from the upper one
    values_csv(tmp_path, ["function,a,0.985,,schematic", "function,b,1.008,,schematic"])
    values = sweep_report.read_values(tmp_path / "spec" / "values.csv")
    rows, _ = sweep_report.load_config(str(configuration(tmp_path)))
    text = "\n".join(sweep_report.corners_report(rows, values, ["a", "b"], "Corners"))
    assert "1.008 (b)" in text


def test_misses_and_absent_values_are_named(tmp_path):
    values_csv(tmp_path, ["sfdr,a,65.5,dB,schematic", "noise,a,150,uV,schematic",
                          "noise,b,150,uV,schematic"])
    values = sweep_report.read_values(tmp_path / "spec" / "values.csv")
    rows, _ = sweep_report.load_config(str(configuration(tmp_path)))
    text = "\n".join(sweep_report.corners_report(rows, values, ["a", "b"], "Corners"))
    assert "65.5 (missed)" in text
    assert "missed at a; no value at b" in text
    assert "no value (the run gave none)" in text


def test_a_row_is_judged_only_at_its_own_corners(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    config = tmp_path / "top.toml"
    config.write_text('[[spec]]\nname = "power"\nfigure = "tran.power_mw"\nmax = 3.6\n'
                      'corners = ["a"]\n')
    values_csv(tmp_path, ["power,a,3.1,mW,schematic"])
    values = sweep_report.read_values(tmp_path / "spec" / "values.csv")
    rows, _ = sweep_report.load_config(str(config))
    text = "\n".join(sweep_report.corners_report(rows, values, ["a", "b"], "Corners"))
    assert "3.1 (a)" in text and "not judged here" in text
    assert "no value" not in text and "missed" not in text
    text = "\n".join(sweep_report.corners_report(rows, values, ["b"], "Corners"))
    assert "not judged (the row holds at a only)" in text


def test_rows_of_benches_not_run_are_listed_apart(tmp_path):
    values_csv(tmp_path, ["noise,a,150,uV,schematic", "noise,b,190,uV,schematic"])
    values = sweep_report.read_values(tmp_path / "spec" / "values.csv")
    rows, _ = sweep_report.load_config(str(configuration(tmp_path)))
    text = "\n".join(sweep_report.corners_report(rows, values, ["a", "b"], "Corners", ["noise"]))
    assert "did not run: sfdr, function, settling." in text
    assert "no value" not in text and "190 (b)" in text


def test_a_corner_setting_is_dropped_from_the_name(tmp_path):
    values_csv(tmp_path, ['noise,"a vdd=1.98",150,uV,schematic',
                          'offset_sigma,"a, sigma of 3 samples",1.2,mV,schematic',
                          "offset_sigma,a sample 1,0.5,mV,schematic"])
    values = sweep_report.read_values(tmp_path / "spec" / "values.csv")
    assert values == {("noise", "a"): 150.0, ("offset_sigma", "a"): 1.2}


# BROKEN INPUT

def test_missing_values_fail(tmp_path):
    with pytest.raises(sweep_report.ReportError):
        sweep_report.read_values(tmp_path / "spec" / "values.csv")


@pytest.mark.parametrize("bad", ["sfdr,a,,dB,schematic", "sfdr,a,7O,dB,schematic",
                                 "sfdr,a,nan,dB,schematic"])
def test_garbled_value_fails(tmp_path, bad):
    values_csv(tmp_path, [bad])
    with pytest.raises(sweep_report.ReportError):
        sweep_report.read_values(tmp_path / "spec" / "values.csv")


def test_repeated_value_fails(tmp_path):
    values_csv(tmp_path, ["sfdr,a,70,dB,schematic", "sfdr,a,71,dB,schematic"])
    with pytest.raises(sweep_report.ReportError):
        sweep_report.read_values(tmp_path / "spec" / "values.csv")


# MISMATCH

def sample_logs(folder, offsets):
    for seed, offset in enumerate(offsets, start=1):
        run = folder / "spec" / "offset" / f"tt_sample_{seed}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"No. of Data Rows : 1\noffset_mv = {offset}\n")


def test_mismatch_gives_mean_sigma_and_worst(tmp_path):
    sample_logs(tmp_path, [1.0, -3.0, 2.0])
    rows = [row for row in sweep_report.load_config(str(configuration(tmp_path)))[0]
            if row["name"] == "offset_sigma"]
    text = "\n".join(sweep_report.mismatch_report(rows, str(tmp_path), "Mismatch"))
    assert "- 0\n" in text                       # mean of 1, -3 and 2
    assert "- 2.646" in text                     # sample sigma, sqrt(7)
    assert "- -3\n" in text.split("Worst")[1]    # farthest from the mean


def test_mismatch_fails_on_a_missing_sample(tmp_path):
    sample_logs(tmp_path, [1.0, 2.0])
    rows, _ = sweep_report.load_config(str(configuration(tmp_path)))
    with pytest.raises(sweep_report.ReportError):
        sweep_report.mismatch_report(rows, str(tmp_path), "Mismatch")


def test_mismatch_names_a_sample_without_its_figure(tmp_path):
    sample_logs(tmp_path, [1.0, 2.0, 3.0])
    (tmp_path / "spec" / "offset" / "tt_sample_2" / "run.log").write_text("nothing\n")
    rows, _ = sweep_report.load_config(str(configuration(tmp_path)))
    text = "\n".join(sweep_report.mismatch_report(rows, str(tmp_path), "Mismatch"))
    assert "seeds 2 gave no value" in text and "over the other 2" in text
    assert "- 2\n" in text.split("Mean")[1]     # mean of 1 and 3


def test_mismatch_fails_when_no_sample_prints_its_figure(tmp_path):
    sample_logs(tmp_path, [1.0, 2.0, 3.0])
    for seed in (1, 2):
        (tmp_path / "spec" / "offset" / f"tt_sample_{seed}" / "run.log").write_text("nothing\n")
    rows, _ = sweep_report.load_config(str(configuration(tmp_path)))
    with pytest.raises(sweep_report.ReportError):
        sweep_report.mismatch_report(rows, str(tmp_path), "Mismatch")


def test_command_line_fails_without_output(tmp_path, capsys):
    code = sweep_report.main(["corners", "--out", str(tmp_path), "--config",
                              str(configuration(tmp_path)), "--corners", "a", "--command", "x",
                              "--commit", "0", "--seconds", "1"])
    assert code != 0
    assert capsys.readouterr().out == ""


def test_command_line_writes_the_note(tmp_path, capsys):
    values_csv(tmp_path, ["sfdr,a,70,dB,schematic"])
    code = sweep_report.main(["corners", "--out", str(tmp_path), "--config",
                              str(configuration(tmp_path)), "--corners", "a", "--command", "x",
                              "--commit", "0", "--seconds", "60", "--note", "Decks of an older run."])
    assert code == 0
    text = capsys.readouterr().out
    assert "Decks of an older run." in text and "in 1 minutes" in text


# FIGURES THAT NO ROW JUDGES

def step_log(folder, corner, text):
    run = folder / "spec" / "step" / corner
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)


def test_figures_at_every_corner(tmp_path, capsys):
    values_csv(tmp_path, ["settling,a,0.01,%,layout", "settling,b,0.02,%,layout"])
    step_log(tmp_path, "a", "residue_pct = 1.0912345e+01\nsettle_error_pct = 0.01\n")
    step_log(tmp_path, "b", "residue_pct = 0.07\n")
    code = sweep_report.main(["corners", "--out", str(tmp_path), "--config",
                              str(configuration(tmp_path)), "--corners", "a,b", "--command", "x",
                              "--commit", "0", "--seconds", "60", "--figure", "step.residue_pct"])
    assert code == 0
    text = capsys.readouterr().out
    assert "     - ``step.residue_pct``\n   * - a\n     - 10.91\n   * - b\n     - 0.07" in text


@pytest.mark.parametrize("figure, second", [("step.residue_pct", "settle_error_pct = 0.02\n"),
                                            ("residue_pct", "residue_pct = 0.07\n"),
                                            ("step.residue_pct", "residue_pct = nan\n")])
def test_a_figure_missing_or_garbled_at_a_corner_fails(tmp_path, capsys, figure, second):
    values_csv(tmp_path, ["settling,a,0.01,%,layout", "settling,b,0.02,%,layout"])
    step_log(tmp_path, "a", "residue_pct = 10.9\n")
    step_log(tmp_path, "b", second)
    code = sweep_report.main(["corners", "--out", str(tmp_path), "--config",
                              str(configuration(tmp_path)), "--corners", "a,b", "--command", "x",
                              "--commit", "0", "--seconds", "60", "--figure", figure])
    assert code != 0
    assert capsys.readouterr().out == ""
