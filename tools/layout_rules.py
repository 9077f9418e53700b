import argparse
import math
import os
import sys
import traceback

try:
    import klayout.db as db
except ImportError:
    sys.stderr.write("layout_rules: this Python has no klayout module (set PYTHON_EXE)\n")
    sys.exit(2)

# KIT LAYERS
# Numbers from the layer properties that come with the ihp-sg13g2 KLayout technology.
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# A circuit always has Activ and Metal1, so a top cell without them is the wrong cell or
# a layout of another kit. Every other layer may be missing (no PMOS, no upper metal).
REQUIRED = ("Activ", "Metal1")

# RULES
TIE_REACH_UM = 20.0     # LU.b
CIRCLE_POINTS = 256     # the disk of the reach is inscribed, so it errs by at most 2 nm, toward a violation

WIDE_RULES = [
    # rule, layer, width above, run above, space (um)
    ("M1.e", "Metal1", 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.60),
    ("M2.e", "Metal2", 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", 10.0, 10.0, 0.60),
    ("M3.e", "Metal3", 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", 10.0, 10.0, 0.60),
    ("M4.e", "Metal4", 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", 10.0, 10.0, 0.60),
    ("M5.e", "Metal5", 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", 10.0, 10.0, 0.60),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]
WIDE_LAYERS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]

# The smallest space beside a wide line is searched up to twice the layer's largest rule.
SEARCH_FACTOR = 2.0


class RuleError(Exception):
    pass


# INPUT
def load(path, top_name):
    if not os.path.isfile(path):
        raise RuleError(f"missing layout file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"unreadable layout file {path}: {error}")
    values = [TIE_REACH_UM] + [value for rule in WIDE_RULES for value in (rule[2] / 2.0, rule[3], rule[4])]
    if any(abs(value / layout.dbu - round(value / layout.dbu)) > 1e-6 for value in values):
        raise RuleError(f"database unit {layout.dbu:g} um of {path} is too coarse for the rules")
    top = layout.cell(top_name)
    if top is None:
        tops = " ".join(sorted(cell.name for cell in layout.top_cells())) or "none"
        raise RuleError(f"no cell {top_name} in {path} (top cells: {tops})")

    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        region.merge()
        regions[name] = region

    missing = [name for name in REQUIRED if regions[name].is_empty()]
    if missing:
        described = ", ".join(f"{name} ({LAYERS[name][0]}/{LAYERS[name][1]})" for name in missing)
        raise RuleError(f"no shapes on {described} in cell {top_name}")
    return layout.dbu, regions


# LU.B
def circle(radius):
    points = []
    for k in range(CIRCLE_POINTS):
        angle = 2.0 * math.pi * k / CIRCLE_POINTS
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def check_lub(regions, dbu):
    # The kit forms PWell as NOT(NWell OR PWell:block) and the nSD mask as
    # NOT(pSD OR nSD:block), so N+ active is whatever Activ neither of the two covers.
    well = regions["NWell"] + regions["PWell.block"]
    activ = regions["Activ"] - well
    ties = activ & regions["pSD"]
    nplus = activ - regions["pSD"] - regions["nSD.block"]

    reach = ties.minkowski_sum(circle(round(TIE_REACH_UM / dbu)))
    reach.merge()
    far = nplus - reach
    far.merge()

    areas = []
    for polygon in far.each():
        box = polygon.bbox()
        areas.append((box.left, box.bottom, box.right, box.top, polygon.area()))
    areas.sort()
    return {
        "nplus_um2": nplus.area() * dbu * dbu,
        "ties": ties.count(),
        "far_um2": far.area() * dbu * dbu,
        "areas": areas,
    }


# WIDE METAL SPACE
def check_wide(layer, metal, dbu):
    rules = [rule for rule in WIDE_RULES if rule[1] == layer]
    search = SEARCH_FACTOR * max(rule[4] for rule in rules)
    shortest_run = min(rule[3] for rule in rules)

    # Wide parts are what survives an opening by the rule's width. A line of exactly that
    # width shrinks to nothing, so only lines wider than the rule are kept.
    wide_edges = {}
    wide_count = {}
    for name, _, width, _, _ in rules:
        half = round(width / 2.0 / dbu)
        wide = metal.sized(-half).sized(half) & metal
        wide.merge()
        wide_edges[name] = wide.edges()
        wide_count[name] = wide.count()

    # One shielded space check of the whole layer, so that no space is seen through
    # another line. A pair then falls under a rule when one of its edges runs along that
    # rule's wide parts for more than the rule's run.
    pairs = metal.space_check(round(search / dbu), metrics=db.Metrics.Projection,
                              min_projection=round(shortest_run / dbu) + 1)

    smallest = None
    violations = []
    for pair in pairs.each():
        distance = pair.distance()
        broken = []
        longest = 0
        for name, _, _, run, space in rules:
            along = max((db.Edges([edge]) & wide_edges[name]).length()
                        for edge in (pair.first, pair.second))
            if along <= round(run / dbu):
                continue
            if name == rules[0][0] and (smallest is None or distance < smallest):
                smallest = distance
            if distance < round(space / dbu):
                broken.append(name)
                longest = max(longest, along)
        if broken:
            box = pair.bbox()
            violations.append({"rules": broken, "distance": distance, "run": longest,
                               "box": (box.left, box.bottom, box.right, box.top)})

    violations.sort(key=lambda entry: entry["box"])
    return {
        "wide_lines": wide_count[rules[0][0]],
        "violations": violations,
        "smallest_um": None if smallest is None else smallest * dbu,
        "search_um": search,
        "run_um": rules[0][3],
        "limits": {rule[0]: rule for rule in rules},
    }


# REPORT
def place(box, dbu):
    return f"({box[0] * dbu:.3f}, {box[1] * dbu:.3f}) to ({box[2] * dbu:.3f}, {box[3] * dbu:.3f}) um"


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on an SG13G2 layout")
    parser.add_argument("gds")
    parser.add_argument("top")
    arguments = parser.parse_args()

    try:
        dbu, regions = load(arguments.gds, arguments.top)
    except RuleError as error:
        sys.stderr.write(f"layout_rules: {error}\n")
        return 2

    lub = check_lub(regions, dbu)
    wide = {layer: check_wide(layer, regions[layer], dbu) for layer in WIDE_LAYERS}

    # FIGURES
    lines = [
        f"top_cell={arguments.top}",
        f"lub_nplus_um2={lub['nplus_um2']:.3f}",
        f"lub_ties={lub['ties']}",
        f"lub_violations={len(lub['areas'])}",
        f"lub_far_um2={lub['far_um2']:.3f}",
    ]
    total = 0
    for layer in WIDE_LAYERS:
        result = wide[layer]
        total += len(result["violations"])
        smallest = "none" if result["smallest_um"] is None else f"{result['smallest_um']:.3f}"
        lines.append(f"{layer}_wide_lines={result['wide_lines']}")
        lines.append(f"{layer}_wide_space_violations={len(result['violations'])}")
        lines.append(f"{layer}_wide_space_min_um={smallest}")
    lines.append(f"wide_space_violations={total}")
    print("\n".join(lines))

    # VIOLATIONS
    if lub["ties"] == 0 and lub["areas"]:
        print(f"LU.b: no substrate tie in cell {arguments.top}")
    for left, bottom, right, top, area in lub["areas"]:
        print(f"LU.b: {area * dbu * dbu:.3f} um2 of N+ active farther than {TIE_REACH_UM:g} um "
              f"from a substrate tie, {place((left, bottom, right, top), dbu)}")
    for layer in WIDE_LAYERS:
        result = wide[layer]
        for entry in result["violations"]:
            limit = max(result["limits"][name][4] for name in entry["rules"])
            print(f"{', '.join(entry['rules'])}: {layer} space {entry['distance'] * dbu:.3f} um "
                  f"(at least {limit:.2f}) beside a wide line over {entry['run'] * dbu:.3f} um, "
                  f"{place(entry['box'], dbu)}")
        if result["smallest_um"] is None and result["wide_lines"]:
            print(f"{layer}: no neighbour within {result['search_um']:g} um of a wide line "
                  f"over a run above {result['run_um']:g} um")

    if lub["areas"] or total:
        return 1
    return 0


if __name__ == "__main__":
    # A crash must not exit with 1, which means a clean measurement with violations.
    try:
        status = main()
    except Exception:
        traceback.print_exc()
        status = 2
    sys.exit(status)
