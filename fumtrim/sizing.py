# ---------------------------------------------------------------------------
# sizing.py  Device sizes from the gm/ID tables
# ---------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from fumtrim import gmid

# ---------------------------------------------------------------------------
# Design devices
# ---------------------------------------------------------------------------
# One row a matched group. Current is the drain current of one device in uA
# at the trim condition (0.9 V common mode, 1.8 V, 27 C, tail split 50/50)
# unless the reason says otherwise. W and L are in um, vsb in V. The report
# reads every row at tt and ss_cold.

DESIGN = [
    # block         device         type         role                     current    W       L     vsb   reason
    ("cmp_input",   "XMP1 XMP2",   "pfet_01v8", "PMOS input pair",          0.125, 150.0,  1.5,  0.0,  "W/L 100 for low gate drive, W*L 225 um2 for 0.4 mV sigma"),
    ("cmp_input",   "XMN1 XMN2",   "nfet_01v8", "NMOS input pair",          0.125,  80.0,  0.8,  0.42, "W/L 100, W*L 64 um2 for 0.4 mV sigma; vsb is its source at 0.9 V, tt"),
    ("cmp_input",   "XMPT",        "pfet_01v8", "PMOS tail",                0.5,   100.0,  1.0,  0.0,  "W/L 100, holds 0.5 uA within 1 % down to 0.15 V near the hand-over"),
    ("cmp_input",   "XMSW",        "pfet_01v8", "current switch",           0.25,  300.0,  1.5,  0.0,  "both pair halves' density, so 50/50 falls where TP = VREF + |VGS|"),
    ("cmp_input",   "XMNTD XMNT",  "nfet_01v8", "NMOS tail mirror",         0.5,    20.0,  2.0,  0.0,  "W/L 10 for 0.1 V of drop under the NMOS pair, W*L 40 um2 for the trim step spread"),
    ("cmp_bias",    "XMPB5",       "pfet_01v8", "switch reference diode",   0.3,    30.0,  1.5,  0.0,  "pair L, 50/50 at 0.895 V (common_mode bench, tt), 0.3 uA for the switch's gate"),
    ("cmp_bias",    "XMPB1",       "pfet_01v8", "VBP line diode",           1.0,     5.33, 12.0, 0.0,  "density of the folding sources, 1 uA so the line settles in about 1 us"),
    ("cmp_bias",    "XMPB2",       "pfet_01v8", "VBT line diode",           0.5,   100.0,  1.0,  0.0,  "copy of the tail"),
    ("cmp_fold",    "XMPS1 XMPS2", "pfet_01v8", "folding PMOS sources",     0.75,    4.0, 12.0,  0.0,  "gm/ID near 8, W*L 48 um2"),
    ("cmp_fold",    "XMPC1 XMPC2", "pfet_01v8", "PMOS cascodes",            0.5,     8.0,  0.5,  0.0,  "short for a low |VGS|, small for the swing at each decision"),
    ("cmp_fold",    "XMNC1 XMNC2", "nfet_01v8", "NMOS cascodes",            0.75,    4.0,  0.5,  0.39, "weak inversion; vsb is GA at tt"),
    ("cmp_fold",    "XMNM1 XMNM2", "nfet_01v8", "NMOS mirror",              0.75,    1.5, 20.0,  0.0,  "W*L 30 um2, gm/ID at most 10, W >= 1 um, L <= 20 um"),
    ("cmp_trimdac", "XMU",         "nfet_01v8", "DAC unit cell",            0.00195, 2.0,  8.0,  0.0,  "I_u for a 0.75 mV step at gm_total 5.6 uS, W*L 16 um2, also the reference diode cell"),
]

@dataclass(frozen=True)
class Row:
    block: str
    device: str
    type: str
    role: str
    current: float
    width: float
    length: float
    vsb: float
    reason: str


def rows(design=DESIGN):
    return [Row(*entry) for entry in design]

# ---------------------------------------------------------------------------
# Mismatch
# ---------------------------------------------------------------------------
# A_VT of one device in mV*um. The kit's nfet_01v8 matches 1.55 times worse
# at 0.42 um. Only that width was characterised, so the factor is applied to
# every nfet narrower than 1 um, and no matched nfet is drawn narrower.

A_VT = {"nfet_01v8": 3.36, "pfet_01v8": 5.86}
NARROW_FACTOR = 1.55
NARROW_LIMIT = 1.0


def sigma_vt(device, width, length):
    if device not in A_VT:
        raise ValueError(f"no mismatch coefficient for {device}")
    if width <= 0 or length <= 0:
        raise ValueError(f"bad geometry W={width} L={length}")
    factor = NARROW_FACTOR if device == "nfet_01v8" and width < NARROW_LIMIT else 1.0
    return factor * A_VT[device] / math.sqrt(width * length)


def pair_sigma(device, width, length):
    return math.sqrt(2) * sigma_vt(device, width, length)

# ---------------------------------------------------------------------------
# Table lookup
# ---------------------------------------------------------------------------
# Curves against VGS are interpolated between swept geometries and biases:
# log-log in L and W, linear in VDS and VSB, on the log of every positive
# quantity. A point at a given current density is then read off the curve.
# Widths above the widest sweep use the widest, which sits in the kit's
# widest model bin.

POSITIVE = ("id", "gm", "gds", "gmbs", "cgg")
LINEAR = ("vth", "vdsat")


class TableMissing(FileNotFoundError):
    pass


@dataclass(frozen=True)
class Point:
    vgs: float
    density: float
    gm_id: float
    gm_gds: float
    vdsat: float
    vth: float
    ft: float
    gmb_gm: float


def bracket(axis, value, name, log=False, clamp_high=False):
    axis = np.asarray(axis, dtype=float)
    if clamp_high and value > axis[-1]:
        value = axis[-1]
    if value < axis[0] - 1e-9 or value > axis[-1] + 1e-9:
        raise ValueError(f"{name} {value:g} outside the table ({axis[0]:g} to {axis[-1]:g})")
    exact = np.nonzero(np.isclose(axis, value, rtol=1e-9, atol=1e-12))[0]
    if exact.size:
        return [(int(exact[0]), 1.0)]
    upper = int(np.searchsorted(axis, value))
    lower = upper - 1
    scale = np.log if log else (lambda x: x)
    fraction = (scale(value) - scale(axis[lower])) / (scale(axis[upper]) - scale(axis[lower]))
    return [(lower, 1.0 - fraction), (upper, fraction)]


class Table:
    def __init__(self, path):
        path = Path(path)
        if not path.exists():
            raise TableMissing(f"{path} not found; build the tables with "
                               f"'python3 -m fumtrim.gmid' (make tables)")
        with np.load(path) as data:
            self.device = str(data["device"])
            self.corner = str(data["corner"])
            self.vdd = float(data["vdd"])
            self.temp = float(data["temp"])
            self.width = data["width"]
            self.length = data["length"]
            self.vds = data["vds"]
            self.vsb = data["vsb"]
            self.vgs = data["vgs"]
            self.data = {q: data[q] for q in POSITIVE + LINEAR}
        for name in ("width", "length", "vds", "vsb", "vgs"):
            if np.any(np.diff(getattr(self, name)) <= 0):
                raise ValueError(f"{path}: {name} axis is not increasing")

    def curves(self, length, width=gmid.REFERENCE_WIDTH, vds=None, vsb=0.0):
        vds = self.vds[-1] if vds is None else vds
        axes = (bracket(self.width, width, "W", log=True, clamp_high=True),
                bracket(self.length, length, "L", log=True),
                bracket(self.vds, vds, "VDS"),
                bracket(self.vsb, vsb, "VSB"))

        result = {}
        for quantity, table in self.data.items():
            total = np.zeros_like(self.vgs, dtype=float)
            for w, a in axes[0]:
                for l, b in axes[1]:
                    for d, c in axes[2]:
                        for s, e in axes[3]:
                            curve = table[w, l, d, s]
                            if quantity in POSITIVE:
                                curve = np.log(np.maximum(curve, 1e-300))
                            total += a * b * c * e * curve
            result[quantity] = np.exp(total) if quantity in POSITIVE else total
            if not np.all(np.isfinite(result[quantity])):
                raise ValueError(f"{self.device} {self.corner}: no data at "
                                 f"W={width:g} L={length:g}")
        result["density"] = result["id"] / min(width, self.width[-1])
        return result

    def at_vgs(self, curves, vgs):
        if not self.vgs[0] <= vgs <= self.vgs[-1]:
            raise ValueError(f"|VGS| {vgs:g} outside the table (0 to {self.vgs[-1]:g})")
        value = {}
        for quantity in POSITIVE + ("density",):
            value[quantity] = float(np.exp(np.interp(vgs, self.vgs, np.log(curves[quantity]))))
        for quantity in LINEAR:
            value[quantity] = float(np.interp(vgs, self.vgs, curves[quantity]))
        return Point(vgs=float(vgs), density=value["density"],
                     gm_id=value["gm"] / value["id"], gm_gds=value["gm"] / value["gds"],
                     vdsat=value["vdsat"], vth=value["vth"],
                     ft=value["gm"] / (2 * math.pi * value["cgg"]),
                     gmb_gm=value["gmbs"] / value["gm"])

    def vgs_at_density(self, curves, density):
        log_density = np.log(curves["density"])
        if np.any(np.diff(log_density) <= 0):
            raise ValueError(f"{self.device} {self.corner}: drain current not monotonic in VGS")
        if not log_density[0] <= math.log(density) <= log_density[-1]:
            raise ValueError(f"ID/W {density:.3g} A/um outside the table "
                             f"({curves['density'][0]:.3g} to {curves['density'][-1]:.3g})")
        return float(np.interp(math.log(density), log_density, self.vgs))

    def vgs_at_gm_id(self, curves, gm_id):
        # Only the branch above the gm/ID peak is used. Below it the kit's
        # deep-subthreshold leakage bends gm/ID down again, so a target there
        # would have two answers.
        ratio = curves["gm"] / curves["id"]
        peak = int(np.argmax(ratio))
        falling = -ratio[peak:]
        if not falling[0] <= -gm_id <= falling[-1]:
            raise ValueError(f"gm/ID {gm_id:g} outside the reachable range "
                             f"({ratio[-1]:.3g} to {ratio[peak]:.3g})")
        if np.any(np.diff(falling) < 0):
            falling = np.maximum.accumulate(falling)
        return float(np.interp(-gm_id, falling, self.vgs[peak:]))


@lru_cache(maxsize=None)
def _load(path):
    return Table(path)


def table(device, corner, build=gmid.BUILD):
    if device not in gmid.DEVICES:
        raise ValueError(f"unknown device {device}")
    return _load(gmid.table_path(corner, device, build))


def operating_point(device, corner, length, density, vsb=0.0, vds=None,
                    width=gmid.REFERENCE_WIDTH, build=gmid.BUILD):
    data = table(device, corner, build)
    curves = data.curves(length, width, vds, vsb)
    return data.at_vgs(curves, data.vgs_at_density(curves, density))


def point_at_gm_id(device, corner, length, gm_id, vsb=0.0, vds=None,
                   width=gmid.REFERENCE_WIDTH, build=gmid.BUILD):
    data = table(device, corner, build)
    curves = data.curves(length, width, vds, vsb)
    return data.at_vgs(curves, data.vgs_at_gm_id(curves, gm_id))


def point_at_vgs(device, corner, length, vgs, vsb=0.0, vds=None,
                 width=gmid.REFERENCE_WIDTH, build=gmid.BUILD):
    data = table(device, corner, build)
    return data.at_vgs(data.curves(length, width, vds, vsb), vgs)


def gm_id(device, corner, length, density, **options):
    return operating_point(device, corner, length, density, **options).gm_id


def vgs(device, corner, length, density, **options):
    return operating_point(device, corner, length, density, **options).vgs


def vdsat(device, corner, length, density, **options):
    return operating_point(device, corner, length, density, **options).vdsat


def gm_gds(device, corner, length, density, **options):
    return operating_point(device, corner, length, density, **options).gm_gds

# ---------------------------------------------------------------------------
# Width from current
# ---------------------------------------------------------------------------
# The density read at the reference width is corrected for the narrow-width
# effect by reading again at the width found. Four passes settle it to well
# under 1 %, because the density changes slowly with W.

PASSES = 4


def _solve_width(current, read):
    if current <= 0:
        raise ValueError(f"drain current must be positive, got {current}")
    width = gmid.REFERENCE_WIDTH
    for _ in range(PASSES):
        width = current / read(width).density
    return width


def width_for_gm_id(device, corner, current, target, length, **options):
    return _solve_width(current, lambda width: point_at_gm_id(
        device, corner, length, target, width=width, **options))


def width_for_vgs(device, corner, current, target, length, **options):
    return _solve_width(current, lambda width: point_at_vgs(
        device, corner, length, target, width=width, **options))


def row_point(row, corner, build=gmid.BUILD):
    return operating_point(row.type, corner, row.length, row.current * 1e-6 / row.width,
                           vsb=row.vsb, width=row.width, build=build)

# ---------------------------------------------------------------------------
# First sizes
# ---------------------------------------------------------------------------
# Design targets and minimums. Currents in uA, areas in um2, offsets in mV
# (input-referred sigma).

TRIM = "tt"
CHECK = "ss_cold"
TRIM_COMMON_MODE = 0.9
TAIL = 0.5
BRANCH = 0.75
TRIM_STEP = 0.75
PMOS_PAIR_AREA = 200.0
PMOS_PAIR_RATIO = (100.0, 200.0)
NMOS_PAIR_AREA = 64.0
SOURCE_AREA = 48.0
MIRROR_AREA = 29.0
SOURCE_GM_ID = 8.0
CASCODE_LENGTH = 1.0
CASCODE_SOURCE = 0.25
TAIL_LENGTH = 2.0
REFERENCE_CURRENT = 0.1
DNL_LIMIT = 0.25
DAC_UNITS = 32
MAX_LENGTH = 20.0
THERMAL_VOLTAGE = 8.617e-5
OFFSET_BUDGET = {"NMOS pair": 0.6, "PMOS sources": 1.2, "NMOS mirror": 0.95}
OFFSET_SIGMA_TARGET = 1.7


def _round(value, step=0.05):
    return round(math.ceil(value / step - 1e-9) * step, 4)


def nmos_source_voltage(length, width, current, common_mode, corner=TRIM):
    # The NMOS pair's source sits at VCM - VGS, and VGS depends on VSB.
    low, high = 0.0, gmid.DEVICES["nfet_01v8"].vsb[-1]
    for _ in range(40):
        middle = 0.5 * (low + high)
        drop = operating_point("nfet_01v8", corner, length, current * 1e-6 / width,
                               vsb=middle, width=width).vgs
        low, high = (middle, high) if middle + drop < common_mode else (low, middle)
    return 0.5 * (low + high)


def length_for_area(device, corner, current, target, area, limit=MAX_LENGTH):
    # W*L grows with L at a fixed gm/ID, so bisect L on log scale.
    def product(length):
        try:
            return width_for_gm_id(device, corner, current * 1e-6, target, length) * length
        except ValueError:
            return 0.0
    low, high = 0.15, limit
    if product(high) < area:
        raise ValueError(f"{device}: W*L {area} um2 not reached at L {limit} um")
    if product(low) >= area:
        return low
    for _ in range(40):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if product(middle) < area else (low, middle)
    return high


def pmos_pair_length(lengths=gmid.LENGTHS):
    smallest = math.sqrt(PMOS_PAIR_AREA / PMOS_PAIR_RATIO[1])
    largest = math.sqrt(PMOS_PAIR_AREA / PMOS_PAIR_RATIO[0])
    candidates = sorted({smallest, largest} |
                        {l for l in lengths if smallest <= l <= largest})
    best = None
    for length in candidates:
        width = max(PMOS_PAIR_AREA / length, PMOS_PAIR_RATIO[0] * length)
        drive = operating_point("pfet_01v8", CHECK, length, TAIL / 4 * 1e-6 / width,
                                width=width).vgs
        if best is None or drive < best[2]:
            best = (length, width, drive)
    return best


def width_at_threshold(device, corner, current, length, vsb=0.0):
    # Biased at |VGS| = VT, the top of weak inversion: vdsat stays near
    # 4 kT/q without the large widths of deep weak inversion.
    # The model's vth moves by under 1 mV along the VGS sweep, so its median
    # is taken as the threshold.
    def read(width):
        data = table(device, corner)
        curves = data.curves(length, width, None, vsb)
        return data.at_vgs(curves, float(np.median(curves["vth"])))
    return _solve_width(current, read)


def gm_total(pmos, nmos, corner=TRIM, split=0.5, build=gmid.BUILD):
    # Transconductance of the input stage in uS, with the NMOS pair taking
    # the fraction split of the tail. pmos and nmos are (W, L, vsb).
    total = 0.0
    for device, (width, length, vsb), share in (("nfet_01v8", nmos, split),
                                                ("pfet_01v8", pmos, 1.0 - split)):
        if share > 0:
            current = TAIL / 2 * share
            point = operating_point(device, corner, length, current * 1e-6 / width,
                                    vsb=vsb, width=width, build=build)
            total += point.gm_id * current
    return total


def derive():
    sized = {}
    vdd = gmid.corners()[TRIM].vdd

    # Input pairs
    length, width, _ = pmos_pair_length()
    sized["XMP1 XMP2"] = (width, length, 0.0)
    nmos_width = NMOS_PAIR_AREA / length
    source = round(nmos_source_voltage(length, nmos_width, TAIL / 4, TRIM_COMMON_MODE), 2)
    sized["XMN1 XMN2"] = (nmos_width, length, source)

    # Tails, switch and reference
    sized["XMPT"] = (width_at_threshold("pfet_01v8", TRIM, TAIL * 1e-6, TAIL_LENGTH),
                    TAIL_LENGTH, 0.0)
    sized["XMSW"] = (2 * width, length, 0.0)
    sized["XMNTD XMNT"] = (width_at_threshold("nfet_01v8", TRIM, TAIL * 1e-6, TAIL_LENGTH),
                        TAIL_LENGTH, 0.0)
    sized["XMPB5"] = (width_for_vgs("pfet_01v8", TRIM, REFERENCE_CURRENT * 1e-6,
                                  vdd - TRIM_COMMON_MODE, length), length, 0.0)

    # Summing stage
    total = gm_total((width, length, 0.0), (nmos_width, length, source))
    source_current = BRANCH + TAIL / 2
    source_gm_id = min(SOURCE_GM_ID, total / source_current)
    source_length = length_for_area("pfet_01v8", TRIM, source_current, source_gm_id,
                                    SOURCE_AREA)
    sized["XMPS1 XMPS2"] = (SOURCE_AREA / source_length, source_length, 0.0)

    cascode = source_current - TAIL / 4
    sized["XMPC1 XMPC2"] = (width_at_threshold("pfet_01v8", TRIM, cascode * 1e-6, CASCODE_LENGTH),
                        CASCODE_LENGTH, 0.0)
    sized["XMNC1 XMNC2"] = (width_at_threshold("nfet_01v8", TRIM, cascode * 1e-6, CASCODE_LENGTH,
                                           vsb=CASCODE_SOURCE), CASCODE_LENGTH, CASCODE_SOURCE)

    mirror_current = cascode + TAIL / 4
    mirror_gm_id = min(SOURCE_GM_ID, total / mirror_current)
    mirror_length = length_for_area("nfet_01v8", TRIM, mirror_current, mirror_gm_id,
                                    MIRROR_AREA)
    sized["XMNM1 XMNM2"] = (MIRROR_AREA / mirror_length, mirror_length, 0.0)

    # Trim DAC
    unit = TRIM_STEP * 1e-3 * total * 1e-6 / 2
    sized["XMU"] = dac_unit(unit)

    extra = {"gm_total": total, "source_gm_id": source_gm_id,
             "mirror_gm_id": mirror_gm_id, "unit": unit,
             "gm_nmos_only": gm_total((width, length, 0.0), (nmos_width, length, source),
                                      split=1.0)}
    return sized, extra


def dac_unit(unit, width=NARROW_LIMIT):
    # Mid-scale is the worst code: 16 units against 15, so the step's sigma
    # in LSB is sqrt(31) times the unit's relative current sigma.
    spread = math.sqrt(DAC_UNITS - 1)
    for _ in range(20):
        length = MAX_LENGTH / 2
        for _ in range(PASSES):
            point = operating_point("nfet_01v8", TRIM, length, unit / width, width=width)
            limit = DNL_LIMIT / (3 * spread * point.gm_id) * 1e3
            area = (A_VT["nfet_01v8"] / limit) ** 2
            length = min(area / width, MAX_LENGTH)
        if width * length >= area - 1e-6:
            return width, length, 0.0
        width = _round(area / MAX_LENGTH)
    raise ValueError("DAC unit: no width within 20 steps meets the DNL area")

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def rule(size):
    return "-" * size


def format_rows(design, build=gmid.BUILD):
    head = (f"{'block':12s} {'device':9s} {'type':10s} {'role':24s} {'I/nA':>8s} "
            f"{'W/um':>7s} {'L/um':>6s} {'vsb':>5s}   ")
    lines = [" " * len(head) + "  ".join(f"{c:-^20s}" for c in (TRIM, CHECK)),
             head + "  ".join(f"{'gm/ID':>6s} {'|VGS|':>6s} {'vdsat':>6s}" for _ in (TRIM, CHECK))
             + f" {'sVT/mV':>7s}"]
    for row in design:
        cells = []
        for corner in (TRIM, CHECK):
            point = row_point(row, corner, build)
            cells.append(f"{point.gm_id:6.1f} {point.vgs:6.3f} {point.vdsat:6.3f}")
        lines.append(f"{row.block:12s} {row.device:9s} {row.type:10s} {row.role:24s} "
                     f"{row.current * 1e3:8.2f} {row.width:7.2f} {row.length:6.2f} {row.vsb:5.2f}   "
                     + "  ".join(cells)
                     + f" {sigma_vt(row.type, row.width, row.length):7.3f}")
    return lines


def pair_drive_lines(lengths=(0.5, 1.0, 2.0), current=0.125, ratio=100.0, build=gmid.BUILD):
    names = list(gmid.corners())
    lines = [f"{'L/um':>6s} {'W/um':>7s}  " + " ".join(f"{n:>8s}" for n in names)]
    for length in lengths:
        width = ratio * length
        values = [operating_point("pfet_01v8", n, length, current * 1e-6 / width,
                                  width=width, build=build).vgs for n in names]
        lines.append(f"{length:6.2f} {width:7.1f}  " + " ".join(f"{v:8.3f}" for v in values))
    return lines


def offset_lines(design, total, build=gmid.BUILD):
    # Each input pair is taken at a split of 1.0, where it alone refers its
    # offset to the input. Sources and mirror refer through gm / gm_total.
    by_device = {row.device: row for row in design}
    lines, terms = [], {}
    for name, device, pair in (("NMOS pair", "XMN1 XMN2", True), ("PMOS pair", "XMP1 XMP2", True),
                               ("PMOS sources", "XMPS1 XMPS2", False),
                               ("NMOS mirror", "XMNM1 XMNM2", False)):
        row = by_device.get(device)
        if row is None:
            raise ValueError(f"{device} ({name}) missing from the design table")
        referred = pair_sigma(row.type, row.width, row.length)
        if not pair:
            gm = row_point(row, TRIM, build).gm_id * row.current
            referred *= gm / total
        terms[name] = referred
        budget = f"budget {OFFSET_BUDGET[name]:5.2f} mV" if name in OFFSET_BUDGET else ""
        lines.append(f"{name:14s} {referred:6.2f} mV   {budget}".rstrip())
    pairs = max(terms["NMOS pair"], terms["PMOS pair"])
    root = math.sqrt(pairs ** 2 + terms["PMOS sources"] ** 2 + terms["NMOS mirror"] ** 2)
    lines.append(f"{'total':14s} {root:6.2f} mV   target {OFFSET_SIGMA_TARGET:5.2f} mV "
                 f"(larger pair, sources, mirror)")
    return lines


def coverage_lines(design, build=gmid.BUILD):
    # Common-mode reach of each pair at every corner. Each tail is allowed
    # 4 kT/q of drop, enough to hold a weak-inversion tail in saturation.
    # The last column is the PMOS pair's source at 0.1 V common mode with
    # the whole tail in the pair, to be held above the lower summing node.
    by_device = {row.device: row for row in design}
    pmos, nmos = by_device["XMP1 XMP2"], by_device["XMN1 XMN2"]
    reference = by_device["XMPB5"]
    lines = [f"{'corner':8s} {'PMOS top':>9s} {'NMOS bottom':>12s} {'reference':>10s} "
             f"{'PMOS source at 0.1 V':>21s}"]
    for name, corner in gmid.corners().items():
        drop = 4 * THERMAL_VOLTAGE * (corner.temp + 273.15)
        drive = operating_point("pfet_01v8", name, pmos.length, pmos.current * 1e-6 / pmos.width,
                                width=pmos.width, build=build).vgs
        top = corner.vdd - drive - drop
        nmos_drive = operating_point("nfet_01v8", name, nmos.length,
                                     nmos.current * 1e-6 / nmos.width, vsb=drop,
                                     width=nmos.width, build=build).vgs
        bottom = nmos_drive + drop
        level = corner.vdd - operating_point(
            "pfet_01v8", name, reference.length, reference.current * 1e-6 / reference.width,
            width=reference.width, build=build).vgs
        low = 0.1 + operating_point("pfet_01v8", name, pmos.length, TAIL / 2 * 1e-6 / pmos.width,
                                    width=pmos.width, build=build).vgs
        lines.append(f"{name:8s} {top:9.3f} {bottom:12.3f} {level:10.3f} {low:21.3f}")
    return lines


def derived_lines(design):
    sized, extra = derive()
    by_device = {row.device: row for row in design}
    lines = [f"gm_total {extra['gm_total']:.2f} uS at 50/50 ({extra['gm_nmos_only']:.2f} uS "
             f"with the NMOS pair alone), source gm/ID {extra['source_gm_id']:.2f}, "
             f"mirror gm/ID {extra['mirror_gm_id']:.2f}, DAC unit {extra['unit'] * 1e9:.3f} nA",
             f"{'device':9s} {'W/um':>8s} {'L/um':>7s} {'vsb':>5s}   {'table W':>8s} {'table L':>8s}"]
    for device, (width, length, vsb) in sized.items():
        row = by_device.get(device)
        table_size = f"{row.width:8.2f} {row.length:8.2f}" if row else f"{'-':>8s} {'-':>8s}"
        lines.append(f"{device:9s} {width:8.2f} {length:7.2f} {vsb:5.2f}   {table_size}")
    return lines


def report(design=None, derived=False, build=gmid.BUILD):
    design = rows() if design is None else design
    total = None
    by_device = {row.device: row for row in design}
    if {"XMP1 XMP2", "XMN1 XMN2"} <= set(by_device):
        pmos, nmos = by_device["XMP1 XMP2"], by_device["XMN1 XMN2"]
        total = gm_total((pmos.width, pmos.length, pmos.vsb),
                         (nmos.width, nmos.length, nmos.vsb), build=build)

    sections = [("Design devices at " + TRIM + " and " + CHECK, format_rows(design, build)),
                ("PMOS |VGS| at 0.125 uA, W/L 100", pair_drive_lines(build=build))]
    if total is not None:
        sections.append((f"Offset before trim, input-referred sigma (gm_total {total:.2f} uS)",
                         offset_lines(design, total, build)))
    if {"XMP1 XMP2", "XMN1 XMN2", "XMPB5"} <= set(by_device):
        sections.append(("Common-mode reach of the pairs and switch reference, V",
                         coverage_lines(design, build)))
    if derived:
        sections.append(("First sizes from the design rules", derived_lines(design)))

    sections.append(("Reasons", [f"{row.device:9s} {row.reason}" for row in design]))

    out = []
    for title, lines in sections:
        size = max(len(line) for line in [title] + lines)
        out += [rule(size), title, rule(size)] + lines + [""]
    return "\n".join(out).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fumtrim.sizing")
    parser.add_argument("--derive", action="store_true",
                        help="also recompute first sizes from the plan's rules")
    options = parser.parse_args(argv)
    try:
        print(report(derived=options.derive), end="")
    except (TableMissing, ValueError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
