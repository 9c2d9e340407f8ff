# Long-record measurement tests

import numpy as np
import pytest

from beckon_lux import records
from beckon_lux.errors import MeasurementError
from beckon_lux.rawfile import read_raw
from rawwriter import write_raw
from synthetic import adapted_point, band_plots, overshoot_of, ramp_levels, second_order_step

CHANNELS = (1, 2, 3, 4)
SLOPE = 0.08


def level_step_plots(level, gains, zetas):
    scale = max(1.0, 1.0 / level)
    time = np.arange(0, 400e-6 * scale, 20e-9 * scale)
    up, down, edge = 100e-6 * scale, 300e-6 * scale, 1e-6 * scale
    light = ramp_levels(time, [0, up, up + edge, down, down + edge, 1], [level, level, 1.1 * level, 1.1 * level, level, level])
    vectors = {"time": time}
    for k, gain, zeta in zip(CHANNELS, gains, zetas):
        rise = second_order_step(time - up, zeta, 100e3 / scale)
        fall = second_order_step(time - down, zeta, 100e3 / scale)
        vectors[f"v(out{k})"] = 0.5 + 1e-3 * gain * np.log10(1.1) * (rise - fall)
    for k in CHANNELS:
        vectors[f"v(light{k})"] = light
    return [("Transient Analysis", vectors)]


def through_file(folder, plots):
    path = folder / "records.raw"
    write_raw(path, plots)
    return read_raw(path)


def sweep_light(descending=False):
    exponent = np.arange(-5, 3.0001, 0.05)
    return 10 ** (exponent[::-1] if descending else exponent)


def static_plots(darks, descending=False, garbled=()):
    plots, log = [], ""
    for index, light in enumerate(sweep_light(descending)):
        vectors = {"light1": [light]}
        for k, dark in zip(CHANNELS, darks):
            vo = 0.4 + SLOPE * np.log10(light + dark)
            vectors[f"v(vo{k})"] = [0.01 if index in garbled else vo]
            vectors[f"v(vf{k})"] = [vo + 0.003]
        plots.append(("Operating Point", vectors))
        log += f"static point {light:g}\nNo. of Data Rows : 1\n"
        if index in garbled:
            log += "Note: Transient op started\nNote: Transient op finished successfully\n"
    return plots, log


def expected_dark(dark):
    reference = SLOPE * np.log10((100 + dark) / (1 + dark)) / 2
    share = reference / (2 * SLOPE)
    return dark * share / (1 - share)


@pytest.mark.parametrize("level", [0.1, 100.0])
def test_step_at_a_level_reads_gain_and_overshoot(tmp_path, level):
    figures = dict(records.step_figures(through_file(tmp_path, level_step_plots(level, [500] * 4, [0.4] * 4))))
    print(figures)
    assert figures["level_na"] == pytest.approx(level)
    assert figures["gain_mv_dec"] == pytest.approx(500, rel=2e-3)
    assert figures["overshoot_pct"] == pytest.approx(overshoot_of(0.4), abs=0.1)


@pytest.mark.parametrize("zetas, worst", [([0.4, 0.7, 0.9, 1.0], 0.4), ([1.0, 0.9, 0.7, 0.4], 0.4)])
def test_step_picks_the_worst_channel_in_both_orders(tmp_path, zetas, worst):
    gains = [500, 450, 480, 520] if zetas[0] == 0.4 else [520, 480, 450, 500]
    figures = dict(records.step_figures(through_file(tmp_path, level_step_plots(0.1, gains, zetas))))
    assert figures["gain_mv_dec"] == pytest.approx(450, rel=2e-3)
    assert figures["overshoot_pct"] == pytest.approx(overshoot_of(worst), abs=0.1)


def test_step_too_short_for_its_level_fails(tmp_path):
    plots = level_step_plots(1.0, [500] * 4, [0.7] * 4)
    plots[0][1]["v(light1)"] = plots[0][1]["v(light1)"] / 10
    with pytest.raises(MeasurementError, match="less than 400 us"):
        records.step_figures(through_file(tmp_path, plots))


def test_step_without_light_fails(tmp_path):
    plots = level_step_plots(1.0, [500] * 4, [0.7] * 4)
    del plots[0][1]["v(light1)"]
    with pytest.raises(MeasurementError, match="light1"):
        records.step_figures(through_file(tmp_path, plots))


def test_vpr_takes_the_amplifier_current_from_the_load_unit(tmp_path):
    plots = [("Operating Point", {"load": [-6.25e-9], "v(vpr)": [0.9]})] + level_step_plots(0.1, [500] * 4, [0.5] * 4)
    figures = dict(records.vpr_figures(through_file(tmp_path, plots)))
    assert figures["load_na"] == pytest.approx(6.25)
    assert figures["amplifier_na"] == pytest.approx(5.0)
    assert figures["vpr_mv"] == pytest.approx(900)
    assert figures["overshoot_pct"] == pytest.approx(overshoot_of(0.5), abs=0.1)


@pytest.mark.parametrize("descending", [False, True])
def test_dark_current_where_the_slope_halves(descending):
    light = sweep_light(descending)
    dark, reference = records.dark_current(light, 0.4 + SLOPE * np.log10(light + 0.04))
    assert reference == pytest.approx(SLOPE * np.log10(100.04 / 1.04) / 2, rel=1e-3)
    assert dark == pytest.approx(expected_dark(0.04), rel=0.02)


@pytest.mark.parametrize("darks", [[0.01, 0.2, 0.05, 0.03], [0.2, 0.01, 0.03, 0.05]])
def test_static_figures_take_the_darkest_channel_in_both_orders(tmp_path, darks):
    plots, log = static_plots(darks)
    figures = dict(records.static_figures(through_file(tmp_path, plots), log))
    assert figures["dark_pa"] == pytest.approx(1e3 * expected_dark(0.2), rel=0.02)
    bottom = 1e-5
    start, top = np.log10(1 + 0.2), np.log10(10 + 0.2)
    assert figures["dark_equivalent_pa"] == pytest.approx(1e3 * 10 ** ((np.log10(bottom + 0.2) - start) / (top - start)), rel=1e-3)
    assert figures["dropped_points"] == 0


def test_points_from_the_transient_fallback_are_dropped(tmp_path):
    plots, log = static_plots([0.04] * 4, descending=True, garbled=(100, 101, 130))
    vectors, dropped = records.static_points(through_file(tmp_path, plots), log)
    assert len(dropped) == 3 and all(reason == "transient fallback" for _, reason in dropped)
    assert vectors["light1"].size == 161 - 3
    figures = dict(records.static_figures(through_file(tmp_path, plots), log))
    assert figures["dark_pa"] == pytest.approx(1e3 * expected_dark(0.04), rel=0.02)


def test_unadapted_point_is_dropped(tmp_path):
    plots, log = static_plots([0.04] * 4)
    plots[40][1]["v(vf2)"] = [plots[40][1]["v(vo2)"][0] - 0.3]
    _, dropped = records.static_points(through_file(tmp_path, plots), log)
    assert len(dropped) == 1 and "300 mV" in dropped[0][1]


def test_log_and_raw_disagreeing_fails(tmp_path):
    plots, log = static_plots([0.04] * 4)
    with pytest.raises(MeasurementError, match="marks 160 static points"):
        records.static_points(through_file(tmp_path, plots), log.replace("static point 1e-05", "", 1))


def test_no_bend_above_the_sweep_gives_none(tmp_path):
    light = sweep_light()
    dark, _ = records.dark_current(light, 0.4 + SLOPE * np.log10(light + 1e-7))
    assert dark is None
    plots, log = static_plots([1e-7] * 4)
    with pytest.raises(MeasurementError, match="stays above half"):
        records.static_figures(through_file(tmp_path, plots), log)


def test_sweep_without_a_channel_fails(tmp_path):
    plots, log = static_plots([0.04] * 4)
    for plot in plots:
        del plot[1]["v(vo3)"]
    with pytest.raises(MeasurementError, match="vo3"):
        records.static_figures(through_file(tmp_path, plots), log)


def test_sweep_short_of_100n_fails():
    light = np.logspace(-3, 1, 50)
    with pytest.raises(MeasurementError, match="not 100 nA"):
        records.dark_current(light, SLOPE * np.log10(light))


def noise_plots(density, gain, shift=1.0):
    sweep = band_plots([1e9], high_pass=1e-9, gain=gain)[0]
    frequency = np.real(sweep[1]["frequency"]) * shift
    return [adapted_point(), sweep, ("Noise Spectral Density Curves", {"frequency": frequency, "onoise_spectrum": np.full(frequency.size, density)})]


def test_noise_refers_the_output_to_the_photocurrent(tmp_path):
    frequency, output, referred = records.noise_spectrum(through_file(tmp_path, noise_plots(2e-5, 0.5)))
    assert output == pytest.approx(2e-5)
    assert referred == pytest.approx(2e-5 / 0.5 * 1e-9, rel=1e-6)


def test_noise_on_other_frequencies_fails(tmp_path):
    with pytest.raises(MeasurementError, match="different frequencies"):
        records.noise_spectrum(through_file(tmp_path, noise_plots(2e-5, 0.5, shift=1.1)))


@pytest.mark.parametrize("rows, expected", [
    ([(0.1, 540, 28), (0.2, 600, 22), (1, 750, 1), (100, 740, 1), (1000, 700, 5)], (0.2, 1000)),
    ([(1000, 700, 5), (100, 740, 1), (1, 750, 1), (0.2, 600, 22), (0.1, 540, 28)], (0.2, 1000)),
    ([(0.1, 540, 20), (1, 750, 1), (10, None, None), (100, 740, 1), (1000, 300, 1)], (0.1, 1)),
    ([(0.1, 540, 30), (1, 340, 1)], None),
])
def test_holding_range(rows, expected):
    assert records.holding_range(rows) == expected


def test_read_figures():
    assert records.read_figures("gain_mv_dec = 754.05\nnote\novershoot_pct = 0.73\n") == {"gain_mv_dec": 754.05, "overshoot_pct": 0.73}
    with pytest.raises(MeasurementError, match="not a number"):
        records.read_figures("gain_mv_dec = 7x4\n")
    with pytest.raises(MeasurementError, match="no figure"):
        records.read_figures("")


def test_command_prints_figures(tmp_path, capsys):
    write_raw(tmp_path / "step_level.raw", level_step_plots(0.1, [500] * 4, [0.7] * 4))
    (tmp_path / "run.log").write_text("No. of Data Rows : 2000\n")
    assert records.main(["step_level", "--raw", str(tmp_path / "step_level.raw")]) == 0
    assert "gain_mv_dec = 500" in capsys.readouterr().out


def test_command_fails_on_a_missing_raw_file(tmp_path, capsys):
    (tmp_path / "run.log").write_text("")
    assert records.main(["static_sweep", "--raw", str(tmp_path / "static_sweep.raw")]) == 1
    assert "cannot read" in capsys.readouterr().err


def unit_plots(slopes, references=(0.27, 0.27, 0.31), offsets=(0.0, 0.0, 0.0)):
    # Give each unit a straight error line through its offset at its reference's drain level
    drain = np.arange(0.02, 1.0 + 1e-9, 0.01)
    operating = {f"{name}_ref": [level] for name, level in zip(records.UNIT_VARIANTS, references)}
    sweep = {"drain": drain}
    for name, slope, level, offset in zip(records.UNIT_VARIANTS, slopes, references, offsets):
        sweep[name] = records.UNIT_CURRENT * (1 + (offset + slope * (drain - level)) / 100)
    return [("Operating Point", operating), ("DC transfer characteristic", sweep)]


def test_unit_drain_reads_known_lines(tmp_path):
    write_raw(tmp_path / "unit_drain.raw", unit_plots((72.0, 76.0, 33.0), offsets=(-9.0, 0.0, 0.0)))
    figures = dict(records.unit_drain_figures(read_raw(tmp_path / "unit_drain.raw")))
    assert figures["drawn_at_ref_pct"] == pytest.approx(-9.0, abs=1e-6)
    assert figures["drawn_change_pct"] == pytest.approx(36.0, abs=1e-6)
    assert figures["stacked_high_pct"] == pytest.approx(33.0 * (0.75 - 0.31), abs=1e-6)
    assert figures["matched_ref_mv"] == pytest.approx(270.0)


def test_unit_drain_refuses_a_reference_off_the_sweep(tmp_path):
    write_raw(tmp_path / "unit_drain.raw", unit_plots((70.0, 70.0, 30.0), references=(0.27, 1.2, 0.31)))
    with pytest.raises(MeasurementError, match="misses matched"):
        records.unit_drain_figures(read_raw(tmp_path / "unit_drain.raw"))


def test_read_table_needs_its_generated_line_and_rows(tmp_path):
    path = tmp_path / "dark_current.csv"
    path.write_text("# Generated by a test\ncorner,dark_pa\ntt_1p20V_27C,40.1\n")
    assert records.read_table(path) == [{"corner": "tt_1p20V_27C", "dark_pa": "40.1"}]
    path.write_text("corner,dark_pa\ntt_1p20V_27C,40.1\n")
    with pytest.raises(MeasurementError, match="generated line"):
        records.read_table(path)
    path.write_text("# Generated by a test\ncorner,dark_pa\n")
    with pytest.raises(MeasurementError, match="no rows"):
        records.read_table(path)
    with pytest.raises(MeasurementError, match="cannot read"):
        records.read_table(tmp_path / "missing.csv")


def large_step_plots(recovery, others=(0.5e-3, 1e-3, 2e-3), length=4.0):
    # Let out1 come back exponentially from 80 mV above its level with the given time constant
    time = np.concatenate((np.arange(0, 3e-3, 1e-6), np.arange(3e-3, length, 1e-4)))
    rise, fall = 200e-6, 2.2e-3
    light = ramp_levels(time, [0, rise, rise + 1e-6, fall, fall + 1e-6, length], [1, 1, 1000, 1000, 1, 1])
    after = np.clip(time - fall, 0, None)
    out1 = 0.5 + np.where((time > rise) & (time <= fall), 0.3, 0.0) + np.where(time > fall, 0.08 * np.exp(-after / recovery), 0.0)
    vectors = {"time": time, "v(vo1)": out1 + 0.01, "v(out1)": out1}
    for k, move in zip(CHANNELS[1:], others):
        vectors[f"v(out{k})"] = 0.45 + np.where(time > rise, move, 0.0)
    for k in CHANNELS:
        vectors[f"v(light{k})"] = light if k == 1 else np.ones_like(time)
    return [("Transient Analysis", vectors)]


def test_large_step_recovery_and_neighbours(tmp_path):
    print("large step: known recovery time constant and neighbour moves")
    figures = dict(records.large_step_figures(through_file(tmp_path, large_step_plots(0.1))))
    assert figures["recover_10mv_ms"] == pytest.approx(1e3 * 0.1 * np.log(8), rel=0.02)
    assert figures["recover_3mv_ms"] == pytest.approx(1e3 * 0.1 * np.log(80 / 3), rel=0.02)
    assert figures["out_peak_mv"] == pytest.approx(800, abs=0.1)
    assert figures["vo_peak_mv"] == pytest.approx(810, abs=0.1)
    assert figures["level_mv"] == pytest.approx(500, abs=0.1)


def test_large_step_neighbours_in_both_orders(tmp_path):
    print("large step: the worst neighbour is found wherever it sits")
    for others in ((0.5e-3, 1e-3, -2e-3), (-2e-3, 1e-3, 0.5e-3)):
        figures = dict(records.large_step_figures(through_file(tmp_path, large_step_plots(0.1, others))))
        assert figures["others_mv"] == pytest.approx(2.0, abs=1e-6)


def test_large_step_fails_without_recovery(tmp_path):
    print("large step: a run that ends before out1 comes back fails")
    with pytest.raises(MeasurementError):
        records.large_step_figures(through_file(tmp_path, large_step_plots(2.0)))


def test_large_step_fails_on_a_truncated_file(tmp_path):
    print("large step: a truncated raw file fails")
    path = tmp_path / "records.raw"
    write_raw(path, large_step_plots(0.1))
    path.write_bytes(path.read_bytes()[:-4000])
    with pytest.raises(MeasurementError):
        records.large_step_figures(read_raw(path))
