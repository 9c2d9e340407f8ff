# Small-signal bandwidth tests

import numpy as np
import pytest

from beckon_lux.errors import MeasurementError
from synthetic import adapted_point, band_plots, expected_bandwidth, run_bench


def ac_plots(*args, gaps=(0.0, 0.0, 0.0, 0.0), **kwargs):
    return [adapted_point(gaps)] + band_plots(*args, **kwargs)


@pytest.mark.parametrize("binary", [True, False])
def test_known_first_order_roll_off(tmp_path, binary):
    figures = run_bench(tmp_path, "ac_1n", ac_plots([30e3] * 4), binary)
    print(figures)
    expected = expected_bandwidth(0.5, 10.0, 30e3)
    assert expected == pytest.approx(30e3, rel=1e-3)
    assert figures["bw_khz"] == pytest.approx(1e-3 * expected, rel=2e-3)
    assert figures["midband_db"] == pytest.approx(20 * np.log10(0.5), abs=0.01)


def test_high_pass_corner_near_the_band(tmp_path):
    figures = run_bench(tmp_path, "ac_1n", ac_plots([20e3] * 4, high_pass=2e3))
    expected = expected_bandwidth(0.5, 2e3, 20e3)
    assert figures["bw_khz"] == pytest.approx(1e-3 * expected, rel=2e-3)
    assert expected > 21e3


@pytest.mark.parametrize("corners, worst", [
    ([30e3, 25e3, 20e3, 28e3], 3),
    ([18e3, 25e3, 30e3, 28e3], 1),
])
def test_worst_channel_in_both_orders(tmp_path, corners, worst):
    figures = run_bench(tmp_path, "ac_1n", ac_plots(corners))
    assert figures["bw_khz"] == pytest.approx(1e-3 * expected_bandwidth(0.5, 10.0, corners[worst - 1]), rel=2e-3)
    for k, corner in enumerate(corners, start=1):
        assert figures[f"bw{k}_khz"] == pytest.approx(1e-3 * expected_bandwidth(0.5, 10.0, corner), rel=2e-3)


def test_inverted_response_has_no_crossing(tmp_path):
    plots = ac_plots([30e3] * 4)
    plots[2][1]["out2"] = -plots[2][1]["out2"]
    with pytest.raises(MeasurementError, match="never falls through 0 degrees"):
        run_bench(tmp_path, "ac_1n", plots)


def test_sweep_ending_before_the_corner_fails(tmp_path):
    plots = ac_plots([30e3] * 4)
    for _, vectors in plots[1:]:
        for name in vectors:
            vectors[name] = vectors[name][:90]
    with pytest.raises(MeasurementError, match="3 dB"):
        run_bench(tmp_path, "ac_1n", plots)


def test_three_plots_fail(tmp_path):
    with pytest.raises(MeasurementError, match="found 3 AC plots"):
        run_bench(tmp_path, "ac_1n", ac_plots([30e3] * 3))


def test_missing_vector_fails(tmp_path):
    plots = ac_plots([30e3] * 4)
    del plots[4][1]["light4"]
    with pytest.raises(MeasurementError, match="light4"):
        run_bench(tmp_path, "ac_1n", plots)


def test_zero_drive_fails(tmp_path):
    plots = ac_plots([30e3] * 4)
    plots[3][1]["light3"] = plots[3][1]["light3"] * 0
    with pytest.raises(MeasurementError, match="no AC drive"):
        run_bench(tmp_path, "ac_1n", plots)


@pytest.mark.parametrize("gaps", [(0.0, 0.0, 0.15, 0.0), (-0.15, 0.0, 0.0, 0.0)])
def test_unadapted_operating_point_fails(tmp_path, gaps):
    with pytest.raises(MeasurementError, match="not adapted"):
        run_bench(tmp_path, "ac_1n", ac_plots([30e3] * 4, gaps=gaps))


def test_adapted_within_limit_passes(tmp_path):
    figures = run_bench(tmp_path, "ac_1n", ac_plots([30e3] * 4, gaps=(0.05, -0.05, 0.0, 0.09)))
    assert figures["bw_khz"] == pytest.approx(1e-3 * expected_bandwidth(0.5, 10.0, 30e3), rel=2e-3)
