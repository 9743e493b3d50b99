import argparse
import os
import sys

import klayout.db as db

from rules import LAYER_MAP, RuleError, load_top, read_layer_map

DEFAULT_GDS = "build/gds/gm_core.gds"
DEFAULT_NETLIST = "build/extracted/gm_core.spice"
DEFAULT_OUT = "build/wells/gm_core.spice"

# SG13G2 diode models, n-well to substrate junction (doutcaparea_mod of ddnwpsub), zero bias.
# A fixed capacitor at zero bias is kept because reverse bias only lowers it. Above 0.5 V of well
# bias it also covers the model's corner term (doutcapcorner_mod), which is left out.
AREA_F_PER_UM2 = 70.13e-18
EDGE_F_PER_UM = 471.3e-18

# conductors from the well tie up to the top metal, bottom first
STACK = ["Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# terminals of each element kind in the extracted netlist; x lines end in their model
TERMINALS = {"c": 2, "r": 2, "d": 2, "m": 4, "q": 3}


class WellError(Exception):
    pass


def read_netlist(path):
    if not os.path.isfile(path):
        raise WellError(f"no netlist at {path}")
    with open(path) as handle:
        text = handle.read()
    if not text.strip():
        raise WellError(f"{path} is empty")
    return text.splitlines()


def logical_lines(raw_lines):
    lines = []
    for number, raw in enumerate(raw_lines, 1):
        if raw.startswith("+") and lines:
            lines[-1][1] += " " + raw[1:].strip()
        else:
            lines.append([number, raw.rstrip()])
    return lines


def netlist_nets(lines, top, path):
    nets = set()
    inside = done = False
    for number, line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise WellError(f"{path}:{number}: subcircuit inside {top}")
            inside = len(words) > 1 and words[1] == top
            if inside and done:
                raise WellError(f"{path}:{number}: a second subcircuit {top}")
            if inside:
                nets.update(word for word in words[2:] if "=" not in word)
            continue
        if keyword == ".ends":
            done = done or inside
            inside = False
            continue
        if keyword == ".end":
            continue
        kind = keyword[0]
        if kind == "x":
            nodes = [word for word in words[1:] if "=" not in word][:-1]
        elif kind in TERMINALS and len(words) > TERMINALS[kind] + 1:
            nodes = words[1:1 + TERMINALS[kind]]
        else:
            raise WellError(f"{path}:{number}: cannot read {line.strip()!r}")
        if not nodes:
            raise WellError(f"{path}:{number}: no nodes in {line.strip()!r}")
        if inside:
            nets.update(nodes)
    if not done:
        raise WellError(f"{path} has no complete subcircuit {top}")
    return nets


def connectivity(layout, top, layer_map):
    def index(name):
        if name not in layer_map:
            raise WellError(f"the kit's layer map has no {name}")
        return layout.layer(*layer_map[name])

    # signoff keeps the top cell's labels alone, so the labels inside placed blocks name nothing here either
    for name in METALS:
        text = layout.find_layer(*layer_map[name + ".text"]) if name + ".text" in layer_map else None
        if text is None:
            continue
        for cell in layout.each_cell():
            if cell.cell_index() != top.cell_index():
                cell.shapes(text).clear()
    top.flatten(-1, True)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    nwell = extractor.make_layer(index("NWell.drawing"), "nwell")
    activ = extractor.make_layer(index("Activ.drawing"), "activ")
    pplus = extractor.make_layer(index("pSD.drawing"), "pplus")
    poly = extractor.make_layer(index("GatPoly.drawing"), "poly")

    # n+ active in a well is its tie; p+ source and drain are junctions, so they stay apart
    tie = (activ & nwell) - pplus - poly
    extractor.register(tie, "tie")
    conductors = [extractor.make_layer(index(name + ".drawing"), name) for name in STACK]

    extractor.connect(nwell)
    extractor.connect(tie)
    extractor.connect(nwell, tie)
    extractor.connect(tie, conductors[0])
    for lower, upper in zip(conductors, conductors[1:]):
        extractor.connect(lower)
        extractor.connect(lower, upper)
    extractor.connect(conductors[-1])

    labels = []
    for name in METALS:
        text = extractor.make_text_layer(index(name + ".text"), name + ".text")
        extractor.connect(conductors[STACK.index(name)], text)
        labels.append(text)

    extractor.extract_netlist()
    return extractor, nwell, labels


def find_wells(layout, top, layer_map):
    extractor, nwell, labels = connectivity(layout, top, layer_map)
    circuit = extractor.netlist().circuit_by_name(top.name)
    dbu = layout.dbu
    wells = []
    for net in circuit.each_net():
        region = extractor.shapes_of_net(net, nwell, True).merged()
        if region.is_empty():
            continue
        names = set()
        for label in labels:
            names.update(text.string for text in extractor.shapes_of_net(net, label, True).each())
        box = region.bbox().to_dtype(dbu)
        where = f"({box.left:.2f}, {box.bottom:.2f}; {box.right:.2f}, {box.top:.2f}) um"
        if not names:
            raise WellError(f"the n-well at {where} is tied to no labelled net")
        if len(names) > 1:
            raise WellError(f"the n-well at {where} is tied to a net labelled {', '.join(sorted(names))}")
        name = names.pop()
        for polygon in region.each():
            corner = polygon.bbox().to_dtype(dbu)
            wells.append({"net": name, "area": polygon.area() * dbu * dbu, "perimeter": polygon.perimeter() * dbu,
                          "corner": (corner.bottom, corner.left)})
    if not wells:
        raise WellError(f"no NWell in {top.name}")
    wells.sort(key=lambda well: (well["net"], well["corner"]))
    return wells


def capacitance(area, perimeter):
    return AREA_F_PER_UM2 * area + EDGE_F_PER_UM * perimeter


def write_netlist(lines, wells, top, substrate, gds, netlist, out):
    names = {line.split()[0].lower() for line in lines if line.split()}
    body = []
    for number, well in enumerate(wells, 1):
        name = f"cnwell{number}"
        if name in names:
            raise WellError(f"{netlist} already has an element {name}")
        body.append(f"* n-well {number}: {well['area']:.3f} um2, {well['perimeter']:.3f} um of edge")
        body.append(f"{name} {well['net']} {substrate} {capacitance(well['area'], well['perimeter']):.6e}")

    # the junctions go in before the end of the top subcircuit
    written = [f"* generated by layout/wells.py from {gds} and Magic's netlist {netlist}"]
    inside = False
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == top
        if inside and words and words[0].lower() == ".ends":
            written += body
            inside = False
        written.append(line)

    directory = os.path.dirname(out)
    if directory:
        os.makedirs(directory, exist_ok=True)
    with open(out, "w") as handle:
        handle.write("\n".join(written) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(prog="wells.py")
    parser.add_argument("--gds", default=DEFAULT_GDS)
    parser.add_argument("--netlist", default=DEFAULT_NETLIST)
    parser.add_argument("--out", default=DEFAULT_OUT)
    parser.add_argument("--substrate", default="vss")
    options = parser.parse_args(argv[1:])

    # a failed run must leave no netlist behind for signoff to simulate
    if os.path.exists(options.out):
        os.remove(options.out)

    try:
        layer_map = read_layer_map(LAYER_MAP)
        layout, top = load_top(options.gds)
        lines = read_netlist(options.netlist)
        nets = netlist_nets(logical_lines(lines), top.name, options.netlist)
        if options.substrate not in nets:
            raise WellError(f"the substrate net {options.substrate} is not in {options.netlist}")
        wells = find_wells(layout, top, layer_map)
        for well in wells:
            if well["net"] not in nets:
                raise WellError(f"the well net {well['net']} is not in {options.netlist}")

        # a well on the substrate net has no junction voltage, so it gets no capacitor
        shorted = [well for well in wells if well["net"] == options.substrate]
        wells = [well for well in wells if well["net"] != options.substrate]
        if not wells:
            raise WellError(f"every n-well in {options.gds} is on {options.substrate}")
        write_netlist(lines, wells, top.name, options.substrate, options.gds, options.netlist, options.out)
    except (RuleError, WellError) as error:
        print(f"wells: {error}", file=sys.stderr)
        return 1

    for well in shorted:
        print(f"wells: an n-well of {well['area']:.3f} um2 is on {options.substrate}, no capacitor")
    for well in wells:
        farads = capacitance(well["area"], well["perimeter"])
        print(f"{well['net']}: area {well['area']:.3f} um2, perimeter {well['perimeter']:.3f} um, "
              f"{farads * 1e15:.2f} fF")
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
