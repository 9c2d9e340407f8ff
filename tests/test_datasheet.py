# Datasheet generator tests

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import datasheet  # noqa: E402

CORNERS = ["tt_1p20V_27C", "ss_1p14V_0C", "ff_1p32V_70C"]

LIMITS = """
[[corner]]
name = "tt_1p20V_27C"
[[corner]]
name = "ss_1p14V_0C"
[[corner]]
name = "ff_1p32V_70C"

[[spec]]
name = "transient_gain"
figure = "step_1n.gain_mv_dec"
min = 350
unit = "mV/dec"

[[spec]]
name = "bandwidth_1n"
figure = "ac_1n.bw_khz"
min = 20
unit = "kHz"

[[spec]]
name = "offset_spread"
figure = "spread_1n.offset_dev_mv"
max = 15
unit = "mV"
samples = 30
statistic = "sigma"
corners = ["tt_1p20V_27C", "ss_1p14V_0C", "ff_1p32V_70C"]

[[spec]]
name = "model_bandwidth"
figure = "model.bw_error_pct"
max = 20
unit = "%"

[[spec]]
name = "input_noise_1n"
figure = "noise_1n.noise_pct"
max = 1
unit = "%"
stretch = true
"""

TOP = """
include = "signoff/limits.toml"
kind = "models"

[[bench]]
name = "step_1n"
[[bench]]
name = "ac_1n"
[[bench]]
name = "spread_1n"
[[bench]]
name = "noise_1n"
[[bench]]
name = "bias_units"

[[spec]]
name = "bias_unit_error"
figure = "bias_units.unit_err_pct"
max = 10
unit = "%"

[[spec]]
name = "adaptation_time_crossing"
figure = "bias_units.tau_ms"
min = 0.5
unit = "ms"
corners = ["ff_1p32V_70C"]
at = {vdd = 1.14}
"""

CORE4 = """
name = "core4"
[[corner]]
name = "tt_1p20V_27C"
[[corner]]
name = "ss_1p14V_0C"
[[corner]]
name = "ff_1p32V_70C"

[[bench]]
name = "crosstalk"

[[spec]]
name = "core4_crosstalk"
figure = "crosstalk.xtalk_mv"
max = 3
unit = "mV"

[[spec]]
name = "core4_area"
figure = "core4.area_um2"
max = 10800
unit = "um2"
"""

# Figures by row and corner, unequal so that a swapped corner shows
FIGURES = {
    "transient_gain": ("mV/dec", [754.048, 687.724, 776.963]),
    "bandwidth_1n": ("kHz", [26.7825, 26.5176, 25.6]),
    "input_noise_1n": ("%", [0.577966, 0.587739, 0.57474]),
    "bias_unit_error": ("%", [10.3904, 9.30583, 11.0985]),
}

HEADER = "row,where,value,unit,netlist\n"


def value_lines(order):
    lines = []
    for row, (unit, values) in FIGURES.items():
        for index in order:
            lines.append(f"{row},{CORNERS[index]},{values[index]},{unit},schematic\n")
    for index in order:
        lines.append(f'offset_spread,"{CORNERS[index]}, sigma of 30 samples",{8.8 + index},mV,schematic\n')
    lines.append("adaptation_time_crossing,ff_1p32V_70C vdd=1.14,1.15921,ms,schematic\n")
    return lines


def write_run(spec, bench, corner, figures, extracted=True):
    folder = spec / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text("* The cells\n" + ("* core4, extracted by Magic\n" if extracted else "* bias\n"))
    (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def write_project(root, order=(0, 1, 2), values=None):
    (root / "signoff").mkdir()
    (root / "signoff" / "limits.toml").write_text(LIMITS)
    (root / "signoff" / "top.toml").write_text(TOP)
    (root / "signoff" / "core4.toml").write_text(CORE4)
    (root / "signoff" / "pending").write_text("top:spec:bias_unit_error  missed after three attempts\n")

    # Write the sign-off runs and their values
    spec = root / "build" / "top" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(HEADER + "".join(values if values is not None else value_lines(order)))
    for corner in CORNERS:
        for bench in ("step_1n", "ac_1n", "spread_1n", "noise_1n"):
            write_run(spec, bench, corner, {"figure": 1})
        write_run(spec, "bias_units", corner, {"rail_supply_vv": 0.0026, "rail_zout_kohm": 6.1}, extracted=False)
        write_run(spec, "dc_sweep", corner, {name: 100.0 for name in
                                             ("pd1_mv", "vf1_mv", "out1_mv", "vo_min_mv", "vo_max_mv", "vrail_mv")})
        write_run(spec, "leakage", corner, {name: 1.0 for name in ("element_fa", "leak_fa", "junction_fa", "qfb_gate_fa",
                                                                  "switch_gate_fa", "leak_share_pct", "offset_mv")},
                  extracted=False)
        write_run(spec, "startup", corner, {"release_step_mv": 4.6})
        write_run(spec, "startup_100n", corner, {"release_step_mv": 8.9})
    for folder in ("ff_1p32V_70C_vdd_1.14", "ss_1p14V_0C"):
        write_run(spec, "element", folder, {"tau_ms": 1.15921, "g_ps": 80.2, "c2e_ff": 93.0, "a_div": 9.9998}, extracted=False)
    (spec.parent / "report.json").write_text('{"verdict": "OPEN"}')
    core4 = root / "build" / "core4" / "spec"
    core4.mkdir(parents=True)
    (core4 / "values.csv").write_text(HEADER + "".join(
        f"core4_crosstalk,{corner},0.57,mV,layout\n" for corner in CORNERS) + "core4_area,the bounding box of core4,6915.69,um2,layout\n")
    for corner in CORNERS:
        write_run(core4, "crosstalk", corner, {"xtalk_mv": 0.57})
    checks = {check: {"status": "pass", "items": [{"text": f"{check} clean"}]} for check in ("drc", "lvs", "pex")}
    (core4.parent / "report.json").write_text(json.dumps({"verdict": "PASS", "checks": checks}))

    # Write what the layout scripts print
    (root / "layout.txt").write_text("core4: wrote build/layout/core4.gds, 163.2 x 42.3 um\n")
    rules = ["lub_max_um = 11.803", "lub_rule_um = 20", "lub_margin_um = 8.197"]
    for key, _ in datasheet.RULES[1:]:
        rules += [f"{key}_space_um = 1", f"{key}_rule_um = 0.24", f"{key}_margin_um = 0.76"]
    (root / "rules.txt").write_text("\n".join(rules) + "\n")
    parasitics = []
    for channel in (1, 2, 3, 4):
        for pattern, _ in datasheet.PARASITICS:
            parasitics.append(f"{pattern.format(n=channel)} = {90 + channel}.5")
    (root / "parasitics.txt").write_text("\n".join(parasitics) + "\n")
    (root / "README.md").write_text(f"# part\n\n## Results\n\n{datasheet.README_BEGIN}\nold table\n{datasheet.README_END}\n\n## Next\n")
    return root


def arguments(root):
    return ["--root", str(root), "--config", str(root / "signoff/top.toml"), "--core4-config", str(root / "signoff/core4.toml"),
            "--spec", str(root / "build/top/spec"), "--core4-spec", str(root / "build/core4/spec"),
            "--pending", str(root / "signoff/pending"), "--layout", str(root / "layout.txt"), "--rules", str(root / "rules.txt"),
            "--parasitics", str(root / "parasitics.txt"), "--records", str(root / "records"), "--images", str(root / "img"),
            "--tables", str(root / "tables.rst"), "--readme", str(root / "README.md")]


def judged(root):
    config = datasheet.read_config(root / "signoff/top.toml", root)
    path = root / "build/top/spec/values.csv"
    values = datasheet.read_values(path, config.corners)
    pending = datasheet.read_pending(root / "signoff/pending")
    return {line.row.name: line for line in datasheet.judge(config, values, path, root / "build/top/spec", pending)}


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_rows_land_in_their_corners(tmp_path, order):
    print(f"datasheet test: corners in the order {order}")
    lines = judged(write_project(tmp_path, order))

    gain = lines["transient_gain"]
    assert datasheet.corner_cells(gain, CORNERS, "") == ["754.0", "687.7", "777.0"]
    assert gain.status == "met"
    assert gain.limit == "at least 350 mV/dec"
    assert gain.source == "extracted cores"

    bias = lines["bias_unit_error"]
    assert datasheet.corner_cells(bias, CORNERS, "") == ["10.4", "9.31", "11.1"]
    assert bias.status == "missed at tt, ff, open in signoff/pending"
    assert bias.source == "schematic"

    spread = lines["offset_spread"]
    assert datasheet.corner_cells(spread, CORNERS, "") == ["8.80", "9.80", "10.8"]
    assert spread.limit == "sigma at most 15 mV"

    crossing = lines["adaptation_time_crossing"]
    assert datasheet.corner_cells(crossing, CORNERS, "") == ["", "", "1.16"]
    assert crossing.limit == "at least 0.5 ms, ff only, at vdd = 1.14 V"
    assert lines["input_noise_1n"].status == "met (stretch)"


def test_limit_names_temperature_and_supply_where_a_process_repeats():
    corners = ["tt_1p20V_27C", "ss_1p14V_0C", "ss_1p14V_70C", "ff_1p32V_70C"]
    conditions = {"ss_1p14V_0C": {"process": "ss", "vdd": 1.14, "temp": 0},
                  "ss_1p14V_70C": {"process": "ss", "vdd": 1.14, "temp": 70}}
    slow = datasheet.Row(name="slow", bench="element", figure="tau_ms", unit="ms", about="", maximum=1000,
                         corners=["ss_1p14V_0C"])
    assert datasheet.limit_text(slow, corners, conditions) == "at most 1000 ms, ss 0 C at 1.14 V only"
    # a supply that the row sets itself is printed once, after the corner
    slow.at = {"vdd": 1.32}
    assert datasheet.limit_text(slow, corners, conditions) == "at most 1000 ms, ss 0 C only, at vdd = 1.32 V"
    fast = datasheet.Row(name="fast", bench="element", figure="tau_ms", unit="ms", about="", minimum=0.5,
                         corners=["ff_1p32V_70C"])
    assert datasheet.limit_text(fast, corners, conditions) == "at least 0.5 ms, ff only"
    # without the corner's conditions the whole name stands
    assert datasheet.limit_text(slow, corners, {}) == "at most 1000 ms, ss_1p14V_0C only, at vdd = 1.32 V"
    slow.at = {"temp": 40}
    assert datasheet.limit_text(slow, corners, conditions) == "at most 1000 ms, ss at 1.14 V only, at temp = 40"


def test_model_row_without_value_is_not_measured(tmp_path):
    lines = judged(write_project(tmp_path))
    model = lines["model_bandwidth"]
    assert datasheet.corner_cells(model, CORNERS, "not measured") == ["not measured"] * 3
    assert model.status == "not measured"
    assert model.source == "model"


def test_whole_run_writes_tables_and_readme(tmp_path, capsys):
    root = write_project(tmp_path, (2, 0, 1))
    assert datasheet.main(arguments(root)) == 0
    printed = capsys.readouterr().out
    assert f"wrote {root / 'tables.rst'}" in printed
    assert "not measured in this run: model_bandwidth" in printed

    tables = (root / "tables.rst").read_text()
    assert tables.startswith(".. Generated by doc/datasheet.py")
    assert ".. generated specification-rows begins" in tables and ".. generated project-rows ends" in tables
    assert "6915.7 um2" in tables and "163.2 um" in tables
    assert "not measured yet (``make record-intensity``)" in tables
    assert "* step_1n.png" in tables
    assert "ss_1p14V_0C\n     - ff_1p32V_70C at vdd = 1.14 V" in tables
    assert "SIGNOFF OPEN" in tables and "pass, lvs clean" in tables

    readme = (root / "README.md").read_text()
    assert "old table" not in readme
    assert readme.startswith("# part\n") and readme.endswith("## Next\n")
    assert "| bandwidth at 1 nA (`bandwidth_1n`) | at least 20 kHz | 26.8 | 26.5 | 25.6 | extracted cores | met |" in readme
    assert "is 6915.7 um2, against at most 10800 um2 (met, drawn layout)" in readme


def test_missing_values_fail(tmp_path, capsys):
    root = write_project(tmp_path)
    (root / "build/top/spec/values.csv").unlink()
    assert datasheet.main(arguments(root)) == 1
    assert "values.csv is missing" in capsys.readouterr().err
    assert not (root / "tables.rst").exists()


def test_missing_row_fails(tmp_path):
    lines = [line for line in value_lines((0, 1, 2)) if not line.startswith("bandwidth_1n,ss_")]
    root = write_project(tmp_path, values=lines)
    with pytest.raises(datasheet.DatasheetError, match="no value of row bandwidth_1n at ss_1p14V_0C"):
        judged(root)


def test_garbled_value_fails(tmp_path):
    lines = [line.replace("26.5176", "26.5e") for line in value_lines((0, 1, 2))]
    root = write_project(tmp_path, values=lines)
    with pytest.raises(datasheet.DatasheetError, match="'26.5e' is not a number"):
        judged(root)


def test_wrong_unit_fails(tmp_path):
    lines = [line.replace(",kHz,", ",Hz,") for line in value_lines((0, 1, 2))]
    root = write_project(tmp_path, values=lines)
    with pytest.raises(datasheet.DatasheetError, match="bandwidth_1n"):
        judged(root)


def test_readme_without_markers_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no"):
        datasheet.replace_readme("# part\n\n| row |\n", ["table"])


def test_record_without_column_fails(tmp_path):
    (tmp_path / "noise.csv").write_text("# Generated by a test\ncorner,level_na\ntt_1p20V_27C,1\n")
    with pytest.raises(datasheet.DatasheetError, match="no column noise_pct"):
        datasheet.read_record(tmp_path, "noise", ["corner", "level_na", "noise_pct"])


@pytest.mark.parametrize("value, text", [(754.048, "754.0"), (2.34029, "2.34"), (0.729909, "0.73"),
                                         (0.00708673, "0.0071"), (-13.3894, "-13.4")])
def test_figure_text(value, text):
    assert datasheet.figure_text(value) == text


def write_records(folder):
    folder.mkdir()
    (folder / "intensity_range.csv").write_text(
        "# Generated by a test from the step_level bench, extracted cores\n"
        "corner,lowest_na,highest_na,lowest_run_na,highest_run_na,netlist,miss\n"
        "ff_1p32V_70C,0.3,1000,0.1,1000,extracted cores,\n"
        "tt_1p20V_27C,0.2,1000,0.1,1000,extracted cores,\n"
        "ss_1p14V_0C,,,0.1,1000,extracted cores,signoff sim exited 2\n")
    (folder / "dark_current.csv").write_text(
        "# Generated by a test from the static_sweep bench\n"
        "corner,static_mv_dec,dark_pa,dark_equivalent_pa,bench,netlist,miss\n"
        "tt_1p20V_27C,80.8,3.5,2.9,static_sweep,extracted cores,\n")
    (folder / "noise.csv").write_text(
        "# Generated by a test from the noise_level bench\n"
        "corner,level_na,noise_pct,bw_khz,bench,netlist,miss\n"
        "tt_1p20V_27C,100,0.213,150,noise_level,extracted cores,\n"
        "tt_1p20V_27C,1,0.578,26.8,noise_level,extracted cores,\n")
    (folder / "step_1n.csv").write_text("# Generated by a test from the step_level bench at level=1 nA\ntime_us,tt_mv\n0,0\n")


def test_records_and_curves_are_read(tmp_path):
    root = write_project(tmp_path)
    write_records(root / "records")
    (root / "img").mkdir()
    (root / "img" / "step_1n.png").write_bytes(b"png")
    (root / "img" / "extra_curve.png").write_bytes(b"png")
    assert datasheet.main(arguments(root)) == 0
    tables = (root / "tables.rst").read_text()

    print("datasheet test: photocurrent range, dark current and noise from the records")
    assert "   * - tt_1p20V_27C\n     - 0.2\n     - 1000\n     - 0.1 to 1000\n     - extracted cores" in tables
    assert "   * - ss_1p14V_0C\n     - missed: signoff sim exited 2" in tables
    assert "   * - ss_1p14V_0C\n     - not run" in tables
    assert "   * - tt_1p20V_27C\n     - 3.5\n     - 2.9\n" in tables
    assert "1 nA, ``.noise``, noise record\n     - extracted cores\n     - make record-noise\n     - 0.578\n     - not run" in tables
    assert "100 nA, ``.noise``, noise record\n     - extracted cores\n     - make record-noise\n     - 0.213" in tables
    assert "not measured yet (``make record-vpr``)" in tables

    print("datasheet test: curves that exist are shown, the rest listed")
    assert ".. figure:: img/step_1n.png" in tables
    assert "Record ``step_1n.csv``: Generated by a test from the step_level bench at level=1 nA." in tables
    assert "Its record ``extra_curve.csv`` is not in doc/records" in tables
    assert ".. figure:: img/extra_curve.png" in tables
    assert "* step_1n.png" not in tables and "* step_100n.png" in tables


def test_model_figures_stand_beside_the_transistors(tmp_path):
    lines = value_lines((0, 1, 2)) + [f"model_bandwidth,{corner},{error},%,schematic\n"
                                      for corner, error in zip(CORNERS, (1.0783, 1.15742, 0.833072))]
    root = write_project(tmp_path, values=lines)
    for corner in CORNERS:
        folder = root / "build/top/spec/model" / corner
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text("* core4, extracted by Magic\n")
        (folder / "command.log").write_text("model_bw_khz = 26.4935\ntransistor_bw_khz = 26.7825\nmodel_noise_1n_pct = 0.49147\n"
                                            "noise_amplifier_100n_pct = 94.0353\n")
    assert datasheet.main(arguments(root)) == 0
    tables = (root / "tables.rst").read_text()

    print("datasheet test: model bandwidth and noise from the model bench's log")
    assert "   * - bandwidth at 1 nA, kHz\n     - model\n     - 26.5\n     - 26.5\n     - 26.5" in tables
    assert "(``model_bandwidth``, at most 20 %)\n     - model\n     - 1.08\n     - 1.16\n     - 0.83" in tables
    assert "   * - 1 nA\n     - model\n     - sign-off run of this revision\n     - 0.49" in tables
    assert "100 nA, amplifier, Qn, Qp and Qsink\n     - 94.0" in tables
    assert "Delbrück and Mead's estimate\n     - model\n     - sign-off run of this revision\n     - not measured" in tables
    assert "not measured in this run" not in (root / "README.md").read_text()
