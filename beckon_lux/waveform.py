# Waveform helpers

from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError

EDGE_SLOPE_TIME = 1e-3
EDGE_MIN_FRACTION = 0.1


@dataclass
class Edge:
    start: float
    end: float


def check_time(time):
    if time.size < 2 or not np.all(np.diff(time) >= 0) or not time[-1] > time[0]:
        raise MeasurementError("the time scale does not rise")
    return time


def find_edges(time, light, label):
    span = np.ptp(light)
    if not span > 0:
        raise MeasurementError(f"{label} has no edge")

    # Count an interval as moving when light changes faster than its whole span per millisecond
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        slope = np.abs(np.diff(light)) / np.diff(time)
    moving = np.nan_to_num(slope, nan=0.0) > span / EDGE_SLOPE_TIME

    # Group moving intervals into edges
    padded = np.concatenate(([False], moving, [False])).astype(int)
    starts = np.nonzero(np.diff(padded) == 1)[0]
    ends = np.nonzero(np.diff(padded) == -1)[0]
    edges = []
    for start, end in zip(starts, ends):
        if abs(light[end] - light[start]) >= EDGE_MIN_FRACTION * span:
            edges.append(Edge(time[start], time[end]))
    if not edges:
        raise MeasurementError(f"{label} has no edge")
    return edges


def window_mean(time, values, start, stop, label):
    if start < time[0] or stop > time[-1] or not stop > start:
        raise MeasurementError(f"{label} needs data from {start * 1e6:.3f} to {stop * 1e6:.3f} us, the run covers {time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us")
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return np.trapezoid(samples, times) / (stop - start)


def settle_time(time, deviation, limit, start, label):
    distance = np.abs(deviation)
    outside = np.nonzero(distance > limit)[0]
    if outside.size == 0:
        return start
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasurementError(f"{label} does not settle within {limit * 1e3:g} mV by the end of the run")

    # Interpolate where the distance comes back inside the limit
    fraction = (distance[last] - limit) / (distance[last] - distance[last + 1])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return max(crossing, start)


def log_crossing(frequency, values, level, index):
    low, high = values[index], values[index + 1]
    fraction = (level - low) / (high - low)
    logs = np.log10(frequency[index:index + 2])
    return 10 ** (logs[0] + fraction * (logs[1] - logs[0]))


def log_interp(frequency, values, at):
    return np.interp(np.log10(at), np.log10(frequency), values)


def decibels(response, label):
    magnitude = np.abs(response)
    if not np.all(magnitude > 0):
        raise MeasurementError(f"{label} has a zero magnitude")
    return 20 * np.log10(magnitude)


def phase_degrees(response):
    return np.degrees(np.unwrap(np.angle(response)))


def check_frequency(frequency, label):
    if frequency.size < 2 or not np.all(frequency > 0) or not np.all(np.diff(frequency) > 0):
        raise MeasurementError(f"{label} needs a rising positive frequency scale")


def midband_and_bandwidth(frequency, response, label):
    check_frequency(frequency, label)
    gain = decibels(response, label)
    phase = phase_degrees(response)

    # Find the mid band where the phase falls through zero
    falling = np.nonzero((phase[:-1] > 0) & (phase[1:] <= 0))[0]
    if falling.size == 0:
        raise MeasurementError(f"{label} phase never falls through 0 degrees")
    index = falling[0]
    middle = log_crossing(frequency, phase, 0.0, index)
    middle_gain = log_interp(frequency, gain, middle)

    # Find the first -3 dB point above the mid band
    target = middle_gain - 10 * np.log10(2)
    above = np.concatenate(([middle], frequency[index + 1:]))
    above_gain = np.concatenate(([middle_gain], gain[index + 1:]))
    below = np.nonzero(above_gain <= target)[0]
    if below.size == 0:
        raise MeasurementError(f"{label} gain never falls 3 dB below its mid band")
    bandwidth = log_crossing(above, above_gain, target, below[0] - 1)
    return middle, middle_gain, bandwidth


def loop_margins(frequency, loop, label):
    check_frequency(frequency, label)
    gain = decibels(loop, label)
    phase = phase_degrees(loop)

    # Reject an inverted loop gain, whose margin would read 180 degrees high
    if abs(phase[0]) > 90:
        raise MeasurementError(f"{label} starts at {phase[0]:.1f} degrees, not near 0")
    if gain[0] < 0:
        raise MeasurementError(f"{label} is below unity at the lowest frequency")

    falling = np.nonzero((gain[:-1] >= 0) & (gain[1:] < 0))[0]
    if falling.size == 0:
        raise MeasurementError(f"{label} never falls through unity gain")
    unity = log_crossing(frequency, gain, 0.0, falling[0])
    margin = 180 + log_interp(frequency, phase, unity)
    return margin, unity, gain[0]


def integrate_density(frequency, density, low, high, label):
    check_frequency(frequency, label)
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasurementError(f"{label} covers {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g} Hz")
    with np.errstate(over="ignore"):
        power = density ** 2
    if not np.all((power > 0) & np.isfinite(power)):
        raise MeasurementError(f"{label} has a zero or overflowing density")

    # Interpolate the band edges on log-log axes
    inside = (frequency > low) & (frequency < high)
    edges = np.exp(np.interp(np.log([low, high]), np.log(frequency), np.log(power)))
    freqs = np.concatenate(([low], frequency[inside], [high]))
    powers = np.concatenate(([edges[0]], power[inside], [edges[1]]))

    # Integrate each segment as a power law
    ratio = freqs[1:] / freqs[:-1]
    slope = np.log(powers[1:] / powers[:-1]) / np.log(ratio)
    exponent = slope + 1
    flat = np.abs(exponent) < 1e-9
    safe = np.where(flat, 1.0, exponent)
    segments = np.where(flat, powers[:-1] * freqs[:-1] * np.log(ratio), powers[:-1] * freqs[:-1] * (ratio ** safe - 1) / safe)
    return float(np.sum(segments))


def rising_crossing(time, values, label):
    above = np.nonzero(values >= 0)[0]
    if above.size == 0 or above[0] == 0:
        raise MeasurementError(f"{label} does not rise through its threshold")

    # Interpolate inside the interval that crosses
    first = above[0]
    fraction = -values[first - 1] / (values[first] - values[first - 1])
    return time[first - 1] + fraction * (time[first] - time[first - 1])
