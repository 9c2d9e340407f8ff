# Crosstalk tests

import numpy as np
import pytest

from beckon_lux.errors import MeasurementError
from synthetic import adapted_point, run_bench


def crosstalk_run(dips, stepped=True, points=2001):
    time = np.linspace(0, 420e-6, points)
    light = np.interp(time, [0, 20e-6, 21e-6, 220e-6, 221e-6, 1], [1, 1, 10, 10, 1, 1]) if stepped else np.ones_like(time)
    pulse = np.exp(-((time - 30e-6) / 5e-6) ** 2)
    vectors = {"time": time, "v(light1)": light, "v(out1)": 0.5 + 0.6 * (light > 5)}
    for k, dip in zip((2, 3, 4), dips):
        vectors[f"v(out{k})"] = 0.5 + 0.01 * np.sin(time / 50e-6) - (dip * pulse if stepped else 0)
    return ("Transient Analysis", vectors)


def crosstalk_plots(dips):
    return [adapted_point(), crosstalk_run(dips), crosstalk_run((0, 0, 0), stepped=False, points=1501)]


def test_known_dip(tmp_path):
    figures = run_bench(tmp_path, "crosstalk", crosstalk_plots((2e-3, 2e-3, 2e-3)))
    print(figures)
    assert figures["xtalk_mv"] == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("dips", [(4e-3, 1e-3, 1e-3), (1e-3, 1e-3, -4e-3)])
def test_worst_victim_in_both_orders(tmp_path, dips):
    figures = run_bench(tmp_path, "crosstalk", crosstalk_plots(dips))
    assert figures["xtalk_mv"] == pytest.approx(4.0, rel=1e-3)


def test_runs_in_either_order(tmp_path):
    plots = crosstalk_plots((3e-3, 1e-3, 1e-3))
    plots[1], plots[2] = plots[2], plots[1]
    figures = run_bench(tmp_path, "crosstalk", plots)
    assert figures["xtalk_mv"] == pytest.approx(3.0, rel=1e-3)


def test_missing_quiet_run_fails(tmp_path):
    plots = crosstalk_plots((1e-3, 1e-3, 1e-3))[:2]
    with pytest.raises(MeasurementError, match="one of each"):
        run_bench(tmp_path, "crosstalk", plots)


def test_short_run_fails(tmp_path):
    plots = crosstalk_plots((1e-3, 1e-3, 1e-3))
    for name, column in plots[2][1].items():
        plots[2][1][name] = column[:500]
    with pytest.raises(MeasurementError, match="same time"):
        run_bench(tmp_path, "crosstalk", plots)
