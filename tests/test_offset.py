# ---------------------------------------------------------------------------
# test_offset.py  Tests of the wrdata reader and offset extractor
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from fumtrim import offset, waves

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

VDD       = 1.8
FINE_STEP = 20e-6
FINE_SPAN = 1e-3
TOLERANCE = 20e-6
THRESHOLD = 0.37e-3
HALF_HYST = 30e-6


# ---------------------------------------------------------------------------
# Synthetic sweeps
# ---------------------------------------------------------------------------

def transfer(x, threshold, width):
    return VDD / 2 * (1 + np.tanh((x - threshold) / width))


def fine_sweep(threshold, direction, width=8e-6, centre=None,
               step=FINE_STEP, span=FINE_SPAN):
    # The grid is started off the threshold so that interpolation is used.
    centre = threshold + 7.3e-6 if centre is None else centre
    points = round(span / step) + 1
    x = centre - span / 2 + step * np.arange(points)
    if direction == "down":
        x = x[::-1]
    return x, transfer(x, threshold, width)


def write_sweep(path, x, y):
    waves.write(path, {"v-sweep": x, "v(out)": y})
    return path


@pytest.fixture
def sweep_files(tmp_path):
    up   = write_sweep(tmp_path / "up.txt",
                       *fine_sweep(THRESHOLD + HALF_HYST, "up"))
    down = write_sweep(tmp_path / "down.txt",
                       *fine_sweep(THRESHOLD - HALF_HYST, "down"))
    return up, down


# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------

def test_reader_round_trip(tmp_path):
    x, y = fine_sweep(THRESHOLD, "up")
    table = waves.read(write_sweep(tmp_path / "sweep.txt", x, y))
    assert table.names == ["v-sweep", "v(out)"]
    assert len(table) == len(x)
    assert np.allclose(table.scale, x, rtol=1e-8, atol=0)
    assert np.allclose(table["v(out)"], y, rtol=1e-8, atol=1e-30)


def test_reader_reads_ngspice_output(tmp_path, run_deck):
    run_deck(CASES / "offset_tanh.cir", tmp_path)
    up   = waves.read(tmp_path / "offset_up.txt", ("v-sweep", "v(out)"))
    down = waves.read(tmp_path / "offset_down.txt", ("v-sweep", "v(out)"))
    assert len(up) == len(down) == 51
    assert up.scale[0] == pytest.approx(-0.1013e-3, abs=1e-12)
    assert down.scale[0] == pytest.approx(0.8413e-3, abs=1e-12)


def cut(path, characters):
    text = path.read_text()
    path.write_text(text[:-characters])
    return path


def replace_in_last_row(path, old, new):
    lines = path.read_text().split("\n")
    assert old in lines[-2]
    lines[-2] = lines[-2].replace(old, new, 1)
    path.write_text("\n".join(lines))
    return path


@pytest.mark.parametrize("characters", [1, 6, 20])
def test_reader_fails_on_truncated_last_line(sweep_files, characters):
    with pytest.raises(ValueError, match="cut short|fields"):
        waves.read(cut(sweep_files[0], characters))


def test_reader_fails_on_row_with_missing_field(sweep_files):
    lines = sweep_files[0].read_text().split("\n")
    lines[10] = lines[10].split()[0]
    sweep_files[0].write_text("\n".join(lines))
    with pytest.raises(ValueError, match="line 11 has 1 fields"):
        waves.read(sweep_files[0])


def test_reader_fails_on_garbled_token(sweep_files):
    text = sweep_files[0].read_text().split("\n")
    text[20] = text[20].replace("e-0", "x-0", 1)
    sweep_files[0].write_text("\n".join(text))
    with pytest.raises(ValueError, match="line 21 .* not a number"):
        waves.read(sweep_files[0])


@pytest.mark.parametrize("token", ["nan", "-inf", "1e999"])
def test_reader_fails_on_non_finite_value(sweep_files, token):
    path = sweep_files[1]
    last = path.read_text().split("\n")[-2].split()
    replace_in_last_row(path, last[1], token)
    with pytest.raises(ValueError, match="non-finite"):
        waves.read(path)


def test_reader_fails_on_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        waves.read(tmp_path / "absent.txt")


def test_reader_fails_on_empty_file(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(ValueError, match="empty"):
        waves.read(tmp_path / "empty.txt")


def test_reader_fails_without_header(sweep_files):
    lines = sweep_files[0].read_text().split("\n")
    sweep_files[0].write_text("\n".join(lines[1:]))
    with pytest.raises(ValueError, match="no header"):
        waves.read(sweep_files[0])


def test_reader_fails_on_header_only(tmp_path):
    (tmp_path / "header.txt").write_text(" v-sweep         v(out)          \n")
    with pytest.raises(ValueError, match="no data rows"):
        waves.read(tmp_path / "header.txt")


def test_reader_fails_on_blank_line(sweep_files):
    lines = sweep_files[0].read_text().split("\n")
    lines.insert(5, "")
    sweep_files[0].write_text("\n".join(lines))
    with pytest.raises(ValueError, match="line 6 is blank"):
        waves.read(sweep_files[0])


def test_reader_fails_on_missing_column(sweep_files):
    with pytest.raises(ValueError, match="no column named v.xout."):
        waves.read(sweep_files[0], ("v-sweep", "v(xout)"))
    table = waves.read(sweep_files[0])
    with pytest.raises(ValueError, match="no column named"):
        table["v(inp)"]


# ---------------------------------------------------------------------------
# Crossing finder
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("threshold", [THRESHOLD, -1.23e-3])
@pytest.mark.parametrize("width", [1e-6, 8e-6, 40e-6])
def test_known_threshold_recovered(threshold, width):
    up_x, up_y     = fine_sweep(threshold + HALF_HYST, "up", width)
    down_x, down_y = fine_sweep(threshold - HALF_HYST, "down", width)
    up   = offset.find_crossing(up_x, up_y, VDD, "up", FINE_STEP, FINE_SPAN)
    down = offset.find_crossing(down_x, down_y, VDD, "down", FINE_STEP,
                                FINE_SPAN)
    assert abs(up - (threshold + HALF_HYST)) <= TOLERANCE
    assert abs(down - (threshold - HALF_HYST)) <= TOLERANCE

    vos, hyst = offset.offset_pair(up, down)
    assert abs(vos - threshold) <= TOLERANCE
    assert abs(hyst - 2 * HALF_HYST) <= TOLERANCE


def test_coarse_sweep_within_half_a_step():
    x = np.linspace(-15e-3, 15e-3, 31)
    y = transfer(x, 2.6e-3, 20e-6)
    found = offset.find_crossing(x, y, VDD, "up", 1e-3, 30e-3)
    assert abs(found - 2.6e-3) <= 0.5e-3


def test_upward_sweep_given_as_downward_fails():
    x, y = fine_sweep(THRESHOLD, "up")
    with pytest.raises(ValueError, match="input runs up"):
        offset.find_crossing(x, y, VDD, "down", FINE_STEP, FINE_SPAN)


def test_downward_sweep_given_as_upward_fails():
    x, y = fine_sweep(THRESHOLD, "down")
    with pytest.raises(ValueError, match="input runs down"):
        offset.find_crossing(x, y, VDD, "up", FINE_STEP, FINE_SPAN)


@pytest.mark.parametrize("direction", ["up", "down"])
def test_inverted_output_fails(direction):
    x, y = fine_sweep(THRESHOLD, direction)
    with pytest.raises(ValueError, match="inverted output"):
        offset.find_crossing(x, VDD - y, VDD, direction, FINE_STEP,
                             FINE_SPAN)


def test_never_crossing_sweep_fails():
    x, y = fine_sweep(THRESHOLD, "up", centre=THRESHOLD + 2e-3)
    with pytest.raises(ValueError, match="never crosses"):
        offset.find_crossing(x, y, VDD, "up", FINE_STEP, FINE_SPAN)


def test_double_crossing_fails():
    x, y = fine_sweep(THRESHOLD, "up")
    y[40:43] = 0.0
    with pytest.raises(ValueError, match="3 times"):
        offset.find_crossing(x, y, VDD, "up", FINE_STEP, FINE_SPAN)


def test_sweep_cut_short_fails_although_it_crosses():
    x, y = fine_sweep(THRESHOLD, "up")
    with pytest.raises(ValueError, match="fewer"):
        offset.find_crossing(x[:-5], y[:-5], VDD, "up", FINE_STEP, FINE_SPAN)


def test_wrong_step_fails():
    x, y = fine_sweep(THRESHOLD, "up", step=40e-6, span=2e-3)
    with pytest.raises(ValueError, match="steps run from"):
        offset.find_crossing(x, y, VDD, "up", 20e-6, 2e-3 - 40e-6 * 25)
    with pytest.raises(ValueError, match="points"):
        offset.find_crossing(x, y, VDD, "up", 20e-6, 2e-3)


def test_uneven_step_fails():
    x, y = fine_sweep(THRESHOLD, "up")
    x[30] += 5e-6
    with pytest.raises(ValueError, match="steps run from"):
        offset.find_crossing(x, y, VDD, "up", FINE_STEP, FINE_SPAN)


def test_span_that_is_no_whole_number_of_steps_fails():
    x, y = fine_sweep(THRESHOLD, "up")
    with pytest.raises(ValueError, match="whole number"):
        offset.find_crossing(x, y, VDD, "up", FINE_STEP, 1.01e-3)


def test_file_errors_name_the_file(sweep_files):
    with pytest.raises(ValueError, match="up.txt: input runs up"):
        offset.sweep_crossing(sweep_files[0], VDD, "down", FINE_STEP,
                              FINE_SPAN)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def figures(text):
    values = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def arguments(up, down, *more):
    return ["--vdd", "1.8", "--step", "20e-6", "--span", "1e-3",
            "--up", str(up), "--down", str(down), *more]


def test_command_prints_both_figures(sweep_files, capsys):
    assert offset.main(arguments(*sweep_files)) == 0
    printed = figures(capsys.readouterr().out)
    assert list(printed) == ["vos_mv", "hyst_mv"]
    assert abs(printed["vos_mv"] - 0.37) <= 0.02
    assert abs(printed["hyst_mv"] - 0.06) <= 0.02


def test_command_keeps_signs(tmp_path, capsys):
    up   = write_sweep(tmp_path / "up.txt", *fine_sweep(-1.2e-3, "up"))
    down = write_sweep(tmp_path / "down.txt", *fine_sweep(-1.0e-3, "down"))
    assert offset.main(arguments(up, down, "--prefix", "vos_cm01")) == 0
    printed = figures(capsys.readouterr().out)
    assert list(printed) == ["vos_cm01_mv", "hyst_cm01_mv"]
    assert abs(printed["vos_cm01_mv"] + 1.1) <= 0.02
    assert abs(printed["hyst_cm01_mv"] + 0.2) <= 0.02


def test_command_fails_on_truncated_file(sweep_files, capsys):
    cut(sweep_files[1], 10)
    assert offset.main(arguments(*sweep_files)) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "down.txt" in captured.err


def test_command_fails_on_swapped_files(sweep_files, capsys):
    up, down = sweep_files
    assert offset.main(arguments(down, up)) != 0
    assert "input runs" in capsys.readouterr().err


def test_command_fails_on_missing_file(sweep_files, tmp_path, capsys):
    assert offset.main(arguments(sweep_files[0], tmp_path / "no.txt")) != 0
    assert "no such file" in capsys.readouterr().err


def test_command_fails_on_bad_prefix(sweep_files, capsys):
    assert offset.main(arguments(*sweep_files, "--prefix", "offset")) != 0
    assert "prefix" in capsys.readouterr().err


def test_command_on_ngspice_sweeps(tmp_path, run_deck):
    run_deck(CASES / "offset_tanh.cir", tmp_path)
    command = [sys.executable, "-m", "fumtrim.offset",
               *arguments(tmp_path / "offset_up.txt",
                          tmp_path / "offset_down.txt")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert abs(printed["vos_mv"] - 0.37) <= 0.02
    assert abs(printed["hyst_mv"] - 0.06) <= 0.02

    cut(tmp_path / "offset_up.txt", 4)
    result = subprocess.run(command, cwd=ROOT, capture_output=True,
                            text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "offset_up.txt" in result.stderr


# ---------------------------------------------------------------------------
# Fall-backs in the deck's log
# ---------------------------------------------------------------------------

SWEEPS   = ["coarse_up", "fine_up"]
FALLBACK = "Note: Starting dynamic gmin stepping"


def write_log(path, *sections):
    lines = ["Circuit: * test"]
    for name, fallbacks in sections:
        lines.append(f"sweep {name}")
        lines += [FALLBACK, "Note: Dynamic gmin stepping completed"] * fallbacks
        lines.append("No. of Data Rows : 31")
    lines.append("sweep end")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_fallbacks_counted_per_sweep(tmp_path):
    log = write_log(tmp_path / "run.log", ("coarse_up", 3), ("fine_up", 1))
    assert offset.check_fallbacks(log, SWEEPS, 5) == {"coarse_up": 3,
                                                       "fine_up": 1}


def test_fallback_beyond_lead_in_fails(tmp_path):
    log = write_log(tmp_path / "run.log", ("coarse_up", 2), ("fine_up", 6))
    with pytest.raises(ValueError, match="fine_up 6"):
        offset.check_fallbacks(log, SWEEPS, 5)


def test_fallback_outside_sweeps_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(f"Circuit: * test\n{FALLBACK}\nsweep coarse_up\n"
                   "sweep fine_up\nsweep end\n")
    with pytest.raises(ValueError, match="outside"):
        offset.check_fallbacks(log, SWEEPS, 5)


def test_log_cut_short_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: * test\nsweep coarse_up\nsweep fine_up\n")
    with pytest.raises(ValueError, match="expected"):
        offset.check_fallbacks(log, SWEEPS, 5)


def test_missing_or_foreign_log_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        offset.check_fallbacks(tmp_path / "run.log", SWEEPS, 5)
    other = tmp_path / "other.log"
    other.write_text("sweep coarse_up\nsweep fine_up\nsweep end\n")
    with pytest.raises(ValueError, match="not an ngspice log"):
        offset.check_fallbacks(other, SWEEPS, 5)


def test_command_fails_on_fallback_in_sweep(sweep_files, tmp_path, capsys):
    log = write_log(tmp_path / "run.log", ("coarse_up", 0), ("fine_up", 7))
    more = ["--log", str(log), "--sweeps", ",".join(SWEEPS), "--lead", "5"]
    assert offset.main(arguments(*sweep_files, *more)) != 0
    assert "beyond" in capsys.readouterr().err
    write_log(log, ("coarse_up", 3), ("fine_up", 3))
    assert offset.main(arguments(*sweep_files, *more)) == 0


def test_point_that_steps_twice_is_one_fallback(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: * test\nsweep coarse_up\n"
                   f"{FALLBACK}\nWarning: Dynamic gmin stepping failed\n"
                   "Note: Starting true gmin stepping\n"
                   "Note: True gmin stepping completed\n"
                   f"{FALLBACK}\nNote: Dynamic gmin stepping completed\n"
                   "sweep fine_up\nsweep end\n")
    assert offset.check_fallbacks(log, SWEEPS, 5) == {"coarse_up": 2,
                                                       "fine_up": 0}


def test_coarse_sweep_may_fall_back_at_its_crossings(tmp_path):
    log = write_log(tmp_path / "run.log", ("coarse_up", 7), ("fine_up", 5))
    counts = offset.check_fallbacks(log, SWEEPS, 5, ["coarse_up"])
    assert counts == {"coarse_up": 7, "fine_up": 5}
    write_log(log, ("coarse_up", 8), ("fine_up", 5))
    with pytest.raises(ValueError, match="coarse_up 8"):
        offset.check_fallbacks(log, SWEEPS, 5, ["coarse_up"])


def test_fine_sweep_gets_no_crossing_allowance(tmp_path):
    log = write_log(tmp_path / "run.log", ("coarse_up", 5), ("fine_up", 6))
    with pytest.raises(ValueError, match="fine_up 6"):
        offset.check_fallbacks(log, SWEEPS, 5, ["coarse_up"])
    write_log(log, ("coarse_up", 7), ("fine_up", 3))
    with pytest.raises(ValueError, match="coarse_up 7"):
        offset.check_fallbacks(log, SWEEPS, 5)


def test_command_names_only_known_coarse_sweeps(sweep_files, tmp_path, capsys):
    log = write_log(tmp_path / "run.log", ("coarse_up", 7), ("fine_up", 0))
    more = ["--log", str(log), "--sweeps", ",".join(SWEEPS), "--lead", "5"]
    assert offset.main(arguments(*sweep_files, *more, "--coarse", "coarse_up")) == 0
    assert offset.main(arguments(*sweep_files, *more, "--coarse", "coarse")) != 0
    assert "unknown" in capsys.readouterr().err
