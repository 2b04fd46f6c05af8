# ---------------------------------------------------------------------------
# well_caps.py
# N-well junction estimates added to an extracted block
# ---------------------------------------------------------------------------

"""The kit's Magic rules extract no n-well to substrate capacitance. Every
n-well of the layout is traced through its n+ taps to a labelled net, and
each well on a net other than a supply gets a fixed capacitor to the
substrate in a copy of the extracted netlist.

The junction is the n-well to p-substrate diode of the kit's ngspice
isolation-box model (subcircuit ddnwpsub, model doutcaparea_mod) at zero
bias: 70.13 aF/um2 of area and 471.3 aF/um of perimeter. A signal well sits 1 to 3 V above the substrate, where the
junction holds about half of that, so the estimate is an upper bound."""

import argparse
import sys

import klayout.db as db

AREA_F_PER_UM2 = 70.13e-18
PERIMETER_F_PER_UM = 471.3e-18

NWELL = (31, 0)
ACTIV = (1, 0)
PSD = (14, 0)
CONT = (6, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0)]
LABEL_PURPOSE = 25


class WellError(Exception):
    pass


def region(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def top_labels(layout, top):
    """Labels of the top cell only, as (text, metal, point); the device
    cells carry labels (D, S, G, B) of their own."""
    labels = []
    for metal in METALS:
        index = layout.find_layer(metal[0], LABEL_PURPOSE)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.append((shape.text_string, metal, shape.text.trans.disp))
    return labels


def well_nets(layout):
    """Area (um2) and perimeter (um) of the n-well on each labelled net."""
    top = layout.top_cell()
    dbu = layout.dbu
    nwell = region(layout, top, NWELL).merged()
    if nwell.is_empty():
        raise WellError("the layout has no n-well")
    taps = region(layout, top, ACTIV) & nwell - region(layout, top, PSD)
    stack = [nwell, taps, region(layout, top, CONT)]
    for position, metal in enumerate(METALS):
        stack.append(region(layout, top, metal))
        if position < len(VIAS):
            stack.append(region(layout, top, VIAS[position]))

    # flat copy of the conducting stack, traced by KLayout
    flat = db.Layout()
    flat.dbu = dbu
    cell = flat.create_cell("flat")
    indexes = []
    for shapes in stack:
        index = flat.layer()
        cell.shapes(index).insert(shapes)
        indexes.append(index)
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, cell, []))
    layers = [netlist.make_layer(index, f"layer{position}") for position, index in enumerate(indexes)]
    for lower, upper in zip(layers, layers[1:]):
        netlist.connect(lower)
        netlist.connect(lower, upper)
    netlist.connect(layers[-1])
    netlist.extract_netlist()

    metal_layer = {metal: layers[3 + 2 * position] for position, metal in enumerate(METALS)}
    names = {}
    for text, metal, point in top_labels(layout, top):
        net = netlist.probe_net(metal_layer[metal], db.DPoint(point.x * dbu, point.y * dbu))
        if net is not None:
            names.setdefault(net.cluster_id, text)

    wells = {}
    for polygon in nwell.each():
        piece = db.Region(polygon)
        net = None
        for tap in (taps & piece).each():
            center = tap.bbox().center()
            net = netlist.probe_net(layers[1], db.DPoint(center.x * dbu, center.y * dbu))
            if net is not None:
                break
        if net is None:
            raise WellError(f"n-well at {polygon.bbox().to_dtype(dbu)} has no tap")
        if net.cluster_id not in names:
            raise WellError(f"n-well at {polygon.bbox().to_dtype(dbu)} is tied to a net with no label")
        name = names[net.cluster_id]
        area, perimeter = wells.get(name, (0.0, 0.0))
        wells[name] = (area + piece.area() * dbu * dbu, perimeter + piece.perimeter() * dbu)
    return wells


def junction_farad(area_um2, perimeter_um):
    return area_um2 * AREA_F_PER_UM2 + perimeter_um * PERIMETER_F_PER_UM


def add_estimates(netlist_text, wells, supplies, substrate):
    """The netlist with one capacitor per signal well before its .ends.
    supplies names the supply nets, the first of which must hold a well."""
    if isinstance(supplies, str):
        supplies = [supplies]
    lines = netlist_text.splitlines()
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise WellError("the netlist must hold exactly one .ends")
    nodes = set()
    for line in lines:
        if line and line[0] not in "*.+":
            nodes.update(line.split()[1:])
        elif line.lower().startswith(".subckt"):
            nodes.update(line.split()[2:])
    if any(line.startswith("Cwell_") for line in lines):
        raise WellError("the netlist already holds well estimates")
    if substrate not in nodes:
        raise WellError(f"substrate net {substrate} is not in the netlist")
    if supplies[0] not in wells:
        raise WellError(f"no n-well on the supply {supplies[0]}")

    added = ["* n-well to substrate junctions, zero-bias estimate (layout/well_caps.py)"]
    for name in sorted(wells):
        if name in supplies:
            continue
        if name not in nodes:
            raise WellError(f"well net {name} is not in the netlist")
        area, perimeter = wells[name]
        farad = junction_farad(area, perimeter)
        added.append(f"* {name}: {area:.1f} um2, {perimeter:.1f} um")
        added.append(f"Cwell_{name} {name} {substrate} {farad * 1e15:.2f}f")
    if len(added) == 1:
        raise WellError("no n-well on a signal net")
    return "\n".join(lines[:ends[0]] + added + lines[ends[0]:]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("netlist", help="netlist written by signoff extract")
    parser.add_argument("output")
    parser.add_argument("--supply", nargs="+", default=["vdd"], help="supply nets, the main one first")
    parser.add_argument("--substrate", default="vss")
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    try:
        wells = well_nets(layout)
        with open(args.netlist) as handle:
            text = add_estimates(handle.read(), wells, args.supply, args.substrate)
    except (WellError, OSError) as error:
        sys.exit(f"well_caps: {error}")
    with open(args.output, "w") as handle:
        handle.write(text)
    for name in sorted(wells):
        if name not in args.supply:
            area, perimeter = wells[name]
            print(f"well_caps: {name} {area:.1f} um2 {perimeter:.1f} um "
                  f"{junction_farad(area, perimeter) * 1e15:.1f} fF")


if __name__ == "__main__":
    main()
