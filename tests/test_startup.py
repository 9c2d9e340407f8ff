# Start-up lock tests

import numpy as np
import pytest

from beckon_lux.errors import MeasurementError
from synthetic import run_bench

RAMP = 10e-6


RELEASE = 1e-3


def startup_plots(taus, out_settles=(0.5e-3,) * 4, final_error=0.005, slopes=(0.0,) * 4, steps=(0.0,) * 4):
    time = np.linspace(0, 5e-3, 50001)
    after = np.clip(time - RAMP, 0, None)
    vectors = {
        "time": time,
        "v(vdd)": np.interp(time, [0, RAMP, 1], [0, 1.2, 1.2]),
        "v(adapt_n)": np.interp(time, [0, RELEASE, RELEASE + 1e-6, 1], [0, 0, 1.2, 1.2]),
    }
    for k, (tau, settle, slope, step) in enumerate(zip(taus, out_settles, slopes, steps), start=1):
        # drift at a constant slope up to the release, then a step 10 us later
        drift = slope * np.clip(np.minimum(time, RELEASE) - 0.5e-3, 0, None)
        vo = 0.5 + 0.01 * k + 0.02 * np.exp(-after / 50e-6) + drift + np.where(time > RELEASE + 10e-6, step, 0.0)
        vectors[f"v(pd{k})"] = 0.3 + 0.5 * np.exp(-after / tau)
        vectors[f"v(vo{k})"] = vo
        vectors[f"v(out{k})"] = vo + np.where(time < settle, 0.1, final_error)
    return [("Transient Analysis", vectors)]


def expected_lock_us(taus, out_settles=(0.5e-3,) * 4):
    lock = max(max(RAMP + tau * np.log(50) for tau in taus), max(out_settles))
    return 1e6 * (lock - 0.999 * RAMP)


@pytest.mark.parametrize("taus", [
    (100e-6, 200e-6, 300e-6, 150e-6),
    (300e-6, 200e-6, 100e-6, 150e-6),
])
def test_slowest_photodiode_sets_the_lock(tmp_path, taus):
    figures = run_bench(tmp_path, "startup", startup_plots(taus))
    print(figures)
    assert figures["lock_us"] == pytest.approx(expected_lock_us(taus), abs=0.5)


@pytest.mark.parametrize("out_settles", [
    (0.5e-3, 0.5e-3, 0.5e-3, 3e-3),
    (3e-3, 0.5e-3, 2e-3, 0.5e-3),
])
def test_output_outside_its_input_sets_the_lock(tmp_path, out_settles):
    taus = (100e-6,) * 4
    figures = run_bench(tmp_path, "startup_100n", startup_plots(taus, out_settles), binary=False)
    assert figures["lock_us"] == pytest.approx(expected_lock_us(taus, out_settles), abs=0.5)


def test_no_lock_fails(tmp_path):
    with pytest.raises(MeasurementError, match="does not settle"):
        run_bench(tmp_path, "startup", startup_plots((100e-6,) * 4, final_error=0.05))


def test_missing_supply_fails(tmp_path):
    plots = startup_plots((100e-6,) * 4)
    del plots[0][1]["v(vdd)"]
    with pytest.raises(MeasurementError, match="vdd"):
        run_bench(tmp_path, "startup", plots)


@pytest.mark.parametrize("slopes, steps", [
    ((0.0, 20.0, 0.0, 4.0), (0.001, -0.003, 0.0, 0.002)),
    ((4.0, 0.0, 20.0, 0.0), (0.002, 0.0, -0.003, 0.001)),
])
def test_release_drift_and_step(tmp_path, slopes, steps):
    figures = run_bench(tmp_path, "startup", startup_plots((100e-6,) * 4, slopes=slopes, steps=steps))
    # 20 V/s over the 50 us before the release is 1 mV
    assert figures["release_drift_mv"] == pytest.approx(1.0, abs=0.01)
    assert figures["release_step_mv"] == pytest.approx(3.0, abs=0.01)


def test_missing_adapt_fails(tmp_path):
    plots = startup_plots((100e-6,) * 4)
    del plots[0][1]["v(adapt_n)"]
    with pytest.raises(MeasurementError, match="adapt_n"):
        run_bench(tmp_path, "startup", plots)


def test_adapt_held_low_fails(tmp_path):
    plots = startup_plots((100e-6,) * 4)
    plots[0][1]["v(adapt_n)"] = np.zeros_like(plots[0][1]["time"])
    with pytest.raises(MeasurementError, match="adapt_n"):
        run_bench(tmp_path, "startup", plots)
