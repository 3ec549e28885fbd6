#!/usr/bin/env python3
"""Each device's share of the output noise of a .noise run, referred to the input pins.

Reads the ngspice log of a noise deck that prints the gain from the pins (gain_db) and every
vector of the noise plot (print all). A device's share is its output noise density divided by
that gain. Leaves are the instances under the bench's xdut; parts of one device add in power.
"""
import argparse
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

LINE = re.compile(r"^onoise[._](?P<name>\S+) = (?P<value>\S+)$")
GAIN = re.compile(r"^gain_db = (?P<value>\S+)$")
PARTS = ("1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs")


class LogError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise LogError(f"{where}: not a number: {text}") from None
    if not math.isfinite(value) or value < 0:
        raise LogError(f"{where}: not a noise density: {text}")
    return value


def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise LogError(f"{path}: no such log")
    gain_db = None
    devices = defaultdict(float)
    flicker = defaultdict(float)
    total = None
    for number_of_line, line in enumerate(path.read_text().splitlines(), start=1):
        where = f"{path}:{number_of_line}"
        line = line.strip()
        match = GAIN.match(line)
        if match:
            gain_db = float(match["value"])
            continue
        match = LINE.match(line)
        if not match:
            continue
        name, value = match["name"], number(match["value"], where)
        if name == "spectrum":
            total = value
            continue
        words = name.split(".")
        if words[0] == "m" and len(words) >= 3:
            if words[-1] in PARTS:
                if words[-1] == "1overf":
                    flicker[tuple(words[1:-2])] += value ** 2
                continue
            devices[tuple(words[1:-1])] += value ** 2
        elif words[0] == "r" and len(words) >= 3:
            if words[-1] in ("rbody", "rhead"):
                devices[tuple(words[1:-2])] += value ** 2
    if gain_db is None:
        raise LogError(f"{path}: the log has no gain_db line")
    if total is None:
        raise LogError(f"{path}: the log has no onoise_spectrum line")
    if not devices:
        raise LogError(f"{path}: the log names no device noise")
    return gain_db, total, devices, flicker


def shares(path, top):
    gain_db, total, devices, flicker = read_log(path)
    gain = 10 ** (gain_db / 20)
    leaves = defaultdict(float)
    rows = []
    for words, power in devices.items():
        if len(words) < 2 or words[0] != "xdut":
            continue
        leaves[words[1]] += power
        rows.append((math.sqrt(power) / gain, ".".join(words[1:]), flicker.get(words, 0.0) / power if power else 0))
    if not rows:
        raise LogError(f"{path}: no device under xdut")
    rows.sort(reverse=True)
    print(f"device shares at the pins (nV/rtHz), {len(rows)} devices, total {total / gain * 1e9:.3g}")
    for value, name, flicker_share in rows[:top]:
        print(f"  {name:40s} {value * 1e9:8.3f}   flicker {100 * flicker_share:5.1f} %")
    figures = {f"vn_{leaf}_nv": math.sqrt(power) / gain * 1e9 for leaf, power in sorted(leaves.items())}
    figures["vn_devices_nv"] = math.sqrt(sum(leaves.values())) / gain * 1e9
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("log")
    parser.add_argument("--top", type=int, default=20, help="devices listed")
    args = parser.parse_args(argv)
    try:
        figures = shares(args.log, args.top)
    except LogError as error:
        print(f"noise_shares.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
