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
MECHANISMS = (
    ("channel", ("id",)),
    ("gate-induced drain and source", ("igidl", "igisl")),
    ("junction", ("ibd", "ibs")),
    ("gate", ("igs", "igd", "igb", "igcs", "igcd")),
    ("impact ionisation", ("isub",)),
)
MECHANISM = {quantity: name for name, quantities in MECHANISMS for quantity in quantities}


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

    def vector(self, quantity, instance="xdut"):
        return f"@m.{instance}.{self.name.lower()}.m{self.model.lower()}[{quantity}]"


@dataclass
class Subcircuit:
    name: str
    path: Path
    title: str
    ports: list
    devices: list
    sources: list = field(default_factory=list)
    text: str = None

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
    driven: dict = None
    asserted: bool = False
    deck: Path = None
    log: Path = None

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
    kind: str = None
    table: dict = None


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


# isolation stages

NEED_INPUT = "the bare core needs each input pin to drive exactly one inverter"
NEED_OUTPUT = "the bare core needs each output pin driven by exactly one inverter and touching nothing else"


@dataclass
class Stages:
    inputs: dict
    outputs: dict
    removed: dict

    @property
    def devices(self):
        return [device for group in self.removed.values() for device in group]


def _leg(device):
    """The net that a transistor joins to its own rail (VGND for an nfet, VPWR for a pfet), or None."""
    rail, body = ("VGND", "VNB") if device.polarity > 0 else ("VPWR", "VPB")
    ends = [device.nodes["d"], device.nodes["s"]]
    if device.nodes["b"] != body or ends.count(rail) != 1:
        return None
    ends.remove(rail)
    return ends[0]


def _channel(device):
    return f"{device.name} ({device.kind} from {device.nodes['d']} to {device.nodes['s']})"


def _terminals(roles):
    names = {"d": "drain", "g": "gate", "s": "source", "b": "body"}
    return _listed(names[role] for role in roles)


def _both_halves(where, what, group):
    kinds = {device.polarity for device in group}
    if kinds != {1, -1}:
        half = "nfet" if 1 in kinds else "pfet"
        raise LeakageError(f"{where}: {what} has only {half} devices "
                           f"({_listed(device.name for device in group)}), so it is not an inverter")


def isolation_stages(circuit, inputs):
    """The inverter on each input pin and the stage on each output pin, found from the netlist's connections."""
    where = f"{circuit.path}: {circuit.name}"
    rails = SUPPLIES + GROUNDS
    missing = [pin for pin in inputs if pin not in circuit.ports]
    if missing:
        raise LeakageError(f"{where} lacks the input pins {', '.join(missing)}")
    outputs = [port for port in circuit.ports if port not in inputs and port not in rails]
    if not outputs:
        raise LeakageError(f"{where} has no output pin")
    inner = {}
    taken = {}
    removed = {}

    # find the inverter on each input
    for pin in inputs:
        devices = [device for device in circuit.devices if pin in device.nodes.values()]
        if not devices:
            raise LeakageError(f"{where}: input pin {pin} drives no transistor")
        nets = {}
        for device in devices:
            roles = [role for role, net in device.nodes.items() if net == pin]
            if roles != ["g"]:
                raise LeakageError(f"{where}: input pin {pin} is on the {_terminals(roles)} of {device.name}; "
                                   f"{NEED_INPUT}")
            net = _leg(device)
            if net is None:
                raise LeakageError(f"{where}: input pin {pin} drives the gate of {_channel(device)}, which is not "
                                   f"an inverter leg from VPWR or VGND; {NEED_INPUT}")
            nets.setdefault(net, []).append(device)
        if len(nets) > 1:
            raise LeakageError(f"{where}: input pin {pin} drives stages on the nets {_listed(nets)}; {NEED_INPUT}")
        ((net, group),) = nets.items()
        _both_halves(where, f"the inverter on input pin {pin}", group)
        if net in circuit.ports:
            raise LeakageError(f"{where}: the inverter on input pin {pin} drives the port {net}, so no core is left "
                               "between the stages")
        inner[pin] = net
        removed[pin] = group

    # find the stage on each output
    for pin in outputs:
        devices = [device for device in circuit.devices if pin in device.nodes.values()]
        if not devices:
            raise LeakageError(f"{where}: output pin {pin} is on no transistor")
        gates = {}
        for device in devices:
            roles = [role for role, net in device.nodes.items() if net == pin]
            if "g" in roles or "b" in roles:
                raise LeakageError(f"{where}: output pin {pin} is on the {_terminals(roles)} of {device.name}; "
                                   f"{NEED_OUTPUT}")
            if _leg(device) != pin:
                raise LeakageError(f"{where}: output pin {pin} is driven through {_channel(device)}, which is not "
                                   f"an inverter leg from VPWR or VGND; {NEED_OUTPUT}")
            gates.setdefault(device.nodes["g"], []).append(device)
        if len(gates) > 1:
            raise LeakageError(f"{where}: output pin {pin} is driven by stages with gates on {_listed(gates)}; "
                               f"{NEED_OUTPUT}")
        ((net, group),) = gates.items()
        _both_halves(where, f"the stage on output pin {pin}", group)
        if net in circuit.ports:
            raise LeakageError(f"{where}: the stage on output pin {pin} takes its gate from the port {net}, so no "
                               "core is left between the stages")
        taken[pin] = net
        removed[pin] = group

    # give every pin a net of its own
    owners = {}
    for pin, net in [*inner.items(), *taken.items()]:
        owners.setdefault(net, []).append(pin)
    for net, pins in owners.items():
        if len(pins) > 1:
            raise LeakageError(f"{where}: the stages of {_listed(pins)} share the net {net}; the bare core needs a "
                               "net of its own for each pin")

    # keep a core between the stages
    gone = {device.name for group in removed.values() for device in group}
    core = [device for device in circuit.devices if device.name not in gone]
    if not core:
        raise LeakageError(f"{where}: no transistor is left between the isolation stages")
    for pin, net in inner.items():
        if not any(net in device.nodes.values() for device in core):
            raise LeakageError(f"{where}: net {net} of the inverter on input pin {pin} reaches no transistor of "
                               "the core")
    for pin, net in taken.items():
        if not any(net in (device.nodes["d"], device.nodes["s"]) for device in core):
            raise LeakageError(f"{where}: no transistor of the core drives net {net}, the gate of the stage on "
                               f"output pin {pin}")
    return Stages(inner, taken, removed)


def bare_core(circuit, stages):
    """The cell less its isolation stages, with the nets that the stages drove and took as its ports."""
    gone = {device.name for device in stages.devices}
    rails = [port for port in circuit.ports if port in SUPPLIES + GROUNDS]
    ports = [*stages.inputs.values(), *rails, *stages.outputs.values()]
    devices = [device for device in circuit.devices if device.name not in gone]
    name = f"{circuit.name}_core"
    return Subcircuit(name, circuit.path, circuit.title, ports, devices, text=_subckt(name, ports, devices))


# benches with a real gate on every input

@dataclass
class Driver:
    circuit: Subcircuit
    input: str
    output: str


@dataclass
class Bare:
    cell: str
    circuit: Subcircuit
    stages: Stages
    core: Subcircuit
    driver: Driver
    inputs: list
    benches: list


BENCHES = (
    ("cell", "{cell} with drivers", True),
    ("core", "{cell} core with drivers", False),
    ("drivers of the cell", "drivers of {cell}", True),
    ("drivers of the core", "drivers of the {cell} core", False),
)


def load_driver(name, extracted, cells):
    """The extracted inverter that drives every input of the benches without isolation."""
    if name not in cells or cells[name].role != "logic":
        raise LeakageError(f"--driver {name}: {name} is not a logic cell of the library")
    cell = cells[name]
    if len(cell.inputs) != 1 or len(cell.outputs) != 1:
        raise LeakageError(f"--driver {name}: a driver has one input and one output, and {name} has "
                           f"{len(cell.inputs)} and {len(cell.outputs)}")
    (pin,), (output,) = cell.inputs, cell.outputs
    expression = cell.functions[output]
    if any(expression.value({pin: level}) == bool(level) for level in (0, 1)):
        raise LeakageError(f"--driver {name}: {output} = {expression.text} is not the complement of {pin}")
    circuit = read_subcircuit(Path(extracted) / f"{name}.spice", name)
    others = [port for port in circuit.ports if port not in (pin, output) + SUPPLIES + GROUNDS]
    if pin not in circuit.ports or output not in circuit.ports or others:
        raise LeakageError(f"{circuit.path}: {name} has the ports {' '.join(circuit.ports)}; a driver has {pin}, "
                           f"{output} and the supply pins")
    return Driver(circuit, pin, output)


def _line(device):
    nodes = " ".join(device.nodes[role] for role in "dgsb")
    parameters = " ".join(f"{key}={value}" for key, value in device.parameters.items())
    return f"{device.name} {nodes} {device.model} {parameters}".rstrip()


def _subckt(name, ports, devices):
    return "\n".join([f".subckt {name} {' '.join(ports)}", *map(_line, devices), f".ends {name}"])


def with_drivers(name, base, devices, driver, nets):
    """One flat subcircuit of devices and a driver for each pin of nets, its output on nets[pin] and its
    input on the source pin_in."""
    rails = sorted(SUPPLIES + GROUNDS)
    sources = {pin: f"{pin}_in" for pin in nets}
    used = {node.casefold() for device in devices for node in device.nodes.values()}
    names = {device.name.casefold() for device in devices}
    copies = []
    for pin, net in nets.items():
        mapping = {driver.input: sources[pin], driver.output: net, **{rail: rail for rail in rails}}
        for device in driver.circuit.devices:
            nodes = {role: mapping.get(node, f"{pin}_drv_{node}") for role, node in device.nodes.items()}
            copies.append(Device(f"XDRV_{pin}_{device.name}", device.model, nodes, device.parameters))

    # refuse a cell whose names the drivers' own nets or devices would take, since SPICE ignores case
    own = {node for copy in copies for node in copy.nodes.values()} - set(nets.values()) - set(rails)
    clashes = sorted(node for node in own if node.casefold() in used)
    clashes += [copy.name for copy in copies if copy.name.casefold() in names]
    if clashes:
        raise LeakageError(f"{base.path}: {base.name} has a net or device named like the driver's "
                           f"{_listed(clashes)}")
    every = copies + list(devices)
    ports = [*sources.values(), *rails]
    return Subcircuit(name, base.path, base.title, ports, every, list(ports), _subckt(name, ports, every))


def prepare_bare(cell, extracted, cells, driver):
    """The stages, core and four benches of a cell measured without isolation; nothing is run."""
    if cell not in cells or cells[cell].role != "logic":
        raise LeakageError(f"--bare {cell}: {cell} is not a logic cell of the library")
    inputs = cells[cell].inputs
    circuit = read_subcircuit(Path(extracted) / f"{cell}.spice", cell)
    drive(circuit, inputs, cell)
    stages = isolation_stages(circuit, inputs)
    core = bare_core(circuit, stages)
    every = {pin: pin for pin in inputs}
    contents = {
        "cell": (f"{cell}_with_drivers", circuit.devices, every),
        "core": (f"{cell}_core_with_drivers", core.devices, stages.inputs),
        "drivers of the cell": (f"{cell}_drivers", [], every),
        "drivers of the core": (f"{cell}_drivers", [], every),
    }
    benches = []
    for kind, label, inverted in BENCHES:
        name, devices, nets = contents[kind]
        bench_circuit = with_drivers(name, circuit, devices, driver, nets)
        feeds = {pin: (f"{pin}_in", inverted) for pin in inputs}
        benches.append((kind, label.format(cell=cell), bench_circuit, feeds))
    return Bare(cell, circuit, stages, core, driver, inputs, benches)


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


def source_levels(levels, feeds=None):
    """The level of each source in a logical state, each pin its own source or fed as feeds says."""
    if feeds is None:
        return dict(levels)
    return {feeds[pin][0]: 1 - level if feeds[pin][1] else level for pin, level in levels.items()}


def deck_text(circuit, inputs, corner, spice_options, feeds=None):
    """A deck of every input state; feeds maps a pin to its source and whether the source takes its complement."""
    body = circuit.text.splitlines() if circuit.text else [f".include {circuit.path.resolve()}"]
    lines = [
        f"* leakage of {circuit.name} at {corner.name}",
        *ngspice.header(corner, spice_options),
        *body,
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
        for pin, level in source_levels(levels, feeds).items():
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


def simulate(cell, circuit, inputs, corner, spice_options, folder, feeds=None, kind=None):
    started = time.monotonic()
    folder = Path(folder)
    run = Run(cell, corner, circuit, folder / "leakage.sp", folder / "leakage.log", kind=kind)
    printed = ngspice.run(deck_text(circuit, inputs, corner, spice_options, feeds), folder, "leakage")
    every = list(logic.states(inputs))
    names = [_names(index, circuit) for index in range(len(every))]
    values = read_values(printed, [name for group in names for name in group.values()], run.deck, run.log)

    # gather each state
    for levels, group in zip(every, names):
        run.states.append(gathered(values, group, circuit, corner, levels, source_levels(levels, feeds)))
    write_text(folder / "currents.md", currents_text(run))
    run.seconds = time.monotonic() - started
    return run


def gathered(values, group, circuit, corner, levels, driven, voltages=None, **details):
    """One state's currents, voltages and device quantities from the values that ngspice printed."""
    currents = {pin: values[group[("i", pin)]] for pin in circuit.sources}
    if voltages is None:
        voltages = {net: values[group[("v", net)]] for net in circuit.nets}
    devices = [{quantity: values[group[(number, quantity)]] for quantity in QUANTITIES}
               for number in range(len(circuit.devices))]
    state = State(levels, currents, voltages, devices, driven=driven, **details)
    state.total, state.inputs = ngspice.delivered(state.driven, currents, corner.vdd, SUPPLIES)
    return state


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


# flip-flop states

FLIPFLOP = "flipflop"
FLIPFLOP_KEYS = ("clock", "data", "set", "reset", "output", "both", "together", "inverted")
FLIPFLOP_DEFAULT = {"clock": "CLK", "data": "D", "set": "SET_B", "reset": "RESET_B", "output": "Q", "both": "reset"}
# what Q of a kit flip-flop does while set and reset are both asserted, as the kit's Verilog model has it
KIT_BOTH = {"sky130_fd_sc_hd__dfbbp_1": "set"}
# the largest share of its kit counterpart's held mean that a flip-flop's held mean may reach, by corner
FLIPFLOP_GOALS = {"tt_025C_1v80": 1.0, "ss_100C_1v60": 0.5}
RAIL_BAND = 0.05
PHASE_NS = 2.0
EDGE_NS = 0.05
WRITE_STEP_PS = 50
# Run at most this many states in one deck, because ngspice's set-up and printing time grows faster than the
# deck's count of transistors.
FLIPFLOP_BATCH = 5


@dataclass(frozen=True)
class FlipState:
    levels: dict
    drive: dict
    phases: tuple
    expected: int
    asserted: bool

    @property
    def label(self):
        return " ".join(f"{pin}={level}" for pin, level in self.levels.items())


def flipflop_table(flipflop=None):
    """A flip-flop's pins and which of set and reset wins while both are asserted (None: the pins of DFSR_1)."""
    if flipflop is None:
        flipflop = FLIPFLOP_DEFAULT
    if not isinstance(flipflop, dict):
        raise LeakageError(f"a flip-flop table maps {', '.join(FLIPFLOP_KEYS)} to pins, not {flipflop!r}")
    unknown = sorted(set(flipflop) - set(FLIPFLOP_KEYS))
    if unknown:
        raise LeakageError(f"the flip-flop table has unknown keys {', '.join(unknown)}")
    table = {key: flipflop.get(key) for key in FLIPFLOP_KEYS}
    for key in ("clock", "data", "output", "set", "reset", "inverted"):
        value = table[key]
        if value is None and key not in ("clock", "data", "output"):
            continue
        if not isinstance(value, str) or not NODE.match(value):
            raise LeakageError(f"the flip-flop table gives {key} = {value!r}, which is not a pin name")
    pins = [table[key] for key in ("clock", "data", "set", "reset", "output", "inverted") if table[key]]
    if len({pin.casefold() for pin in pins}) != len(pins):
        raise LeakageError(f"the flip-flop table names a pin twice: {' '.join(pins)}")
    if table["set"] and table["reset"] and table["both"] not in ("set", "reset"):
        raise LeakageError(f"the flip-flop table gives both = {table['both']!r}; with set and reset pins it must "
                           "say which wins while both are asserted, set or reset")
    return table


def flipflop_inputs(table):
    return [table[key] for key in ("clock", "data", "set", "reset") if table[key]]


def cell_table(table, circuit):
    """The table as it applies to one netlist, with a kit cell's own winner and its OUTPUT_N port checked."""
    table = dict(table)
    if circuit.name in KIT_BOTH and table["set"] and table["reset"]:
        table["both"] = KIT_BOTH[circuit.name]
    inverted = f"{table['output']}_N"
    if table["inverted"] is None and inverted in circuit.ports:
        table["inverted"] = inverted
    return table


def prepare_flipflop(circuit, table, own):
    """Refuse a netlist that lacks a pin of the flip-flop or has an input that the table does not name, and give
    every input a source."""
    inputs = flipflop_inputs(table)
    wanted = [*inputs, table["output"], *([table["inverted"]] if table["inverted"] else [])]
    missing = [pin for pin in wanted if pin not in circuit.ports]
    if missing:
        raise LeakageError(f"{circuit.path}: {circuit.name} lacks the flip-flop pins {', '.join(missing)} of {own}")
    for port in circuit.ports:
        roles = {role for device in circuit.devices for role, net in device.nodes.items() if net == port}
        if port not in inputs and port not in SUPPLIES + GROUNDS and roles == {"g"}:
            raise LeakageError(f"{circuit.path}: {circuit.name} has an input {port} that the flip-flop table of "
                               f"{own} does not name, and the bench would leave it floating")
    drive(circuit, inputs, own)


def _write_phases(table, stored, data_level, clock_level, released):
    clock, data = table["clock"], table["data"]
    return [
        {clock: 0, data: stored, **released},
        {clock: 1, data: stored, **released},
        {clock: 1, data: data_level, **released},
        {clock: clock_level, data: data_level, **released},
        {clock: clock_level, data: data_level, **released},
    ]


def _assertions(table):
    found = []
    if table["set"]:
        found.append(({table["set"]: 0}, 1))
    if table["reset"]:
        found.append(({table["reset"]: 0}, 0))
    if table["set"] and table["reset"]:
        found.append(({table["set"]: 0, table["reset"]: 0}, 1 if table["both"] == "set" else 0))
    return found


def flipflop_states(table):
    """The held states, then the asserted states, each with the phases of the transient that writes it."""
    clock, data, output = table["clock"], table["data"], table["output"]
    released = {pin: 1 for pin in (table["set"], table["reset"]) if pin}
    found = []

    # held: store Q on a rising edge, then move D and CLK to their levels
    for clock_level in (0, 1):
        for data_level in (0, 1):
            for stored in (0, 1):
                phases = _write_phases(table, stored, data_level, clock_level, released)
                levels = {clock: clock_level, data: data_level, output: stored, **released}
                found.append(FlipState(levels, dict(phases[-1]), tuple(phases), stored, False))

    # asserted: store the level that the pins do not force, then assert them
    for pins, forced in _assertions(table):
        for clock_level in (0, 1):
            for data_level in (0, 1):
                phases = _write_phases(table, 1 - forced, data_level, clock_level, released)
                phases[-1] = {**phases[-1], **pins}
                levels = {clock: clock_level, data: data_level, **released, **pins}
                found.append(FlipState(levels, dict(phases[-1]), tuple(phases), forced, True))
    return found


def expected_outputs(table, state):
    expected = {table["output"]: state.expected}
    if table["inverted"]:
        expected[table["inverted"]] = 1 - state.expected
    return expected


def gate_nets(circuit):
    gates = {device.nodes["g"] for device in circuit.devices}
    return [net for net in circuit.nets if net in gates and net not in SUPPLIES + GROUNDS]


def _rail(value, vdd):
    """The rail (0 or 1) that a voltage is within the band of, or None."""
    for level in (0, 1):
        if abs(value - level * vdd) <= RAIL_BAND * vdd:
            return level
    return None


def rail_faults(voltages, vdd, expected, gates, ended=None):
    """Every net of one state that is off its rail, as (net, fault): the outputs at their expected rails first,
    then the gate nets at either rail and, given the voltages at the end of the writing transient, at the same
    rail as there."""
    band = RAIL_BAND * vdd
    faults = []
    for net, level in expected.items():
        value = voltages[net]
        if abs(value - level * vdd) > band:
            faults.append((net, f"output {net} is at {value:.4f} V, not within {band:.3f} V of {level * vdd:g} V"))
    for net in gates:
        value = voltages[net]
        rail = _rail(value, vdd)
        if rail is None:
            faults.append((net, f"gate net {net} is at {value:.4f} V, not within {band:.3f} V of either rail"))
        elif ended is not None and _rail(ended[net], vdd) != rail:
            faults.append((net, f"gate net {net} is at {value:.4f} V but ended the writing transient at "
                                f"{ended[net]:.4f} V, so the state did not hold"))
    return faults


def _faults(faults):
    others = [net for net, _ in faults[1:]]
    return faults[0][1] + (f" ({_listed(others)} also off {'their rails' if len(others) > 1 else 'its rail'})"
                           if others else "")


def _node(index, circuit, net):
    return f"p{index}_{net}" if net in circuit.ports else f"xdut{index}.{net}"


def _source(name, node, levels, vdd):
    """A DC source, or a PWL source that moves at the start of each phase whose level differs."""
    if len(set(levels)) == 1:
        return f"{name} {node} 0 {levels[0] * vdd:g}"
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = index * PHASE_NS * 1e-9
            points += [(start, levels[index - 1]), (start + EDGE_NS * 1e-9, levels[index])]
    return f"{name} {node} 0 pwl({' '.join(f'{time:.6g} {level * vdd:g}' for time, level in points)})"


def _copy(circuit, index, corner, phases):
    """One copy of the cell with its own supplies and inputs, each input at its level in every phase."""
    lines = [f"XDUT{index} {' '.join(_node(index, circuit, port) for port in circuit.ports)} {circuit.name}"]
    for pin in circuit.sources:
        if pin in SUPPLIES + GROUNDS:
            levels = [1 if pin in SUPPLIES else 0]
        else:
            levels = [phase[pin] for phase in phases]
        lines.append(_source(f"V{index}_{pin}", _node(index, circuit, pin), levels, corner.vdd))
    return lines


def _body(circuit):
    return circuit.text.splitlines() if circuit.text else [f".include {circuit.path.resolve()}"]


def _print_lines(names):
    return [f"print {' '.join(names[start:start + PRINT_WIDTH])}" for start in range(0, len(names), PRINT_WIDTH)]


def _ended_names(index, circuit):
    return {net: f"v({_node(index, circuit, net)})[last]".lower() for net in circuit.nets}


def _held_names(index, circuit):
    """What ngspice prints for each voltage, source current and transistor quantity of one copy."""
    # Print the expressions themselves, since a let for each takes time that grows with the square of the
    # deck's size.
    names = {("v", net): f"v({_node(index, circuit, net)})" for net in circuit.nets}
    names.update({("i", pin): f"i(V{index}_{pin})" for pin in circuit.sources})
    for number, device in enumerate(circuit.devices):
        for quantity in QUANTITIES:
            names[(number, quantity)] = device.vector(quantity, f"xdut{index}")
    return {key: name.lower() for key, name in names.items()}


def write_deck_text(circuit, states, corner, spice_options):
    """A transient that writes every state into its own copy of the cell, printing every net at its end."""
    counts = {len(state.phases) for state in states}
    if len(counts) != 1:
        raise LeakageError(f"{circuit.name}: the states are written in different numbers of phases")
    lines = [f"* flip-flop states of {circuit.name} at {corner.name}", *ngspice.header(corner, spice_options),
             *_body(circuit), ""]
    for index, state in enumerate(states):
        lines += _copy(circuit, index, corner, state.phases)
    step = WRITE_STEP_PS * 1e-12
    stop = counts.pop() * PHASE_NS * 1e-9
    lines += ["", ".control", "set num_threads=1", "set numdgt=12", f"tran {step:g} {stop:g}",
              "let last = length(time) - 1"]
    names = [name for index in range(len(states)) for name in _ended_names(index, circuit).values()]
    lines += [*_print_lines(names), ".endc", ".end", ""]
    return "\n".join(lines)


def read_ended(text, circuit, count, deck, log):
    """The voltage of every net of each copy at the end of the writing transient."""
    names = [_ended_names(index, circuit) for index in range(count)]
    values = read_values(text, [name for group in names for name in group.values()], deck, log)
    return [{net: values[group[net]] for net in circuit.nets} for group in names]


def hold_deck_text(circuit, states, corner, spice_options, ended):
    """An operating point of every copy at its state's levels, each net set to its written voltage first."""
    lines = [f"* leakage of {circuit.name} at {corner.name} in its written flip-flop states",
             *ngspice.header(corner, spice_options), *_body(circuit), ""]
    for index, state in enumerate(states):
        lines += _copy(circuit, index, corner, [state.drive])

    # start every net that no source holds at its voltage at the end of the transient
    for index, voltages in enumerate(ended):
        for net in circuit.nets:
            if net not in circuit.sources:
                lines.append(f".nodeset v({_node(index, circuit, net)})={voltages[net]:.9g}")
    printed = [name for index in range(len(states)) for name in _held_names(index, circuit).values()]
    lines += ["", ".control", "set num_threads=1", "set numdgt=12", "op", *_print_lines(printed), ".endc", ".end",
              ""]
    return "\n".join(lines)


def simulate_flipflop(cell, circuit, table, corner, spice_options, folder, states=None):
    """Write every state by a transient, check it at the rails, then solve and check its operating point."""
    started = time.monotonic()
    folder = Path(folder)
    states = flipflop_states(table) if states is None else list(states)
    if not states:
        raise LeakageError(f"{cell}: no flip-flop states to run")
    run = Run(cell, corner, circuit, folder, folder, kind=FLIPFLOP, table=table)
    gates = gate_nets(circuit)
    for number, start in enumerate(range(0, len(states), FLIPFLOP_BATCH)):
        batch = states[start:start + FLIPFLOP_BATCH]
        where = folder / f"batch{number}"
        written = where / "write.sp"
        written_log = where / "write.log"
        deck = where / "leakage.sp"
        log = where / "leakage.log"

        # write every state
        printed = ngspice.run(write_deck_text(circuit, batch, corner, spice_options), where, "write")
        ended = read_ended(printed, circuit, len(batch), written, written_log)
        for state, voltages in zip(batch, ended):
            faults = rail_faults(voltages, corner.vdd, expected_outputs(table, state), gates)
            if faults:
                raise LeakageError(f"{written}: {cell} at {corner.name} in state {state.label}: at the end of the "
                                   f"transient that writes it {_faults(faults)}; see {written_log}")

        # solve every state from its written nets
        printed = ngspice.run(hold_deck_text(circuit, batch, corner, spice_options, ended), where, "leakage")
        names = [_held_names(index, circuit) for index in range(len(batch))]
        values = read_values(printed, [name for group in names for name in group.values()], deck, log)
        voltages = [{net: values[group[("v", net)]] for net in circuit.nets} for group in names]
        for state, found, before in zip(batch, voltages, ended):
            faults = rail_faults(found, corner.vdd, expected_outputs(table, state), gates, before)
            if faults:
                raise LeakageError(f"{deck}: {cell} at {corner.name} in state {state.label}: at the operating "
                                   f"point {_faults(faults)}; see {log}")

        # read the currents only once every state of the batch is at its rails
        for state, group, found in zip(batch, names, voltages):
            run.states.append(gathered(values, group, circuit, corner, dict(state.levels), dict(state.drive), found,
                                       asserted=state.asserted, deck=deck, log=log))
    write_text(folder / "currents.md", currents_text(run))
    run.seconds = time.monotonic() - started
    return run


def counted(run):
    """The states that the mean and worst take: all of a combinational cell's, a flip-flop's held states."""
    found = [state for state in run.states if not state.asserted]
    if not found:
        raise LeakageError(f"{run.deck}: {run.cell} at {run.corner.name} has no held states; see {run.log}")
    return found


def held_summary(run):
    """Worst counted state, its value and the mean, then the largest asserted state and its value (or None)."""
    label, worst, mean = summary([(state.label, state.total) for state in counted(run)])
    asserted = [(state.label, state.total) for state in run.states if state.asserted]
    return (label, worst, mean, *(largest(asserted) if asserted else (None, None)))


def goal_met(ratio, goal):
    return ratio <= goal


def flipflop_leakage(name, netlist_path, corners, spice_options, folder, jobs=1, progress=print, flipflop=None):
    """Held-state mean and worst, and every asserted state, of one flip-flop netlist at each corner.

    flipflop is the pin table (clock, data, set, reset, output, both), by default that of DFSR_1; set or reset
    may be None. A kit cell named in KIT_BOTH takes its own winner while both are asserted, and a port OUTPUT_N
    is checked as the complement of Q."""
    table = flipflop_table(flipflop)
    circuit = read_subcircuit(netlist_path, name)
    table = cell_table(table, circuit)
    prepare_flipflop(circuit, table, name)
    corners = list(corners.values()) if isinstance(corners, dict) else list(corners)
    if not corners:
        raise LeakageError(f"{name}: no corners to run")
    folder = Path(folder)
    count = len(flipflop_states(table))
    lock = threading.Lock()

    def report(message):
        with lock:
            progress(message)

    def one(corner):
        report(f"{name} at {corner.name}: {count} states")
        run = simulate_flipflop(name, circuit, table, corner, spice_options, folder / corner.name)
        check_sums([run])
        label, worst, mean, _, _ = held_summary(run)
        report(f"{name} at {corner.name}: worst held {label} {worst * 1e12:.3f} pW, mean {mean * 1e12:.3f} pW, "
               f"{run.seconds:.1f} s")
        return run

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        runs = list(pool.map(one, corners))
    found = {}
    for run in runs:
        label, worst, mean, _, _ = held_summary(run)
        found[run.corner.name] = {
            "mean": mean,
            "worst": worst,
            "worst_state": label,
            "held": {state.label: state.total for state in counted(run)},
            "asserted": {state.label: state.total for state in run.states if state.asserted},
        }
    return found


# sum the device currents

def parts(device, quantities):
    """Each current of one transistor as (quantity, name, from node, to node, amperes)."""
    missing = [quantity for quantity in QUANTITIES if quantity not in quantities]
    if missing:
        raise LeakageError(f"{device.name} has no {', '.join(missing)}")
    for quantity in QUANTITIES:
        value = quantities[quantity]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LeakageError(f"{device.name} has {quantity} = {value!r}, not a number")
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


def _printed_by(run, state):
    """The deck and log that printed one state: its own batch's for a flip-flop, else the run's."""
    return (state.deck or run.deck), (state.log or run.log)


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
    deck, log = _printed_by(run, state)
    if len(state.devices) != len(run.circuit.devices):
        raise LeakageError(f"{deck}: {run.cell} at {run.corner.name} in state {state.label} has currents "
                           f"for {len(state.devices)} of {len(run.circuit.devices)} transistors; see {log}")
    for device, quantities in zip(run.circuit.devices, state.devices):
        try:
            found = parts(device, quantities)
        except LeakageError as error:
            raise LeakageError(f"{deck}: {run.cell} at {run.corner.name} in state {state.label}: {error}; "
                               f"see {log}") from None
        for quantity, name, start, end, current in found:
            missing = [node for node in (start, end) if node not in state.voltages]
            if missing:
                raise LeakageError(f"{deck}: {run.cell} at {run.corner.name} in state {state.label}: "
                                   f"no voltage of {', '.join(missing)}; see {log}")
            across = state.voltages[start] - state.voltages[end]
            rows.append((device, quantity, name, start, end, current, across, current * across))
            net[start] = net.get(start, 0.0) + current
            net[end] = net.get(end, 0.0) - current
    sources = state.levels if state.driven is None else state.driven
    drawn = {pin: net.get(pin, 0.0) for pin in SUPPLIES + tuple(sources)}
    returned = -sum(net.get(pin, 0.0) for pin in GROUNDS)
    return HandSum(rows, drawn, returned, sum(row[-1] for row in rows), state.total)


@dataclass
class Split:
    mechanisms: dict
    devices: list
    terminal: float

    @property
    def power(self):
        return sum(self.mechanisms.values())


def split(run, state):
    """Power of each mechanism, in all and for each transistor, in one state."""
    result = hand_sum(run, state)
    mechanisms = {name: 0.0 for name, _ in MECHANISMS}
    devices = [{name: 0.0 for name, _ in MECHANISMS} for _ in run.circuit.devices]
    index = {device.name: number for number, device in enumerate(run.circuit.devices)}
    for device, quantity, _, _, _, _, _, watts in result.rows:
        mechanisms[MECHANISM[quantity]] += watts
        devices[index[device.name]][MECHANISM[quantity]] += watts
    return Split(mechanisms, devices, result.terminal)


def check_split(run, state):
    """The mechanisms of one state, which must add up to its terminal total."""
    result = split(run, state)
    gap = abs(result.power - result.terminal)
    if gap > TOLERANCE * abs(result.terminal) + FLOOR:
        deck, log = _printed_by(run, state)
        raise LeakageError(f"{deck}: {run.cell} at {run.corner.name} in state {state.label}: the mechanisms "
                           f"add up to {result.power * 1e12:.4f} pW but the sources deliver "
                           f"{result.terminal * 1e12:.4f} pW; see {log}")
    return result


def check_sums(runs):
    """Largest relative gap between the mechanism sum and the terminal total over every state."""
    largest = 0.0
    for run in runs:
        for state in run.states:
            result = check_split(run, state)
            if result.terminal:
                largest = max(largest, abs(result.power - result.terminal) / abs(result.terminal))
    return largest


def largest(figures):
    """Name and value of the greatest of (name, value) pairs, the first on a tie."""
    if not figures:
        raise LeakageError("nothing to compare")
    return max(figures, key=lambda figure: figure[1])


def mean_split(run):
    """Mean power of each mechanism over the states that the mean takes (a flip-flop's held states)."""
    if not run.states:
        raise LeakageError(f"{run.deck}: {run.cell} at {run.corner.name} has no states; see {run.log}")
    splits = [check_split(run, state) for state in counted(run)]
    return {name: sum(result.mechanisms[name] for result in splits) / len(splits) for name, _ in MECHANISMS}


def leading(run):
    """The mechanism with the largest mean power in a run, and its share of the mean."""
    means = mean_split(run)
    total = sum(means.values())
    if total <= 0:
        raise LeakageError(f"{run.deck}: {run.cell} at {run.corner.name} draws no power in any state; "
                           f"see {run.log}")
    name, value = largest(list(means.items()))
    return name, value / total


# write the report

def _pw(watts):
    text = f"{watts * 1e12:.3f}"
    return text[1:] if text == "-0.000" else text


def _listed(names):
    names = list(names)
    return " and ".join([", ".join(names[:-1]), names[-1]]) if len(names) > 1 else "".join(names)


def _device(device):
    return f"{device.name} {device.kind} W = {device.parameters.get('w', '?')} um"


def _devices(circuit):
    return ", ".join(_device(device) for device in circuit.devices)


def _heading(name):
    return name[0].upper() + name[1:]


def _share(name, share):
    return f"{name} ({share:.0%})"


def leading_sentence(own, kit, figures):
    """Which mechanism leads the mean leakage of a pair at each corner, from (corner, own, kit) leads."""
    clauses = []
    for corner, (mine, my_share), (theirs, their_share) in figures:
        subject = "it" if clauses else "the largest part of the mean leakage"
        if mine == theirs:
            clauses.append(f"at {corner} {subject} is {mine} current in both cells "
                           f"({my_share:.0%} in {own} and {their_share:.0%} in {kit})")
        else:
            clauses.append(f"at {corner} {subject} is {mine} current in {own} ({my_share:.0%}) "
                           f"and {theirs} current in {kit} ({their_share:.0%})")
    if not clauses:
        raise LeakageError(f"{own} and {kit}: no corners to compare")
    text = clauses[0] if len(clauses) == 1 else ", ".join(clauses[:-1]) + ", and " + clauses[-1]
    return text[0].upper() + text[1:] + "."


def _mechanism_tables(run):
    """Mechanisms of every state of a run, and of its worst state per transistor."""
    title = f"{run.cell} at {run.corner.name}"
    columns = [f"{_heading(name)} (pW)" for name, _ in MECHANISMS]
    splits = [check_split(run, state) for state in run.states]
    lines = [
        f"#### {title}",
        "",
        f"| {title} | {' | '.join(columns)} | Sum (pW) | Terminal total (pW) |",
        f"|---|{'---|' * (len(columns) + 2)}",
    ]
    held = counted(run)
    for state, result in zip(run.states, splits):
        label = f"{state.label} (asserted)" if state.asserted else state.label
        lines.append(f"| {label} | {' | '.join(_pw(result.mechanisms[name]) for name, _ in MECHANISMS)} | "
                     f"{_pw(result.power)} | {_pw(result.terminal)} |")
    means = mean_split(run)
    terminal = sum(state.total for state in held) / len(held)
    every = len(held) == len(run.states)
    lines.append(f"| {'mean' if every else 'mean of the held states'} | "
                 f"{' | '.join(_pw(means[name]) for name, _ in MECHANISMS)} | {_pw(sum(means.values()))} | "
                 f"{_pw(terminal)} |")

    # the worst state per transistor
    label = summary([(state.label, state.total) for state in held])[0]
    worst = next(result for state, result in zip(run.states, splits) if state.label == label)
    lines += [
        "",
        f"The worst {'' if every else 'held '}state of {run.cell} at {run.corner.name} ({label}) splits over its "
        "transistors as follows.",
        "",
        f"| {title}, {label} | {' | '.join(columns)} | Sum (pW) |",
        f"|---|{'---|' * (len(columns) + 1)}",
    ]
    for device, figures in zip(run.circuit.devices, worst.devices):
        lines.append(f"| {_device(device)} | {' | '.join(_pw(figures[name]) for name, _ in MECHANISMS)} | "
                     f"{_pw(sum(figures.values()))} |")
    lines += [f"| all | {' | '.join(_pw(worst.mechanisms[name]) for name, _ in MECHANISMS)} | "
              f"{_pw(worst.power)} |", ""]
    return lines


def isolation_cost(cell_run, core_run):
    """(state, cell with drivers less core with drivers) in each state of two runs of the same states."""
    labels = [state.label for state in cell_run.states]
    if labels != [state.label for state in core_run.states] or not labels:
        raise LeakageError(f"{cell_run.cell} and {core_run.cell} at {cell_run.corner.name} do not have the same "
                           f"states; see {cell_run.log} and {core_run.log}")
    return [(mine.label, mine.total - other.total) for mine, other in zip(cell_run.states, core_run.states)]


def driver_gap(cell_drivers, core_drivers):
    """The state in which the drivers as for the cell and as for the core differ most, with both figures."""
    labels = [state.label for state in cell_drivers.states]
    if labels != [state.label for state in core_drivers.states] or not labels:
        raise LeakageError(f"{cell_drivers.cell} and {core_drivers.cell} at {cell_drivers.corner.name} do not "
                           f"have the same states; see {cell_drivers.log} and {core_drivers.log}")
    figures = {mine.label: (mine.total, other.total) for mine, other in zip(cell_drivers.states, core_drivers.states)}
    label, _ = largest([(label, abs(mine - other)) for label, (mine, other) in figures.items()])
    return (label, *figures[label])


def stage_power(run, state, names):
    """Power that the named transistors dissipate in one state of a run."""
    result = check_split(run, state)
    return sum(sum(figures.values()) for device, figures in zip(run.circuit.devices, result.devices)
               if device.name in names)


def _group(devices):
    return ", ".join(_device(device) for device in devices)


def bare_text(entry, by_key, corners, netlists):
    """The section of one cell measured with and without its isolation stages."""
    cell = entry.cell
    driver = entry.driver
    labels = {kind: label for kind, label, _, _ in entry.benches}
    first = entry.inputs[0]
    lines = [
        "",
        f"## {cell} without its isolation stages",
        "",
        f"{cell} takes every input through an inverter and drives every output from one, so that its pins follow "
        f"the library's convention. Its bare core is the extracted netlist less these isolation stages: every "
        "transistor whose gate is an input pin (the input inverters) and every transistor whose drain or source "
        "is an output pin (the output stages). The stages are found from the netlist's connections, and a cell "
        "with an input pin that drives anything but one inverter, or an output pin driven by anything but one "
        "inverter between VPWR and VGND, is refused. The core's inputs are the nets that the input inverters "
        "drove, and its outputs the nets that the output stages took.",
        "",
        f"| Stage of {cell} | Pin | Net of the core | Transistors removed |",
        "|---|---|---|---|",
    ]
    for pin, net in entry.stages.inputs.items():
        lines.append(f"| input inverter | {pin} | {net} | {_group(entry.stages.removed[pin])} |")
    for pin, net in entry.stages.outputs.items():
        lines.append(f"| output stage | {pin} | {net} | {_group(entry.stages.removed[pin])} |")
    lines += [
        "",
        f"The core keeps {len(entry.core.devices)} of the {len(entry.circuit.devices)} transistors. Every input of "
        f"the whole cell and of the bare core alike is driven through its own instance of {driver.circuit.name} "
        f"as extracted ({netlists[driver.circuit.name]}), whose own input is driven by an ideal source. "
        f"In a state such as {first}=1 the driver of the whole cell takes 0 V, so that pin {first} is at "
        f"vdd, and the driver of the core takes vdd, so that net {entry.stages.inputs[first]} is at 0 V as the "
        f"removed inverter would have made it. The drivers alone are the same {driver.circuit.name} instances with "
        "nothing on their outputs, with their inputs as for the cell or as for the core. Each bench is one flat "
        "subcircuit of the drivers' and the cell's transistors, without the wiring capacitances, which carry no "
        "current at an operating point. Its leakage is counted as above, V times the delivered current over "
        "VPWR, VPB and every source, so it includes the drivers. The cost of isolation in a state is the cell "
        "with its drivers less the core with its drivers.",
        "",
        "| Corner | Bench | Worst state | Worst (pW) | Mean (pW) |",
        "|---|---|---|---|---|",
    ]
    costs = {}
    for corner in corners:
        runs = {kind: by_key[(label, corner.name)] for kind, label in labels.items()}
        costs[corner.name] = isolation_cost(runs["cell"], runs["core"])
        rows = [(labels[kind], [(state.label, state.total) for state in runs[kind].states])
                for kind in ("cell", "core")]
        rows.append(("cost of isolation", costs[corner.name]))
        rows += [(labels[kind] + " alone", [(state.label, state.total) for state in runs[kind].states])
                 for kind in ("drivers of the cell", "drivers of the core")]
        for name, figures in rows:
            label, value, mean = summary(figures)
            lines.append(f"| {corner.name} | {name} | {label} | {_pw(value)} | {_pw(mean)} |")

    # every state at each corner
    names = {device.name for device in entry.stages.devices}
    for corner in corners:
        runs = {kind: by_key[(label, corner.name)] for kind, label in labels.items()}
        cell_run = runs["cell"]
        staged = [stage_power(cell_run, state, names) for state in cell_run.states]
        cost = summary(costs[corner.name])[2]
        whole = summary([(state.label, state.total) for state in cell_run.states])[2]
        gap, mine, theirs = driver_gap(runs["drivers of the cell"], runs["drivers of the core"])
        means = [_pw(summary([(state.label, state.total) for state in runs[kind].states])[2])
                 for kind in ("drivers of the cell", "drivers of the core")]
        alike = f"both have a mean of {means[0]} pW" if means[0] == means[1] else f"their means are {_listed(means)} pW"
        lines += [
            "",
            f"### {cell} without isolation at {corner.name}",
            "",
            f"The mean cost of isolation is {_pw(cost)} pW, {cost / whole:.0%} of the mean of {cell} with its "
            f"drivers, and the transistors of the isolation stages themselves dissipate "
            f"{_pw(sum(staged) / len(staged))} pW of that mean. In any one state the drivers of the cell and "
            "those of the core sit at opposite levels, so the cost of a state also holds the difference between "
            f"their own leakages, which is largest in {gap} ({_pw(mine)} against {_pw(theirs)} pW). Over all "
            f"states {alike}.",
            "",
            f"| State at {corner.name} | {labels['cell']} (pW) | Its isolation stages (pW) | {labels['core']} (pW) "
            f"| Cost of isolation (pW) | {_heading(labels['drivers of the cell'])} alone (pW) | "
            f"{_heading(labels['drivers of the core'])} alone (pW) |",
            "|---|---|---|---|---|---|---|",
        ]
        columns = [[state.total for state in cell_run.states], staged,
                   [state.total for state in runs["core"].states], [value for _, value in costs[corner.name]],
                   [state.total for state in runs["drivers of the cell"].states],
                   [state.total for state in runs["drivers of the core"].states]]
        for index, state in enumerate(cell_run.states):
            lines.append(f"| {state.label} | {' | '.join(_pw(column[index]) for column in columns)} |")
        lines.append(f"| mean | {' | '.join(_pw(sum(column) / len(column)) for column in columns)} |")
    return lines


def _bare_intro(bare):
    names = [entry.cell for entry in bare]
    if not names:
        return []
    return ["", f"{_listed(names)} {'is' if len(names) == 1 else 'are'} also measured without "
                f"{'its' if len(names) == 1 else 'their'} isolation stages, the input inverters and output "
                "stages, with every input driven through a real gate."]


def _flipflop_intro(pairs, by_key, corners):
    flops = [own for own, _ in pairs if by_key[(own, corners[0].name)].kind == FLIPFLOP]
    if not flops:
        return []
    return ["", f"A flip-flop ({_listed(flops)}) has a stored value as well as its pins, so its mean and worst are "
                "taken over its held states, with set and reset released, and its asserted states are listed apart. "
                "Its section describes how each state is written and checked."]


def _flipflop_batches(pairs, by_key, corners):
    if not _flipflop_intro(pairs, by_key, corners):
        return ""
    return (f" A flip-flop's states are run instead in batches of at most {FLIPFLOP_BATCH}, each batch in two "
            "ngspice processes in turn, as its section describes.")


def _assertion_words(table):
    words = []
    if table["set"]:
        words.append(f"{table['set']} low")
    if table["reset"]:
        words.append(f"{table['reset']} low")
    if table["set"] and table["reset"]:
        words.append("both low")
    return _listed(words)


def _winner(run, source):
    table = run.table
    level = 1 if table["both"] == "set" else 0
    return f"{table['output']} of {run.cell} is expected at {level} ({table['both']} wins{source})"


def flipflop_text(own, kit, by_key, corners, lead):
    """A flip-flop beside its kit counterpart: how each state is written and checked, the held mean and worst,
    every asserted state apart, the split by mechanism and the ratio of the means against the goals."""
    mine = by_key[(own, corners[0].name)]
    theirs = by_key[(kit, corners[0].name)]
    table = mine.table
    clock, data, output = table["clock"], table["data"], table["output"]
    controls = [pin for pin in (table["set"], table["reset"]) if pin]
    held = len(counted(mine))
    asserted = len(mine.states) - held
    band = f"{RAIL_BAND:.0%}"
    inverted = theirs.table["inverted"]
    outputs = f"{output} (and {inverted} of {kit})" if inverted else output
    released = f", with {_listed(controls)} high" if controls else ""
    lines = [
        "",
        f"## {own} and {kit}",
        "",
        f"{own} is a rising-edge flip-flop, so each of its states holds a stored value {output} as well as the "
        f"levels of its pins. Its {held} held states are {clock} at 0 and at 1, {data} at 0 and 1 and {output} at "
        f"0 and 1{released}, and its mean and worst are taken over these.",
    ]
    if asserted:
        lines[-1] += (f" Its {asserted} asserted states ({_assertion_words(table)}, each at both levels of {clock} "
                      f"and {data}) are listed apart and are not in the mean.")
    lines[-1] += f" {kit} is run in the same states by pin name"
    lines[-1] += (f", with {inverted} left unloaded and checked as the complement of {output}." if inverted
                  else ".")
    if table["set"] and table["reset"]:
        source = ", as the kit's Verilog model has it" if kit in KIT_BOTH else ""
        lines[-1] += (f" While {table['set']} and {table['reset']} are both low, {_winner(mine, '')} and "
                      f"{_winner(theirs, source)}.")

    # how each state is written
    stop = PHASE_NS * len(flipflop_states(table)[0].phases)
    lines += [
        "",
        f"Each state is written by a transient in a deck that holds one copy of the cell for each state of its "
        f"batch (at most {FLIPFLOP_BATCH}), each copy with its own sources. The inputs move at the start of each "
        f"phase below with edges of {EDGE_NS * 1000:g} ps, and the transient runs to {stop:g} ns with a step of "
        f"at most {WRITE_STEP_PS} ps.",
        "",
        "| Phase from (ns) | Held state | Asserted state |",
        "|---|---|---|",
        f"| 0 | {clock} low, {data} at the value to store{released} | {clock} low, {data} at the complement of the "
        f"level that the asserted pins force on {output}{released} |",
        f"| {PHASE_NS:g} | {clock} rises, so the flip-flop stores {data} | as for a held state |",
        f"| {2 * PHASE_NS:g} | {data} moves to its level in the state | as for a held state |",
        f"| {3 * PHASE_NS:g} | {clock} moves to its level in the state | as for a held state |",
        f"| {4 * PHASE_NS:g} | no change | the asserted pins fall |",
        "",
        f"At the end of the transient {outputs} must be within {band} of the supply from the expected rail, and "
        f"every net that is the gate of a transistor within {band} of the supply from a rail. A second deck then "
        "solves the operating point (`op`) of every copy at the state's levels, with `.nodeset` of every net that "
        "no source drives at its voltage at the end of the transient. The operating point must pass the same "
        "checks, and every gate net must also sit at the rail where the transient left it. A state that fails a "
        "check stops the cell with an error that names the state, the net and its voltage, and no current of a "
        "batch is read before all of its states have passed, so every state below passed these checks.",
        "",
        f"| Corner | Cell | Held mean (pW) | Worst held state | Worst held (pW) | Largest asserted state | "
        "Largest asserted (pW) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        for cell in (own, kit):
            label, worst, mean, top, value = held_summary(by_key[(cell, corner.name)])
            lines.append(f"| {corner.name} | {cell} | {_pw(mean)} | {label} | {_pw(worst)} | {top or 'none'} | "
                         f"{_pw(value) if top else '-'} |")

    # the ratio of the means against the goals
    lines += [
        "",
        f"| Corner | {own} held mean (pW) | {kit} held mean (pW) | Ratio | Goal | Result |",
        "|---|---|---|---|---|---|",
    ]
    verdicts = []
    for corner in corners:
        my_mean = held_summary(by_key[(own, corner.name)])[2]
        their_mean = held_summary(by_key[(kit, corner.name)])[2]
        ratio = my_mean / their_mean
        goal = FLIPFLOP_GOALS.get(corner.name)
        if goal is None:
            lines.append(f"| {corner.name} | {_pw(my_mean)} | {_pw(their_mean)} | {ratio:.3f} | none | - |")
            continue
        result = "met" if goal_met(ratio, goal) else "not met"
        lines.append(f"| {corner.name} | {_pw(my_mean)} | {_pw(their_mean)} | {ratio:.3f} | at most {goal:.1f} | "
                     f"{result} |")
        verdicts.append(f"at {corner.name} the ratio is {ratio:.3f} against a goal of at most {goal:.1f}, so the goal "
                        f"is {result}")
    if verdicts:
        text = verdicts[0] if len(verdicts) == 1 else ", and ".join(verdicts)
        lines += ["", text[0].upper() + text[1:] + "."]
    lines += ["", lead, ""]

    # every state at each corner
    for corner in corners:
        mine = by_key[(own, corner.name)]
        theirs = {state.label: state for state in by_key[(kit, corner.name)].states}
        if sorted(theirs) != sorted(state.label for state in mine.states):
            raise LeakageError(f"{own} and {kit} at {corner.name} do not have the same states")
        lines += [
            f"### {own} and {kit} at {corner.name}",
            "",
            f"| State at {corner.name} | {own} (pW) | {own} inputs (pW) | {kit} (pW) | {kit} inputs (pW) |",
            "|---|---|---|---|---|",
        ]
        for state in counted(mine):
            other = theirs[state.label]
            lines.append(f"| {state.label} | {_pw(state.total)} | {_pw(state.inputs)} | {_pw(other.total)} | "
                         f"{_pw(other.inputs)} |")
        means = [sum(getattr(state, key) for state in states) / len(states)
                 for states in (counted(mine), counted(by_key[(kit, corner.name)])) for key in ("total", "inputs")]
        lines.append(f"| mean of the held states | {' | '.join(_pw(mean) for mean in means)} |")
        for state in mine.states:
            if state.asserted:
                other = theirs[state.label]
                lines.append(f"| {state.label} (asserted) | {_pw(state.total)} | {_pw(state.inputs)} | "
                             f"{_pw(other.total)} | {_pw(other.inputs)} |")
        lines.append("")
        for run in (mine, by_key[(kit, corner.name)]):
            lines += _mechanism_tables(run)
    return lines


def hand_text(run, state, result, chosen, several=False):
    """The section that shows one state's power sum part by part."""
    title = f"{run.cell} at {run.corner.name}, {state.label}"
    worst = summary([(other.label, other.total) for other in counted(run)])[0]
    kind = "worst held state" if run.kind == FLIPFLOP else "worst state"
    if not chosen:
        reason = "the worst state of the first library cell at the first corner"
    elif worst == state.label:
        reason = f"chosen with `--hand`, which is also the cell's {kind} at this corner"
    else:
        reason = f"chosen with `--hand` (the cell's {kind} at this corner is {worst})"
    drawn = [pin for pin, current in result.drawn.items() if current > 0]
    lines = [
        f"## Hand sum of {run.cell}" if several else "## Hand sum",
        "",
        "The split by mechanism rests on a power sum that is shown here part by part for one state. Each row "
        "is one BSIM4 instance quantity of one transistor, taken as a current between two nodes as described "
        "under Mechanisms, with the node voltages of the same operating point.",
        "",
        f"The state shown is {run.cell} at {run.corner.name} with {state.label}, {reason}. In it the "
        f"transistors draw current from {_listed(drawn) or 'no supply'}.",
        "",
        f"| Transistor ({title}) | Part | Quantity | From | To | Current (fA) | Across (V) | Power (pW) |",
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
        f"| Sum ({title}) | Value |",
        "|---|---|",
        f"| Current that the parts draw from {_listed(result.drawn)} | {sum(result.drawn.values()) * 1e15:.6g} fA |",
        f"| Current that the parts return to {' and '.join(GROUNDS)} | {result.returned * 1e15:.6g} fA |",
        f"| Hand sum, the power of every part | {result.power * 1e12:.6g} pW |",
        f"| Terminal total from the sources | {result.terminal * 1e12:.6g} pW |",
        f"| Difference | {result.difference * 100:+.4f}% |",
        "",
        "A transistor that is on has almost no voltage across it and adds little to the power, so the balance "
        "of drawn and returned current covers it instead.",
        "",
    ]
    return lines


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
        *_flipflop_intro(pairs, by_key, corners),
        *_bare_intro(context.get("bare", ())),
        "",
        "Terminal currents do not name the mechanism behind them, so every state is also split by mechanism "
        "from the currents of its transistors.",
        "",
        "## Run",
        "",
        f"The figures come from one run of `{context['command']}` with {context['version']}. Each cell or bench "
        "and corner has its own ngspice process with one thread, which solves an operating point (`op`) in each "
        f"state.{_flipflop_batches(pairs, by_key, corners)} The models are the kit's combined library "
        f"`$PDK_ROOT/{ngspice.MODELS}`, and every deck sets `.option {context['options']}`.",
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
    for entry in context.get("bare", ()):
        for circuit in (entry.circuit, entry.driver.circuit):
            if circuit.name not in listed:
                listed.append(circuit.name)
                lines.append(f"| {circuit.name} | {context['netlists'][circuit.name]} | "
                             f"{circuit.title.lstrip('* ')} | {_devices(circuit)} |")

    # how the parts are grouped
    lines += [
        "",
        "## Mechanisms",
        "",
        "ngspice prints the BSIM4 instance currents of every transistor at each operating point, and each is "
        "taken as a current between two nodes. The channel current `id` flows from the effective drain to the "
        "effective source, `igidl` and `isub` from the drain into the body, `igisl` from the source into the "
        "body, the junction currents `ibd` and `ibs` from the body into the drain and the source, and the gate "
        "currents from the gate, each in the n-type sense and reversed for a pfet. ngspice places gmin across "
        "each junction, so the junction currents include gmin times the junction voltage. A part dissipates its "
        "current times the voltage across it, and the parts are grouped by mechanism as below.",
        "",
        "| Mechanism | BSIM4 quantities |",
        "|---|---|",
    ]
    for name, quantities in MECHANISMS:
        lines.append(f"| {name} | {', '.join(f'`{quantity}`' for quantity in quantities)} |")
    lines += [
        "",
        "The sum never uses the source currents. The mechanisms of a state must add up to its terminal total "
        f"within {TOLERANCE:.0%}, and a state that does not stops the run. In every state of every run below "
        f"they agree within {context['largest'] * 100:.4f}%.",
    ]

    # worst and mean of every cell
    lines += [
        "",
        "## Results",
        "",
        "| Corner | Cell | Worst state | Worst (pW) | Mean (pW) | Input term in the worst state (pW) | "
        "Largest part of the mean |",
        "|---|---|---|---|---|---|---|",
    ]
    for own, kit in pairs:
        for corner in corners:
            for cell in (own, kit):
                run = by_key[(cell, corner.name)]
                label, value, mean = summary([(state.label, state.total) for state in counted(run)])
                worst = next(state for state in run.states if state.label == label)
                lines.append(f"| {corner.name} | {cell} | {label} | {_pw(value)} | {_pw(mean)} | "
                             f"{_pw(worst.inputs)} | {_share(*leading(run))} |")

    # every state of every pair
    for own, kit in pairs:
        figures = [(corner.name, leading(by_key[(own, corner.name)]), leading(by_key[(kit, corner.name)]))
                   for corner in corners]
        if by_key[(own, corners[0].name)].kind == FLIPFLOP:
            lines += flipflop_text(own, kit, by_key, corners, leading_sentence(own, kit, figures))
            continue
        lines += ["", f"## {own} and {kit}", "", leading_sentence(own, kit, figures), ""]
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
                f"| State at {corner.name} | {own} (pW) | {own} inputs (pW) | {kit} (pW) | {kit} inputs (pW) |",
                "|---|---|---|---|---|",
            ]
            for state, other in zip(mine.states, theirs.states):
                lines.append(f"| {state.label} | {_pw(state.total)} | {_pw(state.inputs)} | "
                             f"{_pw(other.total)} | {_pw(other.inputs)} |")
            means = [summary([(state.label, getattr(state, key)) for state in run.states])[2]
                     for run in (mine, theirs) for key in ("total", "inputs")]
            lines += [f"| mean | {' | '.join(_pw(mean) for mean in means)} |", ""]
            for run in (mine, theirs):
                lines += _mechanism_tables(run)

    # every cell without its isolation stages
    for entry in context.get("bare", ()):
        lines += bare_text(entry, by_key, corners, context["netlists"])
    if context.get("bare"):
        lines.append("")

    # the hand sum of each chosen state
    hands = [hand] if isinstance(hand, tuple) else list(hand)
    for entry in hands:
        lines += hand_text(*entry, len(hands) > 1)
    return "\n".join(lines)


# run the bench

def pair_inputs(pairs, cells):
    """The input pins of every cell in the pairs, or a flip-flop's table, a kit cell taking those of its library
    cell."""
    found = {}
    for own, kit in pairs:
        if own not in cells or cells[own].role != "logic":
            raise LeakageError(f"{own} is not a logic cell of the library")
        pins = flipflop_table(cells[own].flipflop) if cells[own].sequential else cells[own].inputs
        found.setdefault(own, pins)
        found.setdefault(kit, pins)
    return found


def parse_hand(text, inputs):
    """The cell and levels that --hand CELL:STATE names; a flip-flop's state gives Q where it holds a stored
    value, and set and reset are high where left out."""
    cell, colon, written = text.partition(":")
    if not colon or not cell or not written.strip():
        raise LeakageError(f"--hand {text}: expected CELL:STATE, such as INV_1:A=1")
    if cell not in inputs:
        raise LeakageError(f"--hand {text}: {cell} is not a cell of the pairs ({', '.join(inputs)})")
    pins = inputs[cell]
    if isinstance(pins, dict):
        every = [state.levels for state in flipflop_states(pins)]
        defaults = {pin: 1 for pin in (pins["set"], pins["reset"]) if pin}
    else:
        every = list(logic.states(pins))
        defaults = {}
    labels = [",".join(f"{pin}={level}" for pin, level in levels.items()) for levels in every]
    levels = {}
    for word in re.split(r"[,\s]+", written.strip()):
        pin, equals, level = word.partition("=")
        if not equals or level not in ("0", "1"):
            raise LeakageError(f"--hand {text}: cannot read '{word}' as PIN=0 or PIN=1")
        if pin in levels:
            raise LeakageError(f"--hand {text}: {pin} is given twice")
        levels[pin] = int(level)
    matches = [state for state in every if state == {**defaults, **levels}]
    if not matches:
        raise LeakageError(f"--hand {text}: {cell} has no state {written.strip()}; its states are "
                           f"{_listed(labels)}")
    return cell, dict(matches[0])


def hand_state(runs, pairs, corner, hand=None):
    """The run and state that the hand sum shows: the chosen one, or the first library cell's worst."""
    cell, levels = hand if hand else (pairs[0][0], None)
    run = next(run for run in runs if run.cell == cell and run.corner.name == corner.name)
    if levels is None:
        label = summary([(state.label, state.total) for state in counted(run)])[0]
        return run, next(state for state in run.states if state.label == label)
    matches = [state for state in run.states if state.levels == levels]
    if len(matches) != 1:
        raise LeakageError(f"{run.deck}: {cell} at {corner.name} has no state "
                           f"{' '.join(f'{pin}={level}' for pin, level in levels.items())}; see {run.log}")
    return run, matches[0]


def bench(pairs, extracted, folder, cells, corners, spice_options, jobs=1, progress=print, bare=()):
    """Runs of every cell of the pairs and of every bench of bare, at every corner."""
    extracted = Path(extracted)
    folder = Path(folder)
    tasks = []
    seen = set()
    pins = pair_inputs(pairs, cells)
    for own, kit in pairs:
        inputs = pins[own]
        circuits = [read_subcircuit(extracted / f"{cell}.spice", cell) for cell in (own, kit)]
        if isinstance(inputs, dict):
            for circuit in circuits:
                table = cell_table(inputs, circuit)
                prepare_flipflop(circuit, table, own)
                for corner in corners:
                    if (circuit.name, corner.name) not in seen:
                        seen.add((circuit.name, corner.name))
                        tasks.append((circuit.name, circuit, table, corner, None, FLIPFLOP,
                                      folder / circuit.name / corner.name))
            continue
        for circuit in circuits:
            drive(circuit, inputs, own)
        for corner in corners:
            for circuit in circuits:
                if (circuit.name, corner.name) not in seen:
                    seen.add((circuit.name, corner.name))
                    tasks.append((circuit.name, circuit, inputs, corner, None, None,
                                  folder / circuit.name / corner.name))
    for entry in bare:
        for corner in corners:
            for kind, label, circuit, feeds in entry.benches:
                tasks.append((label, circuit, entry.inputs, corner, feeds, kind,
                              folder / "bare" / entry.cell / kind.replace(" ", "_") / corner.name))

    # one ngspice process for each cell or bench and corner
    lock = threading.Lock()

    def report(message):
        with lock:
            progress(message)

    def one(task):
        label, circuit, inputs, corner, feeds, kind, where = task
        if kind == FLIPFLOP:
            report(f"{label} at {corner.name}: {len(flipflop_states(inputs))} states")
            run = simulate_flipflop(label, circuit, inputs, corner, spice_options, where)
        else:
            report(f"{label} at {corner.name}: {2 ** len(inputs)} states")
            run = simulate(label, circuit, inputs, corner, spice_options, where, feeds, kind)
        worst, value, mean = summary([(state.label, state.total) for state in counted(run)])
        name, share = leading(run)
        held = " held" if kind == FLIPFLOP else ""
        report(f"{label} at {corner.name}: worst{held} {worst} {value * 1e12:.3f} pW, "
               f"mean {mean * 1e12:.3f} pW, {share:.0%} of it {name}, {run.seconds:.1f} s")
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
    parser.add_argument("--hand", action="extend", nargs="+", default=[], metavar="CELL:STATE",
                        help="states of the hand sums at the first corner, one a cell, such as XOR2_1:A=1,B=0 or "
                             "DFSR_1:CLK=0,D=0,Q=1 (default: the first library cell's worst state)")
    parser.add_argument("--bare", action="append", default=[], metavar="CELL",
                        help="also measure CELL and its core without isolation stages, every input through --driver")
    parser.add_argument("--driver", metavar="CELL", help="the library inverter that drives each input for --bare")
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
        hands = [parse_hand(text, pair_inputs(pairs, cells)) for text in arguments.hand]
        named = [cell for cell, _ in hands]
        if len(set(named)) != len(named):
            raise LeakageError(f"--hand names a cell twice: {' '.join(arguments.hand)}")
        if arguments.bare and not arguments.driver:
            raise LeakageError("--bare needs --driver, the inverter that drives each input")
        if len(set(arguments.bare)) != len(arguments.bare):
            raise LeakageError(f"--bare names a cell twice: {' '.join(arguments.bare)}")
        bare = []
        if arguments.bare:
            driver = load_driver(arguments.driver, arguments.extracted, cells)
            bare = [prepare_bare(cell, arguments.extracted, cells, driver) for cell in arguments.bare]
        corners = list(ngspice.corners(arguments.limits).values())
        spice_options = ngspice.options(arguments.config)
        version = ngspice.version()
        runs = bench(pairs, arguments.extracted, arguments.run, cells, corners, spice_options, arguments.jobs,
                     bare=bare)
        largest = check_sums(runs)
        shown = [(*hand_state(runs, pairs, corners[0], hand), True) for hand in hands]
        shown = shown or [(*hand_state(runs, pairs, corners[0]), False)]
        context = {
            "command": " ".join(["python -m valley.leakage", *map(shlex.quote, argv)]),
            "version": version,
            "options": spice_options,
            "corners": corners,
            "netlists": {run.circuit.name: str(Path(arguments.extracted) / run.circuit.path.name)
                         for run in runs if run.kind in (None, FLIPFLOP)},
            "largest": largest,
            "bare": bare,
        }
        for entry in bare:
            for cell in (entry.cell, entry.driver.circuit.name):
                context["netlists"].setdefault(cell, str(Path(arguments.extracted) / f"{cell}.spice"))
        entries = [(run, state, hand_sum(run, state), chosen) for run, state, chosen in shown]
        write_text(arguments.out, report_text(pairs, runs, entries, context))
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
