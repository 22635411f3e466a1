# Timing, power and leakage of extracted cells in ngspice

import argparse
import json
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from valley import library, logic, ngspice
from valley.write import write_text

SLEWS_NS = (0.01, 0.03, 0.07, 0.15, 0.35, 0.75, 1.5)
LOADS_PF = (0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15)
DELAY_THRESHOLD = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
MAX_TRANSITION_NS = 1.5
CAPACITANCE_POINT = (3, 0)
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
METERED = ("VPWR", "VPB")

# time scale of one run: ramp start, a drive resistance and a share of the ramp for the output edge, steps
# per edge and the least step, the steps a run may take after its ramp, the share of the supply within
# which an output has settled, the current under which every supply is quiet, and the time constant of the
# filter on each supply's current in steps
START_NS = 0.02
SETTLE_OHMS = 20e3
STEPS_PER_EDGE = 50
STEP_FLOOR = 1.5e-12
RAMP_SHARE = 50
STEP_LIMIT = 20000
SETTLED = 0.002
QUIET = 1e-7
FILTER_STEPS = 10
FILTER_OHMS = 1e6

# bound between runs at the step and at a tenth of it
STEP_SHARE = 0.005
STEP_FLOOR_S = 1e-12

# timing points in one ngspice deck: one table
BATCH_POINTS = len(SLEWS_NS) * len(LOADS_PF)


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    index: int
    pin: str
    output: str
    side: tuple
    rising: bool
    output_rises: bool
    slew: int
    load: int

    @property
    def key(self):
        return f"p{self.index}"


def subcircuit_ports(path, name):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CharacteriseError(f"{path}: cannot read: {error.strerror}") from None
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise CharacteriseError(f"{path}: no .subckt {name}")


def ramp_ns(slew_ns):
    """Full length of a straight ramp whose threshold-to-threshold time is slew_ns."""
    return slew_ns / (SLEW_HIGH - SLEW_LOW)


def timing_points(cell):
    points = []
    arcs = []
    for output, function in sorted(cell.functions.items()):
        for pin, side, output_high in logic.arcs(function, function.inputs):
            arcs.append((pin, output, tuple(side.items()), output_high))
    for pin, output, side, output_high in arcs:
        for rising in (True, False):
            output_rises = output_high if rising else not output_high
            for slew in range(len(SLEWS_NS)):
                for load in range(len(LOADS_PF)):
                    points.append(Point(len(points), pin, output, side, rising, output_rises, slew, load))
    return points


def _pwl(name, pairs):
    values = " ".join(f"{time:.6g} {level:.6g}" for time, level in pairs)
    return f"alter @v{name}[pwl] = [ {values} ]"


def _level(value, vdd):
    return vdd if value else 0.0


def step_s(point):
    """Largest time step of a point: a fiftieth of the time scale of its output edge."""
    ramp = ramp_ns(SLEWS_NS[point.slew]) * 1e-9
    load = LOADS_PF[point.load] * 1e-12
    edge = 20e-12 + SETTLE_OHMS * load / 4 + ramp / RAMP_SHARE
    return max(STEP_FLOOR, edge / STEPS_PER_EDGE)


def window_s(point):
    """Longest run of a point: its ramp and STEP_LIMIT steps after it."""
    return START_NS * 1e-9 + ramp_ns(SLEWS_NS[point.slew]) * 1e-9 + STEP_LIMIT * step_s(point)


def after_state(point, cell):
    """Every input once the pin has switched; inputs that no arc names stay low."""
    state = {pin: 0 for pin in cell.inputs}
    state.update(dict(point.side))
    state[point.pin] = 1 if point.rising else 0
    return state


def settled_levels(point, cell, vdd):
    """Each output and the rail that it settles on after the edge."""
    state = after_state(point, cell)
    return {output: _level(cell.functions[output].value(state), vdd) for output in cell.outputs}


def point_lines(point, cell, corner, step_scale=1.0, stop_scale=1.0, until_s=None):
    """One point's transient. step_scale scales the step and stop_scale the settling band and quiet limit;
    until_s replaces the stop rule by a fixed end."""
    vdd = corner.vdd
    ramp = ramp_ns(SLEWS_NS[point.slew]) * 1e-9
    start = START_NS * 1e-9
    load = LOADS_PF[point.load] * 1e-12
    step = step_s(point) * step_scale
    stop = window_s(point) if until_s is None else until_s
    before, after = (0.0, vdd) if point.rising else (vdd, 0.0)
    lines = [_pwl(point.pin, [(0, before), (start, before), (start + ramp, after)])]
    for pin, value in sorted(after_state(point, cell).items()):
        if pin != point.pin:
            lines.append(_pwl(pin, [(0, _level(value, vdd)), (1, _level(value, vdd))]))
    for output in cell.outputs:
        capacitance = load if output == point.output else LOADS_PF[0] * 1e-12
        lines.append(f"alter c{output} c={capacitance:.6g}")

    # give the filter ten of the product's steps, also in a run at a tenth of the step
    for supply in SUPPLIES:
        lines.append(f"alter cf{supply} c={FILTER_STEPS * step_s(point) / FILTER_OHMS:.6g}")

    # End the run once the ramp is over, every output is within SETTLED of its rail and every supply draws
    # less than QUIET. An output can settle while a stage before it still conducts, and a node that a p
    # device passes low draws its tail through VPB.
    settled = SETTLED * stop_scale
    quiet = QUIET * stop_scale
    filtered = [f"v(f{supply.lower()})" for supply in SUPPLIES]
    conditions = [f"when time > {start + ramp:.6g}"]
    for current in filtered:
        conditions += [f"when {current} > {-quiet:.6g}", f"when {current} < {quiet:.6g}"]
    for output, level in settled_levels(point, cell, vdd).items():
        if level:
            conditions.append(f"when v({output.lower()}) > {(1 - settled) * vdd:.6g}")
        else:
            conditions.append(f"when v({output.lower()}) < {settled * vdd:.6g}")
    if until_s is None:
        lines.append(f"stop {' '.join(conditions)}")
    saved = [f"v({name.lower()})" for name in (*cell.inputs, *cell.outputs)]
    saved += [f"v(q{supply.lower()})" for supply in METERED] + filtered
    saved += [f"v{supply.lower()}#branch" for supply in METERED] + [f"v{point.pin.lower()}#branch"]
    lines.append(f"save {' '.join(saved)}")

    edge_in = "rise" if point.rising else "fall"
    edge_out = "rise" if point.output_rises else "fall"
    first, second = (SLEW_LOW, SLEW_HIGH) if point.output_rises else (SLEW_HIGH, SLEW_LOW)
    pin = point.pin.lower()
    output = point.output.lower()
    key = point.key
    lines += [
        f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        "let end = time[length(time) - 1]",
        f"meas tran delay trig v({pin}) val={DELAY_THRESHOLD * vdd:.6g} {edge_in}=1 "
        f"targ v({output}) val={DELAY_THRESHOLD * vdd:.6g} {edge_out}=1",
        f"meas tran slew trig v({output}) val={first * vdd:.6g} {edge_out}=1 "
        f"targ v({output}) val={second * vdd:.6g} {edge_out}=1",
        "let qpwr = (v(qvpwr)[length(time) - 1] - v(qvpwr)[0]) * 1e-12",
        "let qpb = (v(qvpb)[length(time) - 1] - v(qvpb)[0]) * 1e-12",
        f"meas tran qin integ i(v{pin}) from=0 to=$&end",
        f'echo "{key}.delay = $&delay"',
        f'echo "{key}.slew = $&slew"',
        f'echo "{key}.qpwr = $&qpwr"',
        f'echo "{key}.qpb = $&qpb"',
        f'echo "{key}.qin = $&qin"',
        f'echo "{key}.end = $&end"',
    ]
    return lines + closing_lines(key, cell)


def closing_lines(key, cell):
    # print each output's last level, then clear the vectors for the next point
    lines = []
    for name in cell.outputs:
        lines += [f"let final_{name.lower()} = v({name.lower()})[length(time) - 1]",
                  f'echo "{key}.final.{name} = $&final_{name.lower()}"']
    return lines + ["destroy all", "delete all"]


def leakage_lines(index, state, cell, corner):
    lines = [_pwl(pin, [(0, _level(value, corner.vdd)), (1, _level(value, corner.vdd))])
             for pin, value in state.items()]
    lines.append("op")
    key = f"s{index}"
    for source in ["vpwr", "vpb"] + [pin.lower() for pin in state]:
        lines += [f"let i_{source} = v{source}#branch", f'echo "{key}.{source} = $&i_{source}"']
    lines.append("destroy all")
    return lines


def deck(cell, corner, netlist, ports, spice_options, points, states=(), title="", step_scale=1.0, stop_scale=1.0,
         until_s=None):
    """One ngspice deck: the leakage states by operating point, then a transient a timing point."""
    vdd = corner.vdd
    lines = [f"{cell.name} characterisation at {corner.name}{title}"]
    lines += ngspice.header(corner, spice_options)
    lines.append(f".include {Path(netlist).resolve()}")
    for supply, level in SUPPLIES.items():
        lines.append(f"v{supply} {supply} 0 {vdd if level == 'vdd' else 0}")
    for pin in cell.inputs:
        lines.append(f"v{pin} {pin} 0 pwl(0 0 1 0)")
    for output in cell.outputs:
        lines.append(f"c{output} {output} 0 {LOADS_PF[0]}p")
    lines.append(f"xdut {' '.join(ports)} {cell.name}")

    # Integrate each supply's current on a 1 pF capacitor, which the simulator steps like the cell's own
    # charges; a trapezoid sum over the saved points misses charge where a step drops to first order.
    for supply in METERED:
        lines += [f"fq{supply} 0 q{supply} v{supply} 1", f"cq{supply} q{supply} 0 1p", f"rq{supply} q{supply} 0 1e12"]

    # Watch each supply's current through a low-pass filter whose node reads 1 V an ampere. The trapezoidal
    # method can leave on a supply's current an alternating part, of opposite sign at each step, that does
    # not decay, and the filter's own trapezoidal steps cancel it.
    for supply in SUPPLIES:
        lines += [f"ff{supply} 0 f{supply} v{supply} {1 / FILTER_OHMS:g}", f"rf{supply} f{supply} 0 {FILTER_OHMS:g}",
                  f"cf{supply} f{supply} 0 1e-18"]
    lines += [".control", "set noaskquit", "set num_threads=1"]
    for index, state in states:
        lines += leakage_lines(index, state, cell, corner)
    for point in points:
        lines += point_lines(point, cell, corner, step_scale, stop_scale, until_s)
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def printed_number(printed, key, deck_path, log_path):
    text = printed.get(key)
    if text is None:
        raise CharacteriseError(f"measurement {key} is missing; see {deck_path} and {log_path}")
    try:
        number = float(text)
    except ValueError:
        number = math.nan
    if not math.isfinite(number):
        raise CharacteriseError(f"measurement {key} reads {text!r}; see {deck_path} and {log_path}")
    return number


def pick_worst(candidates):
    """The candidate with the largest delay; the first of equal ones."""
    if not candidates:
        raise CharacteriseError("no side state to pick from")
    worst = candidates[0]
    for candidate in candidates[1:]:
        if candidate["delay"] > worst["delay"]:
            worst = candidate
    return worst


def leakage(states, printed, corner, deck_path, log_path):
    table = []
    for index, state in enumerate(states):
        currents = {pin: printed_number(printed, f"s{index}.{pin.lower()}", deck_path, log_path)
                    for pin in ["VPWR", "VPB", *state]}
        total, inputs = ngspice.delivered(state, currents, corner.vdd)
        table.append({"state": state, "supply_w": total - inputs, "input_w": inputs, "power_w": total})
    return table


def _supply_leakage(table, state):
    for row in table:
        if row["state"] == state:
            return row["supply_w"]
    raise CharacteriseError(f"no leakage state {state}")


def measure(point, printed, cell, corner, leakage_table, deck_path, log_path, until_s=None):
    vdd = corner.vdd
    key = point.key
    number = {name: printed_number(printed, f"{key}.{name}", deck_path, log_path)
              for name in ("delay", "slew", "qpwr", "qpb", "qin", "end")}
    edge = f"in point {key} ({point.pin} {'rise' if point.rising else 'fall'}); see {deck_path} and {log_path}"

    # a run that lasts its whole window has not settled
    if until_s is None and number["end"] >= window_s(point) * (1 - 1e-6):
        raise CharacteriseError(f"{cell.name} has not settled after {STEP_LIMIT} steps of "
                                f"{step_s(point) * 1e12:.3g} ps past the ramp {edge}")
    if until_s is not None and abs(number["end"] - until_s) > until_s * 1e-6:
        raise CharacteriseError(f"{cell.name} run ends at {number['end'] * 1e9:.6g} ns, not at its fixed end of "
                                f"{until_s * 1e9:g} ns, {edge}")
    finals = {}
    for output, level in settled_levels(point, cell, vdd).items():
        finals[output] = printed_number(printed, f"{key}.final.{output}", deck_path, log_path)
        # allow for the six digits that echo prints, since the run stops on the first step inside the band
        if abs(finals[output] - level) > SETTLED * vdd * (1 + 1e-5):
            raise CharacteriseError(f"{cell.name} {output} ends at {finals[output]:.4g} V, not {level:g} V, {edge}")

    side = dict(point.side)
    leak = _supply_leakage(leakage_table, after_state(point, cell))
    load = LOADS_PF[point.load] * 1e-12

    # Take the leakage of the state after the edge over the whole run. A node that still creeps at the
    # stop draws no more energy for the edge, since its later drift counts as that state's leakage.
    energy = -vdd * (number["qpwr"] + number["qpb"]) - leak * number["end"]

    # leave out the charge that the supplies put on the load up to the end of the run
    if point.output_rises:
        energy -= load * vdd * finals[point.output]
    charge = -number["qin"] if point.rising else number["qin"]
    return {
        "state": side,
        "delay": number["delay"],
        "slew": number["slew"],
        "energy": energy,
        "capacitance": charge / vdd,
        "end": number["end"],
    }


def _edge_tables(grid, rows, columns):
    """Delay, transition, state and energy tables of one output edge: the slowest candidate at each point."""
    worst = [[pick_worst(grid[i][j]) for j in range(columns)] for i in range(rows)]
    return (
        [[entry["delay"] * 1e9 for entry in row] for row in worst],
        [[entry["slew"] * 1e9 for entry in row] for row in worst],
        [[logic.condition(entry["state"]) for entry in row] for row in worst],
        [[sum(entry["energy"] for entry in grid[i][j]) / len(grid[i][j]) * 1e12 for j in range(columns)]
         for i in range(rows)],
    )


def tables(points, measured):
    """Liberty tables by arc: the slowest side state at each grid point, and each side state's own."""
    rows = len(SLEWS_NS)
    columns = len(LOADS_PF)
    grouped = {}
    for point in points:
        edge = "rise" if point.output_rises else "fall"
        for key in ((point.pin, point.output, None), (point.pin, point.output, point.side)):
            arc = grouped.setdefault(key, {})
            cell = arc.setdefault(edge, [[[] for _ in range(columns)] for _ in range(rows)])
            cell[point.slew][point.load].append(measured[point.index])

    arcs = []
    for (pin, output, side), edges in grouped.items():
        if side is not None:
            continue
        arc = {"pin": pin, "output": output}
        for edge, grid in edges.items():
            delay, transition, state, energy = _edge_tables(grid, rows, columns)
            arc.update({f"cell_{edge}": delay, f"{edge}_transition": transition, f"{edge}_state": state,
                        f"{edge}_power": energy})

        # give each side state its own tables where the pin has more than one
        sides = [key[2] for key in grouped if key[:2] == (pin, output) and key[2] is not None]
        if len(sides) > 1:
            arc["states"] = []
            for side in sides:
                entry = {"state": dict(side), "when": logic.condition(dict(side))}
                for edge, grid in grouped[pin, output, side].items():
                    delay, transition, _, energy = _edge_tables(grid, rows, columns)
                    entry.update({f"cell_{edge}": delay, f"{edge}_transition": transition, f"{edge}_power": energy})
                arc["states"].append(entry)
        arcs.append(arc)
    return sorted(arcs, key=lambda arc: (arc["pin"], arc["output"]))


def pin_capacitance(points, measured):
    found = {}
    slew, load = CAPACITANCE_POINT
    for point in points:
        if (point.slew, point.load) != (slew, load):
            continue
        edge = "rise_capacitance" if point.rising else "fall_capacitance"
        value = measured[point.index]["capacitance"] * 1e12
        pin = found.setdefault(point.pin, {})
        pin[edge] = max(pin.get(edge, value), value)
    return found


def max_capacitance(arcs):
    """Load at which the slowest output transition reaches the library's limit, from the tables."""
    found = {}
    for arc in arcs:
        limit = LOADS_PF[-1]
        for edge in ("rise", "fall"):
            table = arc.get(f"{edge}_transition")
            if table is None:
                continue
            worst = [max(row[j] for row in table) for j in range(len(LOADS_PF))]
            for j in range(1, len(LOADS_PF)):
                if worst[j] > MAX_TRANSITION_NS:
                    low, high = worst[j - 1], worst[j]
                    if low >= MAX_TRANSITION_NS:
                        share = 0.0
                    else:
                        share = (MAX_TRANSITION_NS - low) / (high - low)
                    limit = min(limit, LOADS_PF[j - 1] + share * (LOADS_PF[j] - LOADS_PF[j - 1]))
                    break
        found[arc["output"]] = min(found.get(arc["output"], limit), limit)
    return found


@dataclass(frozen=True)
class Batch:
    number: int
    points: tuple
    states: tuple


def batches(states, points, size=BATCH_POINTS):
    """The leakage states and the timing points split into decks of size points, in order."""
    if size < 1:
        raise CharacteriseError(f"a deck must hold at least one point, not {size}")
    groups = [tuple(points[first:first + size]) for first in range(0, len(points), size)] or [()]
    return [Batch(number, group, tuple(enumerate(states)) if number == 0 else ())
            for number, group in enumerate(groups)]


class Run:
    """One cell at one corner, split into batches."""

    def __init__(self, cell, corner, netlist, folder, spice_options, size=BATCH_POINTS, step_scale=1.0, only=None,
                 stop_scale=1.0, until_s=None):
        self.cell = cell
        self.corner = corner
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        self.spice_options = spice_options
        self.step_scale = step_scale
        self.stop_scale = stop_scale
        self.until_s = until_s
        self.ports = subcircuit_ports(netlist, cell.name)
        expected = set(cell.inputs) | set(cell.outputs) | set(SUPPLIES)
        if set(self.ports) != expected:
            missing = sorted(expected - set(self.ports))
            extra = sorted(set(self.ports) - expected)
            raise CharacteriseError(f"{netlist}: {cell.name} ports differ from the library entry"
                                    f" (missing {' '.join(missing) or 'none'}, unknown {' '.join(extra) or 'none'})")
        self.states = list(logic.states(cell.inputs))
        self.points = [point for point in timing_points(cell) if only is None or point.index in only]
        self.batches = batches(self.states, self.points, size)

    def name(self, batch):
        return f"{self.cell.name}__{self.corner.name}__batch{batch.number:02d}"

    def paths(self, batch):
        folder = self.folder / f"batch{batch.number:02d}"
        return folder, folder / f"{self.name(batch)}.sp", folder / f"{self.name(batch)}.log"

    def run(self, batch):
        """Simulate one batch in its own folder; return what it printed, its CPU time and its span."""
        start = time.perf_counter()
        folder, _, _ = self.paths(batch)
        title = f", batch {batch.number} of {len(self.batches)}"
        text = deck(self.cell, self.corner, self.netlist, self.ports, self.spice_options, batch.points,
                    batch.states, title, self.step_scale, self.stop_scale, self.until_s)
        try:
            output, cpu = ngspice.run_counted(text, folder, self.name(batch))
        except ngspice.SpiceError as error:
            raise CharacteriseError(f"{self.cell.name} at {self.corner.name}: {error}") from None
        return dict(ngspice.values(output)), cpu, (start, time.perf_counter())

    def figures(self, printed):
        """The leakage table and each point's figures from what every batch printed."""
        first = self.batches[0]
        _, deck_path, log_path = self.paths(first)
        leakage_table = leakage(self.states, printed[first.number], self.corner, deck_path, log_path)
        measured = {}
        for batch in self.batches:
            _, deck_path, log_path = self.paths(batch)
            for point in batch.points:
                measured[point.index] = measure(point, printed[batch.number], self.cell, self.corner,
                                                leakage_table, deck_path, log_path, self.until_s)
        return leakage_table, measured

    def result(self, printed):
        """Leakage, tables and pin figures from what every batch printed."""
        leakage_table, measured = self.figures(printed)
        arcs = tables(self.points, measured)
        corner = self.corner
        return {
            "cell": self.cell.name,
            "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
            "netlist": str(self.netlist),
            "simulator": ngspice.version(),
            "options": self.spice_options,
            "points": len(self.points) + len(self.states),
            "inputs": pin_capacitance(self.points, measured),
            "arcs": arcs,
            "max_capacitance": max_capacitance(arcs),
            "leakage": leakage_table,
        }


@dataclass
class Cost:
    points: int
    batches: int
    wall_s: float
    cpu_s: float


def run_all(runs, jobs):
    """Every batch of every run over jobs ngspice processes; yield each run with what its batches printed,
    or the first error, and its cost."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        submitted = [(run, [(batch, pool.submit(run.run, batch)) for batch in run.batches]) for run in runs]
        for run, futures in submitted:
            printed = {}
            cpu = 0.0
            spans = []
            error = None
            for batch, future in futures:
                try:
                    printed[batch.number], seconds, span = future.result()
                except (CharacteriseError, OSError) as failure:
                    error = error or failure
                    continue
                cpu += seconds
                spans.append(span)
            wall = max(end for _, end in spans) - min(start for start, _ in spans) if spans else 0.0
            yield run, error or printed, Cost(len(run.points) + len(run.states), len(run.batches), wall, cpu)


def characterise(cell, corner, netlist, folder, spice_options, jobs=1, size=BATCH_POINTS):
    """Every point of one cell at one corner, in batches over jobs ngspice processes; return the results."""
    run = Run(cell, corner, netlist, folder, spice_options, size)
    for _, outcome, _ in run_all([run], jobs):
        if isinstance(outcome, Exception):
            raise outcome
        return run.result(outcome)


def within_step(value, reference, floor=0.0):
    """Whether value is within STEP_SHARE of reference, or within floor of it."""
    return abs(value - reference) <= max(STEP_SHARE * abs(reference), floor)


def point_name(point):
    return (f"{point.pin} {'rise' if point.rising else 'fall'} to {point.output} "
            f"({logic.condition(dict(point.side)) or 'no side state'}) at slew {SLEWS_NS[point.slew]} ns, "
            f"load {LOADS_PF[point.load]} pF")


def toggles(points, figures):
    """Half the rise plus fall energy of each point's arc at its grid point."""
    pairs = {}
    for point in points:
        if point.index not in figures:
            raise CharacteriseError(f"point {point.key} has no result")
        arc = (point.pin, point.output, point.side, point.slew, point.load)
        pairs[arc] = pairs.get(arc, 0.0) + figures[point.index]["energy"]
    return {point.index: abs(pairs[point.pin, point.output, point.side, point.slew, point.load]) / 2
            for point in points}


def _both_runs(points, first, second):
    for point in points:
        if point.index not in first or point.index not in second:
            raise CharacteriseError(f"point {point.key} has no result in both runs")


def step_misses(points, coarse, fine):
    """Figures of points run at two steps that differ by more than the step bound, as lines of text.

    Delay and transition may differ by STEP_SHARE or STEP_FLOOR_S. Energy may differ by STEP_SHARE of the
    larger of its own size and half the arc's rise plus fall energy at the same point, since one edge of
    a cell can draw almost nothing."""
    _both_runs(points, coarse, fine)
    toggle = toggles(points, fine)
    misses = []
    for point in points:
        name = point_name(point)
        for figure in ("delay", "slew"):
            value, reference = coarse[point.index][figure], fine[point.index][figure]
            if not within_step(value, reference, STEP_FLOOR_S):
                misses.append(f"{name}: {figure} {value * 1e12:.3f} ps against {reference * 1e12:.3f} ps")
        value, reference = coarse[point.index]["energy"], fine[point.index]["energy"]
        if not within_step(value, reference, STEP_SHARE * toggle[point.index]):
            misses.append(f"{name}: energy {value * 1e15:.4f} fJ against {reference * 1e15:.4f} fJ")
    return misses


def drift(points, stopped, held):
    """Energy of each point at its stop against the same point held to a fixed end, the largest share first.

    The share is the held energy less the stopped one, over the larger of the held energy's size and half
    the arc's rise plus fall energy at the point, as in the step bound; equal shares keep the points' order."""
    _both_runs(points, stopped, held)
    toggle = toggles(points, held)
    rows = []
    for point in points:
        stop, hold = stopped[point.index], held[point.index]
        if stop["end"] > hold["end"]:
            raise CharacteriseError(f"point {point.key} stops at {stop['end'] * 1e9:.4g} ns, after its held run's "
                                    f"end at {hold['end'] * 1e9:.4g} ns")
        scale = max(abs(hold["energy"]), toggle[point.index])
        if not scale:
            raise CharacteriseError(f"point {point.key} and its arc draw no energy in the held run")
        rows.append({"point": point, "stopped": stop["energy"], "held": hold["energy"], "stop": stop["end"],
                     "share": (hold["energy"] - stop["energy"]) / scale})
    return sorted(rows, key=lambda row: -row["share"])


def print_drift(cells, corners, names, arguments, spice_options):
    """Run every point to its stop and held to --until, and print the energy that the stop leaves out."""
    until_s = arguments.until * 1e-9
    pairs = []
    try:
        for name in names:
            for corner_name in arguments.corner or corners:
                corner = corners[corner_name]
                netlist = Path(arguments.extracted) / f"{name}.spice"
                folder = Path(arguments.out) / corner.name / name
                pairs.append([Run(cells[name], corner, netlist, folder / "stop", spice_options, arguments.batch),
                              Run(cells[name], corner, netlist, folder / "held", spice_options, arguments.batch,
                                  until_s=until_s)])
    except CharacteriseError as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        return 1

    print(f"characterise: {len(pairs)} cells and corners run to their stop and held to {arguments.until:g} ns")
    figures = {}
    failed = 0
    for run, outcome, cost in run_all([run for pair in pairs for run in pair], arguments.jobs):
        try:
            if isinstance(outcome, Exception):
                raise outcome
            figures[id(run)] = run.figures(outcome)[1]
        except (CharacteriseError, OSError) as error:
            print(f"characterise: error: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"{run.cell.name} {run.corner.name} {'held' if run.until_s else 'to its stop'}: {cost.points} points, "
              f"{cost.cpu_s:.1f} s CPU, {cost.cpu_s / max(cost.points, 1):.3f} s CPU a point")
    if failed:
        return 1

    for stopped, held in pairs:
        try:
            rows = drift(stopped.points, figures[id(stopped)], figures[id(held)])
        except CharacteriseError as error:
            print(f"characterise: error: {error}", file=sys.stderr)
            return 1
        label = f"{stopped.cell.name} {stopped.corner.name}"
        over = sum(1 for row in rows if row["share"] > STEP_SHARE)
        print(f"{label}: {over} of {len(rows)} points read more than {STEP_SHARE:.1%} less energy at their stop "
              f"than held to {arguments.until:g} ns")

        # group the points by the input state after the edge
        states = {}
        for row in rows:
            state = after_state(row["point"], stopped.cell)
            states.setdefault(" ".join(f"{pin}={value}" for pin, value in state.items()), []).append(row)
        for state, group in states.items():
            drifts = [(row["held"] - row["stopped"]) * 1e15 for row in group]
            print(f"{label} after {state}: {len(group)} points, {min(drifts):.4f} to {max(drifts):.4f} fJ, "
                  f"at most {group[0]['share']:.2%}")
        for row in rows[:5]:
            print(f"{label} {point_name(row['point'])}: stop at {row['stop'] * 1e9:.3f} ns, "
                  f"{row['stopped'] * 1e15:.4f} fJ against {row['held'] * 1e15:.4f} fJ ({row['share']:.2%})")
    return 0


def cores():
    return len(os.sched_getaffinity(0))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m valley.characterise",
                                     description="Characterise extracted cells at the specification's corners.")
    parser.add_argument("cells", nargs="*", help="cell names (default: every library cell)")
    parser.add_argument("--library", default="cells/library.toml", help="library cell table")
    parser.add_argument("--limits", default="signoff/valley.limits.toml", help="specification with the corners")
    parser.add_argument("--config", default="signoff/valley.toml", help="sign-off configuration with [spice]")
    parser.add_argument("--corner", action="append", help="corner name (default: every corner)")
    parser.add_argument("--extracted", default="build/extracted", help="folder of extracted netlists")
    parser.add_argument("--out", default="build/char", help="folder for run folders and results")
    parser.add_argument("--jobs", type=int, default=cores(), help="ngspice processes at once (default: every core)")
    parser.add_argument("--batch", type=int, default=BATCH_POINTS, help="timing points in one deck")
    parser.add_argument("--until", type=float, metavar="NS",
                        help="also hold every point to NS and print the energy that it reads at its stop against "
                             "that run, writing no results")
    arguments = parser.parse_args(argv)

    try:
        cells = library.load(arguments.library)
        corners = ngspice.corners(arguments.limits)
        spice_options = ngspice.options(arguments.config)
        names = library.modelled(cells, arguments.cells, "characterise")
    except (library.LibraryError, ngspice.SpiceError) as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        return 1
    unknown = [name for name in names if name not in cells]
    unknown_corners = [name for name in arguments.corner or [] if name not in corners]
    if unknown or unknown_corners:
        for name in unknown:
            print(f"characterise: error: {name} is not in {arguments.library}", file=sys.stderr)
        for name in unknown_corners:
            print(f"characterise: error: no corner {name} in {arguments.limits}", file=sys.stderr)
        return 1
    if arguments.jobs < 1 or arguments.batch < 1:
        print("characterise: error: --jobs and --batch must be at least 1", file=sys.stderr)
        return 1
    if arguments.until is not None:
        if not arguments.until > 0:
            print("characterise: error: --until must be a positive time in ns", file=sys.stderr)
            return 1
        return print_drift(cells, corners, names, arguments, spice_options)

    # drop the last results first, so a failed run leaves none for the Liberty writer
    runs = []
    failed = 0
    pairs = [(cells[name], corners[corner]) for name in names for corner in (arguments.corner or corners)]
    for cell, corner in pairs:
        target = Path(arguments.out) / corner.name / f"{cell.name}.json"
        target.unlink(missing_ok=True)
        try:
            runs.append(Run(cell, corner, Path(arguments.extracted) / f"{cell.name}.spice",
                            Path(arguments.out) / corner.name / cell.name, spice_options, arguments.batch))
        except CharacteriseError as error:
            print(f"characterise: error: {error}", file=sys.stderr)
            failed += 1

    print(f"characterise: {sum(len(run.batches) for run in runs)} decks of at most {arguments.batch} points "
          f"over {arguments.jobs} ngspice processes")
    for run, outcome, cost in run_all(runs, arguments.jobs):
        try:
            if isinstance(outcome, Exception):
                raise outcome
            result = run.result(outcome)
        except (CharacteriseError, OSError) as error:
            print(f"characterise: error: {error}", file=sys.stderr)
            failed += 1
            continue
        target = Path(arguments.out) / run.corner.name / f"{run.cell.name}.json"
        write_text(target, json.dumps(result, indent=1) + "\n")
        print(f"{run.cell.name} {run.corner.name}: {cost.points} points in {cost.batches} decks, "
              f"{cost.wall_s:.1f} s wall, {cost.cpu_s:.1f} s CPU, {cost.cpu_s / max(cost.points, 1):.3f} s CPU a point")
    if failed:
        print(f"characterise: {failed} of {len(pairs)} runs failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
