# Cell functions in ngspice

import argparse
import math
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


class TruthError(Exception):
    pass


@dataclass(frozen=True)
class Latch:
    data: str
    enable: str
    output: str


@dataclass
class Entry:
    name: str
    functions: dict
    latch: Latch = None

    @property
    def inputs(self):
        if self.latch:
            return [self.latch.enable, self.latch.data]
        pins = set()
        for expression in self.functions.values():
            pins.update(expression.inputs)
        return sorted(pins)

    @property
    def outputs(self):
        return [self.latch.output] if self.latch else list(self.functions)


@dataclass(frozen=True)
class Step:
    levels: dict
    expected: dict
    label: str


@dataclass(frozen=True)
class Miss:
    cell: str
    output: str
    label: str
    voltage: float
    expected: int
    vdd: float

    def __str__(self):
        if self.expected:
            bound = f"high, above {HIGH * self.vdd:.3f} V"
        else:
            bound = f"low, under {LOW * self.vdd:.3f} V"
        return f"{self.cell}: output {self.output} is {self.voltage:.3f} V in state {self.label}; expected {bound}"


# read the function table

def _latch(path, name, value):
    if not isinstance(value, dict):
        raise TruthError(f"{path}: {name}: latch must be a table of {', '.join(LATCH_KEYS)}")
    unknown = sorted(set(value) - set(LATCH_KEYS))
    missing = [key for key in LATCH_KEYS if key not in value]
    if unknown:
        raise TruthError(f"{path}: {name}: latch has unknown keys {', '.join(unknown)}")
    if missing:
        raise TruthError(f"{path}: {name}: latch lacks {', '.join(missing)}")
    for key in LATCH_KEYS:
        if not isinstance(value[key], str) or not value[key].isidentifier():
            raise TruthError(f"{path}: {name}: latch {key} = {value[key]!r} is not a pin name")
    if len({value[key] for key in LATCH_KEYS}) != len(LATCH_KEYS):
        raise TruthError(f"{path}: {name}: latch names one pin twice")
    return Latch(value["data"], value["enable"], value["output"])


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
        unknown = sorted(set(section) - {"function", "latch"})
        if unknown:
            raise TruthError(f"{path}: {name} has unknown keys {', '.join(unknown)}")
        if ("function" in section) == ("latch" in section):
            raise TruthError(f"{path}: {name} needs exactly one of function and latch")
        if "latch" in section:
            entries[name] = Entry(name, {}, _latch(path, name, section["latch"]))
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


def steps(entry, inputs):
    """The input levels of every step in turn, with the output levels expected at its end."""
    if entry.latch:
        latch = entry.latch
        found = []
        for index, (enable, data, stored) in enumerate(LATCH_SEQUENCE):
            mode = "transparent" if enable else f"holding {stored}"
            found.append(Step({latch.enable: enable, latch.data: data}, {latch.output: stored},
                              f"{latch.enable}={enable} {latch.data}={data} at step {index} ({mode})"))
        return found
    found = []
    for state in logic.states(inputs):
        expected = {output: int(expression.value(state)) for output, expression in entry.functions.items()}
        found.append(Step(state, expected, " ".join(f"{pin}={level}" for pin, level in state.items())))
    return found


# write the deck

def _key(index, output):
    return f"s{index}.{output}"


def deck_text(cell, netlist_path, entry, step_list, corner, spice_options):
    step = STEP_NS * 1e-9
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
                      f'echo "{_key(index, output)} = $&{name}"']
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# judge the printed levels

def judge(voltage, expected, vdd):
    """Whether a voltage is at the rail that the expected level names."""
    if expected:
        return voltage > HIGH * vdd
    return voltage < LOW * vdd


def voltages(printed, entry, step_list, deck, log):
    values = {}
    for name, text in ngspice.values(printed):
        values.setdefault(name, text)
    found = {}
    for index in range(len(step_list)):
        for output in entry.outputs:
            key = _key(index, output)
            if key not in values:
                raise TruthError(f"{deck}: ngspice printed no {key}; see {log}")
            try:
                number = float(values[key])
            except ValueError:
                number = math.nan
            if not math.isfinite(number):
                raise TruthError(f"{deck}: cannot read {key} = {values[key]}; see {log}")
            found[key] = number
    return found


def misses(cell_name, entry, step_list, measured, vdd):
    found = []
    for index, step in enumerate(step_list):
        for output in entry.outputs:
            voltage = measured[_key(index, output)]
            expected = step.expected[output]
            if not judge(voltage, expected, vdd):
                found.append(Miss(cell_name, output, step.label, voltage, expected, vdd))
    return found


def check_cell(name, netlist_path, entry, corner, spice_options, folder):
    """Simulate one cell through every step; return the steps and the misses."""
    netlist_path = Path(netlist_path)
    if not netlist_path.is_file():
        raise TruthError(f"{name}: no netlist {netlist_path}")
    try:
        cell = netlist.read(netlist_path, name)
    except netlist.NetlistError as error:
        raise TruthError(f"{name}: {error}") from None
    inputs = bind(entry, cell)
    step_list = steps(entry, inputs)
    folder = Path(folder)
    try:
        printed = ngspice.run(deck_text(cell, netlist_path, entry, step_list, corner, spice_options), folder, name)
    except ngspice.SpiceError as error:
        raise TruthError(f"{name}: {error}") from None
    measured = voltages(printed, entry, step_list, folder / f"{name}.sp", folder / f"{name}.log")
    return step_list, misses(name, entry, step_list, measured, corner.vdd)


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
            step_list, found = check_cell(name, Path(arguments.cells_dir) / f"{name}.spice", entry, corner,
                                          spice_options, Path(arguments.out) / name)
        except TruthError as error:
            return [f"{name}: error"], [f"truth: error: {error}"], True
        seconds = time.monotonic() - started
        unit = "steps" if entry.latch else "states"
        line = f"{name}: {len(step_list)} {unit}, {'fail' if found else 'pass'}, {seconds:.1f} s"
        return [line], [f"truth: {miss}" for miss in found], bool(found)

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
