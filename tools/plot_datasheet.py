#!/usr/bin/env python3
"""Datasheet plots and their figures from one signoff run of the column."""

import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib import ticker
import numpy as np

from moorbus import events as ev
from moorbus import model, post
from moorbus.model_bench import ARRIVALS
from moorbus.waves import WaveError, crossings, load

NS = 1e-9
CORNERS = ("typ", "slow", "fast")
COLOURS = {"typ": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
MARKERS = {"typ": "o", "slow": "s", "fast": "^"}
STAR_NUDGE = {"typ": 1.0, "slow": 0.96, "fast": 1.04}

LIMITS = ROOT / "signoff" / "moorbus.limits.toml"
EVENT_WINDOW_NS = (-5.0, 50.0)

# Model runs, limited by count
SEED = 1
RATES = [1, 1.5, 2, 3, 5, 7, 10, 15, 20, 30, 50, 70, 100]
RATE_ARRIVALS = 10000
PPM_SLOT_NS = 4.0
PPM_SLOTS = 16
PPM_SYMBOLS = 4000
PPM_PHOTONS = [0.5, 0.7, 1, 1.5, 2, 3, 5, 7, 10, 15, 20]
PPM_BACKGROUNDS = [0, 1, 10]

WIDTH_IN = 8.0
DPI = 100

FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)$")


class PlotError(RuntimeError):
    pass


def spec_limit(name, path=LIMITS):
    """Upper limit of one spec entry in the limits file."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"cannot read limits {path}: {error}") from None
    for entry in data.get("spec", []):
        if entry.get("name") == name:
            value = entry.get("max")
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise PlotError(f"{name} in {path} has no numeric max")
            return float(value)
    raise PlotError(f"no spec {name} in {path}")


# Run folder

def corner_folders(run):
    """Pattern and model folders of every corner; any missing folder or file stops the plots."""
    run = Path(run)
    if not run.is_dir():
        raise PlotError(f"run folder {run} is missing")
    folders = {}
    missing = []
    for corner in CORNERS:
        pattern = run / "spec" / "pattern" / corner
        bench = run / "spec" / "model" / corner
        for path in (pattern / "pattern.txt", pattern / "cells.spice", bench / "parameters.json",
                     bench / "command.log", bench / "cells.spice"):
            if not path.is_file():
                missing.append(str(path))
        folders[corner] = (pattern, bench)
    if missing:
        raise PlotError("missing from the run: " + ", ".join(missing))
    return folders


def shown(path):
    """Path relative to the working folder where it lies inside it."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(path)


def run_roots(folders, side):
    """Run folders that really hold the pattern (side 0) or model (side 1) data.

    The corner folders are resolved first, so a run put together from links names
    the runs that made its data rather than the folder of links.
    """
    roots = []
    for pair in folders.values():
        root = shown(pair[side].resolve().parents[2])
        if root not in roots:
            roots.append(root)
    return ", ".join(roots)


def netlist_source(folder):
    """Which blocks the run simulated from extracted layout, read from its cells.spice."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    text = path.read_text()
    if not text.startswith("* The cells of bench"):
        raise PlotError(f"{path} does not start with the signoff cell header")
    extracted = re.findall(r"(?m)^\*\s*(\w+), extracted by", text)
    if not extracted:
        return "schematic"
    return f"{', '.join(extracted)} from extracted layout, rest schematic"


def bench_figures(path):
    """name = value lines of a command bench log; notes are passed over, any other line is refused."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("note:"):
            continue
        found = FIGURE_LINE.match(text)
        if not found:
            raise PlotError(f"{path}:{number}: unexpected line {text[:80]!r}")
        try:
            value = float(found[2])
        except ValueError:
            raise PlotError(f"{path}:{number}: {found[1]} = {found[2]} is not a number") from None
        if not math.isfinite(value):
            raise PlotError(f"{path}:{number}: {found[1]} is not finite")
        figures[found[1]] = value
    return figures


def arrival_span_ns(path):
    """Count and span of the arrival file, the span from the line that the model's draw command writes."""
    arrivals = model.load_arrivals(path)
    found = re.search(r"(?m)^#.*\barrivals over ([0-9.eE+-]+) ns", Path(path).read_text())
    if not found:
        raise PlotError(f"{path} does not state the span of its arrivals")
    span = float(found[1])
    if not math.isfinite(span) or span <= 0:
        raise PlotError(f"{path} states a span of {found[1]} ns")
    return len(arrivals), span


def column_point(folder, arrivals=ARRIVALS):
    """Incident and detected rates in Mcount/s of the model bench's transistor run, and the model's on the same arrivals."""
    figures = bench_figures(Path(folder) / "command.log")
    missing = [n for n in ("column_detected", "detected") if n not in figures]
    if missing:
        raise PlotError(f"{folder}/command.log has no {', '.join(missing)}")
    for name in ("column_detected", "detected"):
        if figures[name] < 0 or figures[name] != int(figures[name]):
            raise PlotError(f"{folder}/command.log: {name} = {figures[name]} is not a count")
    count, span = arrival_span_ns(arrivals)
    to_rate = 1e3 / span
    return {
        "incident": count * to_rate,
        "column": figures["column_detected"] * to_rate,
        "model": figures["detected"] * to_rate,
        "arrivals": count,
        "span_ns": span,
        "column_detected": int(figures["column_detected"]),
        "model_detected": int(figures["detected"]),
    }


# Pattern measurements

def lone_avalanches(waves):
    """Lone avalanches of the pattern with the start of the next group, in time order."""
    lone = ev.lone(ev.groups(ev.avalanches(waves)), waves.end)
    if not lone:
        raise PlotError("the pattern holds no lone avalanche")
    return lone


def positions(waves):
    """Dead time and avalanche-to-edge delay in ns of each pixel's lone avalanche, measured as the pattern bench does."""
    vdd, vddh = ev.supply_levels(waves)
    dead, edge, notes = {}, {}, []
    for avalanche, stop in lone_avalanches(waves):
        pixel = avalanche.pixel
        if pixel in dead:
            raise PlotError(f"pixel {pixel} fires alone more than once in the pattern")
        time, back = ev.dead_time(waves, vddh, avalanche, stop, post.LINES)
        if not back:
            notes.append(f"pixel {pixel} has not recovered before the next avalanche, so its dead time is the gap to it")
        delay = ev.edge_delay(waves, vdd, avalanche, stop)
        if delay is None:
            raise PlotError(f"no receiver edge after pixel {pixel} fires")
        dead[pixel] = time / NS
        edge[pixel] = delay / NS
    missing = [k for k in range(16) if k not in dead]
    if missing:
        raise PlotError(f"pixels {missing} never fire alone in the pattern")
    return dead, edge, notes


def worst(values):
    """Largest value and the pixel that has it."""
    pixel = max(values, key=lambda k: values[k])
    return values[pixel], pixel


def first_after(waves, name, level, direction, start, stop):
    found = crossings(waves.time, waves[name], level, direction, start, stop)
    if not found:
        kind = "rises" if direction > 0 else "falls"
        raise PlotError(f"{name} never {kind} through {level:.2f} V within {(stop - start) / NS:.1f} ns of the avalanche")
    return found[0]


def event_timing(waves):
    """Times in ns after the first lone avalanche of its edges along the event path."""
    vdd, vddh = ev.supply_levels(waves)
    avalanche, stop = lone_avalanches(waves)[0]
    start = avalanche.time
    nrech_fall = first_after(waves, "nrech", vdd / 2, -1, start, stop)
    far_fall = first_after(waves, "nrech_h_far", vddh / 2, -1, start, stop)
    times = {
        "out": first_after(waves, "out", vdd / 2, 1, start, stop),
        "strobe": first_after(waves, "strobe", vdd / 2, 1, start, stop),
        "event": first_after(waves, "event", vdd / 2, 1, start, stop),
        "nrech_fall": nrech_fall,
        "nrech_h_far_fall": far_fall,
        "nrech_rise": first_after(waves, "nrech", vdd / 2, 1, nrech_fall, stop),
        "nrech_h_far_rise": first_after(waves, "nrech_h_far", vddh / 2, 1, far_fall, stop),
    }
    timing = {name: (t - start) / NS for name, t in times.items()}
    dead, back = ev.dead_time(waves, vddh, avalanche, stop, post.LINES)
    if not back:
        raise PlotError(f"pixel {avalanche.pixel} has not recovered before the next avalanche")
    timing["dead"] = dead / NS
    return avalanche, stop, timing


# Plots

def caption(figure, text):
    figure.text(0.01, 0.005, text, fontsize=7, color="0.35", ha="left", va="bottom")


def plot_event(waves, avalanche, timing, path, label):
    vdd, _ = ev.supply_levels(waves)
    k = avalanche.pixel
    before, after = EVENT_WINDOW_NS
    inside = (waves.time >= avalanche.time + before * NS) & (waves.time <= avalanche.time + after * NS)
    t = (waves.time[inside] - avalanche.time) / NS
    clock = [(e - avalanche.time) / NS for e in crossings(waves.time, waves["clock"], vdd / 2, 1)]
    clock = [e for e in clock if before <= e <= after]

    panels = [
        ("pixel", [(f"trigger{k}", "trigger"), (f"spad{k}", f"spad{k}")]),
        ("VDDH lines", [("nout_far", "nout"), ("nrech_h_far", "nrech_h")]),
        ("receiver", [("out", "out"), ("strobe", "strobe")]),
        ("logic", [("nrech", "nrech"), ("event", "event")]),
    ]
    figure, axes = plt.subplots(len(panels), 1, sharex=True, figsize=(WIDTH_IN, 6.6), dpi=DPI)
    for ax, (title, traces) in zip(axes, panels):
        for edge in clock:
            ax.axvline(edge, color="0.8", lw=0.6, zorder=0)
        ax.axvline(timing["dead"], color="k", ls="--", lw=0.8, zorder=0)
        for name, legend in traces:
            ax.plot(t, waves[name][inside], lw=1.1, label=legend)
        ax.set_ylabel(f"{title} (V)")
        ax.legend(loc="center right", fontsize=7, frameon=False)
        ax.grid(axis="y", color="0.92")
    axes[-1].set_xlabel(f"time after pixel {k}'s avalanche (ns); grey: clock rising edges, dashed: end of dead time")
    axes[-1].set_xlim(before, after)
    axes[0].set_title(f"One lone event at typ: out +{timing['out']:.2f} ns, strobe +{timing['strobe']:.2f} ns, "
                      f"dead time {timing['dead']:.1f} ns", fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    caption(figure, label)
    figure.savefig(path)
    plt.close(figure)


def plot_positions(measured, limits, path, label):
    figure, (dead_ax, edge_ax) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH_IN, 5.6), dpi=DPI)
    pixels = np.arange(16)
    for corner, (dead, edge, _) in measured.items():
        style = dict(color=COLOURS[corner], marker=MARKERS[corner], ms=4, lw=1, label=corner)
        dead_ax.plot(pixels, [dead[k] for k in pixels], **style)
        edge_ax.plot(pixels, [edge[k] for k in pixels], **style)
    dead_limit, edge_limit = limits
    dead_ax.axhline(dead_limit, color="k", ls="--", lw=1, label=f"limit {dead_limit:g} ns")
    edge_ax.axhline(edge_limit, color="k", ls="--", lw=1, label=f"limit {edge_limit:g} ns")
    dead_ax.set_ylim(0, 1.1 * max([dead_limit] + [max(d.values()) for d, _, _ in measured.values()]))
    edge_ax.set_ylim(0, 1.1 * max([edge_limit] + [max(e.values()) for _, e, _ in measured.values()]))
    dead_ax.set_ylabel("dead time (ns)")
    edge_ax.set_ylabel("avalanche to out (ns)")
    edge_ax.set_xlabel("pixel position (0 nearest the receivers)")
    edge_ax.set_xticks(pixels)
    for ax in (dead_ax, edge_ax):
        ax.grid(color="0.92")
        ax.legend(loc="lower right", fontsize=7, ncol=4, frameon=False)
    dead_ax.set_title("Dead time and edge delay by position, pattern bench", fontsize=10)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    caption(figure, label + "\nPixel k fires 61 ns after pixel k - 1, so the clock phase moves 1 ns per pixel "
            "and the dead time follows the phase (4 ns cycle) as well as the position.")
    figure.savefig(path)
    plt.close(figure)


def decade_ticks(axis):
    axis.set_major_locator(ticker.LogLocator(subs=(1.0, 2.0, 5.0)))
    axis.set_major_formatter(ticker.FormatStrFormatter("%g"))
    axis.set_minor_formatter(ticker.NullFormatter())


def plot_rate(curves, points, path, label):
    figure, (ax, ratio_ax) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH_IN, 6.4), dpi=DPI,
                                          gridspec_kw={"height_ratios": (2.2, 1)})
    span = np.logspace(0, 2, 100)
    ax.plot(span, span, color="0.7", lw=0.8, label="no loss")
    ratio_ax.axhline(1.0, color="0.5", lw=0.8)
    for corner, curve in curves.items():
        colour = COLOURS[corner]
        tau_us = curve["dead_ns"] * 1e-3
        incident = np.array(curve["incident"])
        ax.plot(incident, curve["detected"], color=colour, marker=MARKERS[corner], ms=4, lw=0,
                label=f"{corner}: model")
        ax.plot(span, model.nonparalysable(span, tau_us), color=colour, ls="--", lw=1,
                label=f"{corner}: r/(1 + r tau), tau = {curve['dead_ns']:.1f} ns")
        ratio_ax.plot(incident, np.array(curve["detected"]) / model.nonparalysable(incident, tau_us), color=colour,
                      marker=MARKERS[corner], ms=4, lw=0.8)

        # The corners' column points coincide, so each is nudged along x to stay visible
        point = points[corner]
        nudged = point["incident"] * STAR_NUDGE[corner]
        star = dict(color=colour, marker="*", ms=11, mec="k", mew=0.6, lw=0)
        ax.plot(nudged, point["column"], **star,
                label=f"{corner}: transistor column, {point['arrivals']} arrivals in {point['span_ns'] / 1e3:g} us")
        ratio_ax.plot(nudged, point["column"] / model.nonparalysable(point["incident"], tau_us), **star)
    for axis in (ax, ratio_ax):
        axis.set_xscale("log")
        axis.grid(which="both", color="0.92")
    ax.set_yscale("log")
    ax.set_xlim(1, 100)
    ax.set_ylim(0.8, 100)
    ax.set_ylabel("detected rate (Mcount/s)")
    ratio_ax.set_ylabel("detected / r/(1 + r tau)")
    ratio_ax.set_xlabel("incident rate r (Mcount/s)")
    decade_ticks(ratio_ax.xaxis)
    decade_ticks(ax.yaxis)
    ax.legend(fontsize=7, loc="upper left", ncol=1, frameon=False)
    ax.set_title("Detected against incident rate", fontsize=10)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    caption(figure, label)
    figure.savefig(path)
    plt.close(figure)


def plot_ppm(errors, dead_ns, path, label):
    figure, ax = plt.subplots(figsize=(WIDTH_IN, 5.2), dpi=DPI)
    floor = 1.0 / PPM_SYMBOLS
    for background, values in errors.items():
        photons = np.array(PPM_PHOTONS)
        error = np.array(values)
        line, = ax.plot(photons, np.where(error > 0, error, np.nan), marker="o", ms=4, lw=1,
                        label=f"background {background:g} Mcount/s")
        zero = error == 0
        if zero.any():
            ax.plot(photons[zero], np.full(zero.sum(), floor), marker="v", ms=6, lw=0, color=line.get_color())
    if any(0 in values for values in errors.values()):
        ax.axhline(floor, color="0.7", lw=0.8, ls=":", label=f"1 in {PPM_SYMBOLS} symbols (triangles: no error seen)")
    ax.set_xscale("log")
    ax.set_yscale("log")
    ax.set_xlabel("signal photons per slot (mean)")
    ax.set_ylabel("slot error probability")
    decade_ticks(ax.xaxis)
    decade_ticks(ax.yaxis)
    ax.grid(which="both", color="0.92")
    ax.legend(fontsize=8, frameon=False)
    ax.set_title(f"PPM slot error, {PPM_SLOTS} slots of {PPM_SLOT_NS:g} ns ({PPM_SLOTS * PPM_SLOT_NS:g} ns symbols), "
                 "model at typ", fontsize=10)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    caption(figure, label + f"\nThe floor at high signal is set by the {dead_ns:.0f} ns dead time: "
            "an event late in one symbol leaves the first slots of the next one blind.")
    figure.savefig(path)
    plt.close(figure)


# Model predictions

def rate_curve(parameters, cycles):
    rng = np.random.default_rng(SEED)
    detected = []
    for rate in RATES:
        span_ns = RATE_ARRIVALS / (rate * 1e-3)
        arrivals = model.draw_arrivals(rng, RATE_ARRIVALS, 0.0, span_ns)
        result = model.simulate(arrivals, parameters, cycles, SEED)
        detected.append(len(result.events) / span_ns * 1e3)
    return {"incident": list(RATES), "detected": detected, "dead_ns": model.dead_time(parameters, cycles)}


def ppm_errors(parameters, cycles):
    rng = np.random.default_rng(SEED)
    errors = {}
    for background in PPM_BACKGROUNDS:
        values = []
        for photons in PPM_PHOTONS:
            chosen, arrivals = model.ppm_stream(rng, PPM_SLOT_NS, PPM_SLOTS, photons / PPM_SLOT_NS,
                                                background * 1e-3, PPM_SYMBOLS)
            result = model.simulate(arrivals, parameters, cycles, SEED)
            wrong, empty = model.slot_errors(result.events, chosen, PPM_SLOT_NS, PPM_SLOTS)
            values.append((wrong + empty) / PPM_SYMBOLS)
        errors[background] = values
    return errors


# Main

def run_plots(run, outdir, stream=None):
    stream = stream or sys.stdout
    folders = corner_folders(run)

    # Inputs, all read before anything is drawn
    patterns = {corner: load(pattern / "pattern.txt") for corner, (pattern, _) in folders.items()}
    parameters = {}
    for corner, (_, bench) in folders.items():
        parameters[corner] = model.load_parameters(bench / "parameters.json")
        if parameters[corner].corner != corner:
            raise PlotError(f"{bench}/parameters.json is for corner {parameters[corner].corner}")
    points = {corner: column_point(bench) for corner, (_, bench) in folders.items()}
    sources = {corner: [netlist_source(folder) for folder in pair] for corner, pair in folders.items()}
    pattern_source, bench_source = sources["typ"]
    cycles = model.read_cycles()
    limits = spec_limit("dead_time"), spec_limit("edge_delay")
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)

    pattern_runs = run_roots(folders, 0)
    bench_runs = run_roots(folders, 1)
    print(f"datasheet figures from run {run}", file=stream)
    print(f"pattern data from {pattern_runs}, model bench data from {bench_runs}", file=stream)

    # Event
    typ = patterns["typ"]
    avalanche, _, timing = event_timing(typ)
    plot_event(typ, avalanche, timing, outdir / "datasheet_event.png",
               f"Run {pattern_runs}, spec/pattern/typ: transistor column ({pattern_source}).")
    print(f"event at typ, pixel {avalanche.pixel} fires at {avalanche.time / NS:.1f} ns; times after it in ns:",
          file=stream)
    for name, value in timing.items():
        print(f"  {name:18s} {value:8.3f}", file=stream)

    # Position
    measured = {corner: positions(waves) for corner, waves in patterns.items()}
    plot_positions(measured, limits, outdir / "datasheet_position.png",
                   f"Run {pattern_runs}, spec/pattern/{{typ,slow,fast}}: transistor column ({pattern_source}).")
    print("position: dead time and avalanche-to-out delay in ns by pixel", file=stream)
    print("  pixel " + " ".join(f"{c + '_dead':>9s} {c + '_edge':>9s}" for c in measured), file=stream)
    for k in range(16):
        print(f"  {k:5d} " + " ".join(f"{d[k]:9.2f} {e[k]:9.3f}" for d, e, _ in measured.values()), file=stream)
    for corner, (dead, edge, notes) in measured.items():
        dead_worst, dead_pixel = worst(dead)
        edge_worst, edge_pixel = worst(edge)
        print(f"  {corner}: worst dead time {dead_worst:.2f} ns at pixel {dead_pixel}, "
              f"worst edge {edge_worst:.3f} ns at pixel {edge_pixel}, "
              f"edge spread {(max(edge.values()) - min(edge.values())) * 1e3:.1f} ps", file=stream)
        for note in notes:
            print(f"  {corner} note: {note}", file=stream)

    # Rate
    curves = {corner: rate_curve(parameters[corner], cycles) for corner in CORNERS}
    plot_rate(curves, points, outdir / "datasheet_rate.png",
              f"Run {bench_runs}.\nModel with spec/model/<corner>/parameters.json, {RATE_ARRIVALS} arrivals a rate, "
              f"seed {SEED}.\nStars: the model bench's transistor column ({bench_source}), "
              "slow and fast nudged 4% apart in r.")
    print(f"rate in Mcount/s, model with {RATE_ARRIVALS} arrivals a rate, seed {SEED}", file=stream)
    print("  incident " + " ".join(f"{c:>8s} {c + '_r/(1+rt)':>14s}" for c in curves), file=stream)
    for index, rate in enumerate(RATES):
        cells = " ".join(f"{curves[c]['detected'][index]:8.3f} "
                         f"{model.nonparalysable(rate, curves[c]['dead_ns'] * 1e-3):14.3f}" for c in curves)
        print(f"  {rate:8g} {cells}", file=stream)
    for corner in CORNERS:
        point = points[corner]
        print(f"  {corner}: model dead time {curves[corner]['dead_ns']:.2f} ns; transistor column "
              f"{point['column_detected']} of {point['arrivals']} arrivals over {point['span_ns']:g} ns "
              f"({point['incident']:.2f} to {point['column']:.2f} Mcount/s), model {point['model_detected']} "
              f"({point['model']:.2f} Mcount/s)", file=stream)

    # PPM
    errors = ppm_errors(parameters["typ"], cycles)
    plot_ppm(errors, curves["typ"]["dead_ns"], outdir / "datasheet_ppm.png",
             f"Run {run_roots({'typ': folders['typ']}, 1)}: model with spec/model/typ/parameters.json, {PPM_SYMBOLS} symbols a point, seed {SEED}.")
    print(f"ppm slot error at typ, {PPM_SLOTS} slots of {PPM_SLOT_NS:g} ns, {PPM_SYMBOLS} symbols a point, "
          f"seed {SEED}", file=stream)
    print("  photons " + " ".join(f"{f'bg {b:g}':>9s}" for b in errors), file=stream)
    for index, photons in enumerate(PPM_PHOTONS):
        print(f"  {photons:7g} " + " ".join(f"{errors[b][index]:9.2e}" for b in errors), file=stream)

    for name in ("event", "position", "rate", "ppm"):
        print(f"wrote {outdir / f'datasheet_{name}.png'}", file=stream)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: plot_datasheet.py RUN OUTDIR", file=sys.stderr)
        return 2
    try:
        run_plots(Path(argv[0]), Path(argv[1]))
    except (PlotError, WaveError, model.ModelError, OSError, json.JSONDecodeError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
