# ----------------------------------------------------------------------------
# matching.py    Centroids and dummies of matched devices from the GDS
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass

import klayout.db as db

from gilrung.kit_rules import (ACTIV, CONT, GATPOLY, METALS, NWELL, VIAS, LayoutRuleError, print_figures,
                               missing_nets, read_drawing)

# Each group is two devices that must match. A finger belongs to a device by
# its gate net and one net on its source or drain, both named by labels in
# the top cell. A finger with gate, source and drain on one net is a dummy.
#
#                   group      type    device a             device b
GROUPS = {
    "gilrung_buffer": [
        ("pair",   "PMOS", ("inn", None),       ("inp", None)),
        ("mirror", "NMOS", ("mirror", "mirror"), ("mirror", "first")),
    ],
    "gilrung_bias": [
        ("array",  "NMOS", ("gate", "gate"),     ("gate", "source")),
        ("mirror", "PMOS", ("vbp", "vbp"),       ("vbp", "gate")),
    ],
}

# Fingers whose gate centres lie this close across the row are one row.
ROW_TOLERANCE_UM = 0.5


# ----------------------------------------------------------------------------
# Finger extraction
# ----------------------------------------------------------------------------

@dataclass
class Finger:
    kind: str
    gate: set
    diffusion: set
    x: float
    y: float

    @property
    def dummy(self):
        return len(self.diffusion) == 1 and self.gate == next(iter(self.diffusion))


def net_names(net):
    return frozenset(part for part in (net.name or "").split(",") if part) or frozenset([f"${net.cluster_id}"])


def fingers(drawing):
    """Every MOS gate finger of the cell, flat, with its nets and its gate centre in um."""
    # A copy flattened first, because the extraction keeps each PCell's
    # device in a circuit of its own, which the top circuit does not list.
    layout = drawing.layout.dup()
    top = layout.cell(drawing.top.name)
    top.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    l2n.threads = 1

    def layer(spec, name):
        index = layout.find_layer(*spec)
        return l2n.make_polygon_layer(index if index is not None else layout.layer(*spec), name)

    activ, poly, cont, nwell = layer(ACTIV, "activ"), layer(GATPOLY, "poly"), layer(CONT, "cont"), layer(NWELL, "nwell")
    gate = poly & activ
    diffusion = activ - poly
    derived = {"pgate": gate & nwell, "ngate": gate - nwell, "pdiff": diffusion & nwell, "ndiff": diffusion - nwell}
    for name, region in derived.items():
        l2n.register(region, name)
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("PMOS"),
                        {"SD": derived["pdiff"], "G": derived["pgate"], "P": poly})
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"),
                        {"SD": derived["ndiff"], "G": derived["ngate"], "P": poly})

    # the stack, with the top cell's own texts only
    metals = {}
    for name, drawn, text, _ in METALS:
        metals[name] = layer(drawn, name)
        l2n.connect(metals[name])
        index = layout.find_layer(*text)
        if index is not None:
            scratch = layout.layer()
            for shape in top.shapes(index).each(db.Shapes.STexts):
                top.shapes(scratch).insert(shape.text)
            l2n.connect(metals[name], l2n.make_text_layer(scratch, name + "_text"))
    for name, drawn, below, above, _, _ in VIAS:
        cut = layer(drawn, name)
        l2n.connect(cut)
        l2n.connect(metals[below], cut)
        l2n.connect(metals[above], cut)
    for region in (poly, cont, derived["pdiff"], derived["ndiff"]):
        l2n.connect(region)
    for region in (poly, derived["pdiff"], derived["ndiff"], metals["Metal1"]):
        l2n.connect(region, cont)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    found = []
    for device in circuit.each_device():
        nets = {terminal: net_names(device.net_for_terminal(terminal)) for terminal in ("S", "G", "D")}
        centre = device.trans.disp
        found.append(Finger(device.device_class().name, nets["G"], {nets["S"], nets["D"]}, centre.x, centre.y))
    return found


# ----------------------------------------------------------------------------
# Groups
# ----------------------------------------------------------------------------

def select(candidates, gate, diffusion):
    return [finger for finger in candidates
            if gate in finger.gate and not finger.dummy
            and (diffusion is None or any(diffusion in names for names in finger.diffusion))]


def centroid(group):
    return (sum(finger.x for finger in group) / len(group), sum(finger.y for finger in group) / len(group))


def rows_of(group):
    """Rows of fingers, each sorted along its axis, as (axis, across, fingers)."""
    xs = [finger.x for finger in group]
    ys = [finger.y for finger in group]
    axis = "x" if max(xs) - min(xs) >= max(ys) - min(ys) else "y"
    across = "y" if axis == "x" else "x"
    rows = []
    for finger in sorted(group, key=lambda finger: getattr(finger, across)):
        if rows and abs(getattr(finger, across) - rows[-1][1]) <= ROW_TOLERANCE_UM:
            rows[-1][2].append(finger)
        else:
            rows.append([axis, getattr(finger, across), [finger]])
    for row in rows:
        row[2].sort(key=lambda finger: getattr(finger, axis))
    return rows


def ends_without_dummy(group, every_finger):
    """Row ends of the group whose next finger outward is no dummy."""
    missing = 0
    for axis, across, row in rows_of(group):
        band = [finger for finger in every_finger
                if finger.kind == row[0].kind and abs(getattr(finger, "y" if axis == "x" else "x") - across)
                <= ROW_TOLERANCE_UM and finger not in row]
        low, high = getattr(row[0], axis), getattr(row[-1], axis)
        below = [finger for finger in band if getattr(finger, axis) < low]
        above = [finger for finger in band if getattr(finger, axis) > high]
        nearest_below = max(below, key=lambda finger: getattr(finger, axis), default=None)
        nearest_above = min(above, key=lambda finger: getattr(finger, axis), default=None)
        missing += sum(1 for finger in (nearest_below, nearest_above) if finger is None or not finger.dummy)
    return missing


def measure(gds, netlist, cell):
    """Figures as (name, value) pairs and note lines."""
    if cell not in GROUPS:
        raise LayoutRuleError(f"no matched groups are defined for {cell}")
    group_nets = {name: sorted({a[0], b[0]} | {net for net in (a[1], b[1]) if net})
                  for name, _, a, b in GROUPS[cell]}
    missing = set(missing_nets(netlist, cell, sorted(set().union(*group_nets.values()))))
    drawing = read_drawing(gds, cell)
    every_finger = fingers(drawing)
    figures, notes = [], []
    for name, kind, device_a, device_b in GROUPS[cell]:
        for net in group_nets[name]:
            if net in missing:
                raise LayoutRuleError(f"{netlist} has no net {net} of group {name}")
        candidates = [finger for finger in every_finger if finger.kind == kind]
        group_a, group_b = select(candidates, *device_a), select(candidates, *device_b)
        for label, group, device in (("a", group_a, device_a), ("b", group_b, device_b)):
            if not group:
                raise LayoutRuleError(f"group {name}: no {kind} finger with gate on {device[0]}"
                                      + (f" and {device[1]} on its source or drain" if device[1] else "")
                                      + ", so the net carries no label or the device is not drawn")
        if set(map(id, group_a)) & set(map(id, group_b)):
            raise LayoutRuleError(f"group {name}: a finger belongs to both devices")
        (ax, ay), (bx, by) = centroid(group_a), centroid(group_b)
        figures.append((f"{name}_centroid_um", round(math.hypot(ax - bx, ay - by), 4)))
        figures.append((f"{name}_ends_without_dummy", ends_without_dummy(group_a + group_b, every_finger)))
        notes.append(f"{name}: {len(group_a)} fingers of device a, {len(group_b)} of device b, "
                     f"centroids ({ax:.3f}, {ay:.3f}) and ({bx:.3f}, {by:.3f}) um")
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gilrung.matching",
                                     description="Centroid distance and end dummies of matched devices")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist", required=True, help="extracted netlist of the same cell")
    args = parser.parse_args(argv)
    try:
        figures, notes = measure(args.gds, args.netlist, args.cell)
    except LayoutRuleError as error:
        print(f"matching: {error}", file=sys.stderr)
        return 1
    print_figures(figures, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
