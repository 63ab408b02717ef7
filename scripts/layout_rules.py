#!/usr/bin/env python3
"""Own measure of LU.b, the wide-metal spacing and the guard-ring distance on a drawn cell."""
import argparse
import sys

import klayout.db as db

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0)}
LATCHUP_UM = 20.0

# WIDE-METAL SPACING: layer, lines wider than (um), over a run above (um), space at least (um)
WIDE_RULES = [("Metal1", 0.30, 1.0, 0.22)]
WIDE_RULES += [(name, 0.39, 1.0, 0.24) for name in ("Metal2", "Metal3", "Metal4", "Metal5")]
WIDE_RULES += [(name, 10.0, 10.0, 0.60) for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")]
WIDE_RULES += [("TopMetal2", 5.0, 50.0, 5.0)]


class Layout:
    def __init__(self, path, cell=None):
        self.layout = db.Layout()
        self.layout.read(path)
        self.top = self.layout.cell(cell) if cell else self.layout.top_cell()
        if self.top is None:
            raise SystemExit(f"layout_rules: no cell {cell!r} in {path}")
        self.dbu = self.layout.dbu

    def region(self, layer, cell=None):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region((cell or self.top).begin_shapes_rec(index)).merged()

    def units(self, microns):
        return int(round(microns / self.dbu))


def latchup(layout):
    """N+ outside a well farther than 20 um from a contacted P+ tie outside a well (area in um2)."""
    well = layout.region(NWELL)
    activ = layout.region(ACTIV)
    plus = layout.region(PSD)
    nplus = activ - plus - well
    ties = ((activ & plus) - well).interacting(layout.region(CONT))
    if nplus.is_empty():
        return 0.0, 0
    reach = ties.sized(layout.units(LATCHUP_UM), 2)
    uncovered = nplus - reach
    return uncovered.area() * layout.dbu ** 2, uncovered.count()


def wide_spacing(layout, name, width, run, space):
    """Edge pairs closer than space where one side is a line wider than width over a run above run."""
    metal = layout.region(METALS[name])
    if metal.is_empty():
        return []
    half = layout.units(width / 2) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    wide_edges = wide.edges() & metal.edges()
    pairs = metal.space_check(layout.units(space), False, db.Metrics.Projection, None,
                              layout.units(run) + 1, None)
    found = []
    for pair in pairs.each():
        if not (db.Edges([pair.first]) & wide_edges).is_empty() or \
           not (db.Edges([pair.second]) & wide_edges).is_empty():
            found.append(pair)
    return found


def guard_distance(layout, cell_name, search_um):
    """Smallest distance from the N+ outside a well in every instance of cell_name to any n-well."""
    target = layout.layout.cell(cell_name)
    if target is None:
        raise SystemExit(f"layout_rules: no cell {cell_name!r} under {layout.top.name}")
    boxes = db.Region()
    if layout.top.cell_index() == target.cell_index():
        boxes.insert(layout.top.bbox())
    else:
        for instance in layout.top.begin_instances_rec():
            if instance.inst_cell().cell_index() == target.cell_index():
                boxes.insert(instance.inst_cell().bbox().transformed(instance.trans() * instance.inst_trans()))
        if boxes.is_empty():
            raise SystemExit(f"layout_rules: {cell_name!r} is not placed in {layout.top.name}")
    well = layout.region(NWELL)
    nplus = (layout.region(ACTIV) - layout.region(PSD) - well) & boxes
    if nplus.is_empty():
        raise SystemExit(f"layout_rules: no N+ outside a well in {cell_name!r}")
    pairs = nplus.separation_check(well, layout.units(search_um), False, db.Metrics.Euclidian)
    distances = [pair.distance() * layout.dbu for pair in pairs.each()]
    touching = not (nplus & well).is_empty() or not nplus.interacting(well).is_empty()
    if touching:
        return 0.0
    return min(distances) if distances else None


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the layout's only top cell)")
    parser.add_argument("--guard", action="append", default=[], metavar="CELL:UM",
                        help="N+ outside a well in CELL at least UM from every n-well")
    options = parser.parse_args(arguments)
    layout = Layout(options.gds, options.cell)
    failed = False

    area, count = latchup(layout)
    print(f"{layout.top.name} LU.b uncovered_um2 = {area:.4g} ({count} areas)")
    failed |= count > 0

    for name, width, run, space in WIDE_RULES:
        pairs = wide_spacing(layout, name, width, run, space)
        label = f"{name}_wide{width:g}_run{run:g}_space{space:g}"
        print(f"{layout.top.name} {label} violations = {len(pairs)}")
        for pair in pairs[:5]:
            print(f"  at {pair.bbox().center().x * layout.dbu:.3f} {pair.bbox().center().y * layout.dbu:.3f} um")
        failed |= bool(pairs)

    for spec in options.guard:
        cell_name, _, limit = spec.partition(":")
        limit = float(limit)
        distance = guard_distance(layout, cell_name, 4 * limit)
        # no n-well within the search is a missing guard ring, not a distant one
        if distance is None:
            print(f"{layout.top.name} guard_{cell_name}: no n-well within {4 * limit:g} um")
            failed = True
            continue
        print(f"{layout.top.name} guard_{cell_name}_um = {distance:.3f} (at least {limit:g})")
        failed |= distance < limit

    print(f"{layout.top.name} rules {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
