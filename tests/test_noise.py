# Input noise tests

import numpy as np
import pytest

from beckon_lux.errors import MeasurementError
from synthetic import adapted_point, band_plots, expected_bandwidth, first_order_band, run_bench

DENSITY = 1e-4
HIGH_PASS, LOW_PASS, GAIN = 10.0, 30e3, 0.5


def noise_plots(current=1.0, top=1e7, corner=0.0):
    frequency = np.logspace(-1, np.log10(top), 1 + int(20 * (np.log10(top) + 1)))
    density = DENSITY * np.sqrt(1 + corner / frequency)
    sweep = band_plots([LOW_PASS], HIGH_PASS, GAIN)[0]
    return [
        adapted_point(light=current),
        sweep,
        ("Noise Spectral Density Curves", {"frequency": frequency, "inoise_spectrum": density, "onoise_spectrum": density}),
    ]


def expected_percent(current, corner=0.0):
    bandwidth = expected_bandwidth(GAIN, HIGH_PASS, LOW_PASS)
    middle = np.abs(first_order_band(np.sqrt(HIGH_PASS * LOW_PASS), GAIN, HIGH_PASS, LOW_PASS))
    top = 10 * bandwidth
    power = DENSITY ** 2 * ((top - 1) + corner * np.log(top))
    return 100 * np.sqrt(power) / (middle * current), bandwidth


@pytest.mark.parametrize("current", [1.0, 2.0])
def test_white_noise_over_the_band(tmp_path, current):
    figures = run_bench(tmp_path, "noise_1n", noise_plots(current))
    print(figures)
    percent, bandwidth = expected_percent(current)
    assert figures["noise_pct"] == pytest.approx(percent, rel=2e-3)
    assert figures["bw_khz"] == pytest.approx(1e-3 * bandwidth, rel=2e-3)


def test_flicker_corner_is_integrated_on_log_frequency(tmp_path):
    figures = run_bench(tmp_path, "noise_1n", noise_plots(corner=1e3), binary=False)
    assert figures["noise_pct"] == pytest.approx(expected_percent(1.0, 1e3)[0], rel=2e-3)


def test_spectrum_short_of_ten_bandwidths_fails(tmp_path):
    with pytest.raises(MeasurementError, match="covers"):
        run_bench(tmp_path, "noise_1n", noise_plots(top=1e5))


def test_missing_operating_point_fails(tmp_path):
    with pytest.raises(MeasurementError, match="vo1"):
        run_bench(tmp_path, "noise_1n", noise_plots()[1:])


def test_missing_spectrum_fails(tmp_path):
    plots = noise_plots()
    del plots[2][1]["onoise_spectrum"]
    with pytest.raises(MeasurementError, match="onoise_spectrum"):
        run_bench(tmp_path, "noise_1n", plots)
