"""The Makefile's order of work on a fresh tree, through make's dry run."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

LAYOUT_STEP = "layout/core.py"
LEVEL_STEP = "tools/sim.py level"


def dry_run(tree, *words):
    if shutil.which("make") is None:
        pytest.fail("make is not on the path")
    done = subprocess.run(["make", "-n", *words], cwd=tree, capture_output=True, text=True, timeout=60,
                          env=dict(os.environ, MAKEFLAGS=""))
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout.splitlines()


def step(lines, text):
    found = [index for index, line in enumerate(lines) if text in line]
    assert found, f"make -n runs no step with {text!r}:\n" + "\n".join(lines)
    return found[0]


@pytest.fixture
def fresh(tmp_path):
    """A copy of the tree as a fresh clone holds it: no build folder."""
    tree = tmp_path / "clone"
    shutil.copytree(ROOT, tree, ignore=shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache"))
    return tree


def test_first_make_sim_draws_the_core_before_it_simulates(fresh):
    lines = dry_run(fresh, "sim")
    assert step(lines, "-m venv") < step(lines, LAYOUT_STEP) < step(lines, "tools/merge_fingers.py") < step(lines, LEVEL_STEP)
    # a negative level reaches argparse as one word
    assert "--pin='-10'" in lines[step(lines, LEVEL_STEP)]


def test_a_drawn_core_is_not_drawn_again(fresh):
    for name in ("build/venv/done", "build/extracted/core_merged.spice"):
        (fresh / name).parent.mkdir(parents=True, exist_ok=True)
        (fresh / name).touch()
    lines = dry_run(fresh, "sim", "PIN=-1e1")
    assert not any(LAYOUT_STEP in line for line in lines)
    assert "--pin='-1e1'" in lines[step(lines, LEVEL_STEP)]


def test_a_newer_design_draws_the_core_again(fresh):
    for name in ("build/venv/done", "build/extracted/core_merged.spice"):
        (fresh / name).parent.mkdir(parents=True, exist_ok=True)
        (fresh / name).touch()
    merged = (fresh / "build/extracted/core_merged.spice").stat().st_mtime
    os.utime(fresh / "design/sizes.spice", (merged + 10, merged + 10))
    lines = dry_run(fresh, "test")
    assert step(lines, LAYOUT_STEP) < step(lines, "-m pytest")


def test_make_temperature_draws_the_core_and_passes_the_jobs(fresh):
    lines = dry_run(fresh, "temperature", "JOBS=1")
    assert step(lines, LAYOUT_STEP) < step(lines, "tools/sweep.py temperature")
    assert "--jobs '1'" in lines[step(lines, "tools/sweep.py temperature")]
