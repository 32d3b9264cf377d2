#!/usr/bin/env python3
"""Write the stimulus and the cycle schedule of the GUNDAR pattern bench."""

import argparse
import csv
import io
import pathlib

# clock, ns
PERIOD = 40.0
FIRST_EDGE = 20.0
RAMP = 0.2
INPUT_DELAY = 2.0
# WAKE changes 3 ns after a rising edge at the bench's source, later than the clock gate's
# insertion delay at ss and 0 C, so the edge misses it at every corner; at 0.5 ns the slow
# corner's gated clock still caught it
WAKE_DELAY = 3.0
# WAKE falls later, because at 0.9 V the sequencer's gated clock follows CLK by about 5 ns and a
# fall at 3 ns reached its flops close to their clock edge
WAKE_FALL_DELAY = 10.0
SAMPLE_DELAY = 39.0
RESET_RELEASE = 50.0

# array
ROWS = 16
WORDS = 4
BITS = 4
COLUMNS = WORDS * BITS

# CLK stops for most of the retention time, from this edge to the one before the second;
# nothing but the clock gate sees it then, and the sleep bench keeps it running
CLOCK_STOP = (80, 318)

# sequencer
WAKE_TO_ACCESS = 5
SLEEP_TO_LAST_ACCESS = 3

# schedule
WAKE_RISES = (2, 324)
WAKE_FALL = 69
FIRST_WRITE = 8
HELD_ADDRESS = 1
IGNORED_ADDRESS = 5
ROW_UNDER_TEST = 7
CYCLES = 405

PINS = ["CE", "WE", "A0", "A1", "A2", "A3", "A4", "A5", "D0", "D1", "D2", "D3"]
FIELDS = ["k", "t_edge_ns", "rst_n", "wake", "ce", "we", "addr", "d", "op", "taken",
          "expect_q", "write_data", "t_sample_ns"]


def edge(k):
    return FIRST_EDGE + PERIOD * k


def address(row, word):
    return WORDS * row + word


def checkerboard(addr):
    row, word = divmod(addr, WORDS)
    return "1111" if (row + word) % 2 else "0000"


def inverse(word):
    return "".join("1" if bit == "0" else "0" for bit in word)


def awake(k):
    """True when an access presented at edge k is taken."""
    first, second = WAKE_RISES
    return first + WAKE_TO_ACCESS <= k <= WAKE_FALL + SLEEP_TO_LAST_ACCESS or k >= second + WAKE_TO_ACCESS


def wake_level(k):
    first, second = WAKE_RISES
    return int(first < k <= WAKE_FALL or k > second)


def accesses():
    """{k: (op, address, data presented)} for every cycle with CE high."""
    plan = {}

    # checkerboard fill, the last two in the sleep-entry window
    for addr in range(WORDS * ROWS):
        plan[FIRST_WRITE + addr] = ("write", addr, checkerboard(addr))
    k = FIRST_WRITE + WORDS * ROWS

    # last access before sleep
    plan[k] = ("read", HELD_ADDRESS, inverse(checkerboard(HELD_ADDRESS)))
    k += 1

    # a write that must be ignored once READY is low
    for _ in range(2):
        plan[k] = ("write", IGNORED_ADDRESS, "1111")
        k += 1

    # held read through sleep, taken after the second wake
    while k <= WAKE_RISES[1] + WAKE_TO_ACCESS:
        plan[k] = ("read", HELD_ADDRESS, inverse(checkerboard(HELD_ADDRESS)))
        k += 1

    # read back the rest of the array
    for addr in range(WORDS * ROWS):
        if addr != HELD_ADDRESS:
            plan[k] = ("read", addr, inverse(checkerboard(addr)))
            k += 1

    # inverse checkerboard on one inner row, reading a neighbour after each write
    base = address(ROW_UNDER_TEST, 0)
    content = {base + word: checkerboard(base + word) for word in range(WORDS)}
    sequence = []
    for word in range(WORDS):
        sequence.append(("write", base + word))
        if word + 1 < WORDS:
            sequence.append(("read", base + word + 1))
    sequence += [("read", base + word) for word in range(WORDS)]
    for op, addr in sequence:
        if op == "write":
            content[addr] = inverse(content[addr])
            plan[k] = ("write", addr, content[addr])
        else:
            # D opposes the stored word, so a write leaking into the read cycle shows
            plan[k] = ("read", addr, inverse(content[addr]))
        k += 1
    return plan


def schedule():
    plan = accesses()
    memory = {addr: inverse(checkerboard(addr)) for addr in range(WORDS * ROWS)}
    rows = []
    for k in range(CYCLES):
        op, addr, data = plan.get(k, ("idle", 0, "0000"))
        taken = op != "idle" and awake(k)
        if taken and op == "write":
            memory[addr] = data
        rows.append(cycle_row(k, wake_level(k), op, addr, data, taken, memory))
    return rows


def cycle_row(k, wake, op, addr, data, taken, memory):
    """One cycle of the schedule, after its write has reached memory."""
    return {
        "k": k,
        "t_edge_ns": edge(k),
        "rst_n": int(edge(k) > RESET_RELEASE),
        "wake": wake,
        "ce": int(op != "idle"),
        "we": int(op == "write"),
        "addr": addr,
        "d": data,
        "op": op,
        "taken": int(taken),
        "expect_q": memory[addr] if taken and op == "read" else "",
        "write_data": data if taken and op == "write" else "",
        "t_sample_ns": edge(k) + SAMPLE_DELAY,
    }


def pin_levels(rows, pin):
    if pin == "CE":
        return [row["ce"] for row in rows]
    if pin == "WE":
        return [row["we"] for row in rows]
    if pin[0] == "A":
        return [row["addr"] >> int(pin[1]) & 1 for row in rows]
    # words are written D3 first
    return [int(row["d"][BITS - 1 - int(pin[1])]) for row in rows]


def level(bit):
    return "{vdd}" if bit else "0"


def retained(bit):
    return "{vret}" if bit else "0"


def array_ic(start):
    """.ic cards of every cell on the retention rail, holding the word that start gives its address."""
    out = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            cell = f"xdut.xarray.xcell_{row}_{column}"
            one = int(start(address(row, column % WORDS))[BITS - 1 - column // WORDS])
            # one node per line: ngspice refuses a second node after a substituted value
            out.append(f".ic v({cell}_q)={retained(one)}")
            out.append(f".ic v({cell}_qb)={retained(1 - one)}")
    return out


def ns(time):
    return f"{time:.10g}n"


def pwl(name, node, points):
    """A PWL source, four points to a line."""
    pairs = [f"{ns(time)} {level(bit)}" for time, bit in points]
    lines = [f"V{name} {node} 0 PWL("]
    for start in range(0, len(pairs), 4):
        lines.append("+ " + " ".join(pairs[start:start + 4]))
    lines.append("+ )")
    return lines


def steps(start, changes):
    """PWL points for a list of (time, new level) changes."""
    points, current = [(0.0, start)], start
    for time, bit in changes:
        if bit != current:
            points += [(time, current), (time + RAMP, bit)]
            current = bit
    return points


def clock_points(cycles=CYCLES, stop=CLOCK_STOP):
    """Rising edges at edge(k) for every cycle outside stop, 50% duty."""
    changes = []
    for k in range(cycles + 1):
        if not stop[0] <= k < stop[1]:
            changes += [(edge(k), 1), (edge(k) + PERIOD / 2, 0)]
    return steps(0, changes)


def pin_sources(rows):
    """PWL sources of the access pins. Cycle k is set up after the hold time of edge k - 1."""
    out = []
    for pin in PINS:
        levels = pin_levels(rows, pin)
        changes = [(edge(k - 1) + INPUT_DELAY, levels[k]) for k in range(1, len(rows))]
        out += pwl(pin.lower(), f"{pin.lower()}_src", steps(levels[0], changes))
    return out


def stimulus(rows):
    out = ["* generated by benches/gen_pattern.py, do not edit", ""]

    out.append("* clock")
    out += pwl("clk", "clk_src", clock_points())
    out.append("")

    out.append("* reset and wake")
    out += pwl("rst_n", "rst_n_src", steps(0, [(RESET_RELEASE, 1)]))
    first, second = WAKE_RISES
    out += pwl("wake", "wake_src", steps(0, [(edge(first) + WAKE_DELAY, 1),
                                             (edge(WAKE_FALL) + WAKE_FALL_DELAY, 0),
                                             (edge(second) + WAKE_DELAY, 1)]))
    out.append("")

    out.append("* access inputs")
    out += pin_sources(rows)
    out.append("")

    out.append("* array starts in the inverse checkerboard, on VRET")
    out += array_ic(lambda addr: inverse(checkerboard(addr)))
    out.append("")

    out.append("* array storage nodes")
    out += cell_saves()
    return "\n".join(out) + "\n"


def cell_saves():
    """.save cards of every cell's storage node, eight to a line."""
    out = []
    for row in range(ROWS):
        nodes = [f"v(xdut.xarray.xcell_{row}_{column}_q)" for column in range(COLUMNS)]
        for start in range(0, len(nodes), 8):
            out.append(".save " + " ".join(nodes[start:start + 8]))
    return out


def schedule_csv(rows):
    text = io.StringIO()
    text.write("# generated by benches/gen_pattern.py, do not edit\n")
    writer = csv.DictWriter(text, FIELDS, lineterminator="\n")
    writer.writeheader()
    for row in rows:
        writer.writerow({**row, "t_edge_ns": f"{row['t_edge_ns']:.10g}", "t_sample_ns": f"{row['t_sample_ns']:.10g}"})
    return text.getvalue()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("benches"))
    args = parser.parse_args()
    rows = schedule()
    (args.out / "pattern_stimulus.spice").write_text(stimulus(rows))
    (args.out / "pattern_schedule.csv").write_text(schedule_csv(rows))


if __name__ == "__main__":
    main()
