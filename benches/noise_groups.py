#!/usr/bin/env python3
"""Input-referred noise of the schematic by device group, below and above 10 kHz.

Reads the integrals that benches/noise_split.sp printed, one file a band. Each device's total
is its rms contribution, so a group adds in squares. Device names are the schematic's, which
is why the split runs with --schematic.
"""

import math
import os
import re
import sys

BANDS = (("low", "noise_low.txt"), ("high", "noise_high.txt"))

# first match wins, so msu stands before ms and the cascodes before mf and ml
GROUPS = (
    ("msu", r"\.xcore\.x(in|out)\.xmsu"),
    ("md", r"\.xcore\.x(in|out)\.xmd"),
    ("cascode", r"\.xcore\.x(in|out)\.xm[fl]c"),
    ("ms", r"\.xcore\.x(in|out)\.xms"),
    ("mf", r"\.xcore\.x(in|out)\.xmf"),
    ("ml", r"\.xcore\.x(in|out)\.xml"),
    ("r", r"\.xcore\.x(in|out)\.xr"),
    ("divider", r"\.xcore\.xdiv\."),
    ("mirror", r"\.xsum\.xmirror"),
    ("summer", r"\.xsum\."),
    ("bias", r"\.xbias\."),
)
ENTRY = re.compile(r"^inoise_total(?:_(\S+))?\s+=\s+(\S+)$")
# a device's own total carries the model's name alone, its parts add a suffix
DEVICE = re.compile(r"^n\.(\S+)\.n(sg13_lv_nmos|sg13_lv_pmos|r1|cap_cmim)$")


class SplitError(Exception):
    pass


def read_band(path):
    """Return the band's total and {device: rms} from one printed noise summary."""
    if not os.path.exists(path):
        raise SplitError(f"{path} is missing")
    total = None
    devices = {}
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            if not line.startswith("inoise_total"):
                continue
            match = ENTRY.match(line)
            if not match:
                if " = " in line and re.match(r"^inoise_total\S*\.n\S+ .*= \S+$", line):
                    continue
                raise SplitError(f"{path}: cannot read '{line}'")
            try:
                value = float(match.group(2))
            except ValueError:
                raise SplitError(f"{path}: '{match.group(2)}' is not a number")
            if not math.isfinite(value) or value < 0:
                raise SplitError(f"{path}: {value} is not a noise integral")
            name = match.group(1)
            if name is None:
                total = value
                continue
            device = DEVICE.match(name)
            if device:
                devices[device.group(1)] = value
    if total is None:
        raise SplitError(f"{path} has no inoise_total")
    if not devices:
        raise SplitError(f"{path} names no device")
    return total, devices


def group_of(device):
    for name, pattern in GROUPS:
        if re.search(pattern, device):
            return name
    return "other"


def split(total, devices):
    """Return {group: rms}; the devices must account for the band's total."""
    squares = {}
    for device, value in devices.items():
        group = group_of(device)
        squares[group] = squares.get(group, 0.0) + value * value
    counted = sum(squares.values())
    if abs(counted - total * total) > 1e-3 * total * total:
        raise SplitError(f"devices add to {math.sqrt(counted):.4g} V against a total of {total:.4g} V")
    return {group: math.sqrt(value) for group, value in squares.items()}


def main(folder):
    bands = {}
    for band, name in BANDS:
        total, devices = read_band(os.path.join(folder, name))
        bands[band] = (total, split(total, devices))
    names = [name for name, _ in GROUPS] + ["other"]
    for name in names:
        low = bands["low"][1].get(name, 0.0)
        high = bands["high"][1].get(name, 0.0)
        print(f"{name}_low_uv = {low * 1e6:.3f}")
        print(f"{name}_high_uv = {high * 1e6:.3f}")
        print(f"{name}_uv = {math.hypot(low, high) * 1e6:.3f}")
    low, high = bands["low"][0], bands["high"][0]
    print(f"total_low_uv = {low * 1e6:.3f}")
    print(f"total_high_uv = {high * 1e6:.3f}")
    print(f"total_uv = {math.hypot(low, high) * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
    except SplitError as error:
        print(f"noise_groups: {error}", file=sys.stderr)
        sys.exit(1)
