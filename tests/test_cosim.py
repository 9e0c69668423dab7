# ---------------------------------------------------------------------------
# test_cosim.py  Trim search in ngspice through d_cosim
# ---------------------------------------------------------------------------

import os
import pathlib
import re
import shutil
import subprocess
import tempfile

import pytest

from fumtrim import sar

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "trim_sar.sv", ROOT / "rtl" / "trim_sar_cosim.sv"]
DECK = ROOT / "tb" / "cosim_smoke.cir"
RUN_AREA = ROOT / "build" / "logic"

LIBRARY_IN_DECK = "$ROOT/build/cosim/trim_sar_cosim.so"
OFFSET_LINE = re.compile(r"^\.param vos_raw = \S+$", re.M)
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


# ---------------------------------------------------------------------------
# Fixtures
# ---------------------------------------------------------------------------

@pytest.fixture(scope="session")
def run_folder():
    RUN_AREA.mkdir(parents=True, exist_ok=True)
    folder = pathlib.Path(tempfile.mkdtemp(prefix="test_cosim_", dir=RUN_AREA))
    (folder / "home").mkdir()
    yield folder
    shutil.rmtree(folder, ignore_errors=True)


@pytest.fixture(scope="session")
def library(run_folder):
    """The d_cosim library, built here from an empty HOME as the cosim recipe builds it."""
    folder = run_folder / "cosim"
    folder.mkdir()
    tool("verilator")
    result = subprocess.run(
        [tool("ngspice"), "vlnggen", "--", "-j", "2", "--top-module", "trim_sar_cosim",
         *map(str, SOURCES)],
        cwd=folder, env={**os.environ, "HOME": str(run_folder / "home")},
        capture_output=True, text=True)

    # vlnggen names its output after a .v source and exits 0 on a failed build
    built = folder / ".so"
    assert result.returncode == 0 and built.exists(), result.stdout[-4000:] + result.stderr[-4000:]
    return built.rename(folder / "trim_sar_cosim.so")


# ---------------------------------------------------------------------------
# Smoke deck
# ---------------------------------------------------------------------------

def run_deck(run_folder, library, name, vos_raw):
    folder = run_folder / name
    folder.mkdir()
    (folder / ".spiceinit").write_text(SPICEINIT)

    text = DECK.read_text()
    assert text.count(LIBRARY_IN_DECK) == 1, "library path not found once in the deck"
    assert len(OFFSET_LINE.findall(text)) == 1, "vos_raw parameter not found once in the deck"
    text = text.replace(LIBRARY_IN_DECK, str(library))
    text = OFFSET_LINE.sub(f".param vos_raw = {vos_raw!r}", text)
    (folder / "deck.cir").write_text(text)

    result = subprocess.run([tool("ngspice"), "-b", "deck.cir"], cwd=folder,
                            env={**os.environ, "HOME": str(run_folder / "home")},
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    assert result.returncode == 0, output
    assert not re.search(r"(?im)^\s*error|cannot open|failed", output), output

    figures = {}
    for name in ("code", "done"):
        values = re.findall(rf"^{name} = (\d+)$", output, re.M)
        assert len(values) == 1, f"expected one '{name} = N' line:\n{output}"
        figures[name] = int(values[0])
    return figures


@pytest.mark.parametrize("vos_raw, code", [(3.1e-3, 20), (-5e-3, 9)])
def test_search_in_ngspice(run_folder, library, vos_raw, code):
    figures = run_deck(run_folder, library, f"offset_{code}", vos_raw)
    assert figures == {"code": code, "done": 1}
    assert figures["code"] == sar.final_code(vos_raw)


def test_missing_library_fails(run_folder, library):
    with pytest.raises(AssertionError):
        run_deck(run_folder, run_folder / "cosim" / "missing.so", "missing_library", 3.1e-3)
