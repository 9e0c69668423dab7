# ---------------------------------------------------------------------------
# test_cells.py  Netlist rules of the hand-written cells
# ---------------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = sorted((ROOT / "cells").glob("*.spice"))
DEVICE = re.compile(r"^X\S+\s+(?:\S+\s+){4}sky130_fd_pr__[np]fet_01v8\s+(.*?)(?:\$.*)?$", re.I)


def devices(path):
    for line in path.read_text().splitlines():
        match = DEVICE.match(line)
        if match:
            values = dict(re.findall(r"(\w+)=([\d.]+)", match[1]))
            yield line.split()[0], {name.lower(): float(value) for name, value in values.items()}


def test_cells_found():
    names = {path.stem for path in CELLS}
    assert {"cmp_bias", "cmp_input", "cmp_trimdac", "cmp_core", "cmp_fold", "cmp_out", "comparator"} <= names


@pytest.mark.parametrize("path", CELLS, ids=lambda path: path.name)
def test_junction_geometry(path):
    for name, values in devices(path):
        width = values["w"]
        for key in ("ad", "as"):
            assert values[key] == pytest.approx(width * 0.29, rel=0.01), f"{path.name} {name} {key}"
        for key in ("pd", "ps"):
            assert values[key] == pytest.approx(2 * (width + 0.29), rel=0.01), f"{path.name} {name} {key}"


@pytest.mark.parametrize("path", CELLS, ids=lambda path: path.name)
def test_no_multiplier_on_own_cells(path):
    for line in path.read_text().splitlines():
        if line.upper().startswith("X") and re.search(r"\bcmp_\w+|\bcomparator\b", line):
            assert not re.search(r"\bm\s*=", line, re.I), line


def test_junction_check_catches_a_wrong_area(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text("XM1 d g s b sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.29 as=0.58 pd=4.58 ps=4.58\n")
    with pytest.raises(AssertionError):
        test_junction_geometry(bad)


def test_trimdac_matches_its_generator(tmp_path):
    copy = tmp_path / "cmp_trimdac.py"
    copy.write_text((ROOT / "cells" / "cmp_trimdac.py").read_text())
    subprocess.run([sys.executable, str(copy)], check=True)
    assert (tmp_path / "cmp_trimdac.spice").read_text() == (ROOT / "cells" / "cmp_trimdac.spice").read_text()


def test_trimdac_units():
    text = (ROOT / "cells" / "cmp_trimdac.spice").read_text()
    for bit in range(5):
        cells = re.findall(rf"^XMU{bit}_(\d+)[ab]\s+B{bit}\s+DL\s+VSS\s+VSS\s+\S+\s+W=2\s+L=16\s", text, re.M)
        assert len(cells) == 2 * 2 ** bit
        assert sorted(set(map(int, cells))) == list(range(2 ** bit))
    assert len(re.findall(r"^XMUF[ab]\s+CB\s+DL\s", text, re.M)) == 2
    assert len(re.findall(r"^XMUS[ab]\s+BS\s+DL\s", text, re.M)) == 2
    assert len(re.findall(r"^XMKA[ab]\s+CA\s+NB\s+VSS\s+VSS\s+\S+\s+W=0.5\s+L=16\s", text, re.M)) == 2
    assert len(re.findall(r"^XMKB[ab]\s+CB\s+NB\s+VSS\s+VSS\s+\S+\s+W=0.5\s+L=16\s", text, re.M)) == 2
    assert len(re.findall(r"^XMR\d+\s+DR\s+DL\s+VSS\s+VSS\s+\S+\s+W=2\s+L=8.25\s", text, re.M)) == 10


def test_trimdac_steering():
    text = (ROOT / "cells" / "cmp_trimdac.spice").read_text()
    for bit in range(5):
        assert re.search(rf"^XMSA{bit}\s+CA\s+TRIM{bit}\s+B{bit}\s+VSS\s+sky130_fd_pr__nfet_01v8\s", text, re.M)
        assert re.search(rf"^XMSB{bit}\s+CB\s+T{bit}B\s+B{bit}\s+VSS\s+sky130_fd_pr__nfet_01v8\s", text, re.M)
    assert re.search(r"^XMSSB\s+CB\s+SEARCH\s+BS\s+VSS\s", text, re.M)
    assert re.search(r"^XMCA\s+FA\s+VCN\s+CA\s+VSS\s+sky130_fd_pr__nfet_01v8\s", text, re.M)
    assert re.search(r"^XMCB\s+FB\s+VCN\s+CB\s+VSS\s+sky130_fd_pr__nfet_01v8\s", text, re.M)

    # only the cascodes reach the summing nodes
    reaching = [line.split()[0] for line in text.splitlines()
                if line.startswith("X") and re.search(r"\s(FA|FB)\s", line)]
    assert sorted(reaching) == ["XMCA", "XMCB"]
