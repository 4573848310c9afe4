#!/usr/bin/env python3

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
ORFS = Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
PLATFORM = ORFS / "platforms/ihp-sg13g2"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# the kit's extraction rules are nominal only, so slow and fast scale their capacitance
CORNERS = {
    "slow": (PLATFORM / "lib/sg13g2_stdcell_slow_1p08V_125C.lib", 1.12),
    "fast": (PLATFORM / "lib/sg13g2_stdcell_fast_1p32V_m40C.lib", 0.88),
}

EXTRACT = """
read_db {odb}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rules}
write_spef {spef}
"""

# the spef is read again after the sdc, whose set_load would otherwise miss the reduced nets
TIMING = """
read_liberty {lib}
read_db {odb}
read_spef {spef}
set ::clock_tree_built 1
source {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
sta::set_recovery_removal_checks_enabled 1

check_setup -verbose > {folder}/{corner}_check_setup.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > {folder}/{corner}_electrical.rpt
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded > {folder}/{corner}_setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded > {folder}/{corner}_hold.rpt
puts "endpoints [llength [sta::endpoints]]"
puts "setup_slack [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts "hold_slack [sta::time_sta_ui [sta::worst_slack_cmd min]]"
"""


class FlowError(Exception):
    pass


def run(argv, log, cwd=None, env=None):
    with open(log, "w") as stream:
        done = subprocess.run(argv, cwd=cwd, env=env, stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode:
        raise FlowError(f"{Path(argv[0]).name} exited with {done.returncode}, see {log}")
    return log.read_text(errors="replace")


def openroad(script, log):
    tcl = log.with_suffix(".tcl")
    tcl.write_text(script)
    return run(["openroad", "-no_init", "-threads", "1", "-exit", str(tcl)], log, cwd=log.parent)


def number(pattern, text, where):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise FlowError(f"{where}: expected one match of {pattern!r}, found {len(found)}")
    value = float(found[0])
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{where}: {found[0]} is no slack, so nothing was timed")
    return value


def route_violations(reports, logs):
    drc = reports / "5_route_drc.rpt"
    metrics = logs / "5_2_route.json"
    if not drc.is_file() or not metrics.is_file():
        raise FlowError(f"missing {drc} or {metrics}")
    counted = len(re.findall(r"^\s*violation type:", drc.read_text(errors="replace"), re.M))
    recorded = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    if not isinstance(recorded, int) or recorded != counted:
        raise FlowError(f"{drc} lists {counted} violations but {metrics} records {recorded}")
    return counted


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    for part in ("logs", "objects", "reports", "results", "timing"):
        shutil.rmtree(work / part, ignore_errors=True)
    timing = work / "timing"
    timing.mkdir(parents=True)

    # synthesis to detailed routing only, because the flow's make lvs fails as installed
    run(["make", "-C", str(ORFS), "--no-print-directory", "-j1", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={work}", "route"], work / "flow.log")

    tail = Path("ihp-sg13g2/felbiquad_trim/base")
    results, reports, logs = work / "results" / tail, work / "reports" / tail, work / "logs" / tail
    odb = results / "5_route.odb"
    if not odb.is_file():
        raise FlowError(f"the flow left no {odb}")

    # parasitics, nominal then scaled for each corner
    nominal = timing / "nominal.spef"
    rules = PLATFORM / "IHP_rcx_patterns.rules"
    openroad(EXTRACT.format(odb=odb, rules=rules, spef=nominal), timing / "extract.log")
    if not nominal.is_file() or "*C_UNIT 1 PF" not in (text := nominal.read_text()) or "*D_NET" not in text:
        raise FlowError(f"extraction left no routed net in {nominal}")

    setup, hold = [], []
    for corner, (lib, scale) in CORNERS.items():
        spef = timing / f"{corner}.spef"
        spef.write_text(text.replace("*C_UNIT 1 PF", f"*C_UNIT {scale} PF", 1))
        log = openroad(TIMING.format(lib=lib, odb=odb, spef=spef, sdc=FLOW / "constraint.sdc", folder=timing, corner=corner),
                       timing / f"{corner}.log")
        if number(r"^endpoints (\d+)$", log, corner) < 1:
            raise FlowError(f"{corner}: no timing endpoint")
        for check in ("check_setup", "electrical"):
            unclean = (timing / f"{corner}_{check}.rpt").read_text().strip()
            if unclean:
                raise FlowError(f"{corner}: {check} reports {unclean.splitlines()[0]}")
        setup.append(number(rf"^setup_slack ({NUMBER})$", log, corner))
        hold.append(number(rf"^hold_slack ({NUMBER})$", log, corner))

    violations = route_violations(reports, logs)

    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError) as error:
        sys.exit(f"flow: {error}")
