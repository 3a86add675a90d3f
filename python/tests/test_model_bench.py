import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
import model_bench  # noqa: E402


def test_bench_figure_from_log():
    assert model_bench.bench_figure("x\ntransistor_sfdr_db = 114.58\n", "transistor_sfdr_db", "log") == 114.58


@pytest.mark.parametrize("text", ["", "transistor_sfdr_db = \n", "transistor_sfdr_db = 1o4\n"])
def test_bench_figure_missing_or_garbled_fails(text):
    with pytest.raises(model_bench.params.ParameterError):
        model_bench.bench_figure(text, "transistor_sfdr_db", "log")


def test_pieces_start_where_the_unsplit_record_has_turned():
    runs = model_bench.transistor_runs({"full": 0.3}, 15 * 10e6 / 128, "_15")
    assert sorted(runs) == [f"tran_full_{piece}_15" for piece in range(4)]
    # 32 samples of bin 15 turn the input by 15/4 periods, so each piece starts 270 degrees on
    assert [runs[f"tran_full_{piece}_15"][1]["phase"] for piece in range(4)] == [0, 270, 180, 90]
    overrides = runs["tran_full_1_15"][1]
    assert overrides["cycles"] == 32
    assert overrides["fin"] == pytest.approx(1.171875e6)
    assert runs["tran_full_1_15"][2]["wrdata tran.txt"] == "wrdata tran_full_1_15.txt"

    # bin 61 turns by 61/4 periods, a quarter period the other way
    runs = model_bench.transistor_runs({"full": 0.3}, 61 * 10e6 / 128)
    assert [runs[f"tran_full_{piece}"][1]["phase"] for piece in range(4)] == [0, 90, 180, 270]
    runs = model_bench.transistor_runs({"full": 0.3})
    assert [runs[f"tran_full_{piece}"][1]["phase"] for piece in range(4)] == [0, 270, 180, 90]
    assert "fin" not in runs["tran_full_0"][1]


def test_a_frequency_off_the_record_bins_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.transistor_runs({"full": 0.3}, 4.9e6)


def test_set_params_replaces_only_param_lines():
    text = ".param amp=0.3 fin=1\nvin a 0 sin(0 amp=0.3)\n"
    assert model_bench.set_params(text, {"amp": 0.15}) == ".param amp=0.15 fin=1\nvin a 0 sin(0 amp=0.3)\n"
