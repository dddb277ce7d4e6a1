#!/usr/bin/env python3
"""Figures of the sequencer's OpenROAD flow, from the flow's own reports."""

import json
import os
import re
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN = os.path.join(ROOT, "build", "flow")
BASE = "ihp-sg13g2/ankerbit_seq/base"
REPORTS = os.path.join(RUN, "reports", BASE)
LOGS = os.path.join(RUN, "logs", BASE)
SLACKS = ["setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"]


def fail(message):
    print(f"flow_figures: {message}", file=sys.stderr)
    sys.exit(1)


def read(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        fail(f"cannot read {path} ({e.strerror}): run make flow first")


def main():
    start = time.process_time()

    slack_report = os.path.join(REPORTS, "6_corner_slack.rpt")

    # Read the slack of each corner
    text = read(slack_report)
    figures = {}
    for name in SLACKS:
        check, _, corner, _ = name.split("_")
        match = re.search(rf"^{check}_slack_{corner}_ns\s+(-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$",
                          text, re.M)
        if not match:
            fail(f"{slack_report} has no {check} slack at the {corner} corner")
        figures[name] = float(match.group(1))

    # Read the detailed router's violations
    route_json = os.path.join(LOGS, "5_2_route.json")
    try:
        metrics = json.loads(read(route_json))
        violations = int(metrics["detailedroute__route__drc_errors"])
    except (ValueError, KeyError, TypeError):
        fail(f"{route_json} has no detailedroute__route__drc_errors")

    # Require the routed netlist check to have passed
    check_log = read(os.path.join(RUN, "check_routed.log"))
    if not check_log.rstrip().endswith("check_routed: pass"):
        fail("check_routed.log does not end in a pass (DR-9, DR-10)")

    # Require the benches' sequencer netlist to be this flow's
    netlist = read(os.environ.get("SIGNOFF_NETLIST") or fail("SIGNOFF_NETLIST is not set"))
    included = [path for path in re.findall(r'^\.include\s+"?([^"\s]+)"?', netlist, re.M | re.I)
                if os.path.basename(path) == "ankerbit_seq.spice"]
    if len(included) != 1:
        fail("the configured netlist does not include exactly one ankerbit_seq.spice")
    seq = read(included[0])
    spice_cells = sorted(re.findall(r"^X\S+ .* (sg13g2_\w+)$", seq, re.M))
    routed = read(os.path.join(RUN, "results", BASE, "6_final.v"))
    routed_cells = sorted(re.findall(r"^\s*(sg13g2_(?!fill_)\w+)\s+\S+\s*\(", routed, re.M))
    if spice_cells != routed_cells:
        fail(f"{included[0]} ({len(spice_cells)} cells) is not the routed netlist "
             f"({len(routed_cells)} cells): run make flow")
    print(f"flow_figures: benches simulate {included[0]}, {len(spice_cells)} cells as routed")

    # Add up the flow's own CPU time from its stage logs
    flow_cpu = 0.0
    stages = 0
    for name in sorted(os.listdir(LOGS)):
        if name.endswith(".log"):
            for user, system in re.findall(r"CPU time: user ([0-9.]+) sys ([0-9.]+)",
                                           read(os.path.join(LOGS, name))):
                flow_cpu += float(user) + float(system)
                stages += 1
    if stages == 0:
        fail(f"no CPU time in the logs of {LOGS}")

    print(f"flow_figures: {stages} stage logs, {flow_cpu:.1f} s of flow CPU time")
    print(f"route_violations = {violations}")
    for name in SLACKS:
        print(f"{name} = {figures[name]:.4f}")
    print(f"flow_cpu_s = {flow_cpu:.1f}")
    print(f"cpu_s = {time.process_time() - start:.3f}")


if __name__ == "__main__":
    main()
