# ---------------------------------------------------------------------------
# test_datasheet.py  Datasheet figures table
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from fumtrim import datasheet

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "comparator.toml"
VALUES = """row,where,value,unit,netlist
delay,tt,1.1769,us,schematic
delay,tt,1.795,us,schematic
delay,ss_hot,2.3652,us,schematic
delay,ss_hot,1.5157,us,schematic
offset_trimmed,tt sample 2,-0.35,mV,schematic
core_area,the bounding box of cmp_core,23024,um2,layout
"""


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_spans_by_corner_in_both_orders(tmp_path):
    values = datasheet.read_values(write(tmp_path, VALUES))
    assert values["delay"]["ss_hot"] == [2.3652, 1.5157]
    rows = {row.name: row for row in datasheet.load_rows(CONFIG)}
    text = datasheet.table("comparator", [rows["delay"], rows["offset_trimmed"], rows["core_area"]], values)
    assert "1.177 to 1.795" in text
    assert "1.516 to 2.365" in text
    assert "-0.35" in text
    assert "drawn layout" in text
    assert "at most 3" in text


def test_limits_read_from_the_locked_file():
    rows = {row.name: row for row in datasheet.load_rows(CONFIG)}
    assert (rows["offset_untrimmed"].low, rows["offset_untrimmed"].high) == (-10, 10)
    assert rows["trim_yield"].stretch
    assert rows["wakeup_trimmed"].high == 5


@pytest.mark.parametrize("text", [VALUES.replace("1.795", "fast"), VALUES.replace("2.3652", "nan"),
                                  "row,where\ndelay,tt\n", "row,where,value,unit,netlist\n"])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(ValueError):
        datasheet.read_values(write(tmp_path, text))


def test_missing_values_fail(tmp_path):
    with pytest.raises(OSError):
        datasheet.read_values(tmp_path / "absent.csv")
    with pytest.raises(SystemExit):
        datasheet.main(["--run", "r", "--config", str(CONFIG), str(tmp_path / "absent.csv"), str(tmp_path / "o.rst")])
