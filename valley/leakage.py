# Leakage bench: library cells beside kit cells

import argparse
import math
import re
import shlex
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from valley import library, logic, ngspice
from valley.write import write_text

GENERATOR = "valley.leakage (python -m valley.leakage)"
SUPPLIES = ("VPWR", "VPB")
GROUNDS = ("VGND", "VNB")
QUANTITIES = ("id", "ibd", "ibs", "isub", "igidl", "igisl", "igs", "igd", "igb", "igcs", "igcd", "vds")
FET = re.compile(r"^sky130_fd_pr__(special_)?([np])fet_\w+$", re.I)
NODE = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
TOLERANCE = 0.02
PRINT_WIDTH = 12
FLOOR = 1e-19

# Each part is (quantity, name, from, to) in the n-type sense. D and S are the effective drain and
# source, which swap with the sign of vds, since ngspice prints id and isub for the channel's own direction.
PARTS = (
    ("id", "channel", "D", "S"),
    ("isub", "impact ionisation", "D", "b"),
    ("igidl", "GIDL", "d", "b"),
    ("igisl", "GISL", "s", "b"),
    ("ibd", "drain junction", "b", "d"),
    ("ibs", "source junction", "b", "s"),
    ("igs", "gate to source", "g", "s"),
    ("igd", "gate to drain", "g", "d"),
    ("igb", "gate to body", "g", "b"),
    ("igcs", "gate to channel, source side", "g", "s"),
    ("igcd", "gate to channel, drain side", "g", "d"),
)


class LeakageError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nodes: dict
    parameters: dict

    @property
    def polarity(self):
        return 1 if FET.match(self.model).group(2).lower() == "n" else -1

    @property
    def kind(self):
        return self.model.split("__", 1)[1]

    def vector(self, quantity):
        return f"@m.xdut.{self.name.lower()}.m{self.model.lower()}[{quantity}]"


@dataclass
class Subcircuit:
    name: str
    path: Path
    title: str
    ports: list
    devices: list
    sources: list = field(default_factory=list)

    @property
    def nets(self):
        found = list(self.ports)
        for device in self.devices:
            found += [net for net in device.nodes.values() if net not in found]
        return found


@dataclass
class State:
    levels: dict
    currents: dict
    voltages: dict
    devices: list
    total: float = 0.0
    inputs: float = 0.0

    @property
    def label(self):
        return " ".join(f"{pin}={level}" for pin, level in self.levels.items())


@dataclass
class Run:
    cell: str
    corner: ngspice.Corner
    circuit: Subcircuit
    deck: Path
    log: Path
    states: list = field(default_factory=list)
    seconds: float = 0.0


# read the netlist

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subcircuit(path, name):
    """The ports and transistors of one subcircuit in an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise LeakageError(f"{name}: no netlist {path}; extract it with `signoff extract signoff/valley.toml {name}`")
    text = path.read_text()
    title = text.splitlines()[0].strip() if text else ""
    ports = None
    devices = []
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
                ports = [word for word in words[2:] if "=" not in word]
            continue
        if keyword == ".ends":
            break
        if keyword.startswith("c"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        if keyword.startswith("x") and len(nodes) == 5 and FET.match(nodes[4]):
            spelling = {port.casefold(): port for port in ports}
            terminals = [spelling.get(node.casefold(), node) for node in nodes[:4]]
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            devices.append(Device(words[0], nodes[4], dict(zip("dgsb", terminals)), parameters))
            continue
        raise LeakageError(f"{path}: {name}: the bench sums only sky130 transistors and capacitors, not '{line}'")
    if ports is None:
        raise LeakageError(f"{path} holds no subcircuit {name}")
    if not devices:
        raise LeakageError(f"{path}: {name} has no transistors")
    for port in ports:
        if not NODE.match(port):
            raise LeakageError(f"{path}: {name} has a port '{port}' that cannot name a source")
    missing = [pin for pin in SUPPLIES + GROUNDS if pin not in ports]
    if missing:
        raise LeakageError(f"{path}: {name} lacks the supply pins {', '.join(missing)}")
    return Subcircuit(name, path, title, ports, devices)


def drive(circuit, inputs, own):
    """Choose the ports that get a source, and refuse a cell whose inputs differ from the library's."""
    missing = [pin for pin in inputs if pin not in circuit.ports]
    if missing:
        raise LeakageError(f"{circuit.path}: {circuit.name} lacks the input pins {', '.join(missing)} of {own}")
    for port in circuit.ports:
        if port in inputs or port in SUPPLIES + GROUNDS:
            continue
        roles = {role for device in circuit.devices for role, net in device.nodes.items() if net == port}
        if roles == {"g"}:
            raise LeakageError(f"{circuit.path}: {circuit.name} has an input {port} that {own} lacks, "
                               "and the bench would leave it floating")
    circuit.sources = [port for port in circuit.ports if port in inputs or port in SUPPLIES + GROUNDS]


# write the deck

def _names(index, circuit):
    prefix = f"s{index}"
    names = {}
    for number, net in enumerate(circuit.nets):
        names[("v", net)] = f"{prefix}_v{number}"
    for pin in circuit.sources:
        names[("i", pin)] = f"{prefix}_i_{pin.lower()}"
    for number in range(len(circuit.devices)):
        for quantity in QUANTITIES:
            names[(number, quantity)] = f"{prefix}_d{number}_{quantity}"
    return names


def deck_text(circuit, inputs, corner, spice_options):
    lines = [
        f"* leakage of {circuit.name} at {corner.name}",
        *ngspice.header(corner, spice_options),
        f".include {circuit.path.resolve()}",
        "",
        f"XDUT {' '.join(circuit.ports)} {circuit.name}",
    ]
    for pin in circuit.sources:
        level = corner.vdd if pin in SUPPLIES else 0
        lines.append(f"V{pin} {pin} 0 {level:g}")
    lines += ["", ".control", "set num_threads=1", "set numdgt=12"]

    # solve every state
    for index, levels in enumerate(logic.states(inputs)):
        lines.append(f"echo state {index}: {' '.join(f'{pin}={level}' for pin, level in levels.items())}")
        for pin, level in levels.items():
            lines.append(f"alter V{pin} dc={corner.vdd * level:g}")
        lines.append("op")
        names = _names(index, circuit)
        for key, name in names.items():
            if key[0] == "v":
                node = key[1] if key[1] in circuit.ports else f"xdut.{key[1]}"
                lines.append(f"let {name} = v({node})")
            elif key[0] == "i":
                lines.append(f"let {name} = i(V{key[1]})")
            else:
                lines.append(f"let {name} = {circuit.devices[key[0]].vector(key[1])}")
        printed = list(names.values())
        for start in range(0, len(printed), PRINT_WIDTH):
            lines.append(f"print {' '.join(printed[start:start + PRINT_WIDTH])}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# read the printed values

def read_values(text, names, deck, log):
    printed = {}
    for name, value in ngspice.values(text):
        if name in printed:
            raise LeakageError(f"{deck}: ngspice printed {name} twice; see {log}")
        printed[name] = value
    found = {}
    for name in names:
        if name not in printed:
            raise LeakageError(f"{deck}: ngspice printed no {name}; see {log}")
        try:
            number = float(printed[name])
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise LeakageError(f"{deck}: cannot read {name} = {printed[name]}; see {log}")
        found[name] = number
    return found


def summary(figures):
    """Worst label, its value and the mean of (label, value) pairs."""
    if not figures:
        raise LeakageError("no states to summarise")
    worst = max(figures, key=lambda figure: figure[1])
    return worst[0], worst[1], sum(value for _, value in figures) / len(figures)


def simulate(cell, circuit, inputs, corner, spice_options, folder):
    started = time.monotonic()
    folder = Path(folder)
    run = Run(cell, corner, circuit, folder / "leakage.sp", folder / "leakage.log")
    printed = ngspice.run(deck_text(circuit, inputs, corner, spice_options), folder, "leakage")
    every = list(logic.states(inputs))
    names = [_names(index, circuit) for index in range(len(every))]
    values = read_values(printed, [name for group in names for name in group.values()], run.deck, run.log)

    # gather each state
    for levels, group in zip(every, names):
        currents = {pin: values[group[("i", pin)]] for pin in circuit.sources}
        voltages = {net: values[group[("v", net)]] for net in circuit.nets}
        devices = [{quantity: values[group[(number, quantity)]] for quantity in QUANTITIES}
                   for number in range(len(circuit.devices))]
        state = State(levels, currents, voltages, devices)
        state.total, state.inputs = ngspice.delivered(levels, currents, corner.vdd, SUPPLIES)
        run.states.append(state)
    write_text(folder / "currents.md", currents_text(run))
    run.seconds = time.monotonic() - started
    return run


def currents_text(run):
    lines = [f"<!-- Generated by {GENERATOR} from {run.deck}; do not edit -->",
             f"# Transistor currents of {run.cell} at {run.corner.name}", ""]
    for state in run.states:
        lines += [f"## {state.label}", "", f"| Transistor | {' | '.join(QUANTITIES)} |",
                  f"|---|{'---|' * len(QUANTITIES)}"]
        for device, quantities in zip(run.circuit.devices, state.devices):
            lines.append(f"| {device.name} ({device.kind}) | "
                         f"{' | '.join(f'{quantities[quantity]:.6g}' for quantity in QUANTITIES)} |")
        lines.append("")
    return "\n".join(lines)


# sum the device currents

def parts(device, quantities):
    """Each current of one transistor as (quantity, name, from node, to node, amperes)."""
    forward = quantities["vds"] >= 0
    terminals = dict(device.nodes)
    terminals["D"] = device.nodes["d" if forward else "s"]
    terminals["S"] = device.nodes["s" if forward else "d"]
    found = []
    for quantity, name, start, end in PARTS:
        current = device.polarity * quantities[quantity]
        if current == 0:
            continue
        if current < 0:
            start, end, current = end, start, -current
        found.append((quantity, name, terminals[start], terminals[end], current))
    return found


@dataclass
class HandSum:
    rows: list
    drawn: dict
    returned: float
    power: float
    terminal: float

    @property
    def difference(self):
        return (self.power - self.terminal) / self.terminal if self.terminal else math.inf


def hand_sum(run, state):
    """Power that the transistors dissipate, from their printed currents and the node voltages."""
    rows = []
    net = {}
    for device, quantities in zip(run.circuit.devices, state.devices):
        for quantity, name, start, end, current in parts(device, quantities):
            across = state.voltages[start] - state.voltages[end]
            rows.append((device, quantity, name, start, end, current, across, current * across))
            net[start] = net.get(start, 0.0) + current
            net[end] = net.get(end, 0.0) - current
    drawn = {pin: net.get(pin, 0.0) for pin in SUPPLIES + tuple(state.levels)}
    returned = -sum(net.get(pin, 0.0) for pin in GROUNDS)
    return HandSum(rows, drawn, returned, sum(row[-1] for row in rows), state.total)


def check_sums(runs):
    """Largest relative gap between hand sum and terminal total over every state."""
    largest = 0.0
    for run in runs:
        for state in run.states:
            result = hand_sum(run, state)
            gap = abs(result.power - result.terminal)
            if gap > TOLERANCE * abs(result.terminal) + FLOOR:
                raise LeakageError(f"{run.deck}: in state {state.label} the transistors dissipate "
                                   f"{result.power * 1e12:.4f} pW but the sources deliver "
                                   f"{result.terminal * 1e12:.4f} pW; see {run.log}")
            if result.terminal:
                largest = max(largest, gap / abs(result.terminal))
    return largest


# write the report

def _pw(watts):
    return f"{watts * 1e12:.3f}"


def _listed(names):
    names = list(names)
    return " and ".join([", ".join(names[:-1]), names[-1]]) if len(names) > 1 else "".join(names)


def _devices(circuit):
    return ", ".join(f"{device.name} {device.kind} W = {device.parameters.get('w', '?')} um"
                     for device in circuit.devices)


def report_text(pairs, runs, hand, context):
    corners = context["corners"]
    by_key = {(run.cell, run.corner.name): run for run in runs}
    lines = [
        f"<!-- Generated by {GENERATOR}; do not edit -->",
        "# Leakage",
        "",
        "Each logic cell of the library is compared here with its counterpart in the kit's sky130_fd_sc_hd "
        "library by the static power that it draws in every input state, at each corner of the specification. "
        "VPWR and VPB are held at vdd and VGND and VNB at 0 V, each by its own source, every input is driven by "
        "its own source at 0 V or vdd, and the outputs are left to the cell. The leakage of a state is the power "
        "that the sources deliver, the sum of V times the delivered current over VPWR, VPB and the inputs. "
        "The input term is the inputs' share of it. The mean assumes that every state is equally likely.",
        "",
        "## Run",
        "",
        f"The figures come from one run of `{context['command']}` with {context['version']}. Each cell and "
        "corner has its own ngspice process with one thread, which solves an operating point (`op`) in each "
        f"state. The models are the kit's combined library `$PDK_ROOT/{ngspice.MODELS}`, and every deck sets "
        f"`.option {context['options']}`.",
        "",
        "| Corner | Model section | vdd (V) | Temperature (C) |",
        "|---|---|---|---|",
    ]
    for corner in corners:
        lines.append(f"| {corner.name} | {corner.process} | {corner.vdd:g} | {corner.temp:g} |")
    lines += [
        "",
        "The netlists were extracted from layout by `signoff extract`, and the bench reads them as they are, "
        "wiring capacitances included.",
        "",
        "| Cell | Netlist | First line | Transistors |",
        "|---|---|---|---|",
    ]
    listed = []
    for own, kit in pairs:
        for cell in (own, kit):
            if cell in listed:
                continue
            listed.append(cell)
            circuit = by_key[(cell, corners[0].name)].circuit
            lines.append(f"| {cell} | {context['netlists'][cell]} | {circuit.title.lstrip('* ')} | "
                         f"{_devices(circuit)} |")

    # worst and mean of every cell
    lines += [
        "",
        "## Results",
        "",
        "| Corner | Cell | Worst state | Worst (pW) | Mean (pW) | Input term in the worst state (pW) |",
        "|---|---|---|---|---|---|",
    ]
    for own, kit in pairs:
        for corner in corners:
            for cell in (own, kit):
                run = by_key[(cell, corner.name)]
                label, value, mean = summary([(state.label, state.total) for state in run.states])
                worst = next(state for state in run.states if state.label == label)
                lines.append(f"| {corner.name} | {cell} | {label} | {_pw(value)} | {_pw(mean)} | "
                             f"{_pw(worst.inputs)} |")

    # every state of every pair
    for own, kit in pairs:
        lines += ["", f"## {own} and {kit}", ""]
        for corner in corners:
            mine = by_key[(own, corner.name)]
            theirs = by_key[(kit, corner.name)]
            _, my_worst, my_mean = summary([(state.label, state.total) for state in mine.states])
            _, their_worst, their_mean = summary([(state.label, state.total) for state in theirs.states])
            lines += [
                f"### {corner.name}",
                "",
                f"The mean of {own} is {my_mean / their_mean:.0%} of that of {kit}, and its worst state "
                f"{my_worst / their_worst:.0%} of the kit cell's worst state.",
                "",
                f"| State | {own} (pW) | {own} inputs (pW) | {kit} (pW) | {kit} inputs (pW) |",
                "|---|---|---|---|---|",
            ]
            for state, other in zip(mine.states, theirs.states):
                lines.append(f"| {state.label} | {_pw(state.total)} | {_pw(state.inputs)} | "
                             f"{_pw(other.total)} | {_pw(other.inputs)} |")
            means = [summary([(state.label, getattr(state, key)) for state in run.states])[2]
                     for run in (mine, theirs) for key in ("total", "inputs")]
            lines += [f"| mean | {' | '.join(_pw(mean) for mean in means)} |", ""]

    # the hand sum of one state
    run, state, result = hand
    drawn = [pin for pin, current in result.drawn.items() if current > 0]
    lines += [
        "## Hand sum",
        "",
        "The terminal totals are checked against the power that the transistors dissipate, summed from the "
        "currents that ngspice printed for each transistor and from the node voltages of the same operating "
        "point. The sum never uses the source currents. Each part is one BSIM4 instance quantity of one "
        "transistor, taken as a current between two nodes. The channel current `id` flows from the effective "
        "drain to the effective source, `igidl` and `isub` from the drain into the body, the junction currents "
        "`ibd` and `ibs` from the body into the drain and the source, and the gate currents from the gate, each "
        "in the n-type sense and reversed for a pfet. ngspice places gmin across each junction, so the junction "
        "currents include gmin times the junction voltage. A part dissipates its current times the voltage "
        "across it.",
        "",
        f"The state shown is {run.cell} at {run.corner.name} with {state.label}, the cell's worst state at the "
        f"first corner. In it the transistors draw current from {_listed(drawn) or 'no supply'}.",
        "",
        "| Transistor | Part | Quantity | From | To | Current (fA) | Across (V) | Power (pW) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for device, quantity, name, start, end, current, across, watts in result.rows:
        lines.append(f"| {device.name} ({device.kind}) | {name} | `{quantity}` | {start} | {end} | "
                     f"{current * 1e15:.6g} | {across:.6g} | {watts * 1e12:.6g} |")
    zero = sorted({quantity for quantity, *_ in PARTS} - {row[1] for row in result.rows})
    lines.append("")
    if zero:
        lines += [f"The quantities {', '.join(f'`{quantity}`' for quantity in zero)} printed zero for every "
                  "transistor in this state.", ""]
    lines += [
        "| Sum | Value |",
        "|---|---|",
        f"| Current that the parts draw from {_listed(result.drawn)} | {sum(result.drawn.values()) * 1e15:.6g} fA |",
        f"| Current that the parts return to {' and '.join(GROUNDS)} | {result.returned * 1e15:.6g} fA |",
        f"| Hand sum, the power of every part | {result.power * 1e12:.6g} pW |",
        f"| Terminal total from the sources | {result.terminal * 1e12:.6g} pW |",
        f"| Difference | {result.difference * 100:+.4f}% |",
        "",
        "A transistor that is on has almost no voltage across it and adds little to the power, so the balance "
        "of drawn and returned current covers it instead. The same power sum, made in every state of every run "
        f"above, stays within {context['largest'] * 100:.4f}% of the terminal total.",
        "",
    ]
    return "\n".join(lines)


# run the bench

def bench(pairs, extracted, folder, cells, corners, spice_options, jobs=1, progress=print):
    extracted = Path(extracted)
    folder = Path(folder)
    tasks = []
    seen = set()
    for own, kit in pairs:
        if own not in cells or cells[own].role != "logic":
            raise LeakageError(f"{own} is not a logic cell of the library")
        inputs = cells[own].inputs
        circuits = [read_subcircuit(extracted / f"{cell}.spice", cell) for cell in (own, kit)]
        for circuit in circuits:
            drive(circuit, inputs, own)
        for corner in corners:
            for circuit in circuits:
                if (circuit.name, corner.name) not in seen:
                    seen.add((circuit.name, corner.name))
                    tasks.append((circuit, inputs, corner))

    # one ngspice process for each cell and corner
    lock = threading.Lock()

    def report(message):
        with lock:
            progress(message)

    def one(task):
        circuit, inputs, corner = task
        report(f"{circuit.name} at {corner.name}: {2 ** len(inputs)} states")
        run = simulate(circuit.name, circuit, inputs, corner, spice_options, folder / circuit.name / corner.name)
        label, value, mean = summary([(state.label, state.total) for state in run.states])
        report(f"{circuit.name} at {corner.name}: worst {label} {value * 1e12:.3f} pW, "
               f"mean {mean * 1e12:.3f} pW, {run.seconds:.1f} s")
        return run

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(one, tasks))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m valley.leakage",
                                     description="Compare the leakage of library cells with kit cells.")
    parser.add_argument("--pair", action="append", required=True, metavar="OWN:KIT",
                        help="a library cell and its kit counterpart")
    parser.add_argument("--extracted", default="build/extracted", help="folder of the extracted netlists")
    parser.add_argument("--run", default="build/leakage", help="folder of the ngspice runs")
    parser.add_argument("--out", default="doc/leakage.md", help="report to write")
    parser.add_argument("--library", default="cells/library.toml", help="library cell table")
    parser.add_argument("--limits", default="signoff/valley.limits.toml", help="specification with the corners")
    parser.add_argument("--config", default="signoff/valley.toml", help="sign-off configuration with the spice options")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice processes at once")
    arguments = parser.parse_args(argv)
    started = time.monotonic()

    try:
        pairs = []
        for text in arguments.pair:
            own, _, kit = text.partition(":")
            if not own or not kit:
                raise LeakageError(f"--pair {text}: expected OWN:KIT")
            pairs.append((own, kit))
        cells = library.load(arguments.library)
        corners = list(ngspice.corners(arguments.limits).values())
        spice_options = ngspice.options(arguments.config)
        version = ngspice.version()
        runs = bench(pairs, arguments.extracted, arguments.run, cells, corners, spice_options, arguments.jobs)
        largest = check_sums(runs)

        # show the worst state of the first cell at the first corner
        first = next(run for run in runs if run.cell == pairs[0][0] and run.corner.name == corners[0].name)
        label = summary([(state.label, state.total) for state in first.states])[0]
        state = next(state for state in first.states if state.label == label)
        context = {
            "command": " ".join(["python -m valley.leakage", *map(shlex.quote, argv)]),
            "version": version,
            "options": spice_options,
            "corners": corners,
            "netlists": {run.cell: str(Path(arguments.extracted) / run.circuit.path.name) for run in runs},
            "largest": largest,
        }
        write_text(arguments.out, report_text(pairs, runs, (first, state, hand_sum(first, state)), context))
    except (LeakageError, ngspice.SpiceError, library.LibraryError) as error:
        print(f"valley: error: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"valley: error: {error}", file=sys.stderr)
        return 1
    print(f"leakage: report written to {arguments.out} in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
