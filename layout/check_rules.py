#!/usr/bin/env python3
# Latch-up and wide-metal spacing checks

import math
import sys
from pathlib import Path

import klayout.db as db

# Layer and datatype numbers from the kit's sg13g2.lyp
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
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

TIE_REACH = 20.0

# The tie reach is drawn as a 128-gon inside the 20 um circle, so a diagonal
# reach can fall short by up to 6 nm and is flagged rather than missed.
CIRCLE_POINTS = 128

# Name, layer, line wider than, run longer than, minimum space (um)
WIDE_RULES = [("M1.e", "Metal1", 0.30, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.60)]
for number in range(2, 6):
    WIDE_RULES.append((f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24))
    WIDE_RULES.append((f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.60))
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

SHOWN = 3


class Unusable(Exception):
    pass


def load_top(path):
    # Reject missing and empty files
    if not path.is_file():
        raise Unusable("file not found")
    if path.stat().st_size == 0:
        raise Unusable("file is empty")

    # Read the stream
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unusable(f"cannot read GDS ({str(error).splitlines()[0]})")

    # Pick the top cell, or the one named after the file when Magic leaves several
    tops = list(layout.top_cells())
    if not tops:
        raise Unusable("no top cell")
    if len(tops) > 1:
        named = [cell for cell in tops if cell.name == path.stem]
        if not named:
            names = ", ".join(cell.name for cell in tops)
            raise Unusable(f"several top cells and none named {path.stem} ({names})")
        tops = named
    top = tops[0]
    if top.bbox().empty():
        raise Unusable(f"top cell {top.name} is empty")

    # Flatten the kit cells placed as subcells into the top cell
    top.flatten(True)
    return layout, top


def shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def check_latchup(layout, top):
    dbu = layout.dbu

    # Derive N+ Activ and pSD ties in PWell
    activ = shapes(layout, top, ACTIV)
    psd = shapes(layout, top, PSD)
    outside_pwell = shapes(layout, top, NWELL) + shapes(layout, top, PWELL_BLOCK)
    n_plus = activ - psd - shapes(layout, top, NSD_BLOCK) - outside_pwell
    ties = (activ & psd) - outside_pwell

    # Grow the ties by the reach and keep any N+ left over
    radius = TIE_REACH / dbu
    circle = db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ])
    return n_plus - ties.minkowski_sum(circle)


def check_wide_spacing(layout, top, layer_name, width, run, space):
    dbu = layout.dbu
    metal = shapes(layout, top, METALS[layer_name])
    if metal.is_empty():
        return db.Region()

    # Open the metal by half the width to keep lines wider than the limit
    wide_source = metal - shapes(layout, top, IND) if layer_name == "TopMetal2" else metal
    half = round(width / 2 / dbu)
    wide = wide_source.sized(-half).sized(half)

    # Measure from the outline of the wide lines alone, so a narrow end does not count in the run
    outline = metal.edges()
    wide_faces = outline & wide.edges()
    pairs = wide_faces.separation_check(outline, round(space / dbu), min_projection=round(run / dbu) + 1)
    return db.Region([pair.polygon(0) for pair in pairs.each()])


def report(rule, text, markers, dbu):
    pieces = list(markers.merged().each())
    print(f"  {rule:<7}{len(pieces):>4}  {text}")
    for piece in pieces[:SHOWN]:
        centre = piece.bbox().center()
        print(f"{'':15}at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um")
    return len(pieces)


def check_file(path):
    print(path)
    try:
        layout, top = load_top(path)
    except Unusable as error:
        print(f"  cannot check: {error}")
        return None
    print(f"  top cell {top.name}")
    dbu = layout.dbu

    # Run the latch-up rule
    violations = report("LU.b", f"N+ Activ in PWell farther than {TIE_REACH:g} um from a pSD tie",
                        check_latchup(layout, top), dbu)

    # Run the wide-metal spacing rules
    for rule, layer_name, width, run, space in WIDE_RULES:
        text = f"{layer_name} space under {space:g} um beside a line wider than {width:g} um, run over {run:g} um"
        violations += report(rule, text, check_wide_spacing(layout, top, layer_name, width, run, space), dbu)
    return violations


def main(arguments):
    if not arguments:
        print("usage: check_rules.py FILE.gds [FILE.gds ...]")
        return 2

    # Check every file before deciding the exit status
    unusable = []
    failing = []
    for argument in arguments:
        violations = check_file(Path(argument))
        if violations is None:
            unusable.append(argument)
        elif violations:
            failing.append(argument)

    print(f"checked {len(arguments)} file(s): {len(failing)} with violations, {len(unusable)} not checked")
    if unusable:
        return 2
    return 1 if failing else 0


if __name__ == "__main__":
    sys.stdout.reconfigure(line_buffering=True)
    sys.exit(main(sys.argv[1:]))
