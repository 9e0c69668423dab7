# ---------------------------------------------------------------------------
# test_record.py  Long-record summaries of signoff sim values
# ---------------------------------------------------------------------------

import pathlib

import pytest

from fumtrim import record

CASES = pathlib.Path(__file__).resolve().parent / "cases"
LIMITS = {"offset_untrimmed": (-10, 10, "mV", None), "delay": (None, 3, "us", None),
          "servo_stability": (45, None, "deg", None)}


def entries():
    return {(entry["row"], entry["condition"]): entry
            for entry in record.summarise(record.read_values(CASES / "record_values.csv"), LIMITS)}


def test_known_statistics():
    tt = entries()[("offset_untrimmed", "tt temp=27")]
    assert tt["count"] == 3
    assert tt["mean"] == pytest.approx(-7 / 3)
    assert tt["sigma"] == pytest.approx(7.571877, rel=1e-6)
    assert tt["worst"] == -11.0
    assert [miss["sample"] for miss in tt["misses"]] == [3]


def test_conditions_kept_apart():
    ff = entries()[("offset_untrimmed", "ff_hot temp=27")]
    assert (ff["count"], ff["mean"], ff["worst"], ff["misses"]) == (2, 5.0, 6.0, [])


def test_run_without_mismatch_and_lone_max():
    delay = entries()[("delay", "ss_cold vdd=1.98")]
    assert delay["worst"] == 3.5
    assert [(miss["sample"], miss["value"]) for miss in delay["misses"]] == [(None, 3.5)]


@pytest.mark.parametrize("values, low, high, worst", [
    ([1.0, -9.0, 8.0], -10, 10, -9.0),
    ([8.0, -9.0, 1.0], -10, 10, -9.0),
    ([-2.0, 9.5], -10, 10, 9.5),
    ([0.8, 1.2], None, 3, 1.2),
    ([1.2, 0.8], None, 3, 1.2),
    ([60.0, 50.0], 45, None, 50.0),
    ([50.0, 60.0], 45, None, 50.0),
])
def test_worst_in_both_orders(values, low, high, worst):
    assert record.worst_value(values, low, high) == worst


def test_where_with_and_without_sample():
    assert record.split_where("ss_cold vdd=1.62 temp=-40 sample 12") == ("ss_cold vdd=1.62 temp=-40", 12)
    assert record.split_where("tt") == ("tt", None)
    with pytest.raises(ValueError):
        record.split_where("tt sample")


@pytest.mark.parametrize("text", [
    "",
    "row,where,value,unit\noffset_untrimmed,tt,1.0,mV\n",
    "row,where,value,unit,netlist\n",
    "row,where,value,unit,netlist\noffset_untrimmed,tt sample 1,1.0x,mV,schematic\n",
    "row,where,value,unit,netlist\noffset_untrimmed,tt sample 1,nan,mV,schematic\n",
    "row,where,value,unit,netlist\noffset_untrimmed,tt sample 1,1.0,mV\n",
    "row,where,value,unit,netlist\noffset_untrimmed,tt sample one,1.0,mV,schematic\n",
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        record.read_values(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        record.read_values(tmp_path / "values.csv")


def test_row_without_limits_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nunknown_row,tt,1.0,mV,schematic\n")
    with pytest.raises(ValueError):
        record.summarise(record.read_values(path), LIMITS)


def test_limits_read_from_the_locked_file():
    limits = record.read_limits([pathlib.Path(__file__).resolve().parents[1] / "signoff" / "comparator.limits.toml"])
    assert limits["offset_untrimmed"] == (-10, 10, "mV", ["tt", "ss_cold", "ff_hot"])
    assert limits["delay"] == (None, 3, "us", None)
    assert limits["offset_trimmed"][3] == ["tt"]


def test_row_beyond_its_corners_is_printed_not_judged(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "offset_trimmed,tt sample 1,1.6,mV,schematic\n"
                    "offset_trimmed,ff_hot sample 1,1.75,mV,schematic\n")
    limits = {"offset_trimmed": (None, 1.5, "mV", ["tt"])}
    summary = {entry["condition"]: entry for entry in record.summarise(record.read_values(path), limits)}
    assert len(summary["tt"]["misses"]) == 1
    assert summary["ff_hot"]["misses"] == []
    text = "\n".join(record.table(list(summary.values())))
    assert "not judged, the row holds at tt only" in text
    assert "1.75 mV" in text


def test_document_lists_misses(tmp_path):
    output = tmp_path / "record.rst"
    record.main(["--limits", str(pathlib.Path(__file__).resolve().parents[1] / "signoff" / "comparator.limits.toml"),
                 "--heading", "Record", "--section", "Offset", "make record", str(CASES / "record_values.csv"),
                 str(output)])
    text = output.read_text()
    assert "offset_untrimmed at tt temp=27 sample 3: -11 mV" in text
    assert "delay at ss_cold vdd=1.98: 3.5 us" in text


def test_log_keeps_figures_and_lists_misses(tmp_path):
    lines = record.log_section("Fast and hot at 1.62 V", "signoff sim", CASES / "record_log.txt")
    text = "\n".join(lines)
    assert "   iq ff_hot vdd=1.62: i_high=-3.8493e-06, b_high=9.9991e-07, iq_ua=4.8492..5.1112" in text
    assert "- ``row delay_stretch, missed on the schematic" in text
    assert "- ``common_mode ff_hot vdd=1.62: ngspice: Error" in text
    assert "- ``row quiescent_current" not in text
    assert "- ``dac_wake" not in text
    assert "Not a sign-off" not in text


@pytest.mark.parametrize("text", ["", "Not a sign-off.\n", "row delay, met on the schematic: 1 us\n"])
def test_log_without_figures_fails(tmp_path, text):
    path = tmp_path / "output.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        record.read_log(path)
