# Bench measurements

import numpy as np

from .errors import MeasurementError
from .waveform import (check_time, find_edges, integrate_density, loop_margins, midband_and_bandwidth,
                       rising_crossing, settle_time, window_mean)

CHANNELS = (1, 2, 3, 4)
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
CELSIUS_ZERO = 273.15
SPREAD_SCALE = np.sqrt(4 / 3)


def channel_names(*prefixes):
    return [f"{prefix}{k}" for prefix in prefixes for k in CHANNELS]


def pick_plots(plots, names, complex_data=False, single_point=None):
    kind = "complex" if complex_data else "real"
    candidates = [plot for plot in plots if plot.is_complex == complex_data
                  and (single_point is None or (plot.points == 1) == single_point)]
    if not candidates:
        raise MeasurementError(f"no {kind} plot of the right length holds {' '.join(names)}")
    matches = [plot for plot in candidates if all(plot.has(name) for name in names)]
    if matches:
        return matches

    closest = max(candidates, key=lambda plot: sum(plot.has(name) for name in names))
    missing = [name for name in names if not closest.has(name)]
    raise MeasurementError(f"no {kind} plot holds {' '.join(missing)} (closest is '{closest.name}')")


def pick_plot(plots, names, complex_data=False, single_point=None):
    return pick_plots(plots, names, complex_data, single_point)[0]


def thermal_voltage(temperature):
    if temperature is None:
        raise MeasurementError("SIGNOFF_TEMP is not set")
    return BOLTZMANN * (temperature + CELSIUS_ZERO) / CHARGE


def step_gains(plots, scale=1.0):
    plot = pick_plot(plots, ["time"] + channel_names("out", "light"))
    time = check_time(plot.real("time"))
    gains = {k: [] for k in CHANNELS}
    overshoots = {k: [] for k in CHANNELS}
    levels = {}

    for k in CHANNELS:
        out = plot.real(f"out{k}")
        light = plot.real(f"light{k}")
        edges = find_edges(time, light, f"light{k}")
        if len(edges) < 2:
            raise MeasurementError(f"light{k} has {len(edges)} edge, at least 2 are needed")

        for number, edge in enumerate(edges):
            label = f"out{k} at the edge at {edge.start * 1e6:.3f} us"
            start = edge.start

            # Keep neighbouring edges out of the reading windows
            if number > 0 and edges[number - 1].end > start - 10e-6 * scale:
                raise MeasurementError(f"light{k} moves less than {10 * scale:g} us before the edge at {start * 1e6:.3f} us")
            if number + 1 < len(edges) and edges[number + 1].start < start + 40e-6 * scale:
                raise MeasurementError(f"light{k} moves again less than {40 * scale:g} us after the edge at {start * 1e6:.3f} us")

            # Read levels before and after the edge
            before = window_mean(time, out, start - 10e-6 * scale, start, label)
            settled = window_mean(time, out, start + 30e-6 * scale, start + 40e-6 * scale, label)
            current_before = window_mean(time, light, start - 10e-6 * scale, start, f"light{k}")
            current_after = window_mean(time, light, start + 30e-6 * scale, start + 40e-6 * scale, f"light{k}")
            if not (current_before > 0 and current_after > 0 and current_after != current_before):
                raise MeasurementError(f"light{k} does not step between positive levels at {start * 1e6:.3f} us")
            if number == 0:
                levels[k] = current_before
            change = settled - before
            if change == 0:
                raise MeasurementError(f"{label} does not move")
            gains[k].append(1e3 * change / np.log10(current_after / current_before))

            # Measure the peak beyond the settled level
            direction = np.sign(change)
            window = (time >= start) & (time <= start + 40e-6 * scale)
            peak = np.max(direction * (out[window] - settled))
            overshoots[k].append(100 * max(0.0, peak) / abs(change))
    return gains, overshoots, levels


def step_response(plots, temperature, scale=1.0):
    gains, overshoots, _ = step_gains(plots, scale)
    channel_gains = np.array([np.mean(gains[k]) for k in CHANNELS])
    mean_gain = np.mean(channel_gains)
    if mean_gain == 0:
        raise MeasurementError("the mean transient gain is zero")
    figures = [("gain_mv_dec", min(min(gains[k]) for k in CHANNELS))]
    figures += [(f"gain{k}_mv_dec", gain) for k, gain in zip(CHANNELS, channel_gains)]
    figures.append(("overshoot_pct", max(max(overshoots[k]) for k in CHANNELS)))
    figures.append(("gain_dev_pct", 100 * (channel_gains[0] - mean_gain) / mean_gain * SPREAD_SCALE))
    return figures


GAIN_PAIRS = ((1, 2), (3, 4))
LEVEL_SPAN = 100


def gain_ratio(plots, temperature):
    gains, overshoots, levels = step_gains(plots)
    channel_gains = {k: np.mean(gains[k]) for k in CHANNELS}
    ratios = []

    # Read each bright channel against its dim neighbour in the same run
    for dim, bright in GAIN_PAIRS:
        if not levels[bright] >= LEVEL_SPAN * levels[dim]:
            raise MeasurementError(f"light{bright} starts at {levels[bright]:g}, not at least {LEVEL_SPAN} times light{dim} at {levels[dim]:g}")
        if channel_gains[dim] == 0:
            raise MeasurementError(f"out{dim} has a zero transient gain")
        ratios.append(channel_gains[bright] / channel_gains[dim])

    # Take the ratio farthest from one on a log scale, and a ratio of the wrong sign before any
    worst = max(ratios, key=lambda ratio: np.inf if ratio <= 0 else abs(np.log(ratio)))
    dims = [dim for dim, _ in GAIN_PAIRS]
    brights = [bright for _, bright in GAIN_PAIRS]
    figures = [
        ("gain_ratio_1u", worst),
        ("gain_1n_mv_dec", min(min(gains[k]) for k in dims)),
        ("gain_1u_mv_dec", min(min(gains[k]) for k in brights)),
        ("overshoot_1u_pct", max(max(overshoots[k]) for k in brights)),
    ]
    figures += [(f"gain{k}_mv_dec", channel_gains[k]) for k in CHANNELS]
    figures += [(f"gain_ratio{bright}_{dim}", ratio) for (dim, bright), ratio in zip(GAIN_PAIRS, ratios)]
    return figures


def dc_sweep(plots, temperature):
    thermal = thermal_voltage(temperature)
    plot = pick_plot(plots, ["light1", "vrail", "vdd"] + channel_names("out", "vo", "pd", "vf", "fold"), single_point=False)
    light = plot.real("light1")

    # Order the sweep by photocurrent
    if np.all(np.diff(light) < 0):
        order = np.arange(light.size)[::-1]
    elif np.all(np.diff(light) > 0):
        order = np.arange(light.size)
    else:
        raise MeasurementError("light1 is not monotonic over the sweep")
    light = light[order]
    if light[0] > 1.0 * (1 + 1e-6) or light[-1] < 100.0 * (1 - 1e-6):
        raise MeasurementError(f"the sweep covers {light[0]:g} to {light[-1]:g} nA, not 1 to 100 nA")

    def vector(name):
        return plot.real(name)[order]

    def at(name, current):
        return float(np.interp(current, light, vector(name)))

    out = np.array([vector(f"out{k}") for k in CHANNELS])
    vo = np.array([vector(f"vo{k}") for k in CHANNELS])
    fold = np.array([vector(f"fold{k}") for k in CHANNELS])
    rail = vector("vrail")
    supply = vector("vdd")
    static = [(at(f"out{k}", 100.0) - at(f"out{k}", 1.0)) / 2 for k in CHANNELS]

    # Take each folded-cascode device's drain-source voltage less 4 VT
    saturation = {
        "qn_sat_mv": fold - rail,
        "qp_sat_mv": supply - fold,
        "qcas_sat_mv": fold - vo,
        "qsink_sat_mv": vo,
    }
    saturation = {name: 1e3 * np.min(voltage - 4 * thermal) for name, voltage in saturation.items()}

    figures = [
        ("static_mv_dec", 1e3 * max(static)),
        ("follow_err_mv", 1e3 * np.max(np.abs(out - vo))),
        ("vo_min_mv", 1e3 * np.min(vo)),
        ("vo_max_mv", 1e3 * np.max(vo)),
        ("cascode_margin_mv", min(saturation.values())),
    ]
    figures += list(saturation.items())
    figures.append(("vrail_mv", 1e3 * float(np.mean(rail))))
    for k in CHANNELS:
        figures += [(f"{prefix}{k}_mv", 1e3 * at(f"{prefix}{k}", 1.0)) for prefix in ("pd", "vf", "vo", "out")]
    return figures


ADAPTED_LIMIT = 0.1


def check_adapted(plots):
    # Refuse an operating point whose feedback gate is far from its amplifier output:
    # ngspice's transient fallback can leave vf floating where the open element holds it.
    plot = pick_plot(plots, channel_names("vo", "vf"), single_point=True)
    for k in CHANNELS:
        gap = plot.real(f"vf{k}")[0] - plot.real(f"vo{k}")[0]
        if abs(gap) > ADAPTED_LIMIT:
            raise MeasurementError(f"channel {k} is not adapted at the operating point: vf - vo = {1e3 * gap:.1f} mV")


def channel_bandwidth(plot, k):
    light = plot.vector(f"light{k}")
    if np.any(light == 0):
        raise MeasurementError(f"light{k} of plot '{plot.name}' carries no AC drive")
    response = plot.vector(f"out{k}") / light
    return midband_and_bandwidth(plot.real("frequency"), response, f"out{k}/light{k} of plot '{plot.name}'")


def ac_response(plots, temperature):
    check_adapted(plots)
    sweeps = [plot for plot in plots if plot.is_complex and plot.has("frequency")]
    if len(sweeps) != len(CHANNELS):
        raise MeasurementError(f"found {len(sweeps)} AC plots, one per channel is needed")

    results = [channel_bandwidth(plot, k) for plot, k in zip(sweeps, CHANNELS)]
    bandwidths = [bandwidth for _, _, bandwidth in results]
    figures = [("bw_khz", 1e-3 * min(bandwidths))]
    figures += [(f"bw{k}_khz", 1e-3 * bandwidth) for k, bandwidth in zip(CHANNELS, bandwidths)]
    figures.append(("midband_db", results[0][1]))
    return figures


def spread(plots, temperature):
    plot = pick_plot(plots, channel_names("out"), single_point=True)
    out = np.array([plot.real(f"out{k}")[0] for k in CHANNELS])
    mean = np.mean(out)
    return [
        ("offset_dev_mv", 1e3 * (out[0] - mean) * SPREAD_SCALE),
        ("out_mean_mv", 1e3 * mean),
    ]


def buffer_loop(plots, temperature):
    sweeps = pick_plots(plots, ["frequency", "loop"], complex_data=True)
    results = [loop_margins(plot.real("frequency"), plot.vector("loop"), f"loop of plot {number + 1}")
               for number, plot in enumerate(sweeps)]
    return [
        ("pm_deg", min(margin for margin, _, _ in results)),
        ("ugf_mhz", 1e-6 * min(unity for _, unity, _ in results)),
        ("dc_gain_db", min(gain for _, _, gain in results)),
    ]


def supply(plots, temperature):
    plot = pick_plot(plots, ["time", "idd"] + channel_names("light"), single_point=False)
    time = check_time(plot.real("time"))
    start = (time[0] + time[-1]) / 2
    current = window_mean(time, plot.real("idd"), start, time[-1], "idd")
    photocurrent = sum(window_mean(time, plot.real(f"light{k}"), start, time[-1], f"light{k}") for k in CHANNELS)
    return [("idd_ua", 1e6 * (current - 1e-9 * photocurrent) / len(CHANNELS))]


def startup(plots, temperature):
    plot = pick_plot(plots, ["time", "vdd", "adapt_n"] + channel_names("pd", "vo", "out"), single_point=False)
    time = check_time(plot.real("time"))
    supply_voltage = plot.real("vdd")
    if not supply_voltage[-1] > 0:
        raise MeasurementError(f"vdd ends at {supply_voltage[-1]:g} V")

    # Find the end of the supply ramp
    reached = np.nonzero(supply_voltage >= 0.999 * supply_voltage[-1])[0]
    first = reached[0]
    if first == 0:
        ramp_end = time[0]
    else:
        low, high = supply_voltage[first - 1], supply_voltage[first]
        fraction = (0.999 * supply_voltage[-1] - low) / (high - low)
        ramp_end = time[first - 1] + fraction * (time[first] - time[first - 1])

    # Take the latest settling over every condition
    lock = ramp_end
    for k in CHANNELS:
        pd = plot.real(f"pd{k}")
        lock = max(lock, settle_time(time, pd - pd[-1], 10e-3, ramp_end, f"pd{k}"))
        lock = max(lock, settle_time(time, plot.real(f"out{k}") - plot.real(f"vo{k}"), 10e-3, ramp_end, f"out{k} against vo{k}"))
    figures = [("lock_us", 1e6 * (lock - ramp_end))]
    return figures + release(plot, time)


RELEASE_WINDOW = 50e-6
RELEASE_THRESHOLD = 0.01


def release(plot, time):
    adapt = plot.real("adapt_n")
    if not (adapt[0] < RELEASE_THRESHOLD * adapt[-1] / 2 and adapt[-1] > 0):
        raise MeasurementError(f"adapt_n runs from {adapt[0]:g} V to {adapt[-1]:g} V, not from low to high")
    # Take the release from the very start of the rise: the edge of adapt_n couples into vo
    # through the wiring, so even the tenth of its swing moves vo by about a millivolt.
    instant = rising_crossing(time, adapt - RELEASE_THRESHOLD * adapt[-1], "adapt_n")
    if instant - RELEASE_WINDOW < time[0] or instant + RELEASE_WINDOW > time[-1]:
        raise MeasurementError(f"adapt_n rises at {1e6 * instant:g} us, too near an end of the run")

    # Take the move before the release and the step after it
    drift, step = 0.0, 0.0
    for k in CHANNELS:
        vo = plot.real(f"vo{k}")
        before, at, after = np.interp([instant - RELEASE_WINDOW, instant, instant + RELEASE_WINDOW], time, vo)
        drift = max(drift, abs(at - before))
        step = max(step, abs(after - at))
    return [("release_drift_mv", 1e3 * drift), ("release_step_mv", 1e3 * step)]


def noise(plots, temperature):
    check_adapted(plots)
    operating = pick_plot(plots, ["light1"], single_point=True)
    sweep = pick_plot(plots, ["frequency", "out1", "light1"], complex_data=True)
    spectrum = pick_plot(plots, ["frequency", "onoise_spectrum"])

    current = operating.real("light1")[0]
    if not current > 0:
        raise MeasurementError(f"light1 of the operating point is {current:g} nA")
    _, middle_gain, bandwidth = channel_bandwidth(sweep, 1)
    contrast_gain = 10 ** (middle_gain / 20) * current
    power = integrate_density(spectrum.real("frequency"), spectrum.real("onoise_spectrum"), 1.0, 10 * bandwidth, "onoise_spectrum")
    return [
        ("noise_pct", 100 * np.sqrt(power) / contrast_gain),
        ("bw_khz", 1e-3 * bandwidth),
    ]


SETTLED_SHARE = 0.8


def flash(plots, temperature):
    plot = pick_plot(plots, ["time"] + channel_names("out", "light"), single_point=False)
    time = check_time(plot.real("time"))
    latest = time[0] + SETTLED_SHARE * (time[-1] - time[0])
    recoveries, shifts = [], []
    for k in CHANNELS:
        out = plot.real(f"out{k}")
        edges = find_edges(time, plot.real(f"light{k}"), f"light{k}")
        if len(edges) != 2:
            raise MeasurementError(f"light{k} has {len(edges)} edges, a flash has 2")
        begin, end = edges[0].start, edges[1].start
        level = window_mean(time, out, begin - 100e-6, begin, f"out{k} before the flash")
        settled = settle_time(time, out - level, 10e-3, end, f"out{k} after the flash")
        if settled > latest:
            raise MeasurementError(f"out{k} after the flash does not settle before the last fifth of the run")
        recoveries.append(settled - end)
        shifts.append(out[-1] - level)
    return [
        ("recover_ms", 1e3 * max(recoveries)),
        ("recover1_ms", 1e3 * recoveries[0]),
        ("recover3_ms", 1e3 * recoveries[2]),
        ("shift_mv", 1e3 * max(shifts, key=abs)),
    ]


SETTLED_TAIL = 0.2
SETTLED_DRIFT = 1e-3


def settle(plots, temperature):
    operating = pick_plot(plots, channel_names("vo", "vf"), single_point=True)
    run = pick_plot(plots, ["time"] + channel_names("vo", "vf"), single_point=False)
    time = check_time(run.real("time"))

    # Check that the transient has stopped moving over its last fifth
    tail = time >= time[-1] - SETTLED_TAIL * (time[-1] - time[0])
    drifts, errors, offsets = [], [], []
    for name in channel_names("vo", "vf"):
        wave = run.real(name)
        drifts.append(np.ptp(wave[tail]))
        errors.append(abs(wave[-1] - operating.real(name)[0]))
    worst = int(np.argmax(drifts))
    if drifts[worst] > SETTLED_DRIFT:
        raise MeasurementError(f"{channel_names('vo', 'vf')[worst]} still moves {1e3 * drifts[worst]:.2f} mV over the last fifth of the run")

    for k in CHANNELS:
        offsets.append(operating.real(f"vf{k}")[0] - operating.real(f"vo{k}")[0])
    return [
        ("op_tran_mv", 1e3 * max(errors)),
        ("drift_mv", 1e3 * max(drifts)),
        ("offset_mv", 1e3 * max(offsets, key=abs)),
    ]
RIPPLE_FREQUENCIES = (1e3, 10e3)


def at_frequency(frequency, target, label):
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > 0.01 * target:
        raise MeasurementError(f"{label} has no point near {target:g} Hz")
    return index


def ripple(plots, temperature):
    check_adapted(plots)
    plot = pick_plot(plots, ["frequency", "vsup"] + channel_names("out"), complex_data=True)
    frequency = plot.real("frequency")
    supply_voltage = plot.vector("vsup")
    figures = []
    worst = 0.0
    for target in RIPPLE_FREQUENCIES:
        index = at_frequency(frequency, target, "the supply sweep")
        drive = abs(supply_voltage[index])
        if drive == 0:
            raise MeasurementError(f"vsup carries no AC drive at {target:g} Hz")
        gain = max(abs(plot.vector(f"out{k}")[index]) / drive for k in CHANNELS)
        figures.append((f"ripple_{target / 1e3:g}k_vv", gain))
        worst = max(worst, gain)
    return [("ripple_vv", worst)] + figures


XTALK_VICTIMS = (2, 3, 4)
XTALK_RATIO = 5


def crosstalk(plots, temperature):
    check_adapted(plots)
    runs = pick_plots(plots, ["time", "light1"] + channel_names("out"), single_point=False)
    stepped, quiet = [], []
    for plot in runs:
        light = plot.real("light1")
        if not np.min(light) > 0:
            raise MeasurementError(f"light1 of plot '{plot.name}' is not positive")
        if np.max(light) / np.min(light) >= XTALK_RATIO:
            stepped.append(plot)
        elif np.max(light) == np.min(light):
            quiet.append(plot)
    if len(stepped) != 1 or len(quiet) != 1:
        raise MeasurementError(f"found {len(stepped)} runs with a step on light1 and {len(quiet)} without, one of each is needed")

    # Compare the victims on the stepped run's time points
    time = check_time(stepped[0].real("time"))
    quiet_time = check_time(quiet[0].real("time"))
    if abs(quiet_time[-1] - time[-1]) > 1e-3 * time[-1] or abs(quiet_time[0] - time[0]) > 1e-3 * time[-1]:
        raise MeasurementError("the runs with and without the step do not span the same time")
    moves = []
    for k in XTALK_VICTIMS:
        reference = np.interp(time, quiet_time, quiet[0].real(f"out{k}"))
        moves.append(np.max(np.abs(stepped[0].real(f"out{k}") - reference)))
    figures = [("xtalk_mv", 1e3 * max(moves))]
    figures += [(f"xtalk{k}_mv", 1e3 * move) for k, move in zip(XTALK_VICTIMS, moves)]
    return figures


# intended current of each unit, A
BIAS_UNITS = {
    "qp": 12.5e-9,
    "qsink": 2.5e-9,
    "qn": 10e-9,
    "tail": 0.25e-6,
    "osink": 0.5e-6,
}
BIAS_REFERENCES = {
    "reference": 1e-6,
    "load_ref": 1e-6,
    "sink_ref": 12.5e-9,
    "buffer_ref": 0.5e-6,
    "rail_follower": 5e-6,
    "rail_sink": 5e-6,
}
RAIL_BAND = (1e3, 10e3)

# current sources whose margin over the saturation voltage is printed
CHANNEL_SOURCES = ("qp", "qcas", "qsink", "shift", "tail", "osink", "mirror")
SHARED_SOURCES = ("load_ref", "load_cascode", "sink_load", "sink_cascode", "sink_ref", "buffer_load", "buffer_ref",
                  "rail_follower", "rail_cascode", "rail_sink", "follower_sink", "well_sink")
# The follower's sink only pulls vsink down and runs in triode by design, so it stays out of the worst
TRIODE_SOURCES = ("follower_sink",)


def saturation_margins(plots):
    # Take vds - vdss of every source, the worst of the four channels for each channel's own
    names = [f"{source}{k}" for source in CHANNEL_SOURCES for k in CHANNELS] + list(SHARED_SOURCES)
    voltages = pick_plot(plots, [f"{name}_{part}" for name in names for part in ("vds", "vdss")], single_point=True)
    margin = {name: voltages.real(f"{name}_vds")[0] - voltages.real(f"{name}_vdss")[0] for name in names}
    margins = [(source, min(margin[f"{source}{k}"] for k in CHANNELS)) for source in CHANNEL_SOURCES]
    margins += [(source, margin[source]) for source in SHARED_SOURCES]
    worst = min(value for source, value in margins if source not in TRIODE_SOURCES)
    return [("sat_margin_mv", 1e3 * worst)] + [(f"{source}_margin_mv", 1e3 * value) for source, value in margins]


def bias_units(plots, temperature):
    check_adapted(plots)
    names = [f"{unit}{k}" for unit in BIAS_UNITS for k in CHANNELS] + list(BIAS_REFERENCES) + ["vrail", "well_sink"]
    operating = pick_plot(plots, names, single_point=True)
    intended = {f"{unit}{k}": value for unit, value in BIAS_UNITS.items() for k in CHANNELS}
    intended.update(BIAS_REFERENCES)

    # Take every unit against its intended current
    errors = []
    for name, value in intended.items():
        current = abs(operating.real(name)[0])
        if current == 0:
            raise MeasurementError(f"{name} carries no current")
        errors.append((name, 100 * (current / value - 1)))
    worst = max(errors, key=lambda item: abs(item[1]))
    figures = [("unit_err_pct", abs(worst[1]))]
    figures += [(f"{name}_err_pct", error) for name, error in errors]
    figures += saturation_margins(plots)

    # Read the rail's level, source impedance and supply rejection
    impedance = pick_plot(plots, ["frequency", "zrail"], complex_data=True)
    rejection = pick_plot(plots, ["frequency", "psr_rail", "vsup"], complex_data=True)
    frequency = rejection.real("frequency")
    band = (frequency >= RAIL_BAND[0] * (1 - 1e-6)) & (frequency <= RAIL_BAND[1] * (1 + 1e-6))
    if not np.any(band):
        raise MeasurementError("the supply sweep has no point from 1 to 10 kHz")
    drive = np.abs(rejection.vector("vsup")[band])
    if np.any(drive == 0):
        raise MeasurementError("vsup carries no AC drive")
    figures.append(("vrail_mv", 1e3 * operating.real("vrail")[0]))
    figures.append(("well_sink_na", 1e9 * abs(operating.real("well_sink")[0])))
    figures.append(("rail_zout_kohm", 1e-3 * np.max(np.abs(impedance.vector("zrail")))))
    figures.append(("rail_supply_vv", np.max(np.abs(rejection.vector("psr_rail")[band]) / drive)))
    return figures


BENCHES = {
    "step_1n": step_response,
    "step_100n": step_response,
    "step_1u": gain_ratio,
    "dc_sweep": dc_sweep,
    "ac_1n": ac_response,
    "spread_1n": spread,
    "buffer_loop": buffer_loop,
    "supply": supply,
    "startup": startup,
    "startup_100n": startup,
    "noise_1n": noise,
    "flash": flash,
    "settle": settle,
    "ripple": ripple,
    "crosstalk": crosstalk,
    "bias_units": bias_units,
}


def measure(bench, plots, temperature=None):
    if bench not in BENCHES:
        raise MeasurementError(f"unknown bench '{bench}', known are {' '.join(sorted(BENCHES))}")
    if not plots:
        raise MeasurementError("the raw file holds no plot")
    figures = BENCHES[bench](plots, temperature)
    for name, value in figures:
        if not np.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
    return figures


LEAKAGE_DEVICES = ["fb_ige", "up_ide", "up_ise", "up_ige", "up_ijd", "up_ijs",
                   "dn_ide", "dn_ise", "dn_ijd", "dn_ijs", "dn_igd", "dn_igs",
                   "sw_ide", "sw_ise", "sw_ijd", "sw_ijs", "sw_igd", "sw_igs"]
BALANCE_SHARE = 0.02
BALANCE_FLOOR = 2e-15


def leakage(plots, temperature):
    thermal = thermal_voltage(temperature)
    check_adapted(plots)
    point = pick_plot(plots, channel_names("vo", "vf") + LEAKAGE_DEVICES, single_point=True)
    sweep = pick_plot(plots, ["frequency", "element"], complex_data=True)

    def value(name):
        return float(point.real(name)[0])

    conductance = float(np.real(sweep.vector("element")[0]))
    if not conductance > 0:
        raise MeasurementError(f"the element's conductance reads {conductance:g} S, it must be positive")

    # Pick the labels of the terminals on vf. PSP swaps source and drain while the channel
    # runs backwards, which for the element devices and the switch is while vf lies above vo.
    side = "s" if value("vf1") > value("vo1") else "d"

    # Take every current as positive into vf. PSP reports pMOS terminal totals with the
    # sign turned, and their gate and junction parts as currents into the device.
    qfb_gate = -value("fb_ige")
    switch_gate = -value(f"sw_ig{side}")
    element_gate = -value(f"dn_ig{side}")
    junction = -(value(f"up_ij{side}") + value(f"dn_ij{side}") + value(f"sw_ij{side}"))
    leak = qfb_gate + switch_gate + element_gate + junction

    # Check that the device currents balance at vf, which also checks the signs taken
    terms = [qfb_gate, value(f"up_i{side}e") + value("up_ige"), value(f"dn_i{side}e"), value(f"sw_i{side}e")]
    residual = sum(terms)
    if abs(residual) > max(BALANCE_FLOOR, BALANCE_SHARE * sum(abs(term) for term in terms)):
        raise MeasurementError(f"the currents into vf do not balance: {1e15 * residual:.3f} fA is left")

    element = conductance * thermal
    offsets = [1e3 * (value(f"vf{k}") - value(f"vo{k}")) for k in CHANNELS]
    figures = [
        ("element_fa", 1e15 * element),
        ("leak_fa", 1e15 * leak),
        ("leak_share_pct", 100 * abs(leak) / element),
        ("qfb_gate_fa", 1e15 * qfb_gate),
        ("switch_gate_fa", 1e15 * switch_gate),
        ("element_gate_fa", 1e15 * element_gate),
        ("junction_fa", 1e15 * junction),
        ("offset_mv", max(offsets, key=abs)),
    ]
    figures += [(f"offset{k}_mv", offset) for k, offset in zip(CHANNELS, offsets)]
    return figures


BENCHES["leakage"] = leakage


PULSE_LIMIT = 3e-3


def low_time_and_release(time, adapt, label):
    high = adapt[0]
    if not (high > 0 and adapt[-1] > 0.9 * high and adapt.min() < RELEASE_THRESHOLD * high):
        raise MeasurementError(f"{label} does not run high, low and high again")
    middle = high / 2
    fall = rising_crossing(time, middle - adapt, label)
    after = time > fall
    rise = rising_crossing(time[after], adapt[after] - middle, label)
    if np.any(adapt[time > rise] < middle):
        raise MeasurementError(f"{label} falls more than once")

    # Take the release from the start of the rise, as the start-up benches do
    low = time <= rise
    start = np.nonzero(low & (adapt < RELEASE_THRESHOLD * high))[0][-1]
    release = rising_crossing(time[start:], adapt[start:] - RELEASE_THRESHOLD * high, label)
    return rise - fall, release


def adapt_pulse(plots, temperature):
    levels = pick_plot(plots, channel_names("out"), single_point=True)
    runs = pick_plots(plots, ["time", "adapt_n"] + channel_names("out"), single_point=False)
    if len(runs) < 2:
        raise MeasurementError(f"{len(runs)} pulse run found, at least 2 are needed")

    # Read every output at the release and 50 us after it, in each run
    readings = []
    for number, run in enumerate(runs, start=1):
        time = check_time(run.real("time"))
        low, release = low_time_and_release(time, run.real("adapt_n"), f"adapt_n of run {number}")
        if release + RELEASE_WINDOW > time[-1]:
            raise MeasurementError(f"run {number} ends less than {RELEASE_WINDOW * 1e6:g} us after the release")
        outputs = np.array([np.interp([release, release + RELEASE_WINDOW], time, run.real(f"out{k}")) for k in CHANNELS])
        readings.append((low, outputs[:, 0], outputs[:, 1]))
    readings.sort(key=lambda reading: reading[0])
    lows = [low for low, _, _ in readings]
    if np.any(np.diff(lows) <= 1e-9):
        raise MeasurementError("two runs have the same low time")

    # Check that the longest pulse reaches the level of the closed switch
    _, at, after = readings[-1]
    errors = at - np.array([levels.real(f"out{k}")[0] for k in CHANNELS])
    worst = int(np.argmax(np.abs(errors)))
    if abs(errors[worst]) > PULSE_LIMIT:
        raise MeasurementError(f"even a low time of {lows[-1] * 1e6:.1f} us leaves out{worst + 1} {errors[worst] * 1e3:.2f} mV from its adapted level")

    # Find the shortest low time from which every output ends within 3 mV of the longest pulse's
    adapted = [np.max(np.abs(later - after)) <= PULSE_LIMIT for _, _, later in readings]
    first = len(adapted) - 1
    while first > 0 and adapted[first - 1]:
        first -= 1

    # Take the step after the longest low time, where only the release moves the outputs
    steps = after - at
    return [
        ("min_low_us", 1e6 * lows[first]),
        ("step_mv", 1e3 * np.max(np.abs(steps))),
        ("error_mv", 1e3 * abs(errors[worst])),
    ]


BENCHES["adapt_pulse"] = adapt_pulse
