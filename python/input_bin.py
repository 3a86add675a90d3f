import argparse
import math
import sys

SAMPLE_RATE = 10e6
POINTS = 128


def snapped_frequency(text, sample_rate=SAMPLE_RATE, points=POINTS):
    """The odd bin of the coherent record nearest to the requested input frequency, in Hz.

    The tran deck snaps its fin parameter the same way: bin = 2 floor(fin N / fs / 2) + 1.
    """
    try:
        fin = float(text)
    except (TypeError, ValueError):
        raise ValueError(f"FIN={text!r} is not a number") from None
    nyquist = sample_rate / 2
    if not math.isfinite(fin) or not 0 < fin < nyquist:
        raise ValueError(f"FIN={text} is outside (0, {nyquist:g}) Hz, the first Nyquist zone "
                         f"at {sample_rate:g} S/s")
    index = 2 * math.floor(fin * points / sample_rate / 2) + 1
    return index * sample_rate / points


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check FIN and print the odd bin it snaps to")
    parser.add_argument("fin", help="requested input frequency, Hz")
    args = parser.parse_args(argv)
    try:
        print(f"{snapped_frequency(args.fin):.9g}")
    except ValueError as error:
        print(error)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
