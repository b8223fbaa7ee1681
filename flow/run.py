#!/usr/bin/env python3
import argparse
import json
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "humbias_ctrl"
PHYSICAL_ONLY = re.compile(r"sky130_fd_sc_hd__(tapvpwrvgnd|fill|decap)_")


class FlowError(Exception):
    pass


def flow_make(work, *targets):
    command = ["make", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=2", *targets]
    # yosys-abc can hang on a TMPDIR it cannot write.
    env = dict(os.environ, TMPDIR="/tmp")
    return subprocess.run(command, cwd=work, env=env, capture_output=True, text=True, timeout=1800)


def flow_variable(work, name):
    result = flow_make(work, "-s", f"print-{name}")
    match = re.search(rf"^{name}: (.*\S)\s*$", result.stdout, re.M)
    if result.returncode or not match:
        raise FlowError(f"the flow does not define {name}")
    return match.group(1).split()


def worst_slack(results, liberty_files, log):
    # One corner loaded at a time, as the corners are judged apart.
    script = log.with_suffix(".tcl")
    script.write_text(
        f"read_db {results / '6_final.odb'}\n"
        + "".join(f"read_liberty {liberty}\n" for liberty in liberty_files) +
        f"read_sdc {results / '6_final.sdc'}\n"
        f"read_spef {results / '6_final.spef'}\n"
        'puts "worst_slack max = [sta::format_time [sta::worst_slack_cmd max] 4]"\n'
        'puts "worst_slack min = [sta::format_time [sta::worst_slack_cmd min] 4]"\n')
    result = subprocess.run(["openroad", "-no_init", "-exit", str(script)],
                            capture_output=True, text=True, timeout=300)
    log.write_text(result.stdout + result.stderr)
    slacks = dict(re.findall(r"^worst_slack (max|min) = (-?\d+\.\d+)\s*$", result.stdout, re.M))
    if result.returncode or set(slacks) != {"max", "min"}:
        raise FlowError(f"OpenSTA gave no setup and hold slack, see {log}")
    # OpenSTA reports an unconstrained design as an infinite slack.
    if any(float(value) > 1e3 for value in slacks.values()):
        raise FlowError(f"no constrained path from pin to pin, see {log}")
    return min(float(value) for value in slacks.values())


def route_violations(logs):
    report = logs / "5_2_route.json"
    if not report.exists():
        raise FlowError(f"{report} is missing")
    # The antenna keys appear twice, and the last holds the check after repair.
    metrics = json.loads(report.read_text())
    counts = []
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        if not isinstance(metrics.get(key), int):
            raise FlowError(f"{report} has no integer {key}")
        counts.append(metrics[key])
    return sum(counts)


def logic_cells(netlist):
    cells = re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+\S+\s*\(", netlist.read_text(), re.M)
    return len([cell for cell in cells if not PHYSICAL_ONLY.match(cell)])


def main():
    parser = argparse.ArgumentParser(description="stock OpenROAD flow on humbias_ctrl")
    parser.add_argument("out", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    if not args.out:
        parser.error("give an output folder or set SIGNOFF_DIR")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")

    out = pathlib.Path(args.out).resolve()
    work = out / "work"
    work.mkdir(parents=True, exist_ok=True)
    results = work / "results" / "sky130hd" / DESIGN / "base"
    logs = work / "logs" / "sky130hd" / DESIGN / "base"

    # FLOW
    # A stale result would pass for this run's, so the flow starts from nothing.
    if flow_make(work, "clean_all").returncode:
        raise FlowError(f"the flow could not clean {work}")
    start = time.monotonic()
    result = flow_make(work)
    (out / "flow.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise FlowError(f"the flow failed, see {out / 'flow.log'}")
    seconds = time.monotonic() - start
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef", "6_final.v"):
        if not (results / name).exists():
            raise FlowError(f"the flow wrote no {name}")

    # TIMING
    slack = {}
    for corner in ("slow", "fast"):
        liberty_files = flow_variable(work, f"{corner.upper()}_LIB_FILES")
        slack[corner] = worst_slack(results, liberty_files, out / f"sta_{corner}.log")

    # ROUTING
    violations = route_violations(logs)
    cells = logic_cells(results / "6_final.v")

    print(f"flow took {seconds:.0f} s", file=sys.stderr)
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    print(f"violations = {violations}")
    print(f"cells = {cells}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, subprocess.TimeoutExpired) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
