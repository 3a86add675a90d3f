import numpy as np


class RecordError(ValueError):
    pass


def folded_bin(index, points):
    """Bin into which a tone at bin index aliases in a real record of points samples."""
    index %= points
    return points - index if index > points // 2 else index


def check_record(record, points):
    record = np.asarray(record, dtype=float)
    if record.ndim != 1:
        raise RecordError("record must be one-dimensional")
    if record.size != points:
        raise RecordError(f"record has {record.size} samples, expected {points}")
    if not np.all(np.isfinite(record)):
        raise RecordError("record holds a value that is not a finite number")
    return record


def amplitudes(record, points):
    """Single-sided peak amplitude of each bin, rectangular window (the record must be coherent)."""
    record = check_record(record, points)
    spectrum = np.abs(np.fft.rfft(record)) / points
    spectrum[1:] *= 2
    if points % 2 == 0:
        spectrum[-1] /= 2
    return spectrum


def fundamental_bin(spectrum):
    return int(np.argmax(spectrum[1:]) + 1)


def sfdr_db(record, points, tone=None):
    """Fundamental over the largest other bin, DC excluded."""
    spectrum = amplitudes(record, points)
    tone = fundamental_bin(spectrum) if tone is None else tone
    spurs = np.delete(spectrum, [0, tone])
    worst = np.max(spurs)
    if worst <= 0:
        raise RecordError("record has no spur at all, so it cannot be a simulated waveform")
    return 20 * np.log10(spectrum[tone] / worst)


def harmonic_dbc(record, points, order, tone=None):
    spectrum = amplitudes(record, points)
    tone = fundamental_bin(spectrum) if tone is None else tone
    harmonic = folded_bin(order * tone, points)
    if harmonic in (0, tone):
        raise RecordError(f"harmonic {order} of bin {tone} falls on DC or on the fundamental")
    return 20 * np.log10(spectrum[harmonic] / spectrum[tone])


def fit_gain(stimulus, response):
    """Slope of the least-squares line through (stimulus, response), offset allowed."""
    stimulus = np.asarray(stimulus, dtype=float)
    response = np.asarray(response, dtype=float)
    if stimulus.shape != response.shape or stimulus.size < 3:
        raise RecordError("gain fit needs two records of equal length, at least 3 samples")
    slope, _ = np.polyfit(stimulus, response, 1)
    return float(slope)


def sample_at(times, values, instants):
    """Linear interpolation of a waveform at given instants, all inside the simulated span."""
    times = np.asarray(times, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if instants.min() < times[0] or instants.max() > times[-1]:
        raise RecordError("a sampling instant lies outside the simulated time")
    return np.interp(instants, times, values)


def read_table(path, width, what):
    """The numbers of an ngspice wrdata file with width fields a row, as an array of finite values."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != width:
                raise RecordError(f"{path}:{number}: {len(fields)} fields, expected {width}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise RecordError(f"{path}:{number}: unparsed line") from None
    if len(rows) < 2:
        raise RecordError(f"{path} holds no {what}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path} holds a value that is not a finite number")
    return data


def read_wrdata(path, columns):
    """Read ngspice wrdata output: pairs of (time, value) columns, columns values per row."""
    data = read_table(path, 2 * columns, "waveform")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise RecordError(f"{path}: time does not increase")
    return time, [data[:, 2 * index + 1] for index in range(columns)]


def snr_db(record, points, tone=None, harmonics=5):
    """Fundamental over every other bin except DC and harmonics 2 to harmonics, by power."""
    record = check_record(record, points)
    power = np.abs(np.fft.rfft(record)) ** 2
    power[1:] *= 2
    if points % 2 == 0:
        power[-1] /= 2
    tone = fundamental_bin(np.sqrt(power)) if tone is None else tone
    excluded = {0, tone} | {folded_bin(order * tone, points) for order in range(2, harmonics + 1)}
    rest = np.delete(power, sorted(excluded))
    if rest.sum() <= 0:
        raise RecordError("record has no noise at all")
    return 10 * np.log10(power[tone] / rest.sum())
