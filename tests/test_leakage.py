# Feedback-gate leakage tests

import numpy as np
import pytest

from beckon_lux.errors import MeasurementError
from synthetic import run_bench

FEMTO = 1e-15
CONDUCTANCE = 2e-12
THERMAL_27C = 1.380649e-23 * 300.15 / 1.602176634e-19


def device_currents(side, sign):
    # Qfb injects 10 fA, the switch gate 2 fA, the element's gate 1 fA and the three junctions
    # 3, 4 and 5 fA, 25 fA in all. The other side's labels carry large values, so a wrong pick shows.
    other = "d" if side == "s" else "s"
    currents = {
        "fb_ige": -10,
        f"sw_ig{side}": -2, f"sw_ig{other}": 50,
        f"dn_ig{side}": -1, f"dn_ig{other}": 70,
        f"up_ij{side}": -3, f"up_ij{other}": -100,
        f"dn_ij{side}": -4, f"dn_ij{other}": -100,
        f"sw_ij{side}": -5, f"sw_ij{other}": -100,
        f"up_i{side}e": 5, f"up_i{other}e": 300,
        "up_ige": 0,
        f"dn_i{side}e": -10, f"dn_i{other}e": 300,
        f"sw_i{side}e": -5, f"sw_i{other}e": 300,
    }
    return {name: [sign * FEMTO * value] for name, value in currents.items()}


def leakage_plots(offsets_mv=(3.0, 3.0, 3.0, 3.0), conductance=CONDUCTANCE, side=None, sign=1):
    if side is None:
        side = "s" if offsets_mv[0] > 0 else "d"
    vectors = {}
    for k, offset in enumerate(offsets_mv, start=1):
        vectors[f"v(vo{k})"] = [0.5]
        vectors[f"v(vf{k})"] = [0.5 + 1e-3 * offset]
    vectors.update(device_currents(side, sign))
    sweep = {"frequency": np.array([1e3 + 0j]), "element": np.array([conductance + 1j * 6e-10])}
    return [("Operating Point", vectors), ("AC Analysis", sweep)]


@pytest.mark.parametrize("offsets, sign", [
    ((3.0, 3.0, 3.0, 3.0), 1),
    ((-3.0, -3.0, -3.0, -3.0), 1),
    ((-3.0, -3.0, -3.0, -3.0), -1),
])
def test_injectors_and_element_current(tmp_path, offsets, sign):
    figures = run_bench(tmp_path, "leakage", leakage_plots(offsets, sign=sign), temperature=27)
    print(figures)
    assert figures["element_fa"] == pytest.approx(1e15 * CONDUCTANCE * THERMAL_27C)
    assert figures["qfb_gate_fa"] == pytest.approx(10 * sign)
    assert figures["switch_gate_fa"] == pytest.approx(2 * sign)
    assert figures["element_gate_fa"] == pytest.approx(1 * sign)
    assert figures["junction_fa"] == pytest.approx(12 * sign)
    assert figures["leak_fa"] == pytest.approx(25 * sign)
    assert figures["leak_share_pct"] == pytest.approx(100 * 25 / (1e15 * CONDUCTANCE * THERMAL_27C))


@pytest.mark.parametrize("offsets, worst", [
    ((3.0, -8.0, 5.0, 1.0), -8.0),
    ((1.0, 5.0, -8.0, 9.5), 9.5),
])
def test_worst_offset_keeps_its_sign(tmp_path, offsets, worst):
    figures = run_bench(tmp_path, "leakage", leakage_plots(offsets), temperature=27)
    assert figures["offset_mv"] == pytest.approx(worst)
    for k, offset in enumerate(offsets, start=1):
        assert figures[f"offset{k}_mv"] == pytest.approx(offset)


def test_currents_that_do_not_balance_fail(tmp_path):
    plots = leakage_plots()
    plots[0][1]["fb_ige"] = [10 * FEMTO]
    with pytest.raises(MeasurementError, match="balance"):
        run_bench(tmp_path, "leakage", plots, temperature=27)


def test_labels_of_the_wrong_side_fail(tmp_path):
    with pytest.raises(MeasurementError, match="balance"):
        run_bench(tmp_path, "leakage", leakage_plots(side="d"), temperature=27)


def test_negative_conductance_fails(tmp_path):
    with pytest.raises(MeasurementError, match="conductance"):
        run_bench(tmp_path, "leakage", leakage_plots(conductance=-CONDUCTANCE), temperature=27)


def test_unadapted_channel_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not adapted"):
        run_bench(tmp_path, "leakage", leakage_plots((3.0, 3.0, 150.0, 3.0)), temperature=27)


def test_missing_vector_fails(tmp_path):
    plots = leakage_plots()
    del plots[0][1]["dn_ise"]
    with pytest.raises(MeasurementError, match="dn_ise"):
        run_bench(tmp_path, "leakage", plots, temperature=27)


def test_missing_admittance_fails(tmp_path):
    with pytest.raises(MeasurementError, match="element"):
        run_bench(tmp_path, "leakage", leakage_plots()[:1], temperature=27)


def test_missing_temperature_fails(tmp_path):
    with pytest.raises(MeasurementError, match="SIGNOFF_TEMP"):
        run_bench(tmp_path, "leakage", leakage_plots())
