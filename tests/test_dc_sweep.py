# DC sweep tests

import numpy as np
import pytest

from beckon_lux.errors import MeasurementError
from synthetic import run_bench

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def sweep_plots(slopes, follow=(0.0, 0.002, -0.004, 0.001), levels=(0.46, 0.47, 0.48, 0.49), low=0.5, high=120.0, descending=False):
    light = np.arange(low, high + 0.25, 0.5)
    if descending:
        light = light[::-1]
    decades = np.log10(light)
    vectors = {"i-sweep": light}
    for k, (slope, offset, level) in enumerate(zip(slopes, follow, levels), start=1):
        vo = level + 1e-3 * slope * decades
        vectors[f"light{k}"] = light
        vectors[f"v(out{k})"] = vo + offset
        vectors[f"v(vo{k})"] = vo
        vectors[f"v(pd{k})"] = 0.30 + 0.001 * k - 0.03 * decades
        vectors[f"v(vf{k})"] = 0.62 + 0.001 * k + 0.06 * decades
        vectors[f"v(fold{k})"] = 1.05 + 0.002 * k + 0.01 * decades
    vectors["vrail"] = np.full(light.size, 0.22)
    vectors["v(vdd)"] = np.full(light.size, 1.2)
    return [("DC transfer characteristic", vectors)]


@pytest.mark.parametrize("slopes, follow, levels", [
    ((90, 95, 110, 100), (0.0, 0.002, -0.004, 0.001), (0.46, 0.47, 0.48, 0.49)),
    ((120, 95, 110, 100), (-0.004, 0.002, 0.0, 0.001), (0.49, 0.48, 0.47, 0.46)),
])
def test_known_static_gain_and_margins(tmp_path, slopes, follow, levels):
    figures = run_bench(tmp_path, "dc_sweep", sweep_plots(slopes, follow, levels), temperature=27)
    print(figures)
    thermal = thermal_voltage(27)
    assert figures["static_mv_dec"] == pytest.approx(max(slopes), rel=1e-9)
    assert figures["follow_err_mv"] == pytest.approx(4.0, rel=1e-9)

    vo_low = [level + 1e-3 * slope * np.log10(0.5) for level, slope in zip(levels, slopes)]
    vo_high = [level + 1e-3 * slope * np.log10(120) for level, slope in zip(levels, slopes)]
    assert figures["vo_min_mv"] == pytest.approx(1e3 * min(vo_low))
    assert figures["vo_max_mv"] == pytest.approx(1e3 * max(vo_high))
    qn = 1.052 + 0.01 * np.log10(0.5) - 0.22
    qp = 1.2 - 1.058 - 0.01 * np.log10(120)
    qcas = min(1.05 + 0.002 * k + 0.01 * np.log10(120) - high for k, high in enumerate(vo_high, start=1))
    assert figures["qn_sat_mv"] == pytest.approx(1e3 * (qn - 4 * thermal))
    assert figures["qp_sat_mv"] == pytest.approx(1e3 * (qp - 4 * thermal))
    assert figures["qcas_sat_mv"] == pytest.approx(1e3 * (qcas - 4 * thermal))
    assert figures["qsink_sat_mv"] == pytest.approx(1e3 * (min(vo_low) - 4 * thermal))
    assert figures["cascode_margin_mv"] == pytest.approx(1e3 * (min(qn, qp, qcas, min(vo_low)) - 4 * thermal))
    assert figures["vrail_mv"] == pytest.approx(220.0)
    assert figures["pd3_mv"] == pytest.approx(303.0)
    assert figures["vf2_mv"] == pytest.approx(622.0)
    assert figures["vo4_mv"] == pytest.approx(1e3 * levels[3])
    assert figures["out3_mv"] == pytest.approx(1e3 * (levels[2] + follow[2]))


def test_descending_sweep_and_cold_temperature(tmp_path):
    figures = run_bench(tmp_path, "dc_sweep", sweep_plots([90, 95, 110, 100], descending=True), binary=False, temperature=0)
    assert figures["static_mv_dec"] == pytest.approx(110, rel=1e-9)
    assert figures["qsink_sat_mv"] == pytest.approx(1e3 * (0.46 + 0.09 * np.log10(0.5) - 4 * thermal_voltage(0)))


def test_sweep_short_of_100n_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not 1 to 100 nA"):
        run_bench(tmp_path, "dc_sweep", sweep_plots([90] * 4, high=80.0), temperature=27)


def test_sweep_above_1n_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not 1 to 100 nA"):
        run_bench(tmp_path, "dc_sweep", sweep_plots([90] * 4, low=1.5), temperature=27)


def test_missing_vector_fails(tmp_path):
    plots = sweep_plots([90] * 4)
    del plots[0][1]["v(fold2)"]
    with pytest.raises(MeasurementError, match="fold2"):
        run_bench(tmp_path, "dc_sweep", plots, temperature=27)


def test_missing_temperature_fails(tmp_path):
    with pytest.raises(MeasurementError, match="SIGNOFF_TEMP"):
        run_bench(tmp_path, "dc_sweep", sweep_plots([90] * 4))
