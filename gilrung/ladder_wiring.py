# ----------------------------------------------------------------------------
# ladder_wiring.py    Leg and link wiring resistance of the drawn ladder
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys
from dataclasses import dataclass, field

# Hold OpenBLAS to one thread before numpy loads. Its threaded dot products in
# the solve took every core and ran slower than one thread.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np
import klayout.db as db

from gilrung.kit_rules import (ACTIV, CONT, EXTBLOCK, GATPOLY, METALS, NSD, POLYRES, PSD, RES, SALBLOCK, VIAS,
                               SHEET, LayoutRuleError, missing_nets, print_figures, read_drawing)

CELL = "gilrung_ladder"
UNIT_OHM = 15.6e3
VREF_V = 1.2
VREF_SOURCE_OHM = 10.0
LINK_DNL_LSB = 0.05


# ----------------------------------------------------------------------------
# Ladder nets
# ----------------------------------------------------------------------------

LEGS = [str(bit) for bit in range(7, -1, -1)] + ["term"]


def ladder_node(bit):
    return "vdac" if bit == 7 else f"n{bit}"


def leg_nets(leg):
    if leg == "term":
        return "n0", "midterm", "swterm"
    bit = int(leg)
    return ladder_node(bit), f"mid{bit}", f"sw{bit}"


LADDER_NETS = sorted({net for leg in LEGS for net in leg_nets(leg)})
LINK_NODES = [f"n{bit}" for bit in range(6, 0, -1)]


# ----------------------------------------------------------------------------
# Net tracing
# ----------------------------------------------------------------------------

@dataclass
class Net:
    name: str
    metal: dict        # metal name -> Region
    cuts: dict         # via name -> Region


def trace_nets(drawing):
    """Metal and via shapes of every labelled net, traced through the stack."""
    layout, top = drawing.layout, drawing.top
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    l2n.threads = 1
    metal_layers, text_layers, via_layers = {}, {}, {}
    for name, drawn, text, _ in METALS:
        index = layout.find_layer(*drawn)
        metal_layers[name] = l2n.make_layer(index if index is not None else layout.layer(*drawn), name)
        l2n.connect(metal_layers[name])
        # Copy the top cell's own texts to a scratch layer, because labels in
        # subcells (PCell names among them) must not name nets.
        index = layout.find_layer(*text)
        if index is not None:
            scratch = layout.layer()
            for shape in top.shapes(index).each(db.Shapes.STexts):
                top.shapes(scratch).insert(shape.text)
            text_layers[name] = l2n.make_text_layer(scratch, name + "_text")
            l2n.connect(metal_layers[name], text_layers[name])
    for name, drawn, below, above, _, _ in VIAS:
        index = layout.find_layer(*drawn)
        via_layers[name] = l2n.make_layer(index if index is not None else layout.layer(*drawn), name)
        l2n.connect(via_layers[name])
        l2n.connect(metal_layers[below], via_layers[name])
        l2n.connect(metal_layers[above], via_layers[name])
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    nets = {}
    for net in circuit.each_net():
        names = [part for part in (net.name or "").split(",") if part]
        if not names:
            continue
        ladder_names = [part for part in names if part in LADDER_NETS]
        if len(set(names)) > 1 and ladder_names:
            raise LayoutRuleError(f"labels {', '.join(sorted(set(names)))} sit on one net")
        name = names[0]
        if name in nets:
            if name in LADDER_NETS:
                raise LayoutRuleError(f"net {name} is drawn in unconnected pieces")
            continue
        metal = {m: l2n.shapes_of_net(net, layer, True) for m, layer in metal_layers.items()}
        cuts = {v: l2n.shapes_of_net(net, layer, True) for v, layer in via_layers.items()}
        nets[name] = Net(name, metal, cuts)
    return nets


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

@dataclass
class Unit:
    where: tuple
    terminals: list    # two Regions of contact cuts
    nets: list = field(default_factory=list)


def rppd_units(drawing):
    # The kit's PCell draws the body on PolyRes alone and the heads on GatPoly.
    gatpoly = drawing.region(GATPOLY)
    marker = drawing.region(POLYRES) + drawing.region(RES)
    body = (drawing.region(POLYRES) & drawing.region(EXTBLOCK) & drawing.region(PSD)
            & drawing.region(SALBLOCK)) - drawing.region(NSD)
    heads = (gatpoly - marker).interacting(body)
    cont = drawing.region(CONT)
    units = []
    for polygon in body.each():
        box = polygon.bbox()
        where = (box.center().x * drawing.dbu, box.center().y * drawing.dbu)
        touching = heads.interacting(db.Region(polygon))
        if touching.count() != 2:
            raise LayoutRuleError(f"rppd body at ({where[0]:.2f}, {where[1]:.2f}) um has "
                                  f"{touching.count()} terminal heads, not 2")
        terminals = []
        for head in touching.each():
            cuts = cont.interacting(db.Region(head))
            if cuts.is_empty():
                raise LayoutRuleError(f"rppd head near ({where[0]:.2f}, {where[1]:.2f}) um has no contacts")
            if body.interacting(db.Region(head)).count() != 1:
                raise LayoutRuleError(f"rppd head near ({where[0]:.2f}, {where[1]:.2f}) um joins two bodies")
            terminals.append(cuts)
        units.append(Unit(where, terminals))
    if not units:
        raise LayoutRuleError("no rppd body (PolyRes under EXTBlock, pSD and SalBlock) in the cell")
    return units


def diffusion_contacts(drawing):
    gatpoly = drawing.region(GATPOLY)
    source_drain = drawing.region(ACTIV) - gatpoly
    return drawing.region(CONT).interacting(source_drain).not_interacting(gatpoly)


# ----------------------------------------------------------------------------
# Resistance solve
# ----------------------------------------------------------------------------
# Finite volumes on a rectilinear grid per metal, whose lines include every
# vertex, cut and terminal edge and are no further apart than GRID_UM. Each
# cell joins its neighbours through Rs times centre distance over shared edge,
# and each cut joins the cells under it in both metals through half its
# resistance on either side, shared by area. A terminal is its contact cuts'
# Metal1 cells tied together, so the contacts themselves are not counted. The
# solve is exact for a straight strip. On the drawn ladder a grid of half this
# pitch moved the legs by about 0.001 ohm and the links by 0.6 %. A slanted
# edge is followed by the cell centres.

GRID_UM = 0.5
SOLVE_TOLERANCE = 1e-8
SOLVE_ITERATIONS = 200000


class Grid:
    def __init__(self, region, extra_boxes, step):
        xs, ys = set(), set()
        for polygon in region.each():
            for point in polygon.each_point_hull():
                xs.add(point.x)
                ys.add(point.y)
        for box in extra_boxes:
            xs.update((box.left, box.right))
            ys.update((box.bottom, box.top))
        self.x = self.refine(sorted(xs), step)
        self.y = self.refine(sorted(ys), step)
        self.dx = np.diff(self.x).astype(float)
        self.dy = np.diff(self.y).astype(float)
        self.mask = np.zeros((len(self.dx), len(self.dy)), dtype=bool)
        xc = (self.x[:-1] + self.x[1:]) / 2
        yc = (self.y[:-1] + self.y[1:]) / 2
        for polygon in region.each():
            for piece in polygon.decompose_trapezoids():
                self.fill(piece, xc, yc)

    @staticmethod
    def refine(lines, step):
        out = []
        for low, high in zip(lines[:-1], lines[1:]):
            parts = max(1, int(math.ceil((high - low) / step)))
            out.extend(low + (high - low) * k // parts for k in range(parts))
        out.append(lines[-1])
        return np.array(sorted(set(out)), dtype=np.int64)

    def fill(self, piece, xc, yc):
        points = [(p.x, p.y) for p in piece.each_point()]
        bottom = min(y for _, y in points)
        top = max(y for _, y in points)
        rows = np.nonzero((yc > bottom) & (yc < top))[0]
        if not len(rows):
            return
        edges = [(points[k], points[(k + 1) % len(points)]) for k in range(len(points))]
        sides = [(a, b) for a, b in edges if a[1] != b[1]]
        for row in rows:
            y = yc[row]
            crossings = sorted(a[0] + (b[0] - a[0]) * (y - a[1]) / (b[1] - a[1]) for a, b in sides
                               if min(a[1], b[1]) <= y <= max(a[1], b[1]))
            if len(crossings) < 2:
                continue
            inside = (xc > crossings[0]) & (xc < crossings[-1])
            self.mask[inside, row] = True

    def cells_under(self, box):
        i0, i1 = np.searchsorted(self.x, [box.left, box.right])
        j0, j1 = np.searchsorted(self.y, [box.bottom, box.top])
        cells = [(i, j) for i in range(i0, i1) for j in range(j0, j1) if self.mask[i, j]]
        return cells


def boxes(region):
    return [polygon.bbox() for polygon in region.each()]


def net_resistance(metal, cuts, terminal_a, terminal_b, dbu, grid_um=GRID_UM, notes=None):
    """Ohm between two terminals (Regions of contact cuts on Metal1) of one net,
    through its metal (metal name -> Region) and vias (via name -> Region)."""
    step = max(1, int(round(grid_um / dbu)))
    via_boxes = {name: boxes(cuts.get(name, db.Region())) for name, *_ in VIAS}
    terminal_boxes = [boxes(terminal_a), boxes(terminal_b)]

    # grids
    grids, offsets, total = {}, {}, 0
    for name, *_ in METALS:
        region = metal.get(name, db.Region())
        if region.is_empty():
            continue
        extra = [box for via, _, below, above, _, _ in VIAS if name in (below, above)
                 for box in via_boxes[via]]
        if name == "Metal1":
            extra += terminal_boxes[0] + terminal_boxes[1]
        grid = Grid(region, extra, step)
        ids = -np.ones(grid.mask.shape, dtype=np.int64)
        count = int(grid.mask.sum())
        ids[grid.mask] = np.arange(total, total + count)
        grids[name], offsets[name] = grid, ids
        total += count
    if "Metal1" not in grids:
        raise LayoutRuleError("the net has no Metal1 over its terminals")

    # in-layer half-cell resistances
    first, second, half_first, half_second = [], [], [], []
    for name, grid in grids.items():
        ids, sheet = offsets[name], SHEET[name]
        both = grid.mask[:-1, :] & grid.mask[1:, :]
        i, j = np.nonzero(both)
        first.append(ids[i, j])
        second.append(ids[i + 1, j])
        half_first.append(sheet * grid.dx[i] / 2 / grid.dy[j])
        half_second.append(sheet * grid.dx[i + 1] / 2 / grid.dy[j])
        both = grid.mask[:, :-1] & grid.mask[:, 1:]
        i, j = np.nonzero(both)
        first.append(ids[i, j])
        second.append(ids[i, j + 1])
        half_first.append(sheet * grid.dy[j] / 2 / grid.dx[i])
        half_second.append(sheet * grid.dy[j + 1] / 2 / grid.dx[i])

    # via cuts
    for via, _, below, above, ohm, size in VIAS:
        for box in via_boxes[via]:
            area = box.width() * box.height() * dbu * dbu
            cut_ohm = ohm * size * size / area
            landing = {name: grids[name].cells_under(box) if name in grids else [] for name in (below, above)}
            bare = [name for name, cells in landing.items() if not cells]
            if bare:
                # A cut with metal on one side only carries no current, and
                # DRC reports it, so it is left out here with a note.
                if notes is not None:
                    notes.append((via, bare[0], box.center().x * dbu, box.center().y * dbu))
                continue
            node = total
            total += 1
            for name in (below, above):
                grid, ids = grids[name], offsets[name]
                cells = landing[name]
                weights = np.array([grid.dx[i] * grid.dy[j] for i, j in cells])
                weights /= weights.sum()
                first.append(np.full(len(cells), node))
                second.append(np.array([ids[i, j] for i, j in cells]))
                half_first.append(cut_ohm / 2 / weights)
                half_second.append(np.zeros(len(cells)))

    first = np.concatenate(first) if first else np.zeros(0, dtype=np.int64)
    second = np.concatenate(second) if second else np.zeros(0, dtype=np.int64)
    half_first = np.concatenate(half_first) if half_first else np.zeros(0)
    half_second = np.concatenate(half_second) if half_second else np.zeros(0)

    # terminals
    fixed = np.zeros(total, dtype=bool)
    voltage = np.zeros(total)
    sides = []
    for side, terminal in enumerate(terminal_boxes):
        nodes = set()
        for box in terminal:
            nodes.update(offsets["Metal1"][i, j] for i, j in grids["Metal1"].cells_under(box))
        if not nodes:
            raise LayoutRuleError("a terminal's contacts have no Metal1 of the net")
        nodes = np.array(sorted(nodes))
        if fixed[nodes].any():
            raise LayoutRuleError("two terminals share Metal1 cells")
        fixed[nodes] = True
        voltage[nodes] = 1.0 if side == 0 else 0.0
        sides.append(nodes)

    # A terminal cell is equipotential, so the half inside it drops out.
    resistance = np.where(fixed[first], 0.0, half_first) + np.where(fixed[second], 0.0, half_second)
    keep = resistance > 0
    if np.any(~keep & (voltage[first] != voltage[second])):
        raise LayoutRuleError("two terminals touch in Metal1")
    first, second = first[keep], second[keep]
    conductance = 1.0 / resistance[keep]

    solved = solve(total, first, second, conductance, fixed, voltage)
    at_a = np.zeros(total, dtype=bool)
    at_a[sides[0]] = True
    leaving = at_a[first] != at_a[second]
    current = np.sum(conductance[leaving] * np.abs(solved[first[leaving]] - solved[second[leaving]]))
    # No drawn metal path comes near a megohm, so a smaller current means the
    # solve only saw round-off across an open.
    if current <= 1e-6:
        raise LayoutRuleError("the two terminals are not joined through the net's metal")
    return 1.0 / current


def solve(total, first, second, conductance, fixed, voltage):
    """Node voltages with the fixed ones held, by Jacobi-preconditioned CG."""
    diagonal = np.bincount(first, conductance, total) + np.bincount(second, conductance, total)

    def apply(vector):
        out = diagonal * vector
        out -= np.bincount(first, conductance * vector[second], total)
        out -= np.bincount(second, conductance * vector[first], total)
        return out

    free = ~fixed
    held = np.where(fixed, voltage, 0.0)
    rhs = np.where(free, -apply(held), 0.0)
    scale = np.where(free & (diagonal > 0), 1.0 / np.where(diagonal > 0, diagonal, 1.0), 0.0)

    x = np.zeros(total)
    residual = rhs.copy()
    z = scale * residual
    direction = z.copy()
    rz = residual @ z
    limit = SOLVE_TOLERANCE * max(np.linalg.norm(rhs), 1e-30)
    for _ in range(SOLVE_ITERATIONS):
        if np.linalg.norm(residual) <= limit:
            break
        product = np.where(free, apply(direction), 0.0)
        step = rz / (direction @ product)
        x += step * direction
        residual -= step * product
        z = scale * residual
        rz_next = residual @ z
        direction = z + (rz_next / rz) * direction
        rz = rz_next
    else:
        raise LayoutRuleError(f"the resistance solve did not converge in {SOLVE_ITERATIONS} iterations")
    return np.where(free, x, held)


# ----------------------------------------------------------------------------
# Ladder legs and links
# ----------------------------------------------------------------------------

def union(regions):
    out = db.Region()
    for region in regions:
        out += region
    return out


def ladder_resistances(drawing, nets, grid_um=GRID_UM, notes=None):
    missing = [name for name in LADDER_NETS if name not in nets]
    if missing:
        raise LayoutRuleError("no metal net labelled " + ", ".join(missing)
                              + " (text on a metal's text layer, over that metal, in the top cell)")

    # terminals of every unit on the ladder nets
    units = rppd_units(drawing)
    on_net = {name: [] for name in LADDER_NETS}
    for unit in units:
        for terminal in unit.terminals:
            hit = [name for name in LADDER_NETS
                   if not nets[name].metal["Metal1"].interacting(terminal).is_empty()]
            if len(hit) > 1:
                raise LayoutRuleError(f"an rppd terminal near ({unit.where[0]:.2f}, {unit.where[1]:.2f}) um "
                                      f"lands on {', '.join(hit)}")
            unit.nets.append(hit[0] if hit else None)
            if hit:
                on_net[hit[0]].append((unit, terminal))

    def unit_between(one, other):
        found = [unit for unit in units if sorted(unit.nets, key=str) == sorted([one, other])]
        if len(found) != 1:
            raise LayoutRuleError(f"found {len(found)} rppd units between {one} and {other}, not 1")
        return found[0]

    def terminal_on(unit, name):
        return unit.terminals[unit.nets.index(name)]

    def resistance(name, terminal_a, terminal_b):
        net = nets[name]
        try:
            found = []
            ohm = net_resistance(net.metal, net.cuts, terminal_a, terminal_b, drawing.dbu, grid_um, found)
        except LayoutRuleError as error:
            raise LayoutRuleError(f"net {name}: {error}") from None
        if notes is not None:
            for via, bare in sorted({(via, bare) for via, bare, _, _ in found}):
                places = sorted({(x, y) for v, b, x, y in found if (v, b) == (via, bare)})
                line = (f"net {name}: {len(places)} {via} cuts with no {bare} of the net over them carry "
                        f"no current (first at {places[0][0]:.2f}, {places[0][1]:.2f} um)")
                if line not in notes:
                    notes.append(line)
        return ohm

    switch_contacts = diffusion_contacts(drawing)
    legs, parts = {}, {}
    for leg in LEGS:
        node, mid, switch = leg_nets(leg)
        upper = unit_between(node, mid)
        lower = unit_between(mid, switch)

        start = terminal_on(upper, node)
        others = union(terminal for unit, terminal in on_net[node] if unit is not upper)
        if others.is_empty():
            raise LayoutRuleError(f"net {node} has no rppd terminal but leg {leg}'s")
        node_ohm = resistance(node, start, others)

        mid_ohm = resistance(mid, terminal_on(upper, mid), terminal_on(lower, mid))

        contacts = switch_contacts.interacting(nets[switch].metal["Metal1"])
        if contacts.is_empty():
            raise LayoutRuleError(f"net {switch} reaches no transistor source or drain contact")
        switch_ohm = resistance(switch, terminal_on(lower, switch), contacts)

        legs[leg] = node_ohm + mid_ohm + switch_ohm
        parts[leg] = (node_ohm, mid_ohm, switch_ohm)

    links = {}
    for name in LINK_NODES:
        bit = int(name[1:])
        above = unit_between(ladder_node(bit + 1), name)
        below = unit_between(name, ladder_node(bit - 1))
        links[name] = resistance(name, terminal_on(above, name), terminal_on(below, name))
    return legs, parts, links


# ----------------------------------------------------------------------------
# Link limit from a nodal model of the ladder
# ----------------------------------------------------------------------------

def ladder_outputs(extra_ohm=0.0, position=None, unit_ohm=UNIT_OHM):
    """vdac for every code. Node k is n_k, node 7 vdac, node 8 VREF behind its
    source resistance. position k puts extra_ohm in the series unit from
    node k to node k - 1."""
    size = 9
    base = np.zeros((size, size))

    def join(matrix, a, b, ohm):
        g = 1.0 / ohm
        matrix[a, a] += g
        if b is not None:
            matrix[b, b] += g
            matrix[a, b] -= g
            matrix[b, a] -= g

    for node in range(1, 8):
        join(base, node, node - 1, unit_ohm + (extra_ohm if node == position else 0.0))
    join(base, 0, None, 2 * unit_ohm)
    join(base, 8, None, VREF_SOURCE_OHM)
    current = np.zeros(size)
    current[8] = VREF_V / VREF_SOURCE_OHM

    out = np.zeros(256)
    for code in range(256):
        matrix = base.copy()
        for bit in range(8):
            join(matrix, bit, 8 if code >> bit & 1 else None, 2 * unit_ohm)
        out[code] = np.linalg.solve(matrix, current)[7]
    return out


def dnl_lsb(outputs):
    lsb = (outputs[-1] - outputs[0]) / (len(outputs) - 1)
    return np.diff(outputs) / lsb - 1.0


def link_dnl_shift(extra_ohm, position):
    return float(np.max(np.abs(dnl_lsb(ladder_outputs(extra_ohm, position)) - dnl_lsb(ladder_outputs()))))


def link_limit_ohm(shift_lsb=LINK_DNL_LSB):
    """Series resistance in the worst link that moves some code's DNL by shift_lsb."""
    worst = max(range(1, 8), key=lambda position: link_dnl_shift(10.0, position))
    low, high = 0.0, 1000.0
    for _ in range(50):
        middle = (low + high) / 2
        if link_dnl_shift(middle, worst) < shift_lsb:
            low = middle
        else:
            high = middle
    return (low + high) / 2, worst


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def netlist_nets(path, cell=CELL):
    """Fails unless the extracted netlist holds the cell and every net traced
    here, so that the figures belong to the circuit that the benches run."""
    missing = missing_nets(path, cell, LADDER_NETS)
    if missing:
        raise LayoutRuleError(f"{path} has no net {', '.join(missing)}")


def measure(gds, netlist, cell=CELL, grid_um=GRID_UM):
    """Figures as (name, value) pairs and note lines."""
    netlist_nets(netlist, cell)
    drawing = read_drawing(gds, cell)
    figures, notes = [], []
    nets = trace_nets(drawing)
    legs, _, links = ladder_resistances(drawing, nets, grid_um, notes)
    for leg in LEGS:
        figures.append((f"leg_ohm_{leg}", legs[leg]))
    figures.append(("leg_spread_ohm", max(legs.values()) - min(legs.values())))
    figures.append(("link_max_ohm", max(links.values())))
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gilrung.ladder_wiring",
                                     description="Leg and link wiring resistance of the drawn ladder from its GDS")
    parser.add_argument("gds", nargs="?")
    parser.add_argument("--netlist", help="extracted netlist of the same cell")
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--link-limit", action="store_true",
                        help="print the link resistance that moves the worst DNL by 0.05 LSB, and stop")
    args = parser.parse_args(argv)

    if args.link_limit:
        limit, position = link_limit_ohm()
        print(f"link_limit_ohm = {limit:.3f}")
        print(f"note: worst link is beside the series unit from {ladder_node(position)} to {ladder_node(position - 1)}")
        return 0
    if not args.gds or not args.netlist:
        print("ladder_wiring: give a GDS and --netlist EXTRACTED_NETLIST", file=sys.stderr)
        return 2

    try:
        figures, notes = measure(args.gds, args.netlist, args.cell)
    except LayoutRuleError as error:
        print(f"ladder_wiring: {error}", file=sys.stderr)
        return 1
    print_figures(figures, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
