# Latch-up and wide-line margins

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
INDUCTOR = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

LATCHUP_DISTANCE = 20.0

# Sweep the ties with a polygon inscribed in the circle, one unit short of the radius, so
# that the distance found is never short and is at most 0.002 % plus two units long.
CIRCLE_POINTS = 512


class Rule:
    def __init__(self, name, width, run, space):
        self.name = name
        self.width = width
        self.run = run
        self.space = space


class Metal:
    def __init__(self, name, layer, rules, exclude=None):
        self.name = name
        self.layer = layer
        self.rules = rules
        self.exclude = exclude


METAL1_RULES = [Rule("wide", 0.3, 1.0, 0.22), Rule("wide10", 10.0, 10.0, 0.6)]
METALN_RULES = [Rule("wide", 0.39, 1.0, 0.24), Rule("wide10", 10.0, 10.0, 0.6)]
METALS = [
    Metal("metal1", (8, 0), METAL1_RULES),
    Metal("metal2", (10, 0), METALN_RULES),
    Metal("metal3", (30, 0), METALN_RULES),
    Metal("metal4", (50, 0), METALN_RULES),
    Metal("metal5", (67, 0), METALN_RULES),
    Metal("topmetal1", (126, 0), []),
    Metal("topmetal2", (134, 0), [Rule("wide", 5.0, 50.0, 5.0)], exclude=INDUCTOR),
]


class RulesError(Exception):
    pass


def progress(text):
    print(f"rules: {text}", file=sys.stderr, flush=True)


def figure(name, value):
    if isinstance(value, str):
        print(f"{name} = {value}", flush=True)
        return
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    print(f"{name} = {'0' if text == '-0' else text}", flush=True)


def read_layout(path, cell_name):
    if not Path(path).is_file():
        raise RulesError(f"cannot read {path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RulesError(f"cannot read {path}: {str(error).splitlines()[0]}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise RulesError(f"{path} has no cell {cell_name}")
    return layout, cell


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def disc(radius):
    points = []
    for step in range(CIRCLE_POINTS):
        angle = 2 * math.pi * step / CIRCLE_POINTS
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def sweep(ties, radius):
    reach = max(radius - 1, 1)
    swept = ties.dup()
    swept += ties.edges().extended(0, 0, reach, reach, False)
    circle = disc(reach)
    for polygon in ties.each():
        for edge in polygon.each_edge():
            swept.insert(circle.moved(edge.p1.x, edge.p1.y))
    return swept.merged()


def uncovered(nplus, ties, radius):
    return nplus - sweep(ties, radius)


def latchup(layout, cell):
    dbu = layout.dbu

    # derive N+ areas and substrate ties
    activ = flat(layout, cell, ACTIV)
    if activ.is_empty():
        raise RulesError(f"cell {cell.name} has no Activ ({ACTIV[0]}/{ACTIV[1]})")
    psd = flat(layout, cell, PSD)
    wells = flat(layout, cell, NWELL) + flat(layout, cell, PWELL_BLOCK)
    nplus = activ - psd - flat(layout, cell, NSD_BLOCK) - wells
    pplus = (activ & psd) - wells
    ties = pplus.interacting(flat(layout, cell, CONT))
    progress(f"LU.b: {nplus.count()} N+ areas outside NWell, {pplus.count()} p+ areas outside NWell, "
             f"{ties.count()} of them contacted as substrate ties")
    if nplus.is_empty():
        return None
    if ties.is_empty():
        raise RulesError(f"cell {cell.name} has N+ active outside NWell but no contacted p+ active outside NWell")

    # bisect on the radius that sweeps the ties over every N+ point
    extent = (nplus + ties).bbox()
    low, high = 0, math.ceil(math.hypot(extent.width(), extent.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle

    # locate the farthest N+ point
    remainder = uncovered(nplus, ties, low) if low > 0 else nplus
    worst = next(remainder.each()).bbox().center()
    progress(f"LU.b: farthest N+ point near ({worst.x * dbu:.3f}, {worst.y * dbu:.3f}) um")
    return high * dbu


def wide_spacing(layout, metal, region, exclude, rule):
    dbu = layout.dbu

    # keep the parts wider than the rule's width
    half = round(rule.width / 2 / dbu)
    wide = (region - exclude).sized(-half).sized(half)
    if wide.is_empty():
        progress(f"{metal.name}: no line wider than {rule.width:g} um")
        return "no wide line"
    progress(f"{metal.name}: {wide.count()} parts wider than {rule.width:g} um")

    # Measure from the sides of the wide parts as edges. A two-layer check of the metal against
    # its wide parts, as the kit's deck makes it, finds no space between two wide lines.
    sides = wide.edges() & region.edges()
    outline = region.edges()

    # widen the search window until a facing edge with a long enough run turns up
    run = round(rule.run / dbu) + 1
    extent = region.bbox()
    limit = math.hypot(extent.width(), extent.height())
    window = round(2 * rule.space / dbu)
    while True:
        pairs = sides.separation_check(outline, window, False, db.Edges.Projection, None, run, None)
        if not pairs.is_empty():
            return min(pair.distance() for pair in pairs.each()) * dbu
        if window > limit:
            progress(f"{metal.name}: no edge faces a wide line over a run above {rule.run:g} um")
            return f"no run above {rule.run:g} um"
        window *= 4


def main():
    parser = argparse.ArgumentParser(description="Measure the LU.b and wide-line spacing margins of a drawn layout.")
    parser.add_argument("gds", nargs="?", default="build/layout/core4.gds")
    parser.add_argument("cell", nargs="?", default="core4")
    arguments = parser.parse_args()

    try:
        # read and flatten
        progress(f"reading {arguments.gds}, cell {arguments.cell}")
        layout, cell = read_layout(arguments.gds, arguments.cell)
        progress(f"database unit {layout.dbu * 1000:g} nm, {cell.child_cells()} child cells, flattening each layer")

        # measure LU.b
        distance = latchup(layout, cell)
        if distance is None:
            figure("lub_max_um", "no N+ area")
            figure("lub_rule_um", LATCHUP_DISTANCE)
            figure("lub_margin_um", "no N+ area")
        else:
            figure("lub_max_um", distance)
            figure("lub_rule_um", LATCHUP_DISTANCE)
            figure("lub_margin_um", LATCHUP_DISTANCE - distance)

        # measure the wide-line spacing of each metal
        for metal in METALS:
            if not metal.rules:
                progress(f"{metal.name}: the kit sets no wide-line spacing rule, not measured")
                continue
            region = flat(layout, cell, metal.layer)
            exclude = flat(layout, cell, metal.exclude) if metal.exclude else db.Region()
            progress(f"{metal.name}: {region.count()} merged shapes")
            for rule in metal.rules:
                space = wide_spacing(layout, metal, region, exclude, rule)
                prefix = f"{metal.name}_{rule.name}"
                figure(f"{prefix}_space_um", space)
                figure(f"{prefix}_rule_um", rule.space)
                figure(f"{prefix}_margin_um", space if isinstance(space, str) else space - rule.space)
    except RulesError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
