#!/usr/bin/env python3
"""Parameters of the real-number model from block simulations, and its gain against the transistors.

Every parameter comes from a block driven on its own at the corner: the divider alone, each ssf cell
with the other held balanced, the icf loop opened at out, the summer with sb driven, and each block's
own supply. The whole amplifier runs once, with the function bench's steps, only for the comparison.
"""

import cmath
import math
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

from ssf_loop import MeasureError, flatten, phase_margin, read_columns  # noqa: E402

VCM = 0.3
VCM_HIGH = 0.45
VREF = 0.3
VD_STEP = 0.015
VF_STEP = 0.015
OUT_LOW, OUT_HIGH = 0.15, 0.45
NUMBER = re.compile(r"^raw (\w+) = (\S+)$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
BLOCKS = ("gm_core", "summer", "bias")
PARAMETERS = ("gain_vv", "offset_v", "pole_hz", "cm_vv", "idd_a", "idd_off_a", "out_min_v", "out_max_v")


def split_core(text, top="gm_core"):
    """Return gm_core flat as gm_core_split, with the divider's fb end moved to a port fb_div.

    The divider is every rppd with a terminal on fb, so the output cell keeps fb and the divider
    alone drives fb_div.
    """
    ports, body = flatten(text, top)
    if "fb" in ports:
        raise MeasureError(f"fb is a port of {top}; the split needs it internal")
    lines = []
    moved = 0
    for line in body:
        words = line.split()
        nodes = []
        for word in words[1:]:
            if "=" in word:
                break
            nodes.append(word)
        if words[0][0].lower() == "x" and nodes and nodes[-1].lower() == "rppd" and "fb" in nodes[:-1]:
            count = len(nodes) - 1
            words[1:1 + count] = ["fb_div" if node == "fb" else node for node in words[1:1 + count]]
            moved += 1
        lines.append(" ".join(words))
    if moved < 2:
        raise MeasureError(f"found {moved} rppd on fb in {top}; the divider has at least two (r1 and r2)")
    return "\n".join([" ".join([".subckt", "gm_core_split"] + ports + ["fb", "fb_div"])] + lines
                     + [".ends gm_core_split"]) + "\n"


def top_level():
    """The bulsia subcircuit as the product wires it, without its includes."""
    with open(os.path.join(ROOT, "cells", "bulsia.spice")) as handle:
        lines = [line for line in handle.read().splitlines() if not line.lower().startswith(".include")]
    return "\n".join(lines) + "\n"


def operating_point(label, measures):
    """Control lines that run one operating point and print its measures as raw lines.

    destroy all leaves no earlier plot behind, so a failed op leaves its measures empty.
    """
    lines = ["destroy all", "op"]
    for name, expression in measures:
        vector = f"{name}_{label}"
        lines += [f"let {vector} = {expression}", f'echo "raw {vector} = $&{vector}"']
    return lines


def fixture(header, netlist, split, core_outputs):
    """Lines common to the block decks: each block on a supply of its own, fb and the inputs held."""
    return [
        f".include {header}",
        f".include {netlist}",
        split,
        "vsup_core vdd_core 0 {vdd}",
        "vsup_sum vdd_sum 0 {vdd}",
        "vsup_bias vdd_bias 0 {vdd}",
        "ven en 0 {vdd}",
        "xbias vdd_bias 0 en vbp vbn vbc bias",
        f"xcore vdd_core 0 inp inn out vref {core_outputs} vbp vbn vbc p1 p2 m1 m2 corr_p corr_n fb fb_div gm_core_split",
        "xsum vdd_sum 0 en sa sb out vbn vref m1n m2n summer",
        "* static mode: chop and clk low",
        "vsup_chop vdd_chop 0 {vdd}",
        "xclock vdd_chop 0 0 0 en alive p1 p2 m1 m2 m1n m2n run chopclk",
        "xmonitor vdd_chop 0 0 vbn en alive clkmon",
        "xrrl vdd_chop 0 run out vref corr_p corr_n m1 m2 m1n m2n vbn rrl",
        f"vref vref 0 {VREF}",
        "* klu, 1 Tohm shunts and a low gmin, because the gate netlist of chopclk leaves some operating points",
        "* without them (the powered-down one at slow_cold)",
        ".options klu rshunt=1e12 gmin=1e-15",
        f"vfb fb 0 {VREF}",
        f"vp inp 0 {VCM}",
        f"vn inn 0 {VCM}",
    ]


def blocks_deck(header, netlist, split):
    """Each cell driven on its own, the divider alone, and each block's supply, with en high.

    out, fb, sa and sb are held by sources, so the loop is open everywhere. sb follows sa so that
    both cells' outputs see the drain level that the mirror gives them.
    """
    measures = [("d", "i(vmeas_sb) - i(vmeas_sa)"), ("fbdiv", "v(fb_div) - v(vref)"),
                ("core", "-i(vsup_core)"), ("sum", "-i(vsup_sum)"), ("bias", "-i(vsup_bias)"),
                ("chop", "-i(vsup_chop)")]
    lines = [
        "bulsia model, blocks driven one at a time",
        *fixture(header, netlist, split, "sa_core sb_core"),
        "vmeas_sa sa sa_core 0",
        "vmeas_sb sb sb_core 0",
        "esb sb 0 sa 0 1",
        f"vout out 0 {VREF}",
        ".control",
    ]
    steps = [
        ("bal", []),
        ("inp", [f"alter vp {VCM + VD_STEP / 2:.6g}", f"alter vn {VCM - VD_STEP / 2:.6g}"]),
        ("inn", [f"alter vp {VCM - VD_STEP / 2:.6g}", f"alter vn {VCM + VD_STEP / 2:.6g}"]),
        ("fbp", [f"alter vp {VCM}", f"alter vn {VCM}", f"alter vfb {VREF + VF_STEP:.6g}"]),
        ("fbn", [f"alter vfb {VREF - VF_STEP:.6g}"]),
        ("cm", [f"alter vfb {VREF}", f"alter vp {VCM_HIGH}", f"alter vn {VCM_HIGH}"]),
        ("outlo", [f"alter vp {VCM}", f"alter vn {VCM}", f"alter vout {OUT_LOW}"]),
        ("outhi", [f"alter vout {OUT_HIGH}"]),
    ]
    for label, alters in steps:
        lines += alters + operating_point(label, measures)
    lines += ['echo "raw blocks_done = 1"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def summer_deck(header, netlist, split, vdd):
    """Output range with sb driven rail to rail and out loaded by the divider, then en low with sb free."""
    lines = [
        "bulsia model, output range and power-down",
        *fixture(header, netlist, split, "sa sb"),
        "cload out 0 2p",
        "vsb sb_src 0 0",
        "rhold sb_src sb 1",
        ".control",
        "destroy all",
        f"dc vsb 0 {vdd:.4f} 0.005",
        "let out_min = minimum(v(out))",
        "let out_max = maximum(v(out))",
        'echo "raw out_min = $&out_min"',
        'echo "raw out_max = $&out_max"',
        "alter rhold 1e12",
        "alter ven 0",
    ]
    lines += operating_point("off", [("core", "-i(vsup_core)"), ("sum", "-i(vsup_sum)"),
                                     ("bias", "-i(vsup_bias)"), ("chop", "-i(vsup_chop)"), ("out", "v(out)")])
    lines += ['echo "raw summer_done = 1"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bench_deck(name, header, netlist, cells=None, mend=None):
    """A deck of benches/ as it stands, with the cells that signoff supplies in place of its includes.

    cells is the text placed after the netlist (the top level alone by default), and mend, where
    given, rewrites the rest of the deck.
    """
    with open(os.path.join(ROOT, "benches", name + ".sp")) as handle:
        lines = handle.read().splitlines()
    body = "\n".join(line for line in lines[1:] if not line.lower().startswith(".include"))
    if mend is not None:
        body = mend(body)
    cells = top_level() if cells is None else cells
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", cells, body]) + "\n"


def simulate(folder, name, text):
    """Run one deck, keep its log, and return its output and exit code."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    run = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, timeout=1200)
    output = run.stdout + run.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(output)
    return output, run.returncode


def check_run(output, source, returncode):
    if returncode != 0:
        raise MeasureError(f"ngspice failed (exit {returncode}), see {source}")
    if re.search(r"^\s*error", output, re.M | re.I) or "aborted" in output:
        raise MeasureError(f"ngspice reported an error, see {source}")


def run_ngspice(folder, name, text, marker):
    """Run one deck and return its raw values; any error, missing marker or empty value fails."""
    output, returncode = simulate(folder, name, text)
    return parse_raw(output, marker, f"{name}.log", returncode)


def parse_raw(output, marker, source, returncode=0):
    check_run(output, source, returncode)
    values = {}
    for line in output.splitlines():
        if not line.startswith("raw "):
            continue
        match = NUMBER.match(line.strip())
        if not match:
            raise MeasureError(f"{source}: unparsed line {line.strip()!r}")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{source}: unparsed value in {line.strip()!r}") from None
    if values.get(marker) != 1:
        raise MeasureError(f"{source}: the deck did not complete")
    return values


def need(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"missing measures: {', '.join(missing)}")
    return [values[name] for name in names]


def cell_parameters(raw):
    """Transconductances, divider ratio, offset and common-mode coefficient from the blocks run.

    d = i(sb) - i(sa) sunk by the core is 2*gm_in*vd - 2*gm_out*vf, so the loop settles at d = 0.
    """
    d_bal, d_inp, d_inn, d_fbp, d_fbn, d_cm = need(raw, "d_bal", "d_inp", "d_inn", "d_fbp", "d_fbn", "d_cm")
    fb_low, fb_high = need(raw, "fbdiv_outlo", "fbdiv_outhi")
    gm_in = (d_inp - d_inn) / (4 * VD_STEP)
    gm_out = -(d_fbp - d_fbn) / (4 * VF_STEP)
    ratio = (fb_high - fb_low) / (OUT_HIGH - OUT_LOW)
    if gm_in <= 0 or gm_out <= 0:
        raise MeasureError(f"cell transconductance not positive (in {gm_in:.4g} S, out {gm_out:.4g} S); a cell is swapped")
    if not 0 < ratio < 1:
        raise MeasureError(f"divider ratio {ratio:.4g} is outside 0 to 1")
    return {
        "gm_in": gm_in,
        "gm_out": gm_out,
        "divider_ratio": ratio,
        "offset_v": d_bal / (2 * gm_in),
        "cm_vv": (d_cm - d_bal) / (2 * gm_in) / (VCM_HIGH - VCM),
    }


def supply_parameters(raw, summer):
    idd = sum(need(raw, "core_bal", "sum_bal", "bias_bal", "chop_bal"))
    idd_off = sum(need(summer, "core_off", "sum_off", "bias_off", "chop_off"))
    out_min, out_max = need(summer, "out_min", "out_max")
    if idd <= 0 or idd_off < 0:
        raise MeasureError(f"supply current {idd:.4g} A enabled, {idd_off:.4g} A off, is not plausible")
    if not out_min < out_max:
        raise MeasureError(f"output range {out_min:.4g} to {out_max:.4g} V is empty")
    return {"idd_a": idd, "idd_off_a": idd_off, "out_min_v": out_min, "out_max_v": out_max}


def loop_parameters(frequencies, loop):
    """Dc loop gain, crossover, margin and the closed-loop -3 dB frequency of T/(1 + T)."""
    if loop[0].real <= 0:
        raise MeasureError("icf loop feedback is positive at dc")
    margin, crossover = phase_margin(frequencies, loop)
    closed = [abs(value / (1 + value)) for value in loop]
    level = closed[0] / math.sqrt(2)
    pole = None
    for index in range(len(closed) - 1):
        if closed[index] >= level > closed[index + 1]:
            share = (closed[index] - level) / (closed[index] - closed[index + 1])
            low, high = math.log10(frequencies[index]), math.log10(frequencies[index + 1])
            pole = 10 ** (low + share * (high - low))
            break
    if pole is None:
        raise MeasureError("the closed loop never falls 3 dB")
    return {"t0": loop[0].real, "pm_deg": margin, "ugf_hz": crossover, "pole_hz": pole}


def read_loop(folder):
    """The return ratio that the loop bench writes, as magnitude in dB and unwrapped phase in degrees."""
    frequencies, rows = read_columns(os.path.join(folder, "icf_loop.txt"), 2)
    return frequencies, [10 ** (db / 20) * cmath.exp(1j * math.radians(phase)) for db, phase in rows]


def model_gain(cells, loop):
    t0 = loop["t0"]
    return cells["gm_in"] / (cells["gm_out"] * cells["divider_ratio"]) * t0 / (1 + t0)


def netlist_source(text):
    """Say which blocks of the netlist were extracted from their layouts."""
    lines = text.splitlines()
    extracted = [block for block in BLOCKS if any(line.startswith(f"* {block}, extracted") for line in lines)]
    schematic = [block for block in BLOCKS if block not in extracted]
    parts = []
    if extracted:
        parts.append(f"{words(extracted)} from the extracted layout")
    if schematic:
        parts.append(f"{words(schematic)} from the schematic")
    return ", ".join(parts)


def words(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def write_parameters(path, parameters, corner, source):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise MeasureError(f"parameters not measured: {', '.join(missing)}")
    lines = [f"# bulsia model parameters at {corner}, {source}",
             "# generated by benches/model_bench.py from block simulations (make model_params)"]
    lines += [f"{name} = {parameters[name]:.9g}" for name in PARAMETERS]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_model(folder, parameter_file):
    """Run the model with the function bench's steps in Icarus and return its gain."""
    binary = os.path.join(folder, "steps.vvp")
    build = subprocess.run(["iverilog", "-g2012", "-s", "steps_tb", f'-Psteps_tb.PARAMS="{parameter_file}"',
                            "-o", binary, os.path.join(ROOT, "model", "bulsia.sv"),
                            os.path.join(ROOT, "model", "tb", "steps_tb.sv")],
                           capture_output=True, text=True, timeout=300)
    if build.returncode != 0:
        raise MeasureError(f"iverilog failed: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", binary], cwd=folder, capture_output=True, text=True, timeout=600)
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasureError(f"the model run failed (exit {run.returncode}), see model.log")
    return figure(run.stdout, "gain_vv", "model.log")


def figure(output, name, source):
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) == name:
            try:
                return float(match.group(2))
            except ValueError:
                raise MeasureError(f"{source}: unparsed {name} in {line.strip()!r}") from None
    raise MeasureError(f"{source}: no {name}")


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.path.abspath(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed corner")
    except (KeyError, ValueError) as error:
        print(f"model_bench: environment incomplete: {error}", file=sys.stderr)
        return 2
    try:
        with open(netlist) as handle:
            text = handle.read()
        split = split_core(text)

        # blocks on their own
        raw = run_ngspice(folder, "blocks", blocks_deck(header, netlist, split), "blocks_done")
        summer = run_ngspice(folder, "summer", summer_deck(header, netlist, split, vdd), "summer_done")
        output, returncode = simulate(folder, "loop", bench_deck("loop", header, netlist))
        check_run(output, "loop.log", returncode)
        cells = cell_parameters(raw)
        loop = loop_parameters(*read_loop(folder))
        parameters = dict(cells, **loop, **supply_parameters(raw, summer))
        parameters["gain_vv"] = model_gain(cells, loop)
        parameter_file = os.path.join(folder, "bulsia.params")
        write_parameters(parameter_file, parameters, corner, netlist_source(text))

        # the comparison
        output, returncode = simulate(folder, "function", bench_deck("function", header, netlist))
        check_run(output, "function.log", returncode)
        transistor_gain = figure(output, "gain_vv", "function.log")
        simulated_gain = run_model(folder, parameter_file)
    except (MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    print(f"gain_diff_pct = {100 * (simulated_gain / transistor_gain - 1):.4f}")
    print(f"transistor_gain_vv = {transistor_gain:.5f}")
    print(f"model_gain_vv = {simulated_gain:.5f}")
    print(f"parameter_gain_vv = {parameters['gain_vv']:.5f}")
    print(f"divider_ratio = {parameters['divider_ratio']:.6f}")
    print(f"gm_in_us = {parameters['gm_in'] * 1e6:.4f}")
    print(f"gm_out_us = {parameters['gm_out'] * 1e6:.4f}")
    print(f"t0_db = {20 * math.log10(parameters['t0']):.3f}")
    print(f"ugf_mhz = {parameters['ugf_hz'] / 1e6:.4f}")
    print(f"pm_deg = {parameters['pm_deg']:.2f}")
    print(f"pole_mhz = {parameters['pole_hz'] / 1e6:.4f}")
    print(f"offset_uv = {parameters['offset_v'] * 1e6:.3f}")
    print(f"cm_uvv = {parameters['cm_vv'] * 1e6:.3f}")
    print(f"idd_ua = {parameters['idd_a'] * 1e6:.3f}")
    print(f"idd_off_na = {parameters['idd_off_a'] * 1e9:.3f}")
    print(f"out_min_v = {parameters['out_min_v']:.4f}")
    print(f"out_max_v = {parameters['out_max_v']:.4f}")
    print(f"out_off_v = {summer['out_off']:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
