import math
import re

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
INSTANCE = re.compile(r"^\s*x\S*\s", re.IGNORECASE)

# Plusargs of the model, in the order the parameter file lists them
MODEL_PARAMETERS = ("vcm", "sample_cap", "r0", "r_series", "vq", "cgg", "cgg_track", "cboost",
                    "drive_curvature", "v1", "v2", "gain0", "compression", "beta", "f_unity",
                    "slew", "settle_start", "offset",
                    "noise_track", "noise_hold")


class ParameterError(ValueError):
    pass


def number(text, where):
    if not re.fullmatch(NUMBER, text):
        raise ParameterError(f"{where}: unreadable value {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise ParameterError(f"{where}: value is not finite")
    return value


def read_figures(text, names, source="log"):
    """Each named figure of an ngspice log or a parameter file, printed once as `name = value`."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise ParameterError(f"{source}: {name} is printed twice")
        found[name] = number(match.group(2), f"{source}: {name}")
    missing = [name for name in names if name not in found]
    if missing:
        raise ParameterError(f"{source}: no " + ", ".join(missing))
    return found


# CORE NETLIST

def subckt_lines(text, name):
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            inside = True
            continue
        if inside and words and words[0].lower() == ".ends":
            return lines
        if inside and INSTANCE.match(line):
            lines.append(line)
    raise ParameterError(f"netlist holds no complete subcircuit {name}")


def device_parameters(words):
    values = {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            try:
                values[key.lower()] = float(value)
            except ValueError:
                pass
    return values


def core_geometry(text, side="P"):
    """Sizes of one side's sampling switch, boost capacitor and sampling capacitor.

    The drawn core's netlist is read by connectivity, because the extraction renames devices
    and splits the switch into fingers: the switch is every nfet between INx and TOPx, the
    sampling capacitor the MIM between TOPx and BOTx, the boost capacitor the MIM on PWBx.
    """
    inport, top, bottom, well = f"IN{side}", f"TOP{side}", f"BOT{side}", f"PWB{side}"
    width, lengths, fingers = 0.0, set(), 0
    boost, sample = [], []
    for line in subckt_lines(text, "kea_hold_core"):
        words = line.split()
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        pins = words[1:words.index(model)]
        values = device_parameters(words)
        if model == "sky130_fd_pr__nfet_01v8" and {pins[0], pins[2]} == {inport, top}:
            if "w" not in values or "l" not in values:
                raise ParameterError(f"switch finger without w or l: {line.strip()}")
            count = values.get("nf", 1) * values.get("m", 1)
            width += values["w"] * values.get("m", 1)
            lengths.add(values["l"])
            fingers += int(count)
        elif model == "sky130_fd_pr__cap_mim_m3_1":
            if "w" not in values or "l" not in values:
                raise ParameterError(f"capacitor without w or l: {line.strip()}")
            if set(pins[:2]) == {top, bottom}:
                sample.append((values["w"], values["l"]))
            elif well in pins[:2]:
                boost.append((values["w"], values["l"]))
    if fingers == 0:
        raise ParameterError(f"no nfet between {inport} and {top} in kea_hold_core")
    if len(lengths) != 1:
        raise ParameterError(f"switch fingers of unequal length {sorted(lengths)}")
    if len(boost) != 1 or len(sample) != 1:
        raise ParameterError(f"found {len(boost)} boost and {len(sample)} sampling capacitors "
                             f"on side {side}, expected one each")
    return {"width": width, "length": lengths.pop(), "fingers": fingers,
            "boost_w": boost[0][0], "boost_l": boost[0][1],
            "sample_w": sample[0][0], "sample_l": sample[0][1]}


# SWITCH

def gate_drive(vin, vgate, vcm):
    """Quiescent Vgs, the charge-sharing coefficient Cgg/(Cboost+Cgg) of Eq. 7, and the curvature.

    Vgs = vgate - vin at the end of track is fitted with a parabola in x = vin - vcm. Eq. 7
    gives dVgs/dvin = -Cgg/(Cboost+Cgg); the x^2 coefficient is what Eq. 7 leaves out.
    """
    vin = np.asarray(vin, dtype=float)
    vgate = np.asarray(vgate, dtype=float)
    if vin.shape != vgate.shape or vin.size < 5:
        raise ParameterError("gate drive needs at least five input levels")
    x = vin - vcm
    if x.min() > -0.2 or x.max() < 0.2:
        raise ParameterError(f"the input levels do not straddle {vcm} V by 0.2 V")
    coefficients = np.polynomial.polynomial.polyfit(x, vgate - vin, 2)
    return float(coefficients[0]), float(-coefficients[1]), float(coefficients[2])


def track_share(vin, vgate, vcm, vgs):
    """Cgg/(Cboost+Cgg) while the input moves in track, from moves away from the quiescent point.

    The input started track at vcm, where Vgs was vgs, and moved to vin before the read.
    """
    vin = np.asarray(vin, dtype=float)
    vgate = np.asarray(vgate, dtype=float)
    if vin.shape != vgate.shape or vin.size < 2:
        raise ParameterError("the in-track share needs at least two moves")
    moves = np.append(vin - vcm, 0.0)
    drives = np.append(vgate - vin, vgs)
    if moves.min() > -0.05 or moves.max() < 0.05:
        raise ParameterError("the moves in track do not go both ways")
    slope, _ = np.polyfit(moves, drives, 1)
    return float(-slope)


def drive_points(text, prefix="", count_name="points", source="switch drive log"):
    count = int(read_figures(text, (count_name,), source)[count_name])
    names = [f"{prefix}{kind}_{index}" for index in range(count) for kind in ("vin", "vgate")]
    values = read_figures(text, names, source)
    vin = np.array([values[f"{prefix}vin_{index}"] for index in range(count)])
    vgate = np.array([values[f"{prefix}vgate_{index}"] for index in range(count)])
    return vin, vgate


def series_resistance(r0, r_up, r_down, step, vq):
    """The part of the switch's Ron that does not follow the gate.

    Ron = Rs + 1/(K (Vgs - Vth)): the channel's part falls as 1/Vov, with slope -(r0 - Rs)/vq at
    the quiescent point, while Rs stands for the source and drain resistance and for what velocity
    saturation and mobility degradation take from the channel's response to the gate. Rs comes
    from Ron measured a step h either side of the quiescent Vgs: for this form
    r_down - r_up = 2 h (r0 - Rs) vq / (vq^2 - h^2), with no error from the finite step.
    """
    if not 0 < step < vq:
        raise ParameterError("the Vgs step must be positive and below the quiescent overdrive")
    if r_up >= r_down:
        raise ParameterError(f"Ron does not fall as Vgs rises ({r_down:.6g} -> {r_up:.6g} ohm)")
    r_series = r0 - (r_down - r_up) * (vq**2 - step**2) / (2 * step * vq)
    if r_series < -1e-9 * r0 or r_series >= r0:
        raise ParameterError(f"Ron falls faster than 1/(Vgs - Vth): series part {r_series:.4g} ohm")
    return max(r_series, 0.0)


def threshold_slopes(vs, vth, vq, span=0.35):
    """V1 and V2 of Eq. 5: Vth = V0 + V1 x + V2 x^2 with x = vs - vq."""
    vs = np.asarray(vs, dtype=float)
    vth = np.asarray(vth, dtype=float)
    x = vs - vq
    window = np.abs(x) <= span + 1e-9
    if np.count_nonzero(window) < 5 or x[window].min() > -0.5 * span or x[window].max() < 0.5 * span:
        raise ParameterError(f"the Vth sweep does not straddle {vq} V")
    coefficients = np.polynomial.polynomial.polyfit(x[window], vth[window], 3)
    return float(coefficients[1]), float(coefficients[2])


def sweep_points(figures_text, source="device log"):
    count = int(read_figures(figures_text, ("points",), source)["points"])
    names = [f"{kind}_{index}" for index in range(count) for kind in ("vs", "vth")]
    values = read_figures(figures_text, names, source)
    vs = np.array([values[f"vs_{index}"] for index in range(count)])
    vth = np.array([values[f"vth_{index}"] for index in range(count)])
    if np.any(np.diff(vs) <= 0):
        raise ParameterError(f"{source}: source voltages do not increase")
    return vs, vth


# AMPLIFIER IN HOLD

def compression(gain_mid_db, gain_up_db, gain_down_db, level):
    """Low-frequency gain at zero output and its compression per V^2 of output.

    A(v) = A0 / (1 + c v^2), with c from the mean of A0/A at +level and -level.
    """
    if level <= 0:
        raise ParameterError("the held level must be positive")
    gain0 = 10 ** (gain_mid_db / 20)
    ratio = (10 ** ((gain_mid_db - gain_up_db) / 20) + 10 ** ((gain_mid_db - gain_down_db) / 20)) / 2
    return gain0, (ratio - 1) / level**2


def settling(time, difference, clock, phase2, final_after=800e-9):
    """Slew rate, closed-loop time constant and CLK-to-PH2 delay of one hold.

    The hold is the first CLK rising edge of the record. The final value is read final_after
    that edge, and the time constant is fitted to the log of the error while it falls from
    0.1 % to 0.003 % of the step, once an overshoot has fallen to half its peak.
    The slew rate is the mean slope from 20 % to 70 % of the step, which the PH2 feedthrough at
    the start of the hold does not reach.
    """
    time = np.asarray(time, dtype=float)
    difference = np.asarray(difference, dtype=float)
    clock = np.asarray(clock, dtype=float)
    phase2 = np.asarray(phase2, dtype=float)
    half = (clock.max() + clock.min()) / 2
    rising = np.flatnonzero((clock[:-1] < half) & (clock[1:] >= half))
    if rising.size == 0:
        raise ParameterError("the settling record holds no CLK rising edge")
    edge = time[rising[0] + 1]
    later = np.flatnonzero((time > edge) & (phase2 >= (phase2.max() + phase2.min()) / 2))
    if later.size == 0:
        raise ParameterError("PH2 does not rise after the CLK edge")
    start = time[later[0]]
    if time[-1] < edge + final_after:
        raise ParameterError("the settling record ends before its final value")
    final = float(np.interp(edge + final_after, time, difference))
    if abs(final) < 1e-3:
        raise ParameterError("the held step is too small to read a slew rate")

    hold = (time >= start) & (time <= edge + final_after)
    fraction = difference / final
    crossings = []
    for level in (0.2, 0.7):
        above = np.flatnonzero(hold & (fraction >= level))
        if above.size == 0:
            raise ParameterError(f"the held output never reaches {level:.0%} of its final value")
        index = above[0]
        crossings.append(np.interp(level, fraction[index - 1:index + 1], time[index - 1:index + 1]))
    slew = float(0.5 * abs(final) / (crossings[1] - crossings[0]))

    # An overshoot puts a zero in the error, so the tail is taken from its peak on.
    error = (final - difference) * np.sign(final)
    after = np.flatnonzero(hold & (time > crossings[1]))
    overshoot = after[error[after] < 0]
    begin = after[0]
    if overshoot.size:
        peak = overshoot[0] + np.argmin(error[overshoot[0]:after[-1] + 1])
        begin = peak + np.flatnonzero(error[peak:] > 0.5 * error[peak])[0]
    size = np.abs(error)
    tail = np.zeros_like(hold)
    tail[begin:after[-1] + 1] = True
    tail &= (size < 1e-3 * abs(final)) & (size > 3e-5 * abs(final))
    indices = np.flatnonzero(tail)
    if indices.size < 5:
        raise ParameterError("too few points in the settling tail")
    window = slice(indices[0], indices[np.flatnonzero(np.diff(indices) > 1)[0]] + 1
                   if np.any(np.diff(indices) > 1) else indices[-1] + 1)
    slope, _ = np.polyfit(time[window], np.log(size[window]), 1)
    if slope >= 0:
        raise ParameterError("the settling error does not fall")
    return {"slew": slew, "tau": -1 / slope, "settle_start": (start - edge) * 1e9, "final": final}


# HOLD TRANSFER

def static_transfer(inputs, held):
    """Gain and cubic term of the held output against a DC input, held = g1 v (1 + k3 v^2) + ...

    Returns (g1, k3). At DC the switch adds nothing, so k3 is every frequency-independent
    nonlinearity of sampling and hold together.
    """
    inputs = np.asarray(inputs, dtype=float)
    held = np.asarray(held, dtype=float)
    if inputs.shape != held.shape or inputs.size < 7:
        raise ParameterError("the hold transfer needs at least seven levels")
    if inputs.min() > -0.4 or inputs.max() < 0.4:
        raise ParameterError("the hold transfer does not span +-0.4 V")
    coefficients = np.polynomial.polynomial.polyfit(inputs, held, 4)
    return float(coefficients[1]), float(coefficients[3] / coefficients[1])


def transfer_points(text, source="hold transfer log"):
    count = int(read_figures(text, ("levels",), source)["levels"])
    names = [f"{kind}_{index}" for index in range(count) for kind in ("input", "held")]
    values = read_figures(text, names, source)
    return (np.array([values[f"input_{index}"] for index in range(count)]),
            np.array([values[f"held_{index}"] for index in range(count)]))


# PARAMETER FILE

def model_parameters(geometry, device, switch, settle, amp, noise, offset, vcm, cubic):
    """The model's parameters from the block simulations, in SI units (ns for settle_start).

    The compression is the one that gives the hold transfer's cubic term, so that it carries the
    static nonlinearity of the whole loop and not only the amplifier's small-signal gain.
    """
    share = switch["share"]
    if not 0 <= share < 1:
        raise ParameterError(f"charge-sharing coefficient {share} is outside [0, 1)")
    cboost = device["cboost_f"]
    gain0 = 10 ** (amp["gain_db_mid"] / 20)
    beta = noise["beta"]
    if not 0 < beta <= 1:
        raise ParameterError(f"feedback factor {beta} is outside (0, 1]")
    loss = -cubic * gain0 * beta
    return {
        "vcm": vcm,
        "sample_cap": device["csample_f"],
        "r0": device["r0_ohm"],
        "r_series": device["r_series"],
        "vq": switch["vgs"] - device["vth_q"],
        "cgg": share * cboost / (1 - share),
        "cgg_track": switch["share_track"] * cboost / (1 - switch["share_track"]),
        "cboost": cboost,
        "drive_curvature": switch["curvature"],
        "v1": device["v1"],
        "v2": device["v2"],
        "gain0": gain0,
        "compression": loss,
        "beta": beta,
        "f_unity": 1 / (2 * math.pi * beta * settle["tau"]),
        "slew": settle["slew"],
        "settle_start": settle["settle_start"],
        "offset": offset * 1e-3,
        "noise_track": noise["vn_track_uv"] * 1e-6,
        "noise_hold": noise["vn_hold_uv"] * 1e-6,
    }


def write_parameters(parameters):
    missing = [name for name in MODEL_PARAMETERS if name not in parameters]
    if missing:
        raise ParameterError("parameters missing: " + ", ".join(missing))
    return "".join(f"{name} = {parameters[name]:.9g}\n" for name in MODEL_PARAMETERS)


def read_parameters(text, source="parameter file"):
    return read_figures(text, MODEL_PARAMETERS, source)


def plusargs(parameters):
    return [f"+{name}={parameters[name]:.9g}" for name in MODEL_PARAMETERS]
