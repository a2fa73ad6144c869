import argparse
import os
import sys

import klayout.db as db
import numpy

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
TIE_REACH = 20.0   # LU.b
GRID = 0.1         # sampling step over the N+ areas

# WIDE-LINE SPACING
# (layer, GDS layer, wider than, run longer than, space), um
WIDE_RULES = [
    ('m1', (8, 0), 0.3, 1.0, 0.22),
    ('m1_10', (8, 0), 10.0, 10.0, 0.6),
    ('m2', (10, 0), 0.39, 1.0, 0.24),
    ('m2_10', (10, 0), 10.0, 10.0, 0.6),
    ('m3', (30, 0), 0.39, 1.0, 0.24),
    ('m3_10', (30, 0), 10.0, 10.0, 0.6),
    ('m4', (50, 0), 0.39, 1.0, 0.24),
    ('m4_10', (50, 0), 10.0, 10.0, 0.6),
    ('m5', (67, 0), 0.39, 1.0, 0.24),
    ('m5_10', (67, 0), 10.0, 10.0, 0.6),
    ('tm2', (134, 0), 5.0, 50.0, 5.0),
]
WINDOW = 5.0  # spacing looked at beyond each rule's value


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def inside_convex(points, hull):
    """True for each point inside or on a convex hull given counter-clockwise or clockwise."""
    signs = []
    for (ax, ay), (bx, by) in zip(hull, hull[1:] + hull[:1]):
        signs.append((bx - ax) * (points[:, 1] - ay) - (by - ay) * (points[:, 0] - ax))
    signs = numpy.array(signs)
    return (signs >= -1e-9).all(axis=0) | (signs <= 1e-9).all(axis=0)


def sample_points(polygons, dbu):
    """Vertices and a grid over every polygon, in um."""
    chunks = []
    for polygon in polygons.each():
        for piece in polygon.decompose_convex():
            hull = [(p.x * dbu, p.y * dbu) for p in piece.each_point()]
            box = piece.bbox()
            xs = numpy.arange(box.left * dbu, box.right * dbu + GRID / 2, GRID)
            ys = numpy.arange(box.bottom * dbu, box.top * dbu + GRID / 2, GRID)
            grid = numpy.array(numpy.meshgrid(xs, ys)).reshape(2, -1).T
            chunks.append(grid[inside_convex(grid, hull)])
            chunks.append(numpy.array(hull))
    return numpy.concatenate(chunks)


def tie_distance(points, ties, dbu):
    """Distance from each point to the nearest tie edge, in um; N+ never lies inside a tie."""
    starts, ends = [], []
    for polygon in ties.each():
        hull = [(p.x * dbu, p.y * dbu) for p in polygon.each_point_hull()]
        for a, b in zip(hull, hull[1:] + hull[:1]):
            starts.append(a)
            ends.append(b)
    a = numpy.array(starts)[None, :, :]
    b = numpy.array(ends)[None, :, :]
    best = numpy.full(len(points), numpy.inf)
    for first in range(0, len(points), 2000):
        p = points[first:first + 2000, None, :]
        ab = b - a
        t = numpy.clip(((p - a) * ab).sum(axis=2) / (ab * ab).sum(axis=2), 0.0, 1.0)
        nearest = a + t[:, :, None] * ab
        best[first:first + 2000] = numpy.sqrt(((p - nearest) ** 2).sum(axis=2)).min(axis=1)
    return best


def latchup(layout, cell):
    dbu = layout.dbu
    activ, psd, nwell = (region(layout, cell, spec) for spec in (ACTIV, PSD, NWELL))
    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return None, 0
    if ties.is_empty():
        return float('inf'), nplus.count()
    points = sample_points(nplus, dbu)
    return float(tie_distance(points, ties, dbu).max()), nplus.count()


def wide_spacing(layout, cell, spec, width, run, space):
    """Smallest space between a part wider than width and any other metal, over a run above run."""
    metal = region(layout, cell, spec)
    dbu = layout.dbu
    half = int(round(width / 2 / dbu))
    # parts strictly wider than the threshold survive the opening
    wide = metal.sized(-half - 1).sized(half + 1) & metal
    if wide.is_empty():
        return None
    pairs = metal.space_check(int(round((space + WINDOW) / dbu)), False, db.Metrics.Projection,
                              None, int(round(run / dbu)) + 1, None)
    # keep the pairs where one side is the edge of a wide part
    border = wide.edges()
    found = [pair.distance() for pair in pairs.each()
             if not (db.Edges([pair.first]) & border).is_empty()
             or not (db.Edges([pair.second]) & border).is_empty()]
    if not found:
        return float('inf')
    return min(found) * dbu


def main(argv=None):
    parser = argparse.ArgumentParser(description='LU.b and the wide-line spacing rules, measured on a layout')
    parser.add_argument('layout')
    parser.add_argument('--cell', default='core')
    args = parser.parse_args(argv)

    if not os.path.isfile(args.layout):
        print(f'kit_rules: no layout at {args.layout}')
        return 1
    layout = db.Layout()
    try:
        layout.read(args.layout)
    except RuntimeError as error:
        print(f'kit_rules: {args.layout} cannot be read: {error}')
        return 1
    cell = layout.cell(args.cell)
    if cell is None:
        print(f'kit_rules: no cell {args.cell} in {args.layout}')
        return 1

    broken = []
    distance, areas = latchup(layout, cell)
    if distance is None:
        print('lu_b: no N+ area outside a well')
    else:
        print(f'lu_b_areas = {areas}')
        print(f'lu_b_distance_um = {distance:.3f}')
        print(f'lu_b_margin_um = {TIE_REACH - distance:.3f}')
        if distance > TIE_REACH:
            broken.append('lu_b')

    margins = []
    for name, spec, width, run, space in WIDE_RULES:
        found = wide_spacing(layout, cell, spec, width, run, space)
        if found is None:
            print(f'{name}: no line wider than {width} um')
        elif found == float('inf'):
            print(f'{name}: nothing within {space + WINDOW} um of a line wider than {width} um over {run} um')
        else:
            print(f'{name}_space_um = {found:.3f}')
            print(f'{name}_margin_um = {found - space:.3f}')
            margins.append(found - space)
            if found < space - 1e-6:
                broken.append(name)

    if margins:
        print(f'wide_space_margin_um = {min(margins):.3f}')

    if broken:
        print(f'kit_rules: broken: {" ".join(broken)}')
        return 1
    return 0


if __name__ == '__main__':
    sys.exit(main())
