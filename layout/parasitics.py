# Parasitic capacitance of the extracted cores

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

CHANNELS = (1, 2, 3, 4)
CAPACITOR = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


class ParasiticsError(Exception):
    pass


def progress(text):
    print(f"parasitics: {text}", file=sys.stderr, flush=True)


def farads(text, line):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnua]?)f?", text.lower())
    if not match:
        raise ParasiticsError(f"cannot read the value of: {line}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def channel_of(net):
    match = re.match(r"(?:xcore(\d)_|v[op](\d)$)", net.lower())
    if not match:
        return None
    return int(match[1] or match[2])


def read_netlist(path):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise ParasiticsError(f"cannot read {path}: {error.strerror}") from None
    if not re.search(r"(?im)^\.subckt\s+core4\b", text) or not re.search(r"(?im)^\.ends\b", text):
        raise ParasiticsError(f"{path} holds no whole .subckt core4")

    # Sum the wiring capacitors between each pair of nets
    pairs = defaultdict(float)
    for line in text.replace("\n+", " ").splitlines():
        if not line[:1].lower() == "c":
            continue
        match = CAPACITOR.match(line.strip())
        if not match:
            raise ParasiticsError(f"cannot read the capacitor: {line}")
        first, second = match[2].lower(), match[3].lower()
        if first != second:
            pairs[tuple(sorted((first, second)))] += farads(match[4], line)
    if not pairs:
        raise ParasiticsError(f"{path} holds no wiring capacitor")
    return pairs


def couplings(pairs, net):
    found = {}
    for (first, second), value in pairs.items():
        if net in (first, second):
            found[second if first == net else first] = value
    return found


def figures(pairs, net, channel):
    found = couplings(pairs, net)
    if not found:
        raise ParasiticsError(f"the net {net} has no wiring capacitor")
    neighbours = sum(value for other, value in found.items() if channel_of(other) not in (None, channel))
    return [
        ("total_ff", 1e15 * sum(found.values())),
        ("vss_ff", 1e15 * found.get("vss", 0.0)),
        ("vdd_ff", 1e15 * found.get("vdd", 0.0)),
        ("other_channels_ff", 1e15 * neighbours),
    ]


def moving_nets(channel):
    return [("vo", f"vo{channel}"), ("vpr", "vpr"), ("vcas", "vcas"), ("shift", f"xcore{channel}_shift"),
            ("gate", f"xcore{channel}_xdiv_gate"), ("adapt", f"xcore{channel}_xdiv_adapt"), ("adapt_n", "adapt_n")]


def vf_couplings(pairs, channel):
    found = couplings(pairs, f"xcore{channel}_vf")
    if not found:
        raise ParasiticsError(f"the net xcore{channel}_vf has no wiring capacitor")

    # A moving net that the netlist does not hold at all is a renamed net, not a zero coupling
    nets = {net for pair in pairs for net in pair}
    for name, net in moving_nets(channel):
        if net not in nets:
            raise ParasiticsError(f"the net {net} is not in the extracted netlist")
    return [(f"to_{name}_ff", 1e15 * found.get(net, 0.0)) for name, net in moving_nets(channel)]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="layout/parasitics.py")
    parser.add_argument("netlist", nargs="?", default="build/extracted/core4.spice")
    options = parser.parse_args(arguments)

    try:
        progress(f"reading {options.netlist}")
        pairs = read_netlist(options.netlist)
        progress(f"{len(pairs)} pairs of nets")

        # Print each core's vf and vo
        for channel in CHANNELS:
            for net in (f"xcore{channel}_vf", f"vo{channel}"):
                for name, value in figures(pairs, net, channel):
                    print(f"{net}_{name} = {value:.3f}")

            # Print what couples into vf from its own vo and from the nets that move
            for name, value in vf_couplings(pairs, channel):
                print(f"xcore{channel}_vf_{name} = {value:.3f}")
    except ParasiticsError as error:
        print(f"parasitics: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
