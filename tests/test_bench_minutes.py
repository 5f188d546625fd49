import os
from pathlib import Path

import pytest

from tools import bench_minutes

START = 1_800_000_000


def run(folder, seconds):
    """A run folder whose first file was written at START and its last `seconds` later."""
    folder.mkdir(parents=True)
    for name, at in (("header.spice", 0), ("deck.sp", seconds / 2), ("command.log", seconds)):
        path = folder / name
        path.write_text("x\n")
        os.utime(path, (START + at, START + at))


def test_minutes_of_known_runs(tmp_path):
    spec = tmp_path / "spec"
    run(spec / "conv" / "tt", 600)
    run(spec / "conv" / "ss_hot", 90)
    run(spec / "nf" / "tt", 120)
    run(spec / "nf" / "tt_sample_1", 60)
    run(spec / "nf" / "tt_sample_2", 180)
    table = bench_minutes.bench_minutes(spec)
    assert table["conv"]["tt"] == {"corner": pytest.approx(10.0), "all": pytest.approx(10.0), "runs": 1}
    assert table["conv"]["ss_hot"]["corner"] == pytest.approx(1.5)
    assert "ss_cold" not in table["conv"]
    assert table["nf"]["tt"] == {"corner": pytest.approx(2.0), "all": pytest.approx(6.0), "runs": 3}
    text = bench_minutes.markdown(table)
    assert "| conv | 10.0 |  | 1.5 |  | 11.5 |" in text
    assert "| nf | 2.0; 6.0 in 3 runs |  |  |  | 6.0 |" in text
    assert text.rstrip().endswith("| 17.5 |")


def test_corner_of_a_run_folder():
    assert bench_minutes.corner_of("ss_hot") == "ss_hot"
    assert bench_minutes.corner_of("ss_cold_sample_8") == "ss_cold"
    assert bench_minutes.corner_of("tt_temp27_vdd1.08") == "tt"
    with pytest.raises(bench_minutes.RunError):
        bench_minutes.corner_of("fast_hot")
    with pytest.raises(bench_minutes.RunError):
        bench_minutes.corner_of("ttx")


def test_missing_or_empty_runs_fail(tmp_path):
    with pytest.raises(bench_minutes.RunError):
        bench_minutes.bench_minutes(tmp_path / "spec")
    (tmp_path / "spec" / "conv" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "conv" / "tt" / "header.spice").write_text("x\n")
    with pytest.raises(bench_minutes.RunError):
        bench_minutes.bench_minutes(tmp_path / "spec")
    assert bench_minutes.main(["bench_minutes.py", str(tmp_path)]) == 1
    assert bench_minutes.main(["bench_minutes.py", str(tmp_path / "none")]) == 1


def test_fault_reruns(tmp_path):
    run(tmp_path / "spec" / "conv" / "tt", 600)
    run(tmp_path / "faults" / "slip" / "run" / "spec" / "cmfb" / "ss_hot", 30)
    run(tmp_path / "faults" / "slip" / "run" / "spec" / "cmfb" / "tt", 60)
    (tmp_path / "faults" / "lvs_only").mkdir()
    table = bench_minutes.fault_minutes(tmp_path)
    assert list(table) == ["fault slip, cmfb"]
    assert table["fault slip, cmfb"]["ss_hot"]["corner"] == pytest.approx(0.5)
    assert table["fault slip, cmfb"]["tt"]["corner"] == pytest.approx(1.0)
    assert bench_minutes.fault_minutes(tmp_path / "spec") == {}
