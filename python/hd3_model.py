import argparse
import math
import re
import sys

import numpy as np

SCALARS = ("w_um", "l_um", "vds", "points")
OPTIONAL = ("r0_ohm", "vq", "drive_points")
SERIES = ("vs", "vth", "drive_vin", "drive_vgate")
LINE = re.compile(r"^\s*(" + "|".join(SERIES) + r")_(\d+)\s*=\s*(\S+)\s*$")
SCALAR_LINE = re.compile(r"^\s*(" + "|".join(SCALARS + OPTIONAL) + r")\s*=\s*(\S+)\s*$")
CLAIMED = re.compile(r"^\s*(" + "|".join(SERIES + SCALARS + OPTIONAL) + r")(_\w*)?\s*=")


def parse_number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"unreadable value in line: {line.strip()!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"value is not finite in line: {line.strip()!r}")
    return value


def parse_sweep(text):
    """Read the `name = value` lines of the sweep's log.

    Returns a dict with the scalars and the arrays `vs` and `vth`, ordered by index, and
    `drive_vin` and `drive_vgate` where the log has drive points. Simulator chatter is
    skipped, but any line that claims a sweep name and does not parse raises ValueError, as
    do missing, repeated or unpaired points.
    """
    scalars = {}
    points = {kind: {} for kind in SERIES}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            kind, index, value = match.group(1), int(match.group(2)), match.group(3)
            if index in points[kind]:
                raise ValueError(f"{kind}_{index} appears twice")
            points[kind][index] = parse_number(value, line)
            continue
        match = SCALAR_LINE.match(line)
        if match:
            name = match.group(1)
            if name in scalars:
                raise ValueError(f"{name} appears twice")
            scalars[name] = parse_number(match.group(2), line)
            continue
        if CLAIMED.match(line):
            raise ValueError(f"unparsed line: {line.strip()!r}")

    missing = [name for name in SCALARS if name not in scalars]
    if missing:
        raise ValueError("missing " + ", ".join(missing))
    count = int(scalars["points"])
    if count != scalars["points"] or count < 5:
        raise ValueError(f"bad point count {scalars['points']}")
    counts = {"vs": count, "vth": count}
    if "drive_points" in scalars or points["drive_vin"] or points["drive_vgate"]:
        drives = int(scalars.get("drive_points", 0))
        if drives != scalars.get("drive_points") or drives < 2:
            raise ValueError(f"bad drive point count {scalars.get('drive_points')}")
        counts.update(drive_vin=drives, drive_vgate=drives)
    for kind, total in counts.items():
        if sorted(points[kind]) != list(range(total)):
            raise ValueError(f"{kind} has {len(points[kind])} of {total} points, or gaps")

    result = dict(scalars)
    for kind, total in counts.items():
        result[kind] = np.array([points[kind][i] for i in range(total)])
    if np.any(np.diff(result["vs"]) <= 0):
        raise ValueError("source voltages are not increasing")
    return result


def fit_vth(vs, vth, vq, span=0.35, degree=3):
    """Fit Vth = V0 + V1 x + V2 x^2 + ... with x = vs - vq over |x| <= span.

    Returns (V0, V1, V2), the coefficients of Eqs. 5 and 6 of "A 14-bit 100-MS/s CMOS
    pipelined ADC featuring 83.5-dB SFDR", Section 3.1.
    """
    vs = np.asarray(vs, dtype=float)
    vth = np.asarray(vth, dtype=float)
    x = vs - vq
    window = np.abs(x) <= span + 1e-9
    if np.count_nonzero(window) < degree + 2:
        raise ValueError(f"only {np.count_nonzero(window)} points within {span} V of {vq} V")
    if x[window].min() > -0.5 * span or x[window].max() < 0.5 * span:
        raise ValueError(f"the sweep does not straddle {vq} V")
    coefficients = np.polynomial.polynomial.polyfit(x[window], vth[window], degree)
    return coefficients[0], coefficients[1], coefficients[2]


def drive_share(vin, vgate):
    """k = Cgg/(Cboost + Cgg), the fall of the gate drive (gate minus input) per volt of input.

    A least-squares line through the drive points of the circuit in normal operation.
    """
    vin = np.asarray(vin, dtype=float)
    vgate = np.asarray(vgate, dtype=float)
    if len(vin) < 2 or len(vin) != len(vgate):
        raise ValueError("the share needs at least two paired drive points")
    if np.ptp(vin) < 1e-3:
        raise ValueError("the drive points do not span the input")
    slope = np.polynomial.polynomial.polyfit(vin, vgate - vin, 1)[1]
    share = -slope
    if not 0 <= share < 1:
        raise ValueError(f"share {share:.4g} is outside [0, 1): the gate does not follow the input")
    return share


def hd3_ratio(r0, cl, fin, amp, vq, share, v1, v2):
    """HD3 = (w0 CL R0 A^2 / 4) [2 (k + V1)^2 / VQ^2 + V2 / VQ], k = Cgg/(Cboost + Cgg).

    This is Eq. 14 of the same paper, returned as a signed ratio.
    """
    if min(r0, cl, fin, amp, vq) <= 0 or not 0 <= share < 1:
        raise ValueError("R0, CL, fin, A and VQ must be positive, and k within [0, 1)")
    omega = 2 * math.pi * fin
    return omega * cl * r0 * amp**2 / 4 * (2 * (share + v1) ** 2 / vq**2 + v2 / vq)


def to_dbc(ratio):
    if ratio == 0:
        return -math.inf
    return 20 * math.log10(abs(ratio))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bootstrapped-switch HD3 from a Vth sweep log")
    parser.add_argument("log", help="ngspice log of the Vth sweep")
    parser.add_argument("--r0", type=float, help="on-resistance at VQ, ohm (default: r0_ohm of the log)")
    parser.add_argument("--cl", type=float, default=1e-12, help="sampling capacitor, F")
    parser.add_argument("--fin", type=float, default=4.921875e6, help="input frequency, Hz")
    parser.add_argument("--amp", type=float, default=0.3, help="peak amplitude per side, V")
    parser.add_argument("--vq", type=float, help="quiescent input voltage, V (default: vq of the log)")
    parser.add_argument("--span", type=float, default=0.35, help="fit half-width about VQ, V")
    args = parser.parse_args(argv)

    try:
        with open(args.log) as handle:
            sweep = parse_sweep(handle.read())
        vq = args.vq if args.vq is not None else sweep.get("vq")
        if vq is None:
            raise ValueError("no --vq given and no vq line in the log")
        _, v1, v2 = fit_vth(sweep["vs"], sweep["vth"], vq, args.span)
        r0 = args.r0 if args.r0 is not None else sweep.get("r0_ohm")
        if r0 is None:
            raise ValueError("no --r0 given and no r0_ohm line in the log")
        if "drive_vin" not in sweep:
            raise ValueError("the log has no drive points for the share k")
        share = drive_share(sweep["drive_vin"], sweep["drive_vgate"])
        common = (r0, args.cl, args.fin, args.amp, vq, share)
        grounded = hd3_ratio(*common, v1, v2)
        follow = hd3_ratio(*common, 0.0, 0.0)
    except (OSError, ValueError) as error:
        print(f"hd3_model: {error}", file=sys.stderr)
        return 1

    print(f"vq_v = {vq:.4g}")
    print(f"r0_ohm = {r0:.4g}")
    print(f"share_k = {share:.5g}")
    print(f"v1 = {v1:.6g}")
    print(f"v2 = {v2:.6g}")
    print(f"hd3_grounded_dbc = {to_dbc(grounded):.2f}")
    print(f"hd3_follow_dbc = {to_dbc(follow):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
