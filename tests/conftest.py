# Shared test fixtures

import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def run_deck(tmp_path_factory):
    """Run a deck of tests/cases in batch mode and return its output folder."""
    simulator = shutil.which("ngspice")
    if simulator is None:
        pytest.fail("ngspice is not on PATH, so the simulated cases cannot run")

    def run(deck):
        workdir = tmp_path_factory.mktemp(Path(deck).stem)
        result = subprocess.run(
            [simulator, "-b", str(CASES / deck)],
            cwd=workdir, capture_output=True, text=True, timeout=120)
        log = result.stdout + result.stderr
        (workdir / "ngspice.log").write_text(log)
        if result.returncode != 0 or "error" in log.lower():
            pytest.fail(f"ngspice failed on {deck} (exit {result.returncode}):\n{log}")
        return workdir

    return run
