import shutil
import subprocess
from pathlib import Path

import pytest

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
