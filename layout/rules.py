#!/usr/bin/env python3
"""Count LU.b and wide-metal spacing violations of IHP SG13G2 in GDS files."""

import math
import os
import sys

import klayout.db as db

# GDS layer and datatype, from the kit's layer map
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B_REACH = 20.0

# rule, space, and the width and run (um) beyond which it applies
WIDE_SPACE = {"Metal1": [("M1.f", 0.6, 10.0, 10.0), ("M1.e", 0.22, 0.3, 1.0)]}
for number in range(2, 6):
    WIDE_SPACE[f"Metal{number}"] = [
        (f"M{number}.f", 0.6, 10.0, 10.0),
        (f"M{number}.e", 0.24, 0.39, 1.0),
    ]
WIDE_SPACE["TopMetal2"] = [("TM2.bR", 5.0, 5.0, 50.0)]


class Unjudged(Exception):
    pass


def um(value, dbu):
    return f"{value * dbu:.3f}"


def disc(radius):
    points = []
    for step in range(64):
        angle = 2 * math.pi * step / 64
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def lu_b(cell, shapes, dbu):
    activ = shapes(ACTIV)
    if activ.is_empty():
        return []
    psd = shapes(PSD)
    nsd_block = shapes(NSD_BLOCK)
    if psd.is_empty() and nsd_block.is_empty():
        raise Unjudged(f"{cell.name} has Activ but neither pSD nor nSD block, so N+ can't be told from P+")

    # We follow the kit's derivation. The p-well is the extent less NWell and PWell block, N+ is
    # Activ less pSD and nSD block, and a tie is Activ under pSD in the p-well. The kit also cuts
    # a 1 nm seam along DigiSub out of the p-well, which only splits nets, so we leave it out.
    pwell = db.Region(cell.bbox()) - shapes(NWELL) - shapes(PWELL_BLOCK)
    nplus = (activ - psd - nsd_block) & pwell
    ties = activ & psd & pwell

    # The 64-gon has its corners on the circle, so between them the reach falls short of
    # 20 um by at most 24 nm. We err on the strict side.
    reach = ties.minkowski_sum(disc(round(LU_B_REACH / dbu)))
    found = []
    for piece in (nplus - reach).merged().each():
        box = piece.bbox()
        found.append(
            f"Activ LU.b N+ beyond {LU_B_REACH:g} um of a substrate tie in "
            f"({um(box.left, dbu)}, {um(box.bottom, dbu)}) to ({um(box.right, dbu)}, {um(box.top, dbu)}) um"
        )
    return found


def wide_space(name, metal, rules, dbu):
    found = []
    flagged = db.Region()
    for rule, space, width, run in rules:
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)

        # Shielding is turned off because with it a wide line's own edge in metal hides the
        # space between two wide lines. The two mirrored edge pairs of such a space merge
        # into one marker below.
        pairs = metal.separation_check(
            wide, round(space / dbu), False, db.Metrics.Projection, None, round(run / dbu) + 1, None, False
        )
        marks = pairs.polygons().merged()

        # The larger space of a layer comes first, so a space that breaks both rules is
        # reported once, under the larger one.
        for mark in marks.not_interacting(flagged).each():
            box = mark.bbox()
            gap = min(pair.distance() for pair in pairs.each() if box.contains(pair.bbox().center()))
            centre = box.center()
            found.append(
                f"{name} {rule} space {um(gap, dbu)} < {space:g} um at ({um(centre.x, dbu)}, {um(centre.y, dbu)}) um"
            )
        flagged += marks
    return found


def judge(path):
    if not os.path.isfile(path):
        raise Unjudged("no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unjudged(f"can't read it ({error})")
    tops = list(layout.top_cells())
    if not tops:
        raise Unjudged("no top cell")

    results = []
    for cell in tops:

        def shapes(layer):
            index = layout.find_layer(*layer)
            if index is None:
                return db.Region()
            return db.Region(cell.begin_shapes_rec(index))

        metals = {name: shapes(layer) for name, layer in METALS.items()}
        if all(metal.is_empty() for metal in metals.values()):
            raise Unjudged(f"{cell.name} has no shapes on Metal1 to Metal5 or TopMetal2")

        spacing = []
        for name, metal in metals.items():
            spacing += wide_space(name, metal, WIDE_SPACE[name], layout.dbu)
        results.append((cell.name, lu_b(cell, shapes, layout.dbu), spacing))
    return results


def main(paths):
    if not paths:
        print("usage: rules.py GDS [GDS ...]", file=sys.stderr)
        return 2

    totals = {"lu_b": 0, "wide_space": 0}
    failed = False
    for path in paths:
        try:
            results = judge(path)
        except Unjudged as reason:
            print(f"rules: {path}: {reason}", file=sys.stderr)
            failed = True
            continue
        for cell, latchup, spacing in results:
            for key, found in (("lu_b", latchup), ("wide_space", spacing)):
                print(f"{cell}: {key} = {len(found)}")
                for line in found:
                    print(f"  {line}")
                totals[key] += len(found)

    # Totals of a partial run would read as a pass, so they are withheld.
    if failed:
        print("rules: some files could not be judged, no totals", file=sys.stderr)
        return 1
    print(f"lu_b_violations = {totals['lu_b']}")
    print(f"wide_space_violations = {totals['wide_space']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
