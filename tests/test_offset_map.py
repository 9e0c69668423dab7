# ---------------------------------------------------------------------------
# test_offset_map.py  Tests of the offset map record
# ---------------------------------------------------------------------------

import csv

import pytest

from fumtrim import offset_map

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
BOUNDS = {"sys_offset_mv": (-0.5, 0.5), "fold_gain": (1000, float("inf")),
          "mirror_margin_mv": (50, float("inf"))}


def log_text(rows):
    """A run log as ngspice prints it, one row a common mode."""
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for vcm, offset, gain, margin, above in rows:
        lines += [f"common mode {vcm} V",
                  f"sys_offset_mv = {offset:.9e}",
                  f"fold_gain = {gain:.9e}",
                  f"mirror_margin_mv = {margin:.9e}",
                  f"trip_above_x_mv = {above:.9e}",
                  "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    return "\n".join(lines) + "\n"


ROWS = [(0.1, -0.0625, 2650.0, 73.1, 9.0),
        (0.3, 0.0039, 2620.0, 73.4, 9.5),
        (0.9, 0.25, 6160.0, 85.0, 22.0),
        (1.3, -0.31, 6610.0, 86.0, 24.0),
        (1.7, 0.0117, 6730.0, 86.5, 24.5)]


def run_folder(root, name, header, rows=ROWS):
    folder = root / name
    folder.mkdir()
    (folder / "run.sp").write_text(f"{header}\n.param MC_MM_SWITCH=0\n")
    (folder / "run.log").write_text(log_text(rows))
    return folder

# ---------------------------------------------------------------------------
# Log
# ---------------------------------------------------------------------------


def test_known_log():
    blocks = offset_map.parse_log(log_text(ROWS))
    assert [block["vcm"] for block in blocks] == [0.1, 0.3, 0.9, 1.3, 1.7]
    assert blocks[3]["sys_offset_mv"] == pytest.approx(-0.31, abs=1e-9)
    assert blocks[2]["fold_gain"] == pytest.approx(6160.0)
    assert blocks[0]["mirror_margin_mv"] == pytest.approx(73.1)
    assert blocks[4]["trip_above_x_mv"] == pytest.approx(24.5)


def test_truncated_log_fails():
    text = log_text(ROWS)
    with pytest.raises(ValueError, match="common modes"):
        offset_map.parse_log(text[: text.index("common mode 1.7")])


def test_missing_figure_fails():
    text = log_text(ROWS).replace("fold_gain = 6.610000000e+03\n", "")
    with pytest.raises(ValueError, match="lacks fold_gain"):
        offset_map.parse_log(text)


@pytest.mark.parametrize("bad", ["nan", "1.2.3", "inf"])
def test_garbled_figure_fails(bad):
    text = log_text(ROWS).replace("sys_offset_mv = 2.500000000e-01", f"sys_offset_mv = {bad}")
    with pytest.raises(ValueError, match="sys_offset_mv"):
        offset_map.parse_log(text)


def test_figure_before_common_mode_fails():
    with pytest.raises(ValueError, match="before any common mode"):
        offset_map.parse_log("sys_offset_mv = 1.0\n" + log_text(ROWS))


def test_empty_log_fails():
    with pytest.raises(ValueError):
        offset_map.parse_log("")

# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------


def test_header():
    assert offset_map.parse_header("* run at ss, 1.62 V, -40 C, res high, cap high\n") == (1.62, -40.0)
    with pytest.raises(ValueError):
        offset_map.parse_header("offset_map.sp  title\n")


def test_corner_prefers_the_longest_name():
    assert offset_map.corner_of("ss_hot_vdd_1.62_temp_85", CORNERS) == "ss_hot"
    assert offset_map.corner_of("tt_vdd_1.8_temp_27", CORNERS + ["t"]) == "tt"
    with pytest.raises(ValueError):
        offset_map.corner_of("sf_vdd_1.8", CORNERS)


def test_collect_sorts_and_labels(tmp_path):
    run_folder(tmp_path, "ss_cold_vdd_1.98_temp_-40", "* run at ss, 1.98 V, -40 C, res high, cap high")
    run_folder(tmp_path, "tt_vdd_1.62_temp_85", "* run at tt, 1.62 V, 85 C")
    points = offset_map.collect(tmp_path, CORNERS)
    assert len(points) == 10
    assert (points[0].corner, points[0].vdd, points[0].temp) == ("tt", 1.62, 85.0)
    assert (points[5].corner, points[5].vdd, points[5].temp) == ("ss_cold", 1.98, -40.0)


def test_collect_fails_without_a_log(tmp_path):
    folder = run_folder(tmp_path, "tt_vdd_1.62_temp_85", "* run at tt, 1.62 V, 85 C")
    (folder / "run.log").unlink()
    with pytest.raises(ValueError, match="missing"):
        offset_map.collect(tmp_path, CORNERS)

# ---------------------------------------------------------------------------
# Verdict
# ---------------------------------------------------------------------------


def point(offset=0.0, gain=3000.0, margin=80.0):
    return offset_map.Point("tt", 1.8, 27.0, 0.9, offset, gain, margin, 0.0)


@pytest.mark.parametrize("first, second", [(0.6, -0.1), (-0.1, 0.6), (-0.6, 0.1), (0.1, -0.6)])
def test_offset_outside_either_bound_is_a_miss(first, second):
    found = offset_map.misses([point(offset=first), point(offset=second)], BOUNDS)
    assert [(entry[1], entry[2]) for entry in found] == [("sys_offset_mv", max((first, second), key=abs))]


def test_gain_and_margin_misses():
    found = offset_map.misses([point(gain=999.0), point(margin=49.0), point()], BOUNDS)
    assert [entry[1] for entry in found] == ["fold_gain", "mirror_margin_mv"]


@pytest.mark.parametrize("margins", [(45.0, 80.0), (80.0, 45.0)])
def test_least_margin_either_order(margins):
    points = [point(margin=value) for value in margins]
    assert offset_map.extreme(points, "mirror_margin_mv", min).mirror_margin_mv == 45.0
    assert offset_map.extreme(points, "mirror_margin_mv", max).mirror_margin_mv == 80.0


def test_record_files(tmp_path):
    runs = tmp_path / "runs"
    runs.mkdir()
    run_folder(runs, "tt_vdd_1.62_temp_85", "* run at tt, 1.62 V, 85 C")
    run_folder(runs, "ff_hot_vdd_1.98_temp_-40", "* run at ff, 1.98 V, -40 C, res low, cap low")
    points = offset_map.collect(runs, CORNERS)
    offset_map.write_csv(points, tmp_path / "map.csv", "signoff sim map")
    with open(tmp_path / "map.csv") as handle:
        assert handle.readline() == "# signoff sim map\n"
        rows = list(csv.DictReader(handle))
    assert len(rows) == 10
    assert rows[3]["sys_offset_mv"] == "-0.3100"
    text = offset_map.report(points, BOUNDS, "make offset-map", "map.csv")
    assert "Every point meets the project limits" in text
    assert "make offset-map" in text


def test_record_names_a_miss():
    text = offset_map.report([point(gain=800.0), point()], BOUNDS, "make offset-map", "map.csv")
    assert "1 value misses the project limits" in text
    assert "fold_gain = 800" in text
