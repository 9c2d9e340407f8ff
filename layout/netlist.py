# Device sizes from the core netlists

import re
from pathlib import Path

NETLISTS = ["ip/frontend.sp", "ip/amp.sp", "ip/divider.sp"]
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
SCALE = {"u": 1.0, "n": 1e-3, "m": 1e3, "": 1e6}


class NetlistError(Exception):
    pass


def microns(text, line):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)([unm]?)", text.lower())
    if not match:
        raise NetlistError(f"cannot read the length {text} in: {line}")
    return round(float(match[1]) * SCALE[match[2]], 4)


def cell_name(kind, w, l, ng):
    name = f"{kind}_w{w:g}_l{l:g}".replace(".", "p")
    return name if ng == 1 else f"{name}_ng{ng}"


def transistors(paths=NETLISTS):
    """Map each MOS instance name (XMfb, ...) to its kind, total width, length and gate count."""
    found = {}
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise NetlistError(f"cannot read {path}: {error.strerror}") from None
        for line in text.splitlines():
            words = line.split("$")[0].split()
            if not words or not words[0].upper().startswith("XM"):
                continue
            model = next((word for word in words if word in MODELS), None)
            if model is None:
                raise NetlistError(f"{path}: no lv MOS model in: {line}")
            params = dict(word.split("=", 1) for word in words if "=" in word)
            if "w" not in params or "l" not in params:
                raise NetlistError(f"{path}: no w or l in: {line}")
            ng = int(params.get("ng", "1"))
            if words[0] in found:
                raise NetlistError(f"{path}: {words[0]} is named twice")
            found[words[0]] = (MODELS[model], microns(params["w"], line), microns(params["l"], line), ng)
    if not found:
        raise NetlistError("the core netlists hold no MOS")
    return found
