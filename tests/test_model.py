# Receptor model tests

import math
import numpy as np
import pytest

from beckon_lux import model, model_bench
from beckon_lux.errors import MeasurementError
from beckon_lux.rawfile import read_raw
from rawwriter import write_raw

THERMAL = 0.025


def receptor(**changes):
    values = {
        "photocurrent": 1e-9,
        "thermal": THERMAL,
        "source_conductance": 40e-9,
        "feedback_slope": 0.8,
        "input_capacitance": 100e-15,
        "miller_capacitance": 0.5e-15,
        "transconductance": 300e-9,
        "output_conductance": 1e-9,
        "output_capacitance": 200e-15,
        "coupling_capacitance": 100e-15,
        "gate_capacitance": 1000e-15,
        "element_conductance": 2e-12,
        "input_current": 10e-9,
        "load_current": 12.5e-9,
        "sink_current": 2.5e-9,
        "amplifier_flicker": 4e-10,
        "feedback_flicker": 3e-10,
    }
    values.update(changes)
    return model.Receptor.from_values(values)


def second_order(tau_p, tau_out, loop):
    # Leave out the Miller term and push the adaptation corner far below the band
    gain, slope, source = 200.0, 0.8, 40e-9
    return receptor(
        source_conductance=source, input_capacitance=tau_p * source, miller_capacitance=1e-30,
        transconductance=gain * 1e-9, output_conductance=1e-9, output_capacitance=tau_out * 1e-9,
        feedback_slope=slope, coupling_capacitance=100e-15, gate_capacitance=gain * slope / loop * 100e-15,
        element_conductance=1e-14,
    )


def low_pass_corner(f0, q):
    x = 1 - 1 / (2 * q * q)
    return f0 * math.sqrt(x + math.sqrt(x * x + 1))


@pytest.mark.parametrize("tau_p, tau_out, loop", [(10e-6, 10e-6, 1.0), (2e-6, 50e-6, 30.0)])
def test_second_order_bandwidth_and_damping(tau_p, tau_out, loop):
    print(f"model: tau_p {tau_p:g} s, tau_out {tau_out:g} s, loop gain {loop:g}")
    p = second_order(tau_p, tau_out, loop)
    q = math.sqrt((1 + loop) * tau_p * tau_out) / (tau_p + tau_out)
    f0 = math.sqrt((1 + loop) / (tau_p * tau_out)) / (2 * math.pi)
    assert model.quality_factor(p) == pytest.approx(q, rel=1e-6)
    assert model.natural_frequency(p) == pytest.approx(f0, rel=1e-6)

    corner, middle = model.bandwidth(p)
    assert corner == pytest.approx(low_pass_corner(f0, q), rel=2e-3)
    assert middle == pytest.approx(200e-9 / (1e-9 * 40e-9 * (1 + loop)), rel=1e-3)


def test_critically_damped_case():
    print("model: equal time constants and a loop gain of 1 give Q = 1/sqrt(2) and f3dB = f0")
    p = second_order(10e-6, 10e-6, 1.0)
    assert model.quality_factor(p) == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    corner, _ = model.bandwidth(p)
    assert corner == pytest.approx(math.sqrt(2) / (2 * math.pi * 10e-6), rel=2e-3)


def test_divider_ratio():
    print("model: 18 cells over 2 cells with Ce and Cf")
    assert model.divider_ratio(900e-15, 100e-15, 10e-15, 90e-15) == pytest.approx(1100 / 110)
    assert model.divider_ratio(100e-15, 10e-15, 0.0) == pytest.approx(11.0)


def test_static_and_transient_gain():
    print("model: n VT ln 10 per decade, times A_div")
    assert model.static_gain(0.8, THERMAL) == pytest.approx(THERMAL * math.log(10) / 0.8)
    p = receptor(feedback_slope=0.8, coupling_capacitance=100e-15, gate_capacitance=1000e-15)
    assert model.transient_gain(p) == pytest.approx(10 * 0.025 * 2.302585093 / 0.8, rel=1e-6)
    assert model.adaptation_time(100e-15, 2e-12) == pytest.approx(0.05)


def test_single_source_first_order_noise():
    print("model: white noise through a first-order low pass integrates to S R^2 fc (atan(f2/fc) - atan(f1/fc))")
    frequency = model.frequency_grid(0.1, 1e7)
    resistance, corner, density = 1e8, 1e3, 4e-27
    transfer = resistance / (1 + 1j * frequency / corner)
    high = 10 * corner
    power = model.band_power(frequency, density, transfer, high)
    expected = density * resistance ** 2 * corner * (math.atan(high / corner) - math.atan(1 / corner))
    assert power == pytest.approx(expected, rel=1e-3)


def test_flicker_source_first_order_noise():
    print("model: K/f through a first-order low pass integrates to K R^2 (ln(f2/f1) - ln((1 + (f2/fc)^2) / (1 + (f1/fc)^2)) / 2)")
    frequency = model.frequency_grid(0.1, 1e7)
    resistance, corner, coefficient = 1e8, 1e3, 4e-22
    transfer = resistance / (1 + 1j * frequency / corner)
    high = 10 * corner
    power = model.band_power(frequency, model.flicker_density(coefficient, frequency), transfer, high)
    spread = math.log((1 + (high / corner) ** 2) / (1 + (1 / corner) ** 2)) / 2
    expected = coefficient * resistance ** 2 * (math.log(high / 1.0) - spread)
    assert power == pytest.approx(expected, rel=1e-3)


def test_flicker_sources_raise_the_noise():
    print("model: flicker adds to the shot noise, and a large amplifier K dominates")
    p = receptor()
    shot = model.noise(p, flicker=False)
    both = model.noise(p)
    assert set(shot["shares"]) == {"photocurrent", "qfb", "qn", "qp", "qsink"}
    assert both["noise_pct"] > shot["noise_pct"]
    assert sum(both["shares"].values()) == pytest.approx(1.0)

    # Check the gate source against the same current K g_fb^2 / f at vp
    frequency = model.frequency_grid()
    high = model.NOISE_SPAN * both["bandwidth_hz"]
    gate = (0.8 * 40e-9) ** 2 * 3e-10
    current = model.band_power(frequency, gate / frequency, model.photocurrent_transfer(p, frequency), high)
    total = (both["output_uv"] * 1e-6) ** 2
    assert both["shares"]["qfb_flicker"] * total == pytest.approx(current, rel=1e-9)

    loud = model.noise(receptor(amplifier_flicker=1e-7))
    assert model.dominant_source(loud["shares"]) == "amplifier_flicker"
    loud = model.noise(receptor(feedback_flicker=1e-7))
    assert model.dominant_source(loud["shares"]) == "qfb_flicker"


@pytest.mark.parametrize("name", ["amplifier_flicker", "feedback_flicker"])
def test_missing_or_non_positive_flicker_fails(name):
    print(f"model: {name} left out, zero or negative is refused")
    values = {field: 1.0 for field in model.Receptor.__dataclass_fields__}
    del values[name]
    with pytest.raises(MeasurementError, match=name):
        model.Receptor.from_values(values)
    for bad in (0.0, -4e-10):
        with pytest.raises(MeasurementError, match=name):
            receptor(**{name: bad})
        with pytest.raises(MeasurementError):
            model.flicker_density(bad, [1.0, 10.0])


def test_noise_shares_and_dominant_source():
    print("model: the amplifier dominates when its current noise is made large")
    quiet = model.noise(receptor())
    loud = model.noise(receptor(input_current=1e-6, load_current=1e-6))
    assert sum(quiet["shares"].values()) == pytest.approx(1.0)
    assert model.dominant_source(loud["shares"]) == "amplifier"
    assert model.dominant_source(quiet["shares"]) == "photocurrent and qfb"
    assert loud["noise_pct"] > quiet["noise_pct"]


def test_delbruck_estimate():
    print("model: q over C_eff VT")
    p = receptor()
    expected = 100 * math.sqrt(1.602176634e-19 / (model.delbruck_capacitance(p) * THERMAL))
    assert model.delbruck_noise_pct(p) == pytest.approx(expected)
    closed = model.closed_loop_gain(p) / model.amplifier_gain(p)
    assert model.delbruck_capacitance(p) == pytest.approx(closed * (100e-15 + 300 * 0.5e-15))


def test_spread_with_unequal_channels_in_both_orders():
    print("model: the element's offsets spread alike in either order")
    offsets = [1e-3, 3e-3, 2e-3, 6e-3]
    forward = model.offset_spread(5e-3, 6e-3, 0.8, 2e-3, offsets)
    backward = model.offset_spread(5e-3, 6e-3, 0.8, 2e-3, offsets[::-1])
    expected = math.sqrt((5e-3 / 0.8) ** 2 + 6e-3 ** 2 + 2e-3 ** 2 + np.std(offsets, ddof=1) ** 2)
    assert forward == pytest.approx(expected)
    assert backward == pytest.approx(expected)

    terms = model.offset_terms(5e-3, 6e-3, 0.8, 2e-3, [3e-3, 3e-3], 0.5, 1e-3)
    assert terms["element"] == pytest.approx(1.5e-3)
    assert terms["load"] == pytest.approx(1.25e-3)


def test_spread_needs_two_channels():
    print("model: one channel gives no spread")
    with pytest.raises(MeasurementError):
        model.offset_spread(5e-3, 6e-3, 0.8, 2e-3, [1e-3])


def test_missing_parameter_fails():
    print("model: a parameter left out is refused")
    values = {field: 1.0 for field in model.Receptor.__dataclass_fields__}
    del values["element_conductance"]
    with pytest.raises(MeasurementError, match="element_conductance"):
        model.Receptor.from_values(values)


def test_garbled_parameter_fails():
    print("model: a parameter that is not a positive number is refused")
    for bad in (float("nan"), -1.0, "1e-9", None):
        with pytest.raises(MeasurementError):
            receptor(output_conductance=bad)


def test_bench_refuses_missing_and_garbled_results(tmp_path):
    print("model bench: a missing raw file, a garbled one and a missing vector fail")
    with pytest.raises(MeasurementError):
        model_bench.load(str(tmp_path), "absent.raw")

    (tmp_path / "garbled.raw").write_bytes(b"Title: model\nPlotname: AC Analysis\nFlags: complex\nNo. Var")
    with pytest.raises(MeasurementError):
        model_bench.load(str(tmp_path), "garbled.raw")

    frequency = np.logspace(0, 5, 51)
    write_raw(tmp_path / "output.raw", [("AC Analysis", {"frequency": frequency + 0j, "vp": 0.1 + 0j * frequency})])
    plot = model_bench.load(str(tmp_path), "output.raw")
    with pytest.raises(MeasurementError, match="current"):
        model_bench.fit_output(plot, plot)


def test_bench_refuses_transient_operating_point():
    print("model bench: a log that says Transient op fails")
    with pytest.raises(MeasurementError, match="transient"):
        model_bench.check_log("Note: Transient op started\nTransient op finished successfully\n", "closed")
    model_bench.check_log("Doing analysis at TEMP = 27.000000\n", "closed")


def test_bench_reads_a_known_output(tmp_path):
    print("model bench: g_out, C_out and gm come back from a synthetic admittance")
    frequency = np.logspace(1, 5, 81)
    s = 2j * np.pi * frequency
    write_raw(tmp_path / "output.raw", [("AC Analysis", {"frequency": frequency + 0j, "current": 1e-9 + s * 200e-15})])
    write_raw(tmp_path / "input.raw", [("AC Analysis", {"frequency": frequency + 0j, "current": 3e-7 + 0j * s})])
    conductance, capacitance, transconductance = model_bench.fit_output(
        model_bench.load(str(tmp_path), "output.raw"), model_bench.load(str(tmp_path), "input.raw"))
    assert conductance == pytest.approx(1e-9)
    assert capacitance == pytest.approx(200e-15)
    assert transconductance == pytest.approx(3e-7)


def test_bench_fits_a_known_divider(tmp_path):
    print("model bench: A_div and the corner come back from a synthetic divider")
    frequency = np.logspace(-2, 4, 121)
    s = 2j * np.pi * frequency
    ratio = (s * 100e-15 + 2e-12) / (s * 1000e-15 + 2e-12)
    write_raw(tmp_path / "divider.raw", [("AC Analysis", {"frequency": frequency + 0j, "vf": ratio})])
    corner, divider = model_bench.fit_divider(model_bench.load(str(tmp_path), "divider.raw"))
    assert divider == pytest.approx(10.0, rel=1e-4)
    assert corner == pytest.approx(2.0, rel=1e-3)


def flicker_spectrum(white, coefficient):
    frequency = np.logspace(0, 5, 101)
    return frequency, np.sqrt(white + coefficient / frequency)


def test_bench_fits_known_flicker_in_either_order():
    print("model bench: W and K come back from W + K/f, forward, backward and with a point left out")
    frequency, density = flicker_spectrum(1.2e-13, 4.4e-10)
    for label, order in (("forward", slice(None)), ("backward", slice(None, None, -1))):
        white, coefficient = model_bench.fit_flicker(frequency[order], density[order])
        print(f"model bench: {label} W {white:.4g}, K {coefficient:.4g}")
        assert white == pytest.approx(1.2e-13, rel=1e-6)
        assert coefficient == pytest.approx(4.4e-10, rel=1e-6)

    gapped = np.delete(np.arange(frequency.size), 40)
    white, coefficient = model_bench.fit_flicker(frequency[gapped], density[gapped])
    assert white == pytest.approx(1.2e-13, rel=1e-6)
    assert coefficient == pytest.approx(4.4e-10, rel=1e-6)


def test_bench_flicker_fit_keeps_to_its_band():
    print("model bench: points below 1 Hz and above 100 kHz do not move the fit")
    frequency, density = flicker_spectrum(3e-28, 2.7e-25)
    outside = np.array([0.1, 0.3, 3e5, 1e6])
    white, coefficient = model_bench.fit_flicker(np.concatenate([outside[:2], frequency, outside[2:]]),
                                                 np.concatenate([[1e-9, 1e-9], density, [1e-9, 1e-9]]))
    assert white == pytest.approx(3e-28, rel=1e-6)
    assert coefficient == pytest.approx(2.7e-25, rel=1e-6)


def test_bench_flicker_fit_refuses_bad_spectra():
    print("model bench: a falling 1/f part, a zero density and too few points fail")
    frequency = np.logspace(0, 5, 101)
    with pytest.raises(MeasurementError, match="K"):
        model_bench.fit_flicker(frequency, np.sqrt(1e-12 - 1e-13 / frequency))
    density = np.sqrt(1e-13 + 4e-10 / frequency)
    density[10] = 0.0
    with pytest.raises(MeasurementError, match="zero"):
        model_bench.fit_flicker(frequency, density)
    with pytest.raises(MeasurementError, match="too few"):
        model_bench.fit_flicker(frequency[:4], np.sqrt(1e-13 + 4e-10 / frequency[:4]))
    with pytest.raises(MeasurementError, match="two decades"):
        model_bench.fit_flicker(frequency[40:75], np.sqrt(1e-13 + 4e-10 / frequency[40:75]))


def test_bench_refuses_a_held_vf_that_drives_nothing():
    print("model bench: the gate probe must carry Qfb's transconductance")
    model_bench.check_gate_probe(31e-9 + 0.2e-9j, 30.9e-9)
    for probe in (0.0, 15e-9, 62e-9):
        with pytest.raises(MeasurementError, match="held vf"):
            model_bench.check_gate_probe(probe, 30.9e-9)


def test_step_overshoot_of_known_damping():
    # Q = 1 gives zeta 0.5 and the textbook overshoot of 16.3 %; Q below 0.5 gives none
    p = second_order(10e-6, 10e-6, 3.0)
    assert model.quality_factor(p) == pytest.approx(1.0, rel=1e-6)
    assert model.step_overshoot_pct(p) == pytest.approx(100 * math.exp(-math.pi * 0.5 / math.sqrt(0.75)), rel=1e-6)
    assert model.step_overshoot_pct(second_order(1e-6, 100e-6, 0.1)) == 0.0


def test_overshoot_against_a_simulated_step():
    # Integrate a second-order system of the same natural frequency and damping, and compare its peak with the formula
    p = second_order(10e-6, 20e-6, 5.0)
    omega = 2 * math.pi * model.natural_frequency(p)
    zeta = model.damping(p)
    step = 1e-8
    y, v, peak = 0.0, 0.0, 0.0
    for _ in range(200000):
        a = omega * omega * (1 - y) - 2 * zeta * omega * v
        v += a * step
        y += v * step
        peak = max(peak, y)
    assert 100 * (peak - 1) == pytest.approx(model.step_overshoot_pct(p), abs=0.05)


def test_photocurrent_scaling_keeps_the_amplifier():
    p = receptor()
    low = model.at_photocurrent(p, 0.1e-9)
    assert low.source_conductance == pytest.approx(0.1 * p.source_conductance)
    assert low.transconductance == p.transconductance
    assert model.transient_gain(low) == pytest.approx(model.transient_gain(p))
    # Less light slows the input node, so the bandwidth falls
    assert model.bandwidth(low)[0] < model.bandwidth(p)[0]
    with pytest.raises(MeasurementError):
        model.at_photocurrent(p, 0.0)


def feedback_device(**changes):
    # Deep weak inversion, a drain far above saturation and an ideal cascode unless changed
    values = {
        "reference_current": 1e-9,
        "dark_current": 1e-21,
        "slope_factor": 1.25,
        "specific_current": 1.0,
        "early_voltage": 1e9,
        "drain_voltage": 0.6,
        "cascode_specific_current": 1.0,
    }
    values.update(changes)
    return model.Feedback.from_values(values)


def ideal_loop(**changes):
    return receptor(output_conductance=1e-15, **changes)


def test_weak_inversion_gain_is_the_divider_times_n_vt_ln10():
    p, f = ideal_loop(), feedback_device()
    expected = 10 * 1.25 * THERMAL * math.log(10)
    print(f"model: weak inversion, A_div 10, n 1.25: {1e3 * model.contrast_gain(p, f, 1e-9):.2f} mV/dec against {1e3 * expected:.2f}")
    assert model.contrast_gain(p, f, 1e-9) == pytest.approx(expected, rel=1e-4)
    assert model.contrast_gain(p, f, 1e-6) == pytest.approx(expected, rel=1e-3)


def test_dark_current_equal_to_the_light_halves_the_gain():
    p = ideal_loop()
    lit = model.contrast_gain(p, feedback_device(), 1e-9)
    assert model.contrast_gain(p, feedback_device(dark_current=1e-9), 1e-9) == pytest.approx(0.5 * lit, rel=1e-4)


def test_moderate_inversion_raises_the_gain():
    # At I = I_spec, EKV's g_m n VT / I is 1 - 1/e, so the gain rises by e/(e - 1)
    p = ideal_loop()
    weak = model.contrast_gain(p, feedback_device(), 1e-9)
    moderate = model.contrast_gain(p, feedback_device(specific_current=1e-9 + 1e-21), 1e-9)
    assert moderate / weak == pytest.approx(math.e / (math.e - 1), rel=1e-4)


def test_drain_at_vt_ln2_doubles_the_gain():
    # In weak inversion the reverse current is half the forward one there, and g_d equals the cascode's I/VT
    p = ideal_loop()
    saturated = model.contrast_gain(p, feedback_device(), 1e-9)
    collapsed = model.contrast_gain(p, feedback_device(drain_voltage=THERMAL * math.log(2)), 1e-9)
    assert collapsed / saturated == pytest.approx(2.0, rel=1e-3)


def test_early_voltage_adds_vt_over_ve():
    p = ideal_loop()
    saturated = model.contrast_gain(p, feedback_device(), 1e-9)
    assert model.contrast_gain(p, feedback_device(early_voltage=0.5), 1e-9) / saturated == pytest.approx(1 + THERMAL / 0.5, rel=1e-4)


def test_finite_amplifier_gain_lowers_the_gain():
    # A_amp of 200 against A_div n of 12.5
    p = receptor(transconductance=200e-9, output_conductance=1e-9)
    ideal = model.contrast_gain(ideal_loop(), feedback_device(), 1e-9)
    assert model.contrast_gain(p, feedback_device(), 1e-9) == pytest.approx(ideal / (1 + 12.5 / 200), rel=1e-4)


def test_cascode_drain_falls_vt_per_neper_in_weak_inversion():
    f = feedback_device()
    assert model.cascode_drain(f, 1e-6, THERMAL) == pytest.approx(0.6 - THERMAL * math.log(1000), abs=1e-4)
    # A cascode in moderate inversion takes more of the headroom
    assert model.cascode_drain(feedback_device(cascode_specific_current=1e-6), 1e-6, THERMAL) < 0.6 - THERMAL * math.log(1000) - 0.01


def test_drain_below_the_source_fails():
    with pytest.raises(MeasurementError, match="drain sits"):
        model.contrast_gain(ideal_loop(), feedback_device(drain_voltage=0.15), 1e-6)


@pytest.mark.parametrize("change", [{"dark_current": 0.0}, {"specific_current": float("nan")}, {"slope_factor": -1.25}])
def test_feedback_refuses_bad_parameters(change):
    with pytest.raises(MeasurementError):
        feedback_device(**change)


def test_feedback_refuses_a_missing_parameter():
    values = {"reference_current": 1e-9, "dark_current": 1e-11}
    with pytest.raises(MeasurementError, match="lacks"):
        model.Feedback.from_values(values)


def synthetic_feedback_point(current, drain, specific, slope, early):
    source, reverse = model.channel_levels(specific, current, drain, THERMAL)
    gate = specific * (model.inversion_slope(source) - model.inversion_slope(reverse)) / (slope * THERMAL)
    return {"fb_ids": current, "fb_gm": gate, "fb_gmb": 0.2 * gate, "fb_gds": current / early, "fb_vds": drain,
            "cascode_ids": current, "cascode_gm": gate, "cascode_gmb": 0.2 * gate, "cascode_gds": 0.01 * gate,
            "fb_vdss": 4 * THERMAL}


def test_feedback_fit_recovers_known_parameters():
    known = feedback_device(reference_current=1.05e-9, dark_current=5e-11, slope_factor=1.3, specific_current=2e-6,
                            early_voltage=0.5, drain_voltage=0.3, cascode_specific_current=5e-6)
    high_current = 1e-6 + known.dark_current
    high_drain = model.cascode_drain(known, high_current, THERMAL)
    low = synthetic_feedback_point(known.reference_current, known.drain_voltage, 2e-6, 1.3, 0.5)
    high = synthetic_feedback_point(high_current, high_drain, 2e-6, 1.3, 0.5)
    fitted = model_bench.fit_feedback(low, high, 1e-9, THERMAL)
    print(f"model: fitted {fitted}")
    for name in ("reference_current", "dark_current", "slope_factor", "specific_current", "drain_voltage", "cascode_specific_current"):
        assert getattr(fitted, name) == pytest.approx(getattr(known, name), rel=1e-3)
    assert fitted.early_voltage == pytest.approx(0.5, rel=1e-3)


def test_feedback_fit_refuses_a_drain_that_falls_too_little():
    # Less than VT ln(1000) over three decades fits no cascode
    low = synthetic_feedback_point(1e-9, 0.3, 2e-6, 1.3, 0.5)
    high = synthetic_feedback_point(1e-6, 0.3 - 0.5 * THERMAL * math.log(1000), 2e-6, 1.3, 0.5)
    with pytest.raises(MeasurementError, match="cascode"):
        model_bench.fit_feedback(low, high, 0.9e-9, THERMAL)


def test_feedback_point_refuses_a_missing_or_negative_value(tmp_path):
    point = synthetic_feedback_point(1e-9, 0.3, 2e-6, 1.3, 0.5)
    write_raw(tmp_path / "whole.raw", [("Operating Point", {name: np.array([value]) for name, value in point.items()})])
    assert model_bench.feedback_point(model_bench.load(str(tmp_path), "whole.raw")) == pytest.approx(point)

    point["fb_vds"] = -0.01
    write_raw(tmp_path / "negative.raw", [("Operating Point", {name: np.array([value]) for name, value in point.items()})])
    with pytest.raises(MeasurementError, match="at or below zero"):
        model_bench.feedback_point(model_bench.load(str(tmp_path), "negative.raw"))

    del point["fb_gm"]
    write_raw(tmp_path / "short.raw", [("Operating Point", {name: np.array([value]) for name, value in point.items()})])
    with pytest.raises(MeasurementError, match="fb_gm"):
        model_bench.feedback_point(model_bench.load(str(tmp_path), "short.raw"))


def test_mismatch_record_of_known_terms():
    # Terms of 3 and 4 mV add to 5 mV; channel 1 against the mean of four, rescaled, keeps that sigma
    terms = {"a": 3e-3, "b": 4e-3}
    record = model.mismatch_record(terms, 200000, seed=7)
    assert np.std(record["channel"], ddof=1) == pytest.approx(5e-3, rel=0.01)
    assert np.all(record["worst"] >= np.abs(record["channel"]))
    again = model.mismatch_record(dict(reversed(list(terms.items()))), 200000, seed=7)
    assert np.std(again["channel"], ddof=1) == pytest.approx(5e-3, rel=0.01)


@pytest.mark.parametrize("terms, chips", [({}, 100), ({"a": float("nan")}, 100), ({"a": 1e-3}, 1)])
def test_mismatch_record_refuses_bad_input(terms, chips):
    with pytest.raises(MeasurementError):
        model.mismatch_record(terms, chips)
