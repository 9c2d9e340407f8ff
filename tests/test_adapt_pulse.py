# Re-adaptation pulse tests

import numpy as np
import pytest

from beckon_lux.benches import measure
from beckon_lux.errors import MeasurementError
from beckon_lux.rawfile import read_raw
from synthetic import CHANNELS, run_bench

FALL = 100e-6
LOWS = (5e-6, 10e-6, 20e-6, 50e-6, 100e-6, 200e-6)
LEVELS = (0.68, 0.52, 0.52, 0.52)


def pulse_run(low, taus, steps, start_error=0.05):
    time = np.arange(0, FALL + low + 150e-6, 0.1e-6)
    rise = FALL + low
    adapt = np.interp(time, [0, FALL, FALL + 1e-6, rise, rise + 1e-6, 1], [1.2, 1.2, 0.0, 0.0, 1.2, 1.2])
    vectors = {"time": time, "v(adapt_n)": adapt}
    for k, level, tau, step in zip(CHANNELS, LEVELS, taus, steps):
        # approach the level while the switch is closed, then step 10 us after the release
        closed = np.clip(np.minimum(time, rise) - FALL, 0, None)
        out = level + start_error * np.exp(-closed / tau)
        vectors[f"v(out{k})"] = out + np.where(time > rise + 10e-6, step, 0.0)
    return ("Transient Analysis", vectors)


def pulse_plots(taus, steps, lows=LOWS, start_error=0.05):
    levels = ("Operating Point", {f"v(out{k})": np.array([level]) for k, level in zip(CHANNELS, LEVELS)})
    return [levels] + [pulse_run(low, taus, steps, start_error) for low in lows]


@pytest.mark.parametrize("taus, steps", [
    ((20e-6, 5e-6, 5e-6, 5e-6), (-0.001, 0.0005, 0.0, 0.0)),
    ((5e-6, 5e-6, 5e-6, 20e-6), (0.0, 0.0, 0.0005, -0.001)),
])
def test_slowest_channel_sets_the_low_time(tmp_path, taus, steps):
    figures = run_bench(tmp_path, "adapt_pulse", pulse_plots(taus, steps))
    print(figures)
    # 50 mV times exp(-low / 20 us) is 4.1 mV at 50 us and 0.34 mV at 100 us
    assert figures["min_low_us"] == pytest.approx(100, abs=0.5)
    assert figures["step_mv"] == pytest.approx(1.0, abs=0.01)
    assert figures["error_mv"] == pytest.approx(50 * np.exp(-10), abs=1e-4)


def test_runs_in_any_order(tmp_path):
    plots = pulse_plots((20e-6,) + (5e-6,) * 3, (-0.001,) + (0.0,) * 3)
    plots = plots[:1] + plots[:0:-1]
    assert run_bench(tmp_path, "adapt_pulse", plots)["min_low_us"] == pytest.approx(100, abs=0.5)


def test_large_step_leaves_the_low_time(tmp_path):
    figures = run_bench(tmp_path, "adapt_pulse", pulse_plots((5e-6,) * 4, (0.0, 0.0, -0.008, 0.0)))
    assert figures["min_low_us"] == pytest.approx(20, abs=0.5)
    assert figures["step_mv"] == pytest.approx(8.0, abs=0.01)


def test_no_adapting_pulse_fails(tmp_path):
    with pytest.raises(MeasurementError, match="from its adapted level"):
        run_bench(tmp_path, "adapt_pulse", pulse_plots((5e-6, 5e-6, 200e-6, 5e-6), (0.0,) * 4))


def test_missing_levels_fail(tmp_path):
    plots = pulse_plots((5e-6,) * 4, (0.0,) * 4)[1:]
    with pytest.raises(MeasurementError, match="plot"):
        run_bench(tmp_path, "adapt_pulse", plots)


def test_pulse_that_never_rises_fails(tmp_path):
    plots = pulse_plots((5e-6,) * 4, (0.0,) * 4)
    adapt = plots[2][1]["v(adapt_n)"]
    adapt[plots[2][1]["time"] > FALL] = 0.0
    with pytest.raises(MeasurementError, match="adapt_n of run"):
        run_bench(tmp_path, "adapt_pulse", plots)


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "adapt_pulse.raw"
    run_bench(tmp_path, "adapt_pulse", pulse_plots((5e-6,) * 4, (0.0,) * 4))
    data = path.read_bytes()
    path.write_bytes(data[: len(data) - 1000])
    with pytest.raises(MeasurementError, match="truncated"):
        measure("adapt_pulse", read_raw(path))
