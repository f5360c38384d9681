"""Known answers for the model bench's measurements, decks and exit status."""

import json
import os
import stat
import types
from dataclasses import dataclass

import numpy as np
import pytest

from moorbus import model_bench as mb
from moorbus.model_bench import BenchError
from moorbus.waves import WaveError, crossings
from synth import EDGE, Builder, write_wrdata

NS = 1e-9
E = EDGE / NS
VDD, VDDH = 1.2, 3.3
PERIOD, FIRST = 4.0, 2.0
CLOCK_LAG = 0.05
LOGIC_DELAY = 1.1
STOP = 500.0
TOLERANCE = 0.03

# Rise time of nrech_h, the lines and a re-arming cathode, long enough that the level of each crossing matters
RAMP = 1.0

PIXEL0 = dict(trigger=200.0, edge=0.74, address=[0.70, 0.72, 0.71, 0.75], strobe=2.02,
              start=230.0, fall=1.95, rise=2.13, rearm=1.05, idle=4.48, lines=5.23, avalanche=0.45)
PIXEL15 = dict(trigger=350.0, edge=0.81, address=[0.77, 0.83, 0.78, 0.76], strobe=2.10,
               start=378.0, fall=1.99, rise=2.19, rearm=1.31, idle=4.21, lines=5.71, avalanche=0.95)

LINE_NAMES = ["nout_far"] + [f"na{j}_far" for j in range(4)] + [f"nab{j}_far" for j in range(4)]
LATEST_OUTPUT = {0: "ab2", 15: "a1"}
LATEST_LINE = {0: "nab3_far", 15: "na2_far"}


def slow_rise(wave, name, high, low, dips):
    """Dips from high to low with a fast fall at the first time and a RAMP-long rise from the second, in ns."""
    points = [(0.0, high)]
    for fall, rise in dips:
        points += [((fall - E / 2) * NS, high), ((fall + E / 2) * NS, low), (rise * NS, low), ((rise + RAMP) * NS, high)]
    points.append((STOP * NS, high))
    wave.signals[name] = points


def edge_waves(pixels=None, skip=(), ready_from=50.0, clock_shift=0.0, addresses=None):
    """A clean edge run: pixel 0 then pixel 15, each with one event and one recharge pulse."""
    pixels = pixels or {0: dict(PIXEL0), 15: dict(PIXEL15)}
    addresses = addresses or {0: 0, 15: 15}
    wave = Builder(STOP * NS)
    wave.level("vdd", VDD)
    wave.level("vddh", VDDH)

    first = FIRST + CLOCK_LAG + clock_shift
    rises = np.arange(first, STOP - PERIOD, PERIOD)
    wave.pulses("clock", 0.0, VDD, [(t * NS, (t + PERIOD / 2) * NS) for t in rises])

    ramps = {name: [] for name in ["nrech_h_far"] + LINE_NAMES}
    spans = {name: [] for name in ["out", "strobe", "nrech", "event", "ready"]
             + [f"a{j}" for j in range(4)] + [f"ab{j}" for j in range(4)]}
    ready_start = ready_from
    addr_bits = {j: [] for j in range(4)}
    for pixel in (0, 15):
        p = pixels[pixel]
        t = p["trigger"]
        wave.pulses(f"trigger{pixel}", 0.0, 1.0, [(t * NS, (t + 0.25) * NS)])
        wave.pulses(f"avalanche{pixel}", 0.0, 1.0, [(t * NS, (t + p["avalanche"]) * NS)])
        release = p["start"] + 2 * PERIOD
        far_fall = p["start"] + p["fall"]
        idle = far_fall + p["idle"]
        back = far_fall + p["lines"]
        spans["ready"].append((ready_start, t + 8.0))
        ready_start = release + 12.0
        spans["out"].append((t + p["edge"], idle - 0.3))
        for j in range(4):
            name = f"a{j}" if (pixel >> j) & 1 else f"ab{j}"
            spans[name].append((t + p["address"][j], idle if name == LATEST_OUTPUT[pixel] else idle - 0.3))
        spans["strobe"].append((t + p["strobe"], p["start"] + 5.0))
        spans["nrech"].append((p["start"] + CLOCK_LAG + LOGIC_DELAY, release + CLOCK_LAG + LOGIC_DELAY))
        ramps["nrech_h_far"].append((far_fall, release + p["rise"] - 0.9 * RAMP))
        spans["event"].append((p["start"] + LOGIC_DELAY, p["start"] + PERIOD + LOGIC_DELAY))
        for j in range(4):
            if (addresses[pixel] >> j) & 1:
                addr_bits[j].append((p["start"] + 0.5, p["start"] + 10.0))
        for name in LINE_NAMES:
            end = back if name == LATEST_LINE[pixel] else back - 0.4
            ramps[name].append((t + 0.3, end - 0.9 * RAMP))
        ramps[f"spad{pixel}"] = [(t + 0.1, far_fall + p["rearm"] - RAMP * (VDDH - 0.25 - 0.8) / (VDDH - 0.8))]
    spans["ready"].append((ready_start, STOP - 1.0))

    for name, dips in ramps.items():
        low = 0.8 if name.startswith("spad") else 0.0
        slow_rise(wave, name, VDDH, low, dips)
    inverted = {"nrech": VDD}
    for name, pulse_spans in spans.items():
        in_ns = [(a * NS, b * NS) for a, b in pulse_spans]
        if name in inverted:
            wave.pulses(name, inverted[name], 0.0, in_ns)
        else:
            wave.pulses(name, 0.0, VDD, in_ns)
    for j in range(4):
        wave.pulses(f"addr{j}", 0.0, VDD, [(a * NS, b * NS) for a, b in addr_bits[j]])
    wave.level("collision", 0.0)
    for name in skip:
        wave.signals.pop(name)
    return wave.build()


def test_pulse_on_falling_edges():
    """A window caught by the falling chain starts and ends its pulse on falling edges."""
    pixels = {0: dict(PIXEL0), 15: dict(PIXEL15, start=PIXEL15["start"] + PERIOD / 2)}
    measured, _ = mb.measure_edges(edge_waves(pixels), PERIOD, FIRST)
    assert measured["nrech_fall_ns"] == pytest.approx(1.99, abs=TOLERANCE)
    assert measured["nrech_rise_ns"] == pytest.approx(2.19, abs=TOLERANCE)


def test_falling_edge_off_the_grid_fails():
    waves = edge_waves()
    shifted = waves["clock"].copy()
    late = (waves.time > 300 * NS) & (waves.time < 301 * NS)
    shifted[late] = VDD
    waves.vectors["clock"] = shifted
    with pytest.raises(BenchError, match="falling clock edge .* off the 4 ns grid"):
        mb.measure_edges(waves, PERIOD, FIRST)


def expected_hold(p):
    """Avalanche length less the time from nrech_h's fall to the cathode leaving its floor by MR_ONSET_V."""
    onset = p["rearm"] - RAMP * (VDDH - 0.25 - 0.8) / (VDDH - 0.8) + RAMP * mb.MR_ONSET_V / (VDDH - 0.8)
    return p["avalanche"] - onset


def expected_recharge(pixels):
    return {key: max(pixels[k][key.removesuffix("_ns")] for k in (0, 15))
            for key in ("fall_ns", "rise_ns", "rearm_ns", "idle_ns", "lines_ns")}


# Edge run

def test_edge_run_known_answer():
    measured, notes = mb.measure_edges(edge_waves(), PERIOD, FIRST)
    for pixel, p in ((0, PIXEL0), (15, PIXEL15)):
        assert measured["edge_ns"][str(pixel)] == pytest.approx(p["edge"], abs=TOLERANCE)
        assert measured["address_ns"][str(pixel)] == pytest.approx(max(p["address"]), abs=TOLERANCE)
        assert measured["strobe_ns"][str(pixel)] == pytest.approx(p["strobe"], abs=TOLERANCE)
    assert measured["nrech_fall_ns"] == pytest.approx(1.99, abs=TOLERANCE)
    assert measured["nrech_rise_ns"] == pytest.approx(2.19, abs=TOLERANCE)
    assert measured["rearm_ns"] == pytest.approx(1.31, abs=TOLERANCE)
    assert measured["idle_ns"] == pytest.approx(4.48, abs=TOLERANCE)
    assert measured["lines_ns"] == pytest.approx(5.71, abs=TOLERANCE)
    assert measured["hold_ns"] == pytest.approx(max(expected_hold(PIXEL0), expected_hold(PIXEL15)), abs=TOLERANCE)
    assert measured["hold_ns"] == pytest.approx(0.532, abs=TOLERANCE)
    assert len(notes) == 2


@pytest.mark.parametrize("larger", [0, 15])
def test_recharge_takes_the_worse_pixel_in_either_order(larger):
    pixels = {0: dict(PIXEL0), 15: dict(PIXEL15)}
    smaller = 15 - larger
    for key, low, high in [("fall", 1.6, 2.4), ("rise", 1.8, 2.6), ("rearm", 0.9, 1.9), ("idle", 3.5, 6.0),
                           ("lines", 4.0, 9.0), ("avalanche", 0.3, 2.5)]:
        pixels[larger][key] = high
        pixels[smaller][key] = low
    measured, _ = mb.measure_edges(edge_waves(pixels), PERIOD, FIRST)
    assert measured["nrech_fall_ns"] == pytest.approx(2.4, abs=TOLERANCE)
    assert measured["nrech_rise_ns"] == pytest.approx(2.6, abs=TOLERANCE)
    assert measured["rearm_ns"] == pytest.approx(1.9, abs=TOLERANCE)
    assert measured["idle_ns"] == pytest.approx(6.0, abs=TOLERANCE)
    assert measured["lines_ns"] == pytest.approx(9.0, abs=TOLERANCE)
    assert measured["hold_ns"] == pytest.approx(expected_hold(pixels[larger]), abs=TOLERANCE)
    assert expected_hold(pixels[larger]) > expected_hold(pixels[smaller]) + 0.5


@pytest.mark.parametrize("slower", [0, 15])
def test_pixel_delays_stay_with_their_pixel(slower):
    pixels = {0: dict(PIXEL0), 15: dict(PIXEL15)}
    pixels[slower].update(edge=1.6, address=[1.2, 1.5, 1.7, 1.4], strobe=3.1)
    pixels[15 - slower].update(edge=0.7, address=[0.6, 0.65, 0.7, 0.72], strobe=1.9)
    measured, _ = mb.measure_edges(edge_waves(pixels), PERIOD, FIRST)
    assert measured["edge_ns"][str(slower)] == pytest.approx(1.6, abs=TOLERANCE)
    assert measured["edge_ns"][str(15 - slower)] == pytest.approx(0.7, abs=TOLERANCE)
    assert measured["address_ns"][str(slower)] == pytest.approx(1.7, abs=TOLERANCE)
    assert measured["address_ns"][str(15 - slower)] == pytest.approx(0.72, abs=TOLERANCE)
    assert measured["strobe_ns"][str(slower)] == pytest.approx(3.1, abs=TOLERANCE)
    assert measured["strobe_ns"][str(15 - slower)] == pytest.approx(1.9, abs=TOLERANCE)


def test_slow_lines_are_measured_not_refused():
    pixels = {0: dict(PIXEL0, lines=45.0, idle=44.0), 15: dict(PIXEL15, lines=48.0, idle=46.5)}
    measured, _ = mb.measure_edges(edge_waves(pixels), PERIOD, FIRST)
    assert measured["lines_ns"] == pytest.approx(48.0, abs=TOLERANCE)
    assert measured["idle_ns"] == pytest.approx(46.5, abs=TOLERANCE)


@pytest.mark.parametrize("name", ["strobe", "nrech_h_far", "na3_far", "spad15", "clock", "ready", "avalanche15"])
def test_missing_vector_fails(name):
    with pytest.raises(WaveError):
        mb.measure_edges(edge_waves(skip=[name]), PERIOD, FIRST)


def test_edge_that_never_comes_fails():
    waves = edge_waves()
    late = waves.time > 340 * NS
    waves.vectors["out"][late] = 0.0
    with pytest.raises(BenchError, match="out never crosses"):
        mb.measure_edges(waves, PERIOD, FIRST)


def test_lines_that_never_come_back_fail():
    waves = edge_waves()
    late = waves.time > 351 * NS
    waves.vectors["nab1_far"][late] = 0.5
    with pytest.raises(BenchError, match="lines never settle"):
        mb.measure_edges(waves, PERIOD, FIRST)


def test_clock_off_its_grid_fails():
    with pytest.raises(BenchError, match="off the 4 ns grid"):
        mb.measure_edges(edge_waves(clock_shift=1.0), PERIOD, FIRST)


def test_trigger_before_ready_fails():
    with pytest.raises(BenchError, match="not ready"):
        mb.measure_edges(edge_waves(ready_from=210.0), PERIOD, FIRST)


def test_wrong_event_fails():
    with pytest.raises(BenchError, match="published"):
        mb.measure_edges(edge_waves(addresses={0: 0, 15: 7}), PERIOD, FIRST)


# Wrapper, templates and noise log

def test_read_clock_from_the_wrapper():
    assert mb.read_clock(mb.LOGIC_WRAPPER.read_text()) == pytest.approx((4.0, 2.0))


def test_read_clock_other_values_and_garbled():
    text = ".subckt column_logic a b\n+ first_edge=1.5n\n.model clock d_osc freq_array=[125meg 125meg]\n"
    assert mb.read_clock(text) == pytest.approx((8.0, 1.5))
    with pytest.raises(BenchError):
        mb.read_clock(text.replace("freq_array", "frequency"))
    with pytest.raises(BenchError):
        mb.read_clock(text.replace("+ first_edge=1.5n\n", ""))
    with pytest.raises(BenchError):
        mb.read_clock(text.replace("125meg 125meg", "125meg 250meg"))
    with pytest.raises(BenchError):
        mb.spice_number("fast")


def test_wrapper_copy_points_at_the_local_image():
    text = mb.localize_wrapper(mb.LOGIC_WRAPPER.read_text(), mb.ROOT)
    assert 'sim_args=["./column_fsm"]' in text
    assert "$ROOT" not in text
    with pytest.raises(BenchError):
        mb.localize_wrapper("no image here", mb.ROOT)


def test_templates_fill_and_refuse_leftovers():
    values = {"ROOT": "/r", "PDK_ROOT": "/pdk", "SIGNOFF_HEADER": "/d/h.spice", "SIGNOFF_NETLIST": "/d/c.spice",
              "SIGNOFF_DIR": "/d", "RUN_STOP": "2180n"}
    for name in ("edges.sp", "arrivals.sp"):
        template = (mb.TEMPLATES / name).read_text()
        text = mb.fill(template, values)
        lines = text.splitlines()
        assert not lines[0].startswith(("*", "."))
        assert lines[1] == ".include /d/h.spice"
        assert lines[2] == ".include /d/c.spice"
        assert ".include /d/column_logic.spice" in lines
        assert "$" not in text
    arrivals = mb.fill((mb.TEMPLATES / "arrivals.sp").read_text(), values)
    assert "tran 0.5n 2180n" in arrivals
    with pytest.raises(BenchError, match=r"\$RUN_STOP"):
        mb.fill((mb.TEMPLATES / "arrivals.sp").read_text(), {k: v for k, v in values.items() if k != "RUN_STOP"})
    assert mb.fill("let x = $&threshold $ROOT", values) == "let x = $&threshold /r"


def test_noise_deck_keeps_its_title_first():
    text = mb.noise_deck(mb.NOISE_DECK.read_text(), "/d/h.spice", "/d/c.spice", "/r")
    lines = text.splitlines()
    assert lines[0].startswith("Moorbus noise")
    assert lines[1:3] == [".include /d/h.spice", ".include /d/c.spice"]
    assert not any("column/column.spice" in line for line in lines)
    assert ".include /r/benches/lib/spad.spice" in lines
    assert "$ROOT" not in text
    with pytest.raises(BenchError):
        mb.noise_deck("* comment\n.end\n", "h", "n", "/r")


def test_read_jitter():
    assert mb.read_jitter("slope_v_per_ns = 9.17\njitter_ps = 3.00896098e-02\n") == pytest.approx(0.0300896098)
    assert mb.read_jitter("jitter_ps = 1.0e-02\njitter_ps = 4.0e-02\n") == pytest.approx(0.04)
    for text in ["slope_v_per_ns = 9.17\n", "jitter_ps = nan\n", "jitter_ps = -1e-2\n", "jitter_ps = 3.0e-0x\n"]:
        with pytest.raises(BenchError):
            mb.read_jitter(text)


def test_log_trouble():
    bad = ["Error: no such vector v(foo)", "doAnalyses: TRAN:  Timestep too small; time = 1e-7",
           "meas tran upper_time when v(x)=1 fall=1 failed!", "error: measure  upper_time  :  no such vector"]
    for line in bad:
        assert mb.log_trouble(f"Circuit: x\n{line}\nNo. of Data Rows : 4\n")
    good = "Warning: singular matrix:  check node n.x\nWarning: Dynamic gmin stepping failed\njitter_ps = 3e-2\n"
    assert mb.log_trouble(good) == []


# Arrivals

@dataclass
class Arrival:
    time_ns: float
    pixel: int
    kind: str = "photon"


ARRIVALS = [Arrival(185.1182, 7), Arrival(209.1858, 10, "dark"), Arrival(254.6992, 7), Arrival(361.7312, 13),
            Arrival(398.0834, 3)]


def pwl_waves(text, stop_ns):
    """Evaluate the generated trigger sources on a fine grid."""
    sources = {}
    for line in text.splitlines():
        if line.startswith("vtrigger"):
            name = line.split()[0][1:]
            if line.endswith(" 0 0"):
                sources[name] = [0.0, 0.0]
                continue
            current = name
            sources[current] = line.split("pwl(")[1].split()
        else:
            sources[current] += line[1:].replace(")", "").split()
    time = np.linspace(0, stop_ns * NS, 400001)
    vectors = {}
    for name, fields in sources.items():
        if fields == [0.0, 0.0]:
            vectors[name] = np.zeros_like(time)
            continue
        fields = [f.replace(")", "") for f in fields]
        t = [mb.spice_number(f) for f in fields[0::2]]
        v = [float(f) for f in fields[1::2]]
        vectors[name] = np.interp(time, t, v)
    return time, vectors


def test_trigger_sources_land_on_the_arrivals():
    text = mb.trigger_sources(ARRIVALS)
    time, vectors = pwl_waves(text, 420.0)
    assert len(vectors) == 16
    for pixel in range(16):
        mine = [a.time_ns for a in ARRIVALS if a.pixel == pixel]
        found = crossings(time, vectors[f"trigger{pixel}"], 0.5, 1)
        assert found == pytest.approx([t * NS for t in mine], abs=2e-12)
        widths = [f - r for r, f in zip(found, crossings(time, vectors[f"trigger{pixel}"], 0.5, -1))]
        assert widths == pytest.approx([0.25 * NS] * len(mine), abs=2e-12)
        edges = [b - a for a, b in zip(crossings(time, vectors[f"trigger{pixel}"], 0.1, 1),
                                       crossings(time, vectors[f"trigger{pixel}"], 0.9, 1))]
        assert edges == pytest.approx([0.04 * NS] * len(mine), abs=2e-12)
    assert "vtrigger0 trigger0 0 0" in text.splitlines()


def test_trigger_sources_refuse_overlaps_and_bad_pixels():
    with pytest.raises(BenchError):
        mb.trigger_sources([Arrival(100.0, 4), Arrival(100.2, 4)])
    with pytest.raises(BenchError):
        mb.trigger_sources([Arrival(100.0, 16)])
    assert mb.run_stop_ns(ARRIVALS) == pytest.approx(448.0834)
    with pytest.raises(BenchError):
        mb.run_stop_ns([])


def column_waves(arrivals, ready_at=120.0, published=None, stop=500.0):
    wave = Builder(stop * NS)
    wave.level("vdd", VDD)
    wave.level("vddh", VDDH)
    for pixel in range(16):
        mine = [a.time_ns for a in arrivals if a.pixel == pixel]
        wave.pulses(f"trigger{pixel}", 0.0, 1.0, [(t * NS, (t + 0.25) * NS) for t in mine])
    wave.pulses("ready", 0.0, VDD, [(ready_at * NS, (stop - 1) * NS)])
    published = [(a.time_ns + 28.0, a.pixel) for a in arrivals] if published is None else published
    wave.pulses("event", 0.0, VDD, [(t * NS, (t + 4) * NS) for t, _ in published])
    for bit in range(4):
        wave.pulses(f"addr{bit}", 0.0, VDD, [((t - 1) * NS, (t + 6) * NS) for t, k in published if (k >> bit) & 1])
    wave.level("collision", 0.0)
    return wave.build()


def test_column_events_counts_pulses():
    published, ready = mb.column_events(column_waves(ARRIVALS), ARRIVALS)
    assert [e.address for e in published] == [7, 10, 7, 13, 3]
    assert ready == pytest.approx(120 * NS, abs=1e-12)
    fewer, _ = mb.column_events(column_waves(ARRIVALS, published=[(213.0, 7), (290.0, 13)]), ARRIVALS)
    assert len(fewer) == 2


def test_column_events_needs_ready_and_matching_triggers():
    with pytest.raises(BenchError, match="not ready"):
        mb.column_events(column_waves(ARRIVALS, ready_at=190.0), ARRIVALS)
    with pytest.raises(BenchError, match="triggers"):
        mb.column_events(column_waves(ARRIVALS[:-1]), ARRIVALS)
    moved = [Arrival(a.time_ns + (1.0 if i == 2 else 0.0), a.pixel) for i, a in enumerate(ARRIVALS)]
    with pytest.raises(BenchError, match="does not match"):
        mb.column_events(column_waves(moved), ARRIVALS)


def test_side_by_side_pairs_events():
    column = [types.SimpleNamespace(time=214.3 * NS, address=7, collision=False),
              types.SimpleNamespace(time=400.1 * NS, address=3, collision=True)]
    modelled = [types.SimpleNamespace(time_ns=213.0, address=7, collision=False),
                types.SimpleNamespace(time_ns=300.0, address=13, collision=False)]
    notes = mb.side_by_side(column, modelled)
    assert len(notes) == 3
    assert "214.30 ns 0111 flag 0 | model   213.00 ns 0111 flag 0" in notes[0]
    assert notes[1].startswith("column none | model   300.00 ns 1101")
    assert notes[2].endswith("| model none") and "0011 flag 1" in notes[2]


# Runs and exit status

def fake_ngspice(folder, body):
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)


@pytest.mark.parametrize("body, ok", [
    ("echo 'No. of Data Rows : 4'\nexit 0\n", True),
    ("echo 'Error: unknown subckt: xcol'\nexit 0\n", False),
    ("echo 'doAnalyses: TRAN:  Timestep too small'\nexit 0\n", False),
    ("echo fine\nexit 1\n", False),
])
def test_run_decks_checks_exit_and_log(tmp_path, monkeypatch, body, ok):
    fake_ngspice(tmp_path, body)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    deck = tmp_path / "one.sp"
    deck.write_text("title\n.end\n")
    if ok:
        cpu = mb.run_decks([deck], tmp_path)
        assert set(cpu) == {"one"} and cpu["one"] >= 0
    else:
        with pytest.raises(BenchError):
            mb.run_decks([deck], tmp_path)


def test_report_refuses_missing_or_nan(capsys):
    figures = {name: 1.0 for name in mb.FIGURES}
    mb.report(figures, ["a note"])
    out = capsys.readouterr().out
    assert "note: a note" in out and "count_diff = 1" in out
    for broken in ({k: v for k, v in figures.items() if k != "dead_ns"}, dict(figures, jitter_ps=float("nan"))):
        with pytest.raises(BenchError):
            mb.report(broken, [])
    assert capsys.readouterr().out == ""


class FakeModelError(Exception):
    pass


def fake_model(dead=40.0, events=None):
    def load_parameters(path):
        data = json.loads(path.read_text())
        for key in ("clock_period_ns", "edge_ns", "jitter_ps", "lines_ns"):
            if key not in data:
                raise FakeModelError(f"no {key}")
        return data

    published = events if events is not None else [
        types.SimpleNamespace(time_ns=a.time_ns + 27.0, address=a.pixel, collision=False) for a in ARRIVALS]
    return types.SimpleNamespace(
        ModelError=FakeModelError,
        load_parameters=load_parameters,
        load_arrivals=lambda path: list(ARRIVALS),
        read_cycles=lambda path: "cycles",
        simulate=lambda arrivals, parameters, cycles, seed=1: types.SimpleNamespace(events=published, lost=[], retries=0),
        dead_time=lambda parameters, cycles: dead,
    )


def bench_setup(tmp_path, monkeypatch, model, write=("edges", "noise", "arrivals"), jitter="3.0e-02"):
    folder = tmp_path / "run"
    folder.mkdir()
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    kit = tmp_path / "pdk" / mb.STDCELLS
    kit.parent.mkdir(parents=True)
    kit.write_text("* cells\n")
    image = tmp_path / "column_fsm"
    image.write_text("image\n")
    monkeypatch.setattr(mb, "LOGIC_IMAGE", image)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setattr(mb, "model", model)

    def simulate(decks, where):
        for deck in decks:
            name = deck.stem
            assert deck.is_file()
            if name not in write:
                continue
            if name == "edges":
                write_wrdata(where / "edges.txt", edge_waves())
            elif name == "noise":
                (where / "noise.log").write_text(f"slope_v_per_ns = 9.1\njitter_ps = {jitter}\n")
            else:
                write_wrdata(where / "arrivals.txt", column_waves(ARRIVALS))
        return {deck.stem: 1.5 for deck in decks}

    monkeypatch.setattr(mb, "run_decks", simulate)
    return folder


def test_bench_prints_every_figure(tmp_path, monkeypatch, capsys):
    folder = bench_setup(tmp_path, monkeypatch, fake_model(events=[
        types.SimpleNamespace(time_ns=a.time_ns + 27.0, address=a.pixel, collision=False) for a in ARRIVALS[:3]]))
    assert mb.main() == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line and not line.startswith("note"))
    assert set(mb.FIGURES) <= set(figures)
    assert figures["detected"] == "3" and figures["column_detected"] == "5" and figures["count_diff"] == "2"
    assert float(figures["dead_ns"]) == pytest.approx(40.0)
    assert float(figures["lines_ns"]) == pytest.approx(5.71, abs=TOLERANCE)
    assert float(figures["jitter_ps"]) == pytest.approx(0.03)
    written = json.loads((folder / "parameters.json").read_text())
    assert written["corner"] == "typ" and written["edge_ns"]["15"] == pytest.approx(0.81, abs=TOLERANCE)
    assert (folder / "column_fsm").resolve() == mb.LOGIC_IMAGE
    assert "$" not in (folder / "arrivals.sp").read_text()


@pytest.mark.parametrize("case", ["no jitter", "no wrdata", "nan dead time", "model refuses"])
def test_bench_exits_nonzero_without_a_figure(tmp_path, monkeypatch, capsys, case):
    model = fake_model(dead=float("nan") if case == "nan dead time" else 40.0)
    if case == "model refuses":
        def refuse(path):
            raise FakeModelError("bad parameters")
        model.load_parameters = refuse
    write = ("edges", "noise") if case == "no wrdata" else ("edges", "noise", "arrivals")
    bench_setup(tmp_path, monkeypatch, model, write=write, jitter="nan" if case == "no jitter" else "3.0e-02")
    assert mb.main() == 1
    out = capsys.readouterr().out
    assert "dead_ns" not in out and "count_diff" not in out


def test_bench_exits_nonzero_when_a_run_fails(tmp_path, monkeypatch, capsys):
    bench_setup(tmp_path, monkeypatch, fake_model())

    def failing(decks, where):
        raise BenchError("edges exited with 1")

    monkeypatch.setattr(mb, "run_decks", failing)
    assert mb.main() == 1
    assert capsys.readouterr().out == ""


def test_timing_runs_the_edges_alone_and_prints_the_dead_time(tmp_path, monkeypatch, capsys):
    folder = bench_setup(tmp_path, monkeypatch, fake_model(dead=41.5), write=("edges",))
    ran = []
    simulate = mb.run_decks

    def record(decks, where):
        ran.extend(deck.stem for deck in decks)
        return simulate(decks, where)

    monkeypatch.setattr(mb, "run_decks", record)
    assert mb.main(["timing"]) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line and not line.startswith("note"))
    assert ran == ["edges"]
    assert set(mb.TIMING_FIGURES) <= set(figures)
    assert float(figures["dead_ns"]) == pytest.approx(41.5)
    assert float(figures["lines_ns"]) == pytest.approx(5.71, abs=TOLERANCE)
    assert "jitter_ps" not in figures and "count_diff" not in figures
    written = json.loads((folder / "parameters.json").read_text())
    assert written["jitter_ps"] == 0.0 and "jitter not simulated" in written["made_by"]


@pytest.mark.parametrize("case", ["no wrdata", "nan dead time"])
def test_timing_exits_nonzero_without_a_figure(tmp_path, monkeypatch, capsys, case):
    model = fake_model(dead=float("nan") if case == "nan dead time" else 40.0)
    bench_setup(tmp_path, monkeypatch, model, write=() if case == "no wrdata" else ("edges",))
    assert mb.main(["timing"]) == 1
    assert "dead_ns" not in capsys.readouterr().out


def test_unknown_entry_is_refused(capsys):
    assert mb.main(["dead"]) == 2
    assert mb.main(["timing", "extra"]) == 2
