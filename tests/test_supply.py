# Supply current tests

import numpy as np
import pytest

from beckon_lux.errors import MeasurementError
from synthetic import run_bench


def supply_plots(per_channel, lights=(1.0, 2.0, 3.0, 4.0)):
    time = np.linspace(0, 200e-6, 2001)
    settling = 50e-6 * np.exp(-time / 5e-6)
    vectors = {"time": time, "idd": 4 * per_channel + 1e-9 * sum(lights) + settling}
    for k, light in enumerate(lights, start=1):
        vectors[f"v(light{k})"] = np.full_like(time, light)
    return [("Transient Analysis", vectors)]


@pytest.mark.parametrize("binary", [True, False])
def test_known_supply_current(tmp_path, binary):
    figures = run_bench(tmp_path, "supply", supply_plots(5e-6), binary)
    print(figures)
    assert figures["idd_ua"] == pytest.approx(5.0, abs=1e-4)


def test_photocurrent_is_removed(tmp_path):
    figures = run_bench(tmp_path, "supply", supply_plots(1e-9, lights=(100.0, 200.0, 300.0, 400.0)))
    assert figures["idd_ua"] == pytest.approx(1e-3, abs=1e-6)


def test_missing_idd_fails(tmp_path):
    plots = supply_plots(5e-6)
    del plots[0][1]["idd"]
    with pytest.raises(MeasurementError, match="idd"):
        run_bench(tmp_path, "supply", plots)
