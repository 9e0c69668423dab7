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

from fumtrim import sar

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "trim_sar.sv"
BENCH = ROOT / "tb" / "trim_sar_tb.sv"
RESET_BENCH = ROOT / "tb" / "trim_sar_reset_tb.sv"
RUN_AREA = ROOT / "build" / "logic"

LSB_UV = 750
HALF_UV = LSB_UV // 2
SWEEP_LIMIT_UV = 10_000
SWEEP_STEP_UV = 250

RESULT = re.compile(
    r"^result search=(\d+) start=(pulse|held) vos_uv=(-?\d+) code=(\d+) residual_uv=(-?\d+)$")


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


def searches_of(run):
    """Per-search results and the failure count of a finished bench run."""
    assert run.returncode == 0, run.stdout + run.stderr
    results = [RESULT.match(line).groups() for line in run.stdout.splitlines() if RESULT.match(line)]
    results = [{"start": start, "vos_uv": int(vos), "code": int(code), "residual_uv": int(residual)}
               for _, start, vos, code, residual in results]
    assert len(results) == figure(run.stdout, "searches"), run.stdout
    return results, figure(run.stdout, "failures")


def mutate(text, old, new):
    assert text.count(old) == 1, f"mutation target not found once: {old!r}"
    return text.replace(old, new)


def sweep_points():
    points = list(range(-SWEEP_LIMIT_UV, SWEEP_LIMIT_UV + 1, SWEEP_STEP_UV))
    for step in range(-sar.CODE_MID, sar.CODE_MAX - sar.CODE_MID + 1):
        boundary = step * LSB_UV - HALF_UV
        if -SWEEP_LIMIT_UV < boundary < SWEEP_LIMIT_UV:
            points += [boundary - 1, boundary + 1]
    return points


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
def bench(run_folder):
    return compile_bench(BENCH, RTL, run_folder / "trim_sar_tb.vvp")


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
# Bench runs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("vos_uv, code", [(300, 16), (3100, 20), (-5000, 9)])
def test_known_offsets(bench, vos_uv, code):
    results, failures = searches_of(simulate(bench, f"+vos_uv={vos_uv}", "+start=pulse"))
    assert failures == 0
    assert [result["code"] for result in results] == [code]
    assert results[0]["residual_uv"] == vos_uv - (code - 16) * LSB_UV


@pytest.mark.parametrize("index, vos_uv", list(enumerate(sweep_points())))
def test_sweep_against_reference(bench, index, vos_uv):
    style = "held" if index % 2 else "pulse"
    results, failures = searches_of(simulate(bench, f"+vos_uv={vos_uv}", f"+start={style}"))
    assert failures == 0
    assert len(results) == 1 and results[0]["start"] == style
    assert results[0]["code"] == sar.final_code(vos_uv * 1e-6)
    assert -HALF_UV <= results[0]["residual_uv"] <= HALF_UV


@pytest.mark.parametrize("style", ["pulse", "held"])
def test_start_styles_give_one_search(bench, style):
    results, failures = searches_of(simulate(bench, "+vos_uv=-2600", f"+start={style}", "+hold_cycles=200"))
    assert failures == 0
    assert [(result["start"], result["code"]) for result in results] == [(style, sar.final_code(-2.6e-3))]


@pytest.mark.parametrize("style", ["pulse", "held", "alternate"])
def test_second_search_after_start_falls_and_rises(bench, style):
    run = simulate(bench, "+vos_uv=3100", "+vos2_uv=-5000", "+searches=2", f"+start={style}")
    results, failures = searches_of(run)
    assert failures == 0
    assert [result["code"] for result in results] == [20, 9]


def test_start_rise_during_search_is_ignored(bench):
    results, failures = searches_of(simulate(bench, "+vos_uv=3100", "+start=pulse", "+retrigger"))
    assert failures == 0
    assert [result["code"] for result in results] == [20]


@pytest.mark.parametrize("skew_ns", [-99_999, -50_000, -1, 0, 1, 50_000, 99_999])
@pytest.mark.parametrize("style, vos_uv", [("pulse", 3100), ("held", -5000)])
def test_start_moved_across_clock_edge(bench, skew_ns, style, vos_uv):
    results, failures = searches_of(simulate(bench, f"+vos_uv={vos_uv}", f"+start={style}",
                                             f"+start_skew_ns={skew_ns}"))
    assert failures == 0
    assert [result["code"] for result in results] == [sar.final_code(vos_uv * 1e-6)]


def test_bench_sweep_mode(bench):
    results, failures = searches_of(simulate(bench, "+sweep", "+start=alternate"))
    assert failures == 0
    assert [result["vos_uv"] for result in results] == sweep_points()
    assert [result["code"] for result in results] == [sar.final_code(vos * 1e-6) for vos in sweep_points()]
    assert {result["start"] for result in results} == {"pulse", "held"}


@pytest.mark.parametrize("options", [
    ["+vos_uv=3.1", "+start=pulse"],
    ["+vos_uv=3100x", "+start=pulse"],
    ["+vos_uv=", "+start=pulse"],
    ["+start=pulse"],
    ["+vos_uv=3100"],
    ["+vos_uv=3100", "+start=level"],
    ["+vos_uv=3100", "+start=pulse", "+searches=two"],
    ["+vos_uv=3100", "+start=pulse", "+start_skew_ns=100000"],
    ["+vos_uv=3100", "+start=pulse", "+start_skew_ns=1us"],
])
def test_bench_rejects_missing_or_garbled_options(bench, options):
    run = simulate(bench, *options)
    assert run.returncode != 0
    assert "failures = " not in run.stdout


# ---------------------------------------------------------------------------
# Bench against broken logic
# ---------------------------------------------------------------------------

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
def test_bench_catches_broken_search(run_folder, name):
    broken = run_folder / f"broken_{name}.sv"
    broken.write_text(mutate(RTL.read_text(), *BROKEN_SEARCHES[name]))
    image = compile_bench(BENCH, broken, broken.with_suffix(".vvp"))
    _, failures = searches_of(simulate(image, "+sweep", "+start=alternate"))
    assert failures > 0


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
