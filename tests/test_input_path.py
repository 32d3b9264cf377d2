"""The input path deck replays the pattern's own cycles and input timing."""

import re
from pathlib import Path

from bench_modules import load

DECK = Path(__file__).resolve().parents[1] / "benches" / "input_path.sp"
pattern = load("gen_pattern")


def deck_cycles(text):
    return [(int(k), op, int(addr), data)
            for k, op, addr, data in re.findall(r"^\* cycle \d+: pattern cycle (\d+), (\w+) (\d+) (\d+)$", text, re.M)]


def deck_sources(text):
    """{pin: PWL tokens} of the input sources, and the levels of those held still."""
    sources = {}
    for name, body in re.findall(r"^V(\w+) \w+_src 0 PWL\(\n((?:\+ .*\n)+)", text, re.M):
        sources[name.upper()] = " ".join(line[2:] for line in body.splitlines()).replace(")", "").split()
    for name, level in re.findall(r"^V(\w+) \w+_src 0 (\{vdd\}|0)$", text, re.M):
        sources[name.upper()] = ["0n", level]
    return sources


def expected_tokens(levels):
    changes = [(pattern.FIRST_EDGE + pattern.PERIOD * (j - 1) + pattern.INPUT_DELAY, levels[j])
               for j in range(1, len(levels))]
    tokens = []
    for time, bit in pattern.steps(levels[0], changes):
        tokens += ["0n" if time == 0 else f"{{{time:g}e-9-advance}}", pattern.level(bit)]
    return tokens


def test_cycles_are_the_pattern_ones():
    cycles = deck_cycles(DECK.read_text())
    assert len(cycles) == 22
    rows = pattern.schedule()
    for k, op, addr, data in cycles:
        assert (op, addr, data) == (rows[k]["op"], rows[k]["addr"], rows[k]["d"]), k


def test_inputs_follow_the_pattern_timing():
    text = DECK.read_text()
    rows = [pattern.schedule()[k] for k, *_ in deck_cycles(text)]
    sources = deck_sources(text)
    assert sorted(sources) == sorted(pattern.PINS)
    for pin in pattern.PINS:
        assert sources[pin] == expected_tokens(pattern.pin_levels(rows, pin)), pin


def test_cycle_vectors_match_the_table():
    text = DECK.read_text()
    cycles = deck_cycles(text)
    vectors = {name: values.split() for name, values in re.findall(r"^compose (\w+) values (.*)$", text, re.M)}
    assert vectors["write"] == [str(int(op == "write")) for _, op, _, _ in cycles]
    assert vectors["word"] == [str(addr % pattern.WORDS) for _, _, addr, _ in cycles]
    assert vectors["row"] == [str(addr // pattern.WORDS) for _, _, addr, _ in cycles]


def test_a_moved_input_edge_is_caught():
    text = DECK.read_text().replace("{22e-9-advance}", "{23e-9-advance}", 1)
    rows = [pattern.schedule()[k] for k, *_ in deck_cycles(text)]
    sources = deck_sources(text)
    assert any(sources[pin] != expected_tokens(pattern.pin_levels(rows, pin)) for pin in pattern.PINS)
