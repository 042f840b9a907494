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


# SECOND AND THIRD ORDER
def injected_currents(transfer, voltages):
    """Currents into the drain nodes that give these voltages there, transfer[i][j] being the
    voltage at drain i per ampere into drain j."""
    transfer = np.asarray(transfer, dtype=complex)
    voltages = np.asarray(voltages, dtype=complex)
    if transfer.ndim != 2 or transfer.shape[0] != transfer.shape[1] or voltages.shape != transfer.shape[:1]:
        raise ModelError("a square transfer matrix and one voltage a drain are needed")
    if not (np.all(np.isfinite(transfer)) and np.all(np.isfinite(voltages))):
        raise ModelError("non-finite transfer or voltage")
    if np.linalg.cond(transfer) > 1e9:
        raise ModelError("the drains' transfer matrix is singular")
    return np.linalg.solve(transfer, voltages)


LEVEL_FIT_TOLERANCE = 0.15      # largest miss of the line, as a share of the scale


def level_intercept(amplitudes, values, scale=None):
    """Coefficient at zero level from its values at three or more levels.

    The order two above moves a coefficient with the square of the amplitude, so the values are
    fitted by a line in amplitude^2. The line must meet each value within LEVEL_FIT_TOLERANCE of
    scale, by default the largest value."""
    amplitudes = np.abs(np.asarray(amplitudes, dtype=complex))
    values = np.asarray(values, dtype=complex)
    if amplitudes.ndim != 1 or len(amplitudes) < 3 or values.shape != amplitudes.shape:
        raise ModelError("a level fit needs three or more levels with one value each")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(values))):
        raise ModelError("non-finite level or value")
    if np.any(amplitudes <= 0) or len(np.unique(amplitudes)) != len(amplitudes):
        raise ModelError("levels must be positive and distinct")
    basis = np.column_stack([np.ones_like(amplitudes), amplitudes ** 2])
    line, *_ = np.linalg.lstsq(basis, values, rcond=None)
    scale = np.max(np.abs(values)) if scale is None else scale
    miss = np.max(np.abs(basis @ line - values))
    if not miss <= LEVEL_FIT_TOLERANCE * scale:
        raise ModelError(f"the values miss a line in amplitude^2 by {miss:.3g}, "
                         f"more than {100 * LEVEL_FIT_TOLERANCE:.0f} % of {scale:.3g}")
    return complex(line[0])


def split_second_order(ratio_high, ratio_low, follow_high, follow_low):
    """NMOS and PMOS second-order coefficients (n2, p2) of a stage.

    ratio is 2 i2 / vn^2 from a tone above and a tone below the PMOS gate's high-pass, at which
    the PMOS gate follows the gate node by follow, so that ratio = n2 + p2 follow^2. Where both
    tones see the same share the split is not determined, and the least-norm solution keeps both
    ratios."""
    values = np.array([ratio_high, ratio_low], dtype=complex)
    matrix = np.array([[1, follow_high ** 2], [1, follow_low ** 2]], dtype=complex)
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(matrix))):
        raise ModelError("non-finite second-order ratio or PMOS gate share")
    (n2, p2), *_ = np.linalg.lstsq(matrix, values, rcond=1e-3)
    return complex(n2), complex(p2)


# TWO TONES
def two_tone_products(time, signal, f1, f2, start):
    """Peak amplitudes of the tones and of the lower and upper third-order products after start.

    One least-squares fit with an offset and a linear drift, which also holds the second-order
    and fifth-order products that would otherwise leak into them. The window must hold at least
    one period of the beat."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise ModelError("time and signal must be matching vectors")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ModelError("non-finite samples")
    if np.any(np.diff(time) <= 0):
        raise ModelError("time is not increasing")
    keep = time >= start
    span = time[-1] - start
    if span * abs(f2 - f1) < 0.999 or np.count_nonzero(keep) < 20 * span * max(f1, f2):
        raise ModelError(f"the window after {start:g} s cannot separate tones {abs(f2 - f1):g} Hz apart")
    t = time[keep] - start
    freqs = {"tone1": f1, "tone2": f2, "lower": 2 * f1 - f2, "upper": 2 * f2 - f1,
             "difference": f2 - f1, "sum": f1 + f2, "second1": 2 * f1, "second2": 2 * f2,
             "fifth_lower": 3 * f1 - 2 * f2, "fifth_upper": 3 * f2 - 2 * f1}
    columns = [np.ones_like(t), t]
    for freq in freqs.values():
        columns += [np.cos(2 * np.pi * freq * t), np.sin(2 * np.pi * freq * t)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), signal[keep], rcond=None)
    return {name: float(math.hypot(coefficients[2 + 2 * k], coefficients[3 + 2 * k]))
            for k, name in enumerate(freqs)}


SLOPE_TOLERANCE = 0.1           # share of the ideal slope, 1 for the tone and 3 for the product


def two_tone_iip3(levels_dbm, tone_dbm, product_dbm):
    """IIP3 in dBm from a level sweep, by a 1:1 line through the tone and a 3:1 line through the
    product, both against the level. Every step between adjacent levels must keep both slopes
    within SLOPE_TOLERANCE."""
    try:
        rows = np.array(sorted(zip(levels_dbm, tone_dbm, product_dbm, strict=True)), dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"garbled sweep: {error}") from error
    if rows.ndim != 2 or len(rows) < 3 or not np.all(np.isfinite(rows)):
        raise ModelError("a two-tone sweep needs three or more finite levels")
    level, tone, product = rows.T
    if np.any(np.diff(level) <= 0):
        raise ModelError("the sweep repeats a level")
    tone_slope = np.diff(tone) / np.diff(level)
    product_slope = np.diff(product) / np.diff(level)
    if np.any(np.abs(tone_slope - 1) > SLOPE_TOLERANCE) or np.any(
            np.abs(product_slope - 3) > 3 * SLOPE_TOLERANCE):
        raise ModelError(f"slopes {np.round(tone_slope, 2)} and {np.round(product_slope, 2)} "
                         "are not 1 and 3")
    return float(np.mean(level + (tone - product) / 2))


def available_dbm(open_circuit_amplitude, ohms=50.0):
    """Power in dBm that a source of this open-circuit peak amplitude makes available."""
    if not open_circuit_amplitude > 0:
        raise ModelError(f"amplitude {open_circuit_amplitude} is not positive")
    return 10 * math.log10(open_circuit_amplitude ** 2 / (8 * ohms) / 1e-3)


def open_circuit_amplitude(dbm, ohms=50.0):
    return math.sqrt(8 * ohms * 1e-3 * 10 ** (dbm / 10))
