"""Figures of the sloop-front benches, computed from the tables that the decks write."""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0


class MeasureError(Exception):
    pass


# TABLES

def read_table(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    header, rows = lines[0], lines[1:]
    if len(header) != columns:
        raise MeasureError(f"{path}: {len(header)} columns, expected {columns}")
    try:
        data = np.array([[float(value) for value in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line: {error}") from error
    if data.ndim != 2 or data.shape[1] != columns:
        raise MeasureError(f"{path}: ragged rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: scale is not increasing")
    return data


def complex_columns(data):
    """Scale and the complex vectors that follow it as real, imaginary pairs."""
    return data[:, 0], [data[:, k] + 1j * data[:, k + 1] for k in range(1, data.shape[1], 2)]


def band(freq, low, high):
    mask = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    if mask.sum() < 2:
        raise MeasureError(f"fewer than two points between {low:g} and {high:g} Hz")
    return mask


def db20(value):
    return 20 * np.log10(np.abs(value))


# S-PARAMETERS

def s21_min_db(freq, s21, low=0.3e9, high=1.0e9):
    return float(db20(s21[band(freq, low, high)]).min())


def s11_max_db(freq, s11, low=0.3e9, high=1.0e9):
    return float(db20(s11[band(freq, low, high)]).max())


def s12_max_db(freq, s12, low=0.3e9, high=1.0e9):
    return float(db20(s12[band(freq, low, high)]).max())


def f3db_ghz(freq, s21, low=0.3e9, high=1.0e9):
    """Upper edge where S21 falls 3 dB below its largest value in the band."""
    gain = db20(s21)
    reference = gain[band(freq, low, high)].max()
    above = np.nonzero(freq > high)[0]
    for k in above:
        if gain[k] < reference - 3.0:
            before = k - 1
            x0, x1 = math.log10(freq[before]), math.log10(freq[k])
            y0, y1 = gain[before] - reference + 3.0, gain[k] - reference + 3.0
            return 10 ** (x0 + (x1 - x0) * y0 / (y0 - y1)) / 1e9
    raise MeasureError("S21 never falls 3 dB below the band within the sweep")


def rollett(s11, s12, s21, s22):
    """Rollett K and the edge factor mu, point by point."""
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    mu = (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))
    return k, mu


def stability_min(freq, s11, s12, s21, s22, low=10e6, high=10e9):
    mask = band(freq, low, high)
    k, mu = rollett(s11[mask], s12[mask], s21[mask], s22[mask])
    return float(k.min()), float(mu.min())


# NOISE

def nf_db(input_noise_v2, source_ohms=50.0):
    """Noise figure from the input-referred density of a bench whose source resistor is noiseless.

    The source's own noise is referred to 290 K at every temperature."""
    if input_noise_v2 <= 0 or not math.isfinite(input_noise_v2):
        raise MeasureError(f"input noise {input_noise_v2} is not a positive density")
    source = 4 * BOLTZMANN * T0 * source_ohms
    return 10 * math.log10(1 + input_noise_v2 / source)


# LOOP GAIN

def tian_loop_gain(v1, i1, v2, i2):
    """Return ratio from the two runs of a Tian probe.

    Run 1 drives the series source (1 V), run 2 the shunt current source (1 A) into the
    load-side node. v is that node's voltage, i the current through the series source
    from the load side to the driver side. T is positive real for negative feedback."""
    d = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    return -1 / (1 - 1 / d)


def phase_margin(freq, loop):
    """Least phase margin over the unity crossings of the loop gain, and the peak gain.

    A loop that never reaches unity has no crossing and is given 180 degrees."""
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * round(phase[0] / 360)
    peak = float(magnitude.max())
    if magnitude[-1] >= 1:
        raise MeasureError("loop gain is still above unity at the end of the sweep")
    above = magnitude >= 1
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if len(crossings) == 0:
        return 180.0, peak
    margins = []
    for k in crossings:
        y0, y1 = math.log10(magnitude[k]), math.log10(magnitude[k + 1])
        share = y0 / (y0 - y1)
        at_unity = phase[k] + (phase[k + 1] - phase[k]) * share
        margins.append(180.0 + at_unity)
    return float(min(margins)), peak


# SETTLING

def time_series(time, signal, needs):
    """time and signal as arrays, checked to match, to hold three points or more and to have
    increasing time; needs names the measurement in the error."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 3:
        raise MeasureError(f"{needs} three points or more")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not increasing")
    return time, signal

def settle_time(time, signal, start, tolerance, level=None, floor=None, tail=200e-9):
    """Time from start after which signal stays within tolerance of its final value.

    A run that ends still moving (spread over the tail wider than the tolerance), or whose
    level ends below floor (an operating point that was never reached), counts as never
    settled and gives the whole time from start to the end of the run."""
    time, signal = time_series(time, signal, "settling needs matching time and signal of")
    if not 0 <= start < time[-1]:
        raise MeasureError(f"start {start:g} s lies outside the run")
    never = time[-1] - start
    if level is not None and floor is not None and float(np.asarray(level)[-1]) < floor:
        return never
    final = signal[-1]
    window = signal[time >= time[-1] - tail]
    if window.max() - window.min() > tolerance:
        return never
    outside = np.nonzero((np.abs(signal - final) > tolerance) & (time >= start))[0]
    if len(outside) == 0:
        return 0.0
    k = outside[-1]
    if k + 1 >= len(time):
        return never
    return float(time[k + 1] - start)


# SWITCHING

def switchings(time, drive, start=0.0, least_swing=0.2, band=0.2):
    """On and off transitions of a booster's drive from start to the end of the run.

    The drive is the gate voltage of the output device measured from its off rail, so it rises
    as the booster turns on. A transition is a crossing of the mid-level between the least and
    the greatest drive after start, with a band of that share of the swing around it so that
    noise is not counted. Counting begins once the drive has been off, which leaves out an
    output that starts on only because the run starts from zero nodes. A drive that never
    swings by least_swing volts did not switch."""
    time = np.asarray(time, dtype=float)
    drive = np.asarray(drive, dtype=float)
    if time.shape != drive.shape or time.size < 3:
        raise MeasureError("switching needs matching time and drive of three points or more")
    if not np.all(np.isfinite(drive)):
        raise MeasureError("drive has non-finite values")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not increasing")
    if not 0 <= start < time[-1]:
        raise MeasureError(f"start {start:g} s lies outside the run")
    wave = drive[time >= start]
    low, high = float(wave.min()), float(wave.max())
    swing = high - low
    if swing < least_swing:
        return 0
    off_below = low + swing * (0.5 - band / 2)
    on_above = low + swing * (0.5 + band / 2)
    state = None
    count = 0
    for value in wave:
        if value <= off_below:
            if state == "on":
                count += 1
            state = "off"
        elif value >= on_above and state is not None:
            if state == "off":
                count += 1
            state = "on"
    return count


# BOOSTER WINDOW

def rest_point(sweep, current):
    """Swept input at which the forcing source carries no current, the AC-coupled input's rest."""
    sweep = np.asarray(sweep, dtype=float)
    current = np.asarray(current, dtype=float)
    sign = np.sign(current)
    changes = np.nonzero(sign[:-1] * sign[1:] < 0)[0]
    if len(changes) != 1:
        raise MeasureError(f"forcing current changes sign {len(changes)} times, expected once")
    k = changes[0]
    return float(sweep[k] + (sweep[k + 1] - sweep[k]) * current[k] / (current[k] - current[k + 1]))


def log_at(sweep, current, at):
    """Current at one point of the sweep, interpolated on a log scale."""
    floor = 1e-15
    return float(np.exp(np.interp(at, sweep, np.log(np.maximum(np.abs(current), floor)))))


def trip_margin(sweep, gate, current, rest, below, threshold):
    """Distance in gate voltage from rest to where a booster's output reaches threshold.

    sweep rises, gate is the detector's gate voltage at each point, current the booster's output
    current, rest the sweep value at rest. A booster acting below rest (a source) is searched
    downward, one acting above (a sink) upward. The margin is positive while the booster is off
    at rest and negative by the distance to its turn-off when it already conducts there."""
    sweep = np.asarray(sweep, dtype=float)
    gate = np.asarray(gate, dtype=float)
    size = np.log(np.maximum(np.abs(np.asarray(current, dtype=float)), 1e-15))
    if not sweep[0] < rest < sweep[-1]:
        raise MeasureError(f"rest {rest:g} lies outside the sweep")
    gate_rest = float(np.interp(rest, sweep, gate))
    level = math.log(threshold)
    size_rest = float(np.interp(rest, sweep, size))
    conducting = size_rest >= level
    downward = below != conducting
    index = np.arange(len(sweep))
    order = index[sweep < rest][::-1] if downward else index[sweep > rest]
    previous_gate, previous_size = gate_rest, size_rest
    for k in order:
        if (size[k] >= level) != conducting:
            share = (level - previous_size) / (size[k] - previous_size)
            trip = previous_gate + (gate[k] - previous_gate) * share
            return (gate_rest - trip) if below else (trip - gate_rest)
        previous_gate, previous_size = gate[k], size[k]
    raise MeasureError("the booster never crosses its threshold within the sweep")


# WAVEFORMS

def crossings(time, signal, level, rising=True):
    """Times at which signal crosses level in one direction, by linear interpolation."""
    signal = np.asarray(signal, dtype=float) - level
    if rising:
        index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    else:
        index = np.nonzero((signal[:-1] > 0) & (signal[1:] <= 0))[0]
    t0, t1 = time[index], time[index + 1]
    y0, y1 = signal[index], signal[index + 1]
    return t0 + (t1 - t0) * y0 / (y0 - y1)


def first_after(times, start):
    later = [t for t in times if t > start]
    if not later:
        raise MeasureError(f"no edge after {start:g} s")
    return later[0]


def edges_between(edges, start, stop):
    """Number of edges in the half-open span (start, stop]."""
    edges = np.asarray(edges)
    return int(((edges > start) & (edges <= stop)).sum())


def window(time, start, stop, least=3):
    mask = (time >= start) & (time <= stop)
    if mask.sum() < least:
        raise MeasureError(f"fewer than {least} points between {start:g} and {stop:g} s")
    return mask


def window_mean(time, signal, start, stop):
    """Time average by the trapezoid rule, which does not weight the simulator's dense steps."""
    mask = window(time, start, stop)
    return float(np.trapezoid(signal[mask], time[mask]) / (time[mask][-1] - time[mask][0]))


def tone_amplitude(time, signal, freq, start, stop):
    """Amplitude of one tone by a least-squares fit with an offset and a drift."""
    mask = window(time, start, stop, least=20)
    t = time[mask] - start
    basis = np.column_stack([np.cos(2 * np.pi * freq * t), np.sin(2 * np.pi * freq * t),
                             np.ones_like(t), t])
    coefficients, *_ = np.linalg.lstsq(basis, signal[mask], rcond=None)
    return float(math.hypot(coefficients[0], coefficients[1]))


def code_at(time, bits, at, threshold):
    """Integer code from the bit waveforms, least significant first, at one instant."""
    code = 0
    for weight, bit in enumerate(bits):
        if np.interp(at, time, bit) > threshold:
            code |= 1 << weight
    return code


def slope(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 2 or np.ptp(x) == 0:
        raise MeasureError("a slope needs two different codes")
    return float(np.polyfit(x, y, 1)[0])


def single_crossing(time, signal, level, rising=True):
    """Time of the one crossing of level in one direction; none or several fail."""
    found = crossings(time, signal, level, rising)
    if len(found) != 1:
        edge = "rising" if rising else "falling"
        raise MeasureError(f"{len(found)} {edge} crossings of {level:g}, expected one")
    return float(found[0])


# POWER-DOWN

def settled_mean(time, signal, stop, span, tolerance, floor=0.0):
    """Mean over the span that ends at stop, once the signal has settled.

    The mean over that span and over the span before it must agree within tolerance, a share of
    the later mean, plus floor. A signal that still moves by more fails, whichever way it moves."""
    time, signal = time_series(time, signal, "a settled mean needs matching time and signal of")
    if not (span > 0 and time[0] <= stop - 2 * span and stop <= time[-1]):
        raise MeasureError(f"two spans of {span:g} s before {stop:g} s do not fit in the run")
    late = window_mean(time, signal, stop - span, stop)
    early = window_mean(time, signal, stop - 2 * span, stop - span)
    if abs(late - early) > tolerance * abs(late) + floor:
        raise MeasureError(f"still moving: mean {early:g} then {late:g} over spans of {span:g} s")
    return late


# LARGE SIGNAL

def harmonic_amplitudes(time, signal, freq, start, stop, count=3):
    """Peak amplitudes of a tone and its harmonics up to count, by one least-squares fit with an offset.

    The window must hold at least ten periods of the tone and eight samples in each period of
    the highest harmonic."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise MeasureError("a harmonic fit needs matching time and signal")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("non-finite samples in the harmonic window")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not increasing")
    if not freq > 0 or count < 1:
        raise MeasureError(f"no harmonics of {freq:g} Hz up to {count}")
    mask = window(time, start, stop, least=20)
    t = time[mask] - start
    if (t[-1] - t[0]) * freq < 10:
        raise MeasureError(f"the window holds fewer than ten periods of {freq:g} Hz")
    if np.diff(t).max() > 1 / (8 * count * freq):
        raise MeasureError(f"samples too sparse for harmonic {count} of {freq:g} Hz")
    columns = [np.ones_like(t)]
    for harmonic in range(1, count + 1):
        columns += [np.cos(2 * np.pi * harmonic * freq * t), np.sin(2 * np.pi * harmonic * freq * t)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), signal[mask], rcond=None)
    return [float(math.hypot(coefficients[2 * k - 1], coefficients[2 * k])) for k in range(1, count + 1)]


def compression_point(levels, gains_db, drop=1.0, flat=0.25):
    """Input level at which the gain has fallen drop dB below the small-signal gain.

    The small-signal gain is the gain at the lowest level, which must agree with the next level
    within flat dB. The first fall through the line going up in level is interpolated linearly.
    Returns the level and the small-signal gain."""
    levels = np.asarray(levels, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    if levels.ndim != 1 or levels.shape != gains.shape or levels.size < 3:
        raise MeasureError("compression needs matching levels and gains, three or more")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(gains))):
        raise MeasureError("non-finite level or gain")
    order = np.argsort(levels)
    levels, gains = levels[order], gains[order]
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("a level is repeated")
    small = gains[0]
    if abs(gains[1] - small) > flat:
        raise MeasureError(f"gain moves {gains[1] - small:+.2f} dB between the two lowest levels, "
                           "so the lowest is not small-signal")
    line = small - drop
    below = np.nonzero(gains <= line)[0]
    if len(below) == 0:
        raise MeasureError(f"gain never falls {drop:g} dB within the sweep")
    k = below[0]
    share = (gains[k - 1] - line) / (gains[k - 1] - gains[k])
    return float(levels[k - 1] + (levels[k] - levels[k - 1]) * share), float(small)


def period_average(time, signal, period):
    """Running mean over one period, from one period after the start of the run."""
    time, signal = time_series(time, signal, "an average needs matching time and signal of")
    if not 0 < period < time[-1] - time[0]:
        raise MeasureError(f"period {period:g} s does not fit in the run")
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)])
    mask = time >= time[0] + period
    later = time[mask]
    return later, (integral[mask] - np.interp(later - period, time, integral)) / period


def burst_response(time, signal, start, stop, period, tolerance, quiet=50e-9, hold=100e-9, guard=5):
    """Move of a signal by a burst from start to stop, and the time it takes to come back.

    The signal is averaged over one period of the burst, leaving out guard periods after each
    edge. Its reference is the mean over the quiet span before start. The move is the signed largest departure from the reference after start,
    and the recovery the time from stop after which the average stays within tolerance of the
    reference. A run that is not back for at least hold before its end fails."""
    averaged_time, averaged = period_average(time, signal, period)
    if not (averaged_time[0] <= start - quiet and start < stop < averaged_time[-1]):
        raise MeasureError("the burst and its quiet span do not fit in the run")
    reference = window_mean(averaged_time, averaged, start - quiet, start)

    # the tone starts and dies away through the amplifier's delay, so the average is left out for
    # guard periods after each edge of the burst, where its window holds part of a period
    edges = ((averaged_time > start) & (averaged_time < start + guard * period)) | \
        ((averaged_time > stop) & (averaged_time < stop + guard * period))
    averaged_time, averaged = averaged_time[~edges], averaged[~edges]
    after = averaged_time >= start
    departure = averaged[after] - reference
    move = float(departure[np.argmax(np.abs(departure))])
    outside = np.nonzero((np.abs(averaged - reference) > tolerance) & (averaged_time >= stop))[0]
    back = stop if len(outside) == 0 else averaged_time[min(outside[-1] + 1, len(averaged_time) - 1)]
    if averaged_time[-1] - back < hold:
        raise MeasureError(f"not back within {tolerance * 1e3:g} mV for {hold * 1e9:g} ns before the end of the run")
    return move, float(back - stop)


# SUPPLY

def gain_at_db(freq, transfer, at):
    """Gain in dB at one frequency, interpolated on a log frequency scale."""
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep")
    return float(np.interp(math.log10(at), np.log10(freq), db20(transfer)))


def band_peak_db(freq, transfer, low, high):
    """Largest gain in dB within the band and the frequency where it occurs."""
    mask = band(freq, low, high)
    gain = db20(transfer[mask])
    k = int(np.argmax(gain))
    return float(gain[k]), float(freq[mask][k])


def ripple_limit_v(gain_db, spur_dbm, ohms=50.0):
    """RMS ripple at the supply that puts a spur of spur_dbm into the load through gain_db."""
    if not math.isfinite(gain_db):
        raise MeasureError(f"gain {gain_db} is not finite")
    return math.sqrt(ohms * 1e-3 * 10 ** (spur_dbm / 10)) / 10 ** (gain_db / 20)


def emit(name, value):
    print(f"{name} = {value:.6g}")
