"""Two-tone intermodulation: tone powers from a transient and IIP3 from a level sweep."""

import math

import numpy as np

from measure import MeasureError

LOAD_OHMS = 50.0
SLOPE_TOLERANCE = 0.1      # share of the ideal slope, 1 for the tones and 3 for IM3


def dbm(amplitude, ohms=LOAD_OHMS):
    """Power in dBm of a sine of this peak amplitude across a resistor."""
    if not amplitude > 0:
        raise MeasureError(f"tone amplitude {amplitude} is not positive")
    return 10 * math.log10(amplitude ** 2 / (2 * ohms) / 1e-3)


def source_volts(power_dbm, ohms=LOAD_OHMS):
    """Open-circuit peak amplitude of a source that makes power_dbm available."""
    return 2 * math.sqrt(2 * ohms * 1e-3 * 10 ** (power_dbm / 10))


def products(f1, f2):
    """Frequencies of the least-squares basis: both tones, both IM3 products, and the
    second-order and fifth-order products that would otherwise leak into them."""
    return {
        "tone1": f1, "tone2": f2,
        "im3_low": 2 * f1 - f2, "im3_high": 2 * f2 - f1,
        "im5_low": 3 * f1 - 2 * f2, "im5_high": 3 * f2 - 2 * f1,
        "beat": f2 - f1, "sum": f1 + f2, "second1": 2 * f1, "second2": 2 * f2,
    }


def tone_amplitudes(time, signal, f1, f2):
    """Peak amplitude of each product in one window, by one least-squares fit with an offset."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 100:
        raise MeasureError("a tone fit needs matching time and signal of 100 points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("non-finite samples in the tone window")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not increasing")
    span = time[-1] - time[0]
    if span * abs(f2 - f1) < 0.99:
        raise MeasureError(f"a window of {span:g} s cannot separate tones {abs(f2 - f1):g} Hz apart")
    freqs = products(f1, f2)
    t = time - time[0]
    columns = [np.ones_like(t)]
    for freq in freqs.values():
        columns += [np.cos(2 * np.pi * freq * t), np.sin(2 * np.pi * freq * t)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), signal, rcond=None)
    return {name: float(math.hypot(coefficients[1 + 2 * k], coefficients[2 + 2 * k]))
            for k, name in enumerate(freqs)}


def point(input_dbm, amplitudes):
    """One sweep point in dBm at the load: the weaker tone and the stronger IM3 product."""
    tone = min(amplitudes["tone1"], amplitudes["tone2"])
    im3 = max(amplitudes["im3_low"], amplitudes["im3_high"])
    return {"input_dbm": float(input_dbm), "tone_dbm": dbm(tone), "im3_dbm": dbm(im3)}


def dbc(amplitudes, *names):
    """The strongest of the named products in dB relative to the weaker tone at the same node."""
    if not names:
        raise MeasureError("no product named")
    try:
        tone = min(float(amplitudes["tone1"]), float(amplitudes["tone2"]))
        product = max(float(amplitudes[name]) for name in names)
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"garbled product amplitudes: {error}") from error
    if not (math.isfinite(tone) and math.isfinite(product) and tone > 0 and product > 0):
        raise MeasureError(f"product {product} against tone {tone} has no level in dB")
    return 20 * math.log10(product / tone)


def local_slopes(x, y):
    return np.diff(y) / np.diff(x)


def fit_iip3(points):
    """IIP3 from a level sweep, fitting a 1:1 line to the tone and a 3:1 line to IM3.

    Only the longest run of adjacent levels over which every local slope stays within
    SLOPE_TOLERANCE of 1 (tone) and 3 (IM3) is used, so a sweep with no such run of at least
    three levels fails. Returns the IIP3, the OIP3, the small-signal gain and the range used."""
    if len(points) < 3:
        raise MeasureError(f"{len(points)} sweep points, at least three are needed")
    try:
        rows = sorted((float(p["input_dbm"]), float(p["tone_dbm"]), float(p["im3_dbm"]))
                      for p in points)
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"garbled sweep point: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError("non-finite value in the sweep")
    pin, tone, im3 = data.T
    if np.any(np.diff(pin) <= 0):
        raise MeasureError("the sweep repeats an input level")

    tone_ok = np.abs(local_slopes(pin, tone) - 1) <= SLOPE_TOLERANCE
    im3_ok = np.abs(local_slopes(pin, im3) - 3) <= 3 * SLOPE_TOLERANCE
    good = tone_ok & im3_ok
    best, start, run = (0, 0), 0, 0
    for k, ok in enumerate(good):
        run = run + 1 if ok else 0
        if run == 1:
            start = k
        if run > best[0]:
            best = (run, start)
    if best[0] < 2:
        raise MeasureError("no three adjacent levels hold both the 1:1 and the 3:1 slope")
    first, last = best[1], best[1] + best[0]
    span = slice(first, last + 1)

    gain = float(np.mean(tone[span] - pin[span]))
    im3_offset = float(np.mean(im3[span] - 3 * pin[span]))
    iip3 = (gain - im3_offset) / 2
    return {
        "iip3_dbm": iip3,
        "oip3_dbm": iip3 + gain,
        "gain_db": gain,
        "fit_from_dbm": float(pin[first]),
        "fit_to_dbm": float(pin[last]),
        "tone_from_dbm": float(tone[first]),
        "tone_to_dbm": float(tone[last]),
    }
