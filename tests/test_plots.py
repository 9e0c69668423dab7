# ---------------------------------------------------------------------------
# test_plots.py  Plot tables and datasheet plots
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from fumtrim import plot_data, plots, waves

WAVE_HEADER = ",".join(plot_data.WAVE_COLUMNS)
OVERDRIVE_HEADER = ",".join(plot_data.OVERDRIVE_COLUMNS)


def table(path, lines, command="signoff sim signoff/comparator.toml trim --corner tt"):
    path.write_text(f"# {command}\n" + "\n".join(lines) + "\n")
    return path

# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------


def test_table_round_trip(tmp_path):
    path = tmp_path / "trim.csv"
    plot_data.write_table(path, "make trim-offsets", plot_data.TRIM_COLUMNS,
                          [["vos_trim_mv", "tt", "3", "0.2500"]])
    assert path.read_text().splitlines()[0] == "# make trim-offsets"
    rows = plot_data.read_table(path, plot_data.TRIM_COLUMNS, text_columns=("figure", "condition"))
    assert rows == [{"figure": "vos_trim_mv", "condition": "tt", "sample": 3.0, "value_mv": 0.25}]


def test_missing_table_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        plot_data.read_table(tmp_path / "absent.csv", plot_data.WAVE_COLUMNS)


def test_table_without_command_line_fails(tmp_path):
    path = tmp_path / "wave.csv"
    path.write_text(f"{WAVE_HEADER}\n0,1.8,1.8,0,0\n")
    with pytest.raises(ValueError, match="command"):
        plot_data.read_table(path, plot_data.WAVE_COLUMNS)


@pytest.mark.parametrize("line, message", [
    ("0,1.8,1.8,0", "fields"),
    ("0,1.8,1.8,0,0,0", "fields"),
    ("0,1.8,high,0,0", "not a number"),
    ("0,1.8,nan,0,0", "not finite"),
])
def test_garbled_row_fails(tmp_path, line, message):
    path = table(tmp_path / "wave.csv", [WAVE_HEADER, "0,1.8,1.8,0,0", line])
    with pytest.raises(ValueError, match=message):
        plot_data.read_table(path, plot_data.WAVE_COLUMNS)


def test_wrong_header_and_header_only_fail(tmp_path):
    swapped = WAVE_HEADER.replace("dl_v,out_v", "out_v,dl_v")
    with pytest.raises(ValueError, match="header"):
        plot_data.read_table(table(tmp_path / "a.csv", [swapped, "0,1.8,1.8,0,0"]), plot_data.WAVE_COLUMNS)
    with pytest.raises(ValueError, match="no data rows"):
        plot_data.read_table(table(tmp_path / "b.csv", [WAVE_HEADER]), plot_data.WAVE_COLUMNS)


def test_empty_text_field_fails(tmp_path):
    path = table(tmp_path / "trim.csv", [",".join(plot_data.TRIM_COLUMNS), "vos_trim_mv,,1,0.2"])
    with pytest.raises(ValueError, match="condition is empty"):
        plot_data.read_table(path, plot_data.TRIM_COLUMNS, text_columns=("figure", "condition"))

# ---------------------------------------------------------------------------
# Wake-up waveform
# ---------------------------------------------------------------------------


def test_wave_resampled_on_a_uniform_grid(tmp_path):
    source = tmp_path / "wakeup_wave.dat"
    time = np.array([0.0, 20e-9, 1e-6, 2e-6])
    waves.write(source, {"time": time, "v(vdd)": [1.62] * 4, "v(pd)": [1.62, 0, 0, 0],
                         "v(xdut.dl)": [0.0, 0.0, 0.4, 0.4], "v(out)": [0.0, 0.0, 0.0, 1.62]})
    rows = plot_data.wave_rows(source, step_us=0.5)
    assert [row[0] for row in rows] == ["0.000", "0.500", "1.000", "1.500", "2.000"]
    # DL ramps from 0 at 20 ns to 0.4 V at 1 us
    assert float(rows[1][3]) == pytest.approx(0.4 * 0.48 / 0.98, abs=1e-5)
    assert float(rows[3][4]) == pytest.approx(0.81, abs=1e-5)


def test_wave_missing_node_fails(tmp_path):
    source = tmp_path / "wakeup_wave.dat"
    waves.write(source, {"time": [0.0, 1e-6], "v(vdd)": [1.8, 1.8], "v(pd)": [1.8, 0], "v(out)": [0, 1.8]})
    with pytest.raises(ValueError, match="v\\(xdut.dl\\)"):
        plot_data.wave_rows(source)


def test_wake_time_counts_from_pd_to_the_last_crossing():
    time = np.array([0.0, 0.1, 0.2, 1.0, 1.2, 2.0, 2.2, 5.0])
    pd = np.array([1.8, 1.8, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0])
    out = np.array([0.0, 0.0, 0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    # PD crosses 0.9 V at 0.15 us, OUT last crosses it at 2.1 us
    assert plots.wake_time(time, pd, out, 1.8) == pytest.approx(1.95)
    rising = np.array([0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 1.8, 1.8])
    assert plots.wake_time(time, pd, rising, 1.8) == pytest.approx(1.95)


def test_wake_time_fails_without_a_decision():
    time = np.array([0.0, 0.1, 0.2, 1.0])
    with pytest.raises(ValueError, match="never crosses"):
        plots.wake_time(time, np.array([1.8, 1.8, 0, 0]), np.zeros(4), 1.8)
    with pytest.raises(ValueError, match="PD falls"):
        plots.wake_time(time, np.zeros(4), np.zeros(4), 1.8)

# ---------------------------------------------------------------------------
# Delay against overdrive
# ---------------------------------------------------------------------------


POST_LOG = """\
tpd_rise_od2_us = 5.1000
tpd_fall_od2_us = 6.2000
tpd_rise_od0p5_us = 20.0000
tpd_fall_od0p5_us = 24.0000
tpd_rise_od10_us = 1.2000
tpd_fall_od10_us = 1.8000
delay_t0_rise_us = 0.4000
delay_q_rise_mv_us = 8.0000
delay_t0_fall_us = 0.6000
delay_q_fall_mv_us = 11.0000
delay_fit_error_pct = 3.10
"""


def overdrive_run(root, logs):
    for corner, text in logs.items():
        folder = root / "spec" / "overdrive" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("overdrive_trip_mv = 0.0120\nentry = 1e-6\nentry = 2e-6\n")
        (folder / "post.log").write_text(text)
    return root


def test_overdrive_rows_known(tmp_path):
    run = overdrive_run(tmp_path, {"tt": POST_LOG, "ss_cold": POST_LOG.replace("5.1000", "7.3000")})
    columns, rows = plot_data.overdrive_rows(run)
    assert columns == plot_data.OVERDRIVE_COLUMNS + plot_data.FIT_COLUMNS
    assert rows[0] == ["ss_cold", "0.5", "20.0000", "24.0000", "0.4000", "8.0000", "0.6000", "11.0000"]
    assert rows[1][:4] == ["ss_cold", "2", "7.3000", "6.2000"]
    assert [row[1] for row in rows[3:]] == ["0.5", "2", "10"]


def test_overdrive_without_fit(tmp_path):
    text = "\n".join(line for line in POST_LOG.splitlines() if not line.startswith("delay_")) + "\n"
    columns, rows = plot_data.overdrive_rows(overdrive_run(tmp_path, {"tt": text}))
    assert columns == plot_data.OVERDRIVE_COLUMNS
    assert rows[2] == ["tt", "10", "1.2000", "1.8000"]


@pytest.mark.parametrize("change, message", [
    (("tpd_fall_od10_us = 1.8000\n", ""), "different overdrives"),
    (("delay_q_fall_mv_us = 11.0000\n", ""), "without delay_q_fall_mv_us"),
    (("5.1000", "fast"), "not a number"),
    (("6.2000", "nan"), "not finite"),
    (("delay_fit_error_pct", "tpd_rise_od2_us"), "printed twice"),
])
def test_overdrive_garbled_log_fails(tmp_path, change, message):
    run = overdrive_run(tmp_path, {"tt": POST_LOG.replace(*change)})
    with pytest.raises(ValueError, match=message):
        plot_data.overdrive_rows(run)


def test_overdrive_missing_run_fails(tmp_path):
    with pytest.raises(ValueError, match="no run folders"):
        plot_data.overdrive_rows(tmp_path)
    run = overdrive_run(tmp_path, {"tt": POST_LOG})
    (run / "spec" / "overdrive" / "tt" / "post.log").unlink()
    with pytest.raises(ValueError, match="missing"):
        plot_data.overdrive_rows(run)

# ---------------------------------------------------------------------------
# Trimmed offsets
# ---------------------------------------------------------------------------


VALUES = """\
row,where,value,unit,netlist
offset_trimmed_corners,tt sample 2,0.9895,mV,schematic
offset_trimmed,tt sample 2,0.3095,mV,schematic
offset_trimmed,tt sample 1,0.1095,mV,schematic
delay,tt,1.1769,us,schematic
offset_trimmed_corners,ss_cold,1.2500,mV,schematic
"""


def test_trim_rows_known(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    assert plot_data.trim_rows_of(path) == [
        ["vos_trim_mv", "tt", "1", "0.1095"],
        ["vos_trim_mv", "tt", "2", "0.3095"],
        ["vos_trim_all_mv", "ss_cold", "0", "1.2500"],
        ["vos_trim_all_mv", "tt", "2", "0.9895"],
    ]


def test_trim_rows_fail_without_offsets(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ndelay,tt,1.1769,us,schematic\n")
    with pytest.raises(ValueError, match="no values"):
        plot_data.trim_rows_of(path)
    path.write_text(VALUES.replace("0.3095", "0.3.095"))
    with pytest.raises(ValueError):
        plot_data.trim_rows_of(path)
    with pytest.raises(OSError):
        plot_data.trim_rows_of(tmp_path / "absent.csv")

# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------


def check_png(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert len(data) < 100_000


def test_every_plot_renders(tmp_path):
    offset_lines = [",".join(plots.OFFSET_MAP_COLUMNS)]
    for corner in ("tt", "ff_hot"):
        for vdd in (1.62, 1.98):
            for vcm in (0.1, 0.9, 1.5):
                offset_lines.append(f"{corner},{vdd},27,{vcm},0.0039,3000,70.0,10.0")
    plots.offset_map(table(tmp_path / "map.csv", offset_lines), tmp_path / "map.png")

    time = np.arange(0, 5.0, 0.01)
    wave_lines = [WAVE_HEADER] + [f"{t:.3f},1.62,{1.62 if t < 0.02 else 0},{min(t, 1) * 0.4:.4f},"
                                  f"{1.62 if t > 3 else 0}" for t in time]
    plots.wakeup(table(tmp_path / "wave.csv", wave_lines), tmp_path / "wave.png")

    overdrive_lines = [OVERDRIVE_HEADER + "," + ",".join(plot_data.FIT_COLUMNS)]
    for corner in ("tt", "ss_hot"):
        for vod in (2, 5, 10, 20, 50):
            overdrive_lines.append(f"{corner},{vod},{0.4 + 8 / vod},{0.6 + 11 / vod},0.4,8,0.6,11")
    plots.overdrive(table(tmp_path / "od.csv", overdrive_lines), tmp_path / "od.png")

    trim_lines = [",".join(plot_data.TRIM_COLUMNS)]
    trim_lines += [f"vos_trim_mv,tt,{n},{0.02 * n}" for n in range(1, 21)]
    trim_lines += [f"vos_trim_all_mv,tt,{n},{0.1 * n}" for n in range(1, 21)]
    plots.trim_histogram(table(tmp_path / "trim.csv", trim_lines), tmp_path / "trim.png")

    for name in ("map", "wave", "od", "trim"):
        check_png(tmp_path / f"{name}.png")


def test_plot_of_a_missing_table_fails(tmp_path):
    assert plots.main(["trim", str(tmp_path / "absent.csv"), str(tmp_path / "trim.png")]) == 1
    assert not (tmp_path / "trim.png").exists()


def test_trim_plot_refuses_an_unknown_figure(tmp_path):
    path = table(tmp_path / "trim.csv", [",".join(plot_data.TRIM_COLUMNS), "vos_mv,tt,1,0.2"])
    with pytest.raises(ValueError, match="unknown figures"):
        plots.trim_histogram(path, tmp_path / "trim.png")
