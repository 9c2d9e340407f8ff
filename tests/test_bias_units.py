# Bias unit tests

import numpy as np
import pytest

from beckon_lux.benches import BIAS_REFERENCES, BIAS_UNITS, CHANNEL_SOURCES, SHARED_SOURCES
from beckon_lux.errors import MeasurementError
from synthetic import CHANNELS, adapted_point, run_bench


def margin_plot(margins=None):
    # Give every source 0.3 V of drain over 0.1 V of saturation unless told otherwise
    margins = margins or {}
    names = [f"{source}{k}" for source in CHANNEL_SOURCES for k in CHANNELS] + list(SHARED_SOURCES)
    vectors = {}
    for name in names:
        vectors[f"{name}_vds"] = [0.1 + margins.get(name, 0.3)]
        vectors[f"{name}_vdss"] = [0.1]
    return ("Operating Point", vectors)


def bias_plots(scale=None, rail=0.23, impedance=5e3, rejection=0.003, margins=None):
    scale = scale or {}
    name, vectors = adapted_point()
    for unit, value in BIAS_UNITS.items():
        for k in CHANNELS:
            vectors[f"{unit}{k}"] = [value * scale.get(f"{unit}{k}", 1.0)]
    for reference, value in BIAS_REFERENCES.items():
        vectors[reference] = [value * scale.get(reference, 1.0)]
    vectors["v(vrail)"] = [rail]
    vectors["well_sink"] = [0.14e-6]
    frequency = np.logspace(3, 5, 21) + 0j
    zrail = impedance / (1 + 1j * frequency / 1e6)
    supply = np.full(frequency.size, 2.0 + 0j)
    return [
        (name, vectors),
        margin_plot(margins),
        ("AC Analysis", {"frequency": frequency, "zrail": zrail}),
        ("AC Analysis", {"frequency": frequency, "psr_rail": rejection * supply, "v(vdd)": supply, "v(vsup)": supply}),
    ]


def test_exact_units(tmp_path):
    figures = run_bench(tmp_path, "bias_units", bias_plots())
    print(figures)
    assert figures["unit_err_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["vrail_mv"] == pytest.approx(230.0)
    assert figures["rail_zout_kohm"] == pytest.approx(5.0, rel=1e-3)
    assert figures["rail_supply_vv"] == pytest.approx(0.003, rel=1e-9)
    assert figures["well_sink_na"] == pytest.approx(140.0)


@pytest.mark.parametrize("scale, worst", [({"qp1": 1.2, "tail4": 0.9}, 20.0), ({"qp1": 1.05, "tail4": 0.7}, 30.0)])
def test_worst_unit_in_both_orders(tmp_path, scale, worst):
    figures = run_bench(tmp_path, "bias_units", bias_plots(scale))
    assert figures["unit_err_pct"] == pytest.approx(worst, rel=1e-9)


def test_sign_of_each_error(tmp_path):
    figures = run_bench(tmp_path, "bias_units", bias_plots({"qsink2": 1.1, "rail_sink": 0.95}))
    assert figures["qsink2_err_pct"] == pytest.approx(10.0, rel=1e-9)
    assert figures["rail_sink_err_pct"] == pytest.approx(-5.0, rel=1e-9)


def test_missing_unit_fails(tmp_path):
    plots = bias_plots()
    del plots[0][1]["osink3"]
    with pytest.raises(MeasurementError, match="osink3"):
        run_bench(tmp_path, "bias_units", plots)


def test_dead_unit_fails(tmp_path):
    with pytest.raises(MeasurementError, match="qn2 carries no current"):
        run_bench(tmp_path, "bias_units", bias_plots({"qn2": 0.0}))


def test_saturation_margins(tmp_path):
    figures = run_bench(tmp_path, "bias_units", bias_plots(margins={"qp3": 0.05, "buffer_ref": 0.2}))
    assert figures["sat_margin_mv"] == pytest.approx(50.0, rel=1e-9)
    assert figures["qp_margin_mv"] == pytest.approx(50.0, rel=1e-9)
    assert figures["buffer_ref_margin_mv"] == pytest.approx(200.0, rel=1e-9)
    assert figures["tail_margin_mv"] == pytest.approx(300.0, rel=1e-9)


@pytest.mark.parametrize("margins, worst", [({"tail1": 0.02, "rail_sink": 0.08}, 20.0), ({"tail1": 0.08, "rail_sink": -0.01}, -10.0)])
def test_worst_margin_in_both_orders(tmp_path, margins, worst):
    figures = run_bench(tmp_path, "bias_units", bias_plots(margins=margins))
    assert figures["sat_margin_mv"] == pytest.approx(worst, rel=1e-9)


def test_follower_sink_left_out_of_the_worst(tmp_path):
    figures = run_bench(tmp_path, "bias_units", bias_plots(margins={"follower_sink": -0.15}))
    assert figures["follower_sink_margin_mv"] == pytest.approx(-150.0, rel=1e-9)
    assert figures["sat_margin_mv"] == pytest.approx(300.0, rel=1e-9)


def test_missing_saturation_voltage_fails(tmp_path):
    plots = bias_plots()
    del plots[1][1]["mirror2_vdss"]
    with pytest.raises(MeasurementError, match="mirror2_vdss"):
        run_bench(tmp_path, "bias_units", plots)
