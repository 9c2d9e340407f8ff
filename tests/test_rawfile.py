# Raw file reader tests

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from beckon_lux.errors import MeasurementError
from beckon_lux.rawfile import read_raw
from beckon_lux.waveform import log_crossing
from rawwriter import write_raw

DECK = Path(__file__).parent / "cases" / "rc_lowpass.cir"
CORNER = 1 / (2 * np.pi * 1e3 * 159.1549e-9)
TAU = 1e3 * 159.1549e-9


@pytest.fixture(scope="module")
def ngspice_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc_lowpass")
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return folder


def corner_of(plot):
    frequency = plot.real("frequency")
    gain = 20 * np.log10(np.abs(plot.vector("out") / plot.vector("in")))
    index = np.nonzero(gain <= -10 * np.log10(2))[0][0] - 1
    return log_crossing(frequency, gain, -10 * np.log10(2), index)


def test_ngspice_binary_round_trip(ngspice_run):
    plots = read_raw(ngspice_run / "rc_lowpass.raw")
    assert [plot.name for plot in plots] == ["Operating Point", "AC Analysis", "Transient Analysis"]
    operating, sweep, transient = plots

    print("operating point", operating.names, operating.data[0])
    assert operating.real("out")[0] == pytest.approx(1.0)
    assert sweep.is_complex and sweep.points == 81
    assert corner_of(sweep) == pytest.approx(CORNER, rel=2e-3)

    time = transient.real("time")
    assert np.interp(10e-6 + TAU, time, transient.real("out")) == pytest.approx(1 - np.exp(-1), rel=1e-2)


def test_ngspice_ascii_matches_binary(ngspice_run):
    binary = read_raw(ngspice_run / "rc_lowpass.raw")[1]
    ascii_plot, = read_raw(ngspice_run / "rc_lowpass_ascii.raw")
    assert ascii_plot.names == binary.names
    assert np.allclose(ascii_plot.data, binary.data, rtol=1e-12)
    assert corner_of(ascii_plot) == pytest.approx(CORNER, rel=2e-3)


@pytest.mark.parametrize("name", ["rc_lowpass.raw", "rc_lowpass_ascii.raw"])
@pytest.mark.parametrize("cut", [2, 7, 200, 0.5, 0.95])
def test_truncated_copy_fails(ngspice_run, tmp_path, name, cut):
    blob = (ngspice_run / name).read_bytes()
    keep = int(len(blob) * cut) if cut < 1 else len(blob) - cut
    copy = tmp_path / name
    copy.write_bytes(blob[:keep])
    print(f"{name} cut to {keep} of {len(blob)} bytes")
    with pytest.raises(MeasurementError, match="truncated"):
        read_raw(copy)


def test_copy_cut_between_plots_loses_a_plot(ngspice_run, tmp_path):
    blob = (ngspice_run / "rc_lowpass.raw").read_bytes()
    copy = tmp_path / "cut.raw"
    copy.write_bytes(blob[:blob.index(b"Title:", 10)])
    assert [plot.name for plot in read_raw(copy)] == ["Operating Point"]


def test_non_raw_files_fail(tmp_path):
    shutil.copy(DECK, tmp_path / "deck.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    for name in ("deck.raw", "empty.raw", "absent.raw"):
        with pytest.raises(MeasurementError):
            read_raw(tmp_path / name)


@pytest.mark.parametrize("binary", [True, False])
def test_synthetic_round_trip(tmp_path, binary):
    time = np.linspace(0, 1e-3, 11)
    frequency = np.logspace(1, 3, 5)
    plots = [
        ("Transient Analysis", {"time": time, "V(OUT1)": np.sin(time * 1e3), "idd": time * 2}),
        ("AC Analysis", {"frequency": frequency + 0j, "loop": 1 / (1 + 1j * frequency / 100)}),
    ]
    write_raw(tmp_path / "round.raw", plots, binary)
    transient, sweep = read_raw(tmp_path / "round.raw")
    assert transient.names == ["time", "out1", "idd"]
    assert np.allclose(transient.real("out1"), np.sin(time * 1e3), rtol=1e-14)
    assert sweep.is_complex
    assert np.allclose(sweep.vector("loop"), 1 / (1 + 1j * frequency / 100), rtol=1e-14)
    with pytest.raises(MeasurementError, match="no vector out2"):
        transient.vector("out2")


@pytest.mark.parametrize("old, new", [
    (b"No. Points: 11", b"No. Points: 12"),
    (b"No. Variables: 2", b"No. Variables: 3"),
    (b"Flags: real", b"Flags: sideways"),
    (b"\n10\t", b"\n9\t"),
    (b"Plotname", b"Plot name"),
])
def test_garbled_header_or_data_fails(tmp_path, old, new):
    time = np.linspace(0, 1e-3, 11)
    write_raw(tmp_path / "good.raw", [("Transient Analysis", {"time": time, "out1": time})], binary=False)
    blob = (tmp_path / "good.raw").read_bytes()
    assert old in blob
    (tmp_path / "bad.raw").write_bytes(blob.replace(old, new, 1))
    with pytest.raises(MeasurementError):
        read_raw(tmp_path / "bad.raw")


def test_garbage_after_last_plot_fails(tmp_path):
    write_raw(tmp_path / "good.raw", [("Operating Point", {"out1": [0.5]})])
    (tmp_path / "bad.raw").write_bytes((tmp_path / "good.raw").read_bytes() + b"\x00\x01junk")
    with pytest.raises(MeasurementError, match="garbage"):
        read_raw(tmp_path / "bad.raw")


def test_non_finite_vector_fails(tmp_path):
    write_raw(tmp_path / "nan.raw", [("Operating Point", {"out1": [np.nan]})])
    plot, = read_raw(tmp_path / "nan.raw")
    with pytest.raises(MeasurementError, match="not finite"):
        plot.vector("out1")
