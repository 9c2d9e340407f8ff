# Buffer loop gain tests

import numpy as np
import pytest

from beckon_lux.errors import MeasurementError
from synthetic import run_bench, two_pole_loop, two_pole_margin

FREQUENCY = np.logspace(0, 9, 181)


def loop_plots(*loops):
    return [("AC Analysis", {"frequency": FREQUENCY + 0j, "loop": two_pole_loop(FREQUENCY, *loop)}) for loop in loops]


@pytest.mark.parametrize("binary", [True, False])
def test_known_two_pole_margin(tmp_path, binary):
    loop = (1000.0, 1e3, 1.8e6)
    figures = run_bench(tmp_path, "buffer_loop", loop_plots(loop), binary)
    print(figures)
    margin, unity = two_pole_margin(*loop)
    assert 55 < margin < 70
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert figures["ugf_mhz"] == pytest.approx(1e-6 * unity, rel=5e-3)
    assert figures["dc_gain_db"] == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize("second_poles, worst", [
    ((3e6, 1.2e6), 1),
    ((1.2e6, 3e6), 0),
])
def test_worst_plot_in_both_orders(tmp_path, second_poles, worst):
    loops = [(1000.0, 1e3, pole) for pole in second_poles]
    figures = run_bench(tmp_path, "buffer_loop", loop_plots(*loops))
    margin, unity = two_pole_margin(*loops[worst])
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert figures["ugf_mhz"] == pytest.approx(1e-6 * unity, rel=5e-3)


def test_inverted_loop_fails(tmp_path):
    plots = loop_plots((1000.0, 1e3, 2e6))
    plots[0][1]["loop"] = -plots[0][1]["loop"]
    with pytest.raises(MeasurementError, match="not near 0"):
        run_bench(tmp_path, "buffer_loop", plots)


def test_loop_below_unity_fails(tmp_path):
    with pytest.raises(MeasurementError, match="below unity"):
        run_bench(tmp_path, "buffer_loop", loop_plots((0.5, 1e3, 2e6)))


def test_sweep_ending_above_unity_fails(tmp_path):
    plots = loop_plots((1000.0, 1e3, 2e6))
    for name in ("frequency", "loop"):
        plots[0][1][name] = plots[0][1][name][:100]
    with pytest.raises(MeasurementError, match="never falls through unity"):
        run_bench(tmp_path, "buffer_loop", plots)


def test_missing_loop_fails(tmp_path):
    plots = [("AC Analysis", {"frequency": FREQUENCY + 0j, "out": FREQUENCY * 0j + 1})]
    with pytest.raises(MeasurementError, match="loop"):
        run_bench(tmp_path, "buffer_loop", plots)
