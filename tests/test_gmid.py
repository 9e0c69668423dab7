# ---------------------------------------------------------------------------
# test_gmid.py  gm/ID tables, lookups and mismatch
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest
from scipy.optimize import brentq

from fumtrim import gmid, sizing

# ---------------------------------------------------------------------------
# Synthetic device
# ---------------------------------------------------------------------------
# A charge-sheet style law with a known inverse: log ID is exactly linear in
# log L, log W and VDS at a fixed VGS, so the table interpolation has an
# exact answer away from the grid as well as on it.

SLOPE = 1.4
THERMAL = 0.025852
SPECIFIC = 1e-7
THRESHOLD = 0.5
BODY = 0.2
MODULATION = 0.05
GATE_AREA_CAP = 5e-15

CORNER = gmid.Corner("tt", "tt", 1.8, 27.0)
WIDTHS = (1.0, 10.0)
LENGTHS = (0.5, 2.0, 8.0)
DRAIN = (0.1, 0.9)
BULK = (0.0, 0.3, 0.6)
VGS = np.round(np.arange(0, 361) * 0.005, 6)


def soft(x):
    return np.log1p(np.exp(x / 2))


def law(width, length, vds, vsb, vgs):
    x = (vgs - THRESHOLD - BODY * vsb) / (SLOPE * THERMAL)
    current = SPECIFIC * width / length * soft(x) ** 2 * np.exp(MODULATION * vds)
    ratio = (1 / (1 + np.exp(-x / 2))) / soft(x) / (SLOPE * THERMAL)
    return {
        "id": current,
        "gm": current * ratio,
        "gds": MODULATION * current,
        "gmbs": BODY * current * ratio,
        "cgg": GATE_AREA_CAP * width * length * np.ones_like(vgs),
        "vth": (THRESHOLD + BODY * vsb) * np.ones_like(vgs),
        "vdsat": 4 * THERMAL * (1 + soft(x)),
    }


def expected(density, length, vds=0.9, vsb=0.0):
    root = math.sqrt(density * length * math.exp(-MODULATION * vds) / SPECIFIC)
    x = 2 * math.log(math.expm1(root))
    vgs = THRESHOLD + BODY * vsb + SLOPE * THERMAL * x
    ratio = (1 / (1 + math.exp(-x / 2))) / root / (SLOPE * THERMAL)
    return vgs, ratio, 4 * THERMAL * (1 + root)


def density_at_ratio(target, length, vds=0.9):
    def ratio(x):
        return (1 / (1 + math.exp(-x / 2))) / math.log1p(math.exp(x / 2)) / (SLOPE * THERMAL) - target
    x = brentq(ratio, -40, 40)
    return SPECIFIC / length * math.log1p(math.exp(x / 2)) ** 2 * math.exp(MODULATION * vds)


@pytest.fixture
def synthetic(tmp_path):
    shape = (len(WIDTHS), len(LENGTHS), len(DRAIN), len(BULK), len(VGS))
    tables = {q: np.empty(shape) for q in ("id", "gm", "gds", "gmbs", "cgg", "vth", "vdsat")}
    for w, width in enumerate(WIDTHS):
        for l, length in enumerate(LENGTHS):
            for d, vds in enumerate(DRAIN):
                for b, vsb in enumerate(BULK):
                    for quantity, curve in law(width, length, vds, vsb, VGS).items():
                        tables[quantity][w, l, d, b] = curve
    gmid.save_table(gmid.table_path("tt", "nfet_01v8", tmp_path), "nfet_01v8", CORNER,
                    WIDTHS, LENGTHS, DRAIN, BULK, VGS, tables)
    sizing._load.cache_clear()
    return tmp_path

# ---------------------------------------------------------------------------
# Lookups on the synthetic table
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("density", [1e-10, 1e-8, 1e-6])
def test_point_off_grid(synthetic, density):
    point = sizing.operating_point("nfet_01v8", "tt", 1.0, density, vsb=0.3, vds=0.5,
                                   width=3.0, build=synthetic)
    vgs, ratio, saturation = expected(density, 1.0, vds=0.5, vsb=0.3)
    assert point.vgs == pytest.approx(vgs, abs=1e-3)
    assert point.gm_id == pytest.approx(ratio, rel=5e-3)
    assert point.vdsat == pytest.approx(saturation, rel=5e-3)
    assert point.gm_gds == pytest.approx(ratio / MODULATION, rel=5e-3)
    assert point.density == pytest.approx(density, rel=1e-6)


def test_factor_of_two_in_density_moves_vgs(synthetic):
    low = sizing.vgs("nfet_01v8", "tt", 1.0, 1e-10, build=synthetic)
    high = sizing.vgs("nfet_01v8", "tt", 1.0, 2e-10, build=synthetic)
    assert high - low == pytest.approx(SLOPE * THERMAL * math.log(2), rel=0.05)


def test_bulk_between_grid_points(synthetic):
    vgs = sizing.vgs("nfet_01v8", "tt", 2.0, 1e-10, vsb=0.15, build=synthetic)
    assert vgs == pytest.approx(expected(1e-10, 2.0, vsb=0.15)[0], abs=1e-3)


def test_transit_frequency(synthetic):
    point = sizing.operating_point("nfet_01v8", "tt", 2.0, 1e-7, width=3.0, build=synthetic)
    gm = point.gm_id * 1e-7 * 3.0
    assert point.ft == pytest.approx(gm / (2 * math.pi * GATE_AREA_CAP * 3.0 * 2.0), rel=5e-3)


@pytest.mark.parametrize("target", [8.0, 15.0, 22.0])
def test_width_for_gm_id(synthetic, target):
    width = sizing.width_for_gm_id("nfet_01v8", "tt", 1e-5, target, 1.0, build=synthetic)
    assert width == pytest.approx(1e-5 / density_at_ratio(target, 1.0), rel=1e-2)


def test_width_for_vgs(synthetic):
    width = sizing.width_for_vgs("nfet_01v8", "tt", 1e-7, 0.55, 2.0, build=synthetic)
    x = (0.55 - THRESHOLD) / (SLOPE * THERMAL)
    density = SPECIFIC / 2.0 * soft(x) ** 2 * math.exp(MODULATION * 0.9)
    assert width == pytest.approx(1e-7 / density, rel=5e-3)


@pytest.mark.parametrize("call", [
    lambda build: sizing.vgs("nfet_01v8", "tt", 30.0, 1e-8, build=build),
    lambda build: sizing.vgs("nfet_01v8", "tt", 1.0, 1e-8, vsb=0.9, build=build),
    lambda build: sizing.vgs("nfet_01v8", "tt", 1.0, 1.0, build=build),
    lambda build: sizing.vgs("nfet_01v8", "tt", 1.0, 1e-8, width=0.2, build=build),
    lambda build: sizing.point_at_gm_id("nfet_01v8", "tt", 1.0, 60.0, build=build),
    lambda build: sizing.width_for_vgs("nfet_01v8", "tt", -1e-7, 0.6, 1.0, build=build),
])
def test_out_of_range_fails(synthetic, call):
    with pytest.raises(ValueError):
        call(synthetic)


def test_garbled_axis_fails(synthetic):
    path = gmid.table_path("tt", "nfet_01v8", synthetic)
    data = dict(np.load(path))
    data["length"] = data["length"][::-1]
    np.savez(path, **data)
    sizing._load.cache_clear()
    with pytest.raises(ValueError):
        sizing.vgs("nfet_01v8", "tt", 1.0, 1e-8, build=synthetic)


def test_quantity_missing_fails(synthetic):
    path = gmid.table_path("tt", "nfet_01v8", synthetic)
    data = dict(np.load(path))
    del data["gm"]
    np.savez(path, **data)
    sizing._load.cache_clear()
    with pytest.raises(KeyError):
        sizing.vgs("nfet_01v8", "tt", 1.0, 1e-8, build=synthetic)


def test_missing_table_fails(tmp_path):
    sizing._load.cache_clear()
    with pytest.raises(sizing.TableMissing):
        sizing.vgs("nfet_01v8", "tt", 1.0, 1e-8, build=tmp_path)
    with pytest.raises(ValueError):
        sizing.table("nokit_nfet", "tt", build=tmp_path)

# ---------------------------------------------------------------------------
# Built tables
# ---------------------------------------------------------------------------
# These read build/gmid and fail when the tables have not been built.

def test_built_tables_read_sensibly():
    sizing._load.cache_clear()
    drive = {corner: sizing.operating_point("pfet_01v8", corner, 1.0, 0.125e-6 / 100.0,
                                            width=100.0).vgs
             for corner in gmid.corners()}
    assert 0.6 < drive["tt"] < 0.95
    assert drive["ss_cold"] > drive["tt"] > drive["ss_hot"] > drive["ff_hot"]

    weak = sizing.operating_point("nfet_01v8", "tt", 2.0, 1e-9, width=5.0)
    strong = sizing.operating_point("nfet_01v8", "tt", 2.0, 1e-5, width=5.0)
    assert 20 < weak.gm_id < 35
    assert strong.gm_id < weak.gm_id / 2
    assert strong.vgs > weak.vgs

    body = sizing.operating_point("nfet_01v8", "tt", 2.0, 1e-8, vsb=0.6, width=5.0)
    assert body.vgs > sizing.operating_point("nfet_01v8", "tt", 2.0, 1e-8, width=5.0).vgs

# ---------------------------------------------------------------------------
# Mismatch
# ---------------------------------------------------------------------------

def test_sigma_vt_known_values():
    assert sizing.sigma_vt("nfet_01v8", 16.0, 4.0) == pytest.approx(0.42, rel=1e-6)
    assert sizing.sigma_vt("pfet_01v8", 10.0, 20.0) == pytest.approx(5.86 / math.sqrt(200), rel=1e-6)
    assert sizing.pair_sigma("nfet_01v8", 16.0, 4.0) == pytest.approx(0.42 * math.sqrt(2), rel=1e-6)


def test_narrow_nfet_factor():
    narrow = sizing.sigma_vt("nfet_01v8", 0.42, 10.0)
    assert narrow == pytest.approx(1.55 * 3.36 / math.sqrt(4.2), rel=1e-6)
    assert sizing.sigma_vt("nfet_01v8", 1.0, 4.2) == pytest.approx(3.36 / math.sqrt(4.2), rel=1e-6)
    assert sizing.sigma_vt("pfet_01v8", 0.42, 10.0) == pytest.approx(5.86 / math.sqrt(4.2), rel=1e-6)


@pytest.mark.parametrize("device, width, length", [
    ("nokit_nfet", 1.0, 1.0), ("nfet_01v8", 0.0, 1.0), ("pfet_01v8", 1.0, -1.0)])
def test_sigma_vt_bad_input_fails(device, width, length):
    with pytest.raises(ValueError):
        sizing.sigma_vt(device, width, length)


def test_design_rows_parse():
    rows = sizing.rows()
    assert rows and all(row.type in gmid.DEVICES for row in rows)
    assert all(row.width > 0 and 0 < row.length <= sizing.MAX_LENGTH for row in rows)

# ---------------------------------------------------------------------------
# Sweep deck and raw file
# ---------------------------------------------------------------------------

def test_deck_geometry_and_levels():
    corner = gmid.Corner("ss_cold", "ss", 1.62, -40.0)
    text = gmid.deck(gmid.DEVICES["pfet_01v8"], corner)
    assert ".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss" in text
    assert ".temp -40" in text
    assert "dc vg 0 -1.62 -0.005" in text
    assert "vd2 d2 0 -0.81" in text
    assert "W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58" in text
    devices = [line for line in text.splitlines() if line.startswith("xm")]
    assert len(devices) == len(gmid.layout(gmid.DEVICES["pfet_01v8"], corner))
    assert not any("W=0.42 L=20 " in line for line in devices)


def write_raw(path, names, rows, declared=None, points=None):
    header = ["Title: test", "Plotname: DC transfer characteristic", "Flags: real",
              f"No. Variables: {declared or len(names)}",
              f"No. Points: {points or len(rows)}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    body = np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


def test_raw_reader_known_values(tmp_path):
    path = tmp_path / "sweep.raw"
    names = ["v(v-sweep)", "i(@m.xm0.msky130_fd_pr__nfet_01v8[id])", "@m.xm0.msky130_fd_pr__nfet_01v8[gm]"]
    write_raw(path, names, [[0.0, 1e-9, 2e-8], [0.005, 2e-9, 4e-8], [0.01, 4e-9, 8e-8]])
    vectors = gmid.read_raw(path)
    assert list(vectors["@m.xm0.msky130_fd_pr__nfet_01v8[id]"]) == [1e-9, 2e-9, 4e-9]
    assert list(vectors["@m.xm0.msky130_fd_pr__nfet_01v8[gm]"]) == [2e-8, 4e-8, 8e-8]
    assert list(vectors["v(v-sweep)"]) == [0.0, 0.005, 0.01]


def test_raw_reader_truncated_fails(tmp_path):
    path = tmp_path / "sweep.raw"
    write_raw(path, ["v(v-sweep)", "x"], [[0.0, 1.0], [0.005, 2.0]])
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(ValueError):
        gmid.read_raw(path)


def test_raw_reader_garbled_header_fails(tmp_path):
    path = tmp_path / "sweep.raw"
    write_raw(path, ["v(v-sweep)", "x"], [[0.0, 1.0]], declared=3)
    with pytest.raises(ValueError):
        gmid.read_raw(path)
    path.write_bytes(b"Title: test\nNo. Variables: 1\nNo. Points: 1\n")
    with pytest.raises(ValueError):
        gmid.read_raw(path)


def sweep_vectors(device, corner, points=None):
    axis = gmid.vgs_axis(corner)
    count = points or axis.size
    vectors = {"v(v-sweep)": device.sign * axis[:count]}
    for index, _ in enumerate(gmid.layout(device, corner)):
        for quantity in gmid.QUANTITIES:
            vectors[gmid.probe(device, index, quantity)] = -np.linspace(1e-12, 1e-6, count)
    return vectors


def test_collect_takes_magnitudes_and_fills_holes():
    device, corner = gmid.DEVICES["pfet_01v8"], gmid.Corner("tt", "tt", 1.8, 27.0)
    tables = gmid.collect(sweep_vectors(device, corner), device, corner)
    assert np.nanmin(tables["id"]) > 0
    assert np.nanmax(tables["gm"]) < 0
    hole = (gmid.WIDTHS.index(0.42), gmid.LENGTHS.index(20.0))
    assert np.all(np.isnan(tables["id"][hole]))


def test_collect_short_sweep_fails():
    device, corner = gmid.DEVICES["pfet_01v8"], gmid.Corner("tt", "tt", 1.8, 27.0)
    with pytest.raises(ValueError):
        gmid.collect(sweep_vectors(device, corner, points=141), device, corner)


def test_collect_missing_vector_fails():
    device, corner = gmid.DEVICES["pfet_01v8"], gmid.Corner("tt", "tt", 1.8, 27.0)
    vectors = sweep_vectors(device, corner)
    del vectors[gmid.probe(device, 7, "gds")]
    with pytest.raises(ValueError):
        gmid.collect(vectors, device, corner)


def test_corners_from_limits(tmp_path):
    corners = gmid.corners()
    assert corners["ss_cold"] == gmid.Corner("ss_cold", "ss", 1.62, -40.0)
    assert corners["ff_hot"] == gmid.Corner("ff_hot", "ff", 1.98, 85.0)
    empty = tmp_path / "limits.toml"
    empty.write_text('kind = "models"\n')
    with pytest.raises(ValueError):
        gmid.corners(empty)
