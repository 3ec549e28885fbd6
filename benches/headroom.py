#!/usr/bin/env python3
import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

CASE = re.compile(r"^headroom case (?P<kind>quiescent|positive|negative) (?P<label>\S+)$")
FIELDS = ("vds", "vdsat", "id")

# A device is held to the headroom rule when, at the quiescent point of its case, it carries at
# least 1 uA with at least 0.1 V across it. Switches in triode, gate capacitors and devices that
# are off in running (power-down pulls, blanking gates) drop out by that rule, without a list.
LEAST_CURRENT = 1e-6
LEAST_VDS = 0.1


class LogError(Exception):
    pass


def read_cases(path):
    """Tables of the show command after each 'headroom case' line: {(kind, label): {device: fields}}."""
    path = Path(path)
    if not path.is_file():
        raise LogError(f"{path}: no such log")
    cases = OrderedDict()
    table = None
    names = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        match = CASE.match(line.strip())
        if match:
            table = cases.setdefault((match["kind"], match["label"]), OrderedDict())
            names = []
            continue
        if table is None or not words:
            continue
        if words[0] == "device":
            names = words[1:]
            for name in names:
                table.setdefault(name, {})
        elif words[0] in FIELDS and names:
            if len(words) != len(names) + 1:
                raise LogError(f"{path}:{number}: {len(words) - 1} values for {len(names)} devices")
            for name, word in zip(names, words[1:]):
                try:
                    table[name][words[0]] = float(word)
                except ValueError:
                    raise LogError(f"{path}:{number}: not a number: {word}") from None
    if not cases:
        raise LogError(f"{path}: no headroom case in the log")
    for key, table in cases.items():
        if not table:
            raise LogError(f"{path}: case {' '.join(key)} has no device table")
        for name, fields in table.items():
            if set(fields) != set(FIELDS):
                raise LogError(f"{path}: case {' '.join(key)}: {name} lacks {' '.join(set(FIELDS) - set(fields))}")
    return cases


def headroom(path):
    cases = read_cases(path)
    labels = OrderedDict((label, None) for _, label in cases)
    figures = OrderedDict()
    worst = None
    for label in labels:
        quiescent = cases.get(("quiescent", label))
        if quiescent is None:
            raise LogError(f"{path}: case {label} has no quiescent point")
        held = [name for name, f in quiescent.items() if abs(f["id"]) >= LEAST_CURRENT and abs(f["vds"]) >= LEAST_VDS]
        if not held:
            raise LogError(f"{path}: case {label}: no device carries current")
        least = None
        for kind in ("quiescent", "positive", "negative"):
            table = cases.get((kind, label))
            if table is None:
                raise LogError(f"{path}: case {label} has no {kind} point")
            for name in held:
                if name not in table:
                    raise LogError(f"{path}: case {kind} {label} lacks {name}")
                margin = (abs(table[name]["vds"]) - abs(table[name]["vdsat"])) * 1e3
                if least is None or margin < least[0]:
                    least = (margin, name, kind)
        figures[f"headroom_{label}_mv"] = least[0]
        print(f"least headroom {label}: {least[0]:.1f} mV in {least[1]} at the {least[2]} point, {len(held)} devices held")
        if worst is None or least[0] < worst:
            worst = least[0]
    figures["headroom_min_mv"] = worst
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("log")
    args = parser.parse_args(argv)
    try:
        figures = headroom(args.log)
    except LogError as error:
        print(f"headroom.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
