# Synthetic bench waveforms

import numpy as np

from beckon_lux.benches import measure
from beckon_lux.rawfile import read_raw
from rawwriter import write_raw

CHANNELS = (1, 2, 3, 4)


def run_bench(folder, bench, plots, binary=True, temperature=None):
    path = folder / f"{bench}.raw"
    write_raw(path, plots, binary)
    return dict(measure(bench, read_raw(path), temperature))


def ramp_levels(time, corners, levels):
    return np.interp(time, corners, levels)


def second_order_step(time, zeta, frequency):
    omega = 2 * np.pi * frequency
    elapsed = np.clip(time, 0, None)
    if zeta >= 1:
        response = 1 - np.exp(-omega * elapsed) * (1 + omega * elapsed)
    else:
        damped = omega * np.sqrt(1 - zeta ** 2)
        decay = np.exp(-zeta * omega * elapsed)
        response = 1 - decay * (np.cos(damped * elapsed) + zeta / np.sqrt(1 - zeta ** 2) * np.sin(damped * elapsed))
    return np.where(time >= 0, response, 0.0)


def overshoot_of(zeta):
    return 100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2)) if zeta < 1 else 0.0


def step_plots(gains, zetas=(0.7,) * 4, current=1.0, contrast=1.1, down_scale=(1.0,) * 4, currents=None):
    time = np.arange(0, 250e-6, 20e-9)
    up, down = 50e-6, 150e-6
    currents = (current,) * 4 if currents is None else currents
    decade = np.log10(contrast)
    vectors = {"time": time}
    for k, gain, zeta, scale in zip(CHANNELS, gains, zetas, down_scale):
        rise = second_order_step(time - up, zeta, 100e3)
        fall = second_order_step(time - down, zeta, 100e3)
        vectors[f"v(out{k})"] = 0.6 + 1e-3 * gain * decade * (rise - scale * fall)
    for k, level in zip(CHANNELS, currents):
        vectors[f"v(light{k})"] = ramp_levels(time, [0, up, up + 1e-6, down, down + 1e-6, 1],
                                              [level, level, level * contrast, level * contrast, level, level])
    return [("Transient Analysis", vectors)]


def first_order_band(frequency, gain, high_pass, low_pass):
    s = 1j * frequency
    return gain * (s / high_pass) / (1 + s / high_pass) / (1 + s / low_pass)


def band_plots(low_passes, high_pass=10.0, gain=0.5):
    frequency = np.logspace(0, 7, 141)
    plots = []
    for k, low_pass in enumerate(low_passes, start=1):
        light = np.ones_like(frequency) * (1.0 + 0j)
        vectors = {"frequency": frequency + 0j, f"out{k}": first_order_band(frequency, gain, high_pass, low_pass), f"light{k}": light}
        plots.append(("AC Analysis", vectors))
    return plots


def expected_bandwidth(gain, high_pass, low_pass):
    middle = np.sqrt(high_pass * low_pass)
    target = np.abs(first_order_band(middle, gain, high_pass, low_pass)) / np.sqrt(2)
    low, high = middle, 100 * low_pass

    # Bisect on log frequency
    for _ in range(200):
        trial = np.sqrt(low * high)
        if np.abs(first_order_band(trial, gain, high_pass, low_pass)) > target:
            low = trial
        else:
            high = trial
    return np.sqrt(low * high)


def two_pole_loop(frequency, dc_gain, first_pole, second_pole):
    s = 1j * frequency
    return dc_gain / ((1 + s / first_pole) * (1 + s / second_pole))


def two_pole_margin(dc_gain, first_pole, second_pole):
    a, b, c = 1 / (first_pole * second_pole) ** 2, 1 / first_pole ** 2 + 1 / second_pole ** 2, 1 - dc_gain ** 2
    unity = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - np.degrees(np.arctan(unity / first_pole) + np.arctan(unity / second_pole))
    return margin, unity


def adapted_point(gaps=(0.0, 0.0, 0.0, 0.0), light=1.0):
    vectors = {"light1": [light]}
    for k, gap in enumerate(gaps, start=1):
        vectors[f"v(vo{k})"] = [0.5]
        vectors[f"v(vf{k})"] = [0.5 + gap]
    return ("Operating Point", vectors)
