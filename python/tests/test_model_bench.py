import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
import model_bench  # noqa: E402


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return str(path)


def test_transistor_points_by_fin(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\n"
                 "sfdr,tt fin=4.921875e6,112.1,dB,configured\n"
                 "sfdr,tt fin=1.171875e6,119.5,dB,configured\n"
                 "switch_hd3,tt fin=1.171875e6,-140,dBc,configured\n")
    assert model_bench.transistor_points(path) == {4.921875e6: 112.1, 1.171875e6: 119.5}


@pytest.mark.parametrize("text", ["", "row,where,value\nsfdr,tt fin=1e6,,dB,configured\n",
                                  "row,where,value\nsfdr,tt,112,dB,configured\n",
                                  "something else\n"])
def test_transistor_points_missing_or_garbled_fail(tmp_path, text):
    with pytest.raises(model_bench.BenchError):
        model_bench.transistor_points(write(tmp_path, text))


def test_set_params_replaces_only_param_lines():
    text = ".param amp=0.3 fin=1\nvin a 0 sin(0 amp=0.3)\n"
    assert model_bench.set_params(text, {"amp": 0.15}) == ".param amp=0.15 fin=1\nvin a 0 sin(0 amp=0.3)\n"
