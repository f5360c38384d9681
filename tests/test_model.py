"""Known answers and boundaries of the column model in moorbus.model."""

import json
import math
import shlex
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from moorbus import model
from moorbus.model import Arrival, Event, ModelError

CASES = Path(__file__).parent / "cases"
PARAMETER_FILE = CASES / "model_parameters.json"
ARRIVAL_FILE = CASES / "arrivals.csv"

P = model.load_parameters(PARAMETER_FILE)
# Counts of the earlier full-cycle design, which the known answers below use
C = model.Cycles(collect=4, recharge=2, release_wait=4, idle_wait=4, settle_timeout=16, sync_depth=2)

FIRST, SECOND = 5, 10


def photon(time_ns, pixel):
    return Arrival(time_ns, pixel, "photon")


# Edges of a lone event, counted from the clock and the cycle counts

def first_edge_after(time_ns):
    return math.floor((time_ns - P.clock_first_edge_ns) / P.clock_period_ns) + 1


def publish_edge(strobe_ns):
    """The strobe reaches the last synchroniser stage, the next edge enters COLLECT."""
    return P.clock_edge(first_edge_after(strobe_ns) + C.sync_depth + C.collect)


def release_edge(strobe_ns):
    return publish_edge(strobe_ns) + C.recharge * P.clock_period_ns


def lone_start():
    """An avalanche on FIRST whose strobe lands in the middle of a clock cycle."""
    strobe = P.clock_edge(40) + P.clock_period_ns / 2
    return strobe - P.strobe(FIRST), strobe


def run(*arrivals, parameters=P):
    return model.simulate(list(arrivals), parameters, C, seed=3)


# Cycle counts

def test_cycles_from_rtl():
    assert (C.collect, C.recharge, C.release_wait) == (4, 2, 4)
    assert (C.idle_wait, C.settle_timeout, C.sync_depth) == (4, 16, 2)


def test_cycles_follow_the_rtl_text(tmp_path):
    text = model.RTL.read_text().replace("if (count == 4'd2)         next = RECHARGE;\n            RECHARGE",
                                         "if (count == 4'd5)         next = RECHARGE;\n            RECHARGE")
    assert "4'd5" in text
    rtl = tmp_path / "column_fsm.sv"
    rtl.write_text(text)
    cycles = model.read_cycles(rtl)
    assert (cycles.collect, cycles.window_halves) == (6, 2 * (cycles.sync_depth + 6))


def test_cycles_of_the_rtl():
    """The RTL as built closes its window on either edge, 10 half cycles after the catch."""
    built = model.read_cycles()
    assert (built.falling_sync, built.window_halves, built.recharge, built.arming) == (True, 10, 1, "clear_rising")
    assert (built.collect, built.sync_depth) == (3, 2)
    assert (C.falling_sync, C.window_halves, C.arming) == (False, None, "entry")


@pytest.mark.parametrize("armed_gate, clear_sync, arming", [
    (False, True, "clear_rising"), (True, True, "clear"), (False, False, "rising"), (True, False, "entry")])
def test_arming_rule_is_read(tmp_path, armed_gate, clear_sync, arming):
    text = model.RTL.read_text()
    assert "assign clash = |(a & ab);" in text and "logic [1:0] clear_sync;" in text
    if armed_gate:
        text = text.replace("assign clash = |(a & ab);", "assign clash = arm & |(a & ab);")
    if not clear_sync:
        text = text.replace("logic [1:0] clear_sync;", "logic [1:0] pairs_clear;")
    rtl = tmp_path / "column_fsm.sv"
    rtl.write_text(text)
    assert model.read_cycles(rtl).arming == arming


@pytest.mark.parametrize("old, new", [
    ("if (count == 4'd0)         next = RELEASE;", "next = RELEASE;"),
    ("always_ff @(negedge clk", "always_ff @(posedge clk"),
    ("logic [1:0] clear_sync;", "logic [2:0] clear_sync;"),
    ("assign clash", "assign other"),
    ("logic [1:0] strobe_sync;", "logic strobe_sync;"),
    ("logic [1:0] idle_sync;", "logic [2:0] idle_sync;"),
    ("case (state)", "unique case (state_q)"),
])
def test_cycles_missing_from_rtl(tmp_path, old, new):
    text = model.RTL.read_text()
    assert old in text
    rtl = tmp_path / "column_fsm.sv"
    rtl.write_text(text.replace(old, new))
    with pytest.raises(ModelError):
        model.read_cycles(rtl)


def test_cycles_without_rtl(tmp_path):
    with pytest.raises(ModelError):
        model.read_cycles(tmp_path / "absent.sv")


# Lone events

def test_lone_event_every_pixel():
    for pixel in range(16):
        strobe = P.clock_edge(30) + 1.0
        result = run(photon(strobe - P.strobe(pixel), pixel))
        assert [(e.address, e.collision) for e in result.events] == [(pixel, False)]
        assert result.events[0].time_ns == pytest.approx(publish_edge(strobe))
        assert result.retries == 0 and not result.lost


def test_jitter_is_in_picoseconds():
    loud = replace(P, jitter_ps=100.0)
    arrivals = [photon(200.0 + 100.0 * i, FIRST) for i in range(400)]
    result = model.simulate(arrivals, loud, C, seed=5)
    offsets = [e.edge_ns - a.time_ns - loud.edge(FIRST) for e, a in zip(result.events, arrivals)]
    assert len(offsets) == 400
    assert np.std(offsets) == pytest.approx(0.1, rel=0.15)
    again = model.simulate(arrivals, loud, C, seed=5)
    assert [e.edge_ns for e in again.events] == [e.edge_ns for e in result.events]


# Pairs and the recharge pulse

def test_pair_in_collision_window():
    t, _ = lone_start()
    result = run(photon(t, 3), photon(t + 5.0, 12))
    assert [(e.address, e.collision) for e in result.events] == [(3, True)]
    assert result.retries == 0


def test_pair_in_collision_window_other_order():
    t, _ = lone_start()
    result = run(photon(t, 12), photon(t + 5.0, 3))
    assert [(e.address, e.collision) for e in result.events] == [(12, True)]


def test_held_through_recharge_pulse():
    t, strobe = lone_start()
    fall = publish_edge(strobe) + P.nrech_fall_ns
    held = fall + 1.0
    assert held + P.edge(SECOND) < fall + P.idle_ns
    later = release_edge(strobe) + 100.0
    result = run(photon(t, FIRST), photon(held, SECOND), photon(later, SECOND))

    assert result.retries == 1
    assert [(e.address, e.collision) for e in result.events] == [(FIRST, False), (SECOND, False)]
    assert photon(held, SECOND) in result.lost and photon(held, SECOND) in result.fired
    assert [pulse.retry for pulse in result.pulses] == [False, True, False]


def test_no_strobe_while_out_is_held():
    t, strobe = lone_start()
    fall = publish_edge(strobe) + P.nrech_fall_ns
    held = fall + 1.0
    during_release = release_edge(strobe) + 2.0
    result = run(photon(t, FIRST), photon(held, SECOND), photon(during_release, 3))

    assert [(e.address, e.collision) for e in result.events] == [(FIRST, False)]
    assert result.retries == 1
    assert result.lost == [photon(held, SECOND), photon(during_release, 3)]
    assert result.pulses[1].rearmed and len(result.pulses[1].rearmed) == 2


# An avalanche still running when MR turns on is held, so the boundary is hold_ns before the fall

@pytest.mark.parametrize("offset", [-0.5, 0.5])
def test_arrival_against_nrech_fall(offset):
    t, strobe = lone_start()
    fall = publish_edge(strobe) + P.nrech_fall_ns
    second = fall - P.hold_ns + offset
    assert second + P.edge(SECOND) < fall + P.idle_ns
    result = run(photon(t, FIRST), photon(second, SECOND))
    assert [(e.address, e.collision) for e in result.events] == [(FIRST, False)]
    assert result.lost == [photon(second, SECOND)]
    assert result.retries == (1 if offset > 0 else 0)


def test_strobe_ahead_of_address_is_flagged():
    early = replace(P, address_ns=(2.5, 2.6))
    t, _ = lone_start()
    result = run(photon(t, 6), parameters=early)
    assert [(e.address, e.collision) for e in result.events] == [(0, True)]


# Boundary (a): the strobe of a held pixel against the edge that enters RELEASE

@pytest.mark.parametrize("offset", [-0.5, 0.5])
def test_strobe_against_release_edge(offset):
    t, strobe = lone_start()
    release = release_edge(strobe)
    second = release - P.strobe(SECOND) + offset
    fall = publish_edge(strobe) + P.nrech_fall_ns
    assert fall < second < release + P.nrech_rise_ns
    assert second + P.edge(SECOND) > fall + P.idle_ns

    result = run(photon(t, FIRST), photon(second, SECOND))
    if offset > 0:
        assert [(e.address, e.collision) for e in result.events] == [(FIRST, False), (SECOND, False)]
        assert result.retries == 0 and not result.lost
    else:
        assert [(e.address, e.collision) for e in result.events] == [(FIRST, False)]
        assert result.retries == 1
        assert result.lost == [photon(second, SECOND)]
        assert result.fired == [photon(t, FIRST), photon(second, SECOND)]


# Boundary (b): the second pixel's address outputs against the edge that drops arm

@pytest.mark.parametrize("offset", [-0.5, 0.5])
def test_address_against_disarming_edge(offset):
    t, strobe = lone_start()
    publish = publish_edge(strobe)
    second = publish - P.address(SECOND) + offset
    assert second < publish + P.nrech_fall_ns
    later = release_edge(strobe) + 100.0

    result = run(photon(t, FIRST), photon(second, SECOND), photon(later, SECOND))
    assert [e.address for e in result.events] == [FIRST, SECOND]
    assert result.events[0].collision == (offset < 0)
    assert not result.events[1].collision
    assert result.retries == 0
    assert result.lost == [photon(second, SECOND)]


# Boundary (c): an arrival on a fired pixel against its re-arming time

@pytest.mark.parametrize("offset", [-0.5, 0.5])
def test_arrival_against_rearming(offset):
    t, strobe = lone_start()
    fall = publish_edge(strobe) + P.nrech_fall_ns
    again = fall + P.rearm_ns + offset
    assert again < release_edge(strobe) + P.nrech_rise_ns
    assert again + P.strobe(FIRST) < release_edge(strobe)

    result = run(photon(t, FIRST), photon(again, FIRST))
    assert [(e.address, e.collision) for e in result.events] == [(FIRST, False)]
    assert result.lost == [photon(again, FIRST)]
    if offset < 0:
        assert result.fired == [photon(t, FIRST)]
        assert result.retries == 0
    else:
        assert result.fired == [photon(t, FIRST), photon(again, FIRST)]
        assert result.retries == 1


# Dead time

def expected_dead(parameters, slow_end):
    """Worst phase: the strobe lands just after an edge and waits a whole period."""
    p = parameters
    finish = max(p.nrech_fall_ns + p.rearm_ns,
                 C.recharge * p.clock_period_ns + p.nrech_rise_ns,
                 p.nrech_fall_ns + p.lines_ns)
    return slow_end + (1 + C.sync_depth + C.collect) * p.clock_period_ns + finish


@pytest.mark.parametrize("changes", [{}, {"lines_ns": 12.0}, {"rearm_ns": 11.0}])
def test_dead_time_known_answer(changes):
    parameters = replace(P, **changes)
    dead = model.dead_time(parameters, C)
    assert dead == pytest.approx(expected_dead(parameters, max(P.strobe_ns)), abs=0.002)


def test_dead_time_with_retries():
    """Lines that come back after RELEASE gives up bring a retry, and the lines still end the dead time."""
    parameters = replace(P, idle_ns=37.5, lines_ns=54.5)
    arrival = photon(parameters.clock_edge(10) + 0.001 - parameters.strobe(0), 0)
    result = model.simulate([arrival], parameters, C)
    assert len(result.events) == 1 and result.retries >= 1
    dead = model.dead_time(parameters, C)
    assert dead == pytest.approx(expected_dead(parameters, max(P.strobe_ns)), abs=0.002)
    assert dead > 80.0


@pytest.mark.parametrize("strobe", [(2.0, 3.0), (3.0, 2.0)])
def test_dead_time_takes_slower_end(strobe):
    parameters = replace(P, strobe_ns=strobe)
    dead = model.dead_time(parameters, C)
    assert dead == pytest.approx(expected_dead(parameters, 3.0), abs=0.002)
    assert dead > model.dead_time(replace(P, strobe_ns=(2.0, 2.0)), C) + 0.9


def test_low_rate_is_nonparalysable():
    rng = np.random.default_rng(11)
    span = 10_000_000.0
    arrivals = model.poisson_arrivals(rng, 1e-3, 100.0, span)
    result = model.simulate(arrivals, P, C, seed=11)
    rate = len(arrivals) / span
    tau = model.dead_time(P, C)
    share = len(result.events) / len(arrivals)
    assert share == pytest.approx(1 / (1 + rate * tau), rel=0.01)
    assert share != pytest.approx(1 / (1 + rate * 2 * tau), rel=0.02)
    assert share != pytest.approx(1 / (1 + rate * 0.5 * tau), rel=0.01)


# PPM

def test_slot_errors_known_answer():
    chosen = np.array([1, 1, 0, 3])
    events = [Event(0, 0, False, 31.0), Event(0, 0, False, 11.0),
              Event(0, 0, False, 40.0 + 25.0),
              Event(0, 0, False, 120.0 + 31.0), Event(0, 0, False, 120.0 + 1.0)]
    assert model.slot_errors(events, chosen, 10.0, 4) == (2, 1)


def test_ppm_without_background():
    rng = np.random.default_rng(2)
    chosen, arrivals = model.ppm_stream(rng, 100.0, 4, 0.01, 0.0, 2000)
    result = model.simulate(arrivals, P, C, seed=2)
    wrong, empty = model.slot_errors(result.events, chosen, 100.0, 4)
    assert (wrong + empty) / 2000 == pytest.approx(math.exp(-1), abs=0.04)
    assert wrong < 20


# Files

def parameter_data():
    return json.loads(PARAMETER_FILE.read_text())


def write_parameters(tmp_path, data):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data) if isinstance(data, dict) else data)
    return path


def test_parameters_interpolate():
    assert P.edge(0) == 0.74 and P.edge(15) == 0.76
    assert P.strobe(5) == pytest.approx(2.05 + 0.03 / 3)


def test_parameters_missing_file(tmp_path):
    with pytest.raises(ModelError):
        model.load_parameters(tmp_path / "absent.json")


@pytest.mark.parametrize("key", list(parameter_data()))
def test_parameters_missing_key(tmp_path, key):
    data = parameter_data()
    del data[key]
    with pytest.raises(ModelError):
        model.load_parameters(write_parameters(tmp_path, data))


@pytest.mark.parametrize("key, value", [
    ("idle_ns", "3.0"), ("rearm_ns", float("nan")), ("nrech_fall_ns", -0.1), ("lines_ns", None),
    ("jitter_ps", True), ("edge_ns", {"0": 0.7}), ("address_ns", {"0": 0.75, "15": "slow"}),
    ("strobe_ns", {"0": -2.05, "15": 2.08}), ("strobe_ns", {"0": 0.5, "15": 2.08}),
    ("clock_period_ns", 0.0), ("clock_first_edge_ns", float("inf")), ("corner", 3),
    ("hold_ns", -0.5), ("hold_ns", "0.5"),
])
def test_parameters_garbled(tmp_path, key, value):
    data = parameter_data()
    data[key] = value
    with pytest.raises(ModelError):
        model.load_parameters(write_parameters(tmp_path, data))


@pytest.mark.parametrize("text", ["", "edge_ns = 0.74", "[1, 2]", '{"corner": "typ",'])
def test_parameters_not_json(tmp_path, text):
    with pytest.raises(ModelError):
        model.load_parameters(write_parameters(tmp_path, text))


def test_arrival_file():
    arrivals = model.load_arrivals(ARRIVAL_FILE)
    assert len(arrivals) == 40
    assert all(130.0 <= a.time_ns <= 2130.0 for a in arrivals)
    assert {a.kind for a in arrivals} <= {"photon", "dark"}


def test_arrival_file_redraws(tmp_path):
    command = shlex.split(ARRIVAL_FILE.read_text().splitlines()[0].lstrip("# "))
    assert command[:3] == ["python3", "-m", "moorbus.model"]
    words = command[3:]
    words[words.index("--out") + 1] = str(tmp_path / "again.csv")
    assert model.main(words) == 0
    body = lambda path: [line for line in path.read_text().splitlines() if not line.startswith("#")]
    assert body(tmp_path / "again.csv") == body(ARRIVAL_FILE)


def test_arrivals_missing_file(tmp_path):
    with pytest.raises(ModelError):
        model.load_arrivals(tmp_path / "absent.csv")


@pytest.mark.parametrize("rows", [
    ["130.0,16,photon"], ["130.0,-1,photon"], ["early,3,photon"], ["130.0,3"], ["130.0,3,muon"],
    ["130.0,3.5,photon"], ["nan,3,photon"], ["140.0,3,photon", "130.0,4,photon"],
    ["130.0,3,photon", "# late comment"], ["130.0,3,photon", ""], [],
])
def test_arrivals_bad_rows(tmp_path, rows):
    path = tmp_path / "arrivals.csv"
    path.write_text("\n".join(["# test input", model.HEADER] + rows) + "\n")
    with pytest.raises(ModelError):
        model.load_arrivals(path)


def test_arrivals_without_header(tmp_path):
    path = tmp_path / "arrivals.csv"
    path.write_text("# test input\n130.0,3,photon\n")
    with pytest.raises(ModelError):
        model.load_arrivals(path)


# Command line

def test_run_prints_figures(capsys):
    assert model.main(["run", "--parameters", str(PARAMETER_FILE), "--arrivals", str(ARRIVAL_FILE)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if not line.startswith("#"))
    assert set(figures) == {"detected", "dead_ns"}
    built = model.read_cycles()
    result = model.simulate(model.load_arrivals(ARRIVAL_FILE), P, built)
    assert int(figures["detected"]) == len(result.events)
    assert 0 < len(result.events) < 40
    assert float(figures["dead_ns"]) == pytest.approx(model.dead_time(P, built), abs=1e-3)


def test_run_fails_on_missing_file(tmp_path, capsys):
    assert model.main(["run", "--parameters", str(tmp_path / "absent.json"), "--arrivals", str(ARRIVAL_FILE)]) == 1
    assert "error" in capsys.readouterr().err


# Configurations of the dead-time route

HALVES10 = model.Configuration("halves10_pulse1_rising", falling_sync=True, window_halves=10,
                               recharge_cycles=1, arming="rising")
CORNER_FILES = [CASES / f"model_parameters_2357136_{corner}.json" for corner in ("typ", "slow", "fast")]


def test_default_configuration_is_the_rtl():
    assert model.RTL_AS_BUILT.resolve(P, C) == (P, C)
    assert model.CONFIGURATIONS[0] == model.RTL_AS_BUILT


def test_overrides_and_pulse():
    configuration = model.Configuration("what-if", recharge_cycles=1, delays=(("lines_ns", 3.0),))
    parameters, cycles = configuration.resolve(P, C)
    assert (parameters.lines_ns, cycles.recharge) == (3.0, 1)
    assert (cycles.collect, cycles.sync_depth) == (C.collect, C.sync_depth)
    assert configuration.resolve(parameters, cycles) == (parameters, cycles)


@pytest.mark.parametrize("offset, closing", [(-0.001, 20.0), (0.001, 22.0), (1.999, 22.0), (2.001, 24.0)])
def test_window_closes_on_either_edge(offset, closing):
    """Counted in half cycles from the first edge of either polarity after the strobe."""
    rising = P.clock_edge(40)
    strobe = rising + offset
    result = model.simulate([photon(strobe - P.strobe(FIRST), FIRST)], P, C, configuration=HALVES10)
    assert [(e.address, e.collision) for e in result.events] == [(FIRST, False)]
    assert result.pulses[0].start_ns == pytest.approx(rising + closing)
    assert result.pulses[0].end_ns == pytest.approx(rising + closing + P.clock_period_ns)


def test_dead_time_known_answer_halves():
    """Worst phase 1 ps after an edge: 2.08 + 1.999 + 20 ns to the closing edge, then a 4 ns
    pulse and 2.2 ns of nrech_h rise, which beat 2.0 + 4.0 ns of fall and lines."""
    assert model.dead_time(P, C, HALVES10) == pytest.approx(30.279, abs=0.002)
    two_cycles = replace(HALVES10, recharge_cycles=2)
    assert model.dead_time(P, C, two_cycles) == pytest.approx(34.279, abs=0.002)
    lines = replace(HALVES10, delays=(("lines_ns", 5.0),))
    assert model.dead_time(P, C, lines) == pytest.approx(31.079, abs=0.002)


@pytest.mark.parametrize("first, second, margin", [(0, 15, 1.271), (15, 0, 1.331)])
def test_pair_margin_known_answer(first, second, margin):
    """Strobe 1 ps before a rising edge: the window closes 20 ns after it, and the second
    address comes 20 ns after the first avalanche plus its own delay."""
    strobe = P.clock_edge(40) - 0.001
    quiet = replace(P, jitter_ps=0.0)
    pair, arming, wrong = model.pair_then_lone(quiet, C, HALVES10, strobe, first, second)
    assert pair == pytest.approx(margin, abs=1e-6)
    assert arming == pytest.approx(P.clock_period_ns - P.nrech_fall_ns - P.idle_ns, abs=1e-6)
    assert not wrong


def test_pair_flagged_with_rising_arming():
    t, _ = lone_start()
    result = model.simulate([photon(t, 3), photon(t + 5.0, 12)], P, C, configuration=HALVES10)
    assert [(e.address, e.collision) for e in result.events] == [(3, True)]


@pytest.mark.parametrize("arming, flagged", [("entry", True), ("rising", False)])
def test_lone_event_after_pair(arming, flagged):
    """With a one-cycle pulse the pair's rails are still active when arm rises."""
    configuration = replace(HALVES10, arming=arming)
    t, _ = lone_start()
    result = model.simulate([photon(t, 3), photon(t + 20.0, 12), photon(t + 60.0, 5)], P, C,
                            configuration=configuration)
    assert [(e.address, e.collision) for e in result.events] == [(3, True), (5, flagged)]


CLEAR = replace(HALVES10, name="halves10_pulse1_clear", arming="clear")


def test_clear_arming_waits_for_the_pair():
    """After a flagged event arm waits for two rising edges that see no pair active, with the
    synchroniser held through the pulse; the lone event after it comes out right."""
    t, _ = lone_start()
    result = model.simulate([photon(t, 3), photon(t + 20.0, 12), photon(t + 60.0, 5)], P, C, configuration=CLEAR)
    assert [(e.address, e.collision) for e in result.events] == [(3, True), (5, False)]
    pulse = result.pulses[0]
    armed = [edge for edge in result.arm_rises if edge >= pulse.end_ns][0]
    idle = pulse.idle_ns
    first_rising = math.ceil((idle - P.clock_first_edge_ns) / P.clock_period_ns) * P.clock_period_ns + P.clock_first_edge_ns
    assert armed == pytest.approx(first_rising + C.sync_depth * P.clock_period_ns)


def test_clear_arming_after_a_lone_event_is_at_once():
    """A lone event sets no flag, so arm rises as the pulse ends, as with the other rules."""
    t, _ = lone_start()
    for configuration in (CLEAR, HALVES10):
        result = model.simulate([photon(t, 3)], P, C, configuration=configuration)
        assert result.arm_rises[-1] == pytest.approx(result.pulses[0].end_ns)


@pytest.mark.parametrize("offset", [-0.001, 0.001, 1.999, 2.001])
def test_clear_arming_margin_positive(offset):
    """A clash just before the window closes must not leave a stale clear in the synchroniser."""
    strobe = P.clock_edge(40) + offset
    quiet = replace(P, jitter_ps=0.0)
    for first, second in ((0, 15), (15, 0)):
        pair, arming, wrong = model.pair_then_lone(quiet, C, CLEAR, strobe, first, second)
        assert arming >= P.clock_period_ns and not wrong


@pytest.mark.parametrize("arming, flagged", [("clear", True), ("clear_rising", False)])
def test_clash_up_before_arm_after_an_unflagged_event(arming, flagged):
    """A photon 0.5 ns after the window closes is re-armed by the same pulse, but its rails
    still clash with the first pixel's as arm rises. Only a rising clash keeps the next
    lone event clean."""
    t, _ = lone_start()
    configuration = replace(CLEAR, arming=arming)
    first = model.simulate([photon(t, 3)], P, C, configuration=configuration)
    close = first.pulses[0].start_ns
    assert first.pulses[0].end_ns < close + P.nrech_fall_ns + P.idle_ns
    result = model.simulate([photon(t, 3), photon(close + 0.5, 12), photon(t + 80.0, 5)], P, C,
                            configuration=configuration)
    assert [(e.address, e.collision) for e in result.events] == [(3, False), (5, flagged)]


def test_today_arming_margin():
    strobe = P.clock_edge(40) + 1.0
    pair, arming, wrong = model.pair_then_lone(replace(P, jitter_ps=0.0), C, model.RTL_AS_BUILT, strobe, 0, 15)
    assert arming == pytest.approx(C.recharge * P.clock_period_ns - P.nrech_fall_ns - P.idle_ns, abs=1e-6)
    assert not wrong


@pytest.mark.parametrize("address, margin", [((0.75, 0.78), 1.271), ((0.78, 0.75), 1.301)])
def test_sweep_takes_worse_pair_order(address, margin):
    figures = model.sweep(replace(P, address_ns=address), C, HALVES10)
    assert figures.pair_margin_ns == pytest.approx(margin, abs=1e-6)
    assert figures.lone_flagged == 0


@pytest.mark.parametrize("strobe", [(2.0, 3.0), (3.0, 2.0)])
def test_sweep_takes_slower_end(strobe):
    figures = model.sweep(replace(P, strobe_ns=strobe), C, HALVES10)
    assert figures.dead_ns == pytest.approx(3.0 + 1.999 + 20.0 + 4.0 + 2.2, abs=0.002)


def test_taken():
    good = model.Sweep(29.9, 1.2, -1.0, 0)
    assert model.taken(HALVES10, {"typ": good, "slow": good, "fast": good}, C)
    assert not model.taken(HALVES10, {"slow": good, "fast": replace(good, pair_margin_ns=0.9)}, C)
    assert not model.taken(HALVES10, {"slow": replace(good, dead_ns=30.1)}, C)
    assert not model.taken(HALVES10, {"slow": replace(good, lone_flagged=1)}, C)
    entry = replace(HALVES10, arming="entry")
    assert not model.taken(entry, {"slow": good}, C)
    assert model.taken(entry, {"slow": replace(good, arm_margin_ns=0.5)}, C)
    # Without a rule of its own a configuration takes the RTL's
    assert not model.taken(replace(HALVES10, arming=None), {"slow": good}, C)
    assert model.taken(replace(HALVES10, arming=None), {"slow": good}, replace(C, arming="rising"))
    with pytest.raises(ModelError):
        model.taken(HALVES10, {"typ": good}, C)


@pytest.mark.parametrize("settings", [
    {"falling_sync": False, "window_halves": 10},
    {"falling_sync": True, "window_halves": 10.0},
    {"recharge_cycles": 0},
    {"arming": "idle"},
    {"delays": (("clock_period_ns", 2.0),)},
    {"delays": (("lines_ns", -1.0),)},
    {"delays": (("lines_ns", "fast"),)},
])
def test_configuration_garbled(settings):
    with pytest.raises(ModelError):
        model.Configuration("garbled", **settings)


def test_falling_synchroniser_needs_a_window():
    """The full-cycle RTL has no window in half cycles to lend."""
    with pytest.raises(ModelError):
        model.Configuration("no window", falling_sync=True).resolve(P, C)


def test_window_shorter_than_synchroniser():
    configuration = model.Configuration("short", falling_sync=True, window_halves=2 * C.sync_depth)
    with pytest.raises(ModelError):
        model.dead_time(P, C, configuration)


def test_sweep_command(capsys):
    assert model.main(["sweep", "--parameters", *map(str, CORNER_FILES),
                       "--configuration", "rtl", "halves12"]) == 0
    rows = {}
    for line in capsys.readouterr().out.splitlines():
        if not line.startswith("#") and " = " not in line:
            name, corner, dead, pair, arming, flagged = line.split()
            rows[name, corner] = (float(dead), float(pair), float(arming), int(flagged))
    assert len(rows) == 6
    slow = model.load_parameters(CORNER_FILES[1])
    assert rows["rtl", "slow"][0] == pytest.approx(model.dead_time(slow, model.read_cycles()), abs=1e-3)
    # Two half cycles more of window and a second cycle of pulse
    assert rows["halves12", "slow"][0] > rows["rtl", "slow"][0] + 6.0
    assert all(row[3] == 0 for row in rows.values())


@pytest.mark.parametrize("words", [["--configuration", "absent"], ["--phases", "0"], ["--phases", "39"]])
def test_sweep_command_refuses(words, capsys):
    assert model.main(["sweep", "--parameters", *map(str, CORNER_FILES), *words]) == 1
    assert "error" in capsys.readouterr().err


def test_sweep_command_garbled_parameters(tmp_path, capsys):
    garbled = tmp_path / "slow.json"
    garbled.write_text(CORNER_FILES[1].read_text().replace('"lines_ns"', '"line_ns"'))
    assert model.main(["sweep", "--parameters", str(CORNER_FILES[0]), str(garbled)]) == 1
    assert "lines_ns" in capsys.readouterr().err
