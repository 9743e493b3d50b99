import math
import os

import pya

LAYERS = {"GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
          "Metal4": (50, 0), "Metal4.text": (50, 25), "Metal5": (67, 0), "Metal5.text": (67, 25),
          "NWell": (31, 0)}
# routing grid and wire width, um
TRACK = 0.8
WIRE = 0.3
SCALE = {"u": 1.0, "n": 1e-3, "m": 1e3}


def micrometres(text, where):
    try:
        if text[-1] in SCALE:
            return float(text[:-1]) * SCALE[text[-1]]
        return float(text) * 1e6
    except (ValueError, IndexError):
        raise RuntimeError(f"{where}: cannot read the size {text!r}")


def read_sizes(path):
    sizes = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split("$")[0].split()
            if not words or not words[0].lower().startswith("x"):
                continue
            values = dict(word.split("=", 1) for word in words if "=" in word)
            where = f"{path}:{number}"
            found = {key: micrometres(values[key], where) for key in ("w", "l") if key in values}
            if len(found) < 2:
                raise RuntimeError(f"{where}: {words[0]} has no w and l")
            found["ng"] = int(values.get("ng", "1"))
            sizes[words[0].lower()] = found
    return sizes


def size(sizes, name, parts=1):
    if name not in sizes:
        raise RuntimeError(f"no {name} in the schematic")
    w, l, ng = sizes[name]["w"], sizes[name]["l"], sizes[name]["ng"]
    if ng % parts:
        raise RuntimeError(f"{name} has ng={ng}, which does not split into {parts}")
    return w / parts, l, ng // parts


def mos_params(w, l, ng):
    return {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}


def free(taken, index, low, high, name):
    return all(other == name or high < start or low > end for start, end, other in taken.get(index, []))


class Sheet:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.pins = {}
        self.taken_columns = {}
        self.taken_rows = {}

    def draw(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(pya.DBox(x1, y1, x2, y2))

    def label(self, layer, name, x, y):
        self.top.shapes(self.layout.layer(*LAYERS[layer + ".text"])).insert(pya.DText(name, pya.DTrans(pya.DVector(x, y))))

    def variant(self, kind, params):
        return self.layout.create_cell(kind, "SG13_dev", params)

    def place(self, name, params, x, y):
        cell = self.variant(name, params)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))
        return cell

    def width(self, kind, w, l, ng):
        return self.variant(kind, mos_params(w, l, ng)).dbbox().width()

    def boxes(self, cell, layer, x, y):
        index = self.layout.find_layer(*LAYERS[layer])
        found = [item.shape().dbbox().transformed(item.dtrans()) for item in cell.begin_shapes_rec(index).each()]
        return [box.moved(x, y) for box in found if not box.empty()]

    def via(self, bottom, upper, x, y, count=1):
        self.place("via_stack", {"b_layer": bottom, "t_layer": upper, "vn_columns": 1, "vn_rows": count}, x, y)

    def pin(self, name, x1, y1, x2, y2, least=2.0):
        middle = (x1 + x2) / 2
        x1, x2 = min(x1, middle - least / 2), max(x2, middle + least / 2)
        self.draw("Metal2", x1, y1, x2, y2)
        self.pins.setdefault(name, []).append(pya.DBox(x1, y1, x2, y2))

    def mos(self, kind, w, l, ng, x, y, drain, gate, source, well_tie=False, reach=None, least=2.0):
        cell = self.place(kind, mos_params(w, l, ng), x, y)
        finger = w / ng
        strips = sorted({(box.left, box.right) for box in self.boxes(cell, "Metal1", x, y)
                         if abs(box.height() - finger) < 1e-3})
        gates = sorted({(box.left, box.right) for box in self.boxes(cell, "GatPoly", x, y) if box.height() > finger})

        def strap(name, x1, y1, x2, y2):
            # vss straps of an array run out to its side spines, so they take no drop
            if reach and name == "vss":
                self.draw("Metal2", min(x1, reach[0]), y1, max(x2, reach[1]), y2)
            else:
                self.pin(name, x1, y1, x2, y2, least)

        # gate bar
        self.draw("GatPoly", gates[0][0], y - 0.7, gates[-1][1], y - 0.18)
        for left, right in gates:
            middle = (left + right) / 2
            self.draw("Cont", middle - 0.08, y - 0.62, middle + 0.08, y - 0.46)
            self.via("Metal1", "Metal2", middle, y - 0.54)
        self.draw("Metal1", gates[0][0], y - 0.67, gates[-1][1], y - 0.41)
        strap(gate, gates[0][0], y - 0.74, gates[-1][1], y - 0.34)

        # source and drain straps
        band = min(0.8, (finger - 1.0) / 2)
        count = int((band + 0.12) / 0.41)
        for group, terminal, low in ((strips[0::2], source, y + 0.3), (strips[1::2], drain, y + finger - 0.3 - band)):
            for left, right in group:
                self.via("Metal1", "Metal2", (left + right) / 2, low + band / 2, count)
            end = group[-1][1]
            if well_tie and terminal == source:
                # with an odd finger count the last strip is a drain, so the tie goes past it
                end = strips[-1][1]
                self.place("ntap1", {"w": "1u", "l": f"{finger:g}u"}, end + 0.9, y)
                self.via("Metal1", "Metal2", end + 1.4, low + band / 2, count)
                end += 1.9
                self.draw("NWell", x - 0.31, y - 0.31, end + 0.31, y + finger + 0.31)
            strap(terminal, group[0][0], low, end, low + band)

    def tap(self, kind, name, x1, x2, y):
        self.place(kind, {"w": f"{x2 - x1:.2f}u", "l": "1u"}, x1, y)
        for n in range(int((x2 - x1 - 0.6) / 2.0) + 1):
            self.via("Metal1", "Metal2", x1 + 0.4 + n * 2.0, y + 0.5)
        self.pin(name, x1 + 0.2, y + 0.3, x2 - 0.2, y + 0.7)

    def resistor(self, x, y, w, l, bottom, upper):
        self.place("rppd", {"w": f"{w:g}u", "l": f"{l:g}u"}, x - w / 2, y)
        for end, name in ((y - 0.28, bottom), (y + l + 0.28, upper)):
            self.via("Metal1", "Metal2", x, end)
            self.pin(name, x - 0.4, end - 0.2, x + 0.4, end + 0.2)

    def wire(self, name, y):
        terminals = self.pins[name]
        row = round(y / TRACK)
        while not free(self.taken_rows, row, min(box.left for box in terminals) - 2,
                       max(box.right for box in terminals) + 2, name):
            row += 1
        y = row * TRACK

        # one metal3 drop from each pin, in the free column nearest the middle of the net
        target = sum(box.center().x for box in terminals) / len(terminals)
        drops = []
        for box in terminals:
            middle = box.center().y
            low, high = min(middle, y) - 0.5, max(middle, y) + 0.5
            choices = range(math.ceil((box.left + 0.15) / TRACK), math.floor((box.right - 0.15) / TRACK) + 1)
            column = next((index for index in sorted(choices, key=lambda index: abs(index * TRACK - target))
                           if free(self.taken_columns, index, low, high, name)), None)
            if column is None:
                raise RuntimeError(f"no free column for {name} at {box}")
            self.taken_columns.setdefault(column, []).append((low, high, name))
            x = column * TRACK
            drops.append(x)
            if abs(middle - y) < 1e-6:
                self.via("Metal2", "Metal4", x, y)
                continue
            self.via("Metal2", "Metal3", x, middle)
            self.via("Metal3", "Metal4", x, y)
            self.draw("Metal3", x - WIRE / 2, min(middle, y, (middle + y) / 2 - 0.3),
                      x + WIRE / 2, max(middle, y, (middle + y) / 2 + 0.3))

        # metal4 trunk
        start, end = min(drops), max(drops)
        self.taken_rows.setdefault(row, []).append((start - 0.6, end + 0.6, name))
        self.draw("Metal4", min(start - 0.2, (start + end) / 2 - 0.5), y - WIRE / 2,
                  max(end + 0.2, (start + end) / 2 + 0.5), y + WIRE / 2)
        self.label("Metal4", name, (start + end) / 2, y)
        return y

    def write(self, path):
        # variants measured for their widths and never placed are dropped
        for cell in self.layout.top_cells():
            if cell.cell_index() != self.top.cell_index():
                self.layout.delete_cell(cell.cell_index())
        options = pya.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        directory = os.path.dirname(path)
        if directory:
            os.makedirs(directory, exist_ok=True)
        self.layout.write(path, options)
