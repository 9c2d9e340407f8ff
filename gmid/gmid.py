#!/usr/bin/env python3
# sg13_lv gm/ID tables

import argparse
import concurrent.futures
import csv
import math
import os
import pathlib
import subprocess
import sys
import time

import numpy as np

CORNERS = {
    "tt_1p20V_27C": {"mos": "mos_tt", "cap": "cap_typ", "res": "res_typ", "dio": "dio_tt", "temp": 27.0, "vdd": 1.20},
    "ss_1p14V_0C": {"mos": "mos_ss", "cap": "cap_wcs", "res": "res_wcs", "dio": "dio_tt", "temp": 0.0, "vdd": 1.14},
    "ff_1p32V_70C": {"mos": "mos_ff", "cap": "cap_bcs", "res": "res_bcs", "dio": "dio_tt", "temp": 70.0, "vdd": 1.32},
}
DEVICES = {
    "nmos": {"subckt": "sg13_lv_nmos", "sign": 1.0},
    "pmos": {"subckt": "sg13_lv_pmos", "sign": -1.0},
}

LENGTHS_UM = (0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 2.0, 5.0, 10.0)
TABLE_WIDTH_UM = 1.0
NARROW_WIDTH_UM = 0.15
WIDTHS_UM = (TABLE_WIDTH_UM, NARROW_WIDTH_UM)
BODY_LENGTHS_UM = (0.13, 0.5)
WIDTH_REASONS = {
    TABLE_WIDTH_UM: "unit width for per-um tables",
    NARROW_WIDTH_UM: "kit minimum width, narrow-width shift",
}

# Size the junctions like the kit's single-finger default
SOURCE_DRAIN_EXTENSION_UM = 0.34

# Start below 0 V because at ff_1p32V_70C most nMOS lengths pass 1 nA/um at VGS = 0
VGS_START = -0.2
VGS_STEP = 0.005
VSB_STEP = 0.05
VSB_MAX = 0.6

# Drop the low-current points where the drain's leakage passes 1 % of the channel current,
# because the model's gm includes the slope of the gate and junction leakage and ids does not
LEAKAGE_LIMIT = 0.01

OPERATING_POINT = ("ids", "ide", "gm", "gds", "vth", "cgg", "cgsol", "cgdol")
REFERENCE_CURRENTS = {"vgs_1n": 1e-9, "vgs_10n": 10e-9, "vgs_100n": 100e-9}
VT_CURRENT_PER_UM = 10e-9
GAIN_GM_ID = 20.0
MAX_PARALLEL_RUNS = 2
RUN_TIMEOUT_S = 600

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
PROGRAM = "gmid/gmid.py"
TABLE_COLUMNS = ("l_um", "vgs", "id_a", "id_per_w", "gm_id", "gm_gds", "vt", "n", "cgg_per_w")
SUMMARY_COLUMNS = (
    "device", "corner", "w_um", "l_um", "vt", "n",
    "vgs_1n", "vgs_10n", "vgs_100n", "gm_id_1n", "gm_gds_at_gm_id_20",
)
BODY_COLUMNS = ("device", "corner", "l_um", "vsb", "vt", "vgs_10n", "n")


class SimulationError(RuntimeError):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def find_kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    kit = pathlib.Path(root) / "ihp-sg13g2"
    if not (kit / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib").is_file():
        raise SimulationError(f"no ihp-sg13g2 ngspice models under {root}")
    return kit


def spiceinit_text(kit):
    osdi = kit / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1"]
    for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
        lines.append(f"osdi '{osdi / (name + '.osdi')}'")
    return "\n".join(lines) + "\n"


def model_header(kit, corner):
    models = kit / "libs.tech" / "ngspice" / "models"
    spec = CORNERS[corner]
    return "\n".join((
        f".lib {models / 'cornerMOSlv.lib'} {spec['mos']}",
        f".lib {models / 'cornerCAP.lib'} {spec['cap']}",
        f".lib {models / 'cornerRES.lib'} {spec['res']}",
        f".lib {models / 'cornerDIO.lib'} {spec['dio']}",
        f".temp {spec['temp']:g}",
    ))


def instance_name(index, device):
    return f"n.x{index}.n{DEVICES[device]['subckt']}"


def transistor_line(index, device, width_um, length_um, bulk):
    area = width_um * SOURCE_DRAIN_EXTENSION_UM
    perimeter = 2 * (width_um + SOURCE_DRAIN_EXTENSION_UM)
    return (
        f"x{index} d g 0 {bulk} {DEVICES[device]['subckt']} w={width_um:g}u l={length_um:g}u ng=1"
        f" as={area:.6g}p ad={area:.6g}p ps={perimeter:.6g}u pd={perimeter:.6g}u $ {WIDTH_REASONS[width_um]}"
    )


def sweep_points(start, stop, step):
    return int(round((stop - start) / step)) + 1


def deck_text(kit, device, corner, title, bias_lines, geometries, bulk, sweep):
    lines = [f"* {DEVICES[device]['subckt']} {title} at {corner}", model_header(kit, corner), ""]
    lines += bias_lines
    lines += ["", "* devices on shared nodes"]
    for index, (width, length) in enumerate(geometries, start=1):
        lines.append(transistor_line(index, device, width, length, bulk))
    lines += ["", ".control"]
    for index in range(1, len(geometries) + 1):
        name = instance_name(index, device)
        lines.append("save " + " ".join(f"@{name}[{item}]" for item in OPERATING_POINT))
    lines += [sweep, "write sweep.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_geometries():
    return [(width, length) for width in WIDTHS_UM for length in LENGTHS_UM]


def sweep_deck(kit, device, corner):
    sign = DEVICES[device]["sign"]
    vdd = CORNERS[corner]["vdd"]
    bias = ["* source and bulk on ground", f"vds d 0 {sign * vdd / 2:g}", "vgs g 0 0"]
    sweep = f"dc vgs {sign * VGS_START:g} {sign * vdd:g} {sign * VGS_STEP:g}"
    return deck_text(kit, device, corner, "gm/ID sweep", bias, sweep_geometries(), "0", sweep)


def body_deck(kit, device, corner):
    sign = DEVICES[device]["sign"]
    vdd = CORNERS[corner]["vdd"]
    bias = [
        "* bulk reverse-biased against the grounded source",
        f"vds d 0 {sign * vdd / 2:g}",
        "vgs g 0 0",
        "vsb 0 b 0" if sign > 0 else "vsb b 0 0",
    ]
    geometries = [(TABLE_WIDTH_UM, length) for length in BODY_LENGTHS_UM]
    sweep = f"dc vgs {sign * VGS_START:g} {sign * vdd:g} {sign * VGS_STEP:g} vsb 0 {VSB_MAX:g} {VSB_STEP:g}"
    return deck_text(kit, device, corner, "body effect", bias, geometries, "b", sweep)


def read_raw(path):
    data = path.read_bytes()
    marker = b"Binary:\n"
    split = data.find(marker)
    if split < 0:
        raise SimulationError(f"{path} is not a binary ngspice raw file")
    header = data[:split].decode("ascii", "replace").splitlines()
    points = None
    names = []
    in_variables = False
    for line in header:
        if line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            in_variables = True
        elif in_variables and line.startswith("\t"):
            names.append(line.split()[1])
    if points is None or not names:
        raise SimulationError(f"{path} has no point count or variable list")
    values = np.frombuffer(data[split + len(marker):], dtype="<f8")
    if values.size != points * len(names):
        raise SimulationError(f"{path} holds {values.size} values, expected {points * len(names)}")
    values = values.reshape(points, len(names))
    vectors = {}
    for column, name in enumerate(names):
        if name[:2] in ("v(", "i(") and name.endswith(")"):
            name = name[2:-1]
        vectors[name] = values[:, column]
    return vectors


def run_deck(run_dir, kit, text, expected_points):
    run_dir.mkdir(parents=True, exist_ok=True)
    raw_path = run_dir / "sweep.raw"
    if raw_path.exists():
        raw_path.unlink()
    (run_dir / ".spiceinit").write_text(spiceinit_text(kit))
    (run_dir / "deck.sp").write_text(text)
    try:
        result = subprocess.run(
            ["ngspice", "-b", "deck.sp"], cwd=run_dir, capture_output=True, text=True, timeout=RUN_TIMEOUT_S
        )
    except FileNotFoundError:
        raise SimulationError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{run_dir} did not finish within {RUN_TIMEOUT_S} s") from None
    log = result.stdout + result.stderr
    (run_dir / "ngspice.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {result.returncode}"
        raise SimulationError(f"ngspice failed in {run_dir} ({detail})")
    if not raw_path.is_file():
        raise SimulationError(f"ngspice wrote no {raw_path}")
    vectors = read_raw(raw_path)
    if "v-sweep" not in vectors:
        raise SimulationError(f"sweep vector is missing from {raw_path}")
    points = len(vectors["v-sweep"])
    if points != expected_points:
        raise SimulationError(f"{raw_path} holds {points} points, expected {expected_points}")
    return vectors


def device_vectors(vectors, device, index, raw_path):
    name = instance_name(index, device)
    result = {}
    for item in OPERATING_POINT:
        key = f"@{name}[{item}]"
        if key not in vectors:
            raise SimulationError(f"vector {key} is missing from {raw_path}")
        values = vectors[key]
        if not np.all(np.isfinite(values)):
            raise SimulationError(f"vector {key} in {raw_path} is not finite")

        # Reject a vector of zeros, which is what ngspice writes for a parameter that the device lacks
        if not np.any(values):
            raise SimulationError(f"vector {key} in {raw_path} is all zero, the device has no such output")
        result[item] = values
    return result


def characterize(op, sweep, sign, width_um, temp_c, label):
    # Keep the points above the leakage floor
    leaky = np.flatnonzero(np.abs(op["ide"] - op["ids"]) > LEAKAGE_LIMIT * np.abs(op["ids"]))
    start = leaky[-1] + 1 if leaky.size else 0
    if start > len(sweep) - 3:
        raise SimulationError(f"{label} has drain leakage above {LEAKAGE_LIMIT:.0%} of ids over the whole sweep")
    keep = slice(start, None)
    current = op["ids"][keep]
    if np.any(current <= 0) or np.any(np.diff(current) <= 0):
        raise SimulationError(f"{label} has a drain current that does not rise with VGS")

    # Take n at the weak-inversion peak of gm/ID
    gm = op["gm"][keep]
    gm_id = gm / current
    slope = 1.0 / (thermal_voltage(temp_c) * gm_id.max())
    if not 1.0 < slope < 2.0:
        raise SimulationError(f"{label} gives n = {slope:.3f}, so the sweep missed weak inversion")

    # Report magnitudes, because PSP already gives ids, gm, gds and vth of both types as positive values
    return {
        "vgs": sign * sweep[keep],
        "id_a": current,
        "id_per_w": current / width_um,
        "gm_id": gm_id,
        "gm_gds": gm / op["gds"][keep],
        "vt": op["vth"][keep],
        "n": np.full_like(current, slope),
        "cgg_per_w": (op["cgg"] + op["cgsol"] + op["cgdol"])[keep] / width_um,
    }


def vgs_at_current(curve, current_per_um):
    log_current = np.log(curve["id_per_w"])
    target = math.log(current_per_um)
    if target < log_current[0] or target > log_current[-1]:
        return math.nan
    return float(np.interp(target, log_current, curve["vgs"]))


def vt_at_current(curve, current_per_um):
    vgs = vgs_at_current(curve, current_per_um)
    if math.isnan(vgs):
        return math.nan
    return float(np.interp(vgs, curve["vgs"], curve["vt"]))


def gm_id_at_current(curve, current_per_um):
    vgs = vgs_at_current(curve, current_per_um)
    if math.isnan(vgs):
        return math.nan
    return float(np.interp(vgs, curve["vgs"], curve["gm_id"]))


def gain_at_gm_id(curve, gm_id_target):
    # Read the branch above the gm/ID peak so that the lookup is single valued
    peak = int(np.argmax(curve["gm_id"]))
    falling = curve["gm_id"][peak:]
    gain = curve["gm_gds"][peak:]
    if falling[0] < gm_id_target or falling[-1] > gm_id_target:
        return math.nan
    order = np.argsort(falling)
    return float(np.interp(gm_id_target, falling[order], gain[order]))


def summarize(device, corner, width, length, curve):
    row = {
        "device": device,
        "corner": corner,
        "w_um": width,
        "l_um": length,
        "vt": vt_at_current(curve, VT_CURRENT_PER_UM),
        "n": float(curve["n"][0]),
        "gm_id_1n": gm_id_at_current(curve, REFERENCE_CURRENTS["vgs_1n"]),
        "gm_gds_at_gm_id_20": gain_at_gm_id(curve, GAIN_GM_ID),
    }
    for key, current in REFERENCE_CURRENTS.items():
        row[key] = vgs_at_current(curve, current)
    return row


def sweep_job(kit, build_dir, device, corner):
    run_dir = build_dir / f"{device}_{corner}"
    spec = CORNERS[corner]
    points = sweep_points(VGS_START, spec["vdd"], VGS_STEP)
    vectors = run_deck(run_dir, kit, sweep_deck(kit, device, corner), points)
    curves = {}
    for index, (width, length) in enumerate(sweep_geometries(), start=1):
        op = device_vectors(vectors, device, index, run_dir / "sweep.raw")
        label = f"{device} {corner} W {width:g} L {length:g}"
        curves[(width, length)] = characterize(
            op, vectors["v-sweep"], DEVICES[device]["sign"], width, spec["temp"], label
        )
    return curves


def body_job(kit, build_dir, device, corner):
    run_dir = build_dir / f"body_{device}_{corner}"
    spec = CORNERS[corner]
    vgs_points = sweep_points(VGS_START, spec["vdd"], VGS_STEP)
    vsb_points = sweep_points(0.0, VSB_MAX, VSB_STEP)
    vectors = run_deck(run_dir, kit, body_deck(kit, device, corner), vgs_points * vsb_points)
    rows = []
    for index, length in enumerate(BODY_LENGTHS_UM, start=1):
        op = device_vectors(vectors, device, index, run_dir / "sweep.raw")
        for step in range(vsb_points):
            vsb = round(step * VSB_STEP, 6)
            window = slice(step * vgs_points, (step + 1) * vgs_points)
            part = {key: values[window] for key, values in op.items()}
            label = f"{device} {corner} L {length:g} VSB {vsb:g}"
            curve = characterize(
                part, vectors["v-sweep"][window], DEVICES[device]["sign"], TABLE_WIDTH_UM, spec["temp"], label
            )
            rows.append({
                "device": device,
                "corner": corner,
                "l_um": length,
                "vsb": vsb,
                "vt": vt_at_current(curve, VT_CURRENT_PER_UM),
                "vgs_10n": vgs_at_current(curve, VT_CURRENT_PER_UM),
                "n": float(curve["n"][0]),
            })
    return rows


def write_table(path, device, corner, curves):
    spec = CORNERS[corner]
    with path.open("w", newline="") as handle:
        handle.write(
            f"# generated by {PROGRAM} for {DEVICES[device]['subckt']} at {corner}, "
            f"W {TABLE_WIDTH_UM:g} um, ng 1, |VDS| {spec['vdd'] / 2:g} V, bulk on source\n"
        )
        handle.write("# units um, V, A, A/um, 1/V, 1, V, 1, F/um (pMOS values are magnitudes)\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(TABLE_COLUMNS)
        for (width, length), curve in curves.items():
            if width != TABLE_WIDTH_UM:
                continue
            for i in range(len(curve["vgs"])):
                writer.writerow((
                    f"{length:g}",
                    f"{curve['vgs'][i]:.4f}",
                    f"{curve['id_a'][i]:.5e}",
                    f"{curve['id_per_w'][i]:.5e}",
                    f"{curve['gm_id'][i]:.5g}",
                    f"{curve['gm_gds'][i]:.5g}",
                    f"{curve['vt'][i]:.5f}",
                    f"{curve['n'][i]:.4f}",
                    f"{curve['cgg_per_w'][i]:.5e}",
                ))


def read_rows(path, columns):
    if not path.is_file():
        return []
    with path.open() as handle:
        lines = [line for line in handle if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if tuple(reader.fieldnames or ()) != columns:
        return []
    rows = []
    for raw in reader:
        row = {}
        for key, text in raw.items():
            if key in ("device", "corner"):
                row[key] = text
            else:
                row[key] = float(text) if text else math.nan
        rows.append(row)
    return rows


def merge_rows(old_rows, new_rows, order):
    replaced = {(row["device"], row["corner"]) for row in new_rows}
    merged = [row for row in old_rows if (row["device"], row["corner"]) not in replaced] + new_rows
    merged.sort(key=lambda row: (
        list(DEVICES).index(row["device"]), list(CORNERS).index(row["corner"]), *order(row)
    ))
    return merged


def format_value(value):
    if isinstance(value, str):
        return value
    if math.isnan(value):
        return ""
    return f"{value:.5g}"


def write_rows(path, columns, rows, note):
    with path.open("w", newline="") as handle:
        handle.write(f"# generated by {PROGRAM}, {note}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        for row in rows:
            writer.writerow(format_value(row[key]) for key in columns)


def cell(value, digits):
    if math.isnan(value):
        return "n/a"
    return f"{value:.{digits}f}"


def write_markdown(path, summary_rows, body_rows):
    lines = [
        "# sg13_lv gm/ID summary",
        "",
        f"Generated by {PROGRAM} from ngspice sweeps of single-finger devices at |VDS| = VDD/2 with the bulk "
        f"on the source, VGS from {VGS_START:g} V to VDD. Voltages are in volts and pMOS values are magnitudes. "
        "Vt is the model's threshold at the bias that gives 10 nA per um. The VGS columns give the gate voltage "
        "for 1, 10 and 100 nA per um of drawn width. n is the weak-inversion slope factor 1/(VT max gm/ID), "
        f"and the gain is gm/gds where gm/ID has fallen to {GAIN_GM_ID:g} /V above the weak-inversion peak. "
        "A cell marked n/a lies outside the sweep.",
        "",
    ]
    for device in DEVICES:
        for corner in CORNERS:
            rows = [row for row in summary_rows if row["device"] == device and row["corner"] == corner]
            if not rows:
                continue
            lines += [
                f"## {DEVICES[device]['subckt']} at {corner}",
                "",
                "| W (um) | L (um) | Vt | n | VGS 1 nA/um | VGS 10 nA/um | VGS 100 nA/um "
                "| gm/ID at 1 nA/um | gm/gds at gm/ID 20 |",
                "|---:|---:|---:|---:|---:|---:|---:|---:|---:|",
            ]
            for row in rows:
                lines.append(
                    f"| {row['w_um']:g} | {row['l_um']:g} | {cell(row['vt'], 3)} | {cell(row['n'], 3)} "
                    f"| {cell(row['vgs_1n'], 3)} | {cell(row['vgs_10n'], 3)} | {cell(row['vgs_100n'], 3)} "
                    f"| {cell(row['gm_id_1n'], 1)} | {cell(row['gm_gds_at_gm_id_20'], 1)} |"
                )
            lines.append("")
    if body_rows:
        lines += [
            "## Body effect",
            "",
            f"W = {TABLE_WIDTH_UM:g} um, with the source raised above the bulk by VSB. "
            "The full steps of 0.05 V are in body_effect.csv.",
            "",
            "| device | corner | L (um) | VSB | Vt | VGS 10 nA/um | n |",
            "|---|---|---:|---:|---:|---:|---:|",
        ]
        for row in body_rows:
            if round(row["vsb"], 6) in (0.0, 0.3, 0.6):
                lines.append(
                    f"| {row['device']} | {row['corner']} | {row['l_um']:g} | {row['vsb']:.2f} "
                    f"| {cell(row['vt'], 3)} | {cell(row['vgs_10n'], 3)} | {cell(row['n'], 3)} |"
                )
        lines.append("")
    path.write_text("\n".join(lines))


def parse_arguments():
    parser = argparse.ArgumentParser(description="Build gm/ID tables of sg13_lv_nmos and sg13_lv_pmos.")
    parser.add_argument("--corner", choices=list(CORNERS), action="append", help="run only this corner (repeatable)")
    parser.add_argument("--device", choices=list(DEVICES), action="append", help="run only this device (repeatable)")
    return parser.parse_args()


def main():
    arguments = parse_arguments()
    corners = arguments.corner or list(CORNERS)
    devices = arguments.device or list(DEVICES)
    started = time.monotonic()

    # Find the kit and prepare folders
    try:
        kit = find_kit()
    except SimulationError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    build_dir = pathlib.Path("build") / "gmid"
    build_dir.mkdir(parents=True, exist_ok=True)
    table_dir = pathlib.Path(__file__).resolve().parent / "tables"
    table_dir.mkdir(parents=True, exist_ok=True)

    # Run the sweeps two at a time
    jobs = {}
    results = {}
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=MAX_PARALLEL_RUNS) as pool:
        for device in devices:
            for corner in corners:
                jobs[pool.submit(sweep_job, kit, build_dir, device, corner)] = ("sweep", device, corner)
                jobs[pool.submit(body_job, kit, build_dir, device, corner)] = ("body", device, corner)
        print(f"gmid: {len(jobs)} ngspice runs queued under {build_dir}", flush=True)
        for future in concurrent.futures.as_completed(jobs):
            kind, device, corner = jobs[future]
            try:
                results[(kind, device, corner)] = future.result()
            except SimulationError as error:
                failures.append(str(error))
                print(f"gmid: {kind} {device} {corner} failed, {error}", file=sys.stderr, flush=True)
                continue
            print(f"gmid: {kind} {device} {corner} done at {time.monotonic() - started:.1f} s", flush=True)
    if failures:
        print(f"gmid: {len(failures)} of {len(jobs)} runs failed, no table written", file=sys.stderr)
        return 1

    # Write the per-corner tables
    summary_rows = []
    body_rows = []
    for device in devices:
        for corner in corners:
            curves = results[("sweep", device, corner)]
            path = table_dir / f"{device}_{corner}.csv"
            write_table(path, device, corner, curves)
            print(f"gmid: wrote {path}")
            summary_rows += [
                summarize(device, corner, width, length, curve) for (width, length), curve in curves.items()
            ]
            body_rows += results[("body", device, corner)]

    # Merge with the rows of corners and devices not run this time
    summary_path = table_dir / "summary.csv"
    body_path = table_dir / "body_effect.csv"
    summary_rows = merge_rows(
        read_rows(summary_path, SUMMARY_COLUMNS), summary_rows, lambda row: (-row["w_um"], row["l_um"])
    )
    body_rows = merge_rows(read_rows(body_path, BODY_COLUMNS), body_rows, lambda row: (row["l_um"], row["vsb"]))
    write_rows(
        summary_path, SUMMARY_COLUMNS, summary_rows,
        "|VDS| = VDD/2, bulk on source, volts, currents per um of width, pMOS values are magnitudes",
    )
    write_rows(
        body_path, BODY_COLUMNS, body_rows,
        f"W {TABLE_WIDTH_UM:g} um, |VDS| = VDD/2, volts, vgs_10n at 10 nA per um, pMOS values are magnitudes",
    )

    # Build the readable summary from the rounded files so that partial runs reproduce it
    write_markdown(
        table_dir / "summary.md", read_rows(summary_path, SUMMARY_COLUMNS), read_rows(body_path, BODY_COLUMNS)
    )
    print(f"gmid: wrote {summary_path}, {body_path} and summary.md")
    print(f"gmid: finished in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
