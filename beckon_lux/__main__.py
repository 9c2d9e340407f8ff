# Bench measurement command

import argparse
import os
import sys

import numpy as np

from .benches import BENCHES, measure
from .errors import MeasurementError
from .rawfile import read_raw


class OneLineParser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"beckon_lux: {message}\n")


def temperature_from_environment():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        return None
    try:
        return float(text)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_TEMP '{text}' is not a number") from None


def raw_path(bench, given):
    if given:
        return given
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set and no --raw was given")
    return os.path.join(folder, f"{bench}.raw")


def read_run_log(raw):
    path = os.path.join(os.path.dirname(os.path.abspath(raw)), "run.log")
    try:
        with open(path, errors="replace") as stream:
            return stream.read()
    except OSError as error:
        raise MeasurementError(f"cannot read the run log {path}: {error.strerror}") from None


def check_run_log(raw):
    # Refuse an operating point that ngspice reached by its transient fallback
    if "Transient op" in read_run_log(raw):
        raise MeasurementError("ngspice reached an operating point by its transient fallback (the run log says 'Transient op'), which is not the adapted state")


def format_number(value):
    return np.format_float_positional(value, precision=6, unique=False, fractional=False, trim="-")


def main(arguments=None):
    parser = OneLineParser(prog="python3 -m beckon_lux")
    parser.add_argument("bench")
    parser.add_argument("--raw")
    options = parser.parse_args(arguments)

    def figures():
        if options.bench not in BENCHES:
            raise MeasurementError(f"unknown bench, known are {' '.join(sorted(BENCHES))}")
        path = raw_path(options.bench, options.raw)
        check_run_log(path)
        return measure(options.bench, read_raw(path), temperature_from_environment())

    return print_figures(f"beckon_lux {options.bench}", figures)


def print_figures(label, figures):
    # Print one figure a line for the sign-off, or the error on one line and exit 1
    try:
        values = figures()
    except MeasurementError as error:
        message = " ".join(str(error).split())
        print(f"{label}: {message}", file=sys.stderr)
        return 1

    for name, value in values:
        print(f"{name} = {format_number(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
