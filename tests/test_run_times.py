"""Run time table tests"""

import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "extra" / "run_times.py"

spec = importlib.util.spec_from_file_location("run_times", SCRIPT)
run_times = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_times)
RunError = run_times.RunError


def make_run(folder, start, stop, marker="run.log.cmd"):
    """A run folder whose files were written at start and last changed at stop (seconds since the epoch)."""
    folder.mkdir(parents=True)
    for name, stamp in ((marker, start), ("run.sp", start), ("post.log", stop)):
        path = folder / name
        path.write_text(name)
        os.utime(path, (stamp, stamp))


def test_seconds_of_one_run(tmp_path):
    print("checking the time of one run")
    make_run(tmp_path / "spec" / "loop" / "tt", 1000.0, 1420.0)
    assert run_times.table(tmp_path) == {("spec", "loop", "tt"): (1, pytest.approx(420.0))}


def test_samples_add_up_under_their_corner(tmp_path):
    print("checking that mismatch samples add up")
    make_run(tmp_path / "spec" / "offset" / "tt_sample_1", 1000.0, 1030.0)
    make_run(tmp_path / "spec" / "offset" / "tt_sample_2", 1000.0, 1050.0, "post.log.cmd")
    assert run_times.table(tmp_path) == {("spec", "offset", "tt"): (2, pytest.approx(80.0))}


def test_corners_and_phases_stay_apart(tmp_path):
    print("checking that corners and phases are kept apart")
    make_run(tmp_path / "spec" / "model" / "tt", 0.0, 300.0, "command.log.cmd")
    make_run(tmp_path / "spec" / "model" / "fast_hot", 0.0, 100.0, "command.log.cmd")
    make_run(tmp_path / "faults" / "pull_down_length" / "model" / "tt", 0.0, 900.0, "command.log.cmd")
    totals = run_times.table(tmp_path)
    assert totals[("spec", "model", "tt")][1] == pytest.approx(300.0)
    assert totals[("spec", "model", "fast_hot")][1] == pytest.approx(100.0)
    assert totals[("faults/pull_down_length", "model", "tt")][1] == pytest.approx(900.0)


def test_faults_are_timed_fault_by_fault(tmp_path):
    print("checking that each fault's build and runs are timed under its own name")
    fault = tmp_path / "faults" / "degeneration_10x"
    make_run(fault / "run" / "spec" / "model" / "tt", 40.0, 540.0, "command.log.cmd")
    for name, stamp in (("patch.log.cmd", 0.0), ("build.log.cmd", 1.0), ("build.log", 40.0), ("run.log.cmd", 40.0),
                        ("run.log", 545.0)):
        (fault / name).write_text(name)
        os.utime(fault / name, (stamp, stamp))
    make_run(tmp_path / "faults" / "swapped_decoder" / "run" / "spec" / "follow" / "tt", 0.0, 90.0)
    totals = run_times.table(tmp_path)
    assert totals[("faults/degeneration_10x", "build", "-")][1] == pytest.approx(40.0)
    assert totals[("faults/degeneration_10x", "model", "tt")][1] == pytest.approx(500.0)
    assert totals[("faults/swapped_decoder", "follow", "tt")][1] == pytest.approx(90.0)


def test_missing_folder_fails(tmp_path):
    print("checking that a missing folder fails")
    with pytest.raises(RunError):
        run_times.table(tmp_path / "absent")


def test_folder_without_runs_fails(tmp_path):
    print("checking that a folder with no run fails")
    (tmp_path / "spec").mkdir()
    with pytest.raises(RunError):
        run_times.table(tmp_path)


def test_run_with_one_file_fails(tmp_path):
    print("checking that a run with one file fails")
    folder = tmp_path / "spec" / "loop" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("x")
    with pytest.raises(RunError):
        run_times.table(tmp_path)
