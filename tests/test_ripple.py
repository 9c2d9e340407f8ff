# Supply ripple tests

import numpy as np
import pytest

from beckon_lux.errors import MeasurementError
from synthetic import adapted_point, run_bench


def ripple_plots(gains_1k, gains_10k, drive=1.0):
    frequency = np.array([1e3, 10e3]) + 0j
    vectors = {"frequency": frequency, "v(vsup)": np.full(2, drive + 0j)}
    for k, (low, high) in enumerate(zip(gains_1k, gains_10k), start=1):
        vectors[f"v(out{k})"] = drive * np.array([low, -1j * high])
    return [adapted_point(), ("AC Analysis", vectors)]


def test_known_ripple(tmp_path):
    figures = run_bench(tmp_path, "ripple", ripple_plots((0.1, 0.1, 0.1, 0.1), (0.2, 0.2, 0.2, 0.2)))
    print(figures)
    assert figures["ripple_vv"] == pytest.approx(0.2, rel=1e-9)
    assert figures["ripple_1k_vv"] == pytest.approx(0.1, rel=1e-9)


def test_ripple_is_relative_to_the_drive(tmp_path):
    figures = run_bench(tmp_path, "ripple", ripple_plots((0.1,) * 4, (0.05,) * 4, drive=0.01))
    assert figures["ripple_vv"] == pytest.approx(0.1, rel=1e-9)


@pytest.mark.parametrize("order", [(0.3, 0.1, 0.1, 0.1), (0.1, 0.1, 0.1, 0.3)])
def test_worst_channel_in_both_orders(tmp_path, order):
    figures = run_bench(tmp_path, "ripple", ripple_plots(order, (0.05,) * 4))
    assert figures["ripple_vv"] == pytest.approx(0.3, rel=1e-9)


def test_missing_frequency_fails(tmp_path):
    plots = ripple_plots((0.1,) * 4, (0.1,) * 4)
    plots[1][1]["frequency"] = np.array([1e3, 3e3]) + 0j
    with pytest.raises(MeasurementError, match="10000 Hz"):
        run_bench(tmp_path, "ripple", plots)


def test_missing_output_fails(tmp_path):
    plots = ripple_plots((0.1,) * 4, (0.1,) * 4)
    del plots[1][1]["v(out3)"]
    with pytest.raises(MeasurementError, match="out3"):
        run_bench(tmp_path, "ripple", plots)


def test_unadapted_point_fails(tmp_path):
    plots = ripple_plots((0.1,) * 4, (0.1,) * 4)
    plots[0] = adapted_point(gaps=(0.0, -0.4, 0.0, 0.0))
    with pytest.raises(MeasurementError, match="channel 2"):
        run_bench(tmp_path, "ripple", plots)
