# ---------------------------------------------------------------------------
# gmid.py  gm/ID tables swept in ngspice
# ---------------------------------------------------------------------------

import argparse
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# ---------------------------------------------------------------------------
# Sweep plan
# ---------------------------------------------------------------------------

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "comparator.limits.toml"
BUILD = ROOT / "build" / "gmid"
KIT_LIBRARY = Path("/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice")

LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0,
           8.0, 12.0, 16.0, 20.0)
WIDTHS = (0.42, 1.0, 5.0, 10.0, 100.0)
REFERENCE_WIDTH = 5.0
LOW_VDS = (0.1, 0.2)
VGS_STEP = 0.005
DIFFUSION = 0.29

# The kit's ss nfet_01v8 model fails to converge for a 0.42 um by 20 um
# device at VDS of 0.1 V and 0.2 V once VGS passes about 0.6 V to 1 V (near
# lmax of its bin). That geometry is left out of every sweep, so all corners
# share one grid, and its table entries are NaN.
HOLES = {(0.42, 20.0)}

QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "vth", "vdsat")

# Drain current, threshold and vdsat of a PMOS come out negative. The
# tables hold magnitudes, so both devices read the same way.
MAGNITUDES = ("id", "vth", "vdsat")


@dataclass(frozen=True)
class Device:
    name: str
    subckt: str
    sign: int
    vsb: tuple


DEVICES = {
    "nfet_01v8": Device("nfet_01v8", "sky130_fd_pr__nfet_01v8", +1, (0.0, 0.3, 0.6)),
    "pfet_01v8": Device("pfet_01v8", "sky130_fd_pr__pfet_01v8", -1, (0.0,)),
}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(limits=LIMITS):
    with open(limits, "rb") as handle:
        entries = tomllib.load(handle).get("corner", [])
    if not entries:
        raise ValueError(f"{limits}: no [[corner]] entries")
    return {entry["name"]: Corner(entry["name"], entry["process"],
                                  float(entry["vdd"]), float(entry["temp"]))
            for entry in entries}


def table_path(corner, device, build=BUILD):
    return Path(build) / f"{corner}_{device}.npz"


def junctions(width):
    area = width * DIFFUSION
    perimeter = 2 * (width + DIFFUSION)
    return f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def drain_levels(corner):
    return LOW_VDS + (round(corner.vdd / 2, 4),)


def vgs_axis(corner):
    count = int(round(corner.vdd / VGS_STEP))
    return np.round(np.arange(count + 1) * VGS_STEP, 6)


def layout(device, corner):
    return [(w, l, d, b)
            for w in range(len(WIDTHS))
            for l in range(len(LENGTHS))
            if (WIDTHS[w], LENGTHS[l]) not in HOLES
            for d in range(len(drain_levels(corner)))
            for b in range(len(device.vsb))]


def instance(index):
    return f"xm{index}"


def probe(device, index, quantity):
    return f"@m.{instance(index)}.m{device.subckt}[{quantity}]"

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

DECK = """\
gm/ID sweep {device} {corner}
* ---------------------------------------------------------------------------
* sweep.sp  gm/ID sweep written by fumtrim.gmid
* ---------------------------------------------------------------------------
* Generated for corner {corner} ({process}, {vdd} V, {temp} C). Every
* geometry is repeated at each drain and bulk level, and all devices share
* the gate sweep. Sources sit at 0 V, so a pfet sees negative levels.

.lib {library} {process}
.temp {temp}

vg g 0 0
{sources}

{devices}

{saves}

.control
dc vg 0 {vgs_end} {vgs_step}
write {raw}
quit
.endc
.end
"""


def deck(device, corner, raw="sweep.raw"):
    sign = device.sign
    levels = drain_levels(corner)
    sources = [f"vd{d} d{d} 0 {sign * vds:g}" for d, vds in enumerate(levels)]
    sources += [f"vb{b} b{b} 0 {-sign * vsb + 0.0:g}" for b, vsb in enumerate(device.vsb)]

    devices, saves = [], []
    for index, (w, l, d, b) in enumerate(layout(device, corner)):
        width, length = WIDTHS[w], LENGTHS[l]
        devices.append(f"{instance(index)} d{d} g 0 b{b} {device.subckt} "
                       f"W={width:g} L={length:g} nf=1 {junctions(width)}")
        saves.append(".save " + " ".join(probe(device, index, q) for q in QUANTITIES))

    return DECK.format(device=device.name, corner=corner.name,
                       process=corner.process, vdd=f"{corner.vdd:g}",
                       temp=f"{corner.temp:g}", library=KIT_LIBRARY,
                       sources="\n".join(sources), devices="\n".join(devices),
                       saves="\n".join(saves), vgs_end=f"{sign * corner.vdd:g}",
                       vgs_step=f"{sign * VGS_STEP:g}", raw=raw)

# ---------------------------------------------------------------------------
# Raw file
# ---------------------------------------------------------------------------

def read_raw(path):
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", "replace").splitlines()

    fields, names, in_variables = {}, [], False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3:
                raise ValueError(f"{path}: unparsed variable line {line!r}")
            names.append(parts[1])
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()

    if "complex" in fields.get("Flags", ""):
        raise ValueError(f"{path}: complex data where real was expected")
    if "No. Variables" not in fields or "No. Points" not in fields:
        raise ValueError(f"{path}: header lacks the variable or point count")
    count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    if count != len(names):
        raise ValueError(f"{path}: {len(names)} variables listed, {count} declared")

    body = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if body.size != count * points:
        raise ValueError(f"{path}: {body.size} values, {count * points} expected")
    body = body.reshape(points, count)
    return {plain(name): body[:, k] for k, name in enumerate(names)}


def plain(name):
    # ngspice wraps a saved device parameter of current or voltage type in
    # i() or v(), so @m.x[id] comes back as i(@m.x[id]).
    name = name.lower()
    if name[:2] in ("i(", "v(") and name[2:3] == "@" and name.endswith(")"):
        return name[2:-1]
    return name

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


def collect(vectors, device, corner):
    # ngspice exits 0 when a sweep aborts on a convergence failure, so the
    # point count of every vector is what shows a failed run.
    axis = vgs_axis(corner)
    shape = (len(WIDTHS), len(LENGTHS), len(drain_levels(corner)),
             len(device.vsb), len(axis))
    tables = {q: np.full(shape, np.nan) for q in QUANTITIES}

    for index, place in enumerate(layout(device, corner)):
        for quantity in QUANTITIES:
            name = probe(device, index, quantity)
            if name not in vectors:
                raise ValueError(f"{device.name} {corner.name}: {name} not in the raw file")
            values = vectors[name]
            if values.size != axis.size:
                raise ValueError(f"{device.name} {corner.name}: {name} has "
                                 f"{values.size} points, {axis.size} expected")
            tables[quantity][place] = np.abs(values) if quantity in MAGNITUDES else values

    sweep = next((vectors[k] for k in ("v(v-sweep)", "v-sweep") if k in vectors), None)
    if sweep is None or not np.allclose(np.abs(sweep), axis, atol=1e-6):
        raise ValueError(f"{device.name} {corner.name}: sweep axis differs from the deck")
    swept = np.all(np.isfinite(tables["id"]), axis=(2, 3, 4))
    holes = {(WIDTHS[w], LENGTHS[l]) for w, l in zip(*np.nonzero(~swept))}
    if holes != HOLES:
        raise ValueError(f"{device.name} {corner.name}: missing or non-finite "
                         f"data at W, L = {sorted(holes - HOLES)}")
    return tables


def run(device, corner, build=BUILD):
    # Fresh run folder
    folder = Path(build) / "run" / f"{corner.name}_{device.name}"
    folder.mkdir(parents=True, exist_ok=True)
    target = table_path(corner.name, device.name, build)
    target.unlink(missing_ok=True)
    raw = folder / "sweep.raw"
    raw.unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "sweep.sp").write_text(deck(device, corner))

    # Simulate
    start = time.monotonic()
    with open(folder / "sweep.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    elapsed = time.monotonic() - start
    if result.returncode != 0 or not raw.exists():
        raise RuntimeError(f"ngspice failed for {corner.name} {device.name} "
                           f"(exit {result.returncode}), see {folder / 'sweep.log'}")

    # Tables
    tables = collect(read_raw(raw), device, corner)
    save_table(target, device.name, corner, WIDTHS, LENGTHS, drain_levels(corner),
               device.vsb, vgs_axis(corner), tables)
    raw.unlink()
    return target, elapsed


def save_table(target, device, corner, width, length, vds, vsb, vgs, tables):
    np.savez_compressed(
        target, device=device, corner=corner.name, process=corner.process,
        vdd=corner.vdd, temp=corner.temp, width=np.asarray(width, dtype=float),
        length=np.asarray(length, dtype=float), vds=np.asarray(vds, dtype=float),
        vsb=np.asarray(vsb, dtype=float), vgs=np.asarray(vgs, dtype=float), **tables)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fumtrim.gmid")
    parser.add_argument("--corner", action="append", help="corner name (repeatable)")
    parser.add_argument("--device", action="append", choices=sorted(DEVICES))
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--build", type=Path, default=BUILD)
    options = parser.parse_args(argv)

    known = corners()
    names = options.corner or list(known)
    unknown = [name for name in names if name not in known]
    if unknown:
        parser.error(f"unknown corner {', '.join(unknown)}")
    jobs = [(DEVICES[d], known[c]) for c in names for d in (options.device or DEVICES)]

    if not KIT_LIBRARY.exists():
        print(f"gmid: kit library {KIT_LIBRARY} not found", file=sys.stderr)
        return 1
    options.build.mkdir(parents=True, exist_ok=True)

    # Two runs at a time
    start = time.monotonic()
    failures = 0
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = {pool.submit(run, device, corner, options.build): (device, corner)
                   for device, corner in jobs}
        for future, (device, corner) in futures.items():
            try:
                target, elapsed = future.result()
                print(f"{corner.name:8s} {device.name:10s} {elapsed:6.1f} s  {target}")
            except Exception as error:
                failures += 1
                print(f"{corner.name:8s} {device.name:10s} FAILED  {error}", file=sys.stderr)

    print(f"{len(jobs) - failures} of {len(jobs)} tables in {time.monotonic() - start:.1f} s")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
