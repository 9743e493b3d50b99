#!/usr/bin/env python3
"""Offset and common-mode spread of the real-number model from the mismatch samples of signoff."""

import argparse
import math
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from model_bench import PARAMETERS, netlist_source  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot", "sf_hot")
COMMON_MODES = ("0.3", "0.45")
COMMON_MODE_STEP_V = 0.15
SIGMAS = 3
ENDS = (("low", -1), ("high", 1))
TERMS = {"offset": ("offset_mean_v", "offset_sigma_v"), "cm": ("cm_mean_vv", "cm_sigma_vv")}
SAMPLES_FILE = "samples.txt"
STATISTICS_FILE = "statistics.txt"
SAMPLE_COLUMNS = ("corner", "sample", "seed", "offset_mv_vicm0.3", "offset_mv_vicm0.45", "shift_uv", "cmrr_gain_vv")
STATISTIC_COLUMNS = ("corner", "samples", "seeds", "offset_mean_v", "offset_sigma_v", "offset_vicm0.45_mean_v",
                     "offset_vicm0.45_sigma_v", "cm_mean_vv", "cm_sigma_vv")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
SEED = re.compile(r"^\.option\b.*\bseed=(\d+)\b", re.I)
SAMPLE_FOLDER = re.compile(r"^(?P<corner>\w+?)(?:_vicm_(?P<vicm>[0-9.]+))?_sample_(?P<sample>\d+)$")
RELATIVE = 1e-6
ABSOLUTE_V = 1e-12


class SpreadError(Exception):
    pass


# sample runs

def read_figures(path, names):
    """The figures that a run printed as "name = value", each exactly once and finite."""
    if not os.path.isfile(path):
        raise SpreadError(f"{path}: missing")
    with open(path) as handle:
        lines = handle.read().splitlines()
    found = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise SpreadError(f"{path}: {name} is printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise SpreadError(f"{path}: unparsed {name} in {line.strip()!r}") from None
        if not math.isfinite(value):
            raise SpreadError(f"{path}: {name} is {value}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SpreadError(f"{path}: no {', '.join(missing)}")
    return [found[name] for name in names]


def read_seed(path):
    if not os.path.isfile(path):
        raise SpreadError(f"{path}: missing")
    with open(path) as handle:
        seeds = [int(match.group(1)) for match in map(SEED.match, handle.read().splitlines()) if match]
    if len(seeds) != 1:
        raise SpreadError(f"{path}: {len(seeds)} seed options, one expected")
    return seeds[0]


def read_source(path):
    if not os.path.isfile(path):
        raise SpreadError(f"{path}: missing")
    with open(path) as handle:
        return netlist_source(handle.read())


def sample_folders(run, bench, corners, samples, common_modes=(None,)):
    """The folder of every sample that signoff ran, by (corner, common mode, sample); any gap or extra fails."""
    top = os.path.join(run, "spec", bench)
    if not os.path.isdir(top):
        raise SpreadError(f"{top}: missing, so the {bench} bench did not run")
    folders = {}
    for name in sorted(os.listdir(top)):
        match = SAMPLE_FOLDER.match(name)
        if not match:
            raise SpreadError(f"{top}/{name}: not a sample run")
        key = (match.group("corner"), match.group("vicm"), int(match.group("sample")))
        if key[0] not in corners or key[1] not in common_modes:
            raise SpreadError(f"{top}/{name}: not a corner or common mode that was asked for")
        folders[key] = os.path.join(top, name)
    expected = {(corner, common, sample) for corner in corners for common in common_modes
                for sample in range(1, samples + 1)}
    missing = sorted(expected - set(folders), key=str)
    extra = sorted(set(folders) - expected, key=str)
    if missing or extra:
        names = [f"{corner}{'' if common is None else ' vicm ' + common} sample {sample}"
                 for corner, common, sample in missing + extra]
        raise SpreadError(f"{top}: {'missing' if missing else 'unexpected'} {', '.join(names[:4])}")
    return folders


def collect(offset_run, cmrr_run, corners, samples):
    """One row a sample with its seed and the figures of its three runs, and the netlist they ran on."""
    offsets = sample_folders(offset_run, "offset", corners, samples, COMMON_MODES)
    cmrrs = sample_folders(cmrr_run, "cmrr", corners, samples)
    rows = []
    sources = set()
    for corner in corners:
        for sample in range(1, samples + 1):
            folders = [offsets[(corner, common, sample)] for common in COMMON_MODES] + [cmrrs[(corner, None, sample)]]
            seeds = {read_seed(os.path.join(folder, "run.sp")) for folder in folders}
            if len(seeds) != 1:
                raise SpreadError(f"{corner} sample {sample}: the runs have seeds {sorted(seeds)}")
            sources |= {read_source(os.path.join(folder, "cells.spice")) for folder in folders}
            low, high = [read_figures(os.path.join(folder, "run.log"), ["vos_mv"])[0] for folder in folders[:2]]
            shift, gain = read_figures(os.path.join(folders[2], "run.log"), ["shift_uv", "gain_vv"])
            rows.append({"corner": corner, "sample": sample, "seed": seeds.pop(), "offset_mv_vicm0.3": low,
                         "offset_mv_vicm0.45": high, "shift_uv": shift, "cmrr_gain_vv": gain})
    if len(sources) != 1:
        raise SpreadError(f"the sample runs are on different netlists: {'; '.join(sorted(sources))}")
    return rows, sources.pop()


# tables

def read_table(path, columns, text_columns):
    """Rows of a whitespace table after its comment lines, and the comment lines."""
    if not os.path.isfile(path):
        raise SpreadError(f"{path}: missing")
    with open(path) as handle:
        lines = handle.read().splitlines()
    comments = [line for line in lines if line.startswith("#")]
    content = [(number, line) for number, line in enumerate(lines, 1) if line.strip() and not line.startswith("#")]
    if not content or tuple(content[0][1].split()) != columns:
        raise SpreadError(f"{path}: header '{' '.join(columns)}' missing")
    rows = []
    for number, line in content[1:]:
        fields = line.split()
        if len(fields) != len(columns):
            raise SpreadError(f"{path} line {number}: {len(fields)} fields, {len(columns)} expected")
        row = {}
        for column, field in zip(columns, fields):
            if column in text_columns:
                row[column] = field
                continue
            try:
                row[column] = int(field) if column in ("sample", "seed", "samples") else float(field)
            except ValueError:
                raise SpreadError(f"{path} line {number}: unparsed {column} {field!r}") from None
            if not math.isfinite(row[column]):
                raise SpreadError(f"{path} line {number}: {column} is {field}")
        rows.append(row)
    if not rows:
        raise SpreadError(f"{path}: no rows")
    return rows, comments


def field(value):
    if isinstance(value, float):
        return f"{value:.9g}"
    return str(value)


def write_table(path, comments, columns, rows):
    lines = list(comments) + [" ".join(columns)]
    lines += [" ".join(field(row[column]) for column in columns) for row in rows]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def seed_list(seeds):
    seeds = sorted(seeds)
    if seeds == list(range(seeds[0], seeds[0] + len(seeds))) and len(seeds) > 1:
        return f"{seeds[0]}-{seeds[-1]}"
    return ",".join(str(seed) for seed in seeds)


# statistics

def mean_sigma(values):
    """Mean and sample standard deviation (n - 1), as signoff takes them."""
    if len(values) < 2:
        raise SpreadError(f"{len(values)} samples, at least 2 are needed for a sigma")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def common_mode_coefficient(row):
    """Input-referred shift per volt of common mode of one sample, V/V."""
    if row["cmrr_gain_vv"] <= 0:
        raise SpreadError(f"{row['corner']} sample {row['sample']}: cmrr gain {row['cmrr_gain_vv']} V/V is not positive")
    return row["shift_uv"] * 1e-6 / (row["cmrr_gain_vv"] * COMMON_MODE_STEP_V)


def statistics(rows):
    corners = []
    for row in rows:
        if row["corner"] not in corners:
            corners.append(row["corner"])
    result = []
    for corner in corners:
        mine = [row for row in rows if row["corner"] == corner]
        seeds = [row["seed"] for row in mine]
        if len(set(seeds)) != len(seeds):
            raise SpreadError(f"{corner}: a seed is repeated")
        offset = mean_sigma([1e-3 * row["offset_mv_vicm0.3"] for row in mine])
        offset_high = mean_sigma([1e-3 * row["offset_mv_vicm0.45"] for row in mine])
        cm = mean_sigma([common_mode_coefficient(row) for row in mine])
        result.append({"corner": corner, "samples": len(mine), "seeds": seed_list(seeds),
                       "offset_mean_v": offset[0], "offset_sigma_v": offset[1],
                       "offset_vicm0.45_mean_v": offset_high[0], "offset_vicm0.45_sigma_v": offset_high[1],
                       "cm_mean_vv": cm[0], "cm_sigma_vv": cm[1]})
    return result


def end_value(row, name, sign):
    mean, sigma = TERMS[name]
    return row[mean] + sign * SIGMAS * row[sigma]


def worst(items):
    """The (label, value) pair with the largest value; the first one on a tie."""
    items = list(items)
    if not items:
        raise SpreadError("nothing to compare")
    return max(items, key=lambda item: item[1])


def report(table):
    print(f"{'corner':<11}{'n':>4}{'offset mean':>13}{'sigma':>9}{'at 0.45 V':>11}{'sigma':>9}"
          f"{'shift mean':>12}{'sigma':>9}{'low':>10}{'high':>10}{'cmrr low':>10}{'high':>8}")
    print(f"{'':<11}{'':>4}{'mV':>13}{'mV':>9}{'mV':>11}{'mV':>9}{'uV':>12}{'uV':>9}{'uV':>10}{'uV':>10}"
          f"{'dB':>10}{'dB':>8}")
    for row in table:
        ends = [end_value(row, "cm", sign) for _, sign in ENDS]
        cmrr = [math.inf if value == 0 else -20 * math.log10(abs(value)) for value in ends]
        print(f"{row['corner']:<11}{row['samples']:>4}{1e3 * row['offset_mean_v']:>+13.4f}"
              f"{1e3 * row['offset_sigma_v']:>9.4f}{1e3 * row['offset_vicm0.45_mean_v']:>+11.4f}"
              f"{1e3 * row['offset_vicm0.45_sigma_v']:>9.4f}"
              f"{1e6 * COMMON_MODE_STEP_V * row['cm_mean_vv']:>+12.3f}{1e6 * COMMON_MODE_STEP_V * row['cm_sigma_vv']:>9.3f}"
              f"{1e6 * COMMON_MODE_STEP_V * ends[0]:>+10.3f}{1e6 * COMMON_MODE_STEP_V * ends[1]:>+10.3f}"
              f"{cmrr[0]:>10.1f}{cmrr[1]:>8.1f}")
    print("shift: input-referred, vicm 0.3 to 0.45 V; low and high: mean - 3 sigma and mean + 3 sigma")
    offset = worst((row["corner"], row["offset_sigma_v"]) for row in table)
    shift = worst((row["corner"], row["cm_sigma_vv"]) for row in table)
    print(f"worst offset sigma {1e3 * offset[1]:.4f} mV ({offset[0]}), "
          f"worst shift sigma {1e6 * COMMON_MODE_STEP_V * shift[1]:.3f} uV ({shift[0]})")


def write_statistics(folder, rows, source, label):
    os.makedirs(folder, exist_ok=True)
    samples = len(rows) // len({row["corner"] for row in rows})
    write_table(os.path.join(folder, SAMPLES_FILE), [
        f"# bulsia mismatch samples of the offset and cmrr benches, {samples} a corner, {source}",
        f"# generated by model/spread.py from the sample runs of signoff in {label}",
        "# offsets input-referred at vicm 0.3 and 0.45 V; shift_uv is the output shift from vicm 0.3 to 0.45 V at vd = 0",
    ], SAMPLE_COLUMNS, rows)
    table = statistics(read_table(os.path.join(folder, SAMPLES_FILE), SAMPLE_COLUMNS, ("corner",))[0])
    write_table(os.path.join(folder, STATISTICS_FILE), [
        f"# bulsia offset and common-mode spread over mismatch samples, {source}",
        f"# generated by model/spread.py from {SAMPLES_FILE}, the sample runs of signoff in {label}",
        "# cm_vv = shift_uv / (cmrr_gain_vv * 0.15 V) for each sample, sigma over n - 1",
    ], STATISTIC_COLUMNS, table)
    return table


def read_statistics(folder):
    rows, comments = read_table(os.path.join(folder, STATISTICS_FILE), STATISTIC_COLUMNS, ("corner", "seeds"))
    sources = [line.split(", ", 1)[1] for line in comments[:1] if ", " in line]
    if not sources:
        raise SpreadError(f"{os.path.join(folder, STATISTICS_FILE)}: the first line names no source")
    return rows, sources[0]


# parameter files

def read_parameters(path):
    """The name = value lines of a parameter file, as text; every parameter of the model must be there."""
    if not os.path.isfile(path):
        raise SpreadError(f"{path}: missing")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle.read().splitlines(), 1):
            if not line.strip() or line.startswith("#"):
                continue
            name, equals, value = (part.strip() for part in line.partition("="))
            if not equals or name not in PARAMETERS or name in values:
                raise SpreadError(f"{path} line {number}: unexpected {line.strip()!r}")
            try:
                float(value)
            except ValueError:
                raise SpreadError(f"{path} line {number}: unparsed {name} {value!r}") from None
            values[name] = value
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise SpreadError(f"{path}: lacks {', '.join(missing)}")
    return values


def spread_path(folder, corner, end):
    return os.path.join(folder, f"{corner}_{end}.params")


def write_parameters(folder, nominal_folder):
    table, source = read_statistics(folder)
    written = []
    for row in table:
        nominal_path = os.path.join(nominal_folder, f"{row['corner']}.params")
        nominal = read_parameters(nominal_path)
        for end, sign in ENDS:
            values = dict(nominal, offset_v=f"{end_value(row, 'offset', sign):.9g}",
                          cm_vv=f"{end_value(row, 'cm', sign):.9g}")
            lines = [f"# bulsia model parameters at {row['corner']}, offset_v and cm_vv at mean "
                     f"{'-' if sign < 0 else '+'} {SIGMAS} sigma of {row['samples']} mismatch samples "
                     f"(seeds {row['seeds']}), {source}",
                     f"# generated by model/spread.py from {os.path.join(folder, STATISTICS_FILE)} and {nominal_path}"
                     " (make model_spread)"]
            lines += [f"{name} = {values[name]}" for name in PARAMETERS]
            path = spread_path(folder, row["corner"], end)
            with open(path, "w") as handle:
                handle.write("\n".join(lines) + "\n")
            written.append(path)
    return written


# check of the model against the statistics

def run_model(parameter_file, build):
    """Offset and input-referred common-mode shift of the model in Icarus, measured as the benches do."""
    os.makedirs(build, exist_ok=True)
    binary = os.path.join(build, os.path.basename(parameter_file) + ".vvp")
    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-s", "spread_tb", f'-Pspread_tb.PARAMS="{parameter_file}"',
                                   "-o", binary, os.path.join(ROOT, "model", "bulsia.sv"),
                                   os.path.join(ROOT, "model", "tb", "spread_tb.sv")],
                                  capture_output=True, text=True, timeout=120)
        if compiled.returncode != 0:
            raise SpreadError(f"iverilog failed on {parameter_file}: {compiled.stderr.strip()}")
        run = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SpreadError(f"the model could not run: {error}") from None
    log = binary + ".log"
    with open(log, "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise SpreadError(f"the model failed on {parameter_file} (exit {run.returncode}), see {log}")
    return read_figures(log, ["gain_vv", "offset_v", "shift_v"])


def close(measured, expected, relative=RELATIVE, absolute=ABSOLUTE_V):
    return abs(measured - expected) <= relative * abs(expected) + absolute


def check(folder, nominal_folder, build):
    """Every difference between the spread files, the statistics, the samples and the model, as lines."""
    failures = []
    table, _ = read_statistics(folder)
    samples, _ = read_table(os.path.join(folder, SAMPLES_FILE), SAMPLE_COLUMNS, ("corner",))
    recomputed = {row["corner"]: row for row in statistics(samples)}
    if set(recomputed) != {row["corner"] for row in table}:
        failures.append(f"{STATISTICS_FILE} has corners {[row['corner'] for row in table]}, "
                        f"{SAMPLES_FILE} {sorted(recomputed)}")
    for row in table:
        again = recomputed.get(row["corner"])
        if again is None:
            continue
        for column in STATISTIC_COLUMNS[1:]:
            same = row[column] == again[column] if column in ("samples", "seeds") else \
                close(row[column], again[column], 1e-8, 1e-18)
            if not same:
                failures.append(f"{row['corner']} {column}: {row[column]} in {STATISTICS_FILE}, "
                                f"{again[column]} from {SAMPLES_FILE}")

    print(f"{'file':<22}{'gain':>10}{'offset, model':>16}{'statistics':>14}{'shift, model':>16}{'statistics':>14}")
    print(f"{'':<22}{'V/V':>10}{'mV':>16}{'mV':>14}{'uV':>16}{'uV':>14}")
    for row in table:
        nominal = read_parameters(os.path.join(nominal_folder, f"{row['corner']}.params"))
        for end, sign in ENDS:
            path = spread_path(folder, row["corner"], end)
            values = read_parameters(path)
            for name in PARAMETERS:
                if name not in ("offset_v", "cm_vv") and float(values[name]) != float(nominal[name]):
                    failures.append(f"{path}: {name} = {values[name]}, the nominal file has {nominal[name]}")
            gain, offset, shift = run_model(path, build)
            expected_offset = end_value(row, "offset", sign)
            expected_shift = COMMON_MODE_STEP_V * end_value(row, "cm", sign)
            print(f"{os.path.basename(path):<22}{gain:>10.5f}{1e3 * offset:>+16.6f}{1e3 * expected_offset:>+14.6f}"
                  f"{1e6 * shift:>+16.4f}{1e6 * expected_shift:>+14.4f}")
            if not close(gain, float(nominal["gain_vv"])):
                failures.append(f"{path}: the model's gain is {gain:.9g} V/V, the file's {nominal['gain_vv']}")
            if not close(offset, expected_offset):
                failures.append(f"{path}: the model's offset is {offset:.9g} V, mean {'-' if sign < 0 else '+'} "
                                f"3 sigma is {expected_offset:.9g} V")
            if not close(shift, expected_shift):
                failures.append(f"{path}: the model's shift is {shift:.9g} V, mean {'-' if sign < 0 else '+'} "
                                f"3 sigma is {expected_shift:.9g} V")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    statistics_command = commands.add_parser("statistics", help="statistics of the sample runs")
    statistics_command.add_argument("offset_run", help="--out folder of signoff sim ... offset")
    statistics_command.add_argument("cmrr_run", help="--out folder of signoff sim ... cmrr")
    statistics_command.add_argument("folder", help="folder of the statistics and the spread files")
    statistics_command.add_argument("--samples", type=int, default=30)
    statistics_command.add_argument("--corners", default=",".join(CORNERS))
    params_command = commands.add_parser("params", help="low and high parameter files from the statistics")
    params_command.add_argument("folder")
    params_command.add_argument("nominal", help="folder of the nominal parameter files")
    check_command = commands.add_parser("check", help="the model with each spread file against the statistics")
    check_command.add_argument("folder")
    check_command.add_argument("nominal")
    check_command.add_argument("--build", default=os.path.join("build", "model", "spread"))
    args = parser.parse_args(argv)

    try:
        if args.command == "statistics":
            corners = [corner for corner in args.corners.split(",") if corner]
            if not corners or args.samples < 2:
                raise SpreadError("give at least one corner and two samples")
            rows, source = collect(args.offset_run, args.cmrr_run, corners, args.samples)
            report(write_statistics(args.folder, rows, source, f"{args.offset_run} and {args.cmrr_run}"))
        elif args.command == "params":
            for path in write_parameters(args.folder, args.nominal):
                print(f"spread: wrote {path}")
        else:
            failures = check(args.folder, args.nominal, args.build)
            for line in failures:
                print(f"spread: FAIL {line}")
            if failures:
                return 1
            print(f"spread: the model matches the statistics in {os.path.join(args.folder, STATISTICS_FILE)}")
    except SpreadError as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
