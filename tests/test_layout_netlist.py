# Device sizes read from the core netlists

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import netlist  # noqa: E402


def write(tmp_path, text, name="block.sp"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_sizes_and_fingers(tmp_path):
    print("netlist: widths, lengths and finger counts in um, with and without ng")
    path = write(tmp_path, """* block
.subckt block a b vdd vss
XMfb d g s vss sg13_lv_nmos w=3.6u l=330n ng=3 as=1p ad=1p ps=7u pd=7u $ three fingers
XMup a a b vdd sg13_lv_pmos w=0.25u l=0.3u as=0.1p ad=0.1p ps=1u pd=1u
XC1 a vss cap_cmim w=5.8u l=5.8u
.ends block
""")
    found = netlist.transistors([path])
    assert found == {"XMfb": ("nmos", 3.6, 0.33, 3), "XMup": ("pmos", 0.25, 0.3, 1)}
    assert netlist.cell_name(*found["XMfb"]) == "nmos_w3p6_l0p33_ng3"
    assert netlist.cell_name(*found["XMup"]) == "pmos_w0p25_l0p3"


def test_same_name_in_two_files_fails(tmp_path):
    print("netlist: an instance named twice fails")
    line = "XMn d g s vss sg13_lv_nmos w=1u l=1u\n"
    paths = [write(tmp_path, line, "one.sp"), write(tmp_path, line, "two.sp")]
    with pytest.raises(netlist.NetlistError, match="named twice"):
        netlist.transistors(paths)


def test_missing_length_fails(tmp_path):
    print("netlist: a MOS without l fails")
    with pytest.raises(netlist.NetlistError, match="no w or l"):
        netlist.transistors([write(tmp_path, "XMn d g s vss sg13_lv_nmos w=1u\n")])


def test_garbled_length_fails(tmp_path):
    print("netlist: an unreadable length fails")
    with pytest.raises(netlist.NetlistError, match="cannot read the length"):
        netlist.transistors([write(tmp_path, "XMn d g s vss sg13_lv_nmos w=1u l=wide\n")])


def test_missing_file_fails(tmp_path):
    print("netlist: a missing netlist fails")
    with pytest.raises(netlist.NetlistError, match="cannot read"):
        netlist.transistors([str(tmp_path / "absent.sp")])


def test_no_transistor_fails(tmp_path):
    print("netlist: a netlist without MOS fails")
    with pytest.raises(netlist.NetlistError, match="no MOS"):
        netlist.transistors([write(tmp_path, "XC1 a vss cap_cmim w=5.8u l=5.8u\n")])
