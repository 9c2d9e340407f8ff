# Long-record measurements

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

from .__main__ import check_run_log, print_figures, raw_path, read_run_log
from .benches import ADAPTED_LIMIT, CHANNELS, channel_names, noise, pick_plot, step_response
from .errors import MeasurementError
from .rawfile import read_raw
from .waveform import check_time, find_edges, settle_time, window_mean

GAIN_FLOOR = 350.0
OVERSHOOT_CEILING = 25.0
REFERENCE_RANGE = (1.0, 100.0)
FIT_RANGE = (1.0, 10.0)
DARK_SHARE = 0.5
SINK_SHARE = 0.2
POINT_MARK = "static point"
UNIT_VARIANTS = ("drawn", "matched", "stacked")
UNIT_CURRENT = 0.5e-6
UNIT_DRAINS = (0.25, 0.75)
RECOVERY_LIMITS = (10e-3, 3e-3)
LEVEL_WINDOW = 100e-6
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def time_scale(level):
    if not level > 0:
        raise MeasurementError(f"the photocurrent {level:g} nA is not positive")
    return max(1.0, 1.0 / level)


def step_figures(plots):
    plot = pick_plot(plots, ["time", "light1"], single_point=False)
    level = float(plot.real("light1")[0])
    figures = dict(step_response(plots, None, time_scale(level)))
    return [
        ("level_na", level),
        ("gain_mv_dec", figures["gain_mv_dec"]),
        ("overshoot_pct", figures["overshoot_pct"]),
    ]


def vpr_figures(plots):
    operating = pick_plot(plots, ["load", "vpr"], single_point=True)

    # Take the amplifier current as the load unit less the sink unit, which copies a fifth of it
    load = abs(float(operating.real("load")[0]))
    if not load > 0:
        raise MeasurementError("the load unit carries no current")
    figures = [
        ("vpr_mv", 1e3 * float(operating.real("vpr")[0])),
        ("load_na", 1e9 * load),
        ("amplifier_na", 1e9 * load * (1 - SINK_SHARE)),
    ]
    return figures + step_figures(plots)


def ordered_sweep(light, label="light1"):
    light = np.asarray(light, dtype=float)
    if light.size < 3:
        raise MeasurementError(f"{label} has {light.size} points, at least 3 are needed")
    if not np.all(light > 0):
        raise MeasurementError(f"{label} is not positive over the sweep")
    if np.all(np.diff(light) > 0):
        return np.arange(light.size)
    if np.all(np.diff(light) < 0):
        return np.arange(light.size)[::-1]
    raise MeasurementError(f"{label} is not monotonic over the sweep")


def log_value(light, values, current):
    if not light[0] <= current <= light[-1]:
        raise MeasurementError(f"the sweep covers {light[0]:g} to {light[-1]:g} nA, not {current:g} nA")
    return float(np.interp(np.log10(current), np.log10(light), values))


def static_slope(light, vo):
    return np.gradient(vo, np.log10(light))


def dark_current(light, vo):
    """Photocurrent in nA below which the static slope falls under half its 1 to 100 nA value."""
    order = ordered_sweep(light)
    light, vo = np.asarray(light, dtype=float)[order], np.asarray(vo, dtype=float)[order]
    low, high = REFERENCE_RANGE
    reference = (log_value(light, vo, high) - log_value(light, vo, low)) / np.log10(high / low)
    if not reference > 0:
        raise MeasurementError(f"the output falls with the photocurrent from {low:g} to {high:g} nA")

    # Walk down from the reference range to the first point under the threshold
    threshold = DARK_SHARE * reference
    slope = static_slope(light, vo)
    under = np.nonzero((slope < threshold) & (light < low))[0]
    if under.size == 0:
        return None, reference
    index = under[-1]
    if index + 1 >= light.size:
        raise MeasurementError("the static slope is under half at the reference range")
    fraction = (threshold - slope[index]) / (slope[index + 1] - slope[index])
    logs = np.log10(light[index:index + 2])
    return float(10 ** (logs[0] + fraction * (logs[1] - logs[0]))), reference


def dark_equivalent(light, vo):
    """Photocurrent in nA at which the logarithm fitted from 1 to 10 nA meets the sweep's darkest output."""
    order = ordered_sweep(light)
    light, vo = np.asarray(light, dtype=float)[order], np.asarray(vo, dtype=float)[order]
    low, high = FIT_RANGE
    start = log_value(light, vo, low)
    slope = (log_value(light, vo, high) - start) / np.log10(high / low)
    if not slope > 0:
        raise MeasurementError(f"the output falls with the photocurrent from {low:g} to {high:g} nA")
    return float(low * 10 ** ((vo[0] - start) / slope))


def fallback_points(log):
    """Indices of the static points whose operating point ngspice reached by its transient fallback."""
    return {index for index, part in enumerate(log.split(POINT_MARK)[1:]) if "Transient op" in part}


def static_points(plots, log):
    """Adapted outputs of the static points, ordered by photocurrent, and the photocurrents dropped."""
    names = ["light1"] + [f"{prefix}{k}" for prefix in ("vo", "vf") for k in CHANNELS]
    points = [plot for plot in plots if plot.points == 1 and all(plot.has(name) for name in names)]
    if not points:
        raise MeasurementError(f"no operating point holds {' '.join(names)}")
    marked = log.count(POINT_MARK)
    if marked != len(points):
        raise MeasurementError(f"the run log marks {marked} static points, the raw file holds {len(points)}")

    # Drop points from the transient fallback or far from adaptation
    fallback = fallback_points(log)
    kept, dropped = [], []
    for index, plot in enumerate(points):
        light = float(plot.real("light1")[0])
        gap = max(abs(plot.real(f"vf{k}")[0] - plot.real(f"vo{k}")[0]) for k in CHANNELS)
        if index in fallback:
            dropped.append((light, "transient fallback"))
        elif gap > ADAPTED_LIMIT:
            dropped.append((light, f"vf - vo of {1e3 * gap:.0f} mV"))
        else:
            kept.append([light] + [float(plot.real(f"vo{k}")[0]) for k in CHANNELS])
    if len(kept) < 3:
        raise MeasurementError(f"{len(kept)} static points are adapted, at least 3 are needed")

    table = np.array(sorted(kept))
    ordered_sweep(table[:, 0])
    vectors = {"light1": table[:, 0]}
    vectors.update({f"vo{k}": table[:, k] for k in CHANNELS})
    return vectors, sorted(dropped)


def static_figures(plots, log):
    vectors, dropped = static_points(plots, log)
    light = vectors["light1"]
    darks, equivalents, references = [], [], []
    for k in CHANNELS:
        vo = vectors[f"vo{k}"]
        dark, reference = dark_current(light, vo)
        if dark is None:
            raise MeasurementError(f"the static slope of vo{k} stays above half down to {np.min(light):g} nA")
        darks.append(dark)
        references.append(reference)
        equivalents.append(dark_equivalent(light, vo))
    return [
        ("static_mv_dec", 1e3 * max(references)),
        ("dark_pa", 1e3 * max(darks)),
        ("dark_equivalent_pa", 1e3 * max(equivalents)),
        ("points", float(len(light))),
        ("dropped_points", float(len(dropped))),
    ]


def noise_spectrum(plots):
    """Frequency, output noise in V/rtHz and input-referred noise in A/rtHz of channel 1."""
    sweep = pick_plot(plots, ["frequency", "out1", "light1"], complex_data=True)
    spectrum = pick_plot(plots, ["frequency", "onoise_spectrum"])
    frequency = spectrum.real("frequency")
    if not np.allclose(sweep.real("frequency"), frequency, rtol=1e-9):
        raise MeasurementError("the AC sweep and the noise sweep have different frequencies")

    # Refer the output noise to the photocurrent, which the bench sets in nA per volt
    light = sweep.vector("light1")
    if np.any(light == 0):
        raise MeasurementError("light1 carries no AC drive")
    gain = np.abs(sweep.vector("out1") / light) * 1e9
    if np.any(gain == 0):
        raise MeasurementError("out1 does not respond to light1")
    output = spectrum.real("onoise_spectrum")
    return frequency, output, output / gain


def noise_figures(plots):
    operating = pick_plot(plots, ["light1"], single_point=True)
    level = float(operating.real("light1")[0])
    return [("level_na", level)] + noise(plots, None)


def unit_drain_figures(plots):
    # Read each unit's error at its reference's own drain level and at the ends of the output range
    levels = pick_plot(plots, [f"{name}_ref" for name in UNIT_VARIANTS], single_point=True)
    sweep = pick_plot(plots, ["drain"] + list(UNIT_VARIANTS), single_point=False)
    drain = sweep.real("drain")
    if not np.all(np.diff(drain) > 0):
        raise MeasurementError("the drain sweep does not rise")
    figures = []
    for name in UNIT_VARIANTS:
        error = 100 * (sweep.real(name) / UNIT_CURRENT - 1)
        reference = float(levels.real(f"{name}_ref")[0])
        points = [reference] + list(UNIT_DRAINS)
        if min(points) < drain[0] or max(points) > drain[-1]:
            raise MeasurementError(f"the drain sweep from {drain[0]:g} to {drain[-1]:g} V misses {name}'s levels")
        low, high = np.interp(UNIT_DRAINS, drain, error)
        figures += [
            (f"{name}_ref_mv", 1e3 * reference),
            (f"{name}_at_ref_pct", float(np.interp(reference, drain, error))),
            (f"{name}_low_pct", float(low)),
            (f"{name}_high_pct", float(high)),
            (f"{name}_change_pct", float(high - low)),
        ]
    return figures


def large_step_figures(plots):
    plot = pick_plot(plots, ["time", "vo1"] + channel_names("out", "light"), single_point=False)
    time = check_time(plot.real("time"))
    edges = find_edges(time, plot.real("light1"), "light1")
    if len(edges) != 2:
        raise MeasurementError(f"light1 has {len(edges)} edges, a step up and back has 2")
    rise, fall = edges[0].start, edges[1].start

    # Take the level before the step and the extremes while the light is high
    out = plot.real("out1")
    level = window_mean(time, out, rise - LEVEL_WINDOW, rise, "out1 before the step")
    high = (time >= rise) & (time <= fall)
    figures = [
        ("level_mv", 1e3 * level),
        ("out_peak_mv", 1e3 * np.max(out[high])),
        ("vo_peak_mv", 1e3 * np.max(plot.real("vo1")[high])),
    ]

    # Time the return to the level before the step
    for limit in RECOVERY_LIMITS:
        settled = settle_time(time, out - level, limit, fall, "out1 after the step back")
        figures.append((f"recover_{1e3 * limit:g}mv_ms", 1e3 * (settled - fall)))
    figures.append(("shift_mv", 1e3 * (out[-1] - level)))

    # Take the largest move of the other channels from their own level before the step
    moves = []
    for k in CHANNELS[1:]:
        other = plot.real(f"out{k}")
        before = window_mean(time, other, rise - LEVEL_WINDOW, rise, f"out{k} before the step")
        moves.append(np.max(np.abs(other[time >= rise] - before)))
    figures.append(("others_mv", 1e3 * max(moves)))
    return figures


def read_figures(text, source="the log"):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise MeasurementError(f"{source} prints {match[1]} as '{match[2]}', not a number") from None
        if not np.isfinite(value):
            raise MeasurementError(f"{source} prints {match[1]} as {match[2]}")
        figures[match[1]] = value
    if not figures:
        raise MeasurementError(f"{source} prints no figure")
    return figures


def read_table(path):
    """Rows of a record in doc/records, whose first line says how it was generated."""
    path = Path(path)
    try:
        with open(path, newline="") as stream:
            first = stream.readline()
            rows = list(csv.DictReader(stream))
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    if not first.startswith("#"):
        raise MeasurementError(f"{path} does not begin with its generated line")
    if not rows:
        raise MeasurementError(f"{path} holds no rows")
    return rows


def holds(gain, overshoot):
    return gain >= GAIN_FLOOR and overshoot <= OVERSHOOT_CEILING


def holding_range(rows):
    """Lowest and highest level of the longest unbroken run of levels where every binding row holds.

    rows are (level, gain, overshoot), with None for a missed run, which breaks the range.
    """
    ordered = sorted(rows, key=lambda row: row[0])
    best, current = None, []
    for level, gain, overshoot in ordered:
        if gain is not None and overshoot is not None and holds(gain, overshoot):
            current.append(level)
            if best is None or len(current) > len(best):
                best = list(current)
        else:
            current = []
    if best is None:
        return None
    return best[0], best[-1]


RECORDS = {
    "unit_drain": unit_drain_figures,
    "large_step": large_step_figures,
    "step_level": step_figures,
    "step_vpr": vpr_figures,
    "noise_level": noise_figures,
}
LOGGED_RECORDS = {
    "static_sweep": static_figures,
}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m beckon_lux.records")
    parser.add_argument("bench", choices=sorted(RECORDS) + sorted(LOGGED_RECORDS))
    parser.add_argument("--raw")
    options = parser.parse_args(arguments)

    def figures():
        path = raw_path(options.bench, options.raw)
        if options.bench in LOGGED_RECORDS:
            return LOGGED_RECORDS[options.bench](read_raw(path), read_run_log(path))
        check_run_log(path)
        return RECORDS[options.bench](read_raw(path))

    return print_figures(f"beckon_lux.records {options.bench}", figures)


if __name__ == "__main__":
    sys.exit(main())
