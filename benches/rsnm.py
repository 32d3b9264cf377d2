#!/usr/bin/env python3
"""Dynamic read SNM of one GUNDAR cell, searched over Seevinck noise sources, both stored values in one ngspice run."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

CELL = "gundar_bitcell"
PORTS = ["BL", "BLB", "RWL", "WWL", "CL", "CR", "VDDA", "VSS"]
LINES = PORTS[:6]
INNER = ("q", "qb")
NOISY = "gundar_bitcell_noisy"
NEIGHBOURS = "gundar_bitcell_neighbours"
NEIGHBOUR_COUNT = 15
SCALED = ("w", "ad", "as", "pd", "ps")

STEP_MV = 4
TOLERANCE = (STEP_MV + 0.01) / 1e3
CEILING_MV = 1024
CASES = ("read", "hsw")
# First trial of each search by corner, the median at 1.08 V of seeds 1 to 40 at tt and ss and 1 to 10
# at the other corners. Samples spread over a few steps around it, so a search from there takes about
# four trials against the eight of a bisection. A start far off costs trials but never moves the result.
START_MV = {
    "tt_025C_1v20": {"read": 496, "hsw": 396},
    "ss_000C_1v08": {"read": 632, "hsw": 404},
    "ff_085C_1v32": {"read": 452, "hsw": 372},
    "sf_000C_1v08": {"read": 580, "hsw": 396},
    "fs_085C_1v08": {"read": 484, "hsw": 372},
}
# other corners: the read bisected, the half-selected write from the middle of its 360 to 410 mV
OTHER_START_MV = {"hsw": 392}
STORED = (1, 0)

# bench time axis in ns
EDGE = 1.0
RISE = 0.1
WRITE_WINDOW = 20.0
READ_STOP = 14.0
HSW_STOP = 26.0
MAX_STEP = 0.2
STALE = 1e9


class BenchError(Exception):
    pass


# netlist

def cards(text):
    """The cards of a SPICE text with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = re.sub(r"\s(\$|;).*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise BenchError("the netlist starts with a continuation line")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def subcircuit(text, name):
    """The port list and body cards of the first definition of a subcircuit."""
    found, body = None, []
    for card in cards(text):
        words = card.split()
        keyword = words[0].lower()
        if found is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
                found = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            continue
        if keyword == ".subckt":
            raise BenchError(f"{name} holds a nested .subckt, which this bench can't copy")
        if keyword == ".ends":
            return found, body
        body.append(card)
    if found is None:
        raise BenchError(f"the netlist has no subcircuit {name}")
    raise BenchError(f"the subcircuit {name} has no .ends")


def transistor(card):
    """(name, [d, g, s, b], model, params, polarity) of a MOSFET card, or None for any other card."""
    words = card.split()
    if words[0][0].lower() not in "xm":
        return None
    positional = [word for word in words if "=" not in word]
    params = [word for word in words if "=" in word]
    model = positional[-1].lower()
    polarity = "n" if re.search(r"nfet|nmos|nshort|nlowvt", model) else "p" if re.search(r"pfet|pmos|pshort|plowvt", model) else ""
    if not polarity:
        return None
    if len(positional) != 6:
        raise BenchError(f"can't read the transistor card '{card}'")
    return positional[0], positional[1:5], positional[5], params, polarity


def cell_devices(text):
    ports, body = subcircuit(text, CELL)
    if [port.upper() for port in ports] != PORTS:
        raise BenchError(f"{CELL} has ports {' '.join(ports)}, the bench expects {' '.join(PORTS)}")
    devices = [(card, transistor(card)) for card in body]
    if not any(device for _, device in devices):
        raise BenchError(f"{CELL} holds no transistor")
    return devices


def noisy_cell(text):
    """A copy of the cell whose latch gates see q and qb through noise sources of value v(VN, VSS).

    A positive VN pushes a cell that holds q = 1 towards flipping, and a negative one a cell that holds q = 0.
    """
    devices = cell_devices(text)
    nodes = {node.lower() for _, device in devices if device for node in device[1]}
    if clash := [f"{node}_noisy" for node in INNER if f"{node}_noisy" in nodes]:
        raise BenchError(f"{CELL} already has a node {clash[0]}")
    gated = {node: set() for node in INNER}
    lines = [f"* {CELL} as simulated, with a noise source in series with each latch gate",
             f".subckt {NOISY} {' '.join(PORTS)} VN"]
    for card, device in devices:
        if device and device[1][1].lower() in INNER:
            name, (drain, gate, source, bulk), model, params, polarity = device
            gated[gate.lower()].add(polarity)
            card = " ".join([name, drain, f"{gate.lower()}_noisy", source, bulk, model, *params])
        lines.append(card)
    for node in INNER:
        if gated[node] != {"n", "p"}:
            raise BenchError(f"{CELL} has no inverter on {node} (both an nfet and a pfet gated by it)")
    lines += ["Enoise_qb qb_noisy qb VN VSS 1", "Enoise_q q_noisy q VN VSS -1", f".ends {NOISY}"]
    return "\n".join(lines) + "\n"


def scaled(params, count):
    """Parameters of count devices side by side as one device: widths, junctions and fingers times count."""
    values = dict(param.split("=", 1) for param in params)
    keys = {key.lower(): key for key in values}
    if "w" not in keys:
        raise BenchError(f"a transistor of {CELL} has no width: {' '.join(params)}")
    out = []
    for key, value in values.items():
        if key.lower() in SCALED + ("nf",):
            try:
                value = f"{float(value) * count:.6g}"
            except ValueError:
                value = f"{{{count}*({value.strip('{}')})}}"
        out.append(f"{key}={value}")
    if "nf" not in keys:
        out.append(f"nf={count}")
    return out


def neighbour_load(text, count=NEIGHBOUR_COUNT):
    """The load of count more cells on each bitline, CL/CR line and wordline of the cell.

    Each transistor that touches a line is repeated count times as one wide device, with its other
    terminals at the rail that keeps an nfet off (VSS) or a pfet off (VDDA), as in an unselected row
    or the other columns of the selected row.
    """
    lines = [f"* {count} more cells on every line of {CELL}, as one wide device a line and transistor",
             f".subckt {NEIGHBOURS} {' '.join(PORTS)}"]
    ports = {port.lower(): port for port in PORTS}
    for line in LINES:
        for _, device in cell_devices(text):
            if not device or line.lower() not in [node.lower() for node in device[1][:3]]:
                continue
            name, nodes, model, params, polarity = device
            rail = "VSS" if polarity == "n" else "VDDA"
            bulk = ports.get(nodes[3].lower(), rail)
            terminals = [line if node.lower() == line.lower() else rail for node in nodes[:3]]
            lines.append(" ".join([f"{name}_{line}", *terminals, bulk, model, *scaled(params, count)]))
    lines.append(f".ends {NEIGHBOURS}")
    return "\n".join(lines) + "\n"


# search

def trial_lines(case, stored, vdd, stop, check):
    """One transient at the noise level in the vector mid, leaving the outcome in $verdict.

    The noise is held from the operating point on, so its step can't couple into the latch. The cell
    survived if it holds its value by half the supply at the check time. q_end and qb_end start out of
    range, so a measure that fails shows in the log instead of reusing the last trial's value.
    """
    sign = 1 if stored else -1
    return [
        f"let q_end = {STALE:g}",
        f"let qb_end = {STALE:g}",
        f"let level = {sign} * mid",
        "alter @vnoise[pwl] = [ 0 $&level ]",
        f"tran 10p {stop:g}n 0 {MAX_STEP:g}n",
        f"meas tran q_end find v(xcell.q) at={check:g}n",
        f"meas tran qb_end find v(xcell.qb) at={check:g}n",
        f"let survived = {sign} * (q_end - qb_end) gt {vdd / 2:g}",
        'set verdict = "$&survived"',
        'set ends = "$&q_end $&qb_end"',
        "setplot const",
        "destroy all",
        f"echo rsnm_trial {case} {stored} $&mid $verdict $ends",
    ]


def grid_lines(bound):
    """Set count to the number of steps on which bisecting from 0 to bound ends."""
    return ["let count = 1", f"let width = {bound}", f"while width gt {TOLERANCE:g}",
            "  let width = width / 2", "  let count = 2 * count", "end"]


def level_lines(bound):
    """Set mid to the level of step rung (0 to count - 1) as bisecting from 0 to bound computes it.

    $&mid prints six digits, and the noise source gets the printed value, so a level must come out of
    the same sums as in the bisection, bit for bit, or a last digit may round the other way.
    """
    return ["let low_rung = 0", "let high_rung = count", "let low_level = 0", f"let high_level = {bound}",
            "while high_rung - low_rung gt 1",
            "  let middle_rung = (low_rung + high_rung) / 2",
            "  let middle_level = (low_level + high_level) / 2",
            "  if rung ge middle_rung",
            "    let low_rung = middle_rung",
            "    let low_level = middle_level",
            "  else",
            "    let high_rung = middle_rung",
            "    let high_level = middle_level",
            "  end",
            "end",
            "let mid = low_level"]


def indent(lines, depth=1):
    return ["  " * depth + line for line in lines]


def search_lines(case, stored, vdd, stop, check, bound, start=None):
    """The highest level on the grid of a bisection from 0 to bound that the cell survives, left in kept.

    bound is a number or a control-language variable. The first trial is at step start, an expression
    for a step from 1 to count - 1. From there we step up while the cell survives, or down while it
    fails, doubling the step each time, and then bisect the last gap. Without a start this is the
    bisection itself. The bound is never tried, and 0 only if the cell fails everywhere above, as in the
    bisection. For a cell that survives every level below one and no level above it, this ends where
    the bisection does.
    """
    trial = level_lines(bound) + trial_lines(case, stored, vdd, stop, check)
    return [
        *grid_lines(bound),
        "let lo = 0",
        "let hi = count",
        "let kept = 0",
        f"let rung = {'count / 2' if start is None else start}",
        "let gap = 1",
        f"let heading = {2 if start is None else 0}",
        "while hi - lo gt 1",
        *indent(trial),
        "  if $verdict",
        "    let lo = rung",
        "    let kept = mid",
        "  else",
        "    let hi = rung",
        "  end",
        "  if heading eq 0",
        "    let heading = 2 * $verdict - 1",
        "  end",
        "  if heading eq 1",
        "    if $verdict",
        "      let rung = lo + gap",
        "    else",
        "      let heading = 2",
        "    end",
        "  end",
        "  if heading eq -1",
        "    if $verdict",
        "      let heading = 2",
        "    else",
        "      let rung = hi - gap",
        "    end",
        "  end",
        "  let gap = 2 * gap",
        "  let outside = (heading eq 2) + (rung le lo) + (rung ge hi)",
        "  if outside",
        "    let heading = 2",
        "    let rung = floor((lo + hi) / 2)",
        "  end",
        "end",
        "if lo eq 0",
        "  let mid = 0",
        *indent(trial_lines(case, stored, vdd, stop, check)),
        "end",
    ]


def descent_lines(case, stored, vdd, stop, check, bound):
    """The search of one stored value below a bound, the level that the other stored value kept.

    The bound is tried first, and the search goes on below it only if the cell fails there, since only
    the lower of the two is kept. The two stored values of a sample are usually a step or two apart, so
    the search starts one step under the bound.
    """
    return [f"let mid = {bound}", *trial_lines(case, stored, vdd, stop, check),
            "if $verdict eq 0", *indent(search_lines(case, stored, vdd, stop, check, bound, start="count - 1")), "end"]


def stimulus_lines(case, vdd):
    """The driver inputs of a read or of a half-selected write. Each driver inverts its input."""
    high, low, edge, rise = f"{vdd:g}", "0", EDGE, RISE
    falling = f"[ 0 {high} {edge:g}n {high} {edge + rise:g}n {low} ]"
    idle = f"[ 0 {high} {edge:g}n {high} ]"
    window = f"[ 0 {high} {edge:g}n {high} {edge + rise:g}n {low} {edge + WRITE_WINDOW:g}n {low} {edge + WRITE_WINDOW + rise:g}n {high} ]"
    rdstart, wren = (falling, idle) if case == "read" else (idle, window)
    return [f"alter @vrdstart[pwl] = {rdstart}", f"alter @vwren[pwl] = {wren}", f"alter @vpren[pwl] = {falling}"]


def control_lines(vdd, cases=CASES, corner=None):
    """Both stored values in one run. In each case the first stored value is searched from 0 to the
    ceiling, and the level it keeps is the bound of the second, whose .ic is set by alterparam and reset.
    A reset keeps the seed's mismatch. The bound is handed on as printed, to six digits, like every
    level in the log."""
    timing = {"read": (READ_STOP, READ_STOP - 0.5), "hsw": (HSW_STOP, HSW_STOP - 0.5)}
    first, second = STORED
    starts = START_MV.get(corner, OTHER_START_MV)
    lines = [".control", "set num_threads=1", "save v(xcell.q) v(xcell.qb)"]
    for case in cases:
        stop, check = timing[case]
        lines += stimulus_lines(case, vdd)
        start = starts[case] // STEP_MV if case in starts else None
        lines += search_lines(case, first, vdd, stop, check, f"{CEILING_MV / 1e3:g}", start)
        lines.append(f'set bound_{case} = "$&kept"')

    q, qb = start_levels(second, vdd)
    lines += [f"alterparam q_start={q:g}", f"alterparam qb_start={qb:g}", "reset", "save v(xcell.q) v(xcell.qb)"]
    for case in cases:
        stop, check = timing[case]
        lines += stimulus_lines(case, vdd)
        lines += descent_lines(case, second, vdd, stop, check, f"$bound_{case}")
    return lines + ["echo rsnm_done", ".endc"]


def lower_bracket(trials, step=STEP_MV):
    """The lower bracket in mV over the stored values of one case, from its trials (stored, mv, survived).

    Every stored value must survive some level, and the lowest bracket must be closed to within a step.
    """
    if not trials:
        raise BenchError("no trial was run")
    brackets = {}
    for stored in sorted({stored for stored, _, _ in trials}):
        passed = [mv for value, mv, survived in trials if value == stored and survived]
        failed = [mv for value, mv, survived in trials if value == stored and not survived]
        if not passed:
            raise BenchError(f"the cell holding {stored} flips even without noise")
        if failed and max(passed) >= min(failed):
            raise BenchError(f"the cell holding {stored} survived {max(passed):g} mV but not {min(failed):g} mV")
        brackets[stored] = (max(passed), min(failed) if failed else None)
    lower = min(low for low, _ in brackets.values())
    if not any(low <= lower + 1e-3 and high is not None and high - low <= step + 1e-6 for low, high in brackets.values()):
        raise BenchError(f"the bracket above {lower:g} mV is not closed to {step} mV")
    return lower


def read_trials(log, vdd):
    """The trials of a log by case, each (stored, mv, survived), checked against the node voltages it echoed."""
    trials = {}
    for line in re.findall(r"(?m)^rsnm_trial\b.*$", log):
        match = re.fullmatch(r"rsnm_trial (read|hsw) ([01]) (\S+) ([01]) (\S+) (\S+)\s*", line)
        try:
            case, stored, volts, survived, q, qb = match.groups()
            volts, q, qb = float(volts), float(q), float(qb)
        except (AttributeError, ValueError):
            raise BenchError(f"can't read the trial '{line.strip()}'") from None
        if not all(-0.5 < value < vdd + 0.5 for value in (q, qb)):
            raise BenchError(f"a trial of {case} has no valid measure of q and qb: {q:g}, {qb:g}")
        sign = 1 if stored == "1" else -1
        if (sign * (q - qb) > vdd / 2) != (survived == "1"):
            raise BenchError(f"the verdict of a trial of {case} disagrees with q = {q:g} and qb = {qb:g}")
        trials.setdefault(case, []).append((int(stored), round(volts * 1e3, 3), survived == "1"))
    return trials


# deck

def start_levels(stored, vdd):
    """q and qb at the start of a trial on a cell holding stored."""
    return (vdd, 0) if stored else (0, vdd)


def deck(header, netlist_path, netlist, vdd, corner=None):
    q, qb = start_levels(STORED[0], vdd)
    lines = [
        "GUNDAR dynamic read SNM of one cell with its wordline, CL/CR, pulse and precharge circuits",
        f'.include "{header}"',
        f'.include "{netlist_path}"',
        "",
        noisy_cell(netlist),
        neighbour_load(netlist),
        "* supplies",
        "Vvddp vddp_source 0 {vdd}",
        "Rvddp vddp_source VDDP 1",
        "Vvdda vdda_source 0 {vdd}",
        "Rvdda vdda_source VDDA 1",
        "",
        "* access signals from drivers of the control block's sizes, inputs set by the control section",
        "Vrdstart rdstart_in 0 pwl(0 {vdd})",
        "xrdstart rdstart_in RDSTART VDDP 0 gundar_inv wn=0.84 wp=1.68",
        "Vwren wren_in 0 pwl(0 {vdd})",
        "xwren wren_in WREN VDDP 0 gundar_inv wn=1.5 wp=3",
        "Vpren pren_in 0 pwl(0 {vdd})",
        "xpren pren_in PREN VDDP 0 gundar_inv wn=4 wp=8",
        "",
        "* read pulse and wordline enables of gundar_clcr, awake (CLAMPN high)",
        "xpulse RDSTART RP RWLR VDDP 0 gundar_rpulse",
        "xenable RWLR WREN VDDP RWLEN WWLEN VDDP VDDA 0 gundar_wlenable",
        "xsae_start RWLR 0 sae_start VDDP 0 gundar_nor2 wn=0.84 wp=2.5    $ first SAE stage, the other load of RWLR",
        "",
        "* wordlines of the selected row",
        "xrwl VDDP VDDP RWLEN RWL 0 VDDP 0 gundar_wldriver",
        "xwwl VDDP VDDP WWLEN WWL 0 VDDP 0 gundar_wldriver",
        "",
        "* CL and CR of a column whose word is not written. D is low on both, so both lines return",
        "* through their faster pull-up, which is the harder case for the cell.",
        "xcl RP 0 0 VDDP CL VDDA 0 gundar_cldriver",
        "xcr RP 0 0 VDDP CR VDDA 0 gundar_cldriver",
        "",
        "* precharge of the column, its mux off",
        "xcolumn BL BLB VDDP VDDP 0 VDDP PREN VDDP 0 gundar_colslice",
        "",
        "* the cell, the rest of its column and row, and their wire",
        f"xcell BL BLB RWL WWL CL CR VDDA 0 VN {NOISY}",
        f".param q_start={q:g} qb_start={qb:g}",
        ".ic v(xcell.q)={q_start}",
        ".ic v(xcell.qb)={qb_start}",
        f"xneighbours BL BLB RWL WWL CL CR VDDA 0 {NEIGHBOURS}",
        "Cwire_bl BL 0 12f",
        "Cwire_blb BLB 0 12f",
        "Cwire_cl CL 0 12f",
        "Cwire_cr CR 0 12f",
        "Cwire_rwl RWL 0 7f",
        "Cwire_wwl WWL 0 7f",
        "",
        "* gate loads of the shared periphery lines. Their diffusions belong to other nets, so they",
        "* are tied to a rail and carry no junction of their own.",
        "XRP_n 0 RP 0 0 sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=30 ad=0 as=0 pd=0 ps=0    $ the other 30 CL/CR drivers",
        "XRP_p VDDA RP VDDA VDDA sky130_fd_pr__pfet_01v8 w=90 l=0.15 nf=30 ad=0 as=0 pd=0 ps=0",
        "XRWLEN_n 0 RWLEN 0 0 sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 nf=15 ad=0 as=0 pd=0 ps=0    $ 15 more wordline NAND3",
        "XRWLEN_p VDDP RWLEN VDDP VDDP sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 nf=15 ad=0 as=0 pd=0 ps=0",
        "XWWLEN_n 0 WWLEN 0 0 sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 nf=15 ad=0 as=0 pd=0 ps=0",
        "XWWLEN_p VDDP WWLEN VDDP VDDP sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 nf=15 ad=0 as=0 pd=0 ps=0",
        "XWREN_n 0 WREN 0 0 sky130_fd_pr__nfet_01v8 w=8.48 l=0.15 nf=12 ad=0 as=0 pd=0 ps=0    $ four word select NAND3 and eight write driver NAND2",
        "XWREN_p VDDP WREN VDDP VDDP sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 nf=12 ad=0 as=0 pd=0 ps=0",
        "XPREN_p VDDP PREN VDDP VDDP sky130_fd_pr__pfet_01v8 w=44.7 l=0.15 nf=45 ad=0 as=0 pd=0 ps=0    $ 15 more columns and 4 sense line pairs",
        "Cwire_pren PREN 0 36.5f    $ 135 um, carried by the control block in the macro",
        "Cwire_wren WREN 0 36.5f",
        "",
        "* Seevinck noise, set by the control section",
        "Vnoise VN 0 pwl(0 0)",
        "",
        *control_lines(vdd, corner=corner),
        ".end",
    ]
    return "\n".join(lines) + "\n"


# run

def ngspice_errors(output):
    """The lines of an ngspice log that void its run: errors, aborts, missing vectors and failed measures."""
    return [line.strip() for line in output.splitlines()
            if re.match(r"\s*(error|fatal)\b|.*(timestep too small|simulation\(s\) aborted|no such vector|is not available|meas\w*.*fail)", line, re.I)]


def simulate(folder, text, name, marker="rsnm_done", last="trial"):
    """Runs one deck in folder and returns its log, which must end its control section with marker."""
    deck_path, log_path = Path(folder) / f"{name}.sp", Path(folder) / f"{name}.log"
    deck_path.write_text(text)
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = log_path.read_text(errors="replace")
    errors = ngspice_errors(output)
    if done.returncode or errors:
        raise BenchError(f"ngspice failed (exit code {done.returncode}): {errors[0] if errors else 'see ' + str(log_path)}")
    if not re.search(rf"(?m)^{re.escape(marker)}\s*$", output):
        raise BenchError(f"ngspice stopped before the last {last}, see {log_path}")
    return output


def margins(log, vdd, cases=CASES, stored=STORED):
    trials = read_trials(log, vdd)
    if missing := [case for case in cases if case not in trials]:
        raise BenchError(f"no trial of {missing[0]} in the log")
    return {case: lower_bracket([trial for trial in trials[case] if trial[0] in stored]) for case in cases}


def measure(header, netlist_path, folder, vdd, corner=None):
    """Both stored values of one sample in one run. The first stored value alone must give a closed
    bracket in each case, since its levels are the bounds of the second."""
    log = simulate(folder, deck(header, netlist_path, netlist_path.read_text(), vdd, corner), "rsnm")
    margins(log, vdd, stored=STORED[:1])
    return margins(log, vdd)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    try:
        header, netlist, folder = (Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        sys.exit(f"rsnm: {error.args[0]} is not set; run this through signoff")
    try:
        result = measure(header, netlist, folder, vdd, os.environ.get("SIGNOFF_CORNER"))
    except (BenchError, OSError) as error:
        sys.exit(f"rsnm: {error}")
    print(f"rsnm_read_mv = {result['read']:g}")
    print(f"rsnm_hsw_mv = {result['hsw']:g}")
    print(f"rsnm_mv = {min(result.values()):g}")


if __name__ == "__main__":
    main()
