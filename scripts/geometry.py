#!/usr/bin/env python3
"""Series resistance and pulsed-current shares of the ESD path, read from the drawn cells."""
import argparse
import math
import os
import re
import sys

import klayout.db as db
import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve

# LAYERS (GDS layer, datatype)
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
          "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
          "TopVia2": (133, 0), "TopMetal2": (134, 0)}
LABELS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25),
          "TopMetal1": (126, 25), "TopMetal2": (134, 25)}
STACK = [("Metal1", "Via1", "Metal2"), ("Metal2", "Via2", "Metal3"), ("Metal3", "Via3", "Metal4"),
         ("Metal4", "Via4", "Metal5"), ("Metal5", "TopVia1", "TopMetal1"), ("TopMetal1", "TopVia2", "TopMetal2")]

# KIT'S MAGIC EXTRACTION RULES, TYPICAL AND HIGH CORNER (ohm per cut, ohm per square)
CUT_OHM = {"typical": {"Cont": 17, "Via1": 9, "Via2": 9, "Via3": 9, "Via4": 9, "TopVia1": 2.2, "TopVia2": 1.1},
           "high": {"Cont": 22, "Via1": 20, "Via2": 20, "Via3": 20, "Via4": 20, "TopVia1": 4.0, "TopVia2": 2.2},
           "low": {"Cont": 8, "Via1": 5, "Via2": 5, "Via3": 5, "Via4": 5, "TopVia1": 1.0, "TopVia2": 0.5}}
SHEET_OHM = {"typical": {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
                         "TopMetal1": 0.018, "TopMetal2": 0.011},
             "high": {"Metal1": 0.135, "Metal2": 0.103, "Metal3": 0.103, "Metal4": 0.103, "Metal5": 0.103,
                      "TopMetal1": 0.021, "TopMetal2": 0.015},
             "low": {"Metal1": 0.090, "Metal2": 0.075, "Metal3": 0.075, "Metal4": 0.075, "Metal5": 0.075,
                     "TopMetal1": 0.015, "TopMetal2": 0.008}}
TEMPERATURE_COEFFICIENT = 3.5e-3   # per K about 27 C, metal and cuts alike
PEAK_A = 1.22                      # 2 kV HBM peak

# PULSED LIMITS, justified in doc/current_density.md
# A cut passes its heat into the metals within nanoseconds, so its limit is a design value per cut.
CUT_LIMIT_MA = {"Cont": 20, "Via1": 30, "Via2": 30, "Via3": 30, "Via4": 30, "TopVia1": 150, "TopVia2": 300}

# A line heats almost adiabatically over the zap: c dT/dt = rho0 (1 + alpha dT) j^2 gives
# j^2 tau = c ln(1 + alpha dT) / (alpha rho0), with tau the zap's integral of i^2 over its peak squared.
HEAT_CAPACITY = 2.43e6           # J/(m^3 K), aluminium
TEMPERATURE_RISE = 250.0         # K above 105 C, so the line stays near 360 C
HBM_AMPLITUDE, HBM_DECAY, HBM_RISE = 1.43, 145e-9, 5.2e-9
ITF = "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"
MAGIC_EXTRACT = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech"
MAGIC_METAL = {"Metal1": "metal1", "Metal2": "metal2", "Metal3": "metal3", "Metal4": "metal4",
               "Metal5": "metal5", "TopMetal1": "metal6", "TopMetal2": "metal7"}
METALS = list(MAGIC_METAL)


def pdk_file(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("geometry: PDK_ROOT is not set")
    path = os.path.join(root, relative)
    if not os.path.exists(path):
        raise SystemExit(f"geometry: {path} is missing")
    return path


def zap_time_constant():
    """Integral of i^2 over the peak current squared, for the 2 kV HBM current law."""
    a, b = HBM_DECAY, HBM_RISE
    energy = HBM_AMPLITUDE ** 2 * (a / 2 + b / 2 - 2 * a * b / (a + b))
    return energy / PEAK_A ** 2


def line_limits_ma_per_um():
    """Pulsed current per um of line width, from the kit's thickness and sheet resistance."""
    limits = {}
    pattern = re.compile(r"CONDUCTOR\s+(\w+)\s*\{[^}]*THICKNESS=([\d.]+)[^}]*RPSQ=([\d.]+)")
    with open(pdk_file(ITF)) as handle:
        for name, thickness, sheet in pattern.findall(handle.read()):
            if name in MAGIC_METAL:
                thickness_m = float(thickness) * 1e-6
                resistivity = float(sheet) * thickness_m
                heating = math.log(1 + TEMPERATURE_COEFFICIENT * TEMPERATURE_RISE) / TEMPERATURE_COEFFICIENT
                density = math.sqrt(HEAT_CAPACITY * heating / (resistivity * zap_time_constant()))
                limits[name] = density * thickness_m * 1e-6 * 1e3
    missing = set(MAGIC_METAL) - set(limits)
    if missing:
        raise SystemExit(f"geometry: no thickness for {sorted(missing)} in the kit's ITF")
    return limits


def magic_capacitance():
    """Area, perimeter, overlap and sidewall coefficients of the metals from the kit's Magic rules (aF)."""
    table = {"area": {}, "perimeter": {}, "overlap": {}, "sideoverlap": {}, "sidewall": {}}
    names = {magic: metal for metal, magic in MAGIC_METAL.items()}
    with open(pdk_file(MAGIC_EXTRACT)) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) < 4 or not fields[0].startswith("default"):
                continue
            kind, first = fields[0], names.get(fields[2])
            if first is None:
                continue
            if kind == "defaultareacap":
                table["area"].setdefault(first, float(fields[3]))
            elif kind == "defaultperimeter":
                table["perimeter"].setdefault(first, float(fields[3]))
            elif kind == "defaultsidewall":
                table["sidewall"].setdefault(first, (float(fields[3]), float(fields[4])))
            elif kind == "defaultoverlap" and len(fields) >= 6 and fields[4] in names:
                table["overlap"].setdefault((first, names[fields[4]]), float(fields[5]))
            elif kind == "defaultsideoverlap" and len(fields) >= 6 and fields[4] in names:
                table["sideoverlap"].setdefault((first, names[fields[4]]), float(fields[5]))
    for kind, metals in table.items():
        if kind not in ("overlap", "sideoverlap") and set(metals) != set(METALS):
            raise SystemExit(f"geometry: the kit's Magic rules lack {kind} for some metals")
    return table


class Cell:
    def __init__(self, path, name=None):
        self.layout = db.Layout()
        self.layout.read(path)
        self.top = self.layout.cell(name) if name else self.layout.top_cell()
        if self.top is None:
            raise SystemExit(f"geometry: no cell {name!r} in {path}")
        self.dbu = self.layout.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.layers = {}
        for name, (layer, datatype) in LAYERS.items():
            index = self.layout.find_layer(layer, datatype)
            if index is None:
                index = self.layout.layer(layer, datatype)
            self.layers[name] = self.l2n.make_layer(index, name)
        activ, poly = self.layers["Activ"], self.layers["GatPoly"]
        self.diffusion = activ - poly
        self.l2n.register(self.diffusion, "diffusion")
        self.diffusion_contacts = self.layers["Cont"] & activ
        self.l2n.register(self.diffusion_contacts, "diffusion_contacts")
        for name in LAYERS:
            if name not in ("Activ", "GatPoly", "Cont"):
                self.l2n.connect(self.layers[name])
        self.l2n.connect(self.diffusion)
        self.l2n.connect(self.diffusion_contacts)
        self.l2n.connect(self.diffusion, self.diffusion_contacts)
        self.l2n.connect(self.diffusion_contacts, self.layers["Metal1"])
        for lower, cut, upper in STACK:
            self.l2n.connect(self.layers[lower], self.layers[cut])
            self.l2n.connect(self.layers[cut], self.layers[upper])
        for metal, (layer, datatype) in LABELS.items():
            index = self.layout.find_layer(layer, datatype)
            if index is not None:
                text = self.l2n.make_text_layer(index, f"{metal}_label")
                self.l2n.connect(self.layers[metal], text)
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(self.top.name)

    def net(self, name):
        net = self.circuit.net_by_name(name) if self.circuit else None
        if net is None:
            raise SystemExit(f"geometry: no net {name!r} labelled in {self.top.name}")
        return net

    def shapes(self, net, layer):
        region = self.diffusion_contacts if layer == "Cont" else self.layers[layer]
        return self.l2n.shapes_of_net(net, region, True).merged()

    def microns(self, value):
        return value * self.dbu


def fingers_upright(cell):
    """True when the gates' long sides run along y."""
    gates = (cell.layers["GatPoly"] & cell.layers["Activ"]).merged()
    upright = sum(1 for p in gates.each() if p.bbox().height() > p.bbox().width())
    return upright * 2 >= gates.count()


def finger_zone(cell, region):
    """The part of region that lies between the two ends of the fingers."""
    gates = (cell.layers["GatPoly"] & cell.layers["Activ"]).merged().bbox()
    box = region.bbox()
    if fingers_upright(cell):
        return region & db.Region(db.Box(box.left, gates.bottom, box.right, gates.top))
    return region & db.Region(db.Box(gates.left, box.bottom, gates.right, box.top))


def stripes(cell, net, metal, over):
    """Metal pieces of net lying over the region 'over' along the fingers, as (length, width) in um.
    A rail band that only grazes the region runs across the fingers and is no finger stripe."""
    upright = fingers_upright(cell)
    pieces = []
    for polygon in (cell.shapes(net, metal) & over).each():
        box = polygon.bbox()
        along, across = (box.height(), box.width()) if upright else (box.width(), box.height())
        if along > across:
            pieces.append((cell.microns(along), cell.microns(across)))
    return pieces


def diode_path(cell, net_name, corner):
    """Cuts in parallel per level, and every finger stripe fed from both ends (R/12 distributed)."""
    net = cell.net(net_name)
    diffusion = cell.l2n.shapes_of_net(net, cell.diffusion, True).merged()
    terms, counts = {}, {}
    for cut in ("Cont", "Via1", "Via2", "Via3", "Via4"):
        count = cell.shapes(net, cut).count()
        counts[cut] = count
        if count == 0:
            raise SystemExit(f"geometry: {cell.top.name} net {net_name} has no {cut}")
        terms[cut] = CUT_OHM[corner][cut] / count
    footprint = finger_zone(cell, diffusion.sized(int(0.5 / cell.dbu)))
    for metal in ("Metal1", "Metal2"):
        conductance = 0.0
        for length, width in stripes(cell, net, metal, footprint):
            if length > 0 and width > 0:
                conductance += 1.0 / (SHEET_OHM[corner][metal] * length / width / 12)
        terms[metal] = 1.0 / conductance if conductance else 0.0
    return terms, counts, diffusion


def raster(cell, region, origin, pitch, shape):
    """Fraction of each pixel covered by region, as an array [y, x]."""
    step = int(round(pitch / cell.dbu))
    areas = region.rasterize(origin, db.Vector(step, step), shape[1], shape[0])
    return np.array(areas) / float(step * step)


def cut_counts(cell, cuts, origin, pitch, shape):
    """Cuts per pixel, binned by their centres."""
    counts = np.zeros(shape)
    step = pitch / cell.dbu
    for polygon in cuts.each():
        centre = polygon.bbox().center()
        column = int((centre.x - origin.x) // step)
        row = int((centre.y - origin.y) // step)
        if 0 <= row < shape[0] and 0 <= column < shape[1]:
            counts[row, column] += 1
    return counts


def mesh_resistance(cell, net_name, metals, source, sink, corner, pitch=1.0, shares=None, probe=None):
    """Resistance of a net's metal between two terminal regions, by a resistor mesh.

    metals lists the stacked metal layers from the bottom; the cut between two neighbours is taken
    from STACK. Current enters uniformly over the pixels of the lowest metal inside source and leaves
    uniformly over those inside sink, so the figure is the power-weighted resistance I^2 R / I^2 of a
    distributed load. Given a dict as shares, it fills in the highest current of the 2 kV peak per um
    of width on each metal (mA/um) and per cut on each cut layer (mA). Given a region as probe, it
    returns (resistance, drop) instead, with drop the mean potential over the sink less the mean over
    the probe's lowest metal that the mesh reaches, per ampere."""
    net = cell.net(net_name)
    shapes = {metal: cell.shapes(net, metal) for metal in metals}
    extent = db.Region()
    for region in shapes.values():
        extent += region
    if extent.is_empty():
        raise SystemExit(f"geometry: net {net_name} has no metal on {metals}")
    box = extent.bbox()
    step = int(round(pitch / cell.dbu))
    origin = db.Point(box.left, box.bottom)
    shape = (-(-box.height() // step), -(-box.width() // step))
    pixels = shape[0] * shape[1]

    occupied = [raster(cell, shapes[metal], origin, pitch, shape) > 0.5 for metal in metals]
    rows, columns, values = [], [], []
    branches = []

    def link(first, second, conductance, layer=None, cuts=None):
        first, second = np.atleast_1d(first), np.atleast_1d(second)
        conductance = np.broadcast_to(conductance, first.shape)
        branches.append((layer, first, second, conductance, cuts))
        rows.extend((first, second, first, second))
        columns.extend((first, second, second, first))
        values.extend((conductance, conductance, -conductance, -conductance))

    index = np.arange(pixels).reshape(shape)
    for level, metal in enumerate(metals):
        conductance = 1.0 / SHEET_OHM[corner][metal]
        mask = occupied[level]
        base = level * pixels
        for first, second in (((slice(None), slice(0, -1)), (slice(None), slice(1, None))),
                              ((slice(0, -1), slice(None)), (slice(1, None), slice(None)))):
            both = mask[first] & mask[second]
            link(base + index[first][both], base + index[second][both], conductance, metal)
    for level in range(len(metals) - 1):
        cut = next(c for lower, c, upper in STACK if lower == metals[level] and upper == metals[level + 1])
        counts = cut_counts(cell, cell.shapes(net, cut), origin, pitch, shape)
        both = occupied[level] & occupied[level + 1] & (counts > 0)
        link(level * pixels + index[both], (level + 1) * pixels + index[both], counts[both] / CUT_OHM[corner][cut],
             cut, counts[both])

    size = pixels * len(metals)
    if not rows:
        raise SystemExit(f"geometry: net {net_name} has no mesh on {metals}")
    matrix = coo_matrix((np.concatenate(values), (np.concatenate(rows), np.concatenate(columns))),
                        shape=(size, size)).tocsr()
    def lowest_pixels(region):
        covered = raster(cell, region, origin, pitch, shape) > 0.5
        for level in range(len(metals)):
            inside = covered & occupied[level]
            if inside.any():
                return level * pixels + index[inside]
        raise SystemExit(f"geometry: a terminal of net {net_name} holds none of {metals}")

    current = np.zeros(size)
    for region, sign in ((source, 1.0), (sink, -1.0)):
        nodes = lowest_pixels(region)
        current[nodes] += sign / len(nodes)

    # keep the part of the mesh that the terminals reach
    _, labels = connected_components(matrix, directed=False)
    terminals = np.nonzero(current)[0]
    if len(set(labels[terminals])) != 1:
        raise SystemExit(f"geometry: the terminals of net {net_name} are not joined on {metals}")
    keep = np.nonzero(labels == labels[terminals[0]])[0]
    reduced = matrix[keep][:, keep]
    reference = len(keep) - 1
    solution = np.zeros(len(keep))
    solution[:reference] = spsolve(reduced[:reference, :reference].tocsc(), current[keep][:reference])
    potential = np.zeros(size)
    potential[keep] = solution
    reached = np.zeros(size, dtype=bool)
    reached[keep] = True
    if shares is not None:
        for layer, first, second, conductance, cuts in branches:
            flow = np.abs(conductance * (potential[first] - potential[second])) * PEAK_A * 1e3
            if flow.size == 0:
                continue
            peak = float((flow / cuts).max()) if cuts is not None else float(flow.max()) / pitch
            shares[layer] = max(shares.get(layer, 0.0), peak)
    resistance = float(solution @ current[keep])
    if probe is None:
        return resistance
    # metal of the net inside the probe that joins the mesh only through lower levels is left out
    probed = lowest_pixels(probe)
    probed = probed[reached[probed]]
    if len(probed) == 0:
        raise SystemExit(f"geometry: the probe of net {net_name} is not joined to its terminals")
    sunk = np.nonzero(current < 0)[0]
    return resistance, float(potential[sunk].mean() - potential[probed].mean())


def stripe_share(cell, net_name, line_limits):
    """Current at one end of a finger stripe (each stripe fed from both ends) against what its Metal1 and
    Metal2 carry together, in mA."""
    net = cell.net(net_name)
    footprint = finger_zone(cell, cell.l2n.shapes_of_net(net, cell.diffusion, True).merged().sized(int(0.5 / cell.dbu)))
    pieces = {metal: [p for p in stripes(cell, net, metal, footprint) if p[0] > 3 * p[1]]
              for metal in ("Metal1", "Metal2")}
    if not pieces["Metal1"]:
        raise SystemExit(f"geometry: {cell.top.name} net {net_name} has no Metal1 finger stripe")
    count = len(pieces["Metal1"])
    carried = sum(min(width for _, width in pieces[metal]) * line_limits[metal]
                  for metal in pieces if pieces[metal])
    return PEAK_A * 1e3 / count / 2, carried, count


def report_net_path(cell, net_name, line_limits):
    """Cuts and finger stripes of one net at the three corners, with each cut's and stripe end's peak share."""
    name = cell.top.name
    values = {}
    failed = False
    for corner in ("low", "typical", "high"):
        terms, counts, _ = diode_path(cell, net_name, corner)
        values[corner] = sum(terms.values())
        if corner != "typical":
            continue
        print(f"{name} {net_name} cuts " + " ".join(f"{k}={v}" for k, v in counts.items()))
        print(f"{name} {net_name} ohm " + " ".join(f"{k}={v:.4f}" for k, v in terms.items()))
        failed |= check_shares(f"{name} {net_name}", {cut: PEAK_A * 1e3 / count for cut, count in counts.items()},
                               line_limits)
        share, carried, count = stripe_share(cell, net_name, line_limits)
        ok = share <= carried
        failed |= not ok
        print(f"{name} {net_name} stripe end peak = {share:.1f} mA over {count} stripes "
              f"(Metal1 and Metal2 carry {carried:.0f}) {'ok' if ok else 'OVER'}")
    return values, failed


def report_size(cell):
    print(f"{cell.top.name} size_um = {cell.microns(cell.top.bbox().width()):.2f} x "
          f"{cell.microns(cell.top.bbox().height()):.2f}")


def report_diode(cell, pad, rail, width_um, line_limits):
    name = cell.top.name
    report_size(cell)
    print(f"{name} width_um = {width_um:.2f}")
    paths, failed = {}, False
    for net_name in (pad, rail):
        paths[net_name], over = report_net_path(cell, net_name, line_limits)
        failed |= over
    results = {}
    for corner in ("low", "typical", "high"):
        total = paths[pad][corner] + paths[rail][corner]
        results[corner] = total * width_um
        print(f"{name} path_ohm_{corner} = {total:.4f}")
        print(f"{name} rsp_ohm_um_{corner} = {total * width_um:.2f}")
    return results, failed


def report_clamp(cell, drain, source, line_limits):
    """The clamp's own cuts and finger stripes on each side, in ohm, below its Metal5 bands."""
    report_size(cell)
    paths, failed = {}, False
    for net_name in (drain, source):
        paths[net_name], over = report_net_path(cell, net_name, line_limits)
        failed |= over
        for corner, value in paths[net_name].items():
            print(f"{cell.top.name} {net_name} path_ohm_{corner} = {value:.5f}")
    return paths, failed


def placed(cell, name):
    """Bounding boxes of every instance of a leaf in the top cell, as one region."""
    target = cell.layout.cell(name)
    if target is None:
        raise SystemExit(f"geometry: no cell {name!r} in {cell.top.name}")
    boxes = db.Region()
    for instance in cell.top.begin_instances_rec():
        if instance.inst_cell().cell_index() == target.cell_index():
            boxes.insert(target.bbox().transformed(instance.trans() * instance.inst_trans()))
    if boxes.is_empty():
        raise SystemExit(f"geometry: {name!r} is not placed in {cell.top.name}")
    return boxes


BUS_METALS = ["Metal5", "TopMetal1", "TopMetal2"]
LEAVES = ("diode_up", "diode_down", "rc_detector", "clamp_driver", "rail_clamp")


def check_shares(label, shares, line_limits):
    failed = False
    for layer, peak in sorted(shares.items()):
        limit = CUT_LIMIT_MA[layer] if layer in CUT_LIMIT_MA else line_limits[layer]
        unit = "mA per cut" if layer in CUT_LIMIT_MA else "mA/um"
        ok = peak <= limit
        failed |= not ok
        print(f"{label} {layer} peak = {peak:.1f} {unit} (limit {limit:.0f}) {'ok' if ok else 'OVER'}")
    return failed


def report_path(cell, net_name, source, sink, label, line_limits, probe=None):
    """One net's resistance from source to sink at the three interconnect corners, printed as label_ohm_*,
    and the peak share of each layer at the typical corner against its limit. Given a probe region, also
    the drop from the sink's mean to the probe per ampere of the path, printed as label_tap_ohm_*."""
    values, taps, shares = {}, {}, {}
    for corner in ("low", "typical", "high"):
        result = mesh_resistance(cell, net_name, BUS_METALS, source, sink, corner,
                                 shares=shares if corner == "typical" else None, probe=probe)
        values[corner], taps[corner] = result if probe is not None else (result, None)
        print(f"{cell.top.name} {label}_ohm_{corner} = {values[corner]:.5f}")
        if probe is not None:
            print(f"{cell.top.name} {label}_tap_ohm_{corner} = {taps[corner]:.5f}")
    failed = check_shares(f"{cell.top.name} {label}", shares, line_limits)
    return (values, failed) if probe is None else (values, taps, failed)


def report_bus(cell, net_name, start, end, line_limits, tap=None):
    probe = None
    if tap is not None:
        probe = placed(cell, tap) & cell.shapes(cell.net(net_name), BUS_METALS[0])
        if probe.is_empty():
            raise SystemExit(f"geometry: {tap} has no {net_name} on {BUS_METALS[0]}")
    return report_path(cell, net_name, placed(cell, start), placed(cell, end), f"bus_{net_name}", line_limits,
                       probe=probe)


def pad_landing(cell, net_name):
    """The pad net's TopMetal2 drawn in the top cell."""
    index = cell.layout.find_layer(*LAYERS["TopMetal2"])
    landing = cell.shapes(cell.net(net_name), "TopMetal2") & db.Region(cell.top.shapes(index)) \
        if index is not None else db.Region()
    if landing.is_empty():
        raise SystemExit(f"geometry: {cell.top.name} has no {net_name} landing on TopMetal2")
    return landing


def report_pad_strap(cell, net_name, diode, line_limits):
    """The pad net from its landing to one diode. The bond pad meets the landing on TopMetal2 and
    TopMetal1 alike, so the strap starts on the landing's TopMetal1."""
    return report_path(cell, net_name, pad_landing(cell, net_name), placed(cell, diode), f"strap_{diode}",
                       line_limits)


def report_landing_cuts(cell, net_name):
    """TopVia2 under the landing: what a bond pad on TopMetal2 alone would add in series with both straps."""
    cuts = (cell.shapes(cell.net(net_name), "TopVia2") & pad_landing(cell, net_name)).count()
    if cuts == 0:
        raise SystemExit(f"geometry: {cell.top.name} has no TopVia2 under its {net_name} landing")
    print(f"{cell.top.name} landing TopVia2 cuts = {cuts}")
    for corner in ("low", "typical", "high"):
        print(f"{cell.top.name} landing_tv2_ohm_{corner} = {CUT_OHM[corner]['TopVia2'] / cuts:.5f}")


def gate_width(cell):
    """Total drawn channel width: the long side of every gate over diffusion."""
    gates = (cell.layers["GatPoly"] & cell.layers["Activ"]).merged()
    if gates.is_empty():
        raise SystemExit(f"geometry: {cell.top.name} has no gate")
    return sum(cell.microns(max(p.bbox().width(), p.bbox().height())) for p in gates.each())


def outside_capacitance(cell, net_name, leaves):
    """Capacitance that the top cell adds to a net: its own metal of that net to everything else, and its
    other metal over that net in the leaves, from the kit's Magic coefficients (fF). Coupling within a leaf is
    the leaf's own extraction and is left out."""
    table = magic_capacitance()
    net = cell.net(net_name)
    for name in leaves:
        placed(cell, name)
    mine, other, drawn_here, everything = {}, {}, {}, {}
    for metal in METALS:
        everything[metal] = cell.layers[metal].merged()
        mine[metal] = cell.shapes(net, metal)
        other[metal] = everything[metal] - mine[metal]
        index = cell.layout.find_layer(*LAYERS[metal])
        if index is None:
            drawn_here[metal] = db.Region()
            continue
        # metal that the top cell adds: its own shapes less what the leaves already hold there
        in_leaves = cell.top.begin_shapes_rec(index)
        in_leaves.min_depth = 1
        drawn_here[metal] = db.Region(cell.top.shapes(index)).merged() - db.Region(in_leaves).merged()
    area = lambda region: region.area() * cell.dbu ** 2
    total = 0.0
    for level, metal in enumerate(METALS):
        # the net's own added metal, down to the first metal or the substrate, with the fringe of its
        # outer edges only
        below = mine[metal] & drawn_here[metal]
        outer = below.edges() & mine[metal].edges()
        total += table["perimeter"][metal] * cell.microns(outer.length())
        for lower in reversed(METALS[:level]):
            total += table["overlap"][(metal, lower)] * area(below & other[lower])
            below -= everything[lower]
        total += table["area"][metal] * area(below)
        # other top-level metal over the net anywhere
        above = other[metal] & drawn_here[metal]
        for lower in reversed(METALS[:level]):
            total += table["overlap"][(metal, lower)] * area(above & mine[lower])
            above -= everything[lower]
        # fringe from an edge to another metal above or below it, one side at least drawn here
        for other_metal in METALS:
            if other_metal == metal or (metal, other_metal) not in table["sideoverlap"]:
                continue
            coefficient = table["sideoverlap"][(metal, other_metal)]
            low, high = sorted((METALS.index(metal), METALS.index(other_metal)))
            between = db.Region()
            for middle in METALS[low + 1:high]:
                between += everything[middle]
            for edges, over in (((mine[metal] & drawn_here[metal]).edges(), other[other_metal]),
                                ((mine[metal] - drawn_here[metal]).edges(), other[other_metal] & drawn_here[other_metal]),
                                ((other[metal] & drawn_here[metal]).edges(), mine[other_metal]),
                                ((other[metal] - drawn_here[metal]).edges(), mine[other_metal] & drawn_here[other_metal])):
                if not edges.is_empty() and not over.is_empty():
                    total += coefficient * cell.microns(((edges & over) - between).length())
        # sidewall on the same metal, one side at least drawn here
        coefficient, offset = table["sidewall"][metal]
        reach = int(round(3.0 / cell.dbu))
        for first, second in ((mine[metal] & drawn_here[metal], other[metal]),
                              (mine[metal] - drawn_here[metal], other[metal] & drawn_here[metal])):
            if first.is_empty() or second.is_empty():
                continue
            for pair in first.separation_check(second, reach).each():
                length = cell.microns(pair.first.length())
                total += coefficient / (cell.microns(pair.distance()) + offset) * length
    return total * 1e-3


def write_spice(path, source, diodes, resistances, outside_ff):
    lines = [f"* rx_pad_geometry",
             f"* Generated by scripts/geometry.py --spice from {source}; do not edit.",
             "* R_sp in ohm um at 27 C, the other resistances in ohm at 27 C, per interconnect corner: buses,",
             "* pad straps, the clamp's own cuts and stripes, and the driver's supply tap on the VDD bus."]
    for name, values in diodes.items():
        lines.append(f".param " + " ".join(f"rsp_{name}_{corner}={value:.2f}" for corner, value in values.items()))
    for name, values in resistances.items():
        lines.append(f".param " + " ".join(f"{name}_{corner}={value:.5f}" for corner, value in values.items()))
    lines.append(f".param cpad_outside={outside_ff:.2f}f")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--diode", nargs=2, metavar=("PAD", "RAIL"),
                        help="nets of the diode's two sides; the width is read from the drawn gates")
    parser.add_argument("--bus", nargs=3, action="append", default=[], metavar=("NET", "FROM", "TO"),
                        help="a rail bus from one placed leaf to another, on Metal5 and the top metals")
    parser.add_argument("--core", action="store_true",
                        help="the top cell of the pad: both diodes, both buses and the PAD metal it adds")
    parser.add_argument("--spice", metavar="PATH", help="with --core, write the values as .param lines")
    options = parser.parse_args(arguments)
    line_limits = line_limits_ma_per_um()
    failed = False
    cell = Cell(options.gds)
    if options.diode:
        _, failed = report_diode(cell, options.diode[0], options.diode[1], gate_width(cell), line_limits)
    for net_name, start, end in options.bus:
        failed |= report_bus(cell, net_name, start, end, line_limits)[1]
    if options.core:
        diodes = {}
        for name, pad, rail in (("up", "PAD", "VDD"), ("down", "PAD", "VSS")):
            leaf = Cell(options.gds, f"diode_{name}")
            diodes[name], over = report_diode(leaf, pad, rail, gate_width(leaf), line_limits)
            failed |= over
        resistances = {}
        resistances["rbus_vdd"], resistances["rtap_vdd"], over = report_bus(
            cell, "VDD", "diode_up", "rail_clamp", line_limits, tap="clamp_driver")
        failed |= over
        resistances["rbus_vss"], over = report_bus(cell, "VSS", "diode_down", "rail_clamp", line_limits)
        failed |= over
        for name, diode in (("up", "diode_up"), ("down", "diode_down")):
            resistances[f"rstrap_{name}"], over = report_pad_strap(cell, "PAD", diode, line_limits)
            failed |= over
        report_landing_cuts(cell, "PAD")
        clamp, over = report_clamp(Cell(options.gds, "rail_clamp"), "VDD", "VSS", line_limits)
        failed |= over
        resistances["rclamp_vdd"], resistances["rclamp_vss"] = clamp["VDD"], clamp["VSS"]
        outside = outside_capacitance(cell, "PAD", LEAVES)
        print(f"{cell.top.name} cpad_outside_ff = {outside:.2f}")
        if options.spice:
            write_spice(options.spice, options.gds, diodes, resistances, outside)
    elif options.spice:
        parser.error("--spice needs --core")
    print(f"{cell.top.name} geometry {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
