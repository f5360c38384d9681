"""Known answers for the figures that the datasheet plots take out of a run folder."""

import importlib.util
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import pytest

from synth import EDGE, Builder, write_wrdata

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "plot_datasheet.py"
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("plot_datasheet", SCRIPT)
plot = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot)

NS = 1e-9
VDD, VDDH = 1.2, 3.3
FIRST = 100 * NS
SPACING = 61 * NS
PAIR = FIRST + 16 * SPACING
STOP = PAIR + 120 * NS
LINES = ["nout_far"] + [f"na{j}_far" for j in range(4)] + [f"nab{j}_far" for j in range(4)]


def pattern_waves(dead=None, edge=None, skip=(), twice=None):
    """Each pixel fires alone 61 ns after the last, then pixels 0 and 8 fire as a pair.

    dead and edge give per-pixel times in ns, skip leaves pixels out, twice fires a pixel
    in place of the one given as key.
    """
    dead = dead or {}
    edge = edge or {}
    twice = twice or {}
    wave = Builder(STOP)
    wave.level("vdd", VDD)
    wave.level("vddh", VDDH)

    fired = {k: [] for k in range(16)}
    lone = []
    for slot in range(16):
        if slot in skip:
            continue
        pixel = twice.get(slot, slot)
        t = FIRST + slot * SPACING
        fired[pixel].append((t, dead.get(slot, 40.0)))
        lone.append((t, edge.get(slot, 0.75)))
    fired[0].append((PAIR, 45.0))
    fired[8].append((PAIR + 5 * NS, 40.0))

    for k in range(16):
        wave.pulses(f"trigger{k}", 0.0, 1.0, [(t, t + 0.2 * NS) for t, _ in fired[k]])
        wave.dips(f"spad{k}", VDDH, 0.9, [(t, t + d * NS) for t, d in fired[k]])

    starts = [t for t, _ in lone] + [PAIR]
    delays = [d for _, d in lone] + [0.75]
    wave.pulses("out", 0.0, VDD, [(t + d * NS, t + 30 * NS) for t, d in zip(starts, delays)])
    wave.pulses("strobe", 0.0, VDD, [(t + (d + 1.2) * NS, t + 31 * NS) for t, d in zip(starts, delays)])
    wave.pulses("event", 0.0, VDD, [(t + 29.1 * NS, t + 33.1 * NS) for t in starts])
    wave.dips("nrech", VDD, 0.0, [(t + 29 * NS, t + 37 * NS) for t in starts])
    wave.dips("nrech_h_far", VDDH, 0.0, [(t + 29.9 * NS, t + 38 * NS) for t in starts])
    for name in LINES:
        wave.dips(name, VDDH, 0.05, [(t + 0.3 * NS, t + 35 * NS) for t in starts])
    wave.pulses("clock", 0.0, VDD, [(t * NS, (t + 2) * NS) for t in range(2, int(STOP / NS) - 4, 4)])
    return wave.build()


# Dead time and edge by position

def test_positions_known_answers():
    dead = {k: 39.0 + 0.5 * k for k in range(16)}
    edge = {k: 0.6 + 0.02 * k for k in range(16)}
    measured_dead, measured_edge, notes = plot.positions(pattern_waves(dead, edge))
    assert sorted(measured_dead) == list(range(16))
    for k in range(16):
        assert measured_dead[k] == pytest.approx(dead[k], abs=0.01)
        assert measured_edge[k] == pytest.approx(edge[k], abs=0.005)
    assert notes == []


def test_dead_time_waits_for_the_slowest_line():
    # nrech_h_far is back at 38 ns, so a cathode back at 37 ns still gives 38 ns
    dead, _, _ = plot.positions(pattern_waves(dead={3: 37.0}))
    assert dead[3] == pytest.approx(38.0, abs=0.01)


def test_unrecovered_pixel_is_noted():
    dead, _, notes = plot.positions(pattern_waves(dead={6: 70.0}))
    assert dead[6] == pytest.approx(61.0, abs=0.01)
    assert len(notes) == 1 and "pixel 6" in notes[0]


def test_pixel_that_never_fires_alone_fails():
    with pytest.raises(plot.PlotError, match=r"\[5\]"):
        plot.positions(pattern_waves(skip=(5,)))


def test_pixel_that_fires_alone_twice_fails():
    with pytest.raises(plot.PlotError, match="pixel 4 fires alone more than once"):
        plot.positions(pattern_waves(twice={5: 4}))


@pytest.mark.parametrize("values, expected", [
    ({0: 38.0, 7: 41.5, 15: 39.0}, (41.5, 7)),
    ({0: 41.5, 7: 38.0, 15: 39.0}, (41.5, 0)),
    ({0: 38.0, 7: 39.0, 15: 41.5}, (41.5, 15)),
])
def test_worst_takes_the_largest_in_any_order(values, expected):
    assert plot.worst(values) == expected


def test_limits_come_from_the_limits_file():
    assert plot.spec_limit("dead_time") == 50.0
    assert plot.spec_limit("edge_delay") == 2.0


def test_missing_limit_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "edge_delay"\nmax = 2\n')
    with pytest.raises(plot.PlotError, match="no spec dead_time"):
        plot.spec_limit("dead_time", path)
    with pytest.raises(plot.PlotError, match="cannot read"):
        plot.spec_limit("dead_time", tmp_path / "none.toml")


# The event

def test_event_timing_known_answers():
    avalanche, stop, timing = plot.event_timing(pattern_waves(dead={0: 40.5}, edge={0: 0.8}))
    assert avalanche.pixel == 0
    assert avalanche.time == pytest.approx(FIRST, abs=1e-12)
    assert stop == pytest.approx(FIRST + SPACING, abs=1e-12)
    half = EDGE / 2 / NS
    expected = {
        "out": 0.8,
        "strobe": 2.0,
        "event": 29.1,
        "nrech_fall": 29.0 + half,
        "nrech_h_far_fall": 29.9 + half,
        "nrech_rise": 37.0 - half,
        "nrech_h_far_rise": 38.0 - half,
        "dead": 40.5,
    }
    assert timing == pytest.approx(expected, abs=0.005)


def test_event_without_strobe_fails():
    waves = pattern_waves()
    waves.vectors["strobe"] = waves.vectors["strobe"] * 0.0
    with pytest.raises(plot.PlotError, match="strobe never rises"):
        plot.event_timing(waves)


# Transistor points of the model bench

def write_arrivals(path, count=4, span="400"):
    lines = ["# python3 -m moorbus.model draw --seed 1",
             f"# test input: {count} Poisson arrivals over {span} ns from 0 ns, seed 1",
             "time_ns,pixel,kind"]
    lines += [f"{10.0 + 90 * i:.1f},{i % 16},photon" for i in range(count)]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_log(path, column="2", model="3"):
    path.write_text(f"note: pixel 0 recharge: rearm_ns 1.05\ndetected = {model}\ncolumn_detected = {column}\n"
                    "count_diff = 1\ndead_ns = 40.16\n")


def test_column_point_known_answers(tmp_path):
    write_log(tmp_path / "command.log", column="2", model="3")
    point = plot.column_point(tmp_path, write_arrivals(tmp_path / "arrivals.csv"))
    assert point["incident"] == pytest.approx(10.0)
    assert point["column"] == pytest.approx(5.0)
    assert point["model"] == pytest.approx(7.5)
    assert (point["column_detected"], point["model_detected"], point["arrivals"]) == (2, 3, 4)


@pytest.mark.parametrize("text, message", [
    ("detected = 3\ncolumn_detected = two\n", "not a number"),
    ("detected = 3\ncolumn_detected = nan\n", "not finite"),
    ("detected = 3\ncolumn_detected = 2.5\n", "not a count"),
    ("detected = 3\n", "no column_detected"),
    ("model bench stopped: the edge run published []\n", "unexpected line"),
    ("", "no column_detected, detected"),
])
def test_garbled_command_log_fails(tmp_path, text, message):
    (tmp_path / "command.log").write_text(text)
    with pytest.raises(plot.PlotError, match=message):
        plot.column_point(tmp_path, write_arrivals(tmp_path / "arrivals.csv"))


def test_missing_command_log_fails(tmp_path):
    with pytest.raises(plot.PlotError, match="command.log is missing"):
        plot.column_point(tmp_path, write_arrivals(tmp_path / "arrivals.csv"))


def test_arrival_file_without_span_fails(tmp_path):
    write_log(tmp_path / "command.log")
    path = tmp_path / "arrivals.csv"
    path.write_text("time_ns,pixel,kind\n10.0,3,photon\n")
    with pytest.raises(plot.PlotError, match="does not state the span"):
        plot.column_point(tmp_path, path)


# The whole script on a small run folder

@pytest.fixture(scope="module")
def pattern_file(tmp_path_factory):
    path = tmp_path_factory.mktemp("pattern") / "pattern.txt"
    write_wrdata(path, pattern_waves(dead={k: 38.0 + (k % 4) for k in range(16)}))
    return path


def make_run(root, pattern_file, corners=plot.CORNERS):
    parameters = json.loads((CASES / "model_parameters.json").read_text())
    cells = "* The cells of bench {}\n* pullup, extracted by Magic\n.subckt pullup a b\n.ends\n"
    for corner in corners:
        pattern = root / "spec" / "pattern" / corner
        bench = root / "spec" / "model" / corner
        pattern.mkdir(parents=True)
        bench.mkdir(parents=True)
        (pattern / "pattern.txt").symlink_to(pattern_file)
        (pattern / "cells.spice").write_text(cells.format("pattern"))
        (bench / "cells.spice").write_text(cells.format("model"))
        (bench / "parameters.json").write_text(json.dumps(parameters | {"corner": corner}))
        write_log(bench / "command.log", column="23", model="24")
    return root


@pytest.fixture
def small_counts(monkeypatch):
    monkeypatch.setattr(plot, "RATES", [1, 10])
    monkeypatch.setattr(plot, "RATE_ARRIVALS", 40)
    monkeypatch.setattr(plot, "PPM_PHOTONS", [1, 10])
    monkeypatch.setattr(plot, "PPM_SYMBOLS", 40)


def test_script_writes_every_plot(tmp_path, pattern_file, small_counts, capsys):
    run = make_run(tmp_path / "run", pattern_file)
    out = tmp_path / "doc"
    assert plot.main([str(run), str(out)]) == 0
    printed = capsys.readouterr().out
    assert f"run {run}" in printed
    assert "transistor column 23 of 40 arrivals over 2000 ns (20.00 to 11.50 Mcount/s)" in printed
    assert "typ: worst dead time 41.00 ns at pixel 3" in printed
    for name in ("event", "position", "rate", "ppm"):
        png = out / f"datasheet_{name}.png"
        assert png.is_file() and png.read_bytes()[:4] == b"\x89PNG"


def test_linked_run_names_the_runs_that_hold_the_data(tmp_path, pattern_file):
    made = make_run(tmp_path / "made", pattern_file)
    linked = tmp_path / "linked" / "spec"
    (linked / "model").mkdir(parents=True)
    (linked / "pattern").symlink_to(made / "spec" / "pattern")
    for corner in plot.CORNERS:
        (linked / "model" / corner).symlink_to(made / "spec" / "model" / corner)
    folders = plot.corner_folders(tmp_path / "linked")
    assert plot.run_roots(folders, 0) == str(made.resolve())
    assert plot.run_roots(folders, 1) == str(made.resolve())


def test_missing_run_folder_fails(tmp_path, capsys):
    assert plot.main([str(tmp_path / "nowhere"), str(tmp_path / "doc")]) == 1
    assert "nowhere is missing" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


def test_missing_corner_fails(tmp_path, pattern_file, capsys):
    run = make_run(tmp_path / "run", pattern_file, corners=("typ", "fast"))
    assert plot.main([str(run), str(tmp_path / "doc")]) == 1
    error = capsys.readouterr().err
    assert "pattern/slow/pattern.txt" in error and "model/slow/parameters.json" in error


@pytest.mark.parametrize("file, text, message", [
    ("spec/pattern/slow/pattern.txt", " time v(vdd)\n 0 1.2\n 1e-9 1.2 3.3\n", "fields"),
    ("spec/model/fast/parameters.json", "{\"corner\": \"fast\"", "not JSON"),
    ("spec/model/slow/parameters.json", json.dumps({"corner": "typ"}), "lacks"),
    ("spec/model/typ/command.log", "detected = 24\n", "no column_detected"),
    ("spec/pattern/typ/cells.spice", "garbage\n", "cell header"),
    ("spec/model/fast/cells.spice", "garbage\n", "cell header"),
])
def test_garbled_input_fails(tmp_path, pattern_file, capsys, file, text, message):
    run = make_run(tmp_path / "run", pattern_file)
    target = run / file
    target.unlink()
    target.write_text(text)
    assert plot.main([str(run), str(tmp_path / "doc")]) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


def test_parameters_of_another_corner_fail(tmp_path, pattern_file, capsys):
    run = make_run(tmp_path / "run", pattern_file)
    path = run / "spec/model/slow/parameters.json"
    path.write_text(path.read_text().replace('"slow"', '"fast"'))
    assert plot.main([str(run), str(tmp_path / "doc")]) == 1
    assert "for corner fast" in capsys.readouterr().err

