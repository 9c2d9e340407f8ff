# Extracted parasitics tests

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import parasitics  # noqa: E402

HEADER = ".subckt core4 vp1 vp2 vp3 vp4 vo1 vo2 vo3 vo4 vrail vpr vcas vsink adapt_n vdd vss\n"


def write_netlist(tmp_path, lines, whole=True):
    path = tmp_path / "core4.spice"
    body = "* core4, extracted\n" + HEADER + "X0 vss xcore1_vf cap_cmim l=5.8u w=5.8u\n" + "\n".join(lines) + "\n"
    path.write_text(body + (".ends core4\n" if whole else ""))
    return path


def figures_of(path):
    pairs = parasitics.read_netlist(path)
    return {channel: dict(parasitics.figures(pairs, f"xcore{channel}_vf", channel)) for channel in (1, 2)}


@pytest.mark.parametrize("order", [1, -1])
def test_couplings_of_vf(tmp_path, order):
    lines = [
        "Cw0 xcore1_vf vss 80f",
        "Cw1 vss xcore1_vf 2e-15",
        "Cw2 xcore1_vf vdd 0.5f",
        "Cw3 xcore2_vf xcore1_vf 0.7f",
        "Cw4 xcore1_vf vo2 0.2f",
        "Cw5 xcore1_vf vo1 3f",
        "Cw6 xcore2_vf vss 40f",
        "Cw7 xcore2_vf xcore2_xamp_fold 1.5f",
    ][::order]
    found = figures_of(write_netlist(tmp_path, lines))
    print(found)
    assert found[1]["total_ff"] == pytest.approx(86.4)
    assert found[1]["vss_ff"] == pytest.approx(82.0)
    assert found[1]["vdd_ff"] == pytest.approx(0.5)
    assert found[1]["other_channels_ff"] == pytest.approx(0.9)
    assert found[2]["total_ff"] == pytest.approx(42.2)
    assert found[2]["other_channels_ff"] == pytest.approx(0.7)


@pytest.mark.parametrize("order", [1, -1])
def test_moving_nets_into_vf(tmp_path, order):
    lines = [
        "Cw0 xcore1_vf vss 80f",
        "Cw1 vo1 xcore1_vf 2f",
        "Cw2 xcore1_vf vo2 0.3f",
        "Cw3 vpr xcore1_vf 0.02f",
        "Cw4 xcore1_vf xcore1_shift 60a",
        "Cw5 xcore2_vf xcore2_shift 0.4f",
        "Cw6 xcore1_vf adapt_n 0.075f",
        "Cw7 vcas vss 1f",
        "Cw8 xcore1_xdiv_gate vss 0.5f",
        "Cw9 xcore1_xdiv_adapt vss 0.5f",
    ][::order]
    found = dict(parasitics.vf_couplings(parasitics.read_netlist(write_netlist(tmp_path, lines)), 1))
    print(found)
    assert found["to_vo_ff"] == pytest.approx(2.0)
    assert found["to_vpr_ff"] == pytest.approx(0.02)
    assert found["to_shift_ff"] == pytest.approx(0.06)
    assert found["to_adapt_n_ff"] == pytest.approx(0.075)
    assert found["to_vcas_ff"] == 0.0
    assert found["to_gate_ff"] == 0.0


def test_renamed_moving_net_fails(tmp_path):
    # The level-shift net under its name of an older hierarchy is not in the netlist
    lines = ["Cw0 xcore1_vf vss 80f", "Cw1 vo1 xcore1_vf 2f", "Cw2 vpr vss 1f", "Cw3 vcas vss 1f", "Cw4 adapt_n vss 1f",
             "Cw5 xcore1_vf xcore1_xfront_shift 60a", "Cw6 xcore1_xdiv_gate vss 0.5f", "Cw7 xcore1_xdiv_adapt vss 0.5f"]
    pairs = parasitics.read_netlist(write_netlist(tmp_path, lines))
    with pytest.raises(parasitics.ParasiticsError, match="xcore1_shift"):
        parasitics.vf_couplings(pairs, 1)


def test_shared_nets_are_no_channel():
    assert parasitics.channel_of("vpr") is None
    assert parasitics.channel_of("vss") is None
    assert parasitics.channel_of("vo3") == 3
    assert parasitics.channel_of("xcore4_xamp_fold") == 4


def test_missing_file_fails(tmp_path):
    with pytest.raises(parasitics.ParasiticsError, match="cannot read"):
        parasitics.read_netlist(tmp_path / "absent.spice")


def test_garbled_capacitor_fails(tmp_path):
    path = write_netlist(tmp_path, ["Cw0 xcore1_vf vss eighty"])
    with pytest.raises(parasitics.ParasiticsError, match="cannot read the value"):
        parasitics.read_netlist(path)


def test_truncated_netlist_fails(tmp_path):
    path = write_netlist(tmp_path, ["Cw0 xcore1_vf vss 80f"], whole=False)
    with pytest.raises(parasitics.ParasiticsError, match="no whole"):
        parasitics.read_netlist(path)


def test_net_without_capacitor_fails(tmp_path):
    pairs = parasitics.read_netlist(write_netlist(tmp_path, ["Cw0 xcore1_vf vss 80f"]))
    with pytest.raises(parasitics.ParasiticsError, match="xcore2_vf"):
        parasitics.figures(pairs, "xcore2_vf", 2)


def test_command_fails_on_a_missing_file(tmp_path):
    assert parasitics.main([str(tmp_path / "absent.spice")]) == 1
