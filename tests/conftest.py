import shutil
import subprocess
from pathlib import Path

import pytest

from sigil_watch import post
from sigil_watch.law import write

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def ngspice_run(tmp_path_factory):
    """Run a deck of tests/cases once a session and return its folder (DECK.log and rawfiles)."""
    executable = shutil.which("ngspice")
    if executable is None:
        pytest.fail("ngspice is not on the path, so the rawfile and log cases cannot run")
    folders = {}

    def run(deck):
        if deck not in folders:
            folder = tmp_path_factory.mktemp(deck)
            shutil.copy(CASES / f"{deck}.sp", folder)
            with open(folder / f"{deck}.log", "w") as log:
                subprocess.run(
                    [executable, "-b", f"{deck}.sp"],
                    cwd=folder,
                    stdout=log,
                    stderr=subprocess.STDOUT,
                    stdin=subprocess.DEVNULL,
                    timeout=120,
                    check=False,
                )
            folders[deck] = folder
        return folders[deck]

    return run


@pytest.fixture
def law_file(request, tmp_path, monkeypatch):
    """The requesting module's LAW written to a file, which the post steps then read in place of design/law.txt."""
    path = tmp_path / "law.txt"
    write(request.module.LAW, path, "test")
    monkeypatch.setattr(post, "LAW_FILE", path)
    return path
