import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import input_bin  # noqa: E402


def test_default_snaps_to_bin_63():
    assert input_bin.snapped_frequency("4.9e6") == pytest.approx(4.921875e6)


def test_nearest_odd_bin_either_side():
    assert input_bin.snapped_frequency("2.95e6") == pytest.approx(37 * 78125)
    assert input_bin.snapped_frequency("3.0e6") == pytest.approx(39 * 78125)


def test_lowest_and_highest_bins():
    assert input_bin.snapped_frequency("1e3") == pytest.approx(78125)
    assert input_bin.snapped_frequency("4.999e6") == pytest.approx(63 * 78125)


@pytest.mark.parametrize("text", ["20e6", "5e6", "0", "-1e6", "nan", "inf"])
def test_out_of_band_is_refused(text):
    with pytest.raises(ValueError, match="outside"):
        input_bin.snapped_frequency(text)


@pytest.mark.parametrize("text", ["abc", "", "4.9MHz"])
def test_garbled_is_refused(text):
    with pytest.raises(ValueError, match="not a number"):
        input_bin.snapped_frequency(text)


def test_main_prints_one_line(capsys):
    assert input_bin.main(["abc"]) == 1
    assert capsys.readouterr().out.strip() == "FIN='abc' is not a number"
    assert input_bin.main(["4.9e6"]) == 0
    assert capsys.readouterr().out.strip() == "4921875"
