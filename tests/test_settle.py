# Adapted-state agreement tests

import numpy as np
import pytest

from beckon_lux.errors import MeasurementError
from synthetic import run_bench


def settle_plots(finals, offsets=(0.02, 0.02, 0.02, 0.02), tau=0.1, still=0.0):
    time = np.linspace(0, 5, 2001)
    operating, run = {}, {"time": time}
    for k, (final, offset) in enumerate(zip(finals, offsets), start=1):
        operating[f"v(vo{k})"] = [0.5]
        operating[f"v(vf{k})"] = [0.5 + offset]

        # Release from vf equal to vo and relax towards the final level
        decay = np.exp(-time / tau)
        run[f"v(vo{k})"] = final + offset * decay + still * time / time[-1]
        run[f"v(vf{k})"] = np.full_like(time, 0.5 + offset)
    return [("Operating Point", operating), ("Transient Analysis", run)]


@pytest.mark.parametrize("finals, error", [
    ((0.5, 0.503, 0.499, 0.5), 3.0),
    ((0.5, 0.499, 0.503, 0.5), 3.0),
    ((0.497, 0.5, 0.5, 0.5), 3.0),
])
def test_worst_disagreement(tmp_path, finals, error):
    figures = run_bench(tmp_path, "settle", settle_plots(finals))
    print(figures)
    assert figures["op_tran_mv"] == pytest.approx(error, rel=1e-6)
    assert figures["drift_mv"] < 1e-3


@pytest.mark.parametrize("offsets, worst", [
    ((0.02, -0.03, 0.01, 0.0), -30.0),
    ((0.0, 0.01, -0.03, 0.02), -30.0),
    ((0.025, 0.01, 0.0, -0.02), 25.0),
])
def test_signed_worst_offset(tmp_path, offsets, worst):
    figures = run_bench(tmp_path, "settle", settle_plots([0.5] * 4, offsets))
    assert figures["offset_mv"] == pytest.approx(worst)


def test_unsettled_run_fails(tmp_path):
    with pytest.raises(MeasurementError, match="still moves"):
        run_bench(tmp_path, "settle", settle_plots([0.5] * 4, tau=3.0))


def test_slow_drift_fails(tmp_path):
    with pytest.raises(MeasurementError, match="vo1 still moves"):
        run_bench(tmp_path, "settle", settle_plots([0.5] * 4, still=0.01))


def test_missing_transient_fails(tmp_path):
    plots = settle_plots([0.5] * 4)[:1]
    with pytest.raises(MeasurementError, match="right length"):
        run_bench(tmp_path, "settle", plots)


def test_missing_feedback_gate_fails(tmp_path):
    plots = settle_plots([0.5] * 4)
    del plots[1][1]["v(vf3)"]
    with pytest.raises(MeasurementError, match="vf3"):
        run_bench(tmp_path, "settle", plots)
