import argparse
import math
import sys

import klayout.db as db

# gds layer and datatype, from section 2 of the SG13G2 Layout Rules
LAYERS = {
    "activ": (1, 0),
    "nsd": (7, 0),
    "nsd_block": (7, 21),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "psd": (14, 0),
    "ind": (27, 0),
    "metal3": (30, 0),
    "nwell": (31, 0),
    "pwell": (46, 0),
    "pwell_block": (46, 21),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

LU_B_UM = 20.0

# layer, rule, wider than (um), run above (um), space (um)
WIDE_RULES = [
    ("metal1", "M1.e", 0.3, 1.0, 0.22),
    ("metal1", "M1.f", 10.0, 10.0, 0.6),
    *[rule for n in range(2, 6) for rule in (
        (f"metal{n}", f"M{n}.e", 0.39, 1.0, 0.24),
        (f"metal{n}", f"M{n}.f", 10.0, 10.0, 0.6))],
    ("topmetal2", "TM2.bR", 5.0, 50.0, 5.0),
]

# spaces are measured out to this multiple of the rule's space
WINDOW_FACTOR = 10

CIRCLE_POINTS = 256
GDS_HEADER = b"\x00\x06\x00\x02"


class InputError(Exception):
    pass


def load(path, cell_name=None):
    try:
        with open(path, "rb") as stream:
            head = stream.read(4)
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None
    if head != GDS_HEADER:
        raise InputError(f"{path} is not a GDS stream")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}") from None

    if cell_name is not None:
        if not layout.has_cell(cell_name):
            raise InputError(f"{path} has no cell {cell_name}")
        return layout, layout.cell(cell_name)
    tops = layout.top_cells()
    if not tops:
        raise InputError(f"{path} has no top cell")
    if len(tops) > 1:
        names = sorted(cell.name for cell in tops)
        listed = ", ".join(names[:4]) + (", ..." if len(names) > 4 else "")
        raise InputError(f"{path} has {len(names)} top cells ({listed}), choose one with --cell")
    return layout, tops[0]


def flat_regions(layout, cell):
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        regions[name] = region.merged()
    return regions


def grown(region, distance):
    circle = db.Polygon([
        db.Point(round(distance * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(distance * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)])
    return region.minkowski_sum(circle).merged()


def centre_um(box, dbu):
    centre = box.center()
    return f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f})"


def substrate_ties(regions, extent):
    # derived layers of section 4.2 of the SG13G2 Layout Rules
    pwell = (extent - (regions["nwell"] + regions["pwell_block"])) + regions["pwell"]
    nsd = (extent - (regions["psd"] + regions["nsd_block"])) + regions["nsd"]
    nplus = (regions["activ"] & nsd & pwell).merged()
    ties = (regions["activ"] & regions["psd"] & pwell).merged()
    return nplus, ties


def farthest_from_ties(nplus, ties, start):
    # bisection on the smallest growth of the ties that covers every N+ area
    low, high = 0, start
    while not (nplus - grown(ties, high)).is_empty():
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def check_lu_b(regions, extent, dbu):
    nplus, ties = substrate_ties(regions, extent)
    figures = {"nplus_areas": nplus.count(), "substrate_ties": ties.count()}
    errors = []
    if nplus.is_empty():
        figures["lu_b_violations"] = 0
        return figures, errors

    limit = round(LU_B_UM / dbu)
    if not ties.is_empty():
        figures["lu_b_um"] = farthest_from_ties(nplus, ties, limit) * dbu

    # a region interacting with itself selects nothing, so the tie-less case takes a copy
    uncovered = nplus - grown(ties, limit) if not ties.is_empty() else nplus.dup()
    for area in nplus.interacting(uncovered).each():
        part = uncovered & db.Region(area)
        errors.append(f"LU.b: N+ Activ at {centre_um(part.bbox(), dbu)} um is more than "
                      f"{LU_B_UM:g} um from a substrate tie")
    figures["lu_b_violations"] = len(errors)
    return figures, errors


def wide_spacing(metal, wide_source, width, run, window):
    half = width // 2
    wide = wide_source.sized(-half).sized(half)
    narrow = metal - wide
    options = (False, db.Region.Euclidian, None, run + 1, None, True,
               db.Region.NoOppositeFilter, db.Region.NoRectFilter, False,
               db.Region.IgnoreProperties, db.Region.NeverIncludeZeroDistance)

    # wide against wide covers notches, wide against the rest covers narrow arms of the same shape
    pairs = list(wide.space_check(window, *options).each())
    pairs += list(wide.separation_check(narrow, window, *options).each())
    return wide.count(), pairs


def check_wide_spacing(regions, dbu):
    figures = {}
    errors = []
    for layer, rule, width_um, run_um, space_um in WIDE_RULES:
        metal = regions[layer]
        wide_source = metal - regions["ind"] if layer == "topmetal2" else metal
        limit = round(space_um / dbu)
        count, pairs = wide_spacing(metal, wide_source, round(width_um / dbu),
                                    round(run_um / dbu), WINDOW_FACTOR * limit)

        tier = "wide" if width_um < 10 else "wide10"
        figures[f"{tier}_lines_{layer}"] = count
        if pairs:
            name = f"space_{layer}_um" if tier == "wide" else f"space_wide10_{layer}_um"
            figures[name] = min(pair.distance() for pair in pairs) * dbu
        for pair in pairs:
            if pair.distance() < limit:
                errors.append(f"{rule}: {layer} space {pair.distance() * dbu:.3f} um is below "
                              f"{space_um:g} um beside a line wider than {width_um:g} um "
                              f"at {centre_um(pair.bbox(), dbu)} um")
    figures["spacing_violations"] = len(errors)
    return figures, errors


def subcircuit_ports(path, cell_name):
    """Ports of the subcircuit cell_name in a SPICE netlist, continuation lines joined."""
    try:
        with open(path, errors="replace") as stream:
            text = stream.read()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell_name.lower():
            return [word.lower() for word in words[2:] if "=" not in word]
    raise InputError(f"{path} has no subcircuit {cell_name}")


def unlabelled_ports(layout, cell, ports):
    # a port counts as labelled by a text on any layer of the top cell itself
    labels = set()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            labels.add(shape.text.string.lower())
    return [port for port in ports if port not in labels]


def print_figures(figures):
    for name, value in figures.items():
        if isinstance(value, float):
            print(f"{name} = {value:.3f}")
        else:
            print(f"{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m sorrel_trip.rules",
        description="Check LU.b and the wide-line spacing rules of SG13G2 on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell, when the GDS holds more than one")
    parser.add_argument("--netlist", help="SPICE netlist whose subcircuit of the top cell's name gives the "
                        "ports that must be labelled in the top cell")
    parser.add_argument("--measure-only", action="store_true",
                        help="exit 0 once measured and list each violation as 'violation:', for a run whose limits "
                        "are held by rows of its own")
    args = parser.parse_args(argv)

    try:
        layout, cell = load(args.gds, args.cell)
        ports = subcircuit_ports(args.netlist, cell.name) if args.netlist else []
    except InputError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 2
    if args.netlist:
        missing = unlabelled_ports(layout, cell, ports)
        print(f"ports_unlabelled = {len(missing)}")
        if missing:
            print(f"Error: ports of {cell.name} with no label in the top cell: {', '.join(missing)}", file=sys.stderr)
            return 2

    # a failure inside klayout exits 2, so it is never taken for a rule violation
    try:
        dbu = layout.dbu
        regions = flat_regions(layout, cell)
        extent = db.Region(cell.bbox())
        lu_figures, lu_errors = check_lu_b(regions, extent, dbu)
        spacing_figures, spacing_errors = check_wide_spacing(regions, dbu)
    except RuntimeError as error:
        print(f"Error: checks of {cell.name} failed: {error}", file=sys.stderr)
        return 2

    print_figures(lu_figures)
    print_figures(spacing_figures)
    for error in lu_errors + spacing_errors:
        print(f"{'violation' if args.measure_only else 'Error'}: {error}")
    return 1 if (lu_errors or spacing_errors) and not args.measure_only else 0


if __name__ == "__main__":
    sys.exit(main())
