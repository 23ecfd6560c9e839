"""bulrail decoder flow

Takes rtl/rref_decoder.sv through the stock OpenROAD-flow-scripts flow on sky130hd (flow/config.mk,
flow/rref_decoder.sdc) into build/flow, then prints the sign-off figures from the flow's own reports:
violations (routing DRC, antenna nets, unrouted nets), setup_slack_ns and hold_slack_ns (worst over the
slow and fast corners). A failed step, a missing report or a line that doesn't parse exits non-zero.
With --reports-only it reads the last run's reports again without running the flow.
"""

import json
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join("build", "flow")
STAGE = os.path.join("sky130hd", "rref_decoder", "base")
LOGS = os.path.join(ROOT, WORK, "logs", STAGE)
REPORTS = os.path.join(ROOT, WORK, "reports", STAGE)
RESULTS = os.path.join(ROOT, WORK, "results", STAGE)

# the Liberty views that each corner of the final report must have read
CORNER_LIBS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def read(path):
    if not os.path.isfile(path):
        fail(f"missing report {os.path.relpath(path, ROOT)}")
    with open(path) as handle:
        return handle.read()


def metric(path, key):
    metrics = json.loads(read(path))
    if key not in metrics or not isinstance(metrics[key], (int, float)):
        fail(f"no number under {key} in {os.path.relpath(path, ROOT)}")
    return metrics[key]


def one(pattern, text, where):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        fail(f"no line matching '{pattern}' in {where}")
    return found


def run_flow():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        fail("FLOW_HOME does not point at OpenROAD-flow-scripts' flow folder")
    # start from nothing, so that no report of an earlier run is read
    shutil.rmtree(os.path.join(ROOT, WORK), ignore_errors=True)
    os.makedirs(os.path.join(ROOT, WORK))
    # keep OpenROAD on one thread: the design has about 130 nets, and CI shares its cores
    command = ["make", "-f", os.path.join(flow_home, "Makefile"), "DESIGN_CONFIG=flow/config.mk",
               f"WORK_HOME={WORK}", "NUM_CORES=1"]
    log_path = os.path.join(ROOT, WORK, "flow.log")
    started = time.time()
    with open(log_path, "w") as log:
        code = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
    if code != 0:
        with open(log_path) as log:
            sys.stderr.write("".join(log.readlines()[-30:]))
        fail(f"make exited with {code}; the whole log is {WORK}/flow.log")
    print(f"flow: routed in {time.time() - started:.0f} s, log {WORK}/flow.log")


def unrouted_nets(def_text):
    """Count signal nets of the final DEF with two or more connections and no wiring."""
    section = re.search(r"^NETS \d+ ;$(.*?)^END NETS$", def_text, re.MULTILINE | re.DOTALL)
    if not section:
        fail("no NETS section in 6_final.def")
    nets = [entry.strip() for entry in section.group(1).split(";") if entry.strip()]
    if not nets or not all(entry.startswith("- ") for entry in nets):
        fail("a NETS entry of 6_final.def doesn't start with '- '")
    count = 0
    for entry in nets:
        connections = entry.split("+")[0].count("(")
        wired = re.search(r"\+ (ROUTED|FIXED|COVER)\b", entry)
        if connections >= 2 and not wired:
            count += 1
            print(f"flow: unrouted net {entry.split()[1]}")
    return count


def figures():
    # check that the final report read both corners' views
    final_log = read(os.path.join(LOGS, "6_report.log"))
    for corner, lib in CORNER_LIBS.items():
        one(rf"^read_liberty -corner {corner} \S*{re.escape(lib)}$", final_log, "6_report.log")

    # take routing DRC from the router's metric, and check it against its report
    drc = metric(os.path.join(LOGS, "5_2_route.json"), "detailedroute__route__drc_errors")
    listed = read(os.path.join(REPORTS, "5_route_drc.rpt")).count("violation type:")
    if listed != drc:
        fail(f"5_route_drc.rpt lists {listed} violations, the router's metric {drc}")

    # take antenna nets from the check after routing, and check them against its last log line
    antenna = metric(os.path.join(LOGS, "5_2_route.json"), "detailedroute__antenna__violating__nets")
    logged = one(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$",
                 read(os.path.join(LOGS, "5_2_route.log")), "5_2_route.log")
    if int(logged[-1]) != antenna:
        fail(f"5_2_route.log's last antenna check found {logged[-1]} nets, the metric {antenna}")

    unrouted = unrouted_nets(read(os.path.join(RESULTS, "6_final.def")))

    # take slack from the final report, worst over both corners, and check it against the worst paths' text
    report_json = os.path.join(LOGS, "6_report.json")
    slack = {"max": metric(report_json, "finish__timing__setup__ws"),
             "min": metric(report_json, "finish__timing__hold__ws")}
    text = read(os.path.join(REPORTS, "6_finish.rpt"))
    for delay, name in (("min", "hold"), ("max", "setup")):
        section = re.search(rf"^finish report_checks -path_delay {delay}$(.*?)^=====", text,
                            re.MULTILINE | re.DOTALL)
        if not section:
            fail(f"no report_checks -path_delay {delay} in 6_finish.rpt")
        corner = one(r"^Corner: (\S+)$", section.group(1), f"6_finish.rpt's {name} path")[0]
        path = one(r"^\s+(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)$", section.group(1),
                   f"6_finish.rpt's {name} path")[0]
        if abs(float(path) - slack[delay]) > 0.006:
            fail(f"6_finish.rpt's worst {name} path has {path} ns of slack, the metric {slack[delay]}")
        print(f"flow: worst {name} path at corner {corner}")
    setup, hold = slack["max"], slack["min"]

    print(f"drc_errors = {drc}")
    print(f"antenna_nets = {antenna}")
    print(f"unrouted_nets = {unrouted}")
    print(f"violations = {drc + antenna + unrouted}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


def main():
    if "--reports-only" not in sys.argv[1:]:
        run_flow()
    figures()


if __name__ == "__main__":
    main()
