"""Figures of the column benches, from the waveforms that each deck writes.

Run as `python3 -m moorbus.post BENCH [FILE]`; FILE defaults to BENCH.txt in $SIGNOFF_DIR.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import events as ev
from . import model
from .waves import WaveError, crossings, load

PATTERN_AVALANCHES = 20
WAKE_PIXEL = 0b1010
IDLE_GUARD = 100e-9
IDLE_WINDOW = 200e-9
POWER_WINDOW = (200e-9, 1200e-9)

STARTUP_TAIL = 500e-9
STARTUP_MIN_UA = 2.0
RECOVERY_GUARD = 100e-9
OVERSHOOT_TAIL = 50e-9

# Windows of the modes deck: start, stop, events in order (address, collision), label.
# A photon that lands before the column is armed after wake-up may be lost, but it must
# never be published with a wrong address or a collision flag.
TRAIN_PIXEL = 0b1010
SETTLE_PIXEL = 0b1010
TRAIN_STOP = 1700e-9
MODES = [
    (20e-9, 300e-9, "lost or correct", "photon in SETTLE"),
    (300e-9, 500e-9, [(0b0011, False)], "photon in the recharge pulse"),
    (500e-9, 700e-9, [(0b0101, False), (0b1100, False)], "photon just after release"),
    (700e-9, 1200e-9, [], "pd during COLLECT"),
    (1200e-9, 1400e-9, [(0b1001, False)], "lone event after pd"),
    (1400e-9, 1900e-9, "train", "5 ns train"),
    (1900e-9, 2000e-9, [(0b0001, False)], "lone event after the train"),
    (2000e-9, 2100e-9, [(0b1110, False)], "second lone event after the train"),
]

# Half cycles from the edge that catches the strobe to the edge that closes the
# collision window, read from the RTL when first needed
WINDOW_HALVES = None

LINES = ["nout_far"] + [f"na{j}_far" for j in range(4)] + [f"nab{j}_far" for j in range(4)]
OUTPUTS = ["out"] + [f"a{j}" for j in range(4)] + [f"ab{j}" for j in range(4)]


def pattern(waves):
    vdd, vddh = ev.supply_levels(waves)
    found = ev.avalanches(waves)
    if len(found) != PATTERN_AVALANCHES:
        raise WaveError(f"{len(found)} avalanches in the pattern, {PATTERN_AVALANCHES} expected")
    grouped = ev.groups(found)
    published = ev.events(waves, vdd)
    errors, notes = ev.count_errors(grouped, published)

    dead, edges, unrecovered = [], [], 0
    for avalanche, stop in ev.lone(grouped, waves.end):
        time, back = ev.dead_time(waves, vddh, avalanche, stop, LINES)
        dead.append(time)
        unrecovered += not back
        edge = ev.edge_delay(waves, vdd, avalanche, stop)
        if edge is None:
            notes.append(f"no receiver edge for {avalanche.pixel:04b}")
            edge = stop - avalanche.time
        edges.append(edge)
    if not edges:
        raise WaveError("the pattern holds no isolated avalanche")

    low, lag = nrech_cycle(waves, vdd, vddh)
    measured, worst, arming = [], [], []
    for index, group in enumerate(grouped):
        if len(group) > 1:
            margin, phase_margin = pair_margin(waves, vdd, group)
            measured.append(margin)
            worst.append(phase_margin)
            stop = grouped[index + 1][0].time if index + 1 < len(grouped) else waves.end
            arming.append(arm_margin(waves, vdd, group, stop))
    if not worst:
        raise WaveError("the pattern holds no pair")
    figures = {
        "errors": errors,
        "events": len(published),
        "avalanches": len(found),
        "dead_ns": max(dead) * 1e9,
        "unrecovered": unrecovered,
        "edge_ns": max(edges) * 1e9,
        "edge_spread_ps": (max(edges) - min(edges)) * 1e12,
        "nrech_low_min_ns": min(low) * 1e9,
        "nrech_low_max_ns": max(low) * 1e9,
        "strobe_to_nrech_min_ns": min(lag) * 1e9,
        "strobe_to_nrech_max_ns": max(lag) * 1e9,
        "pair_margin_ns": min(measured) * 1e9,
        "pair_margin_worst_phase_ns": min(worst) * 1e9,
        "arm_margin_ns": min(arming) * 1e9,
    }
    return figures, notes


def clock_edges(waves, vdd):
    """Both edges of the bench clock, because the state machine acts on either."""
    return sorted(crossings(waves.time, waves["clock"], vdd / 2, 1) + crossings(waves.time, waves["clock"], vdd / 2, -1))


def arm_margin(waves, vdd, group, stop):
    """Time from the last receiver output of a pair falling to the logic arming again.

    arm falls with the pair's window and rises again at a clock edge of either polarity.
    The bench sees it through the 1 ns output delay of the co-simulation, so the edge
    that armed is the last one before the observed rise.
    """
    first = group[0]
    fall = first_crossing_after(waves, "nrech", vdd / 2, -1, first.time, stop)
    if fall is None:
        raise WaveError(f"no recharge pulse after the pair at {first.time * 1e9:.1f} ns")
    down = first_crossing_after(waves, "arm", vdd / 2, -1, first.time, stop)
    rise = None if down is None else first_crossing_after(waves, "arm", vdd / 2, 1, down, stop)
    if rise is None:
        raise WaveError(f"arm does not fall and rise again after the pair at {first.time * 1e9:.1f} ns")
    edges = [e for e in clock_edges(waves, vdd) if e < rise]
    if not edges:
        raise WaveError("the clock does not cover the pair's recharge")
    last = fall
    for name in OUTPUTS:
        if waves.at(name, fall) < vdd / 2:
            continue
        released = first_crossing_after(waves, name, vdd / 2, -1, fall, stop)
        if released is None:
            raise WaveError(f"{name} stays high after the pair at {first.time * 1e9:.1f} ns")
        last = max(last, released)
    return edges[-1] - last


def window_halves():
    global WINDOW_HALVES
    if WINDOW_HALVES is None:
        try:
            halves = model.read_cycles().window_halves
        except model.ModelError as error:
            raise WaveError(f"no collision window in the RTL: {error}") from error
        if halves is None:
            raise WaveError("the RTL closes the collision window on whole cycles, which pair_margin does not read")
        WINDOW_HALVES = halves
    return WINDOW_HALVES


def pair_margin(waves, vdd, group):
    """Time by which a pair's clash beats the clock edge that ends the collision window.

    The window closes at the edge that drops nrech, a fixed number of half cycles after
    the edge that caught the strobe. A strobe just ahead of an edge therefore gives the
    shortest window, so the worst clock phase takes the strobe's wait for its catching
    edge off the measured margin. The catching edge is counted back from the closing
    one, because a strobe inside a flop's setup time before an edge waits for the next.
    """
    first, second = group[0], group[1]
    edges = clock_edges(waves, vdd)
    strobe = first_crossing_after(waves, "strobe", vdd / 2, 1, first.time, second.time + 60e-9)
    if strobe is None:
        raise WaveError(f"no strobe for the pair at {first.time * 1e9:.1f} ns")
    fall = first_crossing_after(waves, "nrech", vdd / 2, -1, strobe, strobe + 60e-9)
    if fall is None:
        raise WaveError(f"nrech never falls after the pair at {first.time * 1e9:.1f} ns")
    closing = [e for e in edges if e < fall]
    if len(edges) < 2 or not closing:
        raise WaveError("the clock does not cover the pair")
    half = float(np.median(np.diff(edges)))
    target = closing[-1] - window_halves() * half
    catching = min(edges, key=lambda edge: abs(edge - target))
    if abs(catching - target) > 0.25 * half or catching < strobe:
        raise WaveError(f"the window of the pair at {first.time * 1e9:.1f} ns closes "
                        f"{(closing[-1] - strobe) * 1e9:.2f} ns after its strobe, not "
                        f"{window_halves()} half cycles after an edge that follows it")
    both = np.max([np.minimum(waves[f"a{bit}"], waves[f"ab{bit}"]) for bit in range(4)], axis=0)
    clash = crossings(waves.time, both, vdd / 2, 1, second.time)
    if not clash:
        raise WaveError(f"the pair at {first.time * 1e9:.1f} ns never drives both rails of a pair")
    margin = closing[-1] - clash[0]
    return margin, margin - (catching - strobe)


def nrech_cycle(waves, vdd, vddh):
    """Low time of nrech_h, and the delay from each strobe to its fall."""
    falls = crossings(waves.time, waves["nrech_h_far"], vddh / 2, -1)
    rises = crossings(waves.time, waves["nrech_h_far"], vddh / 2, 1)
    strobes = crossings(waves.time, waves["strobe"], vdd / 2, 1)
    low, lag = [], []
    for fall in falls:
        after = [r for r in rises if r > fall]
        if not after:
            raise WaveError(f"nrech_h falls at {fall * 1e9:.1f} ns and never rises")
        low.append(after[0] - fall)
        before = [s for s in strobes if s < fall]
        if before:
            lag.append(fall - before[-1])
    if not low or not lag:
        raise WaveError("nrech_h never pulsed after a strobe")
    return low, lag


def setup(waves):
    """Strobe edge minus the last address receiver edge of each lone avalanche."""
    vdd, _ = ev.supply_levels(waves)
    found = ev.avalanches(waves)
    figures, notes, margins = {}, [], []
    for index, avalanche in enumerate(found):
        stop = found[index + 1].time if index + 1 < len(found) else waves.end
        strobe = first_crossing_after(waves, "strobe", vdd / 2, 1, avalanche.time, stop)
        if strobe is None:
            raise WaveError(f"no strobe for {avalanche.pixel:04b}")
        edges = []
        for bit in range(4):
            name = f"a{bit}" if (avalanche.pixel >> bit) & 1 else f"ab{bit}"
            edge = first_crossing_after(waves, name, vdd / 2, 1, avalanche.time, stop)
            if edge is None:
                raise WaveError(f"{name} never rose for {avalanche.pixel:04b}")
            edges.append(edge)
        margin = strobe - max(edges)
        margins.append(margin)
        figures[f"setup_{avalanche.pixel:04b}_ps"] = margin * 1e12
    figures["setup_ps"] = min(margins) * 1e12
    return figures, notes


def wake(waves):
    """Each release of pd to the first correct event that carries the photon's address; the worst wake-up.

    A wake-up runs from a fall of pd to its next rise, or to the end of the run.
    A correct event is unflagged and carries the address of a pixel that fired
    after the release and before it. Events of other pixels may come first; a
    wrong event, or none, makes that wake-up's figure its whole length.
    """
    vdd, _ = ev.supply_levels(waves)
    releases = crossings(waves.time, waves["pd"], vdd / 2, -1)
    if not releases:
        raise WaveError("pd is never released")
    sleeps = crossings(waves.time, waves["pd"], vdd / 2, 1)
    published = ev.events(waves, vdd)
    fired = ev.avalanches(waves)
    figures, notes, times = {}, [], []
    for number, release in enumerate(releases, 1):
        stop = min([t for t in sleeps if t > release] + [waves.end])
        wake_time = None
        for event in published:
            if not release <= event.time < stop:
                continue
            before = {a.pixel for a in fired if release <= a.time < event.time}
            if event.collision or event.address not in before:
                notes.append(f"wake-up {number}: event {event.address:04b}, collision {int(event.collision)}, "
                             "before the first correct one")
                break
            if event.address == WAKE_PIXEL:
                wake_time = event.time - release
                break
        if wake_time is None:
            notes.append(f"wake-up {number}: no correct event, so its figure is its length")
            wake_time = stop - release
        ready = first_crossing_after(waves, "ready", vdd / 2, 1, release, stop)
        if ready is not None:
            figures[f"ready{number}_ns"] = (ready - release) * 1e9
        figures[f"wake{number}_ns"] = wake_time * 1e9
        times.append(wake_time)
    figures["wake_ns"] = max(times) * 1e9
    return figures, notes


def idle(waves):
    """Mean current from both IP supplies once the pixel fired in power-down has re-armed."""
    _, vddh = ev.supply_levels(waves)
    found = ev.avalanches(waves)
    last = found[-1]
    back = ev.settled_after(waves.time, waves[f"spad{last.pixel}"] > vddh - 0.25, last.time, waves.end)
    if back is None:
        raise WaveError(f"pixel {last.pixel:04b} has not re-armed by the end of the run")
    start = back + IDLE_GUARD
    if waves.end - start < IDLE_WINDOW:
        raise WaveError(f"only {(waves.end - start) * 1e9:.0f} ns after re-arming, {IDLE_WINDOW * 1e9:.0f} ns needed")
    vdd_current = -mean(waves, "i(vvdd)", start, waves.end)
    vddh_current = -mean(waves, "i(vvddh)", start, waves.end)
    figures = {
        "rearm_ns": (back - last.time) * 1e9,
        "vdd_ua": vdd_current * 1e6,
        "vddh_ua": vddh_current * 1e6,
        "pd_ua": (vdd_current + vddh_current) * 1e6,
    }
    return figures, []


def power(waves):
    """Mean power from both IP supplies over the window that holds one event."""
    start, stop = POWER_WINDOW
    if waves.time[0] > start or waves.end < stop:
        raise WaveError("the run does not cover the power window")
    found = [a for a in ev.avalanches(waves) if start <= a.time < stop]
    if len(found) != 1:
        raise WaveError(f"{len(found)} avalanches in the power window, one expected")
    vdd_power = -mean(waves, "vdd_power", start, stop)
    vddh_power = -mean(waves, "vddh_power", start, stop)
    figures = {
        "vdd_uw": vdd_power * 1e6,
        "vddh_uw": vddh_power * 1e6,
        "active_mw": (vdd_power + vddh_power) * 1e3,
    }
    return figures, []


def modes(waves):
    """Events of the mode sequences against what each window must publish."""
    vdd, _ = ev.supply_levels(waves)
    published = ev.events(waves, vdd)
    errors, notes = 0, []
    for start, stop, expected, label in MODES:
        inside = [e for e in published if start <= e.time < stop]
        got = [(e.address, e.collision) for e in inside]
        if expected == "train":
            wrong = [g for g in got if g != (TRAIN_PIXEL, False)]
            bad = len(wrong) + (0 if got else 1)
        elif expected == "lost or correct":
            bad = sum(1 for g in got if g != (SETTLE_PIXEL, False)) + max(0, len(got) - 1)
        else:
            bad = sum(1 for g, want in zip(got, expected) if g != want) + abs(len(got) - len(expected))
        if bad:
            notes.append(f"{label}: got {[(f'{a:04b}', int(c)) for a, c in got]}")
        errors += bad
    covered = [e for e in published if not any(start <= e.time < stop for start, stop, _, _ in MODES)]
    errors += len(covered)
    notes += [f"event {e.address:04b} at {e.time * 1e9:.1f} ns outside every window" for e in covered]

    figures = {"errors": errors, "events": len(published)}
    train_end = max(a.time for a in ev.avalanches(waves) if a.pixel == TRAIN_PIXEL and a.time < TRAIN_STOP)
    ready = first_crossing_after(waves, "ready", vdd / 2, 1, train_end, waves.end)
    if ready is None:
        notes.append("ready never rose after the train, so recover_ns is the rest of the run")
        ready = waves.end
    figures["recover_ns"] = (ready - train_end) * 1e9
    return figures, notes


def startup(ramps, vddh_first, vdd_drop, pd_fall):
    """Bias start-up from both ramps, the column with VDD absent, and the bias after pd falls."""
    figures, notes = {}, []
    starts = []
    for label, waves in ramps:
        start, final_vddh = start_time(waves)
        figures[f"start_{label}_ns"] = start * 1e9
        figures[f"vddh_{label}_ua"] = final_vddh * 1e6
        starts.append(start)
    figures["start_ns"] = max(starts) * 1e9

    # VDDH first: nrech_h must stay high and the pixel must quench and re-arm without VDD
    vddh = vddh_first["vddh"][-1]
    vdd_rise = first_crossing_after(vddh_first, "vdd", 0.1 * vddh_first["vdd"][-1], 1, 0.0, vddh_first.end)
    vddh_up = first_crossing_after(vddh_first, "vddh", 0.9 * vddh, 1, 0.0, vddh_first.end)
    if vdd_rise is None or vddh_up is None or vddh_up > vdd_rise:
        raise WaveError("the VDDH-first case does not bring VDDH up ahead of VDD")
    share, rearm = without_vdd(vddh_first, vddh, vddh_up, vdd_rise, notes)
    figures["vddh_first_nrech_h_share"] = share
    figures["vddh_first_rearm_ns"] = rearm * 1e9

    # VDD falls during a recharge pulse: nrech_h must come back up before the photon
    vddh = vdd_drop["vddh"][-1]
    vdd_fall = first_crossing_after(vdd_drop, "vdd", 0.1 * vdd_drop["vdd"][0], -1, 0.0, vdd_drop.end)
    if vdd_fall is None:
        raise WaveError("VDD never falls in the VDD-drop case")
    low = crossings(vdd_drop.time, vdd_drop["nrech_h_far"], 0.5 * vddh, -1, 0.0, vdd_fall)
    if not low:
        raise WaveError("nrech_h is not low when VDD falls in the VDD-drop case")
    back = first_crossing_after(vdd_drop, "nrech_h_far", 0.9 * vddh, 1, vdd_fall, vdd_drop.end)
    if back is None:
        notes.append("nrech_h never returns above 90% of VDDH after VDD falls")
        back = vdd_drop.end
    figures["vdd_drop_nrech_h_up_ns"] = (back - vdd_fall) * 1e9
    share, rearm = without_vdd(vdd_drop, vddh, vdd_fall + RECOVERY_GUARD, vdd_drop.end, notes)
    figures["vdd_drop_nrech_h_share"] = share
    figures["vdd_drop_rearm_ns"] = rearm * 1e9
    figures["no_vdd_nrech_h_share"] = min(figures["vddh_first_nrech_h_share"], share)
    figures["no_vdd_rearm_ns"] = max(figures["vddh_first_rearm_ns"], figures["vdd_drop_rearm_ns"])

    # Overshoot of ipu and idl after pd falls
    release = first_crossing_after(pd_fall, "pd_bias", pd_fall["vdd"][0] / 2, -1, 0.0, pd_fall.end)
    if release is None:
        raise WaveError("pd never falls in the overshoot case")
    overshoots = []
    for name in ("ipu", "idl"):
        final = mean(pd_fall, name, pd_fall.end - OVERSHOOT_TAIL, pd_fall.end)
        if final <= 0:
            raise WaveError(f"{name} has not started after pd falls")
        after = pd_fall.time >= release
        peak = float(np.max(pd_fall[name][after]))
        overshoot = max(0.0, (peak - final) / final) * 100
        figures[f"{name}_ua"] = final * 1e6
        figures[f"{name}_overshoot_pct"] = overshoot
        overshoots.append(overshoot)
    figures["overshoot_pct"] = max(overshoots)
    return figures, notes


def start_time(waves):
    """Both supplies at 90% to ipu and idl within 10% of their final values.

    The bias currents are measured where they leave the bias, because the supply
    currents also carry the pixels, whose cathodes recharge slowly through MQ
    after a fast ramp.
    """
    vdd, vddh = waves["vdd"][-1], waves["vddh"][-1]
    up = max(
        first_crossing_after(waves, "vdd", 0.9 * vdd, 1, 0.0, waves.end) or waves.end,
        first_crossing_after(waves, "vddh", 0.9 * vddh, 1, 0.0, waves.end) or waves.end,
    )
    settled = []
    for name in ("ipu", "idl"):
        current = waves[name]
        tail = waves.time >= waves.end - STARTUP_TAIL
        final = float(np.mean(current[tail]))
        if final * 1e6 < STARTUP_MIN_UA:
            raise WaveError(f"{name} is {final * 1e6:.2f} uA at the end, so the bias has not started")
        band = np.abs(current - final) <= 0.1 * final
        back = ev.settled_after(waves.time, band, up, waves.end)
        if back is None and not band[-1]:
            raise WaveError(f"{name} never settled within 10%")
        settled.append(up if back is None else back)
    return max(settled) - up, float(np.mean(-waves["i(vvddh)"][waves.time >= waves.end - STARTUP_TAIL]))


def without_vdd(waves, vddh, start, stop, notes):
    """Lowest nrech_h over [start, stop] as a share of VDDH at that time, and the re-arming of the one photon there."""
    inside = (waves.time >= start) & (waves.time <= stop)
    share = float(np.min(waves["nrech_h_far"][inside] / waves["vddh"][inside]))
    photon = [a for a in ev.avalanches(waves) if start <= a.time < stop]
    if len(photon) != 1:
        raise WaveError(f"{len(photon)} photons while VDD is absent, one expected")
    pixel = photon[0]
    back = ev.settled_after(waves.time, waves[f"spad{pixel.pixel}"] > vddh - 0.25, pixel.time, stop)
    if back is None:
        notes.append(f"the pixel fired at {pixel.time * 1e9:.0f} ns with VDD absent has not re-armed")
        back = stop
    return share, back - pixel.time


def mean(waves, name, start, stop):
    """Time average of a vector over [start, stop], trapezoidal on the solver's own points."""
    inside = (waves.time >= start) & (waves.time <= stop)
    time = np.concatenate(([start], waves.time[inside], [stop]))
    values = np.concatenate(([waves.at(name, start)], waves[name][inside], [waves.at(name, stop)]))
    if stop <= start:
        raise WaveError("empty averaging window")
    return float(np.trapezoid(values, time) / (stop - start))


def first_crossing_after(waves, name, level, direction, start, stop):
    found = crossings(waves.time, waves[name], level, direction, start, stop)
    return found[0] if found else None


BENCHES = {"pattern": pattern, "setup": setup, "wake": wake, "idle": idle, "power": power, "modes": modes, "startup": startup}


def report(figures, notes, stream=None):
    stream = stream or sys.stdout
    for note in notes:
        print(f"note: {note}", file=stream)
    for name, value in figures.items():
        if isinstance(value, float) and not math.isfinite(value):
            raise WaveError(f"{name} is not finite")
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", file=stream)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in BENCHES:
        print(f"usage: python3 -m moorbus.post {{{'|'.join(BENCHES)}}} [FILE]", file=sys.stderr)
        return 2
    bench = argv[0]
    if len(argv) > 1:
        path = Path(argv[1])
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("SIGNOFF_DIR is not set and no file was given", file=sys.stderr)
            return 2
        path = Path(folder) / f"{bench}.txt"
    try:
        if bench == "startup":
            ramps = [("slow_ramp", load(path)), ("fast_ramp", load(path.with_name("startup_fast.txt")))]
            figures, notes = startup(
                ramps,
                load(path.with_name("startup_vddh.txt")),
                load(path.with_name("startup_drop.txt")),
                load(path.with_name("startup_pd.txt")),
            )
        else:
            figures, notes = BENCHES[bench](load(path))
        report(figures, notes)
    except WaveError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
