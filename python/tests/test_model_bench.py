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


def test_pieces_turn_by_half_a_period_for_any_odd_bin():
    runs = model_bench.transistor_runs({"full": 0.3}, 15 * 10e6 / 128, "_15")
    assert sorted(runs) == ["tran_full_0_15", "tran_full_1_15"]
    overrides = runs["tran_full_1_15"][1]
    assert overrides["phase"] == 180 and overrides["cycles"] == 64
    assert overrides["fin"] == pytest.approx(1.171875e6)
    assert runs["tran_full_1_15"][2]["wrdata tran.txt"] == "wrdata tran_full_1_15.txt"


def test_set_params_replaces_only_param_lines():
    text = ".param amp=0.3 fin=1\nvin a 0 sin(0 amp=0.3)\n"
    assert model_bench.set_params(text, {"amp": 0.15}) == ".param amp=0.15 fin=1\nvin a 0 sin(0 amp=0.3)\n"
