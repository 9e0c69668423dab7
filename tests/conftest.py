# ---------------------------------------------------------------------------
# conftest.py  Shared fixtures of the tests
# ---------------------------------------------------------------------------
import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest


def _run_deck(deck, folder):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH, so the deck cannot run"
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "error" not in log.lower(), log


@pytest.fixture
def run_deck():
    """Runs an ngspice deck in a folder and fails on any error it logs."""
    return _run_deck


BENCHES = Path(__file__).resolve().parent.parent / "benches"


def load_bench(name):
    """A bench script of benches/ as a module, with its neighbours importable."""
    if str(BENCHES) not in sys.path:
        sys.path.insert(0, str(BENCHES))
    spec = importlib.util.spec_from_file_location(f"{name}_bench", BENCHES / f"{name}.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench
