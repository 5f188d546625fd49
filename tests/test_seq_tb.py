import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "tb" / "run.py"
RTL = ROOT / "rtl" / "umara_seq.sv"
PATCH = ROOT / "tests" / "faults" / "ready_count_early.patch"


def run_benches(rtl, build):
    env = dict(os.environ, SIGNOFF_DIR=str(build))
    return subprocess.run([sys.executable, str(RUN), "--rtl", str(rtl)], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def figures(stdout):
    names_values = [line.split(" = ") for line in stdout.splitlines()]
    return {name: int(value) for name, value in names_values}


def test_sequencer_passes(tmp_path):
    result = run_benches(RTL, tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"]


def test_ready_one_cycle_early_is_caught(tmp_path):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(RTL, copy / "rtl")
    subprocess.run(["patch", "-s", "-p1", "-i", str(PATCH)], cwd=copy, check=True)

    result = run_benches(copy / "rtl" / "umara_seq.sv", tmp_path / "build")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["failures"] > 0
    assert values["unknown_outputs"] == 0
    assert "ready=1, expected 110" in result.stderr


def test_missing_source_fails(tmp_path):
    result = run_benches(tmp_path / "none.sv", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
