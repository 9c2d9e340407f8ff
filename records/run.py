# Long records of the transistors

import argparse
import csv
import json
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from beckon_lux import model  # noqa: E402
from beckon_lux.errors import MeasurementError  # noqa: E402
from beckon_lux.rawfile import read_raw  # noqa: E402
from beckon_lux.benches import pick_plot  # noqa: E402
from beckon_lux.records import (GAIN_FLOOR, OVERSHOOT_CEILING, holding_range, holds, noise_spectrum,  # noqa: E402
                                read_figures, read_run_log, static_points)

CONFIG = "records/beckon_lux.toml"
CORNERS = ["tt_1p20V_27C", "ss_1p14V_0C", "ss_1p14V_70C", "ff_1p32V_70C"]
TYPICAL = CORNERS[0]
BUILD = Path("build/records")
RECORDS = Path("doc/records")
LEVELS = [0.1, 0.2, 0.3, 0.5, 1, 10, 100, 1000]
WAVE_LEVELS = {1: "step_1n", 100: "step_100n"}
NOISE_LEVELS = {1: "noise_1n", 100: "noise_100n"}
VPR_LEVELS = [0.1, 1]
VPR_PULLS = [-0.5, 0, 0.25, 0.5, 0.75]
SAMPLES = 30
WAVE_POINTS = 800
MODEL_LEVELS = np.logspace(-1, 3, 41)
MODEL_TERMS = ["qn", "qfb", "load", "buffer", "element"]
MODEL_CHIPS = 100000
MODEL_SEED = 20261224
SPREAD_LIMIT_MV = 15.0
HISTOGRAM_MV = np.arange(-60.0, 60.5, 1.0)


@dataclass
class Run:
    bench: str
    corner: str
    at: dict = field(default_factory=dict)
    samples: int = 0
    cores: int = 1
    figures: dict = field(default_factory=dict)
    folders: list = field(default_factory=list)
    netlist: str = ""
    miss: str = ""

    @property
    def name(self):
        parts = [self.bench, self.corner] + [f"{key}{value:g}" for key, value in self.at.items()]
        return ".".join(parts)

    @property
    def raw(self):
        return self.folders[0] / f"{self.bench}.raw"


def netlist_kind(folder):
    try:
        text = (folder / "cells.spice").read_text(errors="replace")
    except OSError:
        return "unknown"
    return "extracted cores" if "core4, extracted" in text else "schematic cores"


def simulate(run):
    out = BUILD / run.name
    command = ["signoff", "sim", CONFIG, run.bench, "-j", str(run.cores), "--corner", run.corner,
               "--samples", str(run.samples), "--out", str(out)]
    for key, value in run.at.items():
        command += ["--at", f"{key}={value:g}"]
    result = subprocess.run(command, capture_output=True, text=True)
    run.folders = sorted((out / "spec" / run.bench).glob(f"{run.corner}*"))

    # Accept exit 1, which a missed row of the sign-off gives while its figures still print
    if result.returncode not in (0, 1):
        tail = " ".join((result.stdout + result.stderr).split()[-20:])
        run.miss = f"signoff sim exited {result.returncode}: {tail}"
        return run
    expected = run.samples or 1
    if len(run.folders) != expected:
        run.miss = f"{len(run.folders)} run folders under {out}, {expected} expected"
        return run
    run.netlist = netlist_kind(run.folders[0])

    # Read the figures that the post step, or the command of a command bench, printed
    try:
        for folder in run.folders:
            log = folder / "post.log"
            if not log.is_file() and (folder / "command.log").is_file():
                log = folder / "command.log"
            figures = read_figures(log.read_text(errors="replace"), str(log))
            run.figures[folder.name] = figures
    except (OSError, MeasurementError) as error:
        run.miss = f"no figures: {error}"
        run.figures = {}
    return run


def simulate_all(runs, jobs):
    with ThreadPoolExecutor(jobs) as pool:
        for run in pool.map(simulate, runs):
            print(f"records: {run.name}: {run.miss or 'done, ' + run.netlist}", flush=True)
    return runs


def figure(run, name):
    if run.miss:
        return None
    return next(iter(run.figures.values()))[name]


def write_csv(path, title, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        stream.write(f"# {title}\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(header)
        for row in rows:
            writer.writerow(["" if value is None else value for value in row])
    print(f"records: wrote {path}")


def number(value, digits=4):
    return None if value is None else float(f"{value:.{digits}g}")


def netlists(runs):
    kinds = sorted({run.netlist for run in runs if run.netlist})
    return " and ".join(kinds) or "no netlist, every run missed"


def step_wave(run):
    """Channel 1's move from its level before the first edge, in mV, on an even time grid."""
    plot = pick_plot(read_raw(run.raw), ["time", "out1", "light1"], single_point=False)
    time, out = plot.real("time"), plot.real("out1")
    grid = np.linspace(time[0], time[-1], WAVE_POINTS + 1)
    return 1e6 * grid, 1e3 * (np.interp(grid, time, out) - out[0])


def write_waves(path, title, runs, label):
    waves = {}
    for run in runs:
        if run.miss:
            continue
        try:
            waves[label(run)] = step_wave(run)
        except MeasurementError as error:
            run.miss = f"waveform unreadable: {error}"
    if not waves:
        return
    time = next(iter(waves.values()))[0]
    header = ["time_us"] + [f"{name}_mv" for name in waves]
    rows = [[number(t, 6)] + [number(wave[1][index]) for wave in waves.values()] for index, t in enumerate(time)]
    write_csv(path, title, header, rows)


def intensity(jobs):
    runs = [Run("step_level", corner, {"level": level}) for corner in CORNERS for level in LEVELS]
    simulate_all(runs, jobs)

    # Write the step waveforms at 1 nA and 100 nA
    for level, name in WAVE_LEVELS.items():
        chosen = [run for run in runs if run.at["level"] == level]
        write_waves(RECORDS / f"{name}.csv",
                    f"Generated by records/run.py (make record-intensity) from the step_level bench at level={level:g} nA, "
                    f"{netlists(chosen)}, out1 from its level before the first edge, one column per corner",
                    chosen, lambda run: run.corner)

    # Tabulate gain and overshoot against the photocurrent
    rows = []
    for run in runs:
        gain, overshoot = figure(run, "gain_mv_dec"), figure(run, "overshoot_pct")
        held = None if run.miss else ("yes" if holds(gain, overshoot) else "no")
        rows.append([run.corner, run.at["level"], number(gain), number(overshoot), held, run.bench, run.netlist, run.miss])
    write_csv(RECORDS / "intensity.csv",
              f"Generated by records/run.py (make record-intensity) from the step_level bench, one run per level and corner, {netlists(runs)}",
              ["corner", "level_na", "gain_mv_dec", "overshoot_pct", "rows_hold", "bench", "netlist", "miss"], rows)

    # State the range where every binding row holds
    ranges = []
    print(f"records: every binding row holds (gain at least {GAIN_FLOOR:g} mV/dec, overshoot at most {OVERSHOOT_CEILING:g} %):")
    for corner in CORNERS:
        chosen = [run for run in runs if run.corner == corner]
        span = holding_range([(run.at["level"], figure(run, "gain_mv_dec"), figure(run, "overshoot_pct")) for run in chosen])
        missed = [f"{run.at['level']:g}" for run in chosen if run.miss]
        note = f"missed at {', '.join(missed)} nA" if missed else ""
        low, high = span if span else (None, None)
        ranges.append([corner, low, high, min(LEVELS), max(LEVELS), netlists(chosen), note])
        where = f"{low:g} nA to {high:g} nA" if span else "at no level"
        print(f"records:   {corner}: {where} (levels run {min(LEVELS):g} to {max(LEVELS):g} nA) {note}".rstrip())
    write_csv(RECORDS / "intensity_range.csv",
              f"Generated by records/run.py (make record-intensity) from the step_level runs of intensity.csv, {netlists(runs)}",
              ["corner", "lowest_na", "highest_na", "lowest_run_na", "highest_run_na", "netlist", "miss"], ranges)
    return runs


def static(jobs):
    runs = simulate_all([Run("static_sweep", corner) for corner in CORNERS], jobs)

    # Write the transfer curve of channel 1, a blank where a point was dropped
    curves, dropped = {}, {}
    for run in runs:
        if run.miss:
            continue
        try:
            vectors, dropped[run.corner] = static_points(read_raw(run.raw), read_run_log(run.raw))
        except MeasurementError as error:
            run.miss = f"points unreadable: {error}"
            continue
        curves[run.corner] = {number(light, 6): 1e3 * vo for light, vo in zip(vectors["light1"], vectors["vo1"])}
    if curves:
        lights = sorted(set().union(*curves.values()))
        rows = [[light] + [number(curve.get(light), 6) for curve in curves.values()] for light in lights]
        write_csv(RECORDS / "static.csv",
                  f"Generated by records/run.py (make record-static) from the static_sweep bench, switch open, {netlists(runs)}, "
                  "vo1 in mV, one column per corner, blank where the point took the transient fallback",
                  ["light_na"] + [f"{corner}_mv" for corner in curves], rows)

    # Tabulate the dark current at each corner
    rows = []
    for run in runs:
        points = ", ".join(f"{light:.3g} nA ({reason})" for light, reason in dropped.get(run.corner, []))
        rows.append([run.corner, number(figure(run, "static_mv_dec")), number(figure(run, "dark_pa")),
                     number(figure(run, "dark_equivalent_pa")), points, run.bench, run.netlist, run.miss])
        if not run.miss:
            print(f"records: {run.corner}: dark current {figure(run, 'dark_pa'):.3g} pA where the static slope falls to half, "
                  f"{figure(run, 'dark_equivalent_pa'):.3g} pA from the 1 to 10 nA logarithm at the darkest point; "
                  f"{len(dropped.get(run.corner, []))} points dropped")
    write_csv(RECORDS / "dark_current.csv",
              f"Generated by records/run.py (make record-static) from the static_sweep bench, worst of four channels, {netlists(runs)}",
              ["corner", "static_mv_dec", "dark_pa", "dark_equivalent_pa", "dropped_points", "bench", "netlist", "miss"], rows)
    return runs


def noise(jobs):
    runs = simulate_all([Run("noise_level", TYPICAL, {"level": level}) for level in NOISE_LEVELS], jobs)

    # Write each spectrum
    for run in runs:
        if run.miss:
            continue
        name = NOISE_LEVELS[run.at["level"]]
        try:
            frequency, output, referred = noise_spectrum(read_raw(run.raw))
        except MeasurementError as error:
            run.miss = f"spectrum unreadable: {error}"
            continue
        contrast = 100 * referred / (1e-9 * run.at["level"])
        rows = [[number(f, 6), number(o), number(i), number(c)] for f, o, i, c in zip(frequency, output, referred, contrast)]
        write_csv(RECORDS / f"{name}.csv",
                  f"Generated by records/run.py (make record-noise) from the noise_level bench at level={run.at['level']:g} nA, "
                  f"{run.corner}, {run.netlist}, out1 with the photocurrent's shot noise",
                  ["frequency_hz", "output_v_rthz", "input_a_rthz", "contrast_pct_rthz"], rows)

    # Tabulate the integrated noise
    rows = [[run.corner, run.at["level"], number(figure(run, "noise_pct")), number(figure(run, "bw_khz")),
             run.bench, run.netlist, run.miss] for run in runs]
    for run in runs:
        if not run.miss:
            print(f"records: {run.at['level']:g} nA at {run.corner}: noise {figure(run, 'noise_pct'):.3g} % of contrast "
                  f"from 1 Hz to ten times the bandwidth of {figure(run, 'bw_khz'):.3g} kHz")
    write_csv(RECORDS / "noise.csv",
              f"Generated by records/run.py (make record-noise) from the noise_level bench, {netlists(runs)}, "
              "input-referred contrast noise from 1 Hz to ten times the bandwidth",
              ["corner", "level_na", "noise_pct", "bw_khz", "bench", "netlist", "miss"], rows)
    return runs


def vpr(jobs):
    runs = [Run("step_vpr", corner, {"level": level, "pull": pull}) for level in VPR_LEVELS for corner in CORNERS for pull in VPR_PULLS]
    simulate_all(runs, jobs)

    # Write the step waveforms at the lowest level and the typical corner
    chosen = [run for run in runs if run.corner == TYPICAL and run.at["level"] == min(VPR_LEVELS)]
    write_waves(RECORDS / "step_vpr.csv",
                f"Generated by records/run.py (make record-vpr) from the step_vpr bench at level={min(VPR_LEVELS):g} nA, {TYPICAL}, "
                f"{netlists(chosen)}, out1 from its level before the first edge, one column per current pulled into vpr",
                chosen, lambda run: f"pull{run.at['pull']:g}ua")

    rows = []
    for run in runs:
        rows.append([run.corner, run.at["level"], run.at["pull"], number(figure(run, "vpr_mv")), number(figure(run, "load_na")),
                     number(figure(run, "amplifier_na")), number(figure(run, "gain_mv_dec")), number(figure(run, "overshoot_pct")),
                     run.bench, run.netlist, run.miss])
        if not run.miss:
            print(f"records: {run.corner} {run.at['level']:g} nA, {run.at['pull']:g} uA into vpr: amplifier "
                  f"{figure(run, 'amplifier_na'):.3g} nA, overshoot {figure(run, 'overshoot_pct'):.3g} %, "
                  f"gain {figure(run, 'gain_mv_dec'):.4g} mV/dec")
    write_csv(RECORDS / "vpr.csv",
              f"Generated by records/run.py (make record-vpr) from the step_vpr bench, a current source from vdd into vpr, "
              f"{netlists(runs)}, amplifier current taken as the load unit less a fifth of it",
              ["corner", "level_na", "pull_ua", "vpr_mv", "load_na", "amplifier_na", "gain_mv_dec", "overshoot_pct",
               "bench", "netlist", "miss"], rows)
    return runs


def ac(jobs):
    runs = simulate_all([Run("ac_1n", corner) for corner in CORNERS], jobs)
    for run in runs:
        if run.miss:
            continue
        try:
            sweep = pick_plot(read_raw(run.raw), ["frequency", "out1", "light1"], complex_data=True)
            response = sweep.vector("out1") / sweep.vector("light1")
        except MeasurementError as error:
            run.miss = f"sweep unreadable: {error}"
            continue
        frequency = sweep.real("frequency")
        gain = 20 * np.log10(np.abs(response))
        phase = np.degrees(np.unwrap(np.angle(response)))
        rows = [[number(f, 6), number(g, 6), number(p, 5)] for f, g, p in zip(frequency, gain, phase)]
        write_csv(RECORDS / f"ac_1n_{run.corner}.csv",
                  f"Generated by records/run.py (make record-ac) from the ac_1n bench, {run.corner}, {run.netlist}, "
                  "out1 over light1 in V per nA",
                  ["frequency_hz", "gain_db", "phase_deg"], rows)
    rows = [[run.corner, number(figure(run, "bw_khz")), number(figure(run, "midband_db")), run.bench, run.netlist, run.miss]
            for run in runs]
    write_csv(RECORDS / "ac_1n.csv",
              f"Generated by records/run.py (make record-ac) from the ac_1n bench, {netlists(runs)}",
              ["corner", "bw_khz", "midband_db", "bench", "netlist", "miss"], rows)
    return runs


def spread(jobs):
    # Run the corners one after another, each on two cores, as the samples are short
    runs = [Run("spread_1n", corner, samples=SAMPLES, cores=jobs) for corner in CORNERS]
    simulate_all(runs, 1)
    rows = []
    for run in runs:
        if run.miss:
            rows.append([run.corner, None, None, None, run.bench, run.netlist, run.miss])
            continue
        offsets = []
        for folder in sorted(run.figures, key=lambda name: int(name.rsplit("_", 1)[-1])):
            figures = run.figures[folder]
            sample = int(folder.rsplit("_", 1)[-1])
            rows.append([run.corner, sample, number(figures.get("offset_dev_mv")), number(figures.get("out_mean_mv")),
                         run.bench, run.netlist, "" if "offset_dev_mv" in figures else "offset_dev_mv not printed"])
            offsets.append(figures.get("offset_dev_mv", np.nan))
        print(f"records: {run.corner}: {len(offsets)} samples, offset sigma {np.nanstd(offsets, ddof=1):.3g} mV")
    write_csv(RECORDS / "spread.csv",
              f"Generated by records/run.py (make record-spread) from the spread_1n bench with {SAMPLES} mismatch samples "
              f"per corner, {netlists(runs)}, channel 1 against the mean of four",
              ["corner", "sample", "offset_dev_mv", "out_mean_mv", "bench", "netlist", "miss"], rows)
    return runs


def model_receptor(run):
    path = run.folders[0] / "model_parameters.json"
    try:
        table = json.loads(path.read_text())
        return model.Receptor.from_values(table["1n"]), model.Feedback.from_values(table["feedback"])
    except (OSError, ValueError, KeyError) as error:
        raise MeasurementError(f"cannot read the 1 nA and feedback parameters in {path}: {error}") from None


def model_curves(run, receptor, feedback):
    # Write the response at 1 nA in the units of the ac_1n record, V per nA at the output
    frequency = model.frequency_grid(0.1, 1e7, 20)
    response = 1e-9 * model.photocurrent_transfer(receptor, frequency)
    rows = [[number(f, 6), number(20 * math.log10(abs(r)), 6), number(math.degrees(a), 5)]
            for f, r, a in zip(frequency, response, np.unwrap(np.angle(response)))]
    write_csv(RECORDS / f"model_ac_{run.corner}.csv",
              f"Generated by records/run.py (make record-model) from the model at 1 nA, {run.corner}, parameters from the model "
              f"bench on the {run.netlist}, vo over the photocurrent in V per nA",
              ["frequency_hz", "gain_db", "phase_deg"], rows)

    # Tabulate the figures of the binding rows against the photocurrent
    rows = []
    for level in MODEL_LEVELS:
        at = model.at_photocurrent(receptor, 1e-9 * level)
        corner, _ = model.bandwidth(at)
        rows.append([run.corner, number(level), number(1e3 * model.contrast_gain(receptor, feedback, 1e-9 * level)),
                     number(1e3 * model.transient_gain(at)), number(model.step_overshoot_pct(at)),
                     number(model.quality_factor(at)), number(1e-3 * corner, 5)])
    return rows


def model_spread(run):
    terms = {name: 1e-3 * figure(run, f"spread_{name}_mv") for name in MODEL_TERMS}
    record = model.mismatch_record(terms, MODEL_CHIPS, seed=MODEL_SEED)
    channel = 1e3 * record["channel"]
    worst = 1e3 * record["worst"]

    # Split the chips into sets of the spread_1n bench's size and count how often such a set reads above the limit
    sets = channel[: MODEL_CHIPS // SAMPLES * SAMPLES].reshape(-1, SAMPLES)
    readings = np.std(sets, axis=1, ddof=1)
    row = [run.corner, MODEL_CHIPS, MODEL_SEED, number(figure(run, "model_spread_mv")), number(np.std(channel, ddof=1)),
           number(np.quantile(np.abs(channel), 0.999)), number(np.quantile(worst, 0.999)),
           len(readings), number(np.quantile(readings, 0.999)), int(np.sum(readings > SPREAD_LIMIT_MV)), run.netlist]
    counts, _ = np.histogram(channel, HISTOGRAM_MV)
    return row, counts


def model_records(jobs):
    runs = simulate_all([Run("model", corner) for corner in CORNERS], jobs)
    intensity_rows, range_rows, spread_rows, histograms = [], [], [], {}
    for run in runs:
        if run.miss:
            range_rows.append([run.corner, None, None, run.netlist, run.miss])
            continue
        try:
            receptor, feedback = model_receptor(run)
            rows = model_curves(run, receptor, feedback)
            intensity_rows += rows
            lowest, highest = holding_range([(row[1], row[2], row[4]) for row in rows]) or (None, None)
            range_rows.append([run.corner, lowest, highest, run.netlist, ""])
            row, histograms[run.corner] = model_spread(run)
            spread_rows.append(row)
        except (MeasurementError, KeyError) as error:
            run.miss = f"model unreadable: {error}"
            range_rows.append([run.corner, None, None, run.netlist, run.miss])
            continue
        print(f"records: {run.corner}: model sigma {row[3]} mV, {row[4]} mV over {MODEL_CHIPS} chips, "
              f"99.9 % of chips within {row[5]} mV on channel 1 and {row[6]} mV on the worst of four")
    write_csv(RECORDS / "model_intensity.csv",
              f"Generated by records/run.py (make record-model) from the model, its 1 nA parameters from the model bench on the "
              f"{netlists(runs)}; gain_mv_dec follows Qfb's inversion level, its drain voltage under the cascode and its dark "
              "current, small_signal_mv_dec keeps the 1 nA small-signal parameters, and the overshoot, Q and bandwidth scale "
              "Qfb's source conductance with the photocurrent",
              ["corner", "level_na", "gain_mv_dec", "small_signal_mv_dec", "overshoot_pct", "q", "bw_khz"], intensity_rows)
    write_csv(RECORDS / "model_range.csv",
              f"Generated by records/run.py (make record-model) from model_intensity.csv, the longest unbroken run of its "
              f"levels from {MODEL_LEVELS[0]:g} to {MODEL_LEVELS[-1]:g} nA where the transient gain and overshoot rows hold",
              ["corner", "lowest_na", "highest_na", "netlist", "miss"], range_rows)
    write_csv(RECORDS / "model_spread.csv",
              f"Generated by records/run.py (make record-model) from the model's offset terms, {MODEL_CHIPS} four-channel chips "
              f"a corner, seed {MODEL_SEED}, each term normal and independent, channel 1 against the mean of four as spread_1n; "
              f"sets of {SAMPLES} chips read as the spread_1n bench reads its samples, against {SPREAD_LIMIT_MV:g} mV",
              ["corner", "chips", "seed", "model_sigma_mv", "record_sigma_mv", "channel_q999_mv", "worst_of_four_q999_mv",
               "sets", "set_sigma_q999_mv", "sets_above_limit", "netlist"], spread_rows)
    centres = 0.5 * (HISTOGRAM_MV[1:] + HISTOGRAM_MV[:-1])
    write_csv(RECORDS / "model_spread_histogram.csv",
              f"Generated by records/run.py (make record-model) from the mismatch record of model_spread.csv, chips a 1 mV bin "
              "of channel 1 against the mean of four",
              ["offset_mv"] + [f"{corner}_chips" for corner in histograms],
              [[number(c)] + [int(histograms[corner][i]) for corner in histograms] for i, c in enumerate(centres)])
    return runs


def units(jobs):
    runs = simulate_all([Run("unit_drain", corner) for corner in CORNERS], jobs)
    names = ["ref_mv", "at_ref_pct", "low_pct", "high_pct", "change_pct"]
    rows = []
    for run in runs:
        for variant in ("drawn", "matched", "stacked"):
            rows.append([run.corner, variant] + [number(figure(run, f"{variant}_{name}")) for name in names]
                        + [run.bench, "schematic", run.miss])
    write_csv(RECORDS / "unit_drain.csv",
              "Generated by records/run.py (make record-units) from the unit_drain bench, schematic devices: a 1u/1u bias "
              "unit against its intended 0.5 uA, copied from the drawn 2u/1u reference diode at 1 uA, from a matched "
              "reference of two 1u/1u fingers, and as a stacked pair from a stacked reference; error at the reference's own "
              "drain level and with the unit's drain at 0.25 V (low) and 0.75 V (high)",
              ["corner", "unit", "reference_mv", "at_reference_pct", "low_pct", "high_pct", "change_pct", "bench", "netlist",
               "miss"], rows)
    return runs


def large_step(jobs):
    runs = simulate_all([Run("large_step", corner) for corner in CORNERS], jobs)
    names = ["level_mv", "out_peak_mv", "vo_peak_mv", "recover_10mv_ms", "recover_3mv_ms", "shift_mv", "others_mv"]
    rows = [[run.corner] + [number(figure(run, name)) for name in names] + [run.bench, run.netlist, run.miss] for run in runs]
    write_csv(RECORDS / "large_step.csv",
              f"Generated by records/run.py (make record-large-step) from the large_step bench, {netlists(runs)}: channel 1 "
              "steps from 1 nA to 1 uA for 2 ms and back, switch open; recovery of out1 to within 10 mV and 3 mV of its level "
              "before the step, counted from the step back, and the largest move of outputs 2 to 4",
              ["corner"] + names + ["bench", "netlist", "miss"], rows)
    return runs


TARGETS = {
    "intensity": intensity,
    "static": static,
    "noise": noise,
    "vpr": vpr,
    "ac": ac,
    "spread": spread,
    "model": model_records,
    "units": units,
    "large-step": large_step,
}


def main():
    parser = argparse.ArgumentParser(prog="records/run.py")
    parser.add_argument("targets", nargs="+", choices=sorted(TARGETS))
    parser.add_argument("-j", "--jobs", type=int, default=2, help="ngspice processes at a time")
    options = parser.parse_args()

    failed = 0
    for target in options.targets:
        print(f"records: {target}", flush=True)
        runs = TARGETS[target](options.jobs)
        misses = [run for run in runs if run.miss]
        for run in misses:
            print(f"records: missed {run.name}: {run.miss}")
        print(f"records: {target}: {len(runs) - len(misses)} runs done, {len(misses)} missed")
        failed += len(misses)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
