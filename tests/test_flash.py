# Flash recovery tests

import numpy as np
import pytest

from beckon_lux.errors import MeasurementError
from synthetic import run_bench

BEGIN, END = 200e-6, 1200e-6


def flash_plots(taus, ratio=10.0, final_error=0.0, flashes=1):
    time = np.linspace(0, 8e-3, 8001)
    corners, levels = [0], [1.0]
    for number in range(flashes):
        shift = number * 1.5e-3
        corners += [BEGIN + shift, BEGIN + shift + 1e-6, END + shift, END + shift + 1e-6]
        levels += [1.0, ratio, ratio, 1.0]
    light = np.interp(time, corners + [1], levels + [1.0])
    sign = np.sign(np.log(ratio))
    vectors = {"time": time}
    for k, tau in enumerate(taus, start=1):
        reference = 0.5 + 0.01 * k
        during = np.where((time >= BEGIN) & (time < END), 0.3 * sign, 0.0)
        after = np.where(time >= END, -0.25 * sign * np.exp(-(time - END) / tau), 0.0)
        vectors[f"out{k}"] = reference + during + after + np.where(time > 7e-3, final_error, 0.0)
        vectors[f"light{k}"] = light
    return [("Transient Analysis", vectors)]


def recovery_ms(tau):
    # the output is judged against its level before the flash
    return 1e3 * tau * np.log(0.25 / 0.01)


@pytest.mark.parametrize("taus, ratio", [
    ((0.5e-3, 0.8e-3, 1.2e-3, 0.6e-3), 10.0),
    ((1.2e-3, 0.8e-3, 0.5e-3, 0.6e-3), 10.0),
    ((0.5e-3, 0.8e-3, 1.2e-3, 0.6e-3), 0.1),
])
def test_slowest_channel_sets_the_recovery(tmp_path, taus, ratio):
    figures = run_bench(tmp_path, "flash", flash_plots(taus, ratio))
    print(figures)
    assert figures["recover_ms"] == pytest.approx(recovery_ms(max(taus)), abs=2e-3)
    assert figures["recover1_ms"] == pytest.approx(recovery_ms(taus[0]), abs=2e-3)
    assert figures["recover3_ms"] == pytest.approx(recovery_ms(taus[2]), abs=2e-3)
    shifts = [-250 * np.sign(np.log(ratio)) * np.exp(-(8e-3 - END) / tau) for tau in taus]
    assert figures["shift_mv"] == pytest.approx(max(shifts, key=abs), abs=1e-3)


def test_never_recovering_fails(tmp_path):
    with pytest.raises(MeasurementError, match="does not settle"):
        run_bench(tmp_path, "flash", flash_plots((0.5e-3,) * 4, final_error=0.02))


def test_late_recovery_fails(tmp_path):
    with pytest.raises(MeasurementError, match="before the last fifth"):
        run_bench(tmp_path, "flash", flash_plots((1.7e-3,) * 4))


def test_two_flashes_fail(tmp_path):
    with pytest.raises(MeasurementError, match="4 edges"):
        run_bench(tmp_path, "flash", flash_plots((0.1e-3,) * 4, flashes=2))


def test_edge_free_light_fails(tmp_path):
    plots = flash_plots((0.5e-3,) * 4)
    plots[0][1]["light4"] = np.full(8001, 1.0)
    with pytest.raises(MeasurementError, match="light4 has no edge"):
        run_bench(tmp_path, "flash", plots)


def test_missing_vector_fails(tmp_path):
    plots = flash_plots((0.5e-3,) * 4)
    del plots[0][1]["out1"]
    with pytest.raises(MeasurementError, match="out1"):
        run_bench(tmp_path, "flash", plots)
