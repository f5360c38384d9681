"""Known answers for the bench measurements in moorbus.post."""

import numpy as np
import pytest

from moorbus import post
from moorbus.waves import WaveError, crossings, load
from synth import EDGE, Builder, write_wrdata

NS = 1e-9
VDD, VDDH = 1.2, 3.3
STOP = 2300 * NS
LONE = {k: 200 * NS + 97 * NS * k for k in range(16)}
PAIRS = [((0, 1800 * NS), (8, 1805 * NS)), ((15, 2000 * NS), (7, 2020 * NS))]


def pattern_waves(dead=None, edge=None, address=None, flag=None, drop=(), extra=(), clash_late=None, rails_late=None):
    """A clean column run; dead and edge give per-pixel times in ns, the rest spoil it.

    address and flag are keyed by (pixel, paired), so a pair's first event is told apart
    from the same pixel's lone one.
    """
    dead = dead or {}
    edge = edge or {}
    clash_late = clash_late or {}
    rails_late = rails_late or {}
    address = address or {}
    flag = flag or {}
    wave = Builder(STOP)
    wave.level("vdd", VDD)
    wave.level("vddh", VDDH)

    triggers = {k: [t] for k, t in LONE.items()}
    for pair in PAIRS:
        for pixel, t in pair:
            triggers[pixel].append(t)
    for k in range(16):
        wave.pulses(f"trigger{k}", 0.0, 1.0, [(t, t + 0.2 * NS) for t in triggers[k]])

    starts = [(t, k, False) for k, t in LONE.items()] + [(pair[0][1], pair[0][0], True) for pair in PAIRS]
    out, strobe, events, nrech, lines = [], [], [], [], []
    bits = {b: [] for b in range(4)}
    collision = []
    cathode = {k: [] for k in range(16)}
    for t, pixel, paired in sorted(starts):
        d = edge.get(pixel, 1.5) * NS
        out.append((t + d, t + 30 * NS))
        strobe.append((t + d + 1.2 * NS, t + 30 * NS))
        nrech.append((t + 29 * NS, t + 37 * NS))
        lines.append((t + 0.5 * NS, t + 38 * NS))
        cathode[pixel].append((t, t + dead.get(pixel, 40.0) * NS))
        if pixel in drop:
            continue
        events.append((t + 28 * NS, t + 32 * NS))
        shown = address.get((pixel, paired), pixel)
        for b in range(4):
            if (shown >> b) & 1:
                bits[b].append((t + 27 * NS, t + 33 * NS))
        if flag.get((pixel, paired), paired):
            collision.append((t + 27 * NS, t + 33 * NS))
    for t, shown in extra:
        events.append((t, t + 4 * NS))
        for b in range(4):
            if (shown >> b) & 1:
                bits[b].append((t - NS, t + 5 * NS))
    for pair in PAIRS:
        pixel, t = pair[1]
        cathode[pixel].append((t, pair[0][1] + 40 * NS))

    # receiver outputs of both rails, the logic's nrech and a 250 MHz clock from 2 ns
    rails = {f"a{b}": [] for b in range(4)} | {f"ab{b}": [] for b in range(4)}
    for t, pixel, paired in sorted(starts):
        d = edge.get(pixel, 1.5) * NS
        for b in range(4):
            rails[f"a{b}" if (pixel >> b) & 1 else f"ab{b}"].append((t + d, t + 30 * NS))
    for index, pair in enumerate(PAIRS):
        pixel, t = pair[1]
        late = clash_late.get(index, 0.0) * NS
        held = rails_late.get(index, 0.0) * NS
        for b in range(4):
            rails[f"a{b}" if (pixel >> b) & 1 else f"ab{b}"].append((t + 1.5 * NS + late, pair[0][1] + 30 * NS + held))
    for name, spans in rails.items():
        merged = []
        for rise, fall in sorted(spans):
            if merged and rise <= merged[-1][1]:
                merged[-1] = (merged[-1][0], max(fall, merged[-1][1]))
            else:
                merged.append((rise, fall))
        wave.pulses(name, 0.0, VDD, merged)
    # the logic's nrech, 1 ns after the edge of t + 26 ns that closes the window
    wave.dips("nrech", VDD, 0.0, [(t + 27 * NS, t + 35 * NS) for t, _, _ in starts])
    # arm as the bench sees it, 1 ns after the edges that drop and raise it
    wave.dips("arm", VDD, 0.0, [(t + 29 * NS, t + 35 * NS) for t, _, _ in starts])
    cycles = int(STOP / (4 * NS))
    wave.pulses("clock", 0.0, VDD, [(2 * NS + 4 * NS * i, 4 * NS + 4 * NS * i) for i in range(cycles)])

    wave.pulses("out", 0.0, VDD, out)
    wave.pulses("strobe", 0.0, VDD, strobe)
    wave.pulses("event", 0.0, VDD, events)
    wave.pulses("collision", 0.0, VDD, collision)
    wave.level("ready", VDD)
    for b in range(4):
        wave.pulses(f"addr{b}", 0.0, VDD, bits[b])
    wave.dips("nrech_h_far", VDDH, 0.0, nrech)
    for name in post.LINES:
        wave.dips(name, VDDH, 0.0, lines)
    for k in range(16):
        wave.dips(f"spad{k}", VDDH, VDDH - 2.45, cathode[k])
    return wave.build()


def test_crossings_rise_and_fall_apart():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 2.0, 2.0, 0.0])
    assert crossings(time, values, 1.0, 1) == pytest.approx([0.5])
    assert crossings(time, values, 1.0, -1) == pytest.approx([2.5])


def test_clean_pattern():
    figures, notes = post.pattern(pattern_waves())
    assert figures["errors"] == 0, notes
    assert figures["events"] == 18
    assert figures["avalanches"] == 20
    assert figures["dead_ns"] == pytest.approx(40.0, abs=0.1)
    assert figures["edge_ns"] == pytest.approx(1.5, abs=0.01)
    assert figures["edge_spread_ps"] == pytest.approx(0.0, abs=1.0)
    # the synthetic nrech_h dip crosses mid-swing 25 ps inside its 29 ns and 37 ns corners
    assert figures["nrech_low_max_ns"] == pytest.approx(7.95, abs=0.01)
    assert figures["strobe_to_nrech_min_ns"] == pytest.approx(29.025 - 2.7, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_dead_time_and_edge_in_both_orders(order):
    pixels = list(range(16))[::order]
    dead = {k: 39.0 + 0.25 * i for i, k in enumerate(pixels)}
    edge = {k: 1.2 + 0.02 * i for i, k in enumerate(pixels)}
    figures, _ = post.pattern(pattern_waves(dead=dead, edge=edge))
    assert figures["dead_ns"] == pytest.approx(39.0 + 0.25 * 15, abs=0.05)
    assert figures["edge_ns"] == pytest.approx(1.2 + 0.02 * 15, abs=0.005)
    assert figures["edge_spread_ps"] == pytest.approx(300.0, abs=5.0)


@pytest.fixture(autouse=True)
def synthetic_window(monkeypatch):
    # The synthetic logic closes each window at t + 26 ns, 11 half cycles after the
    # edge that follows its strobe at t + 2.7 ns.
    monkeypatch.setattr(post, "WINDOW_HALVES", 11)


def test_window_halves_from_the_rtl(monkeypatch):
    monkeypatch.setattr(post, "WINDOW_HALVES", None)
    assert post.window_halves() == 10


def test_pair_margin_strobe_that_misses_its_edge(monkeypatch):
    # With a 10 half-cycle window the same closing edge means the strobe at
    # 2002.7 ns was caught only at 2006 ns, so it waited 3.3 ns, not 1.3 ns.
    monkeypatch.setattr(post, "WINDOW_HALVES", 10)
    figures, _ = post.pattern(pattern_waves())
    assert figures["pair_margin_ns"] == pytest.approx(4.5, abs=0.01)
    assert figures["pair_margin_worst_phase_ns"] == pytest.approx(1.2, abs=0.01)


def test_pair_margin_window_longer_than_the_rtl_allows(monkeypatch):
    # 12 half cycles back from the closing edge lands before the strobe
    monkeypatch.setattr(post, "WINDOW_HALVES", 12)
    with pytest.raises(WaveError, match="half cycles"):
        post.pattern(pattern_waves())


def test_pair_margin_known_answer():
    # pair B: clash at 2021.5 ns, window closes at the edge of 2026 ns, strobe at
    # 2002.7 ns waits 1.3 ns for the falling edge at 2004 ns
    figures, _ = post.pattern(pattern_waves())
    assert figures["pair_margin_ns"] == pytest.approx(4.5, abs=0.01)
    assert figures["pair_margin_worst_phase_ns"] == pytest.approx(3.2, abs=0.01)


@pytest.mark.parametrize("late", [{0: 17.0}, {1: 2.0}])
def test_pair_margin_takes_the_tighter_pair(late):
    figures, _ = post.pattern(pattern_waves(clash_late=late))
    tight = {0: 19.5 - 17.0, 1: 4.5 - 2.0}[next(iter(late))]
    assert figures["pair_margin_ns"] == pytest.approx(tight, abs=0.01)
    assert figures["pair_margin_worst_phase_ns"] == pytest.approx(tight - 1.3, abs=0.01)


def test_pair_margin_goes_negative_after_the_window():
    figures, _ = post.pattern(pattern_waves(clash_late={1: 6.0}))
    assert figures["pair_margin_ns"] == pytest.approx(-1.5, abs=0.01)


def test_arm_margin_known_answer():
    # each pair's outputs fall 30 ns after its first avalanche, and arm rises at the
    # edge 34 ns after it, seen 1 ns later
    figures, _ = post.pattern(pattern_waves())
    assert figures["arm_margin_ns"] == pytest.approx(4.0, abs=0.01)


@pytest.mark.parametrize("late", [{0: 1.5, 1: 3.0}, {0: 3.0, 1: 1.5}])
def test_arm_margin_takes_the_later_release_in_either_order(late):
    figures, _ = post.pattern(pattern_waves(rails_late=late))
    assert figures["arm_margin_ns"] == pytest.approx(1.0, abs=0.01)


def test_arm_margin_goes_negative_when_a_rail_outlasts_the_edge():
    figures, _ = post.pattern(pattern_waves(rails_late={1: 5.5}))
    assert figures["arm_margin_ns"] == pytest.approx(-1.5, abs=0.01)


def test_dead_time_waits_for_the_slowest_condition():
    figures, _ = post.pattern(pattern_waves(dead={3: 20.0}))
    assert figures["dead_ns"] == pytest.approx(40.0, abs=0.1)
    figures, _ = post.pattern(pattern_waves(dead={3: 80.0}))
    assert figures["dead_ns"] == pytest.approx(80.0, abs=0.1)


@pytest.mark.parametrize(
    "spoil",
    [
        {"address": {(5, False): 4}},
        {"flag": {(9, False): True}},
        {"flag": {(0, True): False}},
        {"address": {(15, True): 7}},
        {"drop": (12,)},
        {"extra": ((1500 * NS, 9),)},
        {"extra": ((100 * NS, 9),)},
    ],
)
def test_each_fault_counts_once(spoil):
    figures, notes = post.pattern(pattern_waves(**spoil))
    assert figures["errors"] == 1, notes


def test_file_round_trip_and_main(tmp_path, capsys):
    path = tmp_path / "pattern.txt"
    write_wrdata(path, pattern_waves())
    assert post.main(["pattern", str(path)]) == 0
    printed = capsys.readouterr().out
    assert "errors = 0" in printed
    assert "dead_ns = 40" in printed


def test_missing_and_garbled_files_fail(tmp_path):
    assert post.main(["pattern", str(tmp_path / "absent.txt")]) == 1
    path = tmp_path / "garbled.txt"
    write_wrdata(path, pattern_waves())
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert post.main(["pattern", str(path)]) == 1
    short = tmp_path / "short.txt"
    short.write_text(" time v(out)\n 0 0\n 1e-9\n")
    with pytest.raises(WaveError):
        load(short)
    assert post.main(["nobench", str(path)]) == 2


def setup_waves(late_bits, strobe_at):
    """Pixels 0000 at 150 ns and 1111 at 220 ns; late_bits[pixel] = (bit, ns after the trigger)."""
    wave = Builder(260 * NS)
    wave.level("vdd", VDD)
    wave.level("vddh", VDDH)
    wave.pulses("trigger0", 0.0, 1.0, [(150 * NS, 150.2 * NS)])
    wave.pulses("trigger15", 0.0, 1.0, [(220 * NS, 220.2 * NS)])
    spans = {f"a{b}": [] for b in range(4)} | {f"ab{b}": [] for b in range(4)}
    strobes = []
    for pixel, t in ((0, 150 * NS), (15, 220 * NS)):
        late_bit, late = late_bits[pixel]
        for b in range(4):
            name = f"a{b}" if (pixel >> b) & 1 else f"ab{b}"
            rise = t + (late if b == late_bit else 1.5) * NS
            spans[name].append((rise, t + 35 * NS))
        strobes.append((t + strobe_at[pixel] * NS, t + 35 * NS))
    for name, span in spans.items():
        wave.pulses(name, 0.0, VDD, span)
    wave.pulses("strobe", 0.0, VDD, strobes)
    return wave.build()


@pytest.mark.parametrize("worse", [0, 15])
def test_setup_takes_the_last_bit_and_the_worse_pixel(worse):
    other = 15 - worse
    late = {worse: (2, 1.9), other: (1, 1.6)}
    figures, _ = post.setup(setup_waves(late, {0: 2.7, 15: 2.7}))
    assert figures["setup_ps"] == pytest.approx(800.0, abs=2.0)
    assert figures[f"setup_{other:04b}_ps"] == pytest.approx(1100.0, abs=2.0)


def test_setup_goes_negative_when_the_strobe_is_early():
    figures, _ = post.setup(setup_waves({0: (0, 1.5), 15: (3, 1.5)}, {0: 1.2, 15: 2.7}))
    assert figures["setup_ps"] == pytest.approx(-300.0, abs=2.0)


def wake_waves(published, cut=None, awake=None, fired=((10, 20 * NS),)):
    """One wake-up from pd falling at 40 ns, or three of 120 ns each 80 ns apart (awake).

    published: (time, address, flagged) of each event pulse; fired: (pixel, time) of
    each trigger; cut: a last event pulse that rises then and is still high when the
    run ends.
    """
    stop = 560 * NS if awake else 240 * NS
    wave = Builder(stop)
    wave.level("vdd", VDD)
    wave.level("vddh", VDDH)
    if awake:
        wave.pulses("pd", 0.0, VDD, [(-1 * NS, 40 * NS), (160 * NS, 240 * NS), (360 * NS, 440 * NS)])
        wave.pulses("ready", 0.0, VDD, [(110 * NS, 159 * NS), (310 * NS, 359 * NS), (510 * NS, 559 * NS)])
    else:
        wave.pulses("pd", 0.0, VDD, [(-1 * NS, 40 * NS)])
        wave.pulses("ready", 0.0, VDD, [(110 * NS, 239 * NS)])
    for pixel in {p for p, _ in fired}:
        wave.pulses(f"trigger{pixel}", 0.0, 1.0, [(t, t + 0.2 * NS) for p, t in fired if p == pixel])
    events, collision = [], []
    bits = {b: [] for b in range(4)}
    for t, address, flagged in published:
        events.append((t, t + 4 * NS))
        for b in range(4):
            if (address >> b) & 1:
                bits[b].append((t - NS, t + 5 * NS))
        if flagged:
            collision.append((t - NS, t + 5 * NS))
    wave.pulses("event", 0.0, VDD, events)
    if cut is not None:
        wave.signals["event"][-1:] = [(cut - EDGE / 2, 0.0), (cut + EDGE / 2, VDD), (stop, VDD)]
    wave.pulses("collision", 0.0, VDD, collision)
    for b in range(4):
        wave.pulses(f"addr{b}", 0.0, VDD, bits[b])
    return wave.build()


def test_wake_runs_to_the_first_correct_event():
    figures, _ = post.wake(wake_waves([(135 * NS, 0b1010, False), (180 * NS, 0b1010, False)],
                                      fired=[(10, 20 * NS), (10, 110 * NS)]))
    assert figures["wake_ns"] == pytest.approx(95.0, abs=0.05)
    assert figures["ready1_ns"] == pytest.approx(70.0, abs=0.05)


def test_wake_pixel_fired_while_asleep_is_not_a_correct_event():
    figures, notes = post.wake(wake_waves([(135 * NS, 0b1010, False)]))
    assert figures["wake_ns"] == pytest.approx(200.0, abs=0.05)
    assert notes


THREE_WAKE_UPS = [(10, 20 * NS), (10, 100 * NS), (3, 261 * NS), (10, 306 * NS), (3, 476 * NS), (10, 506 * NS)]


@pytest.mark.parametrize("second, third", [(91.0, 85.0), (85.0, 91.0)])
def test_wake_takes_the_worst_wake_up_in_either_order(second, third):
    published = [(107 * NS, 0b1010, False), ((240 + second) * NS, 0b1010, False),
                 ((440 + third) * NS, 0b1010, False)]
    figures, notes = post.wake(wake_waves(published, awake=True, fired=THREE_WAKE_UPS))
    assert figures["wake1_ns"] == pytest.approx(67.0, abs=0.05)
    assert figures["wake2_ns"] == pytest.approx(second, abs=0.05)
    assert figures["wake3_ns"] == pytest.approx(third, abs=0.05)
    assert figures["wake_ns"] == pytest.approx(91.0, abs=0.05)
    assert figures["ready3_ns"] == pytest.approx(70.0, abs=0.05)
    assert not notes


def test_wake_passes_over_the_dark_pixel_but_not_an_address_before_its_photon():
    published = [(107 * NS, 0b1010, False), (300 * NS, 0b0011, False), (331 * NS, 0b1010, False),
                 (480 * NS, 0b1010, False), (531 * NS, 0b1010, False)]
    figures, notes = post.wake(wake_waves(published, awake=True, fired=THREE_WAKE_UPS))
    assert figures["wake2_ns"] == pytest.approx(91.0, abs=0.05)
    # 1010 at 480 ns comes before its photon at 506 ns
    assert figures["wake3_ns"] == pytest.approx(120.0, abs=0.05)
    assert [note for note in notes if "wake-up 3" in note]


@pytest.mark.parametrize("dark", [(300 * NS, 0b0111, False), (300 * NS, 0b0011, True)])
def test_wake_wrong_event_in_one_wake_up_gives_its_length(dark):
    published = [(107 * NS, 0b1010, False), dark, (331 * NS, 0b1010, False), (531 * NS, 0b1010, False)]
    figures, notes = post.wake(wake_waves(published, awake=True, fired=THREE_WAKE_UPS))
    assert figures["wake2_ns"] == pytest.approx(120.0, abs=0.05)
    assert figures["wake_ns"] == pytest.approx(120.0, abs=0.05)
    assert figures["wake3_ns"] == pytest.approx(91.0, abs=0.05)
    assert any("wake-up 2" in note for note in notes)


def test_wake_without_an_event_gives_its_length():
    figures, notes = post.wake(wake_waves([(107 * NS, 0b1010, False), (331 * NS, 0b1010, False)],
                                          awake=True, fired=THREE_WAKE_UPS))
    assert figures["wake3_ns"] == pytest.approx(120.0, abs=0.05)
    assert figures["wake_ns"] == pytest.approx(120.0, abs=0.05)
    assert notes


def test_wake_without_a_release_fails():
    waves = wake_waves([(135 * NS, 0b1010, False)])
    waves.vectors["pd"] = np.full_like(waves.time, VDD)
    with pytest.raises(WaveError):
        post.wake(waves)


@pytest.mark.parametrize("cut_at, fails", [(236.0, False), (220.0, True)])
def test_event_cut_by_the_end_of_the_run(cut_at, fails):
    waves = wake_waves([(135 * NS, 0b1010, False)], cut=cut_at * NS, fired=[(10, 20 * NS), (10, 110 * NS)])
    if fails:
        with pytest.raises(WaveError):
            post.wake(waves)
    else:
        figures, _ = post.wake(waves)
        assert figures["wake_ns"] == pytest.approx(95.0, abs=0.05)


@pytest.mark.parametrize("first", [(0b1011, False), (0b1010, True)])
def test_wake_wrong_first_event_gives_the_run_length(first):
    figures, notes = post.wake(wake_waves([(130 * NS, *first), (170 * NS, 0b1010, False)],
                                          fired=[(10, 20 * NS), (10, 110 * NS)]))
    assert figures["wake_ns"] == pytest.approx(200.0, abs=0.05)
    assert notes


def current_waves(stop, vdd_current, vddh_current, triggers, rearm):
    wave = Builder(stop)
    wave.level("vdd", VDD)
    wave.level("vddh", VDDH)
    for pixel, t in triggers:
        wave.pulses(f"trigger{pixel}", 0.0, 1.0, [(t, t + 0.2 * NS)])
        wave.dips(f"spad{pixel}", VDDH, VDDH - 2.45, [(t, t + rearm)])
    wave.level("i(vvdd)", -vdd_current)
    wave.level("i(vvddh)", -vddh_current)
    wave.level("vdd_power", -vdd_current * VDD)
    wave.level("vddh_power", -vddh_current * VDDH)
    return wave.build()


def test_idle_current_adds_both_supplies():
    waves = current_waves(900 * NS, 0.2e-6, 0.5e-6, [(5, 150 * NS), (10, 250 * NS)], 120 * NS)
    figures, _ = post.idle(waves)
    assert figures["pd_ua"] == pytest.approx(0.7, rel=1e-3)
    assert figures["vddh_ua"] == pytest.approx(0.5, rel=1e-3)
    assert figures["rearm_ns"] == pytest.approx(120.0, abs=0.1)


def test_idle_fails_when_the_pixel_never_rearms():
    waves = current_waves(900 * NS, 0.2e-6, 0.5e-6, [(10, 250 * NS)], 800 * NS)
    with pytest.raises(WaveError):
        post.idle(waves)


def test_power_known_answer_and_one_event():
    waves = current_waves(1200 * NS, 30e-6, 50e-6, [(6, 500 * NS)], 40 * NS)
    figures, _ = post.power(waves)
    assert figures["active_mw"] == pytest.approx((30e-6 * VDD + 50e-6 * VDDH) * 1e3, rel=1e-3)
    waves = current_waves(1200 * NS, 30e-6, 50e-6, [(6, 500 * NS), (7, 800 * NS)], 40 * NS)
    with pytest.raises(WaveError):
        post.power(waves)


def startup_waves(settle_ipu_us, settle_idl_us, final_ipu=33e-6):
    wave = Builder(12e-6)
    wave.signals["vdd"] = [(0.0, 0.0), (10e-6, VDD), (12e-6, VDD)]
    wave.signals["vddh"] = [(0.0, 0.0), (10e-6, VDDH), (12e-6, VDDH)]
    # bias currents overshoot to twice their final value and come back at the given time
    ipu, idl = settle_ipu_us * 1e-6, settle_idl_us * 1e-6
    wave.signals["ipu"] = [(0.0, 0.0), (9e-6, 2 * final_ipu), (ipu, 2 * final_ipu), (ipu + 1e-9, final_ipu), (12e-6, final_ipu)]
    wave.signals["idl"] = [(0.0, 0.0), (9e-6, 20e-6), (idl, 20e-6), (idl + 1e-9, 10e-6), (12e-6, 10e-6)]
    wave.signals["i(vvdd)"] = [(0.0, 0.0), (12e-6, -20e-6)]
    wave.signals["i(vvddh)"] = [(0.0, 0.0), (10e-6, -60e-6), (12e-6, -60e-6)]
    return wave.build()


def vddh_first_waves(nrech_dip=False):
    wave = Builder(26e-6)
    wave.signals["vdd"] = [(0.0, 0.0), (14e-6, 0.0), (24e-6, VDD), (26e-6, VDD)]
    wave.signals["vddh"] = [(0.0, 0.0), (10e-6, VDDH), (26e-6, VDDH)]
    wave.pulses("trigger10", 0.0, 1.0, [(11e-6, 11.0002e-6)])
    wave.dips("spad10", VDDH, VDDH - 2.45, [(11e-6, 11.12e-6)])
    low = 0.5 if nrech_dip else VDDH
    wave.signals["nrech_h_far"] = [(0.0, 0.0), (10e-6, VDDH), (12e-6, VDDH), (12.1e-6, low), (12.2e-6, VDDH), (26e-6, VDDH)]
    wave.level("i(vvdd)", 0.0)
    wave.level("i(vvddh)", 0.0)
    return wave.build()


def fast_ramp_waves(settle_ns):
    wave = Builder(1.5e-6)
    wave.signals["vdd"] = [(0.0, 0.0), (100e-9, VDD), (1.5e-6, VDD)]
    wave.signals["vddh"] = [(0.0, 0.0), (100e-9, VDDH), (1.5e-6, VDDH)]
    settle = settle_ns * 1e-9
    wave.signals["ipu"] = [(0.0, 0.0), (90e-9, 20e-6), (settle, 20e-6), (settle + 1e-9, 33e-6), (1.5e-6, 33e-6)]
    wave.signals["idl"] = [(0.0, 0.0), (90e-9, 10e-6), (1.5e-6, 10e-6)]
    # the pixels' recharge through MQ keeps the supply current moving long after
    wave.signals["i(vvdd)"] = [(0.0, 0.0), (1.5e-6, -20e-6)]
    wave.signals["i(vvddh)"] = [(0.0, 0.0), (100e-9, -3e-3), (1.4e-6, -60e-6), (1.5e-6, -60e-6)]
    return wave.build()


def vdd_drop_waves(nrech_up_ns=20.0, rearm_ns=110.0):
    """nrech_up_ns or rearm_ns as None hold nrech_h or the cathode low to the end."""
    wave = Builder(700e-9)
    wave.signals["vdd"] = [(0.0, VDD), (102e-9, VDD), (104e-9, 0.0), (700e-9, 0.0)]
    wave.level("vddh", VDDH)
    if nrech_up_ns is None:
        wave.signals["nrech_h_far"] = [(0.0, VDDH), (100e-9, VDDH), (100.05e-9, 0.0), (700e-9, 0.0)]
    else:
        wave.dips("nrech_h_far", VDDH, 0.0, [(100e-9, 103e-9 + nrech_up_ns * 1e-9)])
    wave.pulses("trigger10", 0.0, 1.0, [(304e-9, 304.2e-9)])
    if rearm_ns is None:
        wave.signals["spad10"] = [(0.0, VDDH), (304e-9, VDDH), (304.05e-9, VDDH - 2.45), (700e-9, VDDH - 2.45)]
    else:
        wave.dips("spad10", VDDH, VDDH - 2.45, [(304e-9, 304e-9 + rearm_ns * 1e-9)])
    return wave.build()


def pd_fall_waves(ipu_peak, idl_peak):
    wave = Builder(300e-9)
    wave.level("vdd", VDD)
    wave.signals["pd_bias"] = [(0.0, VDD), (20e-9, VDD), (20.1e-9, 0.0), (300e-9, 0.0)]
    wave.signals["ipu"] = [(0.0, 0.0), (20e-9, 0.0), (40e-9, ipu_peak * 33e-6), (80e-9, 33e-6), (300e-9, 33e-6)]
    wave.signals["idl"] = [(0.0, 0.0), (20e-9, 0.0), (40e-9, idl_peak * 7e-6), (80e-9, 7e-6), (300e-9, 7e-6)]
    return wave.build()


def run_startup(slow=(9.5, 9.8), fast=300.0, vddh_first=None, vdd_drop=None, peaks=(1.2, 1.05)):
    ramps = [("slow_ramp", startup_waves(*slow)), ("fast_ramp", fast_ramp_waves(fast))]
    return post.startup(ramps, vddh_first or vddh_first_waves(), vdd_drop or vdd_drop_waves(), pd_fall_waves(*peaks))


@pytest.mark.parametrize("times", [(9.5, 9.8), (9.8, 9.5)])
def test_startup_takes_the_later_supply(times):
    figures, _ = run_startup(slow=times)
    # both supplies are at 90% at 9 us, so the later bias current settles 800 ns after
    assert figures["start_slow_ramp_ns"] == pytest.approx(800.0, abs=1.0)
    assert figures["start_ns"] == pytest.approx(800.0, abs=1.0)
    assert figures["vddh_first_rearm_ns"] == pytest.approx(120.0, abs=0.5)
    assert figures["vddh_first_nrech_h_share"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("fast", [200.0, 990.0])
def test_startup_takes_the_later_ramp(fast):
    figures, _ = run_startup(fast=fast)
    # the 100 ns ramp is at 90% at 90 ns, and the current is in its band from the sample 1 ns after fast
    assert figures["start_fast_ramp_ns"] == pytest.approx(fast - 89.0, abs=0.01)
    assert figures["start_ns"] == pytest.approx(max(800.0, fast - 89.0), abs=1.0)


def test_startup_catches_a_dead_bias_and_a_falling_nrech():
    with pytest.raises(WaveError):
        post.startup([("slow_ramp", startup_waves(9.5, 9.5, final_ipu=1e-9))], vddh_first_waves(), vdd_drop_waves(), pd_fall_waves(1.0, 1.0))
    figures, _ = run_startup(vddh_first=vddh_first_waves(nrech_dip=True))
    assert figures["vddh_first_nrech_h_share"] == pytest.approx(0.5 / VDDH, abs=1e-6)
    assert figures["no_vdd_nrech_h_share"] == pytest.approx(0.5 / VDDH, abs=1e-6)


def test_vdd_drop_known_answer():
    figures, notes = run_startup(vdd_drop=vdd_drop_waves(nrech_up_ns=20.0, rearm_ns=110.0))
    # VDD is below 10% at 103.8 ns and nrech_h is back at 123 ns
    assert figures["vdd_drop_nrech_h_up_ns"] == pytest.approx(19.2, abs=0.1)
    assert figures["vdd_drop_rearm_ns"] == pytest.approx(110.0, abs=0.5)
    assert figures["vdd_drop_nrech_h_share"] == pytest.approx(1.0, abs=1e-6)
    assert figures["no_vdd_rearm_ns"] == pytest.approx(120.0, abs=0.5)
    assert not notes


def test_vdd_drop_held_low_and_never_rearmed():
    figures, notes = run_startup(vdd_drop=vdd_drop_waves(nrech_up_ns=None, rearm_ns=None))
    assert figures["vdd_drop_nrech_h_share"] == pytest.approx(0.0, abs=1e-6)
    assert figures["no_vdd_rearm_ns"] == pytest.approx(700.0 - 304.0, abs=0.5)
    assert len(notes) == 2


@pytest.mark.parametrize("peaks", [(1.2, 1.05), (1.05, 1.2)])
def test_overshoot_takes_the_worse_current(peaks):
    figures, _ = run_startup(peaks=peaks)
    assert figures["ipu_overshoot_pct"] == pytest.approx((peaks[0] - 1) * 100, abs=0.1)
    assert figures["idl_overshoot_pct"] == pytest.approx((peaks[1] - 1) * 100, abs=0.1)
    assert figures["overshoot_pct"] == pytest.approx(20.0, abs=0.1)
    assert figures["ipu_ua"] == pytest.approx(33.0, abs=0.01)


def test_startup_files_must_all_be_there(tmp_path):
    write_wrdata(tmp_path / "startup.txt", startup_waves(9.5, 9.8))
    write_wrdata(tmp_path / "startup_fast.txt", fast_ramp_waves(300.0))
    write_wrdata(tmp_path / "startup_vddh.txt", vddh_first_waves())
    write_wrdata(tmp_path / "startup_pd.txt", pd_fall_waves(1.1, 1.1))
    assert post.main(["startup", str(tmp_path / "startup.txt")]) == 1
    write_wrdata(tmp_path / "startup_drop.txt", vdd_drop_waves())
    assert post.main(["startup", str(tmp_path / "startup.txt")]) == 0


def modes_waves(drop_last=False, extra_train=None, settle=((60, 0b1010),)):
    wave = Builder(2100 * NS)
    wave.level("vdd", VDD)
    wave.level("vddh", VDDH)
    published = list(settle) + [(300, 0b0011), (500, 0b0101), (545, 0b1100), (1200, 0b1001),
                 (1405, 0b1010), (1450, 0b1010), (1900, 0b0001)]
    if not drop_last:
        published.append((2000, 0b1110))
    if extra_train is not None:
        published.append((1500, extra_train))
    events, bits = [], {b: [] for b in range(4)}
    for t, address in published:
        t = (t + 28) * NS
        events.append((t, t + 4 * NS))
        for b in range(4):
            if (address >> b) & 1:
                bits[b].append((t - NS, t + 5 * NS))
    wave.pulses("event", 0.0, VDD, events)
    wave.level("collision", 0.0)
    for b in range(4):
        wave.pulses(f"addr{b}", 0.0, VDD, bits[b])
    wave.pulses("trigger10", 0.0, 1.0, [(t * NS, (t + 0.2) * NS) for t in range(1400, 1700, 5)])
    wave.pulses("ready", 0.0, VDD, [(100 * NS, 1400 * NS), (1740 * NS, 2099 * NS)])
    return wave.build()


def test_modes_clean_and_recovery():
    figures, notes = post.modes(modes_waves())
    assert figures["errors"] == 0, notes
    assert figures["recover_ns"] == pytest.approx(45.0, abs=0.05)


@pytest.mark.parametrize("settle", [(), ((60, 0b1010),)])
def test_modes_settle_photon_may_be_lost(settle):
    figures, notes = post.modes(modes_waves(settle=settle))
    assert figures["errors"] == 0, notes


@pytest.mark.parametrize(
    "spoil",
    [
        {"drop_last": True},
        {"extra_train": 0b1011},
        {"settle": ((60, 0b1011),)},
        {"settle": ((60, 0b1010), (90, 0b1010))},
    ],
)
def test_modes_faults(spoil):
    figures, _ = post.modes(modes_waves(**spoil))
    assert figures["errors"] == 1


def test_pattern_with_a_missing_trigger_fails():
    waves = pattern_waves()
    waves.vectors["trigger3"] = np.zeros_like(waves.time)
    with pytest.raises(WaveError):
        post.pattern(waves)


def test_arm_margin_fails_when_a_rail_never_falls():
    with pytest.raises(WaveError, match="stays high"):
        post.pattern(pattern_waves(rails_late={0: 250.0}))


def test_arm_margin_needs_the_arm_wave():
    waves = pattern_waves()
    del waves.vectors["arm"]
    with pytest.raises(WaveError, match="arm"):
        post.pattern(waves)


def test_arm_margin_fails_when_arm_never_rises_again():
    waves = pattern_waves()
    waves.vectors["arm"] = np.where(waves.time > 1990 * NS, 0.0, VDD)
    with pytest.raises(WaveError, match="arm does not fall and rise"):
        post.pattern(waves)
