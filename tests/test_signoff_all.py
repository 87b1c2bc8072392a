"""Side-by-side sign-off runs"""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "mk" / "signoff_all.sh"

# stand-in for the sign-off command: the configuration's name says how it ends
STUB = """#!/usr/bin/env bash
case "$2" in
    *fails*) echo "SIGNOFF FAIL"; exit 1 ;;
    *dies*) kill -9 $$ ;;
    *) echo "SIGNOFF PASS"; exit 0 ;;
esac
"""


def run_all(tmp_path, *configs):
    """Run the script in tmp_path with the stand-in first on PATH."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir(exist_ok=True)
    stub = bin_dir / "signoff"
    stub.write_text(STUB)
    stub.chmod(0o755)
    env = dict(os.environ, PATH=f"{bin_dir}:{os.environ['PATH']}")
    return subprocess.run([str(SCRIPT), *configs], cwd=tmp_path, env=env, capture_output=True, text=True)


def test_all_passing_runs_pass(tmp_path):
    print("checking that passing runs give exit 0 and print each log")
    result = run_all(tmp_path, "signoff/a.toml", "signoff/b.toml")
    assert result.returncode == 0
    assert result.stdout.count("SIGNOFF PASS") == 2
    assert "signoff run signoff/b.toml: exit 0" in result.stdout


def test_one_failing_run_fails(tmp_path):
    print("checking that one failing run fails the whole")
    result = run_all(tmp_path, "signoff/a.toml", "signoff/fails.toml")
    assert result.returncode == 1
    assert "SIGNOFF FAIL" in result.stdout
    assert "signoff run signoff/fails.toml: exit 1" in result.stdout


def test_killed_run_fails(tmp_path):
    print("checking that a killed run fails the whole")
    result = run_all(tmp_path, "signoff/dies.toml", "signoff/a.toml")
    assert result.returncode == 1
    assert "signoff run signoff/dies.toml: exit 137" in result.stdout
