# Output spread tests

import numpy as np
import pytest

from beckon_lux.errors import MeasurementError
from synthetic import run_bench


def operating_point(outputs):
    return [("Operating Point", {f"v(out{k})": [value] for k, value in enumerate(outputs, start=1)})]


@pytest.mark.parametrize("outputs, deviation", [
    ([0.50, 0.51, 0.49, 0.52], -5.0),
    ([0.52, 0.51, 0.49, 0.50], 15.0),
])
def test_signed_offset_deviation(tmp_path, outputs, deviation):
    figures = run_bench(tmp_path, "spread_1n", operating_point(outputs))
    print(figures)
    assert figures["offset_dev_mv"] == pytest.approx(deviation * np.sqrt(4 / 3))
    assert figures["out_mean_mv"] == pytest.approx(1e3 * np.mean(outputs))


def test_missing_vector_fails(tmp_path):
    plots = operating_point([0.5] * 4)
    del plots[0][1]["v(out4)"]
    with pytest.raises(MeasurementError, match="out4"):
        run_bench(tmp_path, "spread_1n", plots)


def test_sweep_instead_of_operating_point_fails(tmp_path):
    plots = [("Transient Analysis", {"time": [0.0, 1e-6]} | {f"out{k}": [0.5, 0.5] for k in range(1, 5)})]
    with pytest.raises(MeasurementError, match="right length"):
        run_bench(tmp_path, "spread_1n", plots)
