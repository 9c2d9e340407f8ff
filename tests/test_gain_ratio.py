# Gain ratio tests

import pytest

from beckon_lux.errors import MeasurementError
from beckon_lux.rawfile import read_raw
from rawwriter import write_raw
from synthetic import run_bench, step_plots

DIM_AND_BRIGHT = (1.0, 1000.0, 1.0, 1000.0)


@pytest.mark.parametrize("binary", [True, False])
def test_known_gains_give_their_ratio(tmp_path, binary):
    figures = run_bench(tmp_path, "step_1u", step_plots([700, 840, 700, 840], currents=DIM_AND_BRIGHT), binary)
    print(figures)
    assert figures["gain_ratio_1u"] == pytest.approx(1.2, rel=1e-3)
    assert figures["gain_1n_mv_dec"] == pytest.approx(700, rel=1e-3)
    assert figures["gain_1u_mv_dec"] == pytest.approx(840, rel=1e-3)
    assert figures["gain_ratio2_1"] == pytest.approx(1.2, rel=1e-3)


@pytest.mark.parametrize("gains, worst", [
    ([700, 910, 700, 630], 1.3),
    ([700, 630, 700, 910], 1.3),
    ([700, 770, 700, 420], 0.6),
    ([700, 420, 700, 770], 0.6),
])
def test_pair_farthest_from_one_in_both_orders(tmp_path, gains, worst):
    figures = run_bench(tmp_path, "step_1u", step_plots(gains, currents=DIM_AND_BRIGHT))
    print(figures)
    assert figures["gain_ratio_1u"] == pytest.approx(worst, rel=1e-3)
def test_halved_bright_gain_reads_half(tmp_path):
    figures = run_bench(tmp_path, "step_1u", step_plots([700, 350, 700, 350], currents=DIM_AND_BRIGHT))
    assert figures["gain_ratio_1u"] == pytest.approx(0.5, rel=1e-3)
def test_bright_output_moving_the_wrong_way_reads_negative(tmp_path):
    figures = run_bench(tmp_path, "step_1u", step_plots([700, 700, 700, -700], currents=DIM_AND_BRIGHT))
    assert figures["gain_ratio_1u"] == pytest.approx(-1, rel=1e-3)
def test_swapped_levels_fail(tmp_path):
    plots = step_plots([700, 840, 700, 840], currents=(1000.0, 1.0, 1.0, 1000.0))
    with pytest.raises(MeasurementError, match="light2 starts at 1"):
        run_bench(tmp_path, "step_1u", plots)
def test_missing_bright_output_fails(tmp_path):
    plots = step_plots([700, 840, 700, 840], currents=DIM_AND_BRIGHT)
    del plots[0][1]["v(out4)"]
    with pytest.raises(MeasurementError, match="out4"):
        run_bench(tmp_path, "step_1u", plots)
def test_truncated_raw_file_fails(tmp_path):
    path = tmp_path / "step_1u.raw"
    write_raw(path, step_plots([700, 840, 700, 840], currents=DIM_AND_BRIGHT))
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(MeasurementError):
        read_raw(path)
