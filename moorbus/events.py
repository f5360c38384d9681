"""Avalanches, published events and their bookkeeping."""

from dataclasses import dataclass

import numpy as np

from .waves import WaveError, crossings, settled_after

TRIGGER_LEVEL = 0.5
GROUP_NS = 30.0

# An event pulse lasts one 4 ns clock cycle, so one that is still high this
# close to the end of the run was cut by the run and is left out.
CUT_PULSE_NS = 8.0


@dataclass
class Avalanche:
    time: float
    pixel: int


@dataclass
class Event:
    time: float
    address: int
    collision: bool


def avalanches(waves):
    """Rising trigger edges of every pixel whose trigger the run saved, in time order."""
    pixels = [k for k in range(16) if f"trigger{k}" in waves]
    if not pixels:
        raise WaveError("no trigger vector in the data")
    found = []
    for pixel in pixels:
        for t in crossings(waves.time, waves[f"trigger{pixel}"], TRIGGER_LEVEL, 1):
            found.append(Avalanche(t, pixel))
    if not found:
        raise WaveError("no trigger ever rose")
    return sorted(found, key=lambda a: a.time)


def groups(found, span=GROUP_NS * 1e-9):
    """Avalanches that start within span of a group's first one form that group."""
    result = []
    for avalanche in found:
        if result and avalanche.time - result[-1][0].time < span:
            result[-1].append(avalanche)
        else:
            result.append([avalanche])
    return result


def lone(grouped, end):
    """Each lone avalanche with the start of the next group, or end after the last one."""
    return [(group[0], grouped[index + 1][0].time if index + 1 < len(grouped) else end)
            for index, group in enumerate(grouped) if len(group) == 1]


def events(waves, vdd):
    """Pulses of event, with addr and collision read at the middle of each pulse; a pulse cut by the end of the run is left out."""
    rises = crossings(waves.time, waves["event"], vdd / 2, 1)
    falls = crossings(waves.time, waves["event"], vdd / 2, -1)
    result = []
    for rise in rises:
        later = [f for f in falls if f > rise]
        if not later:
            if waves.end - rise < CUT_PULSE_NS * 1e-9:
                continue
            raise WaveError(f"event pulse at {rise * 1e9:.2f} ns never ends")
        middle = 0.5 * (rise + later[0])
        address = 0
        for bit in range(4):
            if waves.at(f"addr{bit}", middle) > vdd / 2:
                address |= 1 << bit
        result.append(Event(rise, address, waves.at("collision", middle) > vdd / 2))
    return result


def count_errors(avalanche_groups, published, start=0.0):
    """Missed, wrong or unflagged events against the avalanches that caused them.

    A lone avalanche must give one unflagged event with its address. A group of two or
    more must give one flagged event with the first address. Every further event in a
    group's window, and every event after start that comes before the first group, is extra.
    """
    errors = 0
    notes = []
    first = avalanche_groups[0][0].time if avalanche_groups else float("inf")
    early = [e for e in published if start <= e.time < first]
    errors += len(early)
    notes += [f"extra event {e.address:04b} at {e.time * 1e9:.1f} ns" for e in early]
    for index, group in enumerate(avalanche_groups):
        begin = group[0].time
        end = avalanche_groups[index + 1][0].time if index + 1 < len(avalanche_groups) else float("inf")
        inside = [e for e in published if begin <= e.time < end]
        expected = group[0].pixel
        paired = len(group) > 1
        label = f"{expected:04b} at {begin * 1e9:.1f} ns"
        if not inside:
            errors += 1
            notes.append(f"no event for {label}")
            continue
        event = inside[0]
        if paired:
            if event.address != expected or not event.collision:
                errors += 1
                notes.append(f"pair {label} gave {event.address:04b}, collision {int(event.collision)}")
        else:
            if event.address != expected:
                errors += 1
                notes.append(f"{label} gave {event.address:04b}")
            if event.collision:
                errors += 1
                notes.append(f"{label} flagged as a collision")
        for extra in inside[1:]:
            errors += 1
            notes.append(f"extra event {extra.address:04b} at {extra.time * 1e9:.1f} ns after {label}")
    return errors, notes


def recovered(waves, vddh, pixel, lines):
    """Boolean trace: the pixel's cathode, nrech_h and every line are back up."""
    good = waves[f"spad{pixel}"] > vddh - 0.25
    good &= waves["nrech_h_far"] > 0.9 * vddh
    for line in lines:
        good &= waves[line] > 0.9 * vddh
    return good


def dead_time(waves, vddh, avalanche, stop, lines):
    """Avalanche until the pixel, nrech_h and every line are back; stop-avalanche if never."""
    good = recovered(waves, vddh, avalanche.pixel, lines)
    back = settled_after(waves.time, good, avalanche.time, stop)
    if back is None:
        return stop - avalanche.time, False
    return back - avalanche.time, True


def edge_delay(waves, vdd, avalanche, stop):
    t = [x for x in crossings(waves.time, waves["out"], vdd / 2, 1, avalanche.time, stop)]
    return (t[0] - avalanche.time) if t else None


def supply_levels(waves):
    return float(np.median(waves["vdd"])), float(np.median(waves["vddh"]))
