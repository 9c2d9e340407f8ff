# Model bench

import dataclasses
import json
import math
import os
import re
import subprocess
import sys

import numpy as np

from . import model
from .benches import check_adapted, channel_bandwidth, channel_names
from .errors import MeasurementError
from .rawfile import read_raw
from .waveform import integrate_density

CHANNELS = (1, 2, 3, 4)
LEVELS_NA = (1, 100)
FEEDBACK_LEVELS_NA = (1, 1000)
SWEEP = "dec 20 0.01 10meg"
NOISE_SWEEP = "dec 20 0.1 10meg"
FLICKER_SWEEP = "dec 20 1 100k"
FLICKER_BAND = (1.0, 1e5)
DIVIDER_BAND = (0.01, 1e3)
INPUT_BAND = (1e3, 20e3)
OUTPUT_BAND = (300.0, 10e3)
PROBE_HZ = 1e3
UNIT_CELL = "w=5.8u l=5.8u"
# Allow Newton 1000 iterations and reltol 2e-4, which the held points at ss 0 C need on the
# extracted cores and with the wider Qfb on the schematic cores
OPTIONS = ".option gmin=1e-14 reltol=2e-4 itl1=1000"
PARAMETERS = "model_parameters.json"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

TOP = """\
* channel top as the fixture, with the amplifier outputs on top-level nets
Rsup vsup vdd 1
Rrefshunt irefin vdd 100meg
Rref irefin iref 1k
Radapt adapt_in adapt_n 1k
Xbias iref nbias vpr vcas vsink vrail vwell vdd 0 bias
Xcores pd1 pd2 pd3 pd4 vo1 vo2 vo3 vo4 vrail vpr vcas vsink vwell adapt_n vdd 0 core4
Xbuf1 vo1 out1 out1 nbias vdd 0 buffer
Xbuf2 vo2 out2 out2 nbias vdd 0 buffer
Xbuf3 vo3 out3 out3 nbias vdd 0 buffer
Xbuf4 vo4 out4 out4 nbias vdd 0 buffer
Xpd1 pd1 light1 0 photocurrent
Xpd2 pd2 light2 0 photocurrent
Xpd3 pd3 light3 0 photocurrent
Xpd4 pd4 light4 0 photocurrent
XCl1 out1 0 cap_cmim w=36.5u l=36.5u
XCl2 out2 0 cap_cmim w=36.5u l=36.5u
XCl3 out3 0 cap_cmim w=36.5u l=36.5u
XCl4 out4 0 cap_cmim w=36.5u l=36.5u
Vsup vsup 0 {vdd}
Iref vdd irefin 1u
Vadapt adapt_in 0 {vdd}
"""


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value


def number(value):
    return repr(float(value))


# decks

def lights(level, drive):
    lines = []
    for k in CHANNELS:
        ac = " ac 1" if k == 1 and drive else " ac 0"
        lines.append(f"Vl{k} light{k} 0 dc {level}{ac}")
    return "\n".join(lines) + "\n"


def head(title, setup):
    return (f"{title}\n.include {setup['header']}\n.include {setup['netlist']}\n"
            f".include {setup['root']}/benches/models/photodiode.sp\n")


def operating_lines(raw):
    names = " ".join(channel_names("vo", "vf"))
    lets = "\n".join([f"let vo{k} = v(vo{k})" for k in CHANNELS] + [f"let vf{k} = v(xcores.xcore{k}_vf)" for k in CHANNELS])
    return f"op\n{lets}\nlet vp1 = v(pd1)\nlet out1 = v(out1)\nwrite {raw} {names} vp1 out1\n"


def closed_deck(setup, level):
    text = head(f"model: closed loop at {level} nA", setup) + TOP + lights(level, True)
    text += f"Xshot1 pd1 0 shot_noise iph={level}n\n{OPTIONS}\n.control\n"
    text += operating_lines("closed_op.raw")
    text += (f"ac {SWEEP}\nlet vo = v(vo1)\nlet vp = v(pd1)\nlet vf = v(xcores.xcore1_vf)\n"
             "write closed_ac.raw out1 light1 vo vp vf\n"
             f"noise v(out1) vl1 {NOISE_SWEEP}\nsetplot noise1\nwrite closed_noise.raw onoise_spectrum\n"
             ".endc\n.end\n")
    return text


def held_output_deck(setup, level, point):
    # Hold vo1 at its own operating point, so every DC level stays where the loop put it
    text = head(f"model: vo held at {level} nA", setup) + TOP + lights(level, False)
    text += f"Vhold vo1 0 dc {number(point['vo1'])} ac 1\n{OPTIONS}\n.control\n"
    text += operating_lines("held_op.raw")
    text += (f"ac {SWEEP}\nlet vp = v(pd1)\nlet vf = v(xcores.xcore1_vf)\nwrite held_output.raw vp vf\n"
             "alter vhold acmag = 0\nalter vl1 acmag = 1\n"
             f"ac {SWEEP}\nlet vp = v(pd1)\nlet vf = v(xcores.xcore1_vf)\nlet light = v(light1)\n"
             "write held_light.raw vp vf light\n.endc\n.end\n")
    return text


def held_both_deck(setup, level, point):
    text = head(f"model: vo and vp held at {level} nA", setup) + TOP + lights(level, False)
    text += (f"Vhold vo1 0 dc {number(point['vo1'])} ac 1\nVinput pd1 0 dc {number(point['vp1'])} ac 0\n"
             f"{OPTIONS}\n.control\n")
    text += operating_lines("both_op.raw")
    text += (f"ac {SWEEP}\nlet current = -i(vhold)\nwrite both_output.raw current\n"
             "alter vhold acmag = 0\nalter vinput acmag = 1\n"
             f"ac {SWEEP}\nlet current = -i(vhold)\nwrite both_input.raw current\n.endc\n.end\n")
    return text


def held_noise_deck(setup, level, point):
    # Hold vf as well, so the element's noise on vf stays out of Qfb's current. ngspice joins a
    # top-level node named as a flattened inner node, xcores.xcore1_vf, to that inner node, and
    # the gate probe shows that it did.
    text = head(f"model: vo, vp and vf held for noise at {level} nA", setup) + TOP + lights(level, False)
    text += (f"Vhold vo1 0 dc {number(point['vo1'])}\nVinput pd1 0 dc {number(point['vp1'])} ac 1\n"
             f"Vgate xcores.xcore1_vf 0 dc {number(point['vf1'])} ac 0\n"
             "* sense both held currents as voltages across 1 ohm\n"
             "Hamplifier amplifier 0 vhold 1\nHfeedback feedback 0 vinput 1\n"
             f"{OPTIONS}\n.control\n")
    text += operating_lines("noise_op.raw")
    text += (f"noise v(amplifier) vinput {FLICKER_SWEEP}\nsetplot noise1\nlet amplifier = inoise_spectrum\n"
             "write amplifier_noise.raw amplifier\n"
             f"noise v(feedback) vinput {FLICKER_SWEEP}\nsetplot noise3\nlet feedback = onoise_spectrum\n"
             "write feedback_noise.raw feedback\nalter vinput acmag = 0\nalter vgate acmag = 1\n"
             f"ac lin 1 {PROBE_HZ} {PROBE_HZ}\nlet gate = i(vinput)\nwrite noise_gate.raw gate\n.endc\n.end\n")
    return text


def schematic_deck(setup, level, point):
    # Read device currents and divider capacitances on the schematic copies, because the
    # extracted cores renumber their devices and hide vf behind the amplifier.
    text = head(f"model: schematic copies at {level} nA", setup)
    text += (f".include {setup['root']}/benches/schematic_cores.sp\n.include {setup['root']}/benches/fixture.sp\n"
             "Vsup vsup 0 {vdd}\nIref vdd irefin 1u\nVadapt adapt_in 0 {vdd}\n" + lights(level, False))
    text += ("* a lone divider at the extracted channel's levels, with its switch open\n"
             "Vopen open 0 {vdd}\n"
             f"Vdivo divo 0 dc {number(point['vo1'])} ac 1\nVdivf divf 0 dc {number(point['vf1'])} ac 0\n"
             "Xlone divo divf open xdut.xcores.xcore1.shift xdut.vwell vdd 0 divider\n"
             "* two lone unit cells, as C2\n"
             f"Vpair pairtop 0 dc 0 ac 1\nVpairb pairbottom 0 dc 0\n"
             f"XCpa pairtop pairbottom cap_cmim {UNIT_CELL}\nXCpb pairtop pairbottom cap_cmim {UNIT_CELL}\n"
             f"{OPTIONS}\n.control\nop\n")
    devices = {
        "qn": "xamp.xmn.nsg13_lv_nmos",
        "qp": "xamp.xmp.nsg13_lv_pmos",
        "qsink": "xamp.xmsink.nsg13_lv_nmos",
    }
    for name, path in devices.items():
        text += f"let {name} = abs(@n.xdut.xcores.xcore1.{path}[ids])\n"
    text += (f"write schematic_op.raw {' '.join(devices)}\n"
             f"ac lin 1 {PROBE_HZ} {PROBE_HZ}\nlet coupling = i(vdivf)\nlet pair = i(vpairb)\n"
             "write schematic_coupling.raw coupling pair\n"
             "alter vdivo acmag = 0\nalter vdivf acmag = 1\n"
             f"ac lin 1 {PROBE_HZ} {PROBE_HZ}\nlet gate = i(vdivf)\nwrite schematic_gate.raw gate\n.endc\n.end\n")
    return text


def feedback_deck(setup, level):
    # Read Qfb and its drain cascode on the schematic copies, at the level of every channel
    text = head(f"model: feedback transistor at {level} nA", setup)
    text += (f".include {setup['root']}/benches/schematic_cores.sp\n.include {setup['root']}/benches/fixture.sp\n"
             "Vsup vsup 0 {vdd}\nIref vdd irefin 1u\nVadapt adapt_in 0 {vdd}\n" + lights(level, False))
    text += f"{OPTIONS}\n.control\nop\n"
    front = "@n.xdut.xcores.xcore1.xfront"
    for name, device in (("fb", "xmfb"), ("cascode", "xmcfb")):
        for quantity in ("ids", "gm", "gmb", "gds"):
            text += f"let {name}_{quantity} = {front}.{device}.nsg13_lv_nmos[{quantity}]\n"
    text += f"let fb_vdss = {front}.xmfb.nsg13_lv_nmos[vdss]\n"
    text += "let fb_vds = v(xdut.xcores.xcore1.xfront.drain) - v(pd1)\n"
    names = " ".join(f"{name}_{quantity}" for name in ("fb", "cascode") for quantity in ("ids", "gm", "gmb", "gds"))
    text += f"write feedback_{level}n.raw {names} fb_vdss fb_vds\n.endc\n.end\n"
    return text


# runs

def run_deck(folder, name, text):
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as stream:
        stream.write(text)
    log(f"running {name}")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as stream:
        stream.write(output)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice failed on {name} with status {result.returncode}")
    check_log(output, name)


def check_log(output, name):
    if "Transient op" in output:
        raise MeasurementError(f"{name} reached its operating point by ngspice's transient fallback")
    for line in output.splitlines():
        if re.match(r"^\s*(Error|ERROR)\b", line) or "simulation(s) aborted" in line:
            raise MeasurementError(f"{name}: {line.strip()}")


def load(folder, name):
    plots = read_raw(os.path.join(folder, name))
    if not plots:
        raise MeasurementError(f"{name} holds no plot")
    return plots[0]


def frequency_band(plot, band):
    frequency = plot.real("frequency")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 3:
        raise MeasurementError(f"plot '{plot.name}' has too few points from {band[0]:g} to {band[1]:g} Hz")
    return frequency[inside], inside


def at_probe(plot, name):
    frequency = plot.real("frequency")
    index = int(np.argmin(np.abs(np.log(frequency / PROBE_HZ))))
    if abs(math.log(frequency[index] / PROBE_HZ)) > 0.01:
        raise MeasurementError(f"plot '{plot.name}' has no point at {PROBE_HZ:g} Hz")
    return complex(plot.vector(name)[index])


# parameters

def fit_divider(plot):
    # Read 1 / A_div at mid band, then fit r (s + a + b) = c s + a in least squares for the
    # corner a = g_e / C_total, where b is the conductance that the feedback gate leaks to ground
    share = abs(at_probe(plot, "vf"))
    frequency, inside = frequency_band(plot, DIVIDER_BAND)
    ratio = plot.vector("vf")[inside]
    s = 2j * np.pi * frequency
    rows = np.column_stack([(ratio - 1) / s, ratio / s])
    target = share - ratio
    matrix = np.vstack([rows.real, rows.imag])
    solution, *_ = np.linalg.lstsq(matrix, np.concatenate([target.real, target.imag]), rcond=None)
    corner = solution[0]
    if not (corner > 0 and 0 < share < 1):
        raise MeasurementError(f"the divider fit gives g/C {corner:g} per second and a ratio of {share:g}")
    return corner, 1 / share


def fit_input(output_plot, light_plot, current):
    # Solve the current balance at vp from both held-output runs in least squares:
    # vo driven: g_fb vf - (g_s + s C_p) vp + s C_m = 0, light driven: g_fb vf - (g_s + s C_p) vp = i
    frequency, inside = frequency_band(output_plot, INPUT_BAND)
    light_frequency, light_inside = frequency_band(light_plot, INPUT_BAND)
    if not np.allclose(frequency, light_frequency):
        raise MeasurementError("the held-output runs have different frequency scales")
    s = 2j * np.pi * frequency
    vp_out, vf_out = output_plot.vector("vp")[inside], output_plot.vector("vf")[inside]
    vp_light, vf_light = light_plot.vector("vp")[light_inside], light_plot.vector("vf")[light_inside]
    drive = current * light_plot.vector("light")[light_inside]

    scale = np.array([1e-9, 1e-15, 1e-9, 1e-15])
    zero = np.zeros_like(s)
    rows = np.vstack([
        np.column_stack([-vp_out, -s * vp_out, vf_out, s]),
        np.column_stack([-vp_light, -s * vp_light, vf_light, zero]),
    ]) * scale
    target = np.concatenate([zero, drive]) / current
    rows = rows / current
    matrix = np.vstack([rows.real, rows.imag])
    solution, *_ = np.linalg.lstsq(matrix, np.concatenate([target.real, target.imag]), rcond=None)
    conductance, capacitance, gate, miller = solution * scale
    if not (conductance > 0 and capacitance > 0 and gate > 0):
        raise MeasurementError(f"the input fit gives g_s {conductance:g} S, C_p {capacitance:g} F, g_fb {gate:g} S")
    return conductance, capacitance, gate / conductance, miller


def fit_output(output_plot, input_plot):
    frequency, inside = frequency_band(output_plot, OUTPUT_BAND)
    admittance = output_plot.vector("current")[inside]
    s = 2j * np.pi * frequency
    conductance = float(np.median(admittance.real))
    capacitance = float(np.median(admittance.imag / s.imag))
    _, input_inside = frequency_band(input_plot, OUTPUT_BAND)
    transconductance = float(np.median(np.abs(input_plot.vector("current")[input_inside].real)))
    if not (conductance > 0 and capacitance > 0 and transconductance > 0):
        raise MeasurementError(f"the output fit gives g_out {conductance:g} S, C_out {capacitance:g} F, gm {transconductance:g} S")
    return conductance, capacitance, transconductance


def fit_flicker(frequency, density, band=FLICKER_BAND):
    # Fit W + K/f to the power density with equal relative weight at every point, so the
    # flat top decades count as much as the 1/f bottom ones
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    frequency, power = frequency[inside], power[inside]
    if frequency.size < 5 or frequency.max() < 100 * frequency.min():
        raise MeasurementError(f"the flicker fit has {frequency.size} points from {band[0]:g} to {band[1]:g} Hz, too few or under two decades")
    if not np.all(np.isfinite(power) & (power > 0)):
        raise MeasurementError("the flicker fit has a zero or non-finite density")

    columns = np.column_stack([1 / power, 1 / (frequency * power)])
    scale = np.linalg.norm(columns, axis=0)
    solution, *_ = np.linalg.lstsq(columns / scale, np.ones_like(frequency), rcond=None)
    white, coefficient = solution / scale
    if not (white > 0 and coefficient > 0):
        raise MeasurementError(f"the flicker fit gives a white density of {white:g} and K {coefficient:g}")
    return white, coefficient


def feedback_point(plot):
    names = ["fb_ids", "fb_gm", "fb_gmb", "fb_gds", "cascode_ids", "cascode_gm", "cascode_gmb", "cascode_gds", "fb_vdss", "fb_vds"]
    point = {name: float(plot.real(name)[0]) for name in names}
    if not all(math.isfinite(value) and value > 0 for value in point.values()):
        raise MeasurementError(f"the feedback operating point holds a value at or below zero: {point}")
    return point


def solve_log(function, low, high, label):
    # Bisect a function that rises with its argument on a log scale, between low and high
    if not function(low) < 0 < function(high):
        raise MeasurementError(f"no {label} between {low:g} and {high:g}")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if function(middle) < 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def efficiency(specific, current, drain, thermal):
    # g_m n VT / I of the EKV channel at a given drain-source voltage
    source, reverse = model.channel_levels(specific, current, drain, thermal)
    return specific * (model.inversion_slope(source) - model.inversion_slope(reverse)) / current


def fit_feedback(low, high, photocurrent, thermal):
    # Take I_spec of the cascode from the fall of Qfb's drain between the two levels
    fall = low["fb_vds"] - high["fb_vds"]

    def drain_excess(specific):
        return thermal * (model.inversion_level(high["fb_ids"] / specific) - model.inversion_level(low["fb_ids"] / specific)) - fall

    # The fall shrinks towards VT ln(I_high/I_low) as I_spec grows
    cascode = solve_log(lambda specific: -drain_excess(specific), 1e-12, 1.0, "cascode specific current that gives the fall of Qfb's drain")

    # Take I_spec of Qfb from the drop of g_m/I between the levels, which n does not move
    drop = (high["fb_gm"] / high["fb_ids"]) / (low["fb_gm"] / low["fb_ids"])

    def drop_excess(specific):
        return (efficiency(specific, high["fb_ids"], high["fb_vds"], thermal)
                / efficiency(specific, low["fb_ids"], low["fb_vds"], thermal)) - drop

    specific = solve_log(drop_excess, 1e-12, 1.0, "specific current of Qfb that gives its drop of gm/I")
    slope = efficiency(specific, low["fb_ids"], low["fb_vds"], thermal) * low["fb_ids"] / (low["fb_gm"] * thermal)
    values = {
        "reference_current": low["fb_ids"],
        "dark_current": low["fb_ids"] - photocurrent,
        "slope_factor": slope,
        "specific_current": specific,
        "early_voltage": low["fb_ids"] / low["fb_gds"],
        "drain_voltage": low["fb_vds"],
        "cascode_specific_current": cascode,
    }
    return model.Feedback.from_values(values)


def check_gate_probe(current, gate):
    # A held vf that missed the inner node drives nothing, and Qfb's current then carries the element's noise
    probe = abs(current)
    if not 0.8 < probe / gate < 1.25:
        raise MeasurementError(f"the held vf drives {1e9 * probe:.4g} nS into vp, not Qfb's {1e9 * gate:.4g} nS")


def loop_amplifier_gain(plot):
    ratio = at_probe(plot, "vo") / at_probe(plot, "vp")
    return abs(ratio)


def operating_point(plot):
    names = channel_names("vo", "vf") + ["vp1", "out1"]
    return {name: float(plot.real(name)[0]) for name in names}


def measure_level(setup, level):
    folder = os.path.join(setup["folder"], f"level_{level}n")
    os.makedirs(folder, exist_ok=True)
    current = level * 1e-9

    # Run the closed loop as the AC bench does, then hold vo and vp at its levels
    run_deck(folder, "closed", closed_deck(setup, level))
    closed_op = read_raw(os.path.join(folder, "closed_op.raw"))
    check_adapted(closed_op)
    point = operating_point(closed_op[0])
    run_deck(folder, "held_output", held_output_deck(setup, level, point))
    run_deck(folder, "held_both", held_both_deck(setup, level, point))
    run_deck(folder, "held_noise", held_noise_deck(setup, level, point))
    run_deck(folder, "schematic", schematic_deck(setup, level, point))
    for name in ("held_op.raw", "both_op.raw", "noise_op.raw"):
        held = operating_point(load(folder, name))
        if abs(held["vf1"] - point["vf1"]) > 1e-3 or abs(held["vp1"] - point["vp1"]) > 1e-3:
            raise MeasurementError(f"{name} left the closed loop's operating point: vf1 {held['vf1']:.4f} V, vp1 {held['vp1']:.4f} V")

    # Read the transistors' bandwidth and the loop's amplifier gain
    closed = load(folder, "closed_ac.raw")
    _, middle_db, transistor_bw = channel_bandwidth(closed, 1)

    # Measure the divider, the input node and the amplifier from node responses of the extracted cores
    held_output = load(folder, "held_output.raw")
    held_light = load(folder, "held_light.raw")
    corner, ratio = fit_divider(held_output)
    source, node, slope, miller = fit_input(held_output, held_light, 1e-9)
    output_conductance, output_capacitance, transconductance = fit_output(load(folder, "both_output.raw"), load(folder, "both_input.raw"))

    # Fit the amplifier's input noise at vp and Qfb's current noise, then refer Qfb's to its gate
    amplifier_noise = load(folder, "amplifier_noise.raw")
    amplifier_white, amplifier_flicker = fit_flicker(amplifier_noise.real("frequency"), amplifier_noise.real("amplifier"))
    feedback_noise = load(folder, "feedback_noise.raw")
    feedback_white, feedback_current = fit_flicker(feedback_noise.real("frequency"), feedback_noise.real("feedback"))
    feedback_flicker = feedback_current / (slope * source) ** 2
    check_gate_probe(at_probe(load(folder, "noise_gate.raw"), "gate"), slope * source)

    schematic = load(folder, "schematic_op.raw")
    coupling = at_probe(load(folder, "schematic_coupling.raw"), "coupling")
    pair = at_probe(load(folder, "schematic_coupling.raw"), "pair")
    gate = at_probe(load(folder, "schematic_gate.raw"), "gate")
    omega = 2 * math.pi * PROBE_HZ
    element = abs(coupling.real)
    c2e_schematic = abs(coupling.imag) / omega
    c2 = abs(pair.imag) / omega
    divider = abs(gate.imag) / omega

    # Scale the extracted divider by the element's conductance, the only absolute figure it lacks
    total = element / corner
    c2e = total / ratio
    values = {
        "photocurrent": current,
        "thermal": setup["thermal"],
        "source_conductance": source,
        "feedback_slope": slope,
        "input_capacitance": node,
        "miller_capacitance": miller,
        "transconductance": transconductance,
        "output_conductance": output_conductance,
        "output_capacitance": output_capacitance,
        "coupling_capacitance": c2e,
        "gate_capacitance": total,
        "element_conductance": element,
        "input_current": float(schematic.real("qn")[0]),
        "load_current": float(schematic.real("qp")[0]),
        "sink_current": float(schematic.real("qsink")[0]),
        "amplifier_flicker": amplifier_flicker,
        "feedback_flicker": feedback_flicker,
    }
    receptor = model.Receptor.from_values(values)
    c1 = divider - c2e_schematic
    extra = {
        "point": point,
        "transistor_bw": transistor_bw,
        "transistor_middle": 10 ** (middle_db / 20),
        "loop_gain": loop_amplifier_gain(closed),
        "c1": c1,
        "c2": c2,
        "ce": c2e - c2,
        "cf": total - c1 - c2e,
        "c2e_schematic": c2e_schematic,
        "closed": closed,
        "noise": load(folder, "closed_noise.raw"),
        "amplifier_white": amplifier_white,
        "feedback_white": feedback_white / (slope * source) ** 2,
    }
    return receptor, extra


def measure_feedback(setup):
    points = []
    for level in FEEDBACK_LEVELS_NA:
        log(f"reading the feedback transistor at {level} nA")
        run_deck(setup["folder"], f"feedback_{level}n", feedback_deck(setup, level))
        points.append(feedback_point(load(setup["folder"], f"feedback_{level}n.raw")))
    return fit_feedback(points[0], points[-1], 1e-9 * FEEDBACK_LEVELS_NA[0], setup["thermal"]), points


def spice_noise_pct(extra, current):
    spectrum = extra["noise"]
    power = integrate_density(spectrum.real("frequency"), spectrum.real("onoise_spectrum"), model.NOISE_LOW_HZ,
                              model.NOISE_SPAN * extra["transistor_bw"], "onoise_spectrum")
    contrast_gain = extra["transistor_middle"] * 1e9 * current
    return 100 * math.sqrt(power) / contrast_gain


# offsets

def mismatch_path(header):
    # Find the kit's model folder from the corner library that the header loads
    with open(header) as stream:
        for line in stream:
            match = re.match(r"^\.lib\s+(\S*cornerMOSlv\.lib)\s", line, re.IGNORECASE)
            if match:
                return os.path.join(os.path.dirname(match.group(1)), "sg13g2_moslv_mismatch.lib")
    raise MeasurementError(f"{header} loads no lv MOS corner library")


def kit_mismatch(path):
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise MeasurementError(f"cannot read the kit's mismatch parameters {path}: {error.strerror}") from None
    values = {}
    for device in ("nmos", "pmos"):
        match = re.search(rf"sg13g2_lv_{device}_delvto_mm\s*=\s*([0-9.eE+-]+)", text)
        if not match:
            raise MeasurementError(f"{path} has no threshold mismatch for the lv {device}")
        values[device] = float(match.group(1))
    return values


def device_area(root, block, instance):
    path = os.path.join(root, "ip", f"{block}.sp")
    with open(path) as stream:
        for line in stream:
            fields = line.split()
            if fields and fields[0].lower() == instance.lower():
                size = dict(field.split("=", 1) for field in fields if "=" in field)
                return si_value(size["w"]) * si_value(size["l"]) * 1e12
    raise MeasurementError(f"{instance} is not in {path}")


def si_value(text):
    match = re.fullmatch(r"([0-9.]+)([munpf]?)", text.lower())
    if not match:
        raise MeasurementError(f"cannot read the size {text}")
    scale = {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[match.group(2)]
    return float(match.group(1)) * scale


def threshold_sigma(coefficients, device, root, block, instance):
    return coefficients[device] / math.sqrt(device_area(root, block, instance))


def spread_terms(setup, receptor, point):
    # Take each threshold sigma from the kit's Pelgrom coefficient and the drawn size
    coefficients = kit_mismatch(mismatch_path(setup["header"]))
    root = setup["root"]
    qn = threshold_sigma(coefficients, "nmos", root, "amp", "XMn")
    qfb = threshold_sigma(coefficients, "nmos", root, "frontend", "XMfb")
    qp = threshold_sigma(coefficients, "pmos", root, "amp", "XMp")
    qsink = threshold_sigma(coefficients, "nmos", root, "amp", "XMsink")

    # Refer the load and sink current errors to Qn's gate, all three in weak inversion alike
    load = math.hypot(receptor.load_current * qp, receptor.sink_current * qsink) / receptor.input_current

    # Take the buffer's offset from its input pair and mirror, both in weak inversion at one current
    pair = threshold_sigma(coefficients, "nmos", root, "buffer", "xm1")
    mirror = threshold_sigma(coefficients, "pmos", root, "buffer", "xm3")
    buffer = math.sqrt(2) * math.hypot(pair, mirror)

    # Scale each channel's leakage offset by its element's conductance, two devices in parallel
    element = threshold_sigma(coefficients, "pmos", root, "divider", "XMup")
    log_sigma = element * receptor.feedback_slope / receptor.thermal / math.sqrt(2)
    offsets = [point[f"vf{k}"] - point[f"vo{k}"] for k in CHANNELS]
    return model.offset_terms(qn, qfb, receptor.feedback_slope, buffer, offsets, log_sigma, load), offsets


# figures

def flicker_figures(receptor, extra, tag):
    # Give each source's density at 1 Hz and the frequency where its 1/f part meets its white part
    shot = 2 * model.CHARGE
    amplifier_shot = shot * (receptor.input_current + receptor.load_current + receptor.sink_current) / receptor.transconductance ** 2
    feedback_shot = shot * receptor.photocurrent / (receptor.feedback_slope * receptor.source_conductance) ** 2
    return [
        (f"amplifier_flicker_{tag}_uv", 1e6 * math.sqrt(receptor.amplifier_flicker)),
        (f"amplifier_white_{tag}_nv", 1e9 * math.sqrt(extra["amplifier_white"])),
        (f"amplifier_shot_{tag}_nv", 1e9 * math.sqrt(amplifier_shot)),
        (f"amplifier_corner_{tag}_hz", receptor.amplifier_flicker / extra["amplifier_white"]),
        (f"qfb_flicker_{tag}_uv", 1e6 * math.sqrt(receptor.feedback_flicker)),
        (f"qfb_white_{tag}_nv", 1e9 * math.sqrt(extra["feedback_white"])),
        (f"qfb_shot_{tag}_nv", 1e9 * math.sqrt(feedback_shot)),
        (f"qfb_corner_{tag}_hz", receptor.feedback_flicker / extra["feedback_white"]),
    ]


def level_figures(receptor, extra, level):
    figures = []
    model_bw, middle = model.bandwidth(receptor)
    noise = model.noise(receptor)
    shot_only = model.noise(receptor, flicker=False)
    spice = spice_noise_pct(extra, receptor.photocurrent)
    tag = f"{level}n"
    figures += [
        (f"model_noise_{tag}_pct", noise["noise_pct"]),
        (f"model_noise_shot_{tag}_pct", shot_only["noise_pct"]),
        (f"spice_noise_{tag}_pct", spice),
        (f"noise_error_{tag}_pct", 100 * (noise["noise_pct"] - spice) / spice),
        (f"noise_error_shot_{tag}_pct", 100 * (shot_only["noise_pct"] - spice) / spice),
        (f"delbruck_noise_{tag}_pct", model.delbruck_noise_pct(receptor)),
    ]
    shares = model.group_shares(noise["shares"])
    figures += [(f"noise_{name}_{tag}_pct", 100 * share) for name, share in shares.items()]
    figures += flicker_figures(receptor, extra, tag)
    return figures, model_bw, noise


def main():
    try:
        setup = {
            "header": environment("SIGNOFF_HEADER"),
            "netlist": environment("SIGNOFF_NETLIST"),
            "folder": environment("SIGNOFF_DIR"),
            "root": os.getcwd(),
        }
        temperature = environment("SIGNOFF_TEMP")
        try:
            setup["thermal"] = model.thermal_voltage(float(temperature))
        except ValueError:
            raise MeasurementError(f"SIGNOFF_TEMP '{temperature}' is not a number") from None

        results = {}
        for level in LEVELS_NA:
            log(f"measuring the parameters at {level} nA")
            results[level] = measure_level(setup, level)
        feedback, points = measure_feedback(setup)
        figures = report(setup, results) + feedback_figures(results[1][0], feedback, points, setup["thermal"])
        write_parameters(setup["folder"], results, feedback)
    except MeasurementError as error:
        print(f"model: {' '.join(str(error).split())}", file=sys.stderr)
        return 1

    for name, value in figures:
        if not math.isfinite(value):
            print(f"model: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


def write_parameters(folder, results, feedback):
    # Keep the fitted parameters beside the run, for the records that draw the model's curves
    table = {f"{level}n": dataclasses.asdict(receptor) for level, (receptor, _) in results.items()}
    table["feedback"] = dataclasses.asdict(feedback)
    path = os.path.join(folder, PARAMETERS)
    try:
        with open(path, "w") as stream:
            json.dump(table, stream, indent=1)
    except OSError as error:
        raise MeasurementError(f"cannot write {path}: {error.strerror}") from None


def feedback_figures(receptor, feedback, points, thermal):
    # Give the feedback transistor's parameters and the model's gain at both ends of the light range
    low, high = (1e-9 * level for level in (FEEDBACK_LEVELS_NA[0], FEEDBACK_LEVELS_NA[-1]))
    gain_low = model.contrast_gain(receptor, feedback, low)
    gain_high = model.contrast_gain(receptor, feedback, high)
    drain_high = model.cascode_drain(feedback, high + feedback.dark_current, thermal)
    return [
        ("dark_pa", 1e12 * feedback.dark_current),
        ("fb_n", feedback.slope_factor),
        ("fb_ispec_na", 1e9 * feedback.specific_current),
        ("fb_early_mv", 1e3 * feedback.early_voltage),
        ("cascode_ispec_na", 1e9 * feedback.cascode_specific_current),
        ("fb_vds_1n_mv", 1e3 * points[0]["fb_vds"]),
        ("fb_vds_1u_mv", 1e3 * points[-1]["fb_vds"]),
        ("fb_vdsat_1n_mv", 1e3 * points[0]["fb_vdss"]),
        ("fb_vdsat_1u_mv", 1e3 * points[-1]["fb_vdss"]),
        ("fb_gm_id_drop_pct", 100 * (1 - (points[-1]["fb_gm"] / points[-1]["fb_ids"]) / (points[0]["fb_gm"] / points[0]["fb_ids"]))),
        ("model_fb_vds_1u_mv", 1e3 * drain_high),
        ("model_gain_1n_mv_dec", 1e3 * gain_low),
        ("model_gain_1u_mv_dec", 1e3 * gain_high),
        ("model_gain_ratio_1u", gain_high / gain_low),
    ]


def report(setup, results):
    receptor, extra = results[1]
    figures = []

    # Compare the bandwidths at 1 nA
    model_bw, _ = model.bandwidth(receptor)
    transistor_bw = extra["transistor_bw"]
    error = 100 * (model_bw - transistor_bw) / transistor_bw
    figures += [
        ("model_bw_khz", 1e-3 * model_bw),
        ("transistor_bw_khz", 1e-3 * transistor_bw),
        ("bw_error_pct", abs(error)),
        ("bw_error_signed_pct", error),
        ("model_q", model.quality_factor(receptor)),
    ]

    # Print the parameters at 1 nA
    a_amp = model.amplifier_gain(receptor)
    figures += [
        ("a_amp", a_amp),
        ("a_amp_loop", extra["loop_gain"]),
        ("g_out_ps", 1e12 * receptor.output_conductance),
        ("c_out_ff", 1e15 * receptor.output_capacitance),
        ("gm_ns", 1e9 * receptor.transconductance),
        ("tau_out_us", 1e6 * model.output_time(receptor)),
        ("g_s_ns", 1e9 * receptor.source_conductance),
        ("g_s_weak_ns", 1e9 * receptor.photocurrent / receptor.thermal),
        ("c_p_ff", 1e15 * receptor.input_capacitance),
        ("c_miller_ff", 1e15 * receptor.miller_capacitance),
        ("c_in_ff", 1e15 * model.effective_input_capacitance(receptor)),
        ("c_eff_ff", 1e15 * model.delbruck_capacitance(receptor)),
        ("tau_in_us", 1e6 * model.input_time(receptor)),
        ("n_fb", 1 / receptor.feedback_slope),
        ("n_n", receptor.input_current / (receptor.transconductance * receptor.thermal)),
        ("c1_ff", 1e15 * extra["c1"]),
        ("c2_ff", 1e15 * extra["c2"]),
        ("ce_ff", 1e15 * extra["ce"]),
        ("cf_ff", 1e15 * extra["cf"]),
        ("c2e_ff", 1e15 * receptor.coupling_capacitance),
        ("c2e_schematic_ff", 1e15 * extra["c2e_schematic"]),
        ("a_div", model.divider_ratio_of(receptor)),
        ("g_e_ps", 1e12 * receptor.element_conductance),
        ("tau_adapt_ms", 1e3 * model.adaptation_time(receptor.coupling_capacitance, receptor.element_conductance)),
        ("static_mv_dec", 1e3 * model.static_gain(receptor.feedback_slope, receptor.thermal)),
        ("transient_mv_dec", 1e3 * model.transient_gain(receptor)),
        ("i_qn_na", 1e9 * receptor.input_current),
        ("i_qp_na", 1e9 * receptor.load_current),
        ("i_qsink_na", 1e9 * receptor.sink_current),
    ]

    # Compare the noise at both levels
    for level in LEVELS_NA:
        level_receptor, level_extra = results[level]
        more, _, noise = level_figures(level_receptor, level_extra, level)
        figures += more
        values = dict(more)
        log(f"noise at {level} nA: model {values[f'model_noise_{level}n_pct']:.3f} % with flicker, "
            f"{values[f'model_noise_shot_{level}n_pct']:.3f} % without, ngspice {values[f'spice_noise_{level}n_pct']:.3f} %")
        log(f"the dominant noise source at {level} nA is {model.dominant_source(noise['shares'])}")

    # Add up the offsets
    terms, offsets = spread_terms(setup, receptor, extra["point"])
    figures.append(("model_spread_mv", 1e3 * math.sqrt(sum(term ** 2 for term in terms.values()))))
    figures += [(f"spread_{name}_mv", 1e3 * term) for name, term in terms.items()]
    figures += [(f"leak_offset{k}_mv", 1e3 * offset) for k, offset in zip(CHANNELS, offsets)]
    figures.append(("leak_fa", 1e15 * receptor.element_conductance * max(offsets, key=abs)))
    return figures


if __name__ == "__main__":
    sys.exit(main())
