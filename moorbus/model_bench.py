"""Model benches: block runs give the model its parameters, then the column and the model replay the same arrivals,
or the model alone gives its dead time."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import events as ev
from . import model, post
from .waves import WaveError, crossings, load

ROOT = Path(__file__).resolve().parents[1]
TEMPLATES = ROOT / "benches" / "model"
NOISE_DECK = ROOT / "benches" / "noise.sp"
LOGIC_WRAPPER = ROOT / "benches" / "lib" / "column_logic.spice"
LOGIC_IMAGE = ROOT / "build" / "column_fsm"
ARRIVALS = ROOT / "tests" / "cases" / "arrivals.csv"
RTL = ROOT / "rtl" / "column_fsm.sv"
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

NS = 1e-9
PIXELS = (0, 15)
LINES = ["nout_far"] + [f"na{j}_far" for j in range(4)] + [f"nab{j}_far" for j in range(4)]
OUTPUTS = ["out"] + [f"a{j}" for j in range(4)] + [f"ab{j}" for j in range(4)]
RUN_TAIL_NS = 50.0
TRIGGER_EDGE_NS = 0.05
TRIGGER_WIDTH_NS = 0.25
TRIGGER_TOLERANCE_NS = 0.005

# The analog copy of the clock crosses VDD/2 about 50 ps after the digital edge,
# which is where the model steps.
CLOCK_TOLERANCE_NS = 0.2

# MR has started to charge a fired cathode once it is this far above its level at the
# clock edge that starts RECHARGE. The cathode creeps up through MQ by about 1 mV/ns
# before that, so 20 mV is clear of the creep and still early in the charge.
MR_ONSET_V = 0.02

PLACEHOLDER = re.compile(r"\$(ROOT|PDK_ROOT|RUN_STOP|SIGNOFF_[A-Z]+)\b")
NGSPICE_TROUBLE = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|no such vector|is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open input file|Message: .*(failed to|cannot open|mismatched)|"
    r"^Too (few|many) parameters for subcircuit|^\s*\.?meas(ure)?\s+\w+\s+\S+.*failed!|^\s*error: measure",
    re.M,
)

PARAMETER_FIGURES = [
    "clock_period_ns", "clock_first_edge_ns",
    "edge_ns_0", "edge_ns_15", "address_ns_0", "address_ns_15", "strobe_ns_0", "strobe_ns_15",
    "jitter_ps", "nrech_fall_ns", "nrech_rise_ns", "rearm_ns", "idle_ns", "lines_ns", "hold_ns",
]
FIGURES = ["detected", "column_detected", "count_diff", "dead_ns"] + PARAMETER_FIGURES
TIMING_FIGURES = ["dead_ns"] + [name for name in PARAMETER_FIGURES if name != "jitter_ps"]


class BenchError(RuntimeError):
    pass


# Deck text

def spice_number(text):
    suffixes = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"'{text}' is not a SPICE number")
    return float(match[1]) * suffixes.get(match[2], 1.0)


def read_clock(text):
    """Period and first rising edge in ns of the bench clock in the logic wrapper's text."""
    frequencies = re.findall(r"freq_array\s*=\s*\[([^\]]*)\]", text)
    if len(frequencies) != 1:
        raise BenchError(f"{len(frequencies)} clock frequency arrays in the logic wrapper, one expected")
    values = {spice_number(f) for f in frequencies[0].split()}
    if len(values) != 1:
        raise BenchError("the bench clock's frequency is not constant")
    first = re.findall(r"(?m)^\s*\+.*\bfirst_edge\s*=\s*(\S+)", text)
    if len(first) != 1:
        raise BenchError(f"{len(first)} first_edge defaults in the logic wrapper, one expected")
    return 1.0 / values.pop() / NS, spice_number(first[0]) / NS


def localize_wrapper(text, root):
    """The logic wrapper with its image at ./column_fsm, which the bench links into the run folder.

    ngspice lowers the case of the d_cosim path, so the path must be relative and lower case.
    """
    image = '"$ROOT/build/column_fsm"'
    if image not in text:
        raise BenchError("the logic wrapper does not name $ROOT/build/column_fsm")
    return text.replace(image, '"./column_fsm"').replace("$ROOT", str(root))


def fill(template, values):
    """The template with every $NAME placeholder replaced; a placeholder left over is refused."""
    text = PLACEHOLDER.sub(lambda m: str(values[m[1]]) if m[1] in values else m[0], template)
    left = sorted(set(PLACEHOLDER.findall(text)))
    if left:
        raise BenchError(f"no value for {', '.join('$' + n for n in left)} in the deck")
    return text


def noise_deck(text, header, netlist, root):
    """benches/noise.sp with the corner's header and netlist after its title line, in place of its column schematic."""
    lines = text.splitlines()
    if len(lines) < 2 or lines[0].startswith((".", "*")):
        raise BenchError("the noise deck has no title line")
    # The netlist holds the column macro, so the deck's own copy of its schematic goes
    body = "\n".join(line for line in lines[1:] if line.split() != [".include", "$ROOT/column/column.spice"])
    body = body.replace("$ROOT", str(root))
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def trigger_sources(arrivals):
    """One PWL trigger per pixel, each pulse crossing 0.5 at its arrival time."""
    times = {k: [] for k in range(16)}
    for arrival in arrivals:
        if arrival.pixel not in times:
            raise BenchError(f"pixel {arrival.pixel} is outside the column")
        times[arrival.pixel].append(float(arrival.time_ns))
    half = TRIGGER_EDGE_NS / 2
    lines = []
    for pixel, pulses in times.items():
        if not pulses:
            lines.append(f"vtrigger{pixel} trigger{pixel} 0 0")
            continue
        points = ["0 0"]
        last = 0.0
        for t in sorted(pulses):
            start = t - half
            if start <= last:
                raise BenchError(f"arrival at {t} ns on pixel {pixel} overlaps the pulse before it")
            points += [f"{start:.4f}n 0", f"{t + half:.4f}n 1",
                       f"{t + TRIGGER_WIDTH_NS - half:.4f}n 1", f"{t + TRIGGER_WIDTH_NS + half:.4f}n 0"]
            last = t + TRIGGER_WIDTH_NS + half
        lines.append(f"vtrigger{pixel} trigger{pixel} 0 pwl(" + points[0])
        lines += [f"+ {p}" for p in points[1:]]
        lines[-1] += ")"
    return "\n".join(lines) + "\n"


def run_stop_ns(arrivals):
    if not arrivals:
        raise BenchError("no arrivals")
    return max(a.time_ns for a in arrivals) + RUN_TAIL_NS


# Measurements on the edge run

def first_after(waves, name, level, direction, start, stop, what):
    found = crossings(waves.time, waves[name], level, direction, start, stop)
    if not found:
        raise BenchError(f"{what}: {name} never crosses {level:.3g} V between {start / NS:.1f} and {stop / NS:.1f} ns")
    return found[0]


def trigger_time(waves, pixel):
    rises = crossings(waves.time, waves[f"trigger{pixel}"], ev.TRIGGER_LEVEL, 1)
    if len(rises) != 1:
        raise BenchError(f"pixel {pixel} is triggered {len(rises)} times, once expected")
    return rises[0]


def pixel_delays(waves, vdd, pixel, stop):
    """Trigger to out, to the last of the pixel's four address outputs and to strobe, in ns."""
    trigger = trigger_time(waves, pixel)
    what = f"pixel {pixel}"
    edge = first_after(waves, "out", vdd / 2, 1, trigger, stop, what)
    names = [f"a{j}" if (pixel >> j) & 1 else f"ab{j}" for j in range(4)]
    address = max(first_after(waves, n, vdd / 2, 1, trigger, stop, what) for n in names)
    strobe = first_after(waves, "strobe", vdd / 2, 1, trigger, stop, what)
    return (edge - trigger) / NS, (address - trigger) / NS, (strobe - trigger) / NS


def clock_edges(waves, vdd, period_ns, first_edge_ns):
    """Both edges of the clock as the logic sees them, checked against the wrapper's period and first edge.

    The state machine acts on either edge, so a pulse may start or end on a falling one.
    """
    edges = []
    for direction, first in ((1, first_edge_ns), (-1, first_edge_ns + period_ns / 2)):
        seen = crossings(waves.time, waves["clock"], vdd / 2, direction)
        if len(seen) < 2:
            raise BenchError("the clock never runs in the edge run")
        grid = []
        for t in seen:
            index = round((t / NS - first) / period_ns)
            nominal = first + index * period_ns
            if index < 0 or abs(t / NS - nominal) > CLOCK_TOLERANCE_NS:
                kind = "rising" if direction > 0 else "falling"
                raise BenchError(f"{kind} clock edge at {t / NS:.3f} ns is off the {period_ns:g} ns grid from {first:g} ns")
            grid.append(nominal * NS)
        missing = round((grid[-1] - grid[0]) / NS / period_ns) + 1 - len(set(grid))
        if missing:
            raise BenchError(f"{missing} clock edges missing in the edge run")
        edges += grid
    return sorted(edges)


def edge_before(edges, t, what):
    before = [e for e in edges if e < t]
    if not before:
        raise BenchError(f"no clock edge before {what}")
    return before[-1]


def settled_at(waves, names, level, direction, start, stop):
    """Time from which every named trace stays past level (above for direction +1) until stop.

    Each trace enters for the last time at its last crossing in that direction, interpolated
    between samples. None when a trace is not past level at stop, or when none crosses at all.
    """
    last = []
    for name in names:
        values = waves[name]
        if (waves.at(name, stop) - level) * direction <= 0:
            return None
        entered = crossings(waves.time, values, level, direction, start, stop)
        if entered:
            last.append(entered[-1])
    return max(last) if last else None


def recharge_pulse(waves, vdd, vddh, edges, pixel, stop):
    """Offsets of the first recharge pulse after the pixel fires, all in ns.

    The pulse starts at the last clock edge, of either polarity, before the logic's nrech
    falls and ends at the last one before it rises. Re-arming, idle outputs and lines count from nrech_h
    falling through VDDH/2, and each must hold until stop. hold_ns is how long
    before that fall an avalanche may start and still be running when MR starts to charge
    the cathode, so that MR holds it instead of re-arming it.
    """
    trigger = trigger_time(waves, pixel)
    what = f"recharge after pixel {pixel}"
    nrech_fall = first_after(waves, "nrech", vdd / 2, -1, trigger, stop, what)
    nrech_rise = first_after(waves, "nrech", vdd / 2, 1, nrech_fall, stop, what)
    start = edge_before(edges, nrech_fall, f"nrech falls after pixel {pixel}")
    release = edge_before(edges, nrech_rise, f"nrech rises after pixel {pixel}")
    far_fall = first_after(waves, "nrech_h_far", vddh / 2, -1, start, stop, what)
    far_rise = first_after(waves, "nrech_h_far", 0.9 * vddh, 1, release, stop, what)

    avalanche_end = first_after(waves, f"avalanche{pixel}", 0.5, -1, trigger, stop, what)
    floor = waves.at(f"spad{pixel}", start)
    charging = first_after(waves, f"spad{pixel}", floor + MR_ONSET_V, 1, start, stop, what)

    def settled(names, level, direction, label):
        back = settled_at(waves, names, level, direction, far_fall, stop)
        if back is None:
            raise BenchError(f"{what}: {label} never settles before {stop / NS:.1f} ns")
        return (back - far_fall) / NS

    return {
        "nrech_fall_ns": (far_fall - start) / NS,
        "nrech_rise_ns": (far_rise - release) / NS,
        "rearm_ns": settled([f"spad{pixel}"], vddh - 0.25, 1, "the cathode"),
        "idle_ns": settled(OUTPUTS, vdd / 2, -1, "the receiver outputs"),
        "lines_ns": settled(LINES, 0.9 * vddh, 1, "the lines"),
        "hold_ns": ((avalanche_end - trigger) - (charging - far_fall)) / NS,
    }


def measure_edges(waves, period_ns, first_edge_ns):
    """Parameters from the edge run, except the jitter, and a note per pixel.

    Both pixels must fire into a ready column and each must publish one unflagged event with
    its own address. The recharge offsets are the worse of the two pulses.
    """
    vdd, vddh = ev.supply_levels(waves)
    starts = [trigger_time(waves, k) for k in PIXELS]
    if starts != sorted(starts):
        raise BenchError("pixel 0 must fire ahead of pixel 15")
    for pixel, t in zip(PIXELS, starts):
        if waves.at("ready", t) < vdd / 2:
            raise BenchError(f"the column is not ready when pixel {pixel} fires at {t / NS:.1f} ns")
    published = ev.events(waves, vdd)
    got = [(e.address, e.collision) for e in published]
    if got != [(k, False) for k in PIXELS]:
        raise BenchError(f"the edge run published {got}, expected {[(k, False) for k in PIXELS]}")

    edges = clock_edges(waves, vdd, period_ns, first_edge_ns)
    result = {"edge_ns": {}, "address_ns": {}, "strobe_ns": {}}
    pulses, notes = [], []
    for index, pixel in enumerate(PIXELS):
        stop = starts[index + 1] if index + 1 < len(starts) else waves.end
        edge, address, strobe = pixel_delays(waves, vdd, pixel, stop)
        result["edge_ns"][str(pixel)] = edge
        result["address_ns"][str(pixel)] = address
        result["strobe_ns"][str(pixel)] = strobe
        pulse = recharge_pulse(waves, vdd, vddh, edges, pixel, stop)
        pulses.append(pulse)
        notes.append(f"pixel {pixel} recharge: " + ", ".join(f"{k} {v:.3f}" for k, v in pulse.items()))
    for key in pulses[0]:
        result[key] = max(p[key] for p in pulses)
    return result, notes


def read_jitter(text):
    found = re.findall(r"(?m)^\s*jitter_ps\s*=\s*(\S+)\s*$", text)
    if not found:
        raise BenchError("the noise run printed no jitter_ps")
    try:
        value = float(found[-1])
    except ValueError:
        raise BenchError(f"jitter_ps = {found[-1]} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise BenchError(f"jitter_ps = {value} is not a positive number")
    return value


def parameters(corner, period_ns, first_edge_ns, measured, jitter_ps, made_by=None):
    return {
        "corner": corner,
        "made_by": made_by or f"edges.sp, noise.sp at {corner}",
        "clock_period_ns": period_ns,
        "clock_first_edge_ns": first_edge_ns,
        **{key: measured[key] for key in ("edge_ns", "address_ns", "strobe_ns")},
        "jitter_ps": jitter_ps,
        **{key: measured[key] for key in ("nrech_fall_ns", "nrech_rise_ns", "rearm_ns", "idle_ns", "lines_ns", "hold_ns")},
    }


def parameter_figures(values):
    figures = {}
    for key, value in values.items():
        if isinstance(value, dict):
            figures.update({f"{key}_{pixel}": v for pixel, v in value.items()})
        elif key not in ("corner", "made_by"):
            figures[key] = value
    return figures


# The 40-arrival run

def column_events(waves, arrivals):
    """Event pulses of the column, once its triggers match the arrivals and it was ready for the first."""
    vdd, _ = ev.supply_levels(waves)
    fired = ev.avalanches(waves)
    if len(fired) != len(arrivals):
        raise BenchError(f"{len(fired)} triggers in the column run, {len(arrivals)} arrivals in the file")
    for avalanche, arrival in zip(fired, sorted(arrivals, key=lambda a: a.time_ns)):
        if avalanche.pixel != arrival.pixel or abs(avalanche.time / NS - arrival.time_ns) > TRIGGER_TOLERANCE_NS:
            raise BenchError(f"trigger of pixel {avalanche.pixel} at {avalanche.time / NS:.3f} ns does not match "
                             f"the arrival on pixel {arrival.pixel} at {arrival.time_ns} ns")
    first = fired[0].time
    ready = crossings(waves.time, waves["ready"], vdd / 2, 1, 0.0, first)
    if not ready or waves.at("ready", first) < vdd / 2:
        raise BenchError(f"the column is not ready at the first arrival, {first / NS:.1f} ns")
    return ev.events(waves, vdd), ready[0]


def side_by_side(column, modelled, window_ns=8.0):
    """Notes that set each column event beside the model event nearest in time.

    The model times the clock edge that raises `event`, the column the pulse itself after
    the logic's 1 ns output delay, so a matching pair is about 1.15 ns apart.
    """

    def label(time_ns, address, collision):
        return f"{time_ns:8.2f} ns {address:04b} flag {int(bool(collision))}"

    rows = [(e.time / NS, "column", e) for e in column] + [(e.time_ns, "model", e) for e in modelled]
    rows.sort(key=lambda r: r[0])
    notes, used = [], set()
    for index, (time_ns, side, event) in enumerate(rows):
        if index in used:
            continue
        used.add(index)
        partner = None
        for other in range(index + 1, len(rows)):
            if rows[other][0] - time_ns > window_ns:
                break
            if other not in used and rows[other][1] != side:
                partner = other
                break
        if partner is not None:
            used.add(partner)
        mine = label(time_ns, event.address, event.collision)
        theirs = label(rows[partner][0], rows[partner][2].address, rows[partner][2].collision) if partner is not None else "none"
        column_text, model_text = (mine, theirs) if side == "column" else (theirs, mine)
        notes.append(f"column {column_text} | model {model_text}")
    return notes


# Simulation runs

def log_trouble(text):
    return [line.strip()[:200] for line in text.splitlines() if NGSPICE_TROUBLE.search(line)]


def run_decks(decks, folder):
    """Run up to two decks side by side in folder; returns {deck name: CPU seconds}.

    Each log is checked for a non-zero exit and for any ngspice error line.
    """
    if len(decks) > 2:
        raise BenchError("at most two simulations at once")
    started = []
    for deck in decks:
        log = folder / f"{Path(deck).stem}.log"
        handle = open(log, "w")
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", str(deck)], cwd=folder,
                                   stdout=handle, stderr=subprocess.STDOUT)
        started.append((deck, log, handle, process))
    cpu, trouble = {}, []
    for deck, log, handle, process in started:
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        handle.close()
        name = Path(deck).stem
        cpu[name] = usage.ru_utime + usage.ru_stime
        found = log_trouble(log.read_text(errors="replace"))
        if process.returncode != 0:
            trouble.append(f"{name} exited with {process.returncode}; see {log}")
        if found:
            trouble.append(f"{name}: {found[0]}; see {log}")
    if trouble:
        raise BenchError("; ".join(trouble))
    return cpu


# The bench

def environment(env=None):
    env = os.environ if env is None else env
    needed = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"]
    missing = [n for n in needed if not env.get(n)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run the bench through signoff")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(env[name]).is_file():
            raise BenchError(f"{name} names {env[name]}, which is missing")
    return {
        "SIGNOFF_DIR": Path(env["SIGNOFF_DIR"]).resolve(),
        "SIGNOFF_HEADER": Path(env["SIGNOFF_HEADER"]).resolve(),
        "SIGNOFF_NETLIST": Path(env["SIGNOFF_NETLIST"]).resolve(),
        "SIGNOFF_CORNER": env["SIGNOFF_CORNER"],
        "PDK_ROOT": Path(env.get("PDK_ROOT", "/opt/pdk")),
        "ROOT": ROOT,
    }


def prepare(env):
    """Link the logic image into the run folder and write the wrapper copy that uses it."""
    folder = env["SIGNOFF_DIR"]
    folder.mkdir(parents=True, exist_ok=True)
    if not LOGIC_IMAGE.is_file():
        raise BenchError(f"{LOGIC_IMAGE} is missing; build it with make logic")
    if not (env["PDK_ROOT"] / STDCELLS).is_file():
        raise BenchError(f"the kit's standard cells are missing under {env['PDK_ROOT']}")
    link = folder / "column_fsm"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(LOGIC_IMAGE)
    wrapper = LOGIC_WRAPPER.read_text()
    (folder / "column_logic.spice").write_text(localize_wrapper(wrapper, ROOT))
    return read_clock(wrapper)


def parameter_runs(env, simulate, noise=True):
    """Block runs of one corner and the parameter file made from them.

    Without the noise run the jitter is written as zero, which the dead time never uses.
    """
    folder = env["SIGNOFF_DIR"]
    period_ns, first_edge_ns = prepare(env)
    values = {k: v for k, v in env.items() if k != "SIGNOFF_CORNER"}
    corner = env["SIGNOFF_CORNER"]

    (folder / "edges.sp").write_text(fill((TEMPLATES / "edges.sp").read_text(), values))
    decks = [folder / "edges.sp"]
    if noise:
        (folder / "noise.sp").write_text(noise_deck(NOISE_DECK.read_text(), env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], ROOT))
        decks.append(folder / "noise.sp")
    cpu = simulate(decks, folder)
    measured, notes = measure_edges(load(folder / "edges.txt"), period_ns, first_edge_ns)
    if noise:
        jitter, made_by = read_jitter((folder / "noise.log").read_text()), None
    else:
        jitter, made_by = 0.0, f"edges.sp at {corner}, jitter not simulated"
    values_json = parameters(corner, period_ns, first_edge_ns, measured, jitter, made_by)
    parameter_path = folder / "parameters.json"
    parameter_path.write_text(json.dumps(values_json, indent=2) + "\n")
    return values_json, model.load_parameters(parameter_path), notes, cpu


def timing_bench(env, simulate=None):
    """The model's dead time from the edge run alone; returns the figures and the notes."""
    values_json, loaded, notes, cpu = parameter_runs(env, simulate or run_decks, noise=False)
    figures = {"dead_ns": float(model.dead_time(loaded, model.read_cycles(RTL)))}
    figures |= {k: v for k, v in parameter_figures(values_json).items() if k != "jitter_ps"}
    figures |= {f"cpu_{name}_s": seconds for name, seconds in cpu.items()}
    return figures, notes


def bench(env, simulate=None):
    """All runs of one corner; returns the figures and the notes, with the CPU seconds of each deck among the figures."""
    simulate = simulate or run_decks
    folder = env["SIGNOFF_DIR"]
    values_json, loaded, notes, cpu = parameter_runs(env, simulate)
    values = {k: v for k, v in env.items() if k != "SIGNOFF_CORNER"}

    # Column on the arrivals
    arrivals = model.load_arrivals(ARRIVALS)
    (folder / "triggers.spice").write_text(trigger_sources(arrivals))
    run = fill((TEMPLATES / "arrivals.sp").read_text(), values | {"RUN_STOP": f"{run_stop_ns(arrivals):.3f}n"})
    (folder / "arrivals.sp").write_text(run)
    cpu |= simulate([folder / "arrivals.sp"], folder)
    column, ready = column_events(load(folder / "arrivals.txt"), arrivals)
    notes.append(f"column ready at {ready / NS:.1f} ns, first arrival at {min(a.time_ns for a in arrivals):.1f} ns")

    # Model on the same arrivals
    cycles = model.read_cycles(RTL)
    result = model.simulate(arrivals, loaded, cycles, seed=1)
    dead = model.dead_time(loaded, cycles)

    figures = {
        "detected": len(result.events),
        "column_detected": len(column),
        "count_diff": abs(len(result.events) - len(column)),
        "dead_ns": float(dead),
        **parameter_figures(values_json),
        "model_lost": len(result.lost),
        "model_retries": result.retries,
    }
    figures |= {f"cpu_{name}_s": seconds for name, seconds in cpu.items()}
    notes += side_by_side(column, result.events)
    return figures, notes


def report(figures, notes, stream=None, required=FIGURES):
    """Print notes and figures; a required figure that is missing or not finite is refused before anything is printed."""
    missing = [n for n in required if n not in figures]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    for name, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"{name} = {value} is not a finite number")
    post.report(figures, notes, stream)


def main(argv=()):
    """`model` compares the column with the model on the arrivals, `timing` gives the model's dead time alone."""
    which = argv[0] if argv else "model"
    entries = {"model": (bench, FIGURES), "timing": (timing_bench, TIMING_FIGURES)}
    if which not in entries or len(argv) > 1:
        print(f"usage: python3 -m moorbus.model_bench [{' | '.join(entries)}]", file=sys.stderr)
        return 2
    run, required = entries[which]
    stopped = (BenchError, WaveError, model.ModelError, OSError)
    try:
        figures, notes = run(environment())
        report(figures, notes, required=required)
    except stopped as error:
        print(f"model bench stopped: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
