"""Reading the block simulations and fitting the model's coefficients to them."""

import math

import numpy as np


class ModelError(Exception):
    """A block simulation is missing, garbled or cannot give the coefficient asked for."""


# TABLES
def read_table(path, names):
    """Columns of a wrdata table (first line the vector names) as float arrays, by name.

    A name that appears twice is a complex AC vector, whose two columns are read as one
    complex array. Every name asked for must be present and every value finite."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    if len(lines) < 2:
        raise ModelError(f"{path}: no data rows")
    header, rows = lines[0], lines[1:]
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise ModelError(f"{path}: unparsed value ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise ModelError(f"{path}: rows do not match the {len(header)} names of the header")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: non-finite values")
    columns = {}
    for name in names:
        where = [k for k, word in enumerate(header) if word == name]
        if len(where) == 1:
            columns[name] = data[:, where[0]]
        elif len(where) == 2:
            columns[name] = data[:, where[0]] + 1j * data[:, where[1]]
        else:
            raise ModelError(f"{path}: vector {name} not found once or as one complex pair")
    return columns


def noise_by_block(path, circuit="xd"):
    """Output noise power density (V^2/Hz) of each block of one .noise point.

    ngspice prints each device's contribution as a root density, so powers add. The block is
    the instance below the circuit's own name; elements outside any block are the bench's."""
    groups = {}
    total = None
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    for line in lines:
        name, sep, value = line.partition(" = ")
        if not sep:
            continue
        name = name.strip()
        try:
            value = float(value)
        except ValueError as error:
            raise ModelError(f"{path}: unparsed value in {line!r}") from error
        if name == "onoise_spectrum":
            total = value ** 2
            continue
        if name.startswith("onoise.m."):
            if not name.rsplit(".", 1)[-1].startswith("msky130"):
                continue
            path_words = name.split(".")[2:]
        elif name.startswith("onoise_r."):
            if name.endswith("_thermal") or name.endswith("_1overf"):
                continue
            path_words = name.split(".")[1:]
        else:
            continue
        if path_words[0] != circuit:
            continue
        block = path_words[1] if len(path_words) > 2 else "bench"
        groups[block] = groups.get(block, 0.0) + value ** 2
    if total is None or not groups:
        raise ModelError(f"{path}: no output noise spectrum or no device contributions")
    if abs(sum(groups.values()) - total) > 0.01 * total:
        raise ModelError(f"{path}: device contributions add to {sum(groups.values()):g} V^2/Hz, "
                         f"not the output's {total:g}")
    return groups


def held_value(time, values, at, lookback, tolerance):
    """Value at time at, which must not differ by more than tolerance from lookback earlier."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise ModelError("time and values must be matching vectors")
    if np.any(np.diff(time) <= 0):
        raise ModelError("time is not increasing")
    if not (time[0] <= at - lookback and at <= time[-1]):
        raise ModelError(f"{at - lookback:g} to {at:g} s lies outside the run")
    now, before = np.interp([at, at - lookback], time, values)
    if not abs(now - before) <= tolerance:
        raise ModelError(f"still moving by {abs(now - before):g} over {lookback:g} s before {at:g} s")
    return float(now)


# HARMONICS
def harmonics(time, signal, freq, count=5, start=0.0):
    """Phasors (cosine reference) of the first count harmonics of signal after start.

    One least-squares fit with an offset and a linear drift, over whole periods."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise ModelError("time and signal must be matching vectors")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ModelError("non-finite samples")
    if np.any(np.diff(time) <= 0):
        raise ModelError("time is not increasing")
    keep = time >= start
    periods = math.floor((time[-1] - start) * freq + 1e-6)
    if periods < 2 or np.count_nonzero(keep) < 20 * count * periods:
        raise ModelError(f"the window after {start:g} s holds {periods} periods, too few to fit")
    end = start + periods / freq
    keep &= time <= end + 1e-15
    t = time[keep] - start
    columns = [np.ones_like(t), t]
    for k in range(1, count + 1):
        columns += [np.cos(2 * np.pi * k * freq * t), np.sin(2 * np.pi * k * freq * t)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), signal[keep], rcond=None)
    return np.array([complex(coefficients[2 * k], -coefficients[2 * k + 1])
                     for k in range(1, count + 1)])


def signed_harmonics(phasors):
    """Real coefficients c_k of cos(k theta) that a memoryless stage would give, taking the
    fundamental's phase as theta's origin (so c_1 is positive)."""
    phase = np.angle(phasors[0])
    return np.array([(p * np.exp(-1j * (k + 1) * phase)).real for k, p in enumerate(phasors)])


# THIRD-ORDER COEFFICIENT
CUBIC_FIT_TOLERANCE = 0.15      # largest share by which the fit may miss a third harmonic


def cubic_fit(amplitudes, first, third):
    """a1 and a3 of y = a1 x + a3 x^3 + a5 x^5 from single-tone levels.

    amplitudes are the tone's peak values at the stage's input; first and third are the signed
    cosine coefficients of the output's fundamental and third harmonic. The third harmonic is
    a3 x^3 / 4 + 5 a5 x^5 / 16, so c3 / x^3 is a line in x^2 whose intercept gives a3; a1
    follows from the lowest level with the higher terms removed. The fit must meet every
    third harmonic within CUBIC_FIT_TOLERANCE."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    first = np.asarray(first, dtype=float)
    third = np.asarray(third, dtype=float)
    if amplitudes.ndim != 1 or len(amplitudes) < 3 or not (
            amplitudes.shape == first.shape == third.shape):
        raise ModelError("a cubic fit needs three or more levels with a fundamental and a third each")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(first))
            and np.all(np.isfinite(third))):
        raise ModelError("non-finite level or harmonic")
    order = np.argsort(amplitudes)
    amplitudes, first, third = amplitudes[order], first[order], third[order]
    if np.any(np.diff(amplitudes) <= 0) or amplitudes[0] <= 0:
        raise ModelError("levels must be positive and distinct")
    slope, intercept = np.polyfit(amplitudes ** 2, third / amplitudes ** 3, 1)
    a3, a5 = 4 * intercept, 16 / 5 * slope
    fitted = a3 * amplitudes ** 3 / 4 + 5 * a5 * amplitudes ** 5 / 16
    miss = np.abs(fitted - third) / np.maximum(np.abs(third), 1e-300)
    if np.max(miss) > CUBIC_FIT_TOLERANCE:
        raise ModelError(f"the third harmonic misses a3 x^3 + a5 x^5 by {100 * np.max(miss):.0f} %")
    x = amplitudes[0]
    a1 = float(first[0] / x - 0.75 * a3 * x ** 2 - 0.625 * a5 * x ** 4)
    if a1 <= 0:
        raise ModelError("the fundamental's coefficient is not positive")
    return a1, float(a3), float(a5)


def iip3_amplitude(a1, a3):
    """Input peak amplitude of each of two tones at which IM3 would equal the tone."""
    if a3 == 0 or not math.isfinite(a3) or not math.isfinite(a1):
        raise ModelError("IIP3 needs a finite, non-zero third-order coefficient")
    return math.sqrt(4 / 3 * abs(a1 / a3))


def available_dbm(open_circuit_amplitude, ohms=50.0):
    """Power in dBm that a source of this open-circuit peak amplitude makes available."""
    if not open_circuit_amplitude > 0:
        raise ModelError(f"amplitude {open_circuit_amplitude} is not positive")
    return 10 * math.log10(open_circuit_amplitude ** 2 / (8 * ohms) / 1e-3)


def open_circuit_amplitude(dbm, ohms=50.0):
    return math.sqrt(8 * ohms * 1e-3 * 10 ** (dbm / 10))
