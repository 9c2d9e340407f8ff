# Device cells of the receptor cores

import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the library SG13_dev

from netlist import NetlistError, cell_name, transistors

OUT = "build/layout/devices.gds"

# list the variants the core netlists ask for: clean name, PCell, parameters
try:
    MOS = sorted(set(transistors().values()))
except NetlistError as error:
    sys.exit(f"pcells: {error}")
VARIANTS = [(cell_name(kind, w, l, ng), kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng})
            for kind, w, l, ng in MOS]
VARIANTS += [
    ("cmim_5p8", "cmim", {"w": "5.8u", "l": "5.8u"}),
    ("photodiode", "dantenna", {"w": "11u", "l": "11u"}),
    ("ptap", "ptap1", {"w": "1u", "l": "1u"}),
    ("ntap", "ntap1", {"w": "1u", "l": "1u"}),
    ("via_m3_tm2", "via_stack", {"b_layer": "Metal3", "t_layer": "TopMetal2", "vn_columns": 1, "vn_rows": 1}),
    ("via_m4_tm2", "via_stack", {"b_layer": "Metal4", "t_layer": "TopMetal2", "vn_columns": 1, "vn_rows": 1}),
    ("via_tm1_tm2", "via_stack", {"b_layer": "TopMetal1", "t_layer": "TopMetal2", "vn_columns": 1, "vn_rows": 1}),
]

layout = db.Layout()
layout.technology_name = "sg13g2"
output = db.Layout()
output.dbu = layout.dbu

# make each PCell alone and copy it into a static cell
for name, pcell, params in VARIANTS:
    variant = layout.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        sys.exit(f"pcells: the kit has no PCell {pcell}")
    cell = output.create_cell(name)
    cell.copy_tree(variant)
    print(f"pcells: {name} from {pcell} {params}")

# open the photodiode to light
# The PCell covers the whole junction with Metal1 and contacts. Keep one row of
# contacts along the bottom edge instead, so that light reaches the junction.
diode = output.cell("photodiode")
metal1 = output.layer(8, 0)
contact = output.layer(6, 0)
diode.shapes(metal1).clear()
diode.shapes(contact).clear()
dbu = output.dbu
pitch, size = 0.36, 0.16
count = int((11.0 - 0.4 - size) / pitch) + 1
start = (11.0 - (count - 1) * pitch - size) / 2
for i in range(count):
    x = start + i * pitch
    diode.shapes(contact).insert(db.DBox(x, 0.07, x + size, 0.23))
diode.shapes(metal1).insert(db.DBox(start - 0.05, 0.02, start + (count - 1) * pitch + size + 0.05, 0.28))

os.makedirs(os.path.dirname(OUT), exist_ok=True)
output.write(OUT)
print(f"pcells: wrote {len(VARIANTS)} cells to {OUT}")
