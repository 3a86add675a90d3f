import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
import coherent_fft as fft  # noqa: E402
import model_record  # noqa: E402

POINTS = 128
TONE = 63


def record_text(held, inputs, points=POINTS):
    lines = [f"input_{index} = {value:.15e}\nheld_{index} = {held[index]:.15e}"
             for index, value in enumerate(inputs)]
    return "\n".join(lines) + f"\nrecord_points = {points}\n"


def tone(amplitude, bin_index, phase=0.2):
    return amplitude * np.sin(2 * np.pi * bin_index * np.arange(POINTS) / POINTS + phase)


def test_planted_third_harmonic_and_gain():
    inputs = tone(0.6, TONE)
    held = 0.998 * inputs + tone(0.6 * 10 ** (-100 / 20), 3 * TONE, 1.0)
    figures = model_record.figures(*model_record.parse_record(record_text(held, inputs)))
    assert figures["sfdr_db"] == pytest.approx(100, abs=0.1)
    assert figures["hd3_dbc"] == pytest.approx(-100, abs=0.1)
    assert figures["gain"] == pytest.approx(0.998, abs=1e-6)


def test_snr_of_known_noise():
    rng = np.random.default_rng(3)
    noise = rng.normal(0, 1e-4, POINTS)
    record = tone(0.6, TONE) + noise
    expected = 10 * np.log10((0.6**2 / 2) / np.mean(noise**2))
    assert fft.snr_db(record, POINTS) == pytest.approx(expected, abs=1.0)
    assert fft.snr_db(tone(0.6, TONE) + 2 * noise, POINTS) == pytest.approx(fft.snr_db(record, POINTS) - 6.02, abs=0.05)


def test_truncated_record_fails():
    inputs = tone(0.6, TONE)
    text = record_text(inputs, inputs).replace("record_points = 128\n", "")
    with pytest.raises(fft.RecordError):
        model_record.parse_record(text)


def test_missing_sample_or_garbled_line_fails():
    inputs = tone(0.6, TONE)
    text = record_text(inputs, inputs)
    with pytest.raises(fft.RecordError):
        model_record.parse_record(text.replace("held_17 =", "held_170 ="))
    with pytest.raises(fft.RecordError):
        model_record.parse_record(text.replace("held_17 = ", "held_17 = x"))


@pytest.mark.parametrize("levels", [(-100, -110), (-110, -100)])
def test_cubic_spur_falls_twelve_db_and_is_found_in_either_order(levels):
    third, fifth = levels
    full = tone(0.6, TONE) + tone(0.6 * 10 ** (third / 20), 3 * TONE) + tone(0.6 * 10 ** (fifth / 20), 5 * TONE)
    half = tone(0.3, TONE) + tone(0.3 * 10 ** ((third - 12) / 20), 3 * TONE) \
        + tone(0.3 * 10 ** ((fifth - 24) / 20), 5 * TONE)
    order, full_dbc, half_dbc = model_record.spur_scaling(full, half, POINTS)
    assert order == (3 if third > fifth else 5)
    assert full_dbc - half_dbc == pytest.approx(12 if order == 3 else 24, abs=0.1)


def test_fixed_error_rises_six_db():
    error = tone(1e-6, 3 * TONE)
    order, full_dbc, half_dbc = model_record.spur_scaling(tone(0.6, TONE) + error,
                                                          tone(0.3, TONE) + error, POINTS)
    assert order == 3 and full_dbc - half_dbc == pytest.approx(-6.02, abs=0.1)


def test_unequal_fundamentals_fail():
    with pytest.raises(fft.RecordError):
        model_record.spur_scaling(tone(0.6, TONE), tone(0.3, 61), POINTS)
