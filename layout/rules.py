#!/usr/bin/env python3
"""Measure the SG13G2 latch-up tie rule (LU.b) and the wide-metal spacing rules on a flat cell."""

import sys

import klayout.db as db

# layers
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

METALS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

# LU.b: every part of N+ active in PWell lies within this distance of a pSD-PWell tie
TIE_REACH_UM = 20.0

# M1.e/f, Mn.e/f and TM2.bR as (line wider than, parallel run above, min space) in um
WIDE_SPACING = {
    "metal1": [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)],
    "metal2": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "metal3": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "metal4": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "metal5": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "topmetal2": [(5.0, 50.0, 5.0)],
}

# The worst space is searched out to twice the largest rule space of the layer.
SEARCH_FACTOR = 2.0

# Enough vertices that the inscribed circle is within 2 nm of a 20 um radius.
CIRCLE_POINTS = 256

GDS_HEADER = b"\x00\x06\x00\x02"


class RuleError(Exception):
    pass


# loading

def load(path, cell_name=None):
    try:
        with open(path, "rb") as handle:
            header = handle.read(4)
    except OSError as error:
        raise RuleError(f"cannot read {path}: {error.strerror}")
    if header != GDS_HEADER:
        raise RuleError(f"{path} is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}")

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path} has no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, name the one to check")
    return layout, tops[0]


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def to_dbu(layout, value_um):
    return int(round(value_um / layout.dbu))


# LU.b

def nplus_and_ties(layout, cell):
    activ = flat(layout, cell, ACTIV)
    psd = flat(layout, cell, PSD)
    outside_pwell = flat(layout, cell, NWELL) + flat(layout, cell, PWELL_BLOCK)

    nplus = activ - psd - flat(layout, cell, NSD_BLOCK) - outside_pwell
    ties = (activ & psd) - outside_pwell
    return nplus, ties


def grown(region, radius):
    circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), CIRCLE_POINTS)
    return region.minkowski_sum(circle)


def uncovered(nplus, ties, radius):
    return nplus - grown(ties, radius)


def latchup(layout, cell):
    nplus, ties = nplus_and_ties(layout, cell)
    if nplus.is_empty():
        raise RuleError("no N+ active outside NWell, LU.b cannot be measured")
    if ties.is_empty():
        raise RuleError("no substrate tie (pSD active outside NWell)")

    violations = uncovered(nplus, ties, to_dbu(layout, TIE_REACH_UM)).merged().count()

    # Bisect on the tie radius down to one database unit.
    low, high = 0, to_dbu(layout, TIE_REACH_UM)
    while not uncovered(nplus, ties, high).is_empty():
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle

    return violations, high * layout.dbu


# wide-metal spacing

def wide_part(metal, wider_dbu):
    # Sizing down and up by half the width keeps only the lines wider than the bound.
    half = wider_dbu // 2
    return metal.sized(-half).sized(half)


def beside_wide(metal, wide, space_dbu, run_dbu):
    # Runs must be above the bound, so the projection limit is one unit past it.
    # Shielding is off because the wide part's edges lie on the metal's own edges,
    # and with it on no pair between two wide lines is reported. The kit's DRC deck
    # keeps it on and flags neither M2.e nor M2.f between two wide Metal2 lines.
    return metal.separation_check(
        wide, space_dbu, False, db.Region.Projection, None, run_dbu + 1, None, False
    )


def wide_spacing(layout, cell, name):
    metal = flat(layout, cell, METALS[name])
    tiers = WIDE_SPACING[name]
    if name == "topmetal2":
        # TM2.bR is not checked inside inductor regions.
        exempt = flat(layout, cell, IND)
    else:
        exempt = db.Region()

    markers = db.Region()
    for wider, run, space in tiers:
        wide = wide_part(metal, to_dbu(layout, wider)) - exempt
        pairs = beside_wide(metal, wide, to_dbu(layout, space), to_dbu(layout, run))
        markers += pairs.polygons()
    violations = markers.merged().count()

    wider, run, _ = tiers[0]
    search = SEARCH_FACTOR * max(space for _, _, space in tiers)
    wide = wide_part(metal, to_dbu(layout, wider)) - exempt
    pairs = beside_wide(metal, wide, to_dbu(layout, search), to_dbu(layout, run))
    distances = [pair.distance() for pair in pairs.each()]
    worst = min(distances) * layout.dbu if distances else None

    return violations, worst


# report

def measure(path, cell_name=None):
    layout, cell = load(path, cell_name)
    figures = []

    violations, worst = latchup(layout, cell)
    figures.append(("lu_b_violations", violations))
    figures.append(("lu_b_worst_um", worst))

    for name in METALS:
        violations, worst = wide_spacing(layout, cell, name)
        figures.append((f"space_{name}_violations", violations))
        figures.append((f"space_{name}_worst_um", worst))
    return figures


def format_value(value):
    if value is None:
        return "none"
    if isinstance(value, float):
        return f"{value:.3f}"
    return str(value)


def main(argv):
    if len(argv) not in (1, 2):
        print("usage: rules.py FILE.gds [CELL]", file=sys.stderr)
        return 2
    try:
        figures = measure(*argv)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    for name, value in figures:
        print(f"{name} = {format_value(value)}")
    failed = [name for name, value in figures if name.endswith("_violations") and value]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
