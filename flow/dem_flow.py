#!/usr/bin/env python3
# dem_gen through the stock ORFS flow on ihp-sg13g2, then timing at each corner

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = "ihp-sg13g2"
DESIGN = "dem_gen"
LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
STA_KEYS = ("sta_setup_slack_ns", "sta_hold_slack_ns", "sta_r_delay_ns",
            "sta_slew_violations", "sta_cap_violations")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report: {path}")
    return path.read_text(errors="replace")


def last_int(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise FlowError(f"no {what} in the log")
    return int(found[-1])


def parse_drc_report(text):
    # detailed_route -output_drc: one 'violation type:' a violation, empty when clean
    lines = [ln for ln in text.splitlines() if ln.strip()]
    count = sum(1 for ln in lines if re.match(r"\s*violation type:", ln))
    if lines and count == 0:
        raise FlowError("DRC report has text but no violation entries")
    return count


def parse_route_log(text):
    drc = last_int(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text,
                   "detailed route violation count")
    antenna_nets = last_int(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text,
                            "antenna net count")
    antenna_pins = last_int(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", text,
                            "antenna pin count")
    if (antenna_nets == 0) != (antenna_pins == 0):
        raise FlowError(f"antenna counts disagree: {antenna_nets} nets, {antenna_pins} pins")
    return drc, antenna_nets


def count_violations(drc_report, route_log):
    drc_rpt = parse_drc_report(drc_report)
    drc_log, antenna = parse_route_log(route_log)
    if drc_rpt != drc_log:
        raise FlowError(f"DRC report lists {drc_rpt} violations, the route log {drc_log}")
    return drc_rpt + antenna


def parse_sta(text):
    figures = {}
    for key in STA_KEYS:
        found = re.findall(rf"^{key} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{key}: {len(found)} lines in the timing log")
        if not re.fullmatch(NUMBER, found[0]):
            raise FlowError(f"{key}: not a number: {found[0]}")
        figures[key] = float(found[0])
    if figures["sta_r_delay_ns"] <= 0:
        raise FlowError("no delay to r")
    return figures


def worst(corners):
    if set(corners) != set(LIBS):
        raise FlowError(f"corners timed: {sorted(corners)}")
    return {
        "setup_slack_ns": min(c["sta_setup_slack_ns"] for c in corners.values()),
        "hold_slack_ns": min(c["sta_hold_slack_ns"] for c in corners.values()),
    }


def run(cmd, log, cwd, env):
    with open(log, "w") as out:
        rc = subprocess.run(cmd, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT).returncode
    if rc != 0:
        raise FlowError(f"{cmd[0]} exited {rc}; see {log}")


def flow(work):
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    env = dict(os.environ, FLOW_HOME=str(FLOW_HOME), TMPDIR="/tmp", NUM_CORES="2")
    start = time.monotonic()
    run(["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={work}", "NUM_CORES=2", "finish"], work / "flow.log", work, env)
    print(f"dem_flow: flow took {time.monotonic() - start:.0f} s", file=sys.stderr)

    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    read(reports / "drt_antennas.log")
    violations = count_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))

    corners = {}
    for corner, lib in LIBS.items():
        for need in ("6_final.odb", "6_final.spef"):
            read(results / need)
        sta_env = dict(env, DEM_ODB=str(results / "6_final.odb"),
                       DEM_SPEF=str(results / "6_final.spef"),
                       DEM_LIB=str(FLOW_HOME / "platforms" / PLATFORM / "lib" / lib),
                       DEM_SDC=str(FLOW / "dem_gen.sdc"))
        log = work / f"sta_{corner}.log"
        run(["openroad", "-no_init", "-threads", "1", "-exit", str(FLOW / "sta.tcl")],
            log, work, sta_env)
        corners[corner] = parse_sta(read(log))
        for kind in ("slew", "cap"):
            if corners[corner][f"sta_{kind}_violations"] != 0:
                raise FlowError(f"{corner}: max {kind} violations; see {log}")
    print(f"dem_flow: done after {time.monotonic() - start:.0f} s", file=sys.stderr)
    return violations, worst(corners), corners


def main(argv):
    default = Path(os.environ["SIGNOFF_DIR"]) / "orfs" if "SIGNOFF_DIR" in os.environ \
        else ROOT / "build" / "flow" / "dem_flow"
    work = Path(argv[1]).resolve() if len(argv) > 1 else default
    try:
        violations, slack, corners = flow(work)
    except FlowError as err:
        print(f"dem_flow: {err}", file=sys.stderr)
        return 1
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {slack['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {slack['hold_slack_ns']:.4f}")
    for corner in LIBS:
        print(f"r_delay_{corner}_ns = {corners[corner]['sta_r_delay_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
