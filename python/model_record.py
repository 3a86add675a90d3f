import argparse
import re
import sys

import numpy as np

import coherent_fft as fft

LINE = re.compile(r"^\s*(input|held)_(\d+)\s*=\s*(\S+)\s*$")
POINTS = re.compile(r"^\s*record_points\s*=\s*(\d+)\s*$")


def parse_record(text):
    """Inputs at the sampling edges and held outputs that the model's record bench prints."""
    values = {"input": {}, "held": {}}
    points = None
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            kind, index = match.group(1), int(match.group(2))
            if index in values[kind]:
                raise fft.RecordError(f"{kind}_{index} appears twice")
            try:
                values[kind][index] = float(match.group(3))
            except ValueError:
                raise fft.RecordError(f"unparsed line: {line.strip()!r}") from None
            continue
        match = POINTS.match(line)
        if match:
            points = int(match.group(1))
        elif re.match(r"^\s*(input|held|record)_", line):
            raise fft.RecordError(f"unparsed line: {line.strip()!r}")
    if points is None:
        raise fft.RecordError("the record has no record_points line, so it did not end")
    for kind in ("input", "held"):
        if sorted(values[kind]) != list(range(points)):
            raise fft.RecordError(f"{len(values[kind])} {kind} samples of {points}, or gaps")
    inputs = np.array([values["input"][index] for index in range(points)])
    held = np.array([values["held"][index] for index in range(points)])
    return inputs, held


def figures(inputs, held):
    points = len(held)
    return {
        "sfdr_db": fft.sfdr_db(held, points),
        "hd3_dbc": fft.harmonic_dbc(held, points, 3),
        "gain": fft.fit_gain(inputs, held),
        "snr_db": fft.snr_db(held, points),
    }


def harmonic_order(spur, tone, points, highest=25):
    for order in range(2, highest + 1):
        if fft.folded_bin(order * tone, points) == spur:
            return order
    return None


def spur_scaling(full, half, points):
    """Order of the full-scale record's largest spur and its level in both records, in dBc.

    A distortion of order k falls by 6 (k - 1) dB when the input halves, while an error of
    fixed size, such as the solver's, rises by 6 dB.
    """
    full_spectrum = fft.amplitudes(full, points)
    half_spectrum = fft.amplitudes(half, points)
    tone = fft.fundamental_bin(full_spectrum)
    if fft.fundamental_bin(half_spectrum) != tone:
        raise fft.RecordError("the two records have different fundamentals")
    spurs = full_spectrum.copy()
    spurs[[0, tone]] = 0
    spur = int(np.argmax(spurs))
    level = lambda spectrum: 20 * np.log10(spectrum[spur] / spectrum[tone])  # noqa: E731
    return harmonic_order(spur, tone, points), level(full_spectrum), level(half_spectrum)


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the model's held record")
    parser.add_argument("log", help="output of the model's record bench")
    parser.add_argument("--prefix", default="model_")
    args = parser.parse_args(argv)
    with open(args.log) as handle:
        inputs, held = parse_record(handle.read())
    for name, value in figures(inputs, held).items():
        print(f"{args.prefix}{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (fft.RecordError, OSError) as error:
        print(f"model record failed: {error}", file=sys.stderr)
        sys.exit(1)
