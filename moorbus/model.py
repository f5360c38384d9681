"""Behavioural model of the column: arrivals through the pixels, the lines and column_fsm."""

import argparse
import heapq
import json
import math
import re
import shlex
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "column_fsm.sv"

PIXELS = 16
KINDS = ("photon", "dark")
HEADER = "time_ns,pixel,kind"

IDLE, COLLECT, RECHARGE, RELEASE = "IDLE", "COLLECT", "RECHARGE", "RELEASE"
ARMED_STATES = (IDLE, COLLECT, RELEASE)

# Receiver outputs: a[j] is line j, ab[j] is line 4 + j and out is line 8
OUT = 8
LINES = 9

# Guard against a column that never settles, counted in clock cycles
SETTLE_CYCLES = 100_000

class ModelError(Exception):
    """A parameter, arrival or RTL file that the model cannot use, or a run it cannot decide."""


# Parameters

@dataclass(frozen=True)
class Parameters:
    corner: str
    made_by: str
    clock_period_ns: float
    clock_first_edge_ns: float
    edge_ns: tuple
    address_ns: tuple
    strobe_ns: tuple
    jitter_ps: float
    nrech_fall_ns: float
    nrech_rise_ns: float
    rearm_ns: float
    idle_ns: float
    lines_ns: float
    hold_ns: float

    def edge(self, pixel):
        """Avalanche to `out` rising at pixel."""
        return along(self.edge_ns, pixel)

    def address(self, pixel):
        """Avalanche to the last of the pixel's address outputs rising."""
        return along(self.address_ns, pixel)

    def strobe(self, pixel):
        """Avalanche to `strobe` rising, when that avalanche starts `out`."""
        return along(self.strobe_ns, pixel)

    def clock_edge(self, n):
        return self.clock_first_edge_ns + n * self.clock_period_ns


def along(ends, pixel):
    """Linear in position between pixel 0 and pixel 15."""
    bottom, top = ends
    return bottom + (top - bottom) * pixel / (PIXELS - 1)


SCALARS = ("clock_period_ns", "clock_first_edge_ns", "jitter_ps", "nrech_fall_ns",
           "nrech_rise_ns", "rearm_ns", "idle_ns", "lines_ns", "hold_ns")
BY_PIXEL = ("edge_ns", "address_ns", "strobe_ns")


def number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite: {value!r}")
    if value < 0:
        raise ModelError(f"{name} is negative: {value!r}")
    return float(value)


def load_parameters(path):
    """Parameters of one corner from the JSON file that the model bench writes."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise ModelError(f"cannot read parameter file {path}: {error}") from error
    except ValueError as error:
        raise ModelError(f"parameter file {path} is not JSON: {error}") from error
    if not isinstance(data, dict):
        raise ModelError(f"parameter file {path} holds no object")

    missing = [key for key in ("corner", "made_by") + SCALARS + BY_PIXEL if key not in data]
    if missing:
        raise ModelError(f"parameter file {path} lacks {', '.join(missing)}")

    text = {}
    for key in ("corner", "made_by"):
        if not isinstance(data[key], str) or not data[key].strip():
            raise ModelError(f"{key} in {path} is not a text")
        text[key] = data[key]

    values = {key: number(data[key], key) for key in SCALARS}
    for key in BY_PIXEL:
        ends = data[key]
        if not isinstance(ends, dict) or "0" not in ends or "15" not in ends:
            raise ModelError(f"{key} in {path} needs entries \"0\" and \"15\"")
        values[key] = (number(ends["0"], f"{key}[0]"), number(ends["15"], f"{key}[15]"))

    if values["clock_period_ns"] == 0:
        raise ModelError("clock_period_ns is zero")
    for end in (0, 1):
        if values["strobe_ns"][end] < values["edge_ns"][end]:
            raise ModelError("strobe_ns comes before edge_ns, but the strobe follows `out`")
    return Parameters(**text, **values)


# Arrivals

@dataclass(frozen=True)
class Arrival:
    time_ns: float
    pixel: int
    kind: str


def load_arrivals(path):
    """Arrivals from CSV: comment lines, the header time_ns,pixel,kind, then one sorted row each."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read arrival file {path}: {error}") from error

    body = 0
    while body < len(lines) and lines[body].startswith("#"):
        body += 1
    if body == len(lines) or lines[body].strip() != HEADER:
        raise ModelError(f"arrival file {path} lacks the header {HEADER}")

    arrivals = []
    for line_number, line in enumerate(lines[body + 1:], start=body + 2):
        fields = line.split(",")
        try:
            if len(fields) != 3:
                raise ValueError("needs three fields")
            time_ns, pixel, kind = float(fields[0]), int(fields[1]), fields[2].strip()
            if not math.isfinite(time_ns):
                raise ValueError("time is not finite")
            if not 0 <= pixel < PIXELS:
                raise ValueError(f"pixel {pixel} is outside 0..15")
            if kind not in KINDS:
                raise ValueError(f"kind {kind!r} is neither photon nor dark")
        except ValueError as error:
            raise ModelError(f"{path} line {line_number}: {line!r}: {error}") from error
        if arrivals and time_ns < arrivals[-1].time_ns:
            raise ModelError(f"{path} line {line_number}: times are not sorted")
        arrivals.append(Arrival(time_ns, pixel, kind))
    if not arrivals:
        raise ModelError(f"arrival file {path} holds no arrival")
    return arrivals


def draw_arrivals(rng, count, start_ns, span_ns, dark_share=0.0):
    """count arrivals uniform over the span (a Poisson stream of that count), pixels uniform."""
    times = np.sort(start_ns + span_ns * rng.random(count))
    pixels = rng.integers(0, PIXELS, count)
    dark = rng.random(count) < dark_share
    return [Arrival(float(t), int(p), "dark" if d else "photon") for t, p, d in zip(times, pixels, dark)]


def poisson_arrivals(rng, rate_per_ns, start_ns, span_ns, kind="photon"):
    count = rng.poisson(rate_per_ns * span_ns)
    arrivals = draw_arrivals(rng, count, start_ns, span_ns)
    return [replace(arrival, kind=kind) for arrival in arrivals]


# Cycle counts from the RTL

@dataclass(frozen=True)
class Cycles:
    collect: int
    recharge: int
    release_wait: int
    idle_wait: int
    settle_timeout: int
    sync_depth: int
    falling_sync: bool = False
    window_halves: int = None
    arming: str = "entry"


def state_branch(case, state):
    """Text of one state's branch in the next-state case statement."""
    found = re.search(rf"^\s*{state}\s*:(.*?)(?=^\s*\w+\s*:|^\s*endcase)", case, re.S | re.M)
    if not found:
        raise ModelError(f"no branch for {state} in the next-state logic")
    return found.group(1)


def count_to(branch, state, target):
    """Cycles spent in a state before count reaches the compare that moves it to target."""
    found = re.search(rf"count\s*==\s*(?:\d+'[dD])?(\d+)\s*\)\s*next\s*=\s*{target}\b", branch)
    if not found:
        raise ModelError(f"no count compare from {state} to {target} in the next-state logic")
    return int(found.group(1)) + 1


def declared(text, name):
    return re.search(rf"logic\s*\[\s*\d+\s*:\s*0\s*\]\s*{name}\s*;", text) is not None


def sync_depth(text, name):
    found = re.search(rf"logic\s*\[\s*(\d+)\s*:\s*0\s*\]\s*{name}\s*;", text)
    if not found:
        raise ModelError(f"no declaration of {name}")
    return int(found.group(1)) + 1


def read_cycles(rtl_path=RTL):
    """Cycle counts and synchroniser depth of the state machine, read from its RTL."""
    try:
        text = Path(rtl_path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read RTL {rtl_path}: {error}") from error
    text = re.sub(r"//[^\n]*", "", text)

    case = re.search(r"case\s*\(\s*state\s*\)(.*?endcase)", text, re.S)
    if not case:
        raise ModelError("no next-state case statement in the RTL")
    case = case.group(1)

    # The falling-edge chain and the pair-clear synchroniser are optional
    names = ["strobe_sync", "out_sync", "idle_sync"]
    falling = declared(text, "strobe_sync_falling")
    clear = declared(text, "clear_sync")
    names += ["strobe_sync_falling"] * falling + ["clear_sync"] * clear
    depths = {name: sync_depth(text, name) for name in names}
    if len(set(depths.values())) != 1:
        raise ModelError(f"synchronisers of unequal depth {depths}, which the model does not replicate")
    if falling and not re.search(r"always_ff\s*@\s*\(\s*negedge\s+clk\b[^;]*?strobe_sync_falling\s*<=", text, re.S):
        raise ModelError("strobe_sync_falling is declared but not clocked on the falling edge")

    gate = re.search(r"assign\s+clash\s*=\s*([^;]*);", text)
    if not gate:
        raise ModelError("no clash gate in the RTL")
    armed_gate = re.search(r"\barm\b", gate.group(1)) is not None
    arming = ("clear" if armed_gate else "clear_rising") if clear else ("entry" if armed_gate else "rising")

    collect = count_to(state_branch(case, COLLECT), COLLECT, RECHARGE)
    depth = depths["strobe_sync"]
    return Cycles(
        collect=collect,
        recharge=count_to(state_branch(case, RECHARGE), RECHARGE, RELEASE),
        release_wait=count_to(state_branch(case, RELEASE), RELEASE, RECHARGE),
        idle_wait=count_to(state_branch(case, IDLE), IDLE, RECHARGE),
        settle_timeout=count_to(state_branch(case, "SETTLE"), "SETTLE", RECHARGE),
        sync_depth=depth,
        falling_sync=falling,
        # Capture edge to the rising edge that enters COLLECT, then COLLECT itself
        window_halves=2 * (depth + collect) if falling else None,
        arming=arming,
    )


# Configurations

ARMING_RULES = ("entry", "rising", "clear", "clear_rising")
RISING_CLASH = ("rising", "clear_rising")
WAIT_FOR_CLEAR = ("clear", "clear_rising")
DELAYS = ("nrech_fall_ns", "nrech_rise_ns", "rearm_ns", "idle_ns", "lines_ns", "hold_ns")


@dataclass(frozen=True)
class Configuration:
    """A what-if on top of the RTL and the block runs. A setting left at None is the RTL's.

    With falling_sync, the strobe is also synchronised on the falling clock edge, and the
    collision window closes window_halves half cycles after the first edge of either
    polarity that captures the strobe flag. arming "entry" arms the clash gate on entry
    to RELEASE, as today, "rising" sets the flag only on a clash that rises while armed,
    "clear" arms again after a flagged event only once a synchroniser, held while the
    recharge pulse lasts, has seen no pair with both rails active, and "clear_rising" does
    both.
    """
    name: str = "rtl"
    falling_sync: bool = None
    window_halves: int = None
    recharge_cycles: int = None
    arming: str = None
    delays: tuple = ()

    def __post_init__(self):
        if self.falling_sync is False and self.window_halves is not None:
            raise ModelError(f"{self.name}: a window in half cycles needs the falling-edge synchroniser")
        if self.window_halves is not None and (isinstance(self.window_halves, bool)
                                               or not isinstance(self.window_halves, int)):
            raise ModelError(f"{self.name}: window_halves is not a whole number: {self.window_halves!r}")
        if self.recharge_cycles is not None and (isinstance(self.recharge_cycles, bool)
                                                 or not isinstance(self.recharge_cycles, int)
                                                 or not 1 <= self.recharge_cycles <= 16):
            raise ModelError(f"{self.name}: recharge_cycles must be a whole number within 1..16")
        if self.arming is not None and self.arming not in ARMING_RULES:
            raise ModelError(f"{self.name}: arming rule {self.arming!r} is neither of {', '.join(ARMING_RULES)}")
        for key, value in self.delays:
            if key not in DELAYS:
                raise ModelError(f"{self.name}: {key} is not a block delay ({', '.join(DELAYS)})")
            number(value, f"{self.name}: {key}")

    def resolve(self, parameters, cycles):
        """Parameters and cycle counts with this configuration's overrides. Applying it twice changes nothing."""
        parameters = replace(parameters, **{key: float(value) for key, value in self.delays})
        settings = {"recharge": self.recharge_cycles, "falling_sync": self.falling_sync,
                    "window_halves": self.window_halves, "arming": self.arming}
        cycles = replace(cycles, **{key: value for key, value in settings.items() if value is not None})
        if self.falling_sync is False:
            cycles = replace(cycles, window_halves=None)
        if cycles.falling_sync and cycles.window_halves is None:
            raise ModelError(f"{self.name}: the falling-edge synchroniser needs a window in half cycles")
        if cycles.falling_sync and cycles.window_halves <= 2 * cycles.sync_depth:
            raise ModelError(f"{self.name}: a window of {cycles.window_halves} half cycles closes before "
                             f"the state machine sees the strobe through {cycles.sync_depth} stages")
        return parameters, cycles


RTL_AS_BUILT = Configuration()


# Column

@dataclass(frozen=True)
class Event:
    """One `event` pulse. time_ns is the clock edge that raises it inside the state machine,
    before the 1 ns output delay of the co-simulated logic; edge_ns is the timing edge
    (`out` rising) of the avalanche whose address was latched."""
    time_ns: float
    address: int
    collision: bool
    edge_ns: float = math.nan


@dataclass
class Firing:
    arrival: int
    pixel: int
    time_ns: float
    out_ns: float
    address_ns: float
    strobe_ns: float
    released: bool = False


@dataclass
class Pulse:
    start_ns: float
    retry: bool
    end_ns: float = math.nan
    fall_ns: float = math.nan
    rise_ns: float = math.nan
    idle_ns: float = math.nan
    rearmed: list = field(default_factory=list)


@dataclass
class Result:
    """lost holds every arrival whose address was not published, including the second
    pixel of a collision; fired holds every arrival that found its pixel armed."""
    events: list
    lost: list
    retries: int
    fired: list
    pulses: list
    clashes: list = field(default_factory=list)
    arm_rises: list = field(default_factory=list)


def driven_lines(pixel):
    """Address outputs that a pixel drives high: a[j] where bit j is 1, ab[j] where it is 0."""
    return [j if pixel >> j & 1 else 4 + j for j in range(4)]


class Column:
    """Pixels, receiver outputs and column_fsm, advanced by happenings and clock edges."""

    def __init__(self, parameters, cycles, configuration=RTL_AS_BUILT):
        self.p = parameters
        self.c = cycles
        self.configuration = configuration
        self.queue = []
        self.order = 0

        # Pixels and lines: a line's receiver output is high while any firing holds it
        self.firing_of = [None] * PIXELS
        self.holders = [set() for _ in range(LINES)]
        self.firings = []

        # State machine, armed in IDLE with settled synchronisers
        self.state = IDLE
        self.count = 0
        self.arm = True
        self.strobe_flag = False
        self.collision_flag = False
        self.latch_a = self.latch_ab = 0
        self.latched = None
        self.strobe_sync = [False] * cycles.sync_depth
        self.out_sync = [False] * cycles.sync_depth
        self.idle_sync = [True] * cycles.sync_depth
        self.strobe_sync_falling = [False] * cycles.sync_depth
        self.clear_sync = [True] * cycles.sync_depth
        self.flagged = False
        self.close_ns = self.release_ns = math.nan

        self.events = []
        self.clashes = []
        self.arm_rises = []
        self.pulses = []
        self.published = set()

    def schedule(self, time_ns, handler, subject):
        heapq.heappush(self.queue, (time_ns, self.order, handler, subject))
        self.order += 1

    def rails(self):
        a = sum(1 << j for j in range(4) if self.holders[j])
        ab = sum(1 << j for j in range(4) if self.holders[4 + j])
        return a, ab

    def pairs_active(self):
        a, ab = self.rails()
        return bool(a & ab)

    def clash(self):
        return self.arm and self.pairs_active()

    # Pixel side

    def arrive(self, index, arrival, jitter):
        """An armed pixel fires, a fired pixel loses the arrival."""
        pixel = arrival.pixel
        if self.firing_of[pixel] is not None:
            return
        t = arrival.time_ns
        firing = Firing(index, pixel, t,
                        out_ns=t + self.p.edge(pixel) + jitter[0],
                        address_ns=t + self.p.address(pixel) + jitter[1],
                        strobe_ns=t + self.p.strobe(pixel) + jitter[2])
        self.firing_of[pixel] = firing
        self.firings.append(firing)
        self.schedule(firing.out_ns, self.out_rises, firing)
        self.schedule(firing.address_ns, self.address_rises, firing)

    def out_rises(self, now, firing):
        """Only a rising `out` starts the delay line, so a line already held gives no strobe."""
        if firing.released:
            return
        rising = not self.holders[OUT]
        self.holders[OUT].add(id(firing))
        if rising:
            self.schedule(max(now, firing.strobe_ns), self.strobe_rises, firing)

    def address_rises(self, now, firing):
        if firing.released:
            return
        before = self.pairs_active()
        for line in driven_lines(firing.pixel):
            self.holders[line].add(id(firing))
        if self.pairs_active() and not before:
            self.clashes.append(now)
        if self.clash() and (self.c.arming not in RISING_CLASH or not before):
            self.collision_flag = True

    def strobe_rises(self, now, firing):
        if not self.arm:
            return
        if not self.strobe_flag:
            self.latch_a, self.latch_ab = self.rails()
            self.latched = firing
        self.strobe_flag = True

    def nrech_falls(self, now, pulse):
        """Every pixel that fired hold_ns or more before now is re-armed by this pulse. One
        that fires later stays in avalanche through MR and waits for the next pulse."""
        pulse.fall_ns = now
        pulse.rearmed = [firing for firing in self.firing_of
                         if firing is not None and firing.time_ns < now - self.p.hold_ns]
        self.schedule(now + self.p.idle_ns, self.lines_release, pulse)
        self.schedule(now + self.p.rearm_ns, self.pixels_rearm, pulse.rearmed)

    def nrech_rises(self, now, pulse):
        pulse.rise_ns = now

    def lines_release(self, now, pulse):
        if pulse.rearmed:
            pulse.idle_ns = now
        for firing in pulse.rearmed:
            firing.released = True
            for holders in self.holders:
                holders.discard(id(firing))

    def pixels_rearm(self, now, firings):
        for firing in firings:
            if self.firing_of[firing.pixel] is firing:
                self.firing_of[firing.pixel] = None

    # State machine, one rising clock edge

    def clock(self, edge):
        """column_fsm at one rising edge: every register takes the values seen just before it."""
        c = self.c
        halves = c.falling_sync
        out = bool(self.holders[OUT])
        lines_idle = not any(self.holders)
        rising_seen = self.strobe_sync[-1]
        falling_seen = halves and self.strobe_sync_falling[-1]
        strobe_seen = rising_seen or falling_seen
        out_seen = self.out_sync[-1]
        idle_seen = self.idle_sync[-1]
        clear_seen = self.clear_sync[-1]

        state, count = self.state, self.count
        next_ = state
        if state == IDLE:
            if strobe_seen:
                next_ = COLLECT
            elif out_seen and count == c.idle_wait - 1:
                next_ = RECHARGE
        elif state == COLLECT:
            if self.due(self.close_ns, edge) if halves else count == c.collect - 1:
                next_ = RECHARGE
        elif state == RECHARGE:
            if self.due(self.release_ns, edge) if halves else count == c.recharge - 1:
                next_ = RELEASE
        elif state == RELEASE:
            if strobe_seen:
                next_ = COLLECT
            elif idle_seen:
                next_ = IDLE
            elif count == c.release_wait - 1:
                next_ = RECHARGE

        # Window end from the first edge that captured the strobe flag
        if halves and next_ == COLLECT and state != COLLECT:
            captured = 2 * c.sync_depth - (0 if rising_seen else 1)
            self.close_ns = edge + (c.window_halves - captured) * self.p.clock_period_ns / 2

        # Synchronisers, the strobe one cleared while disarmed
        self.strobe_sync = [self.strobe_flag] + self.strobe_sync[:-1] if self.arm else [False] * c.sync_depth
        self.out_sync = [out] + self.out_sync[:-1]
        self.idle_sync = [lines_idle] + self.idle_sync[:-1]
        self.clear_sync = ([False] * c.sync_depth if RECHARGE in (state, next_)
                           else [not self.pairs_active()] + self.clear_sync[:-1])

        if next_ != state or (state == IDLE and not out_seen):
            self.count = 0
        else:
            self.count = (count + 1) % 16
        self.step(edge, state, next_, clear_seen)

    def clock_falling(self, edge):
        """The falling edge: the second strobe synchroniser, and a window or pulse that ends on this edge."""
        c = self.c
        self.strobe_sync_falling = ([self.strobe_flag] + self.strobe_sync_falling[:-1] if self.arm
                                    else [False] * c.sync_depth)
        if self.state == COLLECT and self.due(self.close_ns, edge):
            self.count = 0
            self.step(edge, COLLECT, RECHARGE)
        elif self.state == RECHARGE and self.due(self.release_ns, edge):
            self.count = 0
            self.step(edge, RECHARGE, RELEASE)

    @staticmethod
    def due(target_ns, edge):
        return abs(edge - target_ns) < JUST_AFTER_NS / 2

    def step(self, edge, state, next_, clear_seen=None):
        """Move from state to next_ at this edge, with the event, nrech and arm that go with it.
        clear_seen is the pair-clear synchroniser's output before a rising edge; a falling edge
        takes its present value."""
        publish = state == COLLECT and next_ == RECHARGE
        self.state = next_

        if publish:
            a, ab = self.latch_a, self.latch_ab
            collision = self.collision_flag or bool(~(a ^ ab) & 0xF)
            edge_ns = self.latched.out_ns if self.latched else math.nan
            self.events.append(Event(edge, a, collision, edge_ns))
            self.flagged = collision
            if self.latched:
                self.published.add(self.latched.arrival)

        # nrech and its level shifter
        if next_ == RECHARGE and state != RECHARGE:
            pulse = Pulse(edge, retry=not publish)
            self.pulses.append(pulse)
            self.release_ns = edge + self.c.recharge * self.p.clock_period_ns
            self.schedule(edge + self.p.nrech_fall_ns, self.nrech_falls, pulse)
        if next_ == RELEASE and state == RECHARGE:
            pulse = self.pulses[-1]
            pulse.end_ns = edge
            self.schedule(edge + self.p.nrech_rise_ns, self.nrech_rises, pulse)

        # arm, with the asynchronous clears and the clash flop
        arm = next_ in ARMED_STATES
        if clear_seen is None:
            clear_seen = self.clear_sync[-1]
        if self.c.arming in WAIT_FOR_CLEAR and arm and not self.arm and self.flagged and not clear_seen:
            arm = False
        if self.arm and not arm:
            self.strobe_flag = False
            self.collision_flag = False
        if arm and not self.arm:
            self.arm_rises.append(edge)
        self.arm = arm
        if self.c.arming not in RISING_CLASH and self.clash():
            self.collision_flag = True

    def quiet(self):
        """Armed in IDLE with nothing pending, so further edges change nothing."""
        return (self.state == IDLE and self.count == 0 and not self.queue
                and not self.strobe_flag and not self.collision_flag
                and not any(self.strobe_sync) and not any(self.strobe_sync_falling)
                and not any(self.out_sync) and all(self.idle_sync) and all(self.clear_sync)
                and all(firing is None for firing in self.firing_of))


def simulate(arrivals, parameters, cycles, seed=1, configuration=RTL_AS_BUILT):
    """Replay arrivals through the column, which starts at time 0 armed in IDLE.

    Happenings between clock edges (firings, receiver outputs, strobes, nrech_h and
    re-arming) run in time order, and a happening exactly on an edge counts as before it.
    """
    p, cycles = configuration.resolve(parameters, cycles)
    rng = np.random.default_rng(seed)
    jitter = rng.normal(0.0, p.jitter_ps * 1e-3, size=(len(arrivals), 3))
    column = Column(p, cycles, configuration)
    index = 0

    def run_to(edge):
        nonlocal index
        while True:
            next_arrival = arrivals[index].time_ns if index < len(arrivals) else math.inf
            next_happening = column.queue[0][0] if column.queue else math.inf
            if min(next_arrival, next_happening) > edge:
                return
            if next_happening <= next_arrival:
                now, _, handler, subject = heapq.heappop(column.queue)
                handler(now, subject)
            else:
                column.arrive(index, arrivals[index], jitter[index])
                index += 1

    n = 0
    idle_edges = 0
    while True:
        edge = p.clock_edge(n)
        run_to(edge)
        column.clock(edge)
        if cycles.falling_sync:
            falling = edge + p.clock_period_ns / 2
            run_to(falling)
            column.clock_falling(falling)

        if column.quiet():
            if index == len(arrivals):
                break
            skip = math.floor((arrivals[index].time_ns - p.clock_first_edge_ns) / p.clock_period_ns)
            n = max(n + 1, skip)
            idle_edges = 0
        else:
            n += 1
            idle_edges = idle_edges + 1 if index == len(arrivals) else 0
            if idle_edges > SETTLE_CYCLES:
                raise ModelError(f"the column has not settled {SETTLE_CYCLES} cycles after the last arrival")

    fired = {firing.arrival for firing in column.firings}
    return Result(
        events=column.events,
        lost=[arrival for i, arrival in enumerate(arrivals) if i not in column.published],
        retries=sum(pulse.retry for pulse in column.pulses),
        fired=[arrival for i, arrival in enumerate(arrivals) if i in fired],
        pulses=column.pulses,
        clashes=column.clashes,
        arm_rises=column.arm_rises,
    )


# Dead time

DEAD_PHASES = 16
JUST_AFTER_NS = 1e-3


def lone_dead_time(result, arrival, parameters):
    """Avalanche to the last of: cathode re-armed, nrech_h high, every line high.

    Lines that are still low when RELEASE gives up bring retry pulses, and nrech_h is
    high for good only after the last of them.
    """
    if len(result.events) != 1 or not result.pulses or result.pulses[0].retry:
        raise ModelError(f"a lone avalanche on pixel {arrival.pixel} gave {len(result.events)} events "
                         f"and {len(result.pulses)} recharge pulses")
    first, last = result.pulses[0], result.pulses[-1]
    done = max(first.fall_ns + parameters.rearm_ns, last.rise_ns, first.fall_ns + parameters.lines_ns)
    if not math.isfinite(done):
        raise ModelError("the recharge pulse of a lone avalanche never finished")
    return done - arrival.time_ns


def strobe_phases(parameters, phases, offset_ns=JUST_AFTER_NS):
    """Strobe times over one period, the first offset_ns after a rising edge."""
    if isinstance(phases, bool) or not isinstance(phases, int) or phases < 2 or phases % 2:
        raise ModelError(f"the phase count must be even and 2 or more, so that both clock edges are met: {phases!r}")
    period = parameters.clock_period_ns
    return [parameters.clock_edge(10) + offset_ns + period * phase / phases for phase in range(phases)]


def dead_time(parameters, cycles, configuration=RTL_AS_BUILT, phases=DEAD_PHASES, pixels=range(PIXELS)):
    """Worst dead time of a lone avalanche over pixel position and clock phase, in ns.

    The first phase puts the strobe 1 ps after a rising edge, which is the worst phase
    because the synchroniser then waits almost a whole period. With the falling-edge
    synchroniser, the phase 1 ps after a falling edge is as bad, and an even phase
    count places it as well.
    """
    quiet, cycles = configuration.resolve(replace(parameters, jitter_ps=0.0), cycles)
    worst = -math.inf
    for pixel in pixels:
        for strobe in strobe_phases(quiet, phases):
            arrival = Arrival(strobe - quiet.strobe(pixel), pixel, "photon")
            result = simulate([arrival], quiet, cycles, configuration=configuration)
            worst = max(worst, lone_dead_time(result, arrival, quiet))
    return worst


# Sweep of the strobe phase

PAIR_NS = 20.0
LONE_AFTER_NS = 60.0
SWEEP_PHASES = 40
SWEEP_PIXELS = (0, PIXELS - 1)
STRETCH_NS = 30.0
PAIR_MARGIN_NS = 1.0
ARM_MARGIN_NS = 0.5

TARGETS = (("nrech_fall_ns", 1.8), ("lines_ns", 4.4), ("nrech_rise_ns", 2.0))
SHIFTER = (("nrech_fall_ns", 1.8), ("nrech_rise_ns", 2.0))
NEEDED = (("nrech_fall_ns", 1.7), ("nrech_rise_ns", 1.8))
PULLUP = (("lines_ns", 2.77),)

CONFIGURATIONS = (
    RTL_AS_BUILT,
    *(Configuration(f"halves{n}", falling_sync=True, window_halves=n, recharge_cycles=2, arming="entry")
      for n in (9, 10, 11, 12)),
    Configuration("halves10_pulse1", falling_sync=True, window_halves=10, recharge_cycles=1, arming="entry"),
    Configuration("halves10_pulse1_rising", falling_sync=True, window_halves=10, recharge_cycles=1,
                  arming="rising"),
    Configuration("halves10_pulse1_rising_targets", falling_sync=True, window_halves=10, recharge_cycles=1,
                  arming="rising", delays=TARGETS),
    Configuration("halves10_pulse1_rising_shifter", falling_sync=True, window_halves=10, recharge_cycles=1,
                  arming="rising", delays=SHIFTER),
    Configuration("halves10_pulse1_rising_needed", falling_sync=True, window_halves=10, recharge_cycles=1,
                  arming="rising", delays=NEEDED),
    Configuration("halves10_pulse1_clear", falling_sync=True, window_halves=10, recharge_cycles=1,
                  arming="clear"),
    Configuration("halves10_pulse1_clear_pullup", falling_sync=True, window_halves=10, recharge_cycles=1,
                  arming="clear", delays=PULLUP),
    Configuration("halves10_pulse1_clear_pullup_shifter", falling_sync=True, window_halves=10,
                  recharge_cycles=1, arming="clear", delays=PULLUP + SHIFTER),
)


@dataclass(frozen=True)
class Sweep:
    dead_ns: float
    pair_margin_ns: float
    arm_margin_ns: float
    lone_flagged: int


def pair_then_lone(parameters, cycles, configuration, strobe_ns, first, second):
    """A pair PAIR_NS apart whose first strobe lands at strobe_ns, then a lone event on the first pixel.

    The pair margin is the closing edge of the window less the first moment both rails
    of a pair are active. The arming margin is the edge that arms again less the last
    receiver output of the pair falling. Both follow the pattern's measurements, at
    one clock phase. The last value tells whether the lone event came out wrong.
    """
    start = strobe_ns - parameters.strobe(first)
    arrivals = [Arrival(start, first, "photon"), Arrival(start + PAIR_NS, second, "photon"),
                Arrival(start + LONE_AFTER_NS, first, "photon")]
    result = simulate(arrivals, parameters, cycles, configuration=configuration)
    if not result.clashes or not result.pulses:
        raise ModelError(f"the pair on pixels {first} and {second} drove no pair of rails or gave no recharge pulse")
    pulse = result.pulses[0]
    if pulse.retry or not math.isfinite(pulse.idle_ns) or not math.isfinite(pulse.end_ns):
        raise ModelError(f"the pair on pixels {first} and {second} was not published by a finished recharge pulse")
    lone = [event for event in result.events if event.time_ns > start + LONE_AFTER_NS]
    wrong = len(lone) != 1 or lone[0].address != first or lone[0].collision
    armed = [edge for edge in result.arm_rises if edge >= pulse.end_ns]
    if not armed:
        raise ModelError(f"the column never armed again after the pair on pixels {first} and {second}")
    return pulse.start_ns - result.clashes[0], armed[0] - pulse.idle_ns, wrong


def sweep(parameters, cycles, configuration, phases=SWEEP_PHASES, pixels=SWEEP_PIXELS):
    """Worst lone dead time, pair margin and arming margin over strobe phase and the end pixels."""
    quiet, cycles = configuration.resolve(replace(parameters, jitter_ps=0.0), cycles)
    dead = dead_time(quiet, cycles, configuration, phases, pixels)
    pair, arming, flagged = math.inf, math.inf, 0
    for first in pixels:
        for second in pixels:
            if second == first:
                continue
            # The pair's worst phase puts the strobe just before an edge, the dead time's just after
            for strobe in strobe_phases(quiet, phases) + strobe_phases(quiet, phases, -JUST_AFTER_NS):
                margin, arm_margin, wrong = pair_then_lone(quiet, cycles, configuration, strobe, first, second)
                pair, arming, flagged = min(pair, margin), min(arming, arm_margin), flagged + wrong
    return Sweep(dead, pair, arming, flagged)


def taken(configuration, figures, cycles):
    """figures maps corner to Sweep. Dead time at slow, pair margin at every corner and no lone
    event flagged. Arming on entry to RELEASE also needs its arming margin at every corner."""
    if "slow" not in figures:
        raise ModelError("the choice needs the slow corner")
    rule = configuration.arming or cycles.arming
    arming = rule in RISING_CLASH or all(f.arm_margin_ns >= ARM_MARGIN_NS for f in figures.values())
    return (figures["slow"].dead_ns <= STRETCH_NS and arming
            and all(f.pair_margin_ns >= PAIR_MARGIN_NS and f.lone_flagged == 0 for f in figures.values()))


def nonparalysable(rate, tau):
    return rate / (1.0 + rate * tau)


# Command line

def describe(parameters, path):
    print(f"# parameters {path}: corner {parameters.corner}, made by {parameters.made_by}")
    for key in SCALARS + BY_PIXEL:
        value = getattr(parameters, key)
        if isinstance(value, tuple):
            value = f"pixel 0 {value[0]:g}, pixel 15 {value[1]:g}"
        print(f"#   {key}: {value}")


def setup(args):
    parameters = load_parameters(args.parameters)
    cycles = read_cycles()
    describe(parameters, args.parameters)
    print(f"# cycles from {RTL.relative_to(ROOT)}: collect {cycles.collect}, recharge {cycles.recharge}, "
          f"release wait {cycles.release_wait}, idle wait {cycles.idle_wait}, synchroniser {cycles.sync_depth}")
    return parameters, cycles


def command_draw(args):
    if args.count < 1 or args.span_ns <= 0 or not 0 <= args.dark_share <= 1:
        raise ModelError("draw needs a positive count and span and a dark share within 0..1")
    rng = np.random.default_rng(args.seed)
    arrivals = draw_arrivals(rng, args.count, args.start_ns, args.span_ns, args.dark_share)
    command = "python3 -m moorbus.model " + " ".join(shlex.quote(word) for word in args.argv)
    lines = [f"# {command}",
             f"# test input: {args.count} Poisson arrivals over {args.span_ns:g} ns from {args.start_ns:g} ns, "
             f"seed {args.seed}",
             HEADER]
    lines += [f"{a.time_ns:.4f},{a.pixel},{a.kind}" for a in arrivals]
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"# wrote {len(arrivals)} arrivals to {args.out}")


def command_run(args):
    parameters, cycles = setup(args)
    arrivals = load_arrivals(args.arrivals)
    result = simulate(arrivals, parameters, cycles, args.seed)
    dead = dead_time(parameters, cycles)
    print(f"# {len(arrivals)} arrivals from {args.arrivals}, seed {args.seed}")
    for event in result.events:
        print(f"# event {event.time_ns:10.3f} ns  address {event.address:2d}  collision {int(event.collision)}")
    print(f"# lost {len(result.lost)}, retries {result.retries}")
    print(f"detected = {len(result.events)}")
    print(f"dead_ns = {dead:.3f}")


def command_rate(args):
    parameters, cycles = setup(args)
    tau = dead_time(parameters, cycles)
    span = args.duration_us * 1e3
    rng = np.random.default_rng(args.seed)
    print(f"# dead_ns = {tau:.3f}, {args.duration_us:g} us a rate, seed {args.seed}")
    print(f"# {'incident':>10} {'detected':>10} {'r/(1+r tau)':>12} {'ratio':>7}   (Mcount/s)")
    for rate in args.rates:
        arrivals = poisson_arrivals(rng, rate * 1e-3, 0.0, span)
        result = simulate(arrivals, parameters, cycles, args.seed)
        detected = len(result.events) / args.duration_us
        expected = nonparalysable(rate, tau * 1e-3)
        print(f"  {rate:10.3f} {detected:10.3f} {expected:12.3f} {detected / expected:7.3f}")


def ppm_stream(rng, slot_ns, slots, signal_per_ns, background_per_ns, symbols):
    """Signal photons in one random slot per symbol and background over the whole stream."""
    symbol_ns = slot_ns * slots
    chosen = rng.integers(0, slots, symbols)
    arrivals = poisson_arrivals(rng, background_per_ns, 0.0, symbol_ns * symbols, kind="dark")
    for symbol, slot in enumerate(chosen):
        start = symbol * symbol_ns + slot * slot_ns
        arrivals += poisson_arrivals(rng, signal_per_ns, start, slot_ns)
    arrivals.sort(key=lambda arrival: arrival.time_ns)
    return chosen, arrivals


def slot_errors(events, chosen, slot_ns, slots):
    """Symbols decided wrong on their first event's timing edge, and those with no event."""
    symbol_ns = slot_ns * slots
    decided = np.full(len(chosen), -1)
    for event in sorted(events, key=lambda event: event.edge_ns):
        symbol = math.floor(event.edge_ns / symbol_ns)
        if 0 <= symbol < len(chosen) and decided[symbol] < 0:
            decided[symbol] = min(math.floor((event.edge_ns - symbol * symbol_ns) / slot_ns), slots - 1)
    empty = int(np.sum(decided < 0))
    wrong = int(np.sum((decided >= 0) & (decided != chosen)))
    return wrong, empty


def command_ppm(args):
    parameters, cycles = setup(args)
    if args.slot_ns <= 0 or args.slots < 2 or args.symbols < 1:
        raise ModelError("ppm needs a positive slot width, two slots or more and one symbol or more")
    rng = np.random.default_rng(args.seed)
    chosen, arrivals = ppm_stream(rng, args.slot_ns, args.slots, args.signal_rate * 1e-3,
                                  args.background_rate * 1e-3, args.symbols)
    result = simulate(arrivals, parameters, cycles, args.seed)
    wrong, empty = slot_errors(result.events, chosen, args.slot_ns, args.slots)
    error = (wrong + empty) / args.symbols
    print(f"# {args.symbols} symbols of {args.slots} slots of {args.slot_ns:g} ns, signal {args.signal_rate:g} "
          f"Mcount/s in its slot ({args.signal_rate * 1e-3 * args.slot_ns:.3f} a slot), background "
          f"{args.background_rate:g} Mcount/s, seed {args.seed}")
    print(f"# wrong slot {wrong}, no event {empty}, standard error {math.sqrt(error * (1 - error) / args.symbols):.2e}")
    print(f"slot_error = {error:.6f}")


def command_sweep(args):
    cycles = read_cycles()
    corners = {}
    for path in args.parameters:
        parameters = load_parameters(path)
        if parameters.corner in corners:
            raise ModelError(f"corner {parameters.corner} is given twice")
        corners[parameters.corner] = parameters
        print(f"# parameters {path}: corner {parameters.corner}, made by {parameters.made_by}")
    chosen = [c for c in CONFIGURATIONS if not args.configuration or c.name in args.configuration]
    unknown = set(args.configuration or ()) - {c.name for c in CONFIGURATIONS}
    if unknown:
        raise ModelError(f"no configuration named {', '.join(sorted(unknown))}")
    print(f"# {args.phases} strobe phases, pixels {' and '.join(map(str, SWEEP_PIXELS))}, "
          f"pairs {PAIR_NS:g} ns apart, lone event {LONE_AFTER_NS:g} ns after the pair's first avalanche")
    print(f"# {'configuration':<32} {'corner':<6} {'dead_ns':>8} {'pair_ns':>8} {'arm_ns':>8} {'flagged':>7}")
    met = []
    for configuration in chosen:
        figures = {}
        for corner, parameters in corners.items():
            figures[corner] = sweep(parameters, cycles, configuration, args.phases)
            f = figures[corner]
            print(f"  {configuration.name:<32} {corner:<6} {f.dead_ns:8.3f} {f.pair_margin_ns:8.3f} "
                  f"{f.arm_margin_ns:8.3f} {f.lone_flagged:7d}")
        if taken(configuration, figures, cycles):
            met.append(configuration.name)
    print(f"met = {','.join(met) if met else 'none'}")


def rates(text):
    try:
        values = [float(word) for word in text.split(",")]
    except ValueError as error:
        raise argparse.ArgumentTypeError(f"bad rate list {text!r}") from error
    if not values or any(not math.isfinite(v) or v <= 0 for v in values):
        raise argparse.ArgumentTypeError(f"rates must be positive: {text!r}")
    return values


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m moorbus.model")
    commands = parser.add_subparsers(dest="command", required=True)

    draw = commands.add_parser("draw", help="draw a Poisson arrival file")
    draw.add_argument("--seed", type=int, required=True)
    draw.add_argument("--count", type=int, required=True)
    draw.add_argument("--start-ns", type=float, required=True)
    draw.add_argument("--span-ns", type=float, required=True)
    draw.add_argument("--dark-share", type=float, default=0.0)
    draw.add_argument("--out", required=True)
    draw.set_defaults(handler=command_draw)

    run = commands.add_parser("run", help="replay an arrival file")
    run.add_argument("--parameters", required=True)
    run.add_argument("--arrivals", required=True)
    run.add_argument("--seed", type=int, default=1)
    run.set_defaults(handler=command_run)

    rate = commands.add_parser("rate", help="detected against incident rate")
    rate.add_argument("--parameters", required=True)
    rate.add_argument("--rates", type=rates, default=rates("1,2,5,10,20,50,100"), help="Mcount/s")
    rate.add_argument("--duration-us", type=float, default=1000.0)
    rate.add_argument("--seed", type=int, default=1)
    rate.set_defaults(handler=command_rate)

    ppm = commands.add_parser("ppm", help="PPM slot error")
    ppm.add_argument("--parameters", required=True)
    ppm.add_argument("--slot-ns", type=float, required=True)
    ppm.add_argument("--slots", type=int, required=True)
    ppm.add_argument("--signal-rate", type=float, required=True, help="Mcount/s within the signal slot")
    ppm.add_argument("--background-rate", type=float, required=True, help="Mcount/s, dark counts included")
    ppm.add_argument("--symbols", type=int, default=10000)
    ppm.add_argument("--seed", type=int, default=1)
    ppm.set_defaults(handler=command_ppm)

    sweep_ = commands.add_parser("sweep", help="dead time and margins over strobe phase, by configuration")
    sweep_.add_argument("--parameters", nargs="+", required=True, help="one file a corner")
    sweep_.add_argument("--configuration", nargs="+", help="names from the model's list, all by default")
    sweep_.add_argument("--phases", type=int, default=SWEEP_PHASES)
    sweep_.set_defaults(handler=command_sweep)

    args = parser.parse_args(argv)
    args.argv = argv
    try:
        args.handler(args)
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
