#!/usr/bin/env python3
"""Run the sequencer through the stock OpenROAD flow and report its routing violations and slack."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
DESIGN = "umara_seq"
PLATFORM = "ihp-sg13g2"
CORES = 2

LIBRARIES = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# One corner in each session, with the flow's extracted parasitics
TIMING_SCRIPT = """\
read_liberty {library}
read_db {odb}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_units
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""

NUMBER = re.compile(r"-?\d+(\.\d+)?")


class ReportError(ValueError):
    pass


def read_slacks(text):
    """Worst setup and hold slack in ns from the timing session's output."""
    units = re.findall(r"^\s*time\s+(\S+)\s*$", text, re.M)
    if units != ["1ns"]:
        raise ReportError(f"time unit {units or 'missing'}, expected 1ns")

    slacks = []
    for check in ("max", "min"):
        found = re.findall(rf"^worst slack {check}\s+(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise ReportError(f"{len(found)} lines of worst {check} slack, expected one")
        if not NUMBER.fullmatch(found[0]):
            raise ReportError(f"worst {check} slack '{found[0]}' is not a number")
        slacks.append(float(found[0]))
    return tuple(slacks)


def worst_slack(text):
    return min(read_slacks(text))


def count_route_violations(report, log):
    """Violations left by the detailed router, from its report, checked against its log."""
    listed = len(re.findall(r"^\s*violation type:", report, re.M))

    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise ReportError("the detailed router did not complete")
    totals = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not totals:
        raise ReportError("no violation count in the detailed router's log")
    if int(totals[-1]) != listed:
        raise ReportError(f"the report lists {listed} violations and the log counts {totals[-1]}")
    return listed


def run(command, log_path, environment=None):
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise RuntimeError(f"{command[0]} failed with code {result.returncode}, see {log_path}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    openroad = shutil.which("openroad")
    if not flow_home or not openroad:
        raise RuntimeError("FLOW_HOME and openroad are needed")

    work = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    # Old results would let make skip steps, so every run starts from synthesis.
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    # flow
    environment = dict(os.environ, NUM_CORES=str(CORES))
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
         f"NUM_CORES={CORES}", "finish"], work / "flow.log", environment)

    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    # routing
    violations = count_route_violations((reports / "5_route_drc.rpt").read_text(),
                                        (logs / "5_2_route.log").read_text())

    # timing
    slacks = {}
    for corner, library in LIBRARIES.items():
        script = work / f"timing_{corner}.tcl"
        script.write_text(TIMING_SCRIPT.format(
            library=Path(flow_home) / "platforms" / PLATFORM / "lib" / library,
            odb=results / "6_final.odb", sdc=SDC, spef=results / "6_final.spef"))
        log_path = work / f"timing_{corner}.log"
        run([openroad, "-no_init", "-no_splash", "-exit", str(script)], log_path)
        slacks[corner] = worst_slack(log_path.read_text())

    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, ReportError) as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        sys.exit(1)
