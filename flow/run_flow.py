#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "dulcet_ctrl.sdc"
STA_SCRIPT = FLOW / "sta.tcl"

CORNERS = ("slow", "fast")
THREADS = "2"
ORFS_FOLDERS = ("logs", "objects", "reports", "results")
FLOW_VARIABLES = ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES")

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")


class FlowError(Exception):
    pass


# REPORT PARSING
def sections(text):
    """The lines under each '== NAME' marker of a timing log."""
    found = {}
    name = None
    for line in text.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            if name in found:
                raise FlowError(f"section {name} appears twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    return found


def worst_slack(lines, label):
    values = []
    for line in lines:
        if "slack" not in line and "No paths" not in line:
            continue
        match = SLACK.match(line)
        if not match:
            raise FlowError(f"{label}: unparsed line: {line.strip()}")
        value = float(match.group(1))
        state = match.group(2)
        if (state == "MET" and value < 0) or (state == "VIOLATED" and value > 0):
            raise FlowError(f"{label}: slack {value} marked {state}")
        values.append(value)
    if not values:
        raise FlowError(f"{label}: no path reported")
    return min(values)


def read_timing(text, corner):
    """Worst setup and hold slack in ns from one corner's log of sta.tcl."""
    parts = sections(text)
    for name in ("check_setup", "setup", "hold", "end"):
        if name not in parts:
            raise FlowError(f"{corner} timing log has no {name} section")
    if not any(re.fullmatch(r"\s*time 1ns\s*", line) for line in text.splitlines()):
        raise FlowError(f"{corner} timing log does not report times in ns")
    problems = [line.strip() for line in parts["check_setup"] if line.strip()]
    if problems:
        raise FlowError(f"{corner} constraints are incomplete: " + "; ".join(problems))
    return worst_slack(parts["setup"], f"{corner} setup"), worst_slack(parts["hold"], f"{corner} hold")


def count_violations(report, route_log):
    """Violations in the detailed router's report, which must agree with its last count in the log."""
    entries = 0
    boxes = 0
    for line in report.splitlines():
        if line.startswith("violation type:"):
            entries += 1
        elif line.strip().startswith("bbox = ("):
            boxes += 1
        elif line.strip() and not line[0].isspace():
            raise FlowError(f"route report: unparsed line: {line.strip()}")
    if boxes != entries:
        raise FlowError(f"route report: {entries} violations but {boxes} boxes")
    counts = [int(match.group(1)) for match in map(ROUTE_COUNT.match, route_log.splitlines()) if match]
    if not counts:
        raise FlowError("route log gives no count of violations")
    if counts[-1] != entries:
        raise FlowError(f"route report lists {entries} violations, its log {counts[-1]}")
    return entries


# FLOW RUNS
def environment():
    env = dict(os.environ)
    env.setdefault("FLOW_HOME", "/opt/orfs/flow")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    # abc hangs with a long TMPDIR and a dumb terminal.
    env["TMPDIR"] = "/tmp"
    return env


def orfs(out, env, *targets, log=None):
    command = ["make", "-f", f"{env['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={out}",
               f"NUM_CORES={THREADS}", *targets]
    if log is None:
        result = subprocess.run(command, cwd=out, env=env, capture_output=True, text=True)
        if result.returncode != 0:
            raise FlowError(f"make {' '.join(targets)} failed: {result.stderr.strip()}")
        return result.stdout
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=out, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join(log.read_text(errors="replace").splitlines(keepends=True)[-20:])
        raise FlowError(f"the flow failed (exit {result.returncode}), see {log}:\n{tail}")


def flow_variables(out, env):
    text = orfs(out, env, *(f"print-{name}" for name in FLOW_VARIABLES))
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition(": ")
        if name in FLOW_VARIABLES:
            found[name] = value.strip()
    missing = [name for name in FLOW_VARIABLES if not found.get(name)]
    if missing:
        raise FlowError("the flow does not set " + ", ".join(missing))
    return found


def require(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path


def read_file(path):
    return require(path).read_text(errors="replace")


def timing(out, env, variables, corner):
    results = Path(variables["RESULTS_DIR"])
    libraries = variables[f"{corner.upper()}_LIB_FILES"].split()
    if len(libraries) != 1:
        raise FlowError(f"{corner} corner has {len(libraries)} Liberty files, sta.tcl reads one")
    odb = require(results / "6_final.odb")
    spef = require(results / "6_final.spef")
    log = out / f"sta_{corner}.log"
    corner_env = dict(env, FLOW_LIBERTY=libraries[0], FLOW_ODB=str(odb), FLOW_SPEF=str(spef),
                      FLOW_SDC=str(SDC))
    with open(log, "w") as stream:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", THREADS, str(STA_SCRIPT)],
                                cwd=out, env=corner_env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"openroad timing at the {corner} corner failed (exit {result.returncode}), see {log}")
    return read_timing(read_file(log), corner)


def main():
    parser = argparse.ArgumentParser(description="Stock OpenROAD flow on the sequencer, with its figures.")
    parser.add_argument("--out", type=Path, help="run folder (default: $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--reuse", action="store_true", help="time and count the routed design already in the folder")
    args = parser.parse_args()
    out = (args.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")).resolve()
    env = environment()

    try:
        if args.reuse and not out.is_dir():
            raise FlowError(f"no earlier run in {out}")
        out.mkdir(parents=True, exist_ok=True)
        if not args.reuse:
            # ORFS skips steps whose files look current, and a change to config.mk would go unseen.
            for name in ORFS_FOLDERS:
                shutil.rmtree(out / name, ignore_errors=True)
            orfs(out, env, "finish", log=out / "flow.log")

        variables = flow_variables(out, env)
        for name in ("6_final.gds", "6_final.v"):
            require(Path(variables["RESULTS_DIR"]) / name)
        violations = count_violations(read_file(Path(variables["REPORTS_DIR"]) / "5_route_drc.rpt"),
                                      read_file(Path(variables["LOG_DIR"]) / "5_2_route.log"))
        slacks = {corner: timing(out, env, variables, corner) for corner in CORNERS}
    except FlowError as error:
        print(f"run_flow.py: {error}", file=sys.stderr)
        return 1

    print(f"drc_violations = {violations}")
    for corner in CORNERS:
        setup, hold = slacks[corner]
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
