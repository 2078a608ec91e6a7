"""flow: the calibration logic through the stock OpenROAD flow, for the rows flow_route,
flow_setup and flow_hold.

What it measures, and why: rtl/cal_sar.sv is built from Verilog to GDS by the OpenROAD flow
scripts in $FLOW_HOME with flow/config.mk (sky130_fd_sc_hd, clk at 300 MHz: the logic runs on
ph0 of the LO). A block that routes with violations or misses its clock cannot be placed next to
the mixer, whatever its RTL simulation shows.
  route_violations: the detailed router's own count of violations left after its last iteration
      (the flow's route metric, checked against the router log and its DRC report).
  setup_slack_ns, hold_slack_ns: worst setup and hold slack of the routed block over the slow
      (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners, with the 5% derate of
      flow/constraint.sdc and the parasitics the flow extracted from the final layout
      (flow/sta.tcl, run through the flow's own "make run"). Every timed check counts: register
      and latch setup and hold, recovery and removal of the internal reset, the clock gate, and
      the outputs' budget.

Runs under signoff as a command bench with no transistor corners (the flow times its own
Liberty corners); works in $SIGNOFF_DIR (or a temporary folder when run by hand), where the
flow's logs, reports and results stay. Exits non-zero when the flow fails, a report is missing
or a figure cannot be read: it never prints a figure it did not read.
"""
import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
CONFIG = os.path.join(ROOT, "flow", "config.mk")
STA = os.path.join(ROOT, "flow", "sta.tcl")

# The flow's folder names for this design, as flow/config.mk sets them (platform, design, the
# default flow variant).
STEM = os.path.join("sky130hd", "cal_sar", "base")
CORNERS = ("slow", "fast")
DERATE = ("set_timing_derate -early 0.95", "set_timing_derate -late 1.05")

# The flow takes about 5 minutes on two threads; a run still going after 40 has hung.
FLOW_TIMEOUT_S = 40 * 60


def fail(msg):
    sys.exit(f"flow: {msg}")


def make(args, log, cwd, timeout):
    """Run the flow's Makefile with our design config; the output goes to log."""
    cmd = ["make", "-f", os.path.join(FLOW_HOME, "Makefile"), f"DESIGN_CONFIG={CONFIG}"] + args
    # Yosys's ABC hangs on a long TMPDIR; /tmp is short everywhere.
    env = dict(os.environ, TMPDIR="/tmp", FLOW_HOME=FLOW_HOME)
    with open(log, "w") as out:
        proc = subprocess.Popen(cmd, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT,
                                start_new_session=True)
        try:
            return proc.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(proc.pid, signal.SIGKILL)
            proc.wait()
            fail(f"'{' '.join(args)}' still running after {timeout} s, stopped (see {log})")


def tail(path, n=15):
    try:
        return "".join(open(path, errors="replace").readlines()[-n:])
    except OSError:
        return ""


def read(path, what):
    if not os.path.isfile(path):
        fail(f"{what} is missing: {path}")
    return open(path, errors="replace").read()


def route_violations(work):
    """The detailed router's final count, read three ways that must agree."""
    metrics = json.loads(read(os.path.join(work, "logs", STEM, "5_2_route.json"), "route metrics"))
    key = "detailedroute__route__drc_errors"
    if not isinstance(metrics.get(key), int):
        fail(f"the route metrics hold no integer '{key}'")
    count = metrics[key]
    log = read(os.path.join(work, "logs", STEM, "5_2_route.log"), "the router log")
    iters = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not iters:
        fail("the router log reports no 'Number of violations' (5_2_route.log)")
    if int(iters[-1]) != count:
        fail(f"router log ({iters[-1]}) and route metric ({count}) disagree")
    drc = read(os.path.join(work, "reports", STEM, "5_route_drc.rpt"), "the router's DRC report")
    listed = len(re.findall(r"^\s*violation type:", drc, re.M))
    if listed != count:
        fail(f"the DRC report lists {listed} violations, the router counted {count}")
    return count


def slacks(sta_log):
    """Worst setup and hold slack (ns) over both corners, from flow/sta.tcl's lines."""
    text = read(sta_log, "the timing log")
    found = {}
    for corner, check, value in re.findall(
            r"^sta_slack (\S+) (setup|hold) (\S+)$", text, re.M):
        try:
            found[(corner, check)] = float(value)
        except ValueError:
            fail(f"cannot read the {check} slack '{value}' at {corner} (see {sta_log})")
    worst = {}
    for check in ("setup", "hold"):
        values = []
        for corner in CORNERS:
            if (corner, check) not in found:
                fail(f"no {check} slack at the {corner} corner (see {sta_log})")
            value = found[(corner, check)]
            # OpenSTA returns a huge number when no path is timed at all
            if not math.isfinite(value) or abs(value) > 1e6:
                fail(f"no timed {check} path at the {corner} corner (see {sta_log})")
            values.append(value)
        worst[check] = min(values)
    return worst["setup"], worst["hold"]


def main():
    if not os.path.isfile(os.path.join(FLOW_HOME, "Makefile")):
        fail(f"no OpenROAD flow at FLOW_HOME={FLOW_HOME}")
    run = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="cattail-flow-")
    work = os.path.join(run, "orfs")
    # a fresh work folder: make would take an earlier run's results as up to date
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)

    flow_log = os.path.join(run, "flow.log")
    rc = make([f"WORK_HOME={work}"], flow_log, run, FLOW_TIMEOUT_S)
    if rc != 0:
        sys.stderr.write(tail(flow_log))
        fail(f"the flow exited {rc} (see {flow_log})")

    sdc = read(os.path.join(work, "results", STEM, "6_final.sdc"), "the final SDC")
    for line in DERATE:
        if line not in sdc:
            fail(f"the final SDC lost '{line}'")

    sta_log = os.path.join(run, "sta.log")
    rc = make([f"WORK_HOME={work}", "run", f"RUN_SCRIPT={STA}", "RUN_LOG_NAME_STEM=7_sta"],
              sta_log, run, 600)
    if rc != 0:
        sys.stderr.write(tail(sta_log))
        fail(f"the timing run exited {rc} (see {sta_log})")

    violations = route_violations(work)
    setup, hold = slacks(sta_log)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")


if __name__ == "__main__":
    main()
