import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

DEFAULT_GDS = "build/gds/gm_core.gds"
LAYER_MAP = os.path.join(os.environ.get("PDK_ROOT") or "/opt/pdk",
                         "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# SG13G2 Layout Rules, rule LU.b
TIE_REACH_UM = 20.0

# SG13G2 Layout Rules, rules M1.e, Mn.e, M1.f, Mn.f and TM2.bR
# figure, layers, then width, parallel run and space in um
WIDE_RULES = [
    ("m1_wide_space_violations", ["Metal1"], 0.3, 1.0, 0.22),
    ("mn_wide_space_violations", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("wide10_space_violations", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    ("tm2_wide_space_violations", ["TopMetal2"], 5.0, 50.0, 5.0),
]

CIRCLE_POINTS = 512


class RuleError(Exception):
    pass


def read_layer_map(path):
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"cannot read the kit's layer map {path}: {error}")
    layers = {}
    for entry in root.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        layers[name.strip()] = (int(layer), int(datatype))
    return layers


def load_top(path):
    if not os.path.isfile(path):
        raise RuleError(f"no GDS at {path}")
    if os.path.getsize(path) == 0:
        raise RuleError(f"{path} is empty")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise RuleError(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, expected exactly one")
    return layout, tops[0]


class Layers:
    def __init__(self, layout, top, layer_map):
        self.layout = layout
        self.top = top
        self.layer_map = layer_map

    def __getitem__(self, name):
        if name not in self.layer_map:
            raise RuleError(f"the kit's layer map has no {name}")
        layer, datatype = self.layer_map[name]
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()


def circle(radius):
    # the polygon's sides touch the circle, so the grown area never falls short of
    # the radius, and along the axes it is exact
    corner = radius / math.cos(math.pi / CIRCLE_POINTS)
    points = []
    for step in range(CIRCLE_POINTS):
        angle = (2 * step + 1) * math.pi / CIRCLE_POINTS
        points.append(db.Point(round(corner * math.cos(angle)), round(corner * math.sin(angle))))
    return db.Polygon(points)


def uncovered(nplus, ties, reach):
    return nplus - ties.minkowski_sum(circle(reach))


def latchup(layers, dbu):
    substrate_block = layers["NWell.drawing"] + layers["PWell.block"]
    activ = layers["Activ.drawing"] - substrate_block
    pplus = layers["pSD.drawing"]
    nplus = (activ - pplus - layers["nSD.block"]).merged()
    ties = (activ & pplus).merged()

    if nplus.is_empty() and ties.is_empty():
        raise RuleError("no N+ area and no substrate tie outside NWell, nothing to measure")
    if nplus.is_empty():
        return 0.0, 0
    if ties.is_empty():
        raise RuleError(f"{nplus.count()} N+ areas outside NWell and no substrate tie")

    # every point of an N+ area must be in reach, not only its nearest edge
    reach = round(TIE_REACH_UM / dbu)
    violations = uncovered(nplus, ties, reach).merged()
    count = nplus.interacting(violations).count()

    # smallest reach in database units that covers every N+ area
    box = nplus.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu, count


def side_halos(metal, wide, space):
    # only the wide line's edges on the metal outline face a space; its other
    # edges border the narrower metal that it runs into
    edges = wide.edges() & metal.edges()
    for edge in edges.each():
        yield edge, db.Edges(edge).extended_out(space)


def facing_part(edge, piece):
    length = edge.length()
    along_x = (edge.p2.x - edge.p1.x) / length
    along_y = (edge.p2.y - edge.p1.y) / length
    spans = [(point.x - edge.p1.x) * along_x + (point.y - edge.p1.y) * along_y
             for point in piece.each_point_hull()]
    start, end = max(min(spans), 0.0), min(max(spans), length)
    return db.Edge(round(edge.p1.x + along_x * start), round(edge.p1.y + along_y * start),
                   round(edge.p1.x + along_x * end), round(edge.p1.y + along_y * end))


def wide_space_markers(metal, width, run, space):
    half = width // 2
    wide = metal.sized(-half).sized(half) & metal
    markers = db.Region()
    for edge, halo in side_halos(metal, wide, space):
        neighbours = (halo & metal).merged()
        for piece in neighbours.each():
            part = facing_part(edge, piece)
            if part.length() > run:
                markers += db.Edges(part).extended_out(space) - metal
    return markers.merged()


def wide_spacing(layers, dbu):
    counts = {}
    for figure, names, width_um, run_um, space_um in WIDE_RULES:
        width = round(width_um / dbu)
        run = round(run_um / dbu)
        space = round(space_um / dbu)
        total = 0
        for name in names:
            metal = layers[name + ".drawing"]
            if not metal.is_empty():
                total += wide_space_markers(metal, width, run, space).count()
        counts[figure] = total
    return counts


def main(argv):
    check = "--check" in argv[1:]
    paths = [word for word in argv[1:] if word != "--check"]
    path = paths[0] if paths else DEFAULT_GDS
    try:
        layer_map = read_layer_map(LAYER_MAP)
        layout, top = load_top(path)
        layers = Layers(layout, top, layer_map)
        distance, tie_violations = latchup(layers, layout.dbu)
        spacing = wide_spacing(layers, layout.dbu)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1

    print(f"lu_b_tie_distance_um = {distance:.3f}")
    print(f"lu_b_violations = {tie_violations}")
    for figure, count in spacing.items():
        print(f"{figure} = {count}")
    print(f"wide_space_violations = {sum(spacing.values())}")

    # with --check the figures also gate, as a make step
    if check and (tie_violations or distance > TIE_REACH_UM or any(spacing.values())):
        print(f"rules: {path} breaks LU.b or a wide-metal spacing rule", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
