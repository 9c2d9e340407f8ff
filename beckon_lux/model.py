# Receptor model

import math
from dataclasses import dataclass, fields, replace

import numpy as np

from .errors import MeasurementError
from .waveform import integrate_density, midband_and_bandwidth

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
CELSIUS_ZERO = 273.15
LOG_TEN = math.log(10)
NOISE_LOW_HZ = 1.0
NOISE_SPAN = 10.0
POINTS_PER_DECADE = 200


@dataclass(frozen=True)
class Receptor:
    photocurrent: float           # I_ph, A
    thermal: float                # VT, V
    source_conductance: float     # g_s of Qfb at vp, S
    feedback_slope: float         # kappa of Qfb, its gate transconductance over g_s
    input_capacitance: float      # C_p at vp with vo held, F
    miller_capacitance: float     # vp to vo, referred to vo, F
    transconductance: float       # gm of Qn, S
    output_conductance: float     # g_out at vo, S
    output_capacitance: float     # loaded C_out at vo, F
    coupling_capacitance: float   # C2 + Ce, F
    gate_capacitance: float       # C1 + C2 + Ce + Cf, everything on vf, F
    element_conductance: float    # g_e at the adapted level, S
    input_current: float          # drain current of Qn, A
    load_current: float           # drain current of Qp, A
    sink_current: float           # drain current of Qsink, A
    amplifier_flicker: float      # K of the amplifier's input noise K/f at vp, V^2
    feedback_flicker: float       # K of Qfb's gate noise K/f at vf, V^2

    @classmethod
    def from_values(cls, values):
        return positive_fields(cls, values)


@dataclass(frozen=True)
class Feedback:
    reference_current: float          # Qfb's current at 1 nA of light, dark current included, A
    dark_current: float               # Qfb's current without light, A
    slope_factor: float               # n of Qfb
    specific_current: float           # I_spec of Qfb, A
    early_voltage: float              # V_E of Qfb in saturation, V
    drain_voltage: float              # V_DS of Qfb at the reference current, V
    cascode_specific_current: float   # I_spec of the drain cascode, A

    @classmethod
    def from_values(cls, values):
        return positive_fields(cls, values)


def positive_fields(cls, values):
    missing = [field.name for field in fields(cls) if field.name not in values]
    if missing:
        raise MeasurementError(f"the model lacks {' '.join(missing)}")
    for field in fields(cls):
        value = values[field.name]
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MeasurementError(f"model parameter {field.name} is {value!r}, it must be a positive number")
    return cls(**{field.name: float(values[field.name]) for field in fields(cls)})


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + CELSIUS_ZERO) / CHARGE


def divider_ratio(c1, c2, ce, cf=0.0):
    return (c1 + c2 + ce + cf) / (c2 + ce)


def amplifier_gain(p):
    return p.transconductance / p.output_conductance


def output_time(p):
    return p.output_capacitance / p.output_conductance


def closed_loop_gain(p):
    return divider_ratio_of(p) / p.feedback_slope


def divider_ratio_of(p):
    return p.gate_capacitance / p.coupling_capacitance


def effective_input_capacitance(p):
    # Charge the Miller part through the amplifier's gain, as the input node sees it
    return p.input_capacitance + amplifier_gain(p) * p.miller_capacitance


def input_time(p):
    return effective_input_capacitance(p) / p.source_conductance


def delbruck_capacitance(p):
    return closed_loop_gain(p) / amplifier_gain(p) * effective_input_capacitance(p)


def adaptation_time(coupling_capacitance, element_conductance):
    return coupling_capacitance / element_conductance


def static_gain(feedback_slope, thermal):
    return thermal * LOG_TEN / feedback_slope


def transient_gain(p):
    return divider_ratio_of(p) * static_gain(p.feedback_slope, p.thermal)


def natural_frequency(p):
    loop = amplifier_gain(p) / closed_loop_gain(p)
    return math.sqrt((1 + loop) / (output_time(p) * p.input_capacitance / p.source_conductance)) / (2 * math.pi)


def quality_factor(p):
    # Read Q off the second-order denominator, with the Miller part in the first-order term
    tau_p = p.input_capacitance / p.source_conductance
    tau_out = output_time(p)
    loop = amplifier_gain(p) / closed_loop_gain(p)
    first = tau_p + tau_out + amplifier_gain(p) * p.miller_capacitance / p.source_conductance
    return math.sqrt((1 + loop) * tau_p * tau_out) / first


def damping(p):
    return 1 / (2 * quality_factor(p))


def step_overshoot_pct(p):
    # Overshoot of the second-order step with no zero, the adaptation far below the band
    zeta = damping(p)
    if zeta >= 1:
        return 0.0
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta * zeta))


def at_photocurrent(p, photocurrent):
    # Scale Qfb's source conductance with the photocurrent, as in weak inversion; the amplifier's bias stays
    if not (math.isfinite(photocurrent) and photocurrent > 0):
        raise MeasurementError(f"photocurrent {photocurrent!r} is not a positive number")
    scale = photocurrent / p.photocurrent
    return replace(p, photocurrent=photocurrent, source_conductance=p.source_conductance * scale)


# feedback transistor from weak to moderate inversion

def inversion(level):
    # Take EKV's interpolation, the current over I_spec against (V_P - V)/VT
    half = level / 2
    charge = half + math.log1p(math.exp(-half)) if half > 0 else math.log1p(math.exp(half))
    return charge ** 2


def inversion_slope(level):
    root = math.sqrt(inversion(level))
    return root * -math.expm1(-root)


def inversion_level(share):
    if not (math.isfinite(share) and share > 0):
        raise MeasurementError(f"inversion coefficient {share!r} is not a positive number")
    root = math.sqrt(share)
    return 2 * (root + math.log(-math.expm1(-root)))


def cascode_drain(f, current, thermal):
    # Qfb's drain is the cascode's source under a gate held a fixed shift above vp, so it falls
    # by VT for every neper of current in weak inversion and faster in moderate inversion
    shift = inversion_level(current / f.cascode_specific_current) - inversion_level(f.reference_current / f.cascode_specific_current)
    return f.drain_voltage - thermal * shift


def channel_levels(specific_current, current, drain, thermal):
    # Solve I = I_spec (F(v_s) - F(v_s - V_DS/VT)) for the source-side level v_s
    if not drain > 0:
        raise MeasurementError(f"Qfb's drain sits {1e3 * drain:.1f} mV from its source at {current:g} A, at or below it")
    share = current / specific_current
    span = drain / thermal

    def excess(level):
        return inversion(level) - inversion(level - span) - share

    low = inversion_level(share)
    high = low + 1.0
    while excess(high) < 0:
        high += 2 * (high - low)
    for _ in range(200):
        middle = 0.5 * (low + high)
        if excess(middle) < 0:
            low = middle
        else:
            high = middle
    level = 0.5 * (low + high)
    return level, level - span


def feedback_conductances(f, current, thermal):
    drain = cascode_drain(f, current, thermal)
    source_level, drain_level = channel_levels(f.specific_current, current, drain, thermal)
    unit = f.specific_current / thermal
    source = unit * inversion_slope(source_level)
    reverse = unit * inversion_slope(drain_level)
    return {
        "gate": (source - reverse) / f.slope_factor,
        "drain": reverse + current / f.early_voltage,
        "cascode": f.cascode_specific_current / thermal * inversion_slope(inversion_level(current / f.cascode_specific_current)),
        "drain_voltage": drain,
    }


def contrast_gain(p, f, photocurrent):
    # A step of light moves vf while the loop holds vp, and Qfb's drain follows Qfb's own current
    # through the cascode, so di (1 + g_d/g_c) = g_m (dvf - n dvp) with dvf = dvo/A_div and dvp = -dvo/A_amp.
    # Qfb also carries the dark current, which the light does not step, so di is the step of the light alone.
    if not (math.isfinite(photocurrent) and photocurrent > 0):
        raise MeasurementError(f"photocurrent {photocurrent!r} is not a positive number")
    g = feedback_conductances(f, photocurrent + f.dark_current, p.thermal)
    degeneration = 1 + g["drain"] / g["cascode"]
    loop = g["gate"] / divider_ratio_of(p) + f.slope_factor * g["gate"] / amplifier_gain(p)
    return LOG_TEN * photocurrent * degeneration / loop


def feedback(p, s, adapting=True):
    if not adapting:
        return 1 / divider_ratio_of(p)
    return (s * p.coupling_capacitance + p.element_conductance) / (s * p.gate_capacitance + p.element_conductance)


def denominator(p, s, adapting=True):
    node = p.source_conductance + s * p.input_capacitance
    output = p.output_conductance + s * p.output_capacitance
    loop = p.feedback_slope * p.source_conductance * feedback(p, s, adapting) + s * p.miller_capacitance
    return output * node + p.transconductance * loop


def photocurrent_transfer(p, frequency, adapting=True):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return p.transconductance / denominator(p, s, adapting)


def output_current_transfer(p, frequency, adapting=True):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return (p.source_conductance + s * p.input_capacitance) / denominator(p, s, adapting)


def frequency_grid(low=0.01, high=1e8, per_decade=POINTS_PER_DECADE):
    decades = math.log10(high / low)
    return np.logspace(math.log10(low), math.log10(high), int(round(decades * per_decade)) + 1)


def bandwidth(p, frequency=None):
    frequency = frequency_grid() if frequency is None else frequency
    _, middle_gain, corner = midband_and_bandwidth(frequency, photocurrent_transfer(p, frequency), "model transfer")
    return corner, 10 ** (middle_gain / 20)


def feedback_gate_transfer(p, frequency, adapting=True):
    return p.feedback_slope * p.source_conductance * photocurrent_transfer(p, frequency, adapting)


def amplifier_input_transfer(p, frequency, adapting=True):
    return p.transconductance * output_current_transfer(p, frequency, adapting)


def flicker_density(coefficient, frequency):
    if not (isinstance(coefficient, (int, float)) and math.isfinite(coefficient) and coefficient > 0):
        raise MeasurementError(f"flicker coefficient {coefficient!r} is not a positive number")
    return coefficient / np.asarray(frequency, dtype=float)


def noise_sources(p, frequency, flicker=True):
    shot = 2 * CHARGE
    sources = [
        ("photocurrent", shot * p.photocurrent, photocurrent_transfer(p, frequency)),
        ("qfb", shot * p.photocurrent, photocurrent_transfer(p, frequency)),
        ("qn", shot * p.input_current, output_current_transfer(p, frequency)),
        ("qp", shot * p.load_current, output_current_transfer(p, frequency)),
        ("qsink", shot * p.sink_current, output_current_transfer(p, frequency)),
    ]
    if flicker:
        sources += [
            ("qfb_flicker", flicker_density(p.feedback_flicker, frequency), feedback_gate_transfer(p, frequency)),
            ("amplifier_flicker", flicker_density(p.amplifier_flicker, frequency), amplifier_input_transfer(p, frequency)),
        ]
    return sources


def band_power(frequency, density, transfer, high):
    spectrum = np.sqrt(density) * np.abs(transfer)
    return integrate_density(frequency, spectrum, NOISE_LOW_HZ, high, "model noise")


def noise(p, frequency=None, flicker=True):
    frequency = frequency_grid() if frequency is None else frequency
    corner, middle = bandwidth(p, frequency)
    high = NOISE_SPAN * corner
    powers = {name: band_power(frequency, density, transfer, high)
              for name, density, transfer in noise_sources(p, frequency, flicker)}
    contrast_gain = middle * p.photocurrent
    total = sum(powers.values())
    return {
        "noise_pct": 100 * math.sqrt(total) / contrast_gain,
        "output_uv": 1e6 * math.sqrt(total),
        "shares": {name: power / total for name, power in powers.items()},
        "bandwidth_hz": corner,
    }


def group_shares(shares):
    groups = {
        "photocurrent": shares["photocurrent"],
        "qfb": shares["qfb"],
        "amplifier": shares["qn"] + shares["qp"] + shares["qsink"],
    }
    for name in ("qfb_flicker", "amplifier_flicker"):
        if name in shares:
            groups[name] = shares[name]
    return groups


def dominant_source(shares):
    grouped = group_shares(shares)
    largest = max(grouped.values())
    return " and ".join(name for name in sorted(grouped) if math.isclose(grouped[name], largest, rel_tol=1e-9))


def delbruck_noise_pct(p):
    power = CHARGE / (delbruck_capacitance(p) * p.thermal)
    return 100 * math.sqrt(power)


def element_spread(offsets, log_sigma=0.0):
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < 2 or not np.all(np.isfinite(offsets)):
        raise MeasurementError("the element's spread needs the finite offsets of at least two channels")
    between = np.std(offsets, ddof=1)
    within = abs(np.mean(offsets)) * log_sigma
    return math.hypot(between, within)


def offset_terms(qn_sigma, qfb_sigma, feedback_slope, buffer_sigma, element_offsets, element_log_sigma=0.0, load_sigma=0.0):
    slope_factor = 1 / feedback_slope
    return {
        "qn": slope_factor * qn_sigma,
        "qfb": qfb_sigma,
        "load": slope_factor * load_sigma,
        "buffer": buffer_sigma,
        "element": element_spread(element_offsets, element_log_sigma),
    }


def offset_spread(*arguments, **options):
    terms = offset_terms(*arguments, **options)
    return math.sqrt(sum(term ** 2 for term in terms.values()))


def mismatch_record(terms, chips, channels=4, seed=1):
    # Draw every term of every channel on its own, then judge channel 1 against the mean of its chip as spread_1n does
    if chips < 2 or channels < 2:
        raise MeasurementError("the mismatch record needs at least two chips of two channels")
    if not terms or not all(math.isfinite(term) and term >= 0 for term in terms.values()):
        raise MeasurementError(f"the offset terms {terms!r} are not all numbers at or above zero")
    rng = np.random.default_rng(seed)
    offsets = sum(term * rng.standard_normal((chips, channels)) for term in terms.values())
    deviations = offsets - offsets.mean(axis=1, keepdims=True)
    scale = math.sqrt(channels / (channels - 1))
    return {
        "channel": deviations[:, 0] * scale,
        "worst": np.abs(deviations).max(axis=1) * scale,
    }
