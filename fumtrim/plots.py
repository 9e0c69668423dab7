# ---------------------------------------------------------------------------
# plots.py  Datasheet plots from the committed plot tables
# ---------------------------------------------------------------------------

import argparse
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy as np  # noqa: E402

from fumtrim import plot_data, waves  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "comparator.toml"
LIMITS = ROOT / "signoff" / "comparator.limits.toml"

OFFSET_MAP_COLUMNS = ("corner", "vdd_v", "temp_c", "vcm_v", "sys_offset_mv",
                      "fold_gain", "mirror_margin_mv", "trip_above_x_mv")
CORNER_COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ss_hot": "tab:purple", "ff_hot": "tab:red"}
OTHER_COLOURS = ["tab:orange", "tab:brown", "tab:pink", "tab:gray", "tab:olive", "tab:cyan"]
TEMP_STYLES = ["-", "--", ":", "-."]
DPI = 100


# ---------------------------------------------------------------------------
# Shared
# ---------------------------------------------------------------------------

def corner_order(names):
    """Locked corners first in their usual order, any others after them."""
    known = [name for name in CORNER_COLOURS if name in names]
    return known + [name for name in names if name not in CORNER_COLOURS]


def colour(corner, seen):
    if corner in CORNER_COLOURS:
        return CORNER_COLOURS[corner]
    return OTHER_COLOURS[seen.index(corner) % len(OTHER_COLOURS)]


def row_bounds(path, name):
    """(min, max) of a [[spec]] row, either one None."""
    for spec in tomllib.loads(Path(path).read_text()).get("spec", []):
        if spec.get("name") == name:
            return spec.get("min"), spec.get("max")
    raise ValueError(f"{path}: no row named {name}")


def save(figure, path, title):
    figure.suptitle(title, fontsize=11)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


# ---------------------------------------------------------------------------
# Offset against common mode
# ---------------------------------------------------------------------------

def offset_map(source, target, title="Offset at code 16 against common mode, no mismatch"):
    rows = plot_data.read_table(source, OFFSET_MAP_COLUMNS, text_columns=("corner",))
    low, high = row_bounds(CONFIG, "sys_offset_mv")
    supplies = sorted({row["vdd_v"] for row in rows})
    temps = sorted({row["temp_c"] for row in rows})
    corners = list(dict.fromkeys(row["corner"] for row in rows))

    figure, axes = plt.subplots(1, len(supplies), figsize=(3.2 * len(supplies), 3.8), sharey=True, squeeze=False)
    for axis, vdd in zip(axes[0], supplies):
        for corner in corners:
            for index, temp in enumerate(temps):
                points = sorted((row["vcm_v"], row["sys_offset_mv"]) for row in rows
                                if row["corner"] == corner and row["vdd_v"] == vdd and row["temp_c"] == temp)
                if not points:
                    continue
                vcm, offset = zip(*points)
                axis.plot(vcm, offset, TEMP_STYLES[index % len(TEMP_STYLES)], marker=".",
                          color=colour(corner, corners), linewidth=1,
                          label=f"{corner}, {temp:g} C")
        for bound in (low, high):
            if bound is not None:
                axis.axhline(bound, color="black", linestyle="--", linewidth=0.8)
                axis.annotate(f"limit {bound:+g} mV", (0.02, bound), xycoords=("axes fraction", "data"),
                              xytext=(0, 3 if bound > 0 else -10), textcoords="offset points", fontsize=7)
        axis.set_title(f"VDD = {vdd:g} V", fontsize=10)
        axis.set_xlabel("Common mode (V)")
        axis.grid(alpha=0.3)
    span = max(abs(bound) for bound in (low, high) if bound is not None)
    largest = max(abs(row["sys_offset_mv"]) for row in rows)
    axes[0][0].set_ylim(-1.2 * max(span, largest), 1.2 * max(span, largest))
    axes[0][0].set_ylabel("Offset (mV)")
    handles, labels = axes[0][-1].get_legend_handles_labels()
    axes[0][-1].legend(handles, labels, fontsize=6, ncol=2, loc="lower right")
    save(figure, target, title)


# ---------------------------------------------------------------------------
# Wake-up waveform
# ---------------------------------------------------------------------------

def wake_time(time_us, pd_v, out_v, vdd_v):
    """Time from PD falling through half the supply to OUT's last crossing of it."""
    half = vdd_v / 2
    falls = [c.position for c in waves.crossings(time_us, pd_v, half) if c.direction < 0]
    if len(falls) != 1:
        raise ValueError(f"PD falls through half the supply {len(falls)} times, not once")
    after = [c.position for c in waves.crossings(time_us, out_v, half) if c.position > falls[0]]
    if not after:
        raise ValueError("OUT never crosses half the supply after PD falls")
    return after[-1] - falls[0]


def wakeup(source, target, title="Wake-up from power-down"):
    rows = plot_data.read_table(source, plot_data.WAVE_COLUMNS)
    columns = {name: np.array([row[name] for row in rows]) for name in plot_data.WAVE_COLUMNS}
    time_us = columns["time_us"]
    vdd = float(np.median(columns["vdd_v"]))
    taken = wake_time(time_us, columns["pd_v"], columns["out_v"], vdd)

    _, limit = row_bounds(CONFIG, "wakeup_trimmed")

    figure, axes = plt.subplots(3, 1, figsize=(6.4, 5.2), sharex=True, gridspec_kw={"height_ratios": [1, 2, 2]})
    traces = (("pd_v", "PD (V)", "tab:gray"), ("dl_v", "DL (V)", "tab:blue"), ("out_v", "OUT (V)", "tab:red"))
    for axis, (name, label, shade) in zip(axes, traces):
        axis.plot(time_us, columns[name], color=shade, linewidth=1.2)
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
    axes[2].axhline(vdd / 2, color="black", linestyle=":", linewidth=0.8)
    pd_fall = time_us[np.argmax(columns["pd_v"] < vdd / 2)]
    axes[2].axvline(pd_fall + taken, color="black", linestyle="--", linewidth=0.8)
    axes[2].annotate(f"valid {taken:.2f} us after PD falls", (pd_fall + taken, vdd / 2),
                     xytext=(-6, 8), textcoords="offset points", ha="right", fontsize=8)
    axes[2].axvline(pd_fall + limit, color="black", linestyle=":", linewidth=0.8)
    axes[2].annotate(f"limit {limit:g} us", (pd_fall + limit, vdd / 2), xytext=(4, -14),
                     textcoords="offset points", fontsize=8)
    axes[2].set_xlabel("Time (us)")
    axes[2].set_xlim(time_us[0] - 0.2, time_us[-1])
    save(figure, target, title)


# ---------------------------------------------------------------------------
# Delay against overdrive
# ---------------------------------------------------------------------------

def overdrive(source, target, title="Delay against overdrive, 0.9 V common mode"):
    rows = plot_data.read_table(source, plot_data.OVERDRIVE_COLUMNS, text_columns=("corner",),
                                optional=plot_data.FIT_COLUMNS)
    fitted = plot_data.FIT_COLUMNS[0] in rows[0]
    corners = corner_order(list(dict.fromkeys(row["corner"] for row in rows)))
    ticks = sorted({row["overdrive_mv"] for row in rows})

    figure, axes = plt.subplots(1, 2, figsize=(8.0, 3.8), sharey=True)
    for axis, edge in zip(axes, ("rise", "fall")):
        for corner in corners:
            own = sorted((row for row in rows if row["corner"] == corner), key=lambda row: row["overdrive_mv"])
            overdrives = np.array([row["overdrive_mv"] for row in own])
            delays = np.array([row[f"tpd_{edge}_us"] for row in own])
            shade = colour(corner, corners)
            axis.plot(overdrives, delays, "o", color=shade, markersize=4, label=corner)
            if fitted:
                t0, q = own[0][f"t0_{edge}_us"], own[0][f"q_{edge}_mv_us"]
                span = np.geomspace(overdrives.min(), overdrives.max(), 60)
                axis.plot(span, t0 + q / span, "-", color=shade, linewidth=0.9)
        axis.set_xscale("log")
        axis.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
        axis.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
        axis.set_title("Rising OUT" if edge == "rise" else "Falling OUT", fontsize=10)
        axis.set_xlabel("Overdrive (mV)")
        axis.grid(alpha=0.3, which="both")
    axes[0].set_ylabel("Delay (us)")
    axes[0].set_ylim(bottom=0)
    axes[1].legend(fontsize=8, title="points, fit t0 + q/Vod" if fitted else None, title_fontsize=7)
    save(figure, target, title)


# ---------------------------------------------------------------------------
# Trimmed offset histogram
# ---------------------------------------------------------------------------

TRIM_PANELS = (("vos_trim_mv", "offset_trimmed", "At 0.9 V, 1.8 V and 27 C"),
               ("vos_trim_all_mv", "offset_trimmed_corners", "Largest of 0.1 V, 0.9 V and VDD - 0.1 V"))


def trim_histogram(source, target, title="Offset after trim"):
    rows = plot_data.read_table(source, plot_data.TRIM_COLUMNS, text_columns=("figure", "condition"))
    unknown = {row["figure"] for row in rows} - {panel[0] for panel in TRIM_PANELS}
    if unknown:
        raise ValueError(f"{source}: unknown figures {', '.join(sorted(unknown))}")
    panels = [panel for panel in TRIM_PANELS if any(row["figure"] == panel[0] for row in rows)]
    conditions = list(dict.fromkeys(row["condition"] for row in rows))
    corners = list(dict.fromkeys(condition.split()[0] for condition in conditions))

    figure, axes = plt.subplots(1, len(panels), figsize=(4.0 * len(panels), 3.6), squeeze=False)
    for axis, (name, row_name, heading) in zip(axes[0], panels):
        _, limit = row_bounds(LIMITS, row_name)
        own = [row for row in rows if row["figure"] == name]
        top = max(limit, max(row["value_mv"] for row in own)) * 1.05
        bins = np.linspace(0, top, 22)
        groups = [[row["value_mv"] for row in own if row["condition"] == condition] for condition in conditions]
        present = [(condition, values) for condition, values in zip(conditions, groups) if values]
        axis.hist([values for _, values in present], bins=bins, stacked=True, edgecolor="white", linewidth=0.5,
                  color=[colour(condition.split()[0], corners) for condition, _ in present],
                  label=[f"{condition} ({len(values)})" for condition, values in present])
        axis.axvline(limit, color="black", linestyle="--", linewidth=0.8)
        axis.annotate(f"limit {limit:g} mV", (limit, 0), xytext=(-4, 4), textcoords="offset points",
                      rotation=90, ha="right", va="bottom", fontsize=8)
        axis.set_title(heading, fontsize=10)
        axis.set_xlabel("|Offset| (mV)")
        axis.set_ylabel("Samples")
        axis.legend(fontsize=8)
        axis.grid(alpha=0.3)
    save(figure, target, title)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

PLOTS = {"offset-map": offset_map, "wakeup": wakeup, "overdrive": overdrive, "trim": trim_histogram}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fumtrim.plots")
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("source", help="plot table (CSV)")
    parser.add_argument("target", help="PNG written")
    parser.add_argument("--title", help="title in place of the plot's own")
    args = parser.parse_args(argv)

    options = {"title": args.title} if args.title else {}
    try:
        PLOTS[args.plot](args.source, args.target, **options)
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print(f"plots: wrote {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
