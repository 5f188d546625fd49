#!/usr/bin/env python3
"""Build and run the sequencer testbenches: the Verilator bench and the Icarus reset test."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TB = ROOT / "tb"


class BenchError(Exception):
    pass


def run(command, log, cwd):
    """Run a command and keep its output in log. A failure message carries the last lines."""
    result = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-20:])
        raise BenchError(f"{command[0]} exited with status {result.returncode} (log in {log})\n{tail}")
    return result.stdout


def figure(output, name):
    """Value of the last 'name = N' line. The other lines are passed on to stderr."""
    pattern = re.compile(rf"^{name} = (\d+)$")
    values = []
    for line in output.splitlines():
        match = pattern.match(line.strip())
        if match:
            values.append(int(match.group(1)))
        elif line.strip():
            print(line, file=sys.stderr)
    if not values:
        raise BenchError(f"no '{name} = N' line in the output")
    return values[-1]


def verilator_bench(rtl, build):
    build.mkdir(parents=True, exist_ok=True)
    objects = build / "obj"
    shutil.rmtree(objects, ignore_errors=True)
    run(["verilator", "--cc", "--exe", "--build", "-j", "1", "-Wno-fatal",
         "--x-assign", "unique", "--x-initial", "unique",
         "--top-module", "umara_seq", "-Mdir", str(objects), "-o", "seq_tb",
         str(rtl), str(TB / "seq_tb.cpp")],
        build / "build.log", build)
    output = run([str(objects / "seq_tb")], build / "run.log", build)
    return figure(output, "failures")


def icarus_reset(rtl, build):
    build.mkdir(parents=True, exist_ok=True)
    compiled = build / "seq_reset_tb.vvp"
    compiled.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-s", "seq_reset_tb", "-o", str(compiled), str(rtl), str(TB / "seq_reset_tb.sv")],
        build / "build.log", build)
    output = run(["vvp", "-n", str(compiled)], build / "run.log", build)
    if "FATAL" in output or "ERROR" in output:
        raise BenchError(f"the reset test stopped (log in {build / 'run.log'})")
    return figure(output, "unknown_outputs")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / "umara_seq.sv", help="sequencer source")
    args = parser.parse_args()

    build = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "tb").resolve()
    rtl = args.rtl.resolve()
    try:
        if not rtl.is_file():
            raise BenchError(f"no sequencer source at {rtl}")
        failures = verilator_bench(rtl, build / "verilator")
        unknown_outputs = icarus_reset(rtl, build / "icarus")
    except (BenchError, OSError) as error:
        print(f"run.py: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
