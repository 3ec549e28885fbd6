#!/usr/bin/env python3
import argparse
import csv
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class TreeError(Exception):
    pass


def tree_state(started=None):
    """The commit that a record names, and whether the tree had changes or a newer commit."""
    commit = subprocess.run(["git", "log", "-1", "--format=%h %ct"], cwd=ROOT, capture_output=True, text=True)
    if commit.returncode != 0 or len(commit.stdout.split()) != 2:
        raise TreeError("git gives no commit for the record")
    name, committed = commit.stdout.split()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    state = f"commit {name}" + (" with uncommitted changes" if dirty else "")
    if started is not None and int(committed) > started:
        state += " (made after the runs had started, which ran on the tree before it)"
    return state


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("outs", nargs="+", help="the --out folders of signoff sim runs")
    parser.add_argument("record", help="markdown file to write")
    parser.add_argument("--command", required=True, help="the make command that ran it")
    parser.add_argument("--title", required=True)
    args = parser.parse_args(argv)

    tables, rows = [], []
    for out in args.outs:
        table = Path(out) / "spec" / "table.md"
        values = Path(out) / "spec" / "values.csv"
        if not table.is_file() or not values.is_file():
            print(f"record.py: {out} holds no spec table; the run did not finish", file=sys.stderr)
            return 1
        found = list(csv.DictReader(values.open()))
        if not found:
            print(f"record.py: {values} is empty", file=sys.stderr)
            return 1
        tables.append(table.read_text().strip())
        rows += found
    try:
        state = tree_state()
    except TreeError as error:
        print(f"record.py: {error}", file=sys.stderr)
        return 1
    netlists = sorted({row["netlist"] for row in rows})

    lines = [f"# {args.title}", "",
             f"Written by runs/record.py from `{args.command}` on {state}. The netlists were: "
             f"{', '.join(netlists)}.", "",
             "## Rows", "", "\n\n".join(tables), "",
             "## Every value", "", "| Row | Where | Value | Unit |", "|---|---|---|---|"]
    lines += [f"| {row['row']} | {row['where']} | {row['value']} | {row['unit']} |" for row in rows]
    Path(args.record).parent.mkdir(parents=True, exist_ok=True)
    Path(args.record).write_text("\n".join(lines) + "\n")
    print(f"record.py: wrote {args.record}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
