#!/usr/bin/env python3
# Latch-up and wide-metal rule check

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# SG13G2 layers as (GDS layer, datatype)
LAYERS = {
    "activ": (1, 0),
    "nsd_block": (7, 21),
    "psd": (14, 0),
    "ind": (27, 0),
    "nwell": (31, 0),
    "pwell_block": (46, 21),
    "digisub": (60, 0),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

# LU.b of the SG13G2 layout rules (section 7.2), largest distance from N+ to a substrate tie (um)
LU_B_DISTANCE = 20.0

# Distance discs are inscribed 64-gons, so a distance reads at most 0.12 % long and no
# tie is ever credited beyond its true reach. Finer discs make the search slow.
DISC_VERTICES = 64

# Resolution of the largest-distance search (um)
DISTANCE_STEP = 0.005

# Wide-metal rules of sections 5.16, 5.17 and 5.25 as (layer, rule, space, width, parallel run) in um.
# TM2.bR is only a recommended rule in the kit, and it is enforced here.
WIDE_RULES = [
    ("metal1", "M1.e", 0.22, 0.3, 1.0),
    ("metal1", "M1.f", 0.6, 10.0, 10.0),
]
for number in range(2, 6):
    WIDE_RULES += [
        (f"metal{number}", f"M{number}.e", 0.24, 0.39, 1.0),
        (f"metal{number}", f"M{number}.f", 0.6, 10.0, 10.0),
    ]
WIDE_RULES.append(("topmetal2", "TM2.bR", 5.0, 5.0, 50.0))

WIDE_LAYERS = list(dict.fromkeys(rule[0] for rule in WIDE_RULES))

# Spaces are reported up to this multiple of the largest space rule of a layer
REPORT_WINDOW = 2.0


class InputError(Exception):
    pass


def load_layout(path, top_name):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"no GDS file at {path}")
    if path.stat().st_size == 0:
        raise InputError(f"GDS file {path} is empty")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}") from error

    tops = layout.top_cells()
    if not tops:
        raise InputError(f"{path} has no top cell")
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise InputError(f"{path} has no cell named {top_name}")
    elif len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise InputError(f"{path} has several top cells ({names}), name one")
    else:
        top = tops[0]

    if top.bbox().empty():
        raise InputError(f"top cell {top.name} in {path} holds no shapes")
    return layout, top


def read_layers(layout, top):
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            regions[name] = db.Region()
        else:
            regions[name] = db.Region(top.begin_shapes_rec(index))

    # Refuse a layout drawn on other layers
    if all(region.is_empty() for region in regions.values()):
        raise InputError(f"top cell {top.name} has no shapes on any checked layer")
    return regions


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def disc(radius):
    points = []
    for step in range(DISC_VERTICES):
        angle = 2.0 * math.pi * step / DISC_VERTICES
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def latchup_regions(top, regions):
    # Derive the p-well, cut open along the DigiSub outline
    chip = db.Region(top.bbox())
    digisub = regions["digisub"]
    digisub_gap = digisub - digisub.sized(-1)
    pwell = chip - regions["pwell_block"] - regions["nwell"] - digisub_gap

    # Split active into N+ and p+ by the pSD and nSD:block masks
    activ = regions["activ"]
    n_active = activ - (regions["psd"] + regions["nsd_block"])
    p_active = activ & regions["psd"]

    n_plus = (n_active & pwell).merged()
    ptap = (p_active & pwell).merged()
    return n_plus, ptap


def far_from_ties(n_plus, ties, radius):
    return n_plus - ties.minkowski_sum(disc(radius))


def check_latchup(layout, top, regions):
    n_plus, ptap = latchup_regions(top, regions)
    limit = to_dbu(layout, LU_B_DISTANCE)
    print(f"lu_b n_plus_areas = {n_plus.count()}")
    print(f"lu_b substrate_ties = {ptap.count()}")

    if n_plus.is_empty():
        print("lu_b max_distance_um = none")
        print("lu_b violations = 0")
        return 0
    if ptap.is_empty():
        print("lu_b max_distance_um = inf")
        print(f"lu_b violations = {n_plus.count()}")
        return n_plus.count()

    # Split ties into convex pieces, because a guard ring grows ten times slower whole
    pieces = ptap.decompose_convex_to_region()
    pieces.merged_semantics = False

    far = far_from_ties(n_plus, pieces, limit)
    violations = n_plus.overlapping(far).count()

    # Bracket the largest distance
    if far.is_empty():
        low, high = 0, limit
    else:
        low, high = limit, 2 * limit
        while not far_from_ties(n_plus, pieces, high).is_empty():
            low, high = high, 2 * high

    # Bisect it
    step = max(1, to_dbu(layout, DISTANCE_STEP))
    while high - low > step:
        middle = (low + high) // 2
        if far_from_ties(n_plus, pieces, middle).is_empty():
            high = middle
        else:
            low = middle

    print(f"lu_b max_distance_um = {high * layout.dbu:.3f}")
    print(f"lu_b violations = {violations}")
    return violations


def wide_part(metal, half_width):
    return metal.sized(-half_width).sized(half_width)


def wide_space_pairs(layout, metal, wide_source, distance, width, run):
    # Measure without shielding, because the wide part of a line lies on the line itself
    # and a shielded check then passes two wide lines at any space.
    wide = wide_part(wide_source, to_dbu(layout, width / 2.0))
    return metal.separation_check(
        wide,
        to_dbu(layout, distance),
        metrics=db.Region.Projection,
        min_projection=to_dbu(layout, run) + 1,
        shielded=False,
    )


def marker_count(pairs):
    # Count merged markers, so one gap between two wide lines is counted once
    return pairs.polygons().merged().count()


def check_wide_metal(layout, regions):
    total = 0
    for layer in WIDE_LAYERS:
        rules = [rule for rule in WIDE_RULES if rule[0] == layer]
        metal = regions[layer]
        if layer == "topmetal2":
            # Take wide lines outside IND only, because TM2.bR is not checked in inductors
            metal_wide_source = metal - regions["ind"]
        else:
            metal_wide_source = metal

        # Find the smallest space beside a wide line
        window = REPORT_WINDOW * max(rule[2] for rule in rules)
        loosest = min(rules, key=lambda rule: (rule[3], rule[4]))
        pairs = wide_space_pairs(layout, metal, metal_wide_source, window, loosest[3], loosest[4])
        distances = [pair.distance() for pair in pairs.each()]
        smallest = f"{min(distances) * layout.dbu:.3f}" if distances else "none"

        # Count violations of each rule
        layer_violations = 0
        for _, rule, space, width, run in rules:
            found = wide_space_pairs(layout, metal, metal_wide_source, space, width, run)
            count = marker_count(found)
            print(f"{layer} {rule} violations = {count}")
            layer_violations += count

        print(f"{layer} wide_space_min_um = {smallest}")
        print(f"{layer} wide_violations = {layer_violations}")
        total += layer_violations
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check LU.b and the wide-metal space rules on a GDS.")
    parser.add_argument("gds", help="GDS file to check")
    parser.add_argument("top", nargs="?", help="top cell name (default: the only top cell)")
    args = parser.parse_args(argv)

    try:
        layout, top = load_layout(args.gds, args.top)
        regions = read_layers(layout, top)
    except InputError as error:
        print(f"rule_check: ERROR: {error}", file=sys.stderr)
        return 2

    print(f"rule_check: {args.gds}, top cell {top.name}, dbu {layout.dbu} um")

    # Run both checks
    violations = check_latchup(layout, top, regions)
    violations += check_wide_metal(layout, regions)

    if violations:
        print(f"rule_check: FAIL, {violations} violations")
        return 1
    print("rule_check: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
