# ---------------------------------------------------------------------------
# test_model.py  Error-and-noise model and its bench's log reader
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest
from conftest import load_bench

from fumtrim import model, sar

LSB = 0.75e-3

bench = load_bench("model")

# ---------------------------------------------------------------------------
# Trim DAC and search
# ---------------------------------------------------------------------------


def test_binary_dac_matches_reference_search():
    dac = model.Dac.binary(LSB)
    for raw_uv in range(-12000, 12001, 137):
        part = model.Part(raw_uv * 1e-6, dac)
        assert model.search(part) == sar.final_code(raw_uv * 1e-6)


def test_correction_counts_from_code_16():
    dac = model.Dac((1e-3, 2e-3, 4e-3, 8e-3, 16e-3), 0.5e-3)
    assert dac.correction(16) == 0
    assert dac.correction(17) == pytest.approx(1e-3)
    assert dac.correction(0) == pytest.approx(-16e-3)
    assert dac.correction(31) == pytest.approx(15e-3)


def test_higher_code_lowers_trip_point():
    part = model.Part(2e-3, model.Dac.binary(LSB))
    assert part.trip(18) == pytest.approx(2e-3 - 2 * LSB)
    assert part.trip(16, search=True) == pytest.approx(2e-3 + LSB / 2)


def test_unequal_weights_change_the_code():
    heavy = model.Dac((LSB, 2 * LSB, 4 * LSB, 8 * LSB, 20 * LSB), LSB / 2)
    light = model.Dac((LSB, 2 * LSB, 4 * LSB, 8 * LSB, 12 * LSB), LSB / 2)
    part_heavy = model.Part(-5e-3, heavy)
    part_light = model.Part(-5e-3, light)
    assert model.search(part_heavy) != model.search(part_light)
    for part in (part_heavy, part_light):
        assert abs(part.trip(model.search(part))) <= part.dac.weights[0] / 2 + 1e-9


def test_step_and_weights_in_lsb():
    dac = model.Dac((0.7e-3, 1.5e-3, 3e-3, 6e-3, 12e-3), 0.35e-3)
    assert dac.step == pytest.approx(23.2e-3 / 31)
    assert dac.weights_lsb()[4] == pytest.approx(12e-3 / (16 * dac.step))


def test_range_ends():
    dac = model.Dac.binary(LSB)
    assert model.search(model.Part(20e-3, dac)) == 31
    assert model.search(model.Part(-20e-3, dac)) == 0


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        model.Dac((LSB,) * 4, LSB / 2)
    with pytest.raises(ValueError):
        model.Dac((LSB, -LSB, LSB, LSB, LSB), LSB / 2)
    with pytest.raises(ValueError):
        model.Part(3.0, model.Dac.binary(LSB))
    with pytest.raises(ValueError):
        model.Part(math.nan, model.Dac.binary(LSB))
    with pytest.raises(ValueError):
        model.Dac.binary(LSB).correction(32)
    with pytest.raises(TypeError):
        model.Dac.binary(LSB).correction(3.0)

# ---------------------------------------------------------------------------
# Agreement at the transistors' code
# ---------------------------------------------------------------------------
# Without the search unit a code boundary sits at 0.75 mV: a model 20 uV
# low picks another code, and compared at its own code it would disagree by
# 0.73 mV. At the code that the transistors chose it disagrees by 20 uV.


def test_agreement_across_a_code_boundary():
    dac = model.Dac.binary(LSB, search_shift=0.0)
    transistors = model.Part(0.76e-3, dac)
    modelled = model.Part(0.74e-3, dac)
    code = model.search(transistors)
    own = model.search(modelled)
    assert (code, own) == (17, 16)
    assert abs(modelled.trip(own) - transistors.trip(code)) == pytest.approx(0.73e-3)
    assert model.trim_error(modelled, code, transistors.trip(code)) == pytest.approx(0.02e-3)


def test_agreement_is_a_magnitude():
    dac = model.Dac.binary(LSB)
    low = model.Part(0.5e-3, dac)
    assert model.trim_error(low, 17, 0.5e-3 - LSB + 0.1e-3) == pytest.approx(0.1e-3)
    assert model.trim_error(low, 17, 0.5e-3 - LSB - 0.1e-3) == pytest.approx(0.1e-3)


def test_agreement_rejects_bad_inputs():
    part = model.Part(0.0, model.Dac.binary(LSB))
    with pytest.raises(ValueError):
        model.trim_error(part, 40, 0.0)
    with pytest.raises(ValueError):
        model.trim_error(part, 16, math.inf)

# ---------------------------------------------------------------------------
# Common mode, drift and delay
# ---------------------------------------------------------------------------


def test_pairs_share_the_tail():
    common_mode = model.CommonMode((0.1, 0.9, 1.7), (0.0, 0.5, 1.0), (1.2, 1.0, 0.8))
    pairs = model.Pairs(offset_n=2e-3, offset_p=-4e-3, summing=0.5e-3)
    dac = model.Dac.binary(LSB)
    assert model.part_at(pairs, dac, common_mode, 0.1).raw == pytest.approx(-3.5e-3)
    assert model.part_at(pairs, dac, common_mode, 1.7).raw == pytest.approx(2.5e-3)
    assert model.part_at(pairs, dac, common_mode, 0.9).raw == pytest.approx(-0.5e-3)
    assert model.part_at(pairs, dac, common_mode, 0.1).dac.step == pytest.approx(LSB / 1.2)
    with pytest.raises(ValueError):
        common_mode.share(1.9)


def test_drift_interpolates_and_refuses_outside():
    drift = model.Drift((-40, 27, 85), (0.71, 1.0, 1.29))
    assert drift.factor(27) == 1.0
    assert drift.factor(-6.5) == pytest.approx(0.855)
    with pytest.raises(ValueError):
        drift.factor(125)
    with pytest.raises(ValueError):
        model.Drift((27, -40), (1.0, 0.7)).factor(0)


def test_delay_fit_recovers_known_curve():
    truth = model.Delay(t0=0.4e-6, q=8e-9)
    overdrives = np.array([2e-3, 5e-3, 10e-3, 20e-3, 50e-3])
    fitted = model.Delay.fit(overdrives, [truth.tpd(v) for v in overdrives])
    assert fitted.t0 == pytest.approx(truth.t0, rel=1e-3)
    assert fitted.q == pytest.approx(truth.q, rel=1e-3)
    assert truth.tpd(10e-3) == pytest.approx(1.2e-6)
    with pytest.raises(ValueError):
        model.Delay.fit([10e-3], [1e-6])
    with pytest.raises(ValueError):
        truth.tpd(-1e-3)

# ---------------------------------------------------------------------------
# Yield
# ---------------------------------------------------------------------------


def test_yield_of_a_clean_population_is_whole():
    population = model.Population(0.0, 2e-3, LSB, 0.0, 0.0)
    result = model.trim_yield(population, 200, seed=1)
    assert result.yield_pct == 100.0
    assert np.abs(result.residuals).max() <= LSB / 2 + 1e-12


def test_yield_falls_with_a_short_range():
    # raw offsets of 30 mV sigma fall outside the DAC's range
    population = model.Population(0.0, 30e-3, LSB, 0.0, 0.0)
    result = model.trim_yield(population, 400, seed=2)
    assert 20 < result.yield_pct < 60
    assert set(np.unique(result.codes)) >= {0, 31}


def test_yield_is_repeatable_and_needs_draws():
    population = model.Population(0.5e-3, 2e-3, LSB, 0.05, 0.05, 0.2e-3)
    first = model.trim_yield(population, 100, seed=3)
    second = model.trim_yield(population, 100, seed=3)
    assert np.array_equal(first.residuals, second.residuals)
    with pytest.raises(ValueError):
        model.trim_yield(population, 0, seed=3)

# ---------------------------------------------------------------------------
# Model bench log
# ---------------------------------------------------------------------------


def bench_log(code=18, drop=None, twice=None, pins_off=None, done=1):
    points, _ = bench.plan()
    trips = {"mid16": 1.2e-3, "mid0": 13.2e-3, "mid17": 0.45e-3, "mid18": -0.3e-3, "mid20": -1.8e-3,
             "mid24": -4.8e-3, "midsearch": 1.575e-3, "midheld": -0.31e-3,
             "cold15": 1.7e-3, "cold17": 0.7e-3, "hot15": 2.2e-3, "hot17": 0.2e-3}
    lines = ["Circuit: model.sp", f"search done {done} code {code}"]
    for name, point_code, search in points:
        if name == drop:
            continue
        point_code = code if point_code == "held" else point_code
        pins = 1.8 * (bin(point_code).count("1") + search) + (0.5 if name == pins_off else 0.0)
        lines.append(f"trip {name} {trips[name]} pins {pins}")
        if name == twice:
            lines.append(lines[-1])
    return "\n".join(lines) + "\n", points


def test_bench_log_reads_back():
    text, points = bench_log()
    code, trips = bench.read_log(text, points, 1.8)
    assert code == 18
    assert trips["midheld"] == pytest.approx(-0.31e-3)
    dac = bench.dac_from(trips)
    assert dac.weights[0] == pytest.approx(0.75e-3)
    assert dac.weights[4] == pytest.approx(12e-3)
    assert dac.search_shift == pytest.approx(0.375e-3)
    assert bench.step_at(trips, "hot") == pytest.approx(1e-3)
    part = model.Part(trips["mid16"], dac)
    assert model.trim_error(part, code, trips["midheld"]) == pytest.approx(0.01e-3)


@pytest.mark.parametrize("damage", [dict(drop="mid20"), dict(twice="mid17"), dict(pins_off="cold15"), dict(done=0)])
def test_bench_log_damage_fails(damage):
    text, points = bench_log(**damage)
    with pytest.raises(ValueError):
        bench.read_log(text, points, 1.8)


def test_bench_log_uncrossed_window_fails():
    text, points = bench_log()
    text += "trip mid24 window -0.008 -0.002 not crossed\n"
    with pytest.raises(ValueError):
        bench.read_log(text, points, 1.8)


def test_bench_log_truncated_fails():
    text, points = bench_log()
    with pytest.raises(ValueError):
        bench.read_log(text[: len(text) // 2], points, 1.8)
    with pytest.raises(ValueError):
        bench.read_log("", points, 1.8)
