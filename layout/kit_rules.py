"""LU.b and the wide-line spacings measured on a drawn GDS, as a Markdown table.

Exits 1 when a rule is broken and 2 when the layout can't be read. The kit's DRC deck
stays the check.
"""

import argparse
import math
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B_UM = 20.0

# rule, layer, wider than (um), run above (um), space (um)
SPACING_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    ("M2.e", "Metal2", 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", 10.0, 10.0, 0.6),
    ("M3.e", "Metal3", 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", 10.0, 10.0, 0.6),
    ("M4.e", "Metal4", 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", 10.0, 10.0, 0.6),
    ("M5.e", "Metal5", 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", 10.0, 10.0, 0.6),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


class LayoutError(Exception):
    pass


def load(path, cell_name=None):
    if not os.path.isfile(path):
        raise LayoutError(f"no layout file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path} can't be read: {error}") from error
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path} has no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path} has {len(tops)} top cells; name one with --cell")
        cell = tops[0]
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def segment_distance(point, edge):
    # Edge.distance_abs measures to the edge's whole line, not to the segment
    x, y = point.x, point.y
    x1, y1, x2, y2 = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    length = (x2 - x1) ** 2 + (y2 - y1) ** 2
    along = 0.0 if length == 0 else ((x - x1) * (x2 - x1) + (y - y1) * (y2 - y1)) / length
    along = min(1.0, max(0.0, along))
    return math.hypot(x - x1 - along * (x2 - x1), y - y1 - along * (y2 - y1))


def point_distance(point, edges):
    return min(segment_distance(point, edge) for edge in edges)


def sample_points(polygon, step):
    box = polygon.bbox()
    points = [vertex for vertex in polygon.each_point_hull()]
    columns = max(1, math.ceil(box.width() / step))
    rows = max(1, math.ceil(box.height() / step))
    for column in range(columns + 1):
        for row in range(rows + 1):
            point = db.Point(
                box.left + round(column * box.width() / columns),
                box.bottom + round(row * box.height() / rows),
            )
            if polygon.inside(point):
                points.append(point)
    return points


def latchup(layout, cell, step_um=0.1):
    """Largest distance in um from N+ active outside a well to a substrate tie.

    Returns (number of N+ areas, largest distance or None when there is no N+ area).
    An N+ area with no tie at all gives infinity.
    """
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    n_plus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    areas = list(n_plus.each_merged())
    if not areas:
        return 0, None
    if ties.is_empty():
        return len(areas), math.inf
    tie_polygons = list(ties.each_merged())
    tie_edges = [edge for tie in tie_polygons for edge in tie.each_edge()]
    step = max(1, round(step_um / layout.dbu))
    largest = 0
    for area in areas:
        for point in sample_points(area, step):
            if any(tie.inside(point) for tie in tie_polygons):
                continue
            largest = max(largest, point_distance(point, tie_edges))
    return len(areas), largest * layout.dbu


def wide_spacing(layout, cell, layer, wider_um, run_um, search_um):
    """Smallest space in um beside the parts of a layer wider than wider_um, over a
    parallel run above run_um, looked for up to search_um.

    Returns (number of wide lines, smallest space or None when none lies within search_um).
    """
    metal = region(layout, cell, METALS[layer])
    half = round(wider_um / layout.dbu / 2)
    search = round(search_um / layout.dbu)
    run = round(run_um / layout.dbu) + 1
    polygons = list(metal.each_merged())
    wide_lines = 0
    smallest = None
    for index, polygon in enumerate(polygons):
        wide = db.Region(polygon).sized(-half).sized(half)
        if wide.is_empty():
            continue
        wide_lines += 1
        others = db.Region()
        for other_index, other in enumerate(polygons):
            if other_index != index:
                others.insert(other)
        if others.is_empty():
            continue
        pairs = wide.separation_check(
            others, search, False, db.Metrics.Projection, None, run, None
        )
        for pair in pairs.each():
            distance = pair.distance() * layout.dbu
            if smallest is None or distance < smallest:
                smallest = distance
    return wide_lines, smallest


def measure(path, cell_name=None):
    layout, cell = load(path, cell_name)
    if cell.bbox().empty():
        raise LayoutError(f"cell {cell.name} of {path} is empty")
    rows = []
    areas, distance = latchup(layout, cell)
    rows.append({
        "rule": "LU.b", "layer": "N+ Activ outside NWell", "count": areas,
        "figure": distance, "limit": LU_B_UM, "kind": "max",
        "broken": distance is not None and distance > LU_B_UM,
    })
    for rule, layer, wider, run, space in SPACING_RULES:
        lines, smallest = wide_spacing(layout, cell, layer, wider, run, 4 * space)
        rows.append({
            "rule": rule, "layer": f"{layer} wider than {wider:g} um, run above {run:g} um",
            "count": lines, "figure": smallest, "limit": space, "kind": "min",
            "broken": smallest is not None and smallest < space - 1e-6,
        })
    return cell.name, rows


def table(cell_name, rows):
    lines = [
        f"| Rule | Measured on {cell_name} | Areas or wide lines | Figure (um) | Rule (um) | Result |",
        "|---|---|---|---|---|---|",
    ]
    for row in rows:
        if row["figure"] is None:
            figure = "none" if row["count"] == 0 else f"over {4 * row['limit']:g}"
        elif math.isinf(row["figure"]):
            figure = "no tie"
        else:
            figure = f"{row['figure']:.3f}"
        bound = f"at most {row['limit']:g}" if row["kind"] == "max" else f"at least {row['limit']:g}"
        result = "broken" if row["broken"] else "met"
        lines.append(f"| {row['rule']} | {row['layer']} | {row['count']} | {figure} | {bound} | {result} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--cell")
    arguments = parser.parse_args(argv)
    try:
        cell_name, rows = measure(arguments.gds, arguments.cell)
    except LayoutError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 2
    print(table(cell_name, rows))
    return 1 if any(row["broken"] for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
