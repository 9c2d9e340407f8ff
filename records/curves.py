# Curves of the records

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from beckon_lux.errors import MeasurementError  # noqa: E402
from beckon_lux.records import read_table as read_record_table  # noqa: E402

CORNERS = ["tt_1p20V_27C", "ss_1p14V_0C", "ss_1p14V_70C", "ff_1p32V_70C"]
COLOURS = {"tt_1p20V_27C": "tab:blue", "ss_1p14V_0C": "tab:green", "ss_1p14V_70C": "tab:orange", "ff_1p32V_70C": "tab:red"}
GAIN_FLOOR = 350
OVERSHOOT_CEILING = 25
SIZE = (6.4, 4.0)
DPI = 100


class MissingRecord(Exception):
    pass


def read_table(path):
    try:
        return read_record_table(path)
    except MeasurementError as error:
        raise MissingRecord(str(error)) from None


def column(rows, name):
    if name not in rows[0]:
        raise MissingRecord(f"a record has no column {name}")
    return np.array([float(row[name]) if row[name] not in ("", None) else np.nan for row in rows])


def finish(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"curves: wrote {path}, {path.stat().st_size // 1024} kB")


def step_curve(records, images, name, title):
    rows = read_table(records / f"{name}.csv")
    time = column(rows, "time_us")
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        if f"{corner}_mv" in rows[0]:
            axes.plot(time, column(rows, f"{corner}_mv"), color=COLOURS[corner], label=corner)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("out1 from its level before the step (mV)")
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    axes.legend()
    finish(figure, images / f"{name}.png")


def vpr_steps(records, images):
    rows = read_table(records / "step_vpr.csv")
    time = column(rows, "time_us")
    figure, axes = plt.subplots(figsize=SIZE)
    for name in rows[0]:
        if name.startswith("pull"):
            current = name[len("pull"):-len("ua_mv")]
            axes.plot(time, column(rows, name), label=f"{current} uA into vpr")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("out1 from its level before the step (mV)")
    axes.set_title("10 % steps at 100 pA, tt, extracted cores")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize="small")
    finish(figure, images / "step_vpr.png")


def frequency_response(records, images):
    figure, axes = plt.subplots(figsize=SIZE)
    drawn = 0
    for corner in CORNERS:
        path = records / f"ac_1n_{corner}.csv"
        if not path.is_file():
            continue
        rows = read_table(path)
        axes.semilogx(column(rows, "frequency_hz"), column(rows, "gain_db"), color=COLOURS[corner], label=f"{corner}, transistors")
        drawn += 1

        # Overlay the model's curve where it has been written
        model = records / f"model_ac_{corner}.csv"
        if model.is_file():
            rows = read_table(model)
            axes.semilogx(column(rows, "frequency_hz"), column(rows, "gain_db"), color=COLOURS[corner], linestyle="--",
                          label=f"{corner}, model")
    if not drawn:
        plt.close(figure)
        raise MissingRecord(f"no {records}/ac_1n_CORNER.csv is present")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output / photocurrent (dB re 1 V/nA)")
    axes.set_title("Frequency response at 1 nA\n(transistors: out1 of the extracted cores; model: vo)", fontsize="medium")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize="small")
    finish(figure, images / "ac_1n.png")


def static_transfer(records, images):
    rows = read_table(records / "static.csv")
    darks = {row["corner"]: row for row in read_table(records / "dark_current.csv")}
    light = column(rows, "light_na")
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        if f"{corner}_mv" not in rows[0]:
            continue
        vo = column(rows, f"{corner}_mv")
        axes.semilogx(1e-9 * light, vo, color=COLOURS[corner], label=corner)
        dark = darks.get(corner, {}).get("dark_pa")
        if dark:
            current = float(dark) * 1e-3
            axes.plot(1e-9 * current, np.interp(np.log10(current), np.log10(light), vo), "o", color=COLOURS[corner])
    axes.set_xlabel("photocurrent (A)")
    axes.set_ylabel("adapted vo1 (mV)")
    axes.set_title("Static transfer, switch open (dots: dark current)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    finish(figure, images / "static.png")


def draw_levels(gain_axes, overshoot_axes, rows, style, source):
    for corner in CORNERS:
        chosen = [row for row in rows if row["corner"] == corner]
        if not chosen:
            continue
        level = 1e-9 * column(chosen, "level_na")
        gain_axes.semilogx(level, column(chosen, "gain_mv_dec"), style, color=COLOURS[corner], label=f"{corner}, {source}")
        overshoot_axes.semilogx(level, column(chosen, "overshoot_pct"), style, color=COLOURS[corner])


def intensity(records, images):
    rows = read_table(records / "intensity.csv")
    figure, (gain_axes, overshoot_axes) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    draw_levels(gain_axes, overshoot_axes, rows, "o", "transistors")

    # Draw the model's lines where they have been written
    path = records / "model_intensity.csv"
    if path.is_file():
        draw_levels(gain_axes, overshoot_axes, read_table(path), "-", "model")
    gain_axes.axhline(GAIN_FLOOR, color="black", linestyle=":")
    overshoot_axes.axhline(OVERSHOOT_CEILING, color="black", linestyle=":")
    gain_axes.set_ylabel("transient gain (mV/dec)")
    overshoot_axes.set_ylabel("overshoot (%)")
    overshoot_axes.set_xlabel("photocurrent (A)")
    gain_axes.set_title("10 % steps against the photocurrent (dotted: limits)")
    overshoot_axes.set_xlim(5e-11, 2e-6)
    for axes in (gain_axes, overshoot_axes):
        axes.grid(True, which="both", alpha=0.3)
    gain_axes.legend(fontsize="small")
    finish(figure, images / "intensity.png")


def noise_spectrum(records, images):
    figure, (output_axes, input_axes) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for name, label in (("noise_1n", "1 nA"), ("noise_100n", "100 nA")):
        rows = read_table(records / f"{name}.csv")
        frequency = column(rows, "frequency_hz")
        output_axes.loglog(frequency, column(rows, "output_v_rthz"), label=label)
        input_axes.loglog(frequency, column(rows, "contrast_pct_rthz"), label=label)
    output_axes.set_ylabel("out1 noise (V/rtHz)")
    input_axes.set_ylabel("input contrast noise (%/rtHz)")
    input_axes.set_xlabel("frequency (Hz)")
    output_axes.set_title("Noise spectrum at tt, with the photocurrent's shot noise")
    for axes in (output_axes, input_axes):
        axes.grid(True, which="both", alpha=0.3)
        axes.legend()
    finish(figure, images / "noise.png")


def spread(records, images):
    rows = read_table(records / "spread.csv")
    figure, axes = plt.subplots(figsize=SIZE)
    offsets = {corner: column([row for row in rows if row["corner"] == corner], "offset_dev_mv")
               for corner in CORNERS if any(row["corner"] == corner for row in rows)}
    values = np.concatenate([value[np.isfinite(value)] for value in offsets.values()])
    if not values.size:
        plt.close(figure)
        raise MissingRecord(f"{records}/spread.csv holds no offset")
    bins = np.linspace(np.floor(values.min()), np.ceil(values.max()), 16)
    for corner, value in offsets.items():
        value = value[np.isfinite(value)]
        axes.hist(value, bins=bins, density=True, histtype="step", linewidth=1.5, color=COLOURS[corner],
                  label=f"{corner}, sigma {np.std(value, ddof=1):.2f} mV, {value.size} samples")

    # Draw the model's long record as a density where it has been written
    path = records / "model_spread_histogram.csv"
    if path.is_file():
        rows = read_table(path)
        centre = column(rows, "offset_mv")
        width = np.median(np.diff(centre))
        for corner in CORNERS:
            if f"{corner}_chips" in rows[0]:
                chips = column(rows, f"{corner}_chips")
                axes.plot(centre, chips / (chips.sum() * width), color=COLOURS[corner], linestyle="--",
                          label=f"{corner}, model, {int(chips.sum())} chips")
    axes.set_xlabel("offset of channel 1 against the mean of four, scaled (mV)")
    axes.set_ylabel("share of samples per mV")
    axes.set_title("Offset spread at 1 nA, extracted cores and model")
    axes.set_xlim(-40, 40)
    axes.legend(fontsize="x-small", loc="upper left")
    finish(figure, images / "spread.png")


def vpr(records, images):
    rows = read_table(records / "vpr.csv")
    figure, axes = plt.subplots(figsize=SIZE)
    for level, marker in (("0.1", "o-"), ("1", "s--")):
        for corner in CORNERS:
            chosen = [row for row in rows if row["corner"] == corner and float(row["level_na"]) == float(level)]
            if chosen:
                axes.plot(column(chosen, "amplifier_na"), column(chosen, "overshoot_pct"), marker, color=COLOURS[corner],
                          label=f"{corner}, {level} nA")
    axes.axhline(OVERSHOOT_CEILING, color="black", linestyle=":")
    axes.set_xlabel("amplifier current (nA)")
    axes.set_ylabel("overshoot (%)")
    axes.set_title("Overshoot against the amplifier current set on vpr")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize="small")
    finish(figure, images / "vpr.png")


def main():
    parser = argparse.ArgumentParser(prog="records/curves.py")
    parser.add_argument("--records", default="doc/records")
    parser.add_argument("--images", default="doc/img")
    options = parser.parse_args()
    records, images = Path(options.records), Path(options.images)
    images.mkdir(parents=True, exist_ok=True)

    curves = [
        lambda: step_curve(records, images, "step_1n", "10 % steps at 1 nA, extracted cores"),
        lambda: step_curve(records, images, "step_100n", "10 % steps at 100 nA, extracted cores"),
        lambda: vpr_steps(records, images),
        lambda: frequency_response(records, images),
        lambda: static_transfer(records, images),
        lambda: intensity(records, images),
        lambda: noise_spectrum(records, images),
        lambda: spread(records, images),
        lambda: vpr(records, images),
    ]
    missing = []
    for draw in curves:
        try:
            draw()
        except MissingRecord as error:
            print(f"curves: {error}", file=sys.stderr)
            missing.append(str(error))
    if missing:
        print(f"curves: {len(missing)} curves not drawn", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
