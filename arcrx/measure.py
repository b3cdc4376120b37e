"""Figures of the arcrx benches, computed from ngspice waveforms and spectra."""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """The input cannot give the figure: missing, garbled, too short, or the circuit never did what is measured."""


def read_table(path, columns):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    lines = path.read_text().split("\n")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise MeasureError(f"{path}:{number} is not a row of numbers: {line[:60]!r}") from None
    if not rows:
        raise MeasureError(f"{path} holds no data")
    if any(len(row) != columns for row in rows):
        raise MeasureError(f"{path} should have {columns} columns in every row")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return table.T


def _ascending(x, name):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or len(x) < 2 or np.any(np.diff(x) <= 0):
        raise MeasureError(f"{name} must be a strictly ascending series of two or more points")
    return x


def _crossing(x, y, level):
    """First x where y, falling, passes level, by linear interpolation; None if it never does."""
    below = np.nonzero(y < level)[0]
    if len(below) == 0:
        return None
    k = below[0]
    if k == 0:
        return x[0]
    share = (y[k - 1] - level) / (y[k - 1] - y[k])
    return x[k - 1] + share * (x[k] - x[k - 1])


# transimpedance

def magnitude_at(frequency, response, at):
    frequency = _ascending(frequency, "frequency")
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep")
    return float(np.interp(math.log(at), np.log(frequency), np.abs(np.asarray(response))))


def bandwidth(frequency, response, reference=100e6):
    """(-3 dB frequency above the reference, peaking in dB above the reference value)."""
    frequency = _ascending(frequency, "frequency")
    magnitude = np.abs(np.asarray(response))
    midband = magnitude_at(frequency, response, reference)
    if midband <= 0:
        raise MeasureError("the response is zero at the reference frequency")
    above = frequency >= reference
    edge = _crossing(frequency[above], magnitude[above], midband / math.sqrt(2))
    if edge is None:
        raise MeasureError("the response never falls 3 dB below its reference within the sweep")
    peaking = 20 * math.log10(max(magnitude[above].max(), midband) / midband)
    return float(edge), peaking


def db(value):
    return 20 * math.log10(abs(value))


def worst_ratio(frequency, ratio, band):
    """(largest |ratio| from band[0] to band[1] in dB, the frequency where it occurs)."""
    low, high = band
    if not low <= high:
        raise MeasureError("the band's edges are in the wrong order")
    edges = [magnitude_at(frequency, ratio, edge) for edge in band]
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(ratio))
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate([[low], frequency[inside], [high]])
    levels = np.concatenate([[edges[0]], magnitude[inside], [edges[1]]])
    if np.any(levels <= 0):
        raise MeasureError("the ratio is zero inside the band, so it has no level in dB")
    k = int(np.argmax(levels))
    return db(levels[k]), float(points[k])


# noise

def band_noise(frequency, density, low=100e6, high=5e9):
    """Root of the mean of density squared over low to high: the band-averaged spot noise, in density's unit."""
    frequency = _ascending(frequency, "frequency")
    density = np.asarray(density, dtype=float)
    if len(density) != len(frequency):
        raise MeasureError("frequency and density differ in length")
    if frequency[0] > low * 1.0001 or frequency[-1] < high * 0.9999:
        raise MeasureError(f"the spectrum from {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    if np.any(density < 0):
        raise MeasureError("a noise density is negative")
    grid = np.geomspace(low, high, 2001)
    power = np.interp(np.log(grid), np.log(frequency), density ** 2)
    return math.sqrt(np.trapezoid(power, grid) / (high - low))


# compression

def compression_point(inputs, outputs, drop_db=1.0):
    """Input amplitude at which the gain has fallen drop_db below the small-signal gain of the smallest input."""
    inputs = _ascending(inputs, "input amplitudes")
    outputs = np.abs(np.asarray(outputs, dtype=float))
    if len(outputs) != len(inputs) or np.any(outputs <= 0):
        raise MeasureError("each input amplitude needs a positive output amplitude")
    loss = 20 * np.log10(outputs / inputs) - 20 * math.log10(outputs[0] / inputs[0])
    point = _crossing(np.log(inputs), loss, -drop_db)
    if point is None:
        raise MeasureError(f"the gain never falls {drop_db:g} dB within the amplitudes run")
    return math.exp(point)


def fundamental(time, value, frequency, cycles):
    """Amplitude of the component at frequency over the last whole cycles of the record."""
    time = _ascending(time, "time")
    span = cycles / frequency
    if time[-1] - time[0] < span * 0.999:
        raise MeasureError(f"the record is shorter than {cycles} cycles")
    grid = np.linspace(time[-1] - span, time[-1], 64 * cycles, endpoint=False)
    samples = np.interp(grid, time, np.asarray(value, dtype=float))
    phase = 2 * math.pi * frequency * grid
    return 2 * abs(np.mean(samples * np.exp(-1j * phase)))


# data

def prbs7(count, seed=0x7F):
    """Bits of x^7 + x^6 + 1, as the bench source sends them."""
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        bits.append((state >> 6) & 1)
        state = ((state << 1) | bit) & 0x7F
    return np.array(bits)


def eye(time, value, bits, period, start, threshold=0.0, latency_bits=16):
    """(vertical opening in % of the swing, bit errors, swing) of an NRZ record that carries bits from time start.

    The sampling phase and the channel's latency (whole bits up to latency_bits) are those that give the widest
    opening. The decision threshold is fixed, as a receiver's is, so an offset or an inverted signal shows as errors.
    """
    time = _ascending(time, "time")
    value = np.asarray(value, dtype=float)
    bits = np.asarray(bits)
    count = int((time[-1] - start) / period) - latency_bits - 1
    if count < 16:
        raise MeasureError("the record holds fewer than 16 bits after its start and latency")
    best = None
    for phase in np.linspace(0, period, 40, endpoint=False):
        for latency in range(latency_bits + 1):
            instants = start + (np.arange(count) + latency) * period + phase
            samples = np.interp(instants, time, value)
            sent = bits[:count].astype(bool)
            if sent.all() or not sent.any():
                raise MeasureError("the pattern needs both ones and zeros")
            ones, zeros = samples[sent], samples[~sent]
            swing = ones.mean() - zeros.mean()
            opening = ones.min() - zeros.max()
            errors = int(np.sum(sent != (samples > threshold)))
            score = (errors, -opening)
            if best is None or score < best[0]:
                best = (score, opening, swing, errors)
    _, opening, swing, errors = best
    if swing <= 0:
        return 0.0, errors, swing
    return max(0.0, 100 * opening / swing), errors, swing


# loop

NO_LOOP = -180.0


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees of a return ratio T, where negative feedback means T(0) > 0 (or -90 degrees for an integrator).

    The phase at the lowest frequency is taken in (-355, +5] degrees, so a loop whose feedback is positive there
    reads 180 degrees lower than a negative-feedback one and its margin comes out negative. A loop whose gain is not
    above unity even at the lowest frequency does not regulate (it is latched or dead) and reads NO_LOOP. A loop gain
    that never falls to unity within the sweep raises MeasureError.
    """
    frequency = _ascending(frequency, "frequency")
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if len(loop_gain) != len(frequency):
        raise MeasureError("frequency and loop gain differ in length")
    if abs(loop_gain[0]) <= 1:
        return NO_LOOP
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    start = (phase[0] - 5) % 360 - 355
    phase += start - phase[0]
    magnitude = np.abs(loop_gain)
    if not np.any(magnitude < 1):
        raise MeasureError("the loop gain never falls to unity within the sweep")
    k = int(np.nonzero(magnitude < 1)[0][0])
    share = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    crossing_phase = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 180 + crossing_phase


def settling_time(time, differential, ctrl, supply_current, operating_current, window, tolerance=0.01, share=0.02):
    """First time after which the output stays within tolerance of zero, ctrl inside window, and the supply current
    within share of its operating-point value, to the end of the record. MeasureError if that never holds."""
    time = _ascending(time, "time")
    arrays = [np.asarray(series, dtype=float) for series in (differential, ctrl, supply_current)]
    if any(len(series) != len(time) for series in arrays):
        raise MeasureError("the series differ in length")
    if not operating_current > 0:
        raise MeasureError("the operating-point supply current must be positive")
    differential, ctrl, supply_current = arrays
    good = ((np.abs(differential) <= tolerance) & (ctrl >= window[0]) & (ctrl <= window[1])
            & (np.abs(supply_current - operating_current) <= share * operating_current))
    if not good[-1]:
        raise MeasureError("the channel has not settled at the end of the record")
    bad = np.nonzero(~good)[0]
    return float(time[0] if len(bad) == 0 else time[bad[-1] + 1])
