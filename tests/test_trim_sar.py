# ---------------------------------------------------------------------------
# test_trim_sar.py  Trim search RTL against the reference search
# ---------------------------------------------------------------------------

import math
import pathlib
import re
import shutil
import subprocess
import tempfile

import pytest

from fumtrim import logic_cases, sar

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "trim_sar.sv"
BENCH = ROOT / "tb" / "trim_sar_model_tb.sv"
RESET_BENCH = ROOT / "tb" / "trim_sar_reset_tb.sv"
RUN_AREA = ROOT / "build" / "logic"

# Every 50th case keeps more than the 56 that give each start style and
# each start skew with start pulsed and held.
CASE_STRIDE = 50


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def compile_bench(bench, rtl, image):
    image.unlink(missing_ok=True)
    result = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), str(bench), str(rtl)],
        capture_output=True, text=True)
    assert result.returncode == 0 and image.exists(), result.stdout + result.stderr
    return image


def simulate(image, *options):
    return subprocess.run([tool("vvp"), "-N", str(image), *options],
                          cwd=image.parent, capture_output=True, text=True)


def figure(text, name):
    values = re.findall(rf"^{name} = (-?\d+)$", text, re.M)
    assert len(values) == 1, f"expected one '{name} = N' line, found {len(values)}:\n{text}"
    return int(values[0])


def mutate(text, old, new):
    assert text.count(old) == 1, f"mutation target not found once: {old!r}"
    return text.replace(old, new)


# ---------------------------------------------------------------------------
# Fixtures
# ---------------------------------------------------------------------------

@pytest.fixture(scope="session")
def run_folder():
    RUN_AREA.mkdir(parents=True, exist_ok=True)
    folder = pathlib.Path(tempfile.mkdtemp(prefix="test_trim_sar_", dir=RUN_AREA))
    yield folder
    shutil.rmtree(folder, ignore_errors=True)


@pytest.fixture(scope="session")
def case_file(run_folder):
    cases = logic_cases.cases()[::CASE_STRIDE]
    path = run_folder / "cases.txt"
    path.write_text(logic_cases.text(cases))
    return path, len(cases)


@pytest.fixture(scope="session")
def bench(run_folder):
    return compile_bench(BENCH, RTL, run_folder / "trim_sar_model_tb.vvp")


@pytest.fixture(scope="session")
def reset_bench(run_folder):
    return compile_bench(RESET_BENCH, RTL, run_folder / "trim_sar_reset_tb.vvp")


# ---------------------------------------------------------------------------
# Reference search
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("vos_raw, code, residual", [
    (0.30e-3, 16, 0.30e-3),
    (3.1e-3, 20, 0.10e-3),
    (-5e-3, 9, 0.25e-3),
])
def test_reference_known_offsets(vos_raw, code, residual):
    assert sar.final_code(vos_raw) == code
    assert sar.residual(vos_raw, code) == pytest.approx(residual, abs=1e-12)


def test_reference_step_sign_and_size():
    assert sar.residual(0.0, 17) == pytest.approx(-0.75e-3, abs=1e-12)
    assert sar.residual(0.0, 15) == pytest.approx(0.75e-3, abs=1e-12)
    assert sar.residual(0.0, 16, search=True) == pytest.approx(0.375e-3, abs=1e-12)
    assert sar.comparator(-0.1e-3, 16, search=False) == 1
    assert sar.comparator(0.1e-3, 16, search=False) == 0


@pytest.mark.parametrize("vos_raw, code", [
    (0.374e-3, 16), (0.376e-3, 17), (-0.374e-3, 16), (-0.376e-3, 15),
    (1.124e-3, 17), (1.126e-3, 18),
])
def test_reference_rounds_to_nearest_code(vos_raw, code):
    assert sar.final_code(vos_raw) == code


@pytest.mark.parametrize("vos_raw, code", [(20e-3, 31), (11.6e-3, 31), (-12.3e-3, 0), (-20e-3, 0)])
def test_reference_range_ends(vos_raw, code):
    assert sar.final_code(vos_raw) == code


def test_reference_residual_within_half_step_over_range():
    for vos_uv in range(-12_375, 11_625, 7):
        residual = sar.residual(vos_uv * 1e-6, sar.final_code(vos_uv * 1e-6))
        assert -sar.LSB / 2 - 1e-12 <= residual < sar.LSB / 2 + 1e-12, vos_uv


@pytest.mark.parametrize("vos_raw, error", [
    (math.nan, ValueError), (math.inf, ValueError), ("3m", TypeError), (None, TypeError), (True, TypeError),
])
def test_reference_rejects_garbled_offset(vos_raw, error):
    with pytest.raises(error):
        sar.final_code(vos_raw)


@pytest.mark.parametrize("code, error", [(32, ValueError), (-1, ValueError), (3.0, TypeError)])
def test_reference_rejects_bad_code(code, error):
    with pytest.raises(error):
        sar.residual(0.0, code)


# ---------------------------------------------------------------------------
# Model testbench
# ---------------------------------------------------------------------------

def test_bench_passes_model_cases(bench, case_file):
    path, count = case_file
    run = simulate(bench, f"+cases={path}")
    assert run.returncode == 0, run.stdout + run.stderr
    assert figure(run.stdout, "cases") == count
    assert figure(run.stdout, "failures") == 0


@pytest.mark.parametrize("options", [[], ["+cases="], ["+case=cases.txt"]])
def test_bench_needs_a_case_file(bench, options):
    run = simulate(bench, *options)
    assert run.returncode != 0
    assert "failures = " not in run.stdout


BROKEN_SEARCHES = {
    # bit decided one edge early, on the previous trial's answer
    "one_trial_late": ("DECIDE_STEP = 2'd2", "DECIDE_STEP = 2'd1"),
    # keep rule with the wrong polarity
    "flipped_keep": ("(cmp_sync ? code & ~trial_bit : code)", "(cmp_sync ? code : code & ~trial_bit)"),
    # search restarted by a held start
    "level_start": ("if (start_rise) begin", "if (start) begin"),
    # start fanned out without its synchroniser
    "unsynchronised_start": ("assign start_rise = start_sync & ~start_last;", "assign start_rise = start & ~start_last;"),
    # done left high through the next search
    "sticky_done": ("        done      <= 1'b0;\n        code      <= CODE_MID;", "        code      <= CODE_MID;"),
}


@pytest.mark.parametrize("name", sorted(BROKEN_SEARCHES))
def test_bench_catches_broken_search(run_folder, case_file, name):
    broken = run_folder / f"broken_{name}.sv"
    broken.write_text(mutate(RTL.read_text(), *BROKEN_SEARCHES[name]))
    image = compile_bench(BENCH, broken, broken.with_suffix(".vvp"))
    run = simulate(image, f"+cases={case_file[0]}")
    assert run.returncode == 0, run.stdout + run.stderr
    assert figure(run.stdout, "failures") > 0


# ---------------------------------------------------------------------------
# Reset test
# ---------------------------------------------------------------------------

def test_reset_leaves_no_unknown_output(reset_bench):
    run = simulate(reset_bench)
    assert run.returncode == 0, run.stdout + run.stderr
    assert figure(run.stdout, "unknown_outputs") == 0


def test_reset_test_catches_unreset_flop(run_folder):
    broken = run_folder / "unreset_done.sv"
    broken.write_text(mutate(
        RTL.read_text(),
        "      search    <= 1'b0;\n      done      <= 1'b0;\n      code      <= CODE_MID;\n",
        "      search    <= 1'b0;\n      code      <= CODE_MID;\n"))
    image = compile_bench(RESET_BENCH, broken, broken.with_suffix(".vvp"))
    run = simulate(image)
    assert run.returncode != 0
    assert figure(run.stdout, "unknown_outputs") == 1
