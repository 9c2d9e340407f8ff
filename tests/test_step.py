# Step response tests

import numpy as np
import pytest

from beckon_lux.errors import MeasurementError
from synthetic import overshoot_of, run_bench, step_plots

SPREAD_SCALE = np.sqrt(4 / 3)


@pytest.mark.parametrize("binary", [True, False])
def test_known_log_step_both_edges(tmp_path, binary):
    figures = run_bench(tmp_path, "step_1n", step_plots([400] * 4), binary)
    print(figures)
    assert figures["gain_mv_dec"] == pytest.approx(400, rel=1e-3)
    for k in range(1, 5):
        assert figures[f"gain{k}_mv_dec"] == pytest.approx(400, rel=1e-3)
    assert figures["overshoot_pct"] == pytest.approx(overshoot_of(0.7), abs=0.05)
    assert figures["gain_dev_pct"] == pytest.approx(0, abs=0.01)


def test_weak_falling_edge_sets_the_lowest_gain(tmp_path):
    figures = run_bench(tmp_path, "step_1n", step_plots([400] * 4, down_scale=(1, 1, 0.5, 1)))
    assert figures["gain_mv_dec"] == pytest.approx(200, rel=1e-3)
    assert figures["gain3_mv_dec"] == pytest.approx(300, rel=1e-3)


def test_step_at_100n(tmp_path):
    figures = run_bench(tmp_path, "step_100n", step_plots([380] * 4, zetas=(0.5,) * 4, current=100.0))
    assert figures["gain_mv_dec"] == pytest.approx(380, rel=1e-3)
    assert figures["overshoot_pct"] == pytest.approx(overshoot_of(0.5), abs=0.05)


@pytest.mark.parametrize("gains, zetas, worst_gain, worst_zeta", [
    ([400, 380, 350, 390], [0.7, 0.5, 0.9, 1.0], 350, 0.5),
    ([340, 380, 390, 395], [0.5, 0.7, 0.9, 1.0], 340, 0.5),
])
def test_worst_channel_in_both_orders(tmp_path, gains, zetas, worst_gain, worst_zeta):
    figures = run_bench(tmp_path, "step_1n", step_plots(gains, zetas))
    mean = np.mean(gains)
    assert figures["gain_mv_dec"] == pytest.approx(worst_gain, rel=1e-3)
    assert figures["overshoot_pct"] == pytest.approx(overshoot_of(worst_zeta), abs=0.05)
    assert figures["gain_dev_pct"] == pytest.approx(100 * (gains[0] - mean) / mean * SPREAD_SCALE, abs=0.02)
    for k, gain in enumerate(gains, start=1):
        assert figures[f"gain{k}_mv_dec"] == pytest.approx(gain, rel=1e-3)


def test_output_moving_the_wrong_way_gives_negative_gain(tmp_path):
    figures = run_bench(tmp_path, "step_1n", step_plots([400, 400, -400, 400]))
    assert figures["gain_mv_dec"] == pytest.approx(-400, rel=1e-3)
    assert figures["gain_dev_pct"] == pytest.approx(100 * (400 - 200) / 200 * SPREAD_SCALE, rel=1e-3)


def test_missing_vector_fails(tmp_path):
    plots = step_plots([400] * 4)
    del plots[0][1]["v(out3)"]
    with pytest.raises(MeasurementError, match="out3"):
        run_bench(tmp_path, "step_1n", plots)


def test_edge_free_light_fails(tmp_path):
    plots = step_plots([400] * 4)
    plots[0][1]["v(light2)"] = np.full_like(plots[0][1]["time"], 1.0)
    with pytest.raises(MeasurementError, match="light2 has no edge"):
        run_bench(tmp_path, "step_1n", plots)


def test_single_edge_fails(tmp_path):
    plots = step_plots([400] * 4)
    time = plots[0][1]["time"]
    plots[0][1]["v(light1)"] = np.interp(time, [0, 50e-6, 51e-6, 1], [1.0, 1.0, 1.1, 1.1])
    with pytest.raises(MeasurementError, match="at least 2"):
        run_bench(tmp_path, "step_1n", plots)


def test_edge_too_close_to_the_start_fails(tmp_path):
    plots = step_plots([400] * 4)
    time = plots[0][1]["time"]
    for k in range(1, 5):
        plots[0][1][f"v(light{k})"] = np.interp(time, [0, 5e-6, 6e-6, 150e-6, 151e-6, 1], [1.0, 1.0, 1.1, 1.1, 1.0, 1.0])
    with pytest.raises(MeasurementError, match="needs data"):
        run_bench(tmp_path, "step_1n", plots)


def test_falling_time_scale_fails(tmp_path):
    plots = step_plots([400] * 4)
    plots[0][1]["time"] = plots[0][1]["time"][::-1].copy()
    with pytest.raises(MeasurementError, match="does not rise"):
        run_bench(tmp_path, "step_1n", plots)
