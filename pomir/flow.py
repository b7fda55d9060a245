"""Sequencer through the stock OpenROAD flow."""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow/config.mk"
SDC = ROOT / "flow/constraint.sdc"
STA = ROOT / "flow/sta.tcl"
OUTPUTS = ("logs", "objects", "reports", "results")
STAGE = re.compile(r"(?:^Running \S+\.tcl, stage (\S+)$)|(?:synth\.sh \S+ \S+/(\S+)\.log$)")
# A parent make's flags would reach the flow's own make, and with them any CORNER=... given to it.
MAKE_VARIABLES = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")


class FlowError(Exception):
    """A flow that failed, or a report that can't be read as figures."""


def read(path, what):
    try:
        return Path(path).read_text(errors="replace")
    except OSError:
        raise FlowError(f"no {what} at {path}") from None


def last_count(text, pattern, what):
    found = re.findall(pattern, text, re.M)
    if not found:
        raise FlowError(f"no {what} found")
    return int(found[-1])


def routing_violations(log, drc):
    """Detailed routing's final count of violations, which its DRC report must list one by one."""
    count = last_count(log, r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", "count of routing violations")
    listed = len(re.findall(r"^\s*violation type:", drc, re.M))
    if listed != count:
        raise FlowError(f"detailed routing counts {count} violations, but its DRC report lists {listed}")
    return count


def antenna_violations(log):
    """Nets that break the antenna rule at the last check after routing."""
    return last_count(log, r"^\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$", "antenna check")


def slacks(log):
    """(setup, hold) worst slack in ns from one corner's timing log."""
    found = []
    for side in ("max", "min"):
        values = re.findall(rf"^worst slack {side} (\S+)\s*$", log, re.M)
        if len(values) != 1:
            raise FlowError(f"the timing log holds {len(values)} worst {side} slacks, not one")
        try:
            value = float(values[0])
        except ValueError:
            raise FlowError(f"worst {side} slack {values[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise FlowError(f"worst {side} slack is {values[0]}, so no path was timed")
        found.append(value)
    return tuple(found)


def check_constraints(log):
    """Refuse a timing log whose check_setup found ports or endpoints that the SDC leaves out."""
    gaps = re.findall(r"^Warning: There (?:is|are) \d+ .*$", log, re.M)
    if gaps:
        raise FlowError(f"check_setup: {'; '.join(gaps)}")


def worst(corners):
    """(setup, hold), each the worst over {corner: (setup, hold)}."""
    if not corners:
        raise FlowError("no corner was timed")
    return min(setup for setup, _ in corners.values()), min(hold for _, hold in corners.values())


def cell_count(report):
    """Cells of the final layout, fill and taps aside."""
    rows = dict(re.findall(r"^\s{2}(\S.*?)\s{2,}(\d+)\s+[\d.]+\s*$", report, re.M))
    if "Total" not in rows:
        raise FlowError("the final report has no cell type table")
    return int(rows["Total"]) - int(rows.get("Fill cell", 0)) - int(rows.get("Tap cell", 0))


def environment():
    env = {name: value for name, value in os.environ.items() if name not in MAKE_VARIABLES}
    env.setdefault("PDK_ROOT", "/opt/pdk")
    if not env.get("FLOW_HOME") or not Path(env["FLOW_HOME"], "Makefile").is_file():
        raise FlowError("FLOW_HOME must name OpenROAD-flow-scripts' flow folder")
    if not env.get("PDK_ROOT") or not Path(env["PDK_ROOT"], "sky130A").is_dir():
        raise FlowError("PDK_ROOT must name the folder that holds sky130A")
    return env


def make_command(env, work, *targets):
    return ["make", "-C", env["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=2", *targets]


def settings(env, work, names):
    """{name: value} of the flow's own variables for this design."""
    done = subprocess.run(make_command(env, work, "-s", *(f"print-{name}" for name in names)),
                          env=env, capture_output=True, text=True)
    found = dict(re.findall(r"^(\w+): (.*)$", done.stdout, re.M))
    missing = [name for name in names if not found.get(name, "").strip()]
    if done.returncode or missing:
        raise FlowError(f"the flow gives no {', '.join(missing) or 'settings'}: {done.stderr.strip()[-400:]}")
    return {name: found[name].strip() for name in names}


def run_flow(env, work):
    work.mkdir(parents=True, exist_ok=True)
    for name in OUTPUTS:
        shutil.rmtree(work / name, ignore_errors=True)
    log_path = work / "flow.log"
    print(f"flow: running the stock flow in {work} on 2 threads, log in {log_path}", flush=True)
    start = time.monotonic()
    with open(log_path, "w") as log, subprocess.Popen(make_command(env, work), env=env, stdout=subprocess.PIPE,
                                                      stderr=subprocess.STDOUT, text=True, errors="replace") as make:
        for line in make.stdout:
            log.write(line)
            stage = STAGE.search(line.rstrip())
            if stage:
                print(f"flow: {time.monotonic() - start:5.0f} s  {stage[1] or stage[2]}", flush=True)
    seconds = time.monotonic() - start
    if make.returncode:
        raise FlowError(f"the flow stopped with exit code {make.returncode} after {seconds:.0f} s; see {log_path}")
    print(f"flow: finished in {seconds:.0f} s", flush=True)
    return seconds


def time_corner(env, work, corner, liberty, results):
    log_path = work / f"sta_{corner}.log"
    print(f"flow: timing the routed design at the {corner} corner alone, log in {log_path}", flush=True)
    corner_env = dict(env, POMIR_LIBERTY=liberty, POMIR_ODB=str(results / "6_final.odb"),
                      POMIR_SPEF=str(results / "6_final.spef"), POMIR_SDC_FILE=str(SDC))
    for name in ("POMIR_ODB", "POMIR_SPEF"):
        read(corner_env[name], "routed design")
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(STA)],
                          env=corner_env, capture_output=True, text=True)
    log_path.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise FlowError(f"OpenROAD stopped with exit code {done.returncode} at the {corner} corner; see {log_path}")
    check_constraints(done.stdout + done.stderr)
    setup, hold = slacks(done.stdout)
    print(f"flow: {corner}: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns", flush=True)
    return setup, hold


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    try:
        # Run the flow
        env = environment()
        run_flow(env, work)
        found = settings(env, work, ("CORNERS", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"))
        corners = found["CORNERS"].split()
        if sorted(corners) != ["fast", "slow"]:
            raise FlowError(f"the flow's corners are {found['CORNERS']}, not slow and fast")
        libraries = settings(env, work, [f"{corner.upper()}_LIB_FILES" for corner in corners])
        results, reports, logs = (Path(found[name]) for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"))

        # Count what routing left
        route_log = read(logs / "5_2_route.log", "detailed routing log")
        routing = routing_violations(route_log, read(reports / "5_route_drc.rpt", "routing DRC report"))
        antennas = antenna_violations(route_log)
        print(f"flow: {routing} routing violations, {antennas} nets with antenna violations", flush=True)
        print(f"flow: {cell_count(read(logs / '6_report.log', 'final report'))} cells placed, fill and taps aside",
              flush=True)

        # Time each corner alone
        timed = {corner: time_corner(env, work, corner, libraries[f"{corner.upper()}_LIB_FILES"], results)
                 for corner in corners}
        setup, hold = worst(timed)
    except (FlowError, OSError) as error:
        print(f"flow: failed: {error}", file=sys.stderr, flush=True)
        return 1

    print(f"violations = {routing + antennas}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
