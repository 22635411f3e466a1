# Cell functions in ngspice

import argparse
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from valley import library, logic, netlist, ngspice

CORNER = "tt_025C_1v80"
SUPPLY_LEVELS = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}
STEP_NS = 2.0
EDGE_NS = 0.05
TIME_STEP_PS = 10
HIGH = 0.9
LOW = 0.1
LATCH_KEYS = ("data", "enable", "output")
LATCH_OPTIONAL = ("reset",)
FLIPFLOP_KEYS = ("clock", "data", "output")
FLIPFLOP_PINS = ("set", "reset")
FLIPFLOP_OWNERS = ("both", "together")

# A flip-flop step lasts 3 ns, so Q is read 2.95 ns after the input edge starts. At ss_100C_1v60 Q of
# DFSR_1's schematic was within 0.02% of the supply of its final level 0.75 ns after the input edge had
# ended, in every step.
FLIPFLOP_STEP_NS = 3.0

# enable, data and the stored level that Q must show after each step
LATCH_SEQUENCE = (
    (1, 0, 0),
    (1, 1, 1),
    (0, 1, 1),
    (0, 0, 1),
    (0, 1, 1),
    (0, 0, 1),
    (1, 0, 0),
    (0, 0, 0),
    (0, 1, 0),
    (0, 0, 0),
)

# enable, data, reset and the level of Q after each step of a latch with an active-low reset
LATCH_RESET_SEQUENCE = (
    (1, 1, 1, 1),
    (0, 1, 1, 1),
    (0, 1, 0, 0),
    (0, 1, 1, 0),
    (1, 1, 1, 1),
    (1, 1, 0, 0),
    (1, 1, 1, 1),
    (0, 1, 1, 1),
    (0, 0, 1, 1),
    (0, 0, 0, 0),
    (1, 0, 0, 0),
    (1, 1, 0, 0),
    (0, 1, 0, 0),
    (0, 1, 1, 0),
)


class TruthError(Exception):
    pass


@dataclass(frozen=True)
class Latch:
    data: str
    enable: str
    output: str
    reset: str = None

    @property
    def inputs(self):
        return [self.enable, self.data] + ([self.reset] if self.reset else [])


@dataclass(frozen=True)
class Flipflop:
    clock: str
    data: str
    output: str
    set: str = None
    reset: str = None
    both: str = None
    together: str = None

    @property
    def inputs(self):
        return [pin for pin in (self.clock, self.data, self.set, self.reset) if pin]


@dataclass
class Entry:
    name: str
    functions: dict
    latch: Latch = None
    flipflop: Flipflop = None

    @property
    def sequential(self):
        return self.latch or self.flipflop

    @property
    def inputs(self):
        if self.sequential:
            return self.sequential.inputs
        pins = set()
        for expression in self.functions.values():
            pins.update(expression.inputs)
        return sorted(pins)

    @property
    def outputs(self):
        return [self.sequential.output] if self.sequential else list(self.functions)


@dataclass(frozen=True)
class Step:
    """Input levels of a step and the output levels after it. An expected level of None takes either rail,
    or with follows the rail that the output took at that earlier step; a step that is not judged is read
    and printed only."""
    levels: dict
    expected: dict
    label: str
    follows: int = None
    judged: bool = True
    purpose: str = ""


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: list


@dataclass(frozen=True)
class Miss:
    cell: str
    output: str
    label: str
    voltage: float
    expected: int
    vdd: float

    def __str__(self):
        if self.expected is None:
            bound = f"at a rail, above {HIGH * self.vdd:.3f} V or under {LOW * self.vdd:.3f} V"
        elif self.expected:
            bound = f"high, above {HIGH * self.vdd:.3f} V"
        else:
            bound = f"low, under {LOW * self.vdd:.3f} V"
        return f"{self.cell}: output {self.output} is {self.voltage:.3f} V in state {self.label}; expected {bound}"


# read the function table

def _pins(path, name, kind, value, required, optional):
    """The pin keys of a latch or flip-flop table, checked."""
    if not isinstance(value, dict):
        raise TruthError(f"{path}: {name}: {kind} must be a table of {', '.join(required)}"
                         f"{', optionally ' + ', '.join(optional) if optional else ''}")
    unknown = sorted(set(value) - set(required) - set(optional))
    missing = [key for key in required if key not in value]
    if unknown:
        raise TruthError(f"{path}: {name}: {kind} has unknown keys {', '.join(unknown)}")
    if missing:
        raise TruthError(f"{path}: {name}: {kind} lacks {', '.join(missing)}")
    pins = [key for key in (*required, *optional) if key in value]
    for key in pins:
        if not isinstance(value[key], str) or not value[key].isidentifier():
            raise TruthError(f"{path}: {name}: {kind} {key} = {value[key]!r} is not a pin name")
    if len({value[key].upper() for key in pins}) != len(pins):
        raise TruthError(f"{path}: {name}: {kind} names one pin twice")
    return {key: value[key] for key in pins}


def _latch(path, name, value):
    return Latch(**_pins(path, name, "latch", value, LATCH_KEYS, LATCH_OPTIONAL))


def flipflop_entry(path, name, value):
    """A flip-flop's pins, with what Q does while set and reset are both asserted and when both are
    released at once, which a flip-flop with both must state and one without either must not."""
    if not isinstance(value, dict):
        raise TruthError(f"{path}: {name}: flipflop must be a table of {', '.join(FLIPFLOP_KEYS)}, optionally "
                         f"{', '.join(FLIPFLOP_PINS + FLIPFLOP_OWNERS)}")
    owners = {key: value[key] for key in FLIPFLOP_OWNERS if key in value}
    pins = _pins(path, name, "flipflop", {key: pin for key, pin in value.items() if key not in owners},
                 FLIPFLOP_KEYS, FLIPFLOP_PINS)
    if "set" in pins and "reset" in pins:
        missing = [key for key in FLIPFLOP_OWNERS if key not in owners]
        if missing:
            raise TruthError(f"{path}: {name}: flipflop has set and reset but lacks {', '.join(missing)}")
    elif owners:
        raise TruthError(f"{path}: {name}: flipflop gives {', '.join(owners)}, which only a flip-flop with set and "
                         "reset takes")
    if owners and owners["both"] not in library.BOTH_ASSERTED:
        raise TruthError(f"{path}: {name}: flipflop both = {owners['both']!r}; expected one of "
                         f"{', '.join(library.BOTH_ASSERTED)}")
    if owners and owners["together"] not in library.RELEASED_TOGETHER:
        raise TruthError(f"{path}: {name}: flipflop together = {owners['together']!r}; expected one of "
                         f"{', '.join(library.RELEASED_TOGETHER)}")
    return Flipflop(**pins, **owners)


def _functions(path, name, value):
    if not isinstance(value, dict) or not value:
        raise TruthError(f"{path}: {name}: function must be a table of OUTPUT = \"expression\"")
    parsed = {}
    for output, text in value.items():
        if not isinstance(text, str):
            raise TruthError(f"{path}: {name}: function of {output} is {text!r}, not a string")
        try:
            parsed[output] = logic.Expression(text)
        except logic.LogicError as error:
            raise TruthError(f"{path}: {name}: output {output}: {error}") from None
    overlap = set(parsed) & {pin for expression in parsed.values() for pin in expression.inputs}
    if overlap:
        raise TruthError(f"{path}: {name}: pin {', '.join(sorted(overlap))} is both input and output")
    return parsed


def load_table(path):
    """Every cell of a function table, each with its functions or its latch."""
    path = Path(path)
    table = library.read_table(path, TruthError)

    entries = {}
    for name, section in table.items():
        if not isinstance(section, dict):
            raise TruthError(f"{path}: {name} is not a table")
        kinds = ("function", "latch", "flipflop")
        unknown = sorted(set(section) - set(kinds))
        if unknown:
            raise TruthError(f"{path}: {name} has unknown keys {', '.join(unknown)}")
        if sum(kind in section for kind in kinds) != 1:
            raise TruthError(f"{path}: {name} needs exactly one of function, latch and flipflop")
        if "latch" in section:
            entries[name] = Entry(name, {}, _latch(path, name, section["latch"]))
        elif "flipflop" in section:
            entries[name] = Entry(name, {}, flipflop=flipflop_entry(path, name, section["flipflop"]))
        else:
            entries[name] = Entry(name, _functions(path, name, section["function"]))
    return entries


def entry_of(entries, name, table):
    if name not in entries:
        raise TruthError(f"{name} is not in {table}")
    return entries[name]


# match the table to the netlist

def bind(entry, cell):
    """The input pins in port order, after checking that the table and the ports agree."""
    signal = cell.signal_ports
    named = entry.inputs + entry.outputs
    missing = [pin for pin in named if pin not in signal]
    if missing:
        raise TruthError(f"{cell.name}: the table names {', '.join(missing)}, which the netlist "
                         f"{cell.source} has no signal port for")
    loose = [port for port in signal if port not in named]
    if loose:
        raise TruthError(f"{cell.name}: port {', '.join(loose)} is in no function of the table, "
                         "so the testbench would leave it floating")
    return [port for port in signal if port in entry.inputs]


class _Walk:
    """Steps of a flip-flop sequence, each with the level that Q must show after it."""

    def __init__(self, flipflop):
        self.flipflop = flipflop
        self.levels = {}
        self.q = None
        self.race = None
        self.steps = []

    def _asserted(self, levels, pin):
        return pin is not None and levels[pin] == 0

    def _label(self, changes, after):
        flipflop = self.flipflop
        clock = f"{flipflop.clock} is {'high' if after[flipflop.clock] else 'low'}"
        if list(changes) == [flipflop.clock]:
            if after[flipflop.clock]:
                return f"{flipflop.clock} rises, capturing {flipflop.data}={after[flipflop.data]}"
            return f"{flipflop.clock} falls with {flipflop.data}={after[flipflop.data]}"
        if list(changes) == [flipflop.data]:
            return f"{flipflop.data} {'rises' if after[flipflop.data] else 'falls'} while {clock}"
        if len(changes) == 2:
            return f"{flipflop.set} and {flipflop.reset} released together while {clock}"
        (pin,) = changes
        other = flipflop.reset if pin == flipflop.set else flipflop.set
        words = f"{pin} {'asserted' if not after[pin] else 'released'} while {clock}"
        if self._asserted(after, other):
            words += f", {other} {'already' if not after[pin] else 'still'} asserted"
        return words

    def start(self, levels):
        flipflop = self.flipflop
        self.levels = dict(levels)
        if self._asserted(levels, flipflop.reset):
            self.q, asserted = 0, flipflop.reset
        elif self._asserted(levels, flipflop.set):
            self.q, asserted = 1, flipflop.set
        else:
            asserted = None
        clock = f"{flipflop.clock} is {'high' if levels[flipflop.clock] else 'low'}"
        if asserted:
            label = f"start with {asserted} asserted while {clock}"
        else:
            label = f"start while {clock}, Q not yet defined"
        self._append(levels, self.q, label, judged=asserted is not None)

    def _append(self, levels, q, purpose, follows=None, judged=True):
        index = len(self.steps)
        if follows is not None:
            purpose += f", holding the level that {self.flipflop.output} took at step {follows}"
        state = " ".join(f"{pin}={level}" for pin, level in levels.items())
        self.steps.append(Step(dict(levels), {self.flipflop.output: q}, f"{state} at step {index} ({purpose})",
                               follows, judged, purpose))

    def change(self, **changes):
        flipflop = self.flipflop
        changes = {getattr(flipflop, role): level for role, level in changes.items()}
        before = self.levels
        after = {**before, **changes}
        set_on = self._asserted(after, flipflop.set)
        reset_on = self._asserted(after, flipflop.reset)
        released_together = (len(changes) == 2 and self._asserted(before, flipflop.set)
                             and self._asserted(before, flipflop.reset) and not set_on and not reset_on)

        # take Q as a flip-flop with level-sensitive set and reset must show it
        if set_on and reset_on:
            q = 1 if flipflop.both == "set" else 0
        elif reset_on:
            q = 0
        elif set_on:
            q = 1
        elif released_together:
            q = {"set": 1, "reset": 0, "race": None}[flipflop.together]
        elif flipflop.clock in changes and after[flipflop.clock]:
            q = after[flipflop.data]
        else:
            q = self.q
        if q is not None:
            self.race = None
        elif released_together:
            self.race = len(self.steps)
        follows = self.race if q is None and not released_together else None
        self._append(after, q, self._label(changes, after), follows)
        self.levels = after
        self.q = q

    def capture(self):
        if self.levels[self.flipflop.clock]:
            self.change(clock=0)
        self.change(clock=1)

    def reach(self, q, clock, data):
        """Steps that bring Q, the clock and the data to the levels given, by clock edges alone."""
        flipflop = self.flipflop
        if self.q != q:
            if self.levels[flipflop.clock]:
                self.change(clock=0)
            if self.levels[flipflop.data] != q:
                self.change(data=q)
            self.change(clock=1)
        if self.levels[flipflop.clock] != clock:
            if clock and self.levels[flipflop.data] != q:
                self.change(data=q)
            self.change(clock=clock)
        if self.levels[flipflop.data] != data:
            self.change(data=data)


def flipflop_steps(flipflop):
    """The sequence of a rising-edge flip-flop with optional active-low set and reset: captures, data and
    falling clock edges that must leave Q alone, each of set and reset alone and both together at each clock
    level, every release order, and a capture after each release."""
    walk = _Walk(flipflop)
    start = {flipflop.clock: 0, flipflop.data: 0}
    if flipflop.set:
        start[flipflop.set] = 0 if not flipflop.reset else 1
    if flipflop.reset:
        start[flipflop.reset] = 0
    walk.start(start)
    if flipflop.reset:
        walk.change(reset=1)
    elif flipflop.set:
        walk.change(set=1)
    walk.reach(0, 0, 0)

    # capture each level, with data changes at each clock level and falling edges that Q ignores
    for role, level in (("data", 1), ("clock", 1), ("data", 0), ("clock", 0), ("data", 1), ("data", 0),
                        ("clock", 1), ("data", 1), ("clock", 0)):
        walk.change(**{role: level})

    # set alone and reset alone, each against the stored level and the data
    for role, level in (("set", 1), ("reset", 0)):
        if getattr(flipflop, role):
            for clock in (0, 1):
                walk.reach(1 - level, clock, 1 - level)
                walk.change(**{role: 0})
                walk.change(**{role: 1})
                walk.capture()

    # Both asserted, the one that does not own Q first so that each assertion shows, then released in
    # each order. Data is set against the level that Q keeps, so the capture after it shows.
    if flipflop.set and flipflop.reset:
        owner = 1 if flipflop.both == "set" else 0
        first, second = ("reset", "set") if owner else ("set", "reset")
        kept = {"set": 1, "reset": 0, "race": None}[flipflop.together]
        for clock in (0, 1):
            for order, after in ((("reset",), 1), (("set",), 0), (("set", "reset"), kept)):
                walk.reach(owner, clock, 1 - after if after is not None else 1)
                walk.change(**{first: 0})
                walk.change(**{second: 0})
                if len(order) == 2:
                    walk.change(set=1, reset=1)
                else:
                    released = order[0]
                    walk.change(**{released: 1})
                    walk.change(**{"reset" if released == "set" else "set": 1})
                walk.capture()
                if after is None:
                    walk.change(data=0)
                    walk.capture()
    return walk.steps


def latch_steps(latch):
    found = []
    for index, (enable, data, stored) in enumerate(LATCH_SEQUENCE):
        mode = "transparent" if enable else f"holding {stored}"
        levels = {latch.enable: enable, latch.data: data}
        label = f"{latch.enable}={enable} {latch.data}={data}"
        if latch.reset:
            levels[latch.reset] = 1
            label += f" {latch.reset}=1"
        found.append(Step(levels, {latch.output: stored}, f"{label} at step {index} ({mode})"))
    if not latch.reset:
        return found
    for enable, data, reset, stored in LATCH_RESET_SEQUENCE:
        index = len(found)
        mode = "clearing" if not reset else "transparent" if enable else f"holding {stored}"
        found.append(Step({latch.enable: enable, latch.data: data, latch.reset: reset}, {latch.output: stored},
                          f"{latch.enable}={enable} {latch.data}={data} {latch.reset}={reset} at step {index} "
                          f"({mode})"))
    return found


def steps(entry, inputs):
    """The input levels of every step in turn, with the output levels expected at its end."""
    if entry.latch:
        return latch_steps(entry.latch)
    if entry.flipflop:
        return flipflop_steps(entry.flipflop)
    found = []
    for state in logic.states(inputs):
        expected = {output: int(expression.value(state)) for output, expression in entry.functions.items()}
        found.append(Step(state, expected, " ".join(f"{pin}={level}" for pin, level in state.items())))
    return found


# write the deck

def key_of(index, output):
    return f"s{index}.{output}"


def step_ns(entry):
    return FLIPFLOP_STEP_NS if entry.flipflop else STEP_NS


def deck_text(cell, netlist_path, entry, step_list, corner, spice_options):
    step = step_ns(entry) * 1e-9
    edge = EDGE_NS * 1e-9
    stop = step * len(step_list)
    lines = [f"{cell.name} function at {corner.name}", *ngspice.header(corner, spice_options),
             f".include {Path(netlist_path).resolve()}", ""]
    for supply, level in SUPPLY_LEVELS.items():
        lines.append(f"v{supply} {supply} 0 {corner.vdd * level:g}")

    # walk the inputs through every step, each edge starting where the last step ends
    for pin in step_list[0].levels:
        pairs = [(0.0, step_list[0].levels[pin])]
        for index in range(1, len(step_list)):
            pairs += [(index * step, step_list[index - 1].levels[pin]),
                      (index * step + edge, step_list[index].levels[pin])]
        points = " ".join(f"{moment:.6g} {corner.vdd * level:g}" for moment, level in pairs)
        lines.append(f"v{pin} {pin} 0 pwl({points})")
    lines += [f"xdut {' '.join(cell.ports)} {cell.name}", "", ".control", "set noaskquit", "set num_threads=1",
              f"tran {TIME_STEP_PS}p {stop:.6g} 0 {TIME_STEP_PS}p"]

    # measure every output just before the next edge
    for index in range(len(step_list)):
        moment = (index + 1) * step - edge
        for output in entry.outputs:
            name = f"s{index}_{output.lower()}"
            lines += [f"meas tran {name} find v({output.lower()}) at={moment:.6g}",
                      f'echo "{key_of(index, output)} = $&{name}"']
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# judge the printed levels

def judge(voltage, expected, vdd):
    """Whether a voltage is at the rail that the expected level names, or at either rail for None."""
    if expected is None:
        return rail(voltage, vdd) is not None
    if expected:
        return voltage > HIGH * vdd
    return voltage < LOW * vdd


def rail(voltage, vdd):
    """The level of a voltage at a rail, or None between the rails."""
    if voltage > HIGH * vdd:
        return 1
    if voltage < LOW * vdd:
        return 0
    return None


def voltages(printed, entry, step_list, deck, log):
    values = {}
    for name, text in ngspice.values(printed):
        values.setdefault(name, text)
    found = {}
    for index, step in enumerate(step_list):
        for output in entry.outputs:
            key = key_of(index, output)
            if key not in values:
                raise TruthError(f"{deck}: ngspice printed no {key} for {step.label}; see {log}")
            try:
                number = float(values[key])
            except ValueError:
                number = math.nan
            if not math.isfinite(number):
                raise TruthError(f"{deck}: cannot read {key} = {values[key]} for {step.label}; see {log}")
            found[key] = number
    return found


def expected_level(step_list, index, output, measured, vdd):
    """The level that a step expects, taking a held level from the step that it follows."""
    step = step_list[index]
    if step.follows is not None:
        return rail(measured[key_of(step.follows, output)], vdd)
    return step.expected[output]


def misses(cell_name, entry, step_list, measured, vdd):
    found = []
    for index, step in enumerate(step_list):
        if not step.judged:
            continue
        for output in entry.outputs:
            voltage = measured[key_of(index, output)]
            expected = expected_level(step_list, index, output, measured, vdd)
            if not judge(voltage, expected, vdd):
                found.append(Miss(cell_name, output, step.label, voltage, expected, vdd))
    return found


def is_race(step, output):
    """Whether a step lets the output take either rail, as a simultaneous release that no table decides."""
    return step.judged and step.follows is None and step.expected[output] is None


def races(entry, step_list, measured, vdd):
    """Each step whose output may take either rail, with the level that it took."""
    found = []
    for index, step in enumerate(step_list):
        for output in entry.outputs:
            if is_race(step, output):
                found.append((index, step, output, rail(measured[key_of(index, output)], vdd)))
    return found


def failed_step(message, entry, step_list):
    """The step in which a run that gave up stopped, from the time in its message, or nothing."""
    match = re.search(r"\btime = ([-+0-9.eE]+)", message)
    if not match:
        return ""
    try:
        moment = float(match.group(1))
    except ValueError:
        return ""
    # a run that gives up as an edge starts belongs to the step of that edge, whatever the rounding
    index = int(moment / (step_ns(entry) * 1e-9) + 1e-6)
    if not 0 <= index < len(step_list):
        return ""
    return f"; it stopped in {step_list[index].label}"


def simulate(cell, netlist_path, entry, step_list, corner, spice_options, folder):
    """Run one cell's steps in one transient; return each step's output voltages."""
    folder = Path(folder)
    try:
        printed = ngspice.run(deck_text(cell, netlist_path, entry, step_list, corner, spice_options), folder,
                              cell.name)
    except ngspice.SpiceError as error:
        raise TruthError(f"{cell.name}: {error}{failed_step(str(error), entry, step_list)}") from None
    return voltages(printed, entry, step_list, folder / f"{cell.name}.sp", folder / f"{cell.name}.log")


def check_cell(name, netlist_path, entry, corner, spice_options, folder):
    """Simulate one cell through every step; return the steps and the misses."""
    step_list, found, _ = run_cell(name, netlist_path, entry, corner, spice_options, folder)
    return step_list, found


def run_cell(name, netlist_path, entry, corner, spice_options, folder):
    """Simulate one cell through every step; return the steps, the misses and the measured voltages."""
    netlist_path = Path(netlist_path)
    if not netlist_path.is_file():
        raise TruthError(f"{name}: no netlist {netlist_path}")
    try:
        cell = netlist.read(netlist_path, name)
    except netlist.NetlistError as error:
        raise TruthError(f"{name}: {error}") from None
    inputs = bind(entry, cell)
    step_list = steps(entry, inputs)
    measured = simulate(cell, netlist_path, entry, step_list, corner, spice_options, folder)
    return step_list, misses(name, entry, step_list, measured, corner.vdd), measured


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m valley.truth",
                                     description="Check each cell's function at the rails in ngspice.")
    parser.add_argument("cells", nargs="*", help="cell names (default: every cell of the table)")
    parser.add_argument("--cells-dir", default="tests/cases", help="folder of the cell netlists")
    parser.add_argument("--table", default="tests/cases/functions.toml", help="function table")
    parser.add_argument("--out", default="build/truth", help="folder of the ngspice runs")
    parser.add_argument("--limits", default="signoff/valley.limits.toml", help="specification with the corners")
    parser.add_argument("--config", default="signoff/valley.toml", help="sign-off configuration with the spice options")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once")
    arguments = parser.parse_args(argv)

    try:
        entries = load_table(arguments.table)
        corners = ngspice.corners(arguments.limits)
        if CORNER not in corners:
            raise TruthError(f"{arguments.limits}: no corner {CORNER}")
        corner = corners[CORNER]
        spice_options = ngspice.options(arguments.config)
    except (TruthError, ngspice.SpiceError) as error:
        print(f"truth: error: {error}", file=sys.stderr)
        return 1

    # run each cell in its own folder, a few ngspice processes at once
    names = arguments.cells or list(entries)
    if not names:
        print(f"truth: error: {arguments.table} names no cell", file=sys.stderr)
        return 1
    if arguments.jobs < 1:
        print("truth: error: --jobs must be at least 1", file=sys.stderr)
        return 1

    def run(name):
        started = time.monotonic()
        try:
            entry = entry_of(entries, name, arguments.table)
            step_list, found, measured = run_cell(name, Path(arguments.cells_dir) / f"{name}.spice", entry,
                                                  corner, spice_options, Path(arguments.out) / name)
        except TruthError as error:
            return [f"{name}: error"], [f"truth: error: {error}"], True
        seconds = time.monotonic() - started
        unit = "steps" if entry.sequential else "states"
        lines = [f"{name}: {len(step_list)} {unit}, {'fail' if found else 'pass'}, {seconds:.1f} s"]

        # name the level that each race left, which no table decides
        for index, step, output, level in races(entry, step_list, measured, corner.vdd):
            taken = "neither rail" if level is None else f"{output}={level}"
            lines.append(f"{name}: step {index} ({step.purpose}) left {taken}")
        return lines, [f"truth: {miss}" for miss in found], bool(found)

    failed = []
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        for name, (out, err, bad) in zip(names, pool.map(run, names)):
            for line in out:
                print(line, flush=True)
            for line in err:
                print(line, file=sys.stderr)
            if bad:
                failed.append(name)

    if failed:
        print(f"truth: {len(failed)} of {len(names)} cells failed: {' '.join(failed)}", file=sys.stderr)
        return 1
    print(f"truth: {len(names)} cells pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
