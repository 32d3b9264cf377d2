"""Tests of the pattern bench's generator and post check on synthetic waveforms."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bench_modules import load

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "benches" / "pattern_check.py"
SHORT = ROOT / "tests" / "cases" / "pattern_short_schedule.csv"
VDD = 1.2
VRET = 0.8


generator = load("gen_pattern")
check = load("pattern_check")


# synthetic waveforms

def ramps(start, changes, ramp=0.2, high=VDD):
    """Breakpoints (ns, V) of a logic wave that starts at a level and ramps to each new level."""
    points, level = [(0.0, start * high)], start
    for time, new in sorted(changes):
        if new != level:
            points += [(time, level * high), (time + ramp, new * high)]
            level = new
    return points


class Waves:
    """What a macro that follows its schedule exactly would show, to be spoiled by a test."""

    def __init__(self, schedule, wake, clamp):
        ns = check.NS
        self.end = schedule[-1]["t_sample"] / ns + 1
        self.points = {"vdd": [(0.0, VDD)], "wake": ramps(0, wake), "xdut.clamp": ramps(1, clamp),
                       "xdut.vdda": [(0.0, VRET), (wake[0][0] + 60, VRET), (wake[0][0] + 61, VDD)]}

        # Q follows each taken read 3 ns after the edge and drops 0.5 ns after CLAMP rises
        events = [(row["t_edge"] / ns + 3, row["expect_q"]) for row in schedule if row["op"] == "read" and row["taken"]]
        events += [(time + 0.5, "0000") for time, level in clamp if level]
        for bit in range(4):
            self.points[f"q{bit}"] = ramps(0, [(time, int(word[3 - bit])) for time, word in events], ramp=1.0)

        # cells start in the inverse checkerboard and change 1 ns after a taken write
        for row in range(16):
            for column in range(16):
                start = (row + column + 1) % 2
                changes = []
                for cycle in schedule:
                    if cycle["op"] == "write" and cycle["taken"]:
                        cells = check.word_cells(cycle["addr"])
                        if row * 16 + column in cells:
                            bit = check.word_bits(cycle["write_data"])[cells.index(row * 16 + column)]
                            changes.append((cycle["t_edge"] / ns + 1, bit))
                self.points[check.cell_node(row, column, "q")] = ramps(start, changes, ramp=0.5)

    def force(self, name, start, stop, volts):
        """Hold a node at a level from start to stop (ns), with 0.1 ns ramps at both ends."""
        points = self.points[name]
        times, values = zip(*points)
        self.points[name] = ([point for point in points if point[0] < start]
                             + [(start, float(np.interp(start, times, values))), (start + 0.1, volts),
                                (stop - 0.1, volts), (stop, float(np.interp(stop, times, values)))]
                             + [point for point in points if point[0] > stop])

    def flip(self, row, column, time):
        """Invert a cell's storage node from a time to the end of the run."""
        q = check.cell_node(row, column, "q")
        old_q = float(np.interp(time, *zip(*self.points[q])))
        self.force(q, time, self.end, VDD - old_q)

    def write(self, path, drop=()):
        """A file laid out as 'wrdata all' writes it: the scale first and again among the vectors."""
        outputs = [f"q{bit}" for bit in range(4)]
        rest = [name for name in self.points if name not in outputs]
        names = [name for name in [*outputs, "time", *rest] if name not in drop]
        grid = np.array(sorted({0.0, self.end, *(time for points in self.points.values() for time, _ in points)}))
        columns = [grid * check.NS]
        for name in names:
            if name == "time":
                columns.append(grid * check.NS)
            else:
                times, values = zip(*self.points[name])
                columns.append(np.interp(grid, times, values))
        with open(path, "w") as handle:
            handle.write(" ".join(["time", *names]) + "\n")
            np.savetxt(handle, np.column_stack(columns), fmt="%.8e")
        return path


def short_waves():
    schedule = check.read_schedule(SHORT)
    return Waves(schedule, wake=[(20.5, 1), (220.5, 0), (340.5, 1)], clamp=[(61, 0), (261, 1), (381, 0)])


def run_check(data=None, schedule=SHORT, folder=None):
    command = [sys.executable, str(CHECK), "--schedule", str(schedule)]
    if data is not None:
        command += ["--data", str(data)]
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done, figures


def checked(waves, tmp_path, **options):
    done, figures = run_check(waves.write(tmp_path / "pattern.dat"), **options)
    assert done.returncode == 0, done.stderr
    return figures


# post check on the short schedule

def test_clean_run(tmp_path):
    figures = checked(short_waves(), tmp_path)
    assert figures["errors"] == 0
    assert figures["reads"] == 4
    assert figures["half_select_flips"] == 0
    assert figures["writes_failed"] == 0


def test_data_found_through_signoff_dir(tmp_path):
    short_waves().write(tmp_path / "pattern.dat")
    done, figures = run_check(folder=tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["reads"] == 4


def test_twake_known_answer(tmp_path):
    # WAKE crosses half VDD at 340.6 ns; Q of the read at 420 ns ramps from 423 to 424 ns and passes 0.9 VDD at 423.9 ns
    figures = checked(short_waves(), tmp_path)
    assert figures["twake_ns"] == pytest.approx(83.3, abs=0.02)


def test_twake_waits_for_a_late_glitch(tmp_path):
    waves = short_waves()
    waves.force("q2", 430, 431, 0.5 * VDD)
    figures = checked(waves, tmp_path)
    # Q2 climbs from 0.6 V at 430.9 ns to 1.2 V at 431 ns and passes 1.08 V at 430.98 ns
    assert figures["twake_ns"] == pytest.approx(430.98 - 340.6, abs=0.02)
    assert figures["errors"] == 0


def test_twake_nan_when_the_read_is_wrong(tmp_path):
    waves = short_waves()
    waves.force("q1", 421, 460, 0.0)
    figures = checked(waves, tmp_path)
    assert math.isnan(figures["twake_ns"])
    assert figures["errors"] == 1


def test_one_bit_wrong_is_one_error(tmp_path):
    waves = short_waves()
    waves.force("q1", 141, 180, 0.0)
    figures = checked(waves, tmp_path)
    assert figures["errors"] == 1
    assert figures["read_errors"] == 1


def test_vdd_is_read_from_the_macro_pin(tmp_path):
    # Q at 1.2 V is a 1 against a 1.8 V supply, but never reaches 0.9 VDD
    waves = short_waves()
    waves.points["vdd"] = [(0.0, 1.8)]
    figures = checked(waves, tmp_path)
    assert figures["errors"] == 0
    assert math.isnan(figures["twake_ns"])


def test_q_high_while_clamped_is_an_error(tmp_path):
    waves = short_waves()
    waves.force("q2", 305, 310, VDD)
    figures = checked(waves, tmp_path)
    assert figures["errors"] == 1
    assert figures["clamp_errors"] == 1


def test_q_high_inside_the_clamp_grace_is_no_error(tmp_path):
    # CLAMP crosses half VDD at 261.1 ns; Q is low again by 263.0 ns
    waves = short_waves()
    waves.force("q2", 259, 263, VDD)
    figures = checked(waves, tmp_path)
    assert figures["clamp_errors"] == 0


def test_q_high_just_after_the_clamp_grace_is_an_error(tmp_path):
    waves = short_waves()
    waves.force("q2", 259, 264, VDD)
    figures = checked(waves, tmp_path)
    assert figures["clamp_errors"] == 1


def test_half_selected_cell_that_flips(tmp_path):
    # the write to address 4 (row 1, word 0) also flips row 1, column 1
    waves = short_waves()
    waves.flip(1, 1, 101.5)
    figures = checked(waves, tmp_path)
    assert figures["half_select_flips"] == 1
    assert figures["writes_failed"] == 0


def test_a_cell_flipping_twice_counts_once(tmp_path):
    waves = short_waves()
    waves.flip(2, 3, 101.5)
    waves.flip(2, 3, 181.5)
    figures = checked(waves, tmp_path)
    assert figures["half_select_flips"] == 1


def test_written_cells_are_no_flips(tmp_path):
    schedule = check.read_schedule(SHORT)
    waves = short_waves()
    written = check.cell_node(1, 0, "q")
    assert np.interp(59, *zip(*waves.points[written])) != np.interp(139, *zip(*waves.points[written]))
    assert [row["op"] for row in schedule if row["taken"]].count("write") == 2
    figures = checked(waves, tmp_path)
    assert figures["half_select_flips"] == 0
    assert figures["writes_failed"] == 0


def test_write_that_does_not_land(tmp_path):
    waves = short_waves()
    waves.flip(1, 4, 102)
    figures = checked(waves, tmp_path)
    assert figures["writes_failed"] == 1
    assert figures["half_select_flips"] == 0


# post check on broken input

def test_missing_data_file(tmp_path):
    done, _ = run_check(tmp_path / "pattern.dat")
    assert done.returncode != 0
    assert "missing" in done.stderr


def test_missing_schedule(tmp_path):
    done, _ = run_check(short_waves().write(tmp_path / "pattern.dat"), schedule=tmp_path / "nothing.csv")
    assert done.returncode != 0
    assert "missing" in done.stderr


def test_no_signoff_dir():
    done, _ = run_check()
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr


def test_missing_column(tmp_path):
    node = check.cell_node(3, 12, "q")
    done, _ = run_check(short_waves().write(tmp_path / "pattern.dat", drop=[node]))
    assert done.returncode != 0
    assert node in done.stderr


def test_missing_schedule_column(tmp_path):
    text = SHORT.read_text().replace("expect_q", "expected")
    (tmp_path / "schedule.csv").write_text(text)
    done, _ = run_check(short_waves().write(tmp_path / "pattern.dat"), schedule=tmp_path / "schedule.csv")
    assert done.returncode != 0
    assert "expect_q" in done.stderr


@pytest.mark.parametrize("spoil", [
    lambda line: line.replace("e", "x", 1),
    lambda line: line.rsplit(" ", 1)[0],
    lambda line: line[: len(line) // 2],
])
def test_garbled_data_line(tmp_path, spoil):
    path = short_waves().write(tmp_path / "pattern.dat")
    lines = path.read_text().split("\n")
    lines[10] = spoil(lines[10])
    path.write_text("\n".join(lines))
    done, _ = run_check(path)
    assert done.returncode != 0
    assert "garbled" in done.stderr


def test_garbled_schedule_line(tmp_path):
    lines = SHORT.read_text().split("\n")
    lines[5] = lines[5].replace("140", "14O")
    (tmp_path / "schedule.csv").write_text("\n".join(lines))
    done, _ = run_check(short_waves().write(tmp_path / "pattern.dat"), schedule=tmp_path / "schedule.csv")
    assert done.returncode != 0
    assert "garbled" in done.stderr


def test_value_not_finite(tmp_path):
    path = short_waves().write(tmp_path / "pattern.dat")
    lines = path.read_text().split("\n")
    fields = lines[10].split()
    fields[7] = "nan"
    lines[10] = " ".join(fields)
    path.write_text("\n".join(lines))
    done, _ = run_check(path)
    assert done.returncode != 0
    assert "not finite" in done.stderr


def test_data_short_of_the_schedule(tmp_path):
    waves = short_waves()
    waves.end = 520.0
    for name, points in waves.points.items():
        waves.points[name] = [point for point in points if point[0] <= 520.0]
    done, _ = run_check(waves.write(tmp_path / "pattern.dat"))
    assert done.returncode != 0
    assert "covers" in done.stderr


# generator

def test_generated_files_are_current():
    rows = generator.schedule()
    assert (ROOT / "benches" / "pattern_stimulus.spice").read_text() == generator.stimulus(rows)
    assert (ROOT / "benches" / "pattern_schedule.csv").read_text() == generator.schedule_csv(rows)


def test_generator_writes_both_files_the_same_way_twice(tmp_path):
    for folder in ("first", "second"):
        (tmp_path / folder).mkdir()
        subprocess.run([sys.executable, str(ROOT / "benches" / "gen_pattern.py"), "--out", str(tmp_path / folder)],
                       cwd=ROOT, check=True, timeout=60)
    for name in ("pattern_stimulus.spice", "pattern_schedule.csv"):
        first, second = (tmp_path / "first" / name).read_text(), (tmp_path / "second" / name).read_text()
        assert first == second
        assert first.split("\n")[0].lstrip("*# ").startswith("generated by benches/gen_pattern.py")


def test_schedule_contents():
    rows = generator.schedule()
    assert len(rows) == 405
    reads = [row for row in rows if row["op"] == "read" and row["taken"]]
    assert len(reads) == 72
    writes = [row for row in rows if row["op"] == "write" and row["taken"]]
    assert [row["addr"] for row in writes[:64]] == list(range(64))
    assert [row["k"] for row in writes[:64]] == list(range(8, 72))
    assert [writes[addr]["write_data"] for addr in (0, 1, 4, 5, 13, 14)] == ["0000", "1111", "1111", "0000", "0000", "1111"]
    assert [(row["k"], row["addr"], row["expect_q"]) for row in reads[:3]] == [(72, 1, "1111"), (329, 1, "1111"), (330, 0, "0000")]
    assert [row["taken"] for row in rows[73:75]] == [0, 0] and rows[73]["we"] == 1 and rows[73]["addr"] == 5
    assert all(row["op"] == "read" and row["addr"] == 1 and not row["taken"] for row in rows[75:329])
    tail = [(row["op"][0].upper(), row["addr"], row["write_data"] or row["expect_q"]) for row in rows[393:404]]
    assert tail == [("W", 28, "0000"), ("R", 29, "0000"), ("W", 29, "1111"), ("R", 30, "1111"), ("W", 30, "0000"),
                    ("R", 31, "0000"), ("W", 31, "1111"), ("R", 28, "0000"), ("R", 29, "1111"), ("R", 30, "0000"),
                    ("R", 31, "1111")]
    assert [row["d"] for row in rows[394:399:2]] == ["1111", "0000", "1111"]
    assert all(row["t_sample_ns"] == row["t_edge_ns"] + 39 for row in rows)


def pwl_sources(text):
    """{source name: (times in ns, levels 0 or 1)} of the stimulus's PWL sources."""
    text = re.sub(r"\n\+", " ", text)
    sources = {}
    for name, body in re.findall(r"(?m)^V(\w+) \w+ 0 PWL\(([^)]*)\)", text):
        words = body.split()
        times = [float(word.rstrip("n")) for word in words[0::2]]
        levels = [1.0 if word == "{vdd}" else float(word) for word in words[1::2]]
        sources[name] = (times, levels)
    return sources


def test_stimulus_levels_at_each_edge():
    rows = generator.schedule()
    sources = pwl_sources(generator.stimulus(rows))
    assert set(sources) == {"clk", "rst_n", "wake", "ce", "we", *(f"a{bit}" for bit in range(6)), *(f"d{bit}" for bit in range(4))}
    for row in rows:
        # the clock rises at every edge outside the stop, and stays low inside it
        clock_runs = not generator.CLOCK_STOP[0] <= row["k"] < generator.CLOCK_STOP[1]
        assert np.interp(row["t_edge_ns"] + 0.3, *sources["clk"]) == (1.0 if clock_runs else 0.0)
        assert np.interp(row["t_edge_ns"] - 0.1, *sources["clk"]) == 0.0
        # the whole setup window before the edge and the hold time after it
        for time in (row["t_edge_ns"] - 37.5, row["t_edge_ns"], row["t_edge_ns"] + 1.9):
            def level(name):
                return int(np.interp(time, *sources[name]) > 0.5)
            if time > 50.5:
                assert level("rst_n") == row["rst_n"]
            assert level("ce") == row["ce"] and level("we") == row["we"]
            assert sum(level(f"a{bit}") << bit for bit in range(6)) == row["addr"]
            assert "".join(str(level(f"d{bit}")) for bit in (3, 2, 1, 0)) == row["d"]
        assert int(np.interp(row["t_edge_ns"] + 0.1, *sources["wake"]) > 0.5) == row["wake"]
    assert generator.CLOCK_STOP[0] > generator.WAKE_FALL + 6 and generator.CLOCK_STOP[1] < generator.WAKE_RISES[1] - 3
    wake = sources["wake"][0]
    assert wake[1:] == [103.0, 103.2, 2790.0, 2790.2, 12983.0, 12983.2]


def test_stimulus_starts_in_the_inverse_checkerboard():
    text = generator.stimulus(generator.schedule())
    ic = dict(re.findall(r"(?m)^\.ic v\((\S+)\)=(\S+)$", text))
    assert len(ic) == 512
    assert ic["xdut.xarray.xcell_0_0_q"] == "{vret}" and ic["xdut.xarray.xcell_0_0_qb"] == "0"
    assert ic["xdut.xarray.xcell_3_12_q"] == "0" and ic["xdut.xarray.xcell_3_12_qb"] == "{vret}"
    saved = set(re.findall(r"v\((xdut\.xarray\.\S+)\)", "\n".join(line for line in text.split("\n") if line.startswith(".save"))))
    assert saved == {node for node in ic if node.endswith("_q")}


def test_deck_agrees_with_the_generator_and_the_check():
    deck = (ROOT / "benches" / "pattern.sp").read_text()
    stop = re.search(r"(?m)^\.tran \S+ (\S+)u ", deck)
    assert float(stop[1]) * 1000 == pytest.approx(generator.edge(generator.CYCLES))
    saved = re.findall(r"v\(([^)]+)\)", "\n".join(line for line in deck.split("\n") if line.startswith(".save")))
    assert {name.lower() for name in saved} == set(check.PINS)
    assert ".include ../cells/gundar.spice" in deck and ".include pattern_stimulus.spice" in deck
    assert "set num_threads=1" in deck


# the generated schedule end to end

def test_whole_schedule_on_a_clean_macro(tmp_path):
    rows = generator.schedule()
    (tmp_path / "schedule.csv").write_text(generator.schedule_csv(rows))
    schedule = check.read_schedule(tmp_path / "schedule.csv")
    edge = generator.edge
    waves = Waves(schedule,
                  wake=[(edge(2) + generator.WAKE_DELAY, 1), (edge(69) + generator.WAKE_FALL_DELAY, 0),
                        (edge(324) + generator.WAKE_DELAY, 1)],
                  clamp=[(edge(4) + 1, 0), (edge(73) + 1, 1), (edge(326) + 1, 0)])
    figures = checked(waves, tmp_path, schedule=tmp_path / "schedule.csv")
    assert figures["errors"] == 0
    assert figures["reads"] == 72
    assert figures["half_select_flips"] == 0
    assert figures["writes_failed"] == 0
    assert figures["twake_ns"] == pytest.approx(edge(329) + 3.9 - edge(324) - generator.WAKE_DELAY - 0.1, abs=0.02)
