import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = {"slow", "fast"}
DESIGN = "sky130hd/mitcas_logic/base"


class FlowError(Exception):
    pass


def number(metrics, key, source):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{source}: no number under {key} (found {value!r})")
    return value


def metrics(path):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"{path}: {error}")
    if not isinstance(data, dict):
        raise FlowError(f"{path}: not a table of metrics")
    return data


def libraries(report_log):
    """Corner and Liberty file of every read_liberty in the final report's log; both corners must be there."""
    try:
        text = Path(report_log).read_text()
    except OSError as error:
        raise FlowError(f"{report_log}: {error}")
    pairs = re.findall(r"^read_liberty -corner (\S+) (\S+)$", text, re.M)
    if {corner for corner, _ in pairs} != CORNERS:
        raise FlowError(f"{report_log}: the final report read corners {sorted({c for c, _ in pairs})}, not slow and fast")
    return pairs


def corner_slack(text):
    """Per-corner lines of flow/slack.tcl: setup, hold, then the same for the unit latches' outputs alone."""
    table = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] != ["slack"]:
            continue
        try:
            values = [float(field) for field in fields[2:]]
        except ValueError:
            raise FlowError(f"unreadable slack line: {line!r}")
        if len(values) != 4 or not all(math.isfinite(value) and abs(value) < 1e6 for value in values):
            raise FlowError(f"unreadable slack line: {line!r}")
        table[fields[1]] = dict(zip(("setup", "hold", "latch_setup", "latch_hold"), values))
    if set(table) != CORNERS:
        raise FlowError(f"slack found for corners {sorted(table)}, not slow and fast")
    return table


def figures(work, sta_text):
    """setup and hold slack from the flow's final report, checked against the per-corner run; routed violations."""
    logs = Path(work, "logs", DESIGN)
    final = metrics(logs / "6_report.json")
    route = metrics(logs / "5_2_route.json")
    setup = number(final, "finish__timing__setup__ws", "6_report.json")
    hold = number(final, "finish__timing__hold__ws", "6_report.json")
    counts = {
        "drc": number(route, "detailedroute__route__drc_errors", "5_2_route.json"),
        "antenna": number(route, "detailedroute__antenna__violating__nets", "5_2_route.json"),
        "max_slew": number(final, "finish__timing__drv__max_slew", "6_report.json"),
        "max_capacitance": number(final, "finish__timing__drv__max_cap", "6_report.json"),
        "max_fanout": number(final, "finish__timing__drv__max_fanout", "6_report.json"),
    }
    for name, count in counts.items():
        if count < 0 or count != int(count):
            raise FlowError(f"{name} violations: {count} is not a count")

    table = corner_slack(sta_text)
    for name, flow_value in (("setup", setup), ("hold", hold)):
        worst = min(row[name] for row in table.values())
        if abs(worst - flow_value) > 0.001:
            raise FlowError(f"{name} slack: the flow's report gives {flow_value} ns, the corners' worst {worst} ns")
    return setup, hold, {name: int(count) for name, count in counts.items()}, table


def run(command, work, log, env):
    with open(Path(work, log), "w") as out:
        done = subprocess.run(command, cwd=work, env=env, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode:
        raise FlowError(f"{command[0]} exited with {done.returncode}; see {Path(work, log)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="mitcas_logic through the stock OpenROAD flow on sky130hd")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "flow")))
    parser.add_argument("--cores", default="2")
    args = parser.parse_args(argv)

    work = Path(args.out).resolve()
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=args.cores, WORK_HOME=str(work))

    # fresh flow folders, so no stage is taken from an earlier run
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    run(["make", "-f", f"{env['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
         f"WORK_HOME={work}", f"NUM_CORES={args.cores}"], work, "flow.log", env)

    # per-corner slack with the final report's own libraries
    pairs = libraries(work / "logs" / DESIGN / "6_report.log")
    env["FLOW_RESULTS"] = str(work / "results" / DESIGN)
    env["FLOW_LIBRARIES"] = " ".join(f"{corner} {library}" for corner, library in pairs)
    run(["openroad", "-exit", "-no_init", str(ROOT / "flow" / "slack.tcl")], work, "slack.log", env)
    setup, hold, counts, table = figures(work, Path(work, "slack.log").read_text())

    for corner in ("slow", "fast"):
        row = table[corner]
        print(f"corner {corner}: worst setup slack {row['setup']:.3f} ns, hold {row['hold']:.3f} ns; "
              f"outputs to the unit latches: setup {row['latch_setup']:.3f} ns, hold {row['latch_hold']:.3f} ns")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow CPU time: {(usage.ru_utime + usage.ru_stime) / 60:.1f} minutes")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print("violations after routing: " + ", ".join(f"{name} {count}" for name, count in counts.items()))
    print(f"violations = {sum(counts.values())}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
