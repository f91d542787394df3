# ==============================================================================
# wide_space.py         Space beside wide metal in a drawn cell, notches included
# ==============================================================================
#
# The kit's rules M1.e, M1.f, Mn.e and Mn.f set a larger space beside a metal
# line that is wider than a bound over a parallel run longer than a bound. The
# kit's KLayout deck, which the sign-off runs, measures them as a separation
# between the metal and its wide part. Run on test shapes, it marks a 5 um line
# 0.3 um beside a 50 um plate, but not two 50 um plates 0.3 um apart, whether
# they are two polygons or one through a spine, as a MIM column's plates are.
# This check measures every space of each metal, within one polygon or between
# two, and keeps those that face a wide part over more than the run. The
# figures come from the kit's rule table.
#
#     wide_space.py GDS [RULE_TABLE]
#
# Exit 0: no marker; 1: markers, each printed; 2: a file, layer or rule that
# can't be read.

import json
import os
import sys
from typing import NamedTuple

import klayout.db as db

METAL      = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
# (rule, metal, key in the kit's table); Mn.e and Mn.f hold for Metal2 to Metal5
RULES      = [("M1.e", 1, "M1_e"), ("M1.f", 1, "M1_f")] + \
             [(f"M{level}.{kind}", level, f"Mn_{kind}") for level in (2, 3, 4, 5) for kind in ("e", "f")]
RULE_TABLE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


class Rule(NamedTuple):
    name: str
    level: int
    space: float    # um
    width: float    # um; a line must be wider than this
    run: float      # um; the parallel run must be longer than this


def rule_table(path):
    """The wide-metal rules with their figures from the kit's table at path."""
    try:
        with open(path) as handle:
            table = json.load(handle)["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ValueError(f"no rule table in {path}: {error}") from None
    rules = []
    for name, level, key in RULES:
        try:
            space, width, run = (float(table[key + suffix]) for suffix in ("", "_w", "_cr"))
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"the rule table has no usable {key}: {error}") from None
        if not (0 < space < width and run > 0):
            raise ValueError(f"the rule table's {key} reads space {space}, width {width}, run {run}")
        rules.append(Rule(name, level, space, width, run))
    return rules


def markers(metal, space, width, run):
    """Edge pairs of region metal closer than space, in one polygon or across
    two, with a projection longer than run, where either edge lies on a part
    of the metal wider than width for more than run. All in database units."""
    merged = metal.merged()
    half = width // 2
    wide_edges = merged.sized(-half).sized(half).edges()
    pairs = merged.space_check(space, False, db.Metrics.Projection, None, run + 1, None)
    return [pair for pair in pairs.each()
            if any((db.Edges([edge]) & wide_edges).length() > run for edge in (pair.first, pair.second))]


def check(gds, rules):
    """(rule, marker centres in um) for each rule, on the one top cell of gds."""
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise ValueError(f"can't read {gds}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds} has {len(tops)} top cells, not one")
    units = lambda microns: int(round(microns / layout.dbu))  # noqa: E731
    regions, results = {}, []
    for rule in rules:
        if rule.level not in regions:
            layer = layout.find_layer(*METAL[rule.level])
            regions[rule.level] = db.Region() if layer is None else db.Region(tops[0].begin_shapes_rec(layer))
        pairs = markers(regions[rule.level], units(rule.space), units(rule.width), units(rule.run))
        results.append((rule, [pair.bbox().center().to_dtype(layout.dbu) for pair in pairs]))
    if all(region.is_empty() for region in regions.values()):
        raise ValueError(f"{gds} has no shape on Metal1 to Metal5")
    return results


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: wide_space.py GDS [RULE_TABLE]", file=sys.stderr)
        return 2
    table = argv[2] if len(argv) == 3 else os.path.join(os.environ.get("PDK_ROOT", ""), RULE_TABLE)
    try:
        results = check(argv[1], rule_table(table))
    except ValueError as error:
        print(f"wide_space: {error}", file=sys.stderr)
        return 2
    found = 0
    for rule, centres in results:
        about = f"{rule.space:g} um beside Metal{rule.level} wider than {rule.width:g} um over more than {rule.run:g} um"
        places = ", ".join(f"({point.x:.2f}, {point.y:.2f})" for point in centres)
        print(f"wide_space: {rule.name} ({about}): " + (f"{len(centres)} at {places}" if centres else "none"))
        found += len(centres)
    print(f"wide_space: {argv[1]}: {found} markers")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
