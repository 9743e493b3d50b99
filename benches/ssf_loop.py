#!/usr/bin/env python3
"""Follower loop margins of both ssf cells, from a probe at the MF gates.

The closed-loop estimate T = H/(1 - H) from v(va)/v(in) is printed beside it for
comparison only: it counts the MD gate feedthrough as loop gain and reads high.
"""

import cmath
import math
import os
import subprocess
import sys

NMOS = "sg13_lv_nmos"
HALVES = (("vap", "xp"), ("van", "xn"))
MODES = (("inphase", 0), ("antiphase", 180))
CELLS = ("in", "out")
TERMINALS = {"b": 2, "c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2, "e": 4, "g": 4, "m": 4}


class MeasureError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def instance_nodes(words):
    nodes = []
    for word in words[1:]:
        if "=" in word:
            break
        nodes.append(word)
    return nodes[:-1], nodes[-1] if nodes else ""


def subckts(text):
    """Map each subcircuit name to (ports, body lines)."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            current = words[1].lower()
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words and words[0].lower() == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


def flatten(text, top):
    """Return the ports and the device lines of top, its own subcircuits expanded.

    Inner nets and instances take the instance path joined by underscores (xin/vap becomes xin_vap),
    as in the extracted netlist, so that schematic and layout are searched alike.
    """
    library = subckts(text)
    if top not in library:
        raise MeasureError(f"no subcircuit {top} in the netlist")
    ports, _ = library[top]

    def expand(name, mapping, prefix, depth):
        if depth > 10:
            raise MeasureError(f"subcircuit {name} nests too deep")
        lines = []
        for line in library[name][1]:
            words = line.split()
            if not words or words[0].startswith("*") or words[0].startswith("."):
                continue
            nodes, model = instance_nodes(words)
            kind = words[0][0].lower()
            if kind == "x" and model.lower() in library:
                inner_ports = library[model.lower()][0]
                if len(inner_ports) != len(nodes):
                    raise MeasureError(f"{words[0]} has {len(nodes)} nodes, {model} has {len(inner_ports)} ports")
                inner = {port: local(node, mapping, prefix) for port, node in zip(inner_ports, nodes)}
                lines += expand(model.lower(), inner, prefix + [words[0]], depth + 1)
                continue
            if kind != "x":
                if kind not in TERMINALS:
                    raise MeasureError(f"unknown element {words[0]} in {name}")
                nodes = words[1:1 + TERMINALS[kind]]
            renamed = [local(node, mapping, prefix) for node in nodes]
            name_out = "_".join([words[0]] + prefix) if prefix else words[0]
            rest = words[1 + len(nodes):]
            lines.append(" ".join([name_out] + renamed + rest))
        return lines

    def local(node, mapping, prefix):
        if node in mapping:
            return mapping[node]
        if node == "0" or not prefix:
            return node
        return "_".join(prefix + [node])

    return ports, expand(top, {port: port for port in ports}, [], 0)


def probe_core(text, top="gm_core"):
    """Return a gm_core_probe subcircuit: gm_core flat, with each MF gate moved to a port of its own.

    MF is the nmos whose gate is a cell's x net and whose drain, or source (extraction may swap
    them), is that cell's va net or lies under a cascode on va and the series switch below it.
    """
    ports, body = flatten(text, top)
    parsed = [line.split() for line in body]

    def nmos(words):
        if not words or words[0][0].lower() != "x":
            return None
        nodes, model = instance_nodes(words)
        return nodes if model.lower() == NMOS and len(nodes) == 4 else None

    found = [nmos(words) for words in parsed]
    devices = [nodes for nodes in found if nodes]
    probe_ports = []
    for cell in CELLS:
        for va, x in HALVES:
            va_net, x_net = f"x{cell}_{va}", f"x{cell}_{x}"
            if x_net in ports:
                raise MeasureError(f"{x_net} is a port of {top}; the probe needs it internal")
            # the cascode on va, then the series switch that matches ch3
            feeds = {va_net}
            for _ in range(2):
                for nodes in devices:
                    for end, other in ((nodes[0], nodes[2]), (nodes[2], nodes[0])):
                        if end in feeds and nodes[1] != x_net:
                            feeds.add(other)
            moved = 0
            for words, nodes in zip(parsed, found):
                if nodes and nodes[1] == x_net and (nodes[0] in feeds or nodes[2] in feeds):
                    words[2] = x_net + "_mf"
                    moved += 1
            if moved == 0:
                raise MeasureError(f"no MF device (nmos, gate {x_net}, drain on {va_net} or under a cascode and a switch on it) in {top}")
            probe_ports += [x_net, x_net + "_mf"]
    lines = [" ".join([".subckt", "gm_core_probe"] + ports + probe_ports)]
    lines += [" ".join(words) for words in parsed]
    lines.append(".ends gm_core_probe")
    return "\n".join(lines) + "\n"


def tian(b, c):
    """Return ratio from the voltage run (b: v at the x side) and the current run (c: probe current)."""
    tv = -b / (b + 1)
    ti = -(1 + c) / c
    return (tv * ti - 1) / (tv + ti + 2)


def closed_loop(h):
    return h / (1 - h)


def unwrap_degrees(values):
    phases = []
    previous = None
    offset = 0.0
    for value in values:
        angle = math.degrees(cmath.phase(value))
        if previous is not None:
            while angle + offset - previous > 180:
                offset -= 360
            while angle + offset - previous < -180:
                offset += 360
        previous = angle + offset
        phases.append(previous)
    return phases


def phase_margin(freq, loop):
    """Phase margin (deg) and crossover (Hz) of a return ratio that falls through 0 dB."""
    if len(freq) != len(loop) or len(freq) < 3:
        raise MeasureError("loop data too short")
    if loop[0].real <= 0:
        return -180.0, float("nan")
    phases = unwrap_degrees(loop)
    magnitudes = [20 * math.log10(abs(value)) for value in loop]
    if magnitudes[0] <= 0:
        raise MeasureError("loop gain is below 0 dB at the lowest frequency")
    for index in range(len(loop) - 1):
        high, low = magnitudes[index], magnitudes[index + 1]
        if high >= 0 > low:
            share = high / (high - low)
            log_f = math.log10(freq[index]) + share * (math.log10(freq[index + 1]) - math.log10(freq[index]))
            phase = phases[index] + share * (phases[index + 1] - phases[index])
            return (phase + 360.0) % 360.0 - 180.0, 10 ** log_f
    raise MeasureError("loop gain never falls through 0 dB")


def read_columns(path, count):
    if not os.path.exists(path):
        raise MeasureError(f"missing simulation output {path}")
    freq, rows = [], []
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].split() or lines[0].split()[0] != "frequency":
        raise MeasureError(f"{path}: no header line")
    for line in lines[1:]:
        words = line.split()
        if len(words) != count + 1:
            raise MeasureError(f"{path}: unparsed line {line!r}")
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}: unparsed line {line!r}") from None
        freq.append(numbers[0])
        rows.append(numbers[1:])
    if len(freq) < 3:
        raise MeasureError(f"{path}: too few points")
    return freq, rows


def complex_column(rows, index):
    return [complex(row[2 * index], row[2 * index + 1]) for row in rows]


def probe_case(folder, cell, mode):
    freq, voltage = read_columns(os.path.join(folder, f"v_{cell}_{mode}.txt"), 2)
    freq_i, current = read_columns(os.path.join(folder, f"i_{cell}_{mode}.txt"), 2)
    if freq != freq_i:
        raise MeasureError(f"{cell} {mode}: the two runs have different frequencies")
    b = complex_column(voltage, 0)
    c = complex_column(current, 0)
    return phase_margin(freq, [tian(bb, cc) for bb, cc in zip(b, c)])


def closed_case(folder, cell, mode):
    freq, rows = read_columns(os.path.join(folder, f"h_{cell}_{mode}.txt"), 2)
    h = complex_column(rows, 0)
    return phase_margin(freq, [closed_loop(value) for value in h])


def worst(results):
    """The lower margin of (name, (pm, ugf)) pairs."""
    if not results:
        raise MeasureError("no margin measured")
    return min(results, key=lambda item: item[1][0])


def deck(header, netlist, probe_text, vdd, folder):
    lines = [
        "ssf follower loops, tian probe at the mf gates",
        f".include {header}",
        f".include {netlist}",
        probe_text,
        f"vdd vdd 0 {vdd}",
        f"ven en_src 0 {vdd}",
        "ren en_src en 1k",
        "* the icf loop stays closed at dc and is opened above 1 khz, so fb is an ac ground",
        "xcore vdd 0 inp inn out_divider vref_in sa sb vbp vbn vbc p1 p2 m1 m2 corr_p corr_n"
        " in_xp in_xp_mf in_xn in_xn_mf out_xp out_xp_mf out_xn out_xn_mf gm_core_probe",
        "lopen out out_divider 1e3",
        "cground out_divider 0 1",
        "xsum vdd 0 en sa sb out vbn vref_in m1n m2n summer",
        "xbias vdd 0 en vbp vbn vbc bias",
        "* static mode: chop and clk low",
        "xclock vdd 0 0 0 en alive p1 p2 m1 m2 m1n m2n run chopclk",
        "xmonitor vdd 0 0 vbn en alive clkmon",
        "xrrl vdd 0 run out vref_in corr_p corr_n m1 m2 m1n m2n vbn rrl",
        "cload out 0 2p",
        "* klu and 1 Tohm shunts, because the gate netlist of chopclk leaves some operating points without them",
        ".options klu rshunt=1e12",
        "vcm cm 0 0.3",
        "vp inp_src cm dc 0 ac 0",
        "vn inn_src cm dc 0 ac 0",
        "rp inp_src inp 1k",
        "rn inn_src inn 1k",
        "vref vref_src 0 0.3 ac 0",
        "rref vref_src vref_in 100",
    ]
    for cell in CELLS:
        for side in ("p", "n"):
            lines.append(f"vprobe_{cell}_{side} {cell}_x{side}_mf {cell}_x{side} dc 0 ac 0")
            lines.append(f"iprobe_{cell}_{side} 0 {cell}_x{side} dc 0 ac 0")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    sweep = "ac dec 40 1k 10g"
    for cell in CELLS:
        for mode, phase in MODES:
            for kind in ("v", "i"):
                lines.append(f"alter {kind}probe_{cell}_p acmag=1")
                lines.append(f"alter {kind}probe_{cell}_n acmag=1")
                lines.append(f"alter {kind}probe_{cell}_n acphase={phase}")
                lines.append(sweep)
                probe = f"v({cell}_xp)" if kind == "v" else f"i(vprobe_{cell}_p)"
                lines.append(f"let re_{kind} = real({probe})")
                lines.append(f"let im_{kind} = imag({probe})")
                lines.append(f"wrdata {folder}/{kind}_{cell}_{mode}.txt re_{kind} im_{kind}")
                lines.append(f"alter {kind}probe_{cell}_p acmag=0")
                lines.append(f"alter {kind}probe_{cell}_n acmag=0")
    # closed-loop estimate, input cell from its inputs, output cell from vref
    for mode, phase in MODES:
        lines += ["alter vp acmag=1", "alter vn acmag=1", f"alter vn acphase={phase}", sweep,
                  "let re_h = real(v(xcore.xin_vap) / v(inp))", "let im_h = imag(v(xcore.xin_vap) / v(inp))",
                  f"wrdata {folder}/h_in_{mode}.txt re_h im_h",
                  "alter vp acmag=0", "alter vn acmag=0"]
    lines += ["alter vref acmag=1", sweep,
              "let re_h = real(v(xcore.xout_van) / v(vref_in))", "let im_h = imag(v(xcore.xout_van) / v(vref_in))",
              f"wrdata {folder}/h_out_inphase.txt re_h im_h",
              "echo probe_runs_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"ssf_loop: environment incomplete: {error}", file=sys.stderr)
        return 2
    try:
        with open(netlist) as handle:
            probe_text = probe_core(handle.read())
        path = os.path.join(folder, "ssf_loop.sp")
        with open(path, "w") as handle:
            handle.write(deck(header, netlist, probe_text, vdd, folder))
        run = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, timeout=1200)
        with open(os.path.join(folder, "ssf_loop.log"), "w") as handle:
            handle.write(run.stdout + run.stderr)
        if run.returncode != 0 or "probe_runs_done" not in run.stdout:
            raise MeasureError(f"ngspice failed (exit {run.returncode}), see ssf_loop.log")
        for cell in CELLS:
            results = [(mode, probe_case(folder, cell, mode)) for mode, _ in MODES]
            for mode, (margin, crossover) in results:
                print(f"pm_{cell}_{mode}_deg = {margin:.3f}")
                print(f"ugf_{cell}_{mode}_mhz = {crossover / 1e6:.4g}")
            mode, (margin, _) = worst(results)
            print(f"pm_{cell}_deg = {margin:.3f}")
        for cell, modes in (("in", ("inphase", "antiphase")), ("out", ("inphase",))):
            for mode in modes:
                try:
                    margin, crossover = closed_case(folder, cell, mode)
                except MeasureError as error:
                    print(f"closed-loop estimate, {cell} {mode}: {error}")
                    continue
                print(f"pm_{cell}_{mode}_closed_deg = {margin:.3f}")
    except (MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"ssf_loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
