import math
import os
import re

import klayout.db as db


class LayoutError(ValueError):
    pass


# drawing layers, as the kit's sg13g2.lyp numbers them
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# wide-line spacing as (width above, parallel run above, space) in um
WIDE_SPACE_RULES = {
    "Metal1": [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)],
    "Metal2": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal3": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal4": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal5": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "TopMetal2": [(5.0, 50.0, 5.0)],
}

DISK_VERTICES = 256


def read_top(path, cell_name=None):
    """The layout in path and its top cell, or the cell named."""
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot read: {error}") from error
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path} has no cell {cell_name}")
        return layout, cell
    tops = list(layout.top_cells())
    if not tops:
        raise LayoutError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise LayoutError(f"{path} has {len(tops)} top cells ({names}), so one must be named")
    return layout, tops[0]


def flat_region(layout, cell, name):
    """Every shape of a kit layer in cell and below it, flattened and merged."""
    number, datatype = LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def n_plus_and_ties(layout, cell):
    """N+ active outside NWell, and the contacted P+ active outside NWell that ties the substrate."""
    active = flat_region(layout, cell, "Activ")
    p_implant = flat_region(layout, cell, "pSD")
    outside_well = active - flat_region(layout, cell, "NWell") - flat_region(layout, cell, "PWell.block")

    n_plus = outside_well - p_implant - flat_region(layout, cell, "nSD.block")

    # a P+ island without a contact ties nothing, so it is not counted
    ties = (outside_well & p_implant).merged().overlapping(flat_region(layout, cell, "Cont"))
    return n_plus, ties


def grown(ties, radius):
    """Every point within radius (dbu) of a tie, as the ties' union with a stadium around each edge.

    The disk is an inscribed polygon of DISK_VERTICES corners, so the region falls short of the
    true one by at most radius * (1 - cos(pi / DISK_VERTICES)), 1.5 nm at 20 um.
    """
    region = ties.dup()
    region.insert(ties.edges().extended(0, 0, radius, radius, False))
    disk = db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / DISK_VERTICES)),
                 round(radius * math.sin(2 * math.pi * k / DISK_VERTICES)))
        for k in range(DISK_VERTICES)
    ])
    for polygon in ties.each():
        for point in polygon.each_point_hull():
            region.insert(disk.moved(point.x, point.y))
        for hole in range(polygon.holes()):
            for point in polygon.each_point_hole(hole):
                region.insert(disk.moved(point.x, point.y))
    return region.merged()


def tie_distance(layout, cell):
    """Largest Euclidean distance from a point of N+ active outside NWell to the nearest substrate tie.

    The figure is the smallest radius at which the grown ties cover all N+ active, found by
    bisection to one database unit. It holds for interior points too, such as the middle of a long
    strip tied only at its ends. Returns the distance in um and a place (x, y) in um that is
    left uncovered just below it.
    """
    n_plus, ties = n_plus_and_ties(layout, cell)
    if n_plus.is_empty():
        raise LayoutError(f"{cell.name} has no N+ active outside NWell")
    if ties.is_empty():
        raise LayoutError(f"{cell.name} has no contacted P+ active outside NWell to tie the substrate")

    def covered(radius):
        return (n_plus - grown(ties, radius)).is_empty()

    # doubling from 1 um first, because growing by a large radius is slow
    low, high = 0, round(1 / layout.dbu)
    while not covered(high):
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle

    farthest = next((n_plus - grown(ties, low)).each()).bbox().center()
    return high * layout.dbu, (farthest.x * layout.dbu, farthest.y * layout.dbu)


def wide_space_places(layout, cell):
    """Places where the space beside a wide line is short of its rule, as (layer, box in um).

    A line is wide where it survives an opening by half the rule's width, and the run is the
    length over which the two edges project onto each other. Markers of one layer are merged
    before counting, so a place that misses both of its layer's rules, or that lies between two
    wide lines, counts once.
    """
    dbu = layout.dbu
    places = []
    found = False
    for name, rules in WIDE_SPACE_RULES.items():
        metal = flat_region(layout, cell, name)
        if metal.is_empty():
            continue
        found = True
        markers = db.Region()
        for width, run, space in rules:
            half = round(width / dbu / 2)
            wide = metal.sized(-half).sized(half)
            # unshielded, because an edge of the wide line itself on the metal layer would
            # otherwise hide the space to a neighbour that is wide too
            pairs = metal.separation_check(wide, round(space / dbu), False, db.Region.Projection,
                                           None, round(run / dbu) + 1, None, False)
            markers.insert(pairs.polygons())
        for marker in markers.merged().each():
            places.append((name, marker.bbox().to_dtype(dbu)))
    if not found:
        raise LayoutError(f"{cell.name} holds no Metal1 to Metal5 or TopMetal2")
    return places


def check_netlist(path, cell_name):
    """Fails unless the SPICE netlist in path defines a subcircuit of the measured cell's name."""
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise LayoutError(f"cannot read {path}: {error}") from error
    names = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}
    if cell_name.lower() not in names:
        raise LayoutError(f"{path} defines no subcircuit {cell_name}, so the layout is not the netlist's")


def measure(path, cell_name=None, netlist=None):
    layout, cell = read_top(path, cell_name)
    if netlist is not None:
        check_netlist(netlist, cell.name)
    distance, farthest = tie_distance(layout, cell)
    places = wide_space_places(layout, cell)
    return {"tie_distance_um": distance, "farthest_um": farthest, "wide_space_places": places}
