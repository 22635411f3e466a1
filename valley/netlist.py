# SPICE subcircuit reader

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from valley import switch
from valley.tech import (GRID, MOST_FINGERS, TEMPLATE, drawable, finger_count, grid_units, nearest_drawable, row_units,
                         rule)

PREFIX = "sky130_fd_pr__"
MODELS = {
    "nfet_01v8": "n",
    "special_nfet_01v8": "n",
    "pfet_01v8_hvt": "p",
}
SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")
SUPPLY_SPELLING = {supply.lower(): supply for supply in SUPPLIES}
BODY = {"n": "VNB", "p": "VPB"}
NUMBER = re.compile(r"^[0-9]*\.?[0-9]+(e[-+]?[0-9]+)?$", re.IGNORECASE)
LEAST_DIMENSION = 0.001

# Cut a line at ';' anywhere but at '$' only at its start or after a blank, as ngspice-45 does. It keeps a
# '$' inside a word, so a value such as l=0.15$w=0.64 stops its simulation.
COMMENT = re.compile(r";|(?<!\S)\$")


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float
    origin: str = None

    @property
    def kind(self):
        return MODELS[self.model]


@dataclass
class Cell:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    source: str = ""

    @property
    def signal_ports(self):
        return [port for port in self.ports if port not in SUPPLIES]


def logical_lines(path, text, error=None):
    """Lines of a SPICE file with continuations joined, each with its first physical line number."""
    error = error or NetlistError
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = COMMENT.split(raw, 1)[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise error(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
            continue
        lines.append((number, stripped))
    return lines


def _parameter(path, number, name, words, key, usual):
    for word in words:
        if "=" not in word:
            continue
        left, right = word.split("=", 1)
        if left.lower() != key:
            continue
        if not NUMBER.match(right):
            hint = "; a '$' starts a comment only at the start of a line or after a blank" if "$" in right else ""
            raise NetlistError(f"{path}:{number}: device {name}: {key}={right} is not a plain number in um{hint}")
        value = float(right)

        # refuse a value under 0.001 um, which can only be one given in metres
        if value < LEAST_DIMENSION:
            raise NetlistError(f"{path}:{number}: device {name}: {word} reads as {value:g} um; "
                               f"widths and lengths are given in um ({usual})")
        return value
    raise NetlistError(f"{path}:{number}: device {name} has no {key}=")


def _spell(spellings, net):
    # give each net one spelling, the first one met unless it is a supply
    return spellings.setdefault(net.lower(), SUPPLY_SPELLING.get(net.lower(), net))


def _known_models():
    return ", ".join(PREFIX + model for model in MODELS)


def _instance(path, number, name, positional, subcircuits):
    # take an X line as an instance where it ends in a subcircuit of the file or names no transistor model
    last = positional[-1] if positional else ""
    flat = f"and hierarchy is not read; write the cell flat, in transistors of the known models ({_known_models()})"
    if last.lower() in subcircuits:
        defined, line = subcircuits[last.lower()]
        raise NetlistError(f"{path}:{number}: {name} is an instance of subcircuit {defined} (line {line}), {flat}")
    if last and not any(word.lower().startswith(PREFIX) for word in positional):
        raise NetlistError(f"{path}:{number}: {name} reads as an instance of subcircuit {last}, which is no "
                           f"transistor model and is not defined in this file, {flat}")


def _device(path, number, line, spellings, subcircuits):
    words = line.split()
    name = words[0]
    positional = [word for word in words[1:] if "=" not in word]
    if name[0] in "xX":
        _instance(path, number, name, positional, subcircuits)
    if len(positional) != 5:
        raise NetlistError(f"{path}:{number}: device {name}: expected d g s b model, found {' '.join(positional)!r}")
    model = positional[4]
    short = model[len(PREFIX):].lower() if model.lower().startswith(PREFIX) else None
    if short not in MODELS:
        raise NetlistError(f"{path}:{number}: device {name}: unknown model {model} (known: {_known_models()})")
    d, g, s, b = (_spell(spellings, net) for net in positional[:4])
    given = {}
    for word in words[1:]:
        if "=" not in word:
            continue
        key = word.split("=", 1)[0].lower()
        if key not in ("w", "l"):
            raise NetlistError(f"{path}:{number}: device {name}: unsupported parameter {word}")

        # refuse a parameter given twice, which ngspice would take at its last value
        if key in given:
            raise NetlistError(f"{path}:{number}: device {name} gives {key} twice ({given[key]} and {word}); "
                               "ngspice takes the last, so give each parameter once")
        given[key] = word
    least = rule("device.w_special") if short == "special_nfet_01v8" else rule("device.w")
    w = _parameter(path, number, name, words, "w", f"W from {least} um")
    l = _parameter(path, number, name, words, "l", f"L = {rule('device.l')} um")
    return Device(name, short, d, g, s, b, w, l), number


def _off_grid(w):
    return abs(grid_units(w) * GRID - w) > 1e-9


def _check_device(path, number, device):
    where = f"{path}:{number}: device {device.name}"
    if abs(device.l - rule("device.l")) > 1e-9:
        raise NetlistError(f"{where}: L = {device.l} um, every device has L = {rule('device.l')} um")
    least = rule("device.w")
    special = rule("device.w_special")
    if device.model == "special_nfet_01v8":
        if device.w < special - 1e-9:
            raise NetlistError(f"{where}: W = {device.w} um is under the {special} um minimum of special_nfet_01v8")
        if device.w >= least - 1e-9:
            raise NetlistError(f"{where}: W = {device.w} um is nfet_01v8 from {least} um up; special_nfet_01v8 is only below it")
    elif device.w < least - 1e-9:
        hint = ""
        if device.kind == "n" and device.w >= special - 1e-9:
            hint = f"; from {special} to {least} um the kit's device is special_nfet_01v8"
        raise NetlistError(f"{where}: W = {device.w} um is under the {least} um minimum of {device.model}{hint}")

    # refuse a W off the grid, which the layout cannot draw exactly whole or in fingers
    if _off_grid(device.w):
        steps = math.floor(device.w / GRID)
        below, above = round(steps * GRID, 3), round((steps + 1) * GRID, 3)
        raise NetlistError(f"{where}: W = {device.w} um is off the {GRID} um grid of the layout; "
                           f"give one of the nearest widths on it, {below:g} or {above:g} um")
    if device.b != BODY[device.kind]:
        raise NetlistError(f"{where}: body is {device.b}, a {device.kind} device has body {BODY[device.kind]}")
    if device.s == device.d:
        raise NetlistError(f"{where}: source and drain are both on net {device.s}")


def read(path, name):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise NetlistError(f"{path}: not UTF-8 text (byte {error.start})") from None
    lines_read = logical_lines(path, text)

    # find every subcircuit first, so that an instance of one defined further on is known
    subcircuits = {}
    for number, line in lines_read:
        parts = line.split()
        if parts[0].lower() == ".subckt" and len(parts) > 1:
            subcircuits.setdefault(parts[1].lower(), (parts[1], number))

    # key subcircuits by their name in lower case, as SPICE ignores case
    cells = {}
    starts = {}
    places = {}
    current = None
    for number, line in lines_read:
        word = line.split()[0].lower()
        if word == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}:{number}: .subckt inside .subckt {current.name}")
            parts = line.split()
            if len(parts) < 2:
                raise NetlistError(f"{path}:{number}: .subckt without a name")
            key = parts[1].lower()
            if key in cells:
                first, at = subcircuits[key]
                spelt = "" if first == parts[1] else f", as {first} and {parts[1]}"
                raise NetlistError(f"{path}:{number}: subcircuit {first} is defined twice (lines {at} and "
                                   f"{number}{spelt}); ngspice keeps the first and ignores the second, so remove one")

            # spell the supplies as the library does and every other port as written
            ports = [SUPPLY_SPELLING.get(port.lower(), port) for port in parts[2:]]
            current = Cell(parts[1], ports, source=str(path))
            cells[key] = current
            starts[key] = (number, parts[2:])
            places[key] = lines = {}
            spellings = {}
            for port in ports:
                spellings.setdefault(port.lower(), port)
        elif word == ".ends":
            if current is None:
                raise NetlistError(f"{path}:{number}: .ends without .subckt")
            current = None
        elif word[0] in "xm":
            if current is None:
                raise NetlistError(f"{path}:{number}: device outside a .subckt")
            device, where = _device(path, number, line, spellings, subcircuits)
            _check_device(path, where, device)

            # compare device names without case
            key = device.name.lower()
            if key in lines:
                first, at = lines[key]
                spelt = "" if first == device.name else f", as {first} and {device.name}"
                raise NetlistError(f"{path}:{where}: {current.name} names device {first} twice "
                                   f"(lines {at} and {where}{spelt})")
            lines[key] = (device.name, where)
            current.devices.append(device)
        elif word.startswith("."):
            raise NetlistError(f"{path}:{number}: {line.split()[0]} is not read; "
                               "a cell netlist holds only .subckt, device lines and .ends")
        else:
            raise NetlistError(f"{path}:{number}: cannot read {line!r}")
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current.name} has no .ends")
    key = name.lower()
    if key not in cells:
        found = ", ".join(sorted(cell.name for cell in cells.values())) or "none"
        raise NetlistError(f"{path}: no subcircuit named {name} (found: {found})")
    cell = cells[key]
    missing = [supply for supply in SUPPLIES if supply not in cell.ports]
    if missing:
        raise NetlistError(f"{path}: {cell.name} lacks the supply ports {' '.join(missing)}")

    # compare ports without case
    number, written = starts[key]
    seen = {}
    for port in written:
        if port.lower() in seen:
            first = seen[port.lower()]
            spelt = "" if first == port else f" (as {first} and {port})"
            raise NetlistError(f"{path}:{number}: {cell.name} names port {first} twice{spelt}")
        seen[port.lower()] = port

    # require a driver on every gate net
    driven = set(cell.ports) | {net for device in cell.devices for net in (device.s, device.d)}
    for device in cell.devices:
        if device.g not in driven:
            _, where = places[key][device.name.lower()]
            raise NetlistError(f"{path}:{where}: {cell.name}: net {device.g} drives the gate of device {device.name} "
                               "but no port, supply, source or drain drives it")
    return cell


def series_nets(cell):
    """Inner nets of series stacks: two sources or drains of one row, and nothing else."""
    count = {}
    kinds = {}
    gates = {device.g for device in cell.devices}
    for device in cell.devices:
        for net in (device.d, device.s):
            count[net] = count.get(net, 0) + 1
            kinds.setdefault(net, set()).add(device.kind)
    ports = set(cell.ports)
    return {net for net, number in count.items()
            if number == 2 and len(kinds[net]) == 1 and net not in gates and net not in ports}


def _pins(cell, role, pins, default):
    if pins is None:
        return list(default)
    wrong = NetlistError(f"{cell.name}: {role} pins must be a list of pin names, not {pins!r}")
    if isinstance(pins, str):
        raise wrong
    try:
        pins = list(pins)
    except TypeError:
        raise wrong from None
    if not all(isinstance(pin, str) for pin in pins):
        raise wrong
    for pin in pins:
        if pin not in cell.signal_ports:
            raise NetlistError(f"{cell.name}: {role} pin {pin} is not a signal port "
                               f"(signal ports: {', '.join(cell.signal_ports) or 'none'})")
        if pins.count(pin) > 1:
            raise NetlistError(f"{cell.name}: {role} pin {pin} is listed twice")
    return pins


def _across(cell, net):
    # each device with the net on its source or drain, and the net at its other end
    for device in cell.devices:
        if net in (device.s, device.d):
            yield device, device.d if net == device.s else device.s


def _check_stage(cell, output):
    gates = {}
    for device in cell.devices:
        gates.setdefault(device.g, device.name)
    ports = set(cell.ports)
    where = f"{cell.name}: output {output}"

    # walk the channel-connected nets of the output
    reached = {}
    nets = [output]
    seen = {output}
    while nets:
        net = nets.pop(0)
        for device, other in _across(cell, net):
            if other in SUPPLIES:
                if (other, device.kind) not in (("VPWR", "p"), ("VGND", "n")):
                    raise NetlistError(f"{where} reaches {other} through {device.kind} device {device.name}; "
                                       "an output stage reaches VPWR through p devices and VGND through n devices")
                reached.setdefault(other, device.name)
                continue
            if other in seen:
                continue
            if other in ports:
                raise NetlistError(f"{where} reaches net {other} through device {device.name}; "
                                   f"{other} is a port, and the inner nets of an output stage are private")
            if other in gates:
                raise NetlistError(f"{where} reaches net {other} through device {device.name}; "
                                   f"{other} is the gate of device {gates[other]}, "
                                   "and the inner nets of an output stage are private")
            seen.add(other)
            nets.append(other)

    # require both supplies
    if not reached:
        raise NetlistError(f"{where} is on the source or drain of no device that reaches VPWR or VGND; "
                           "an output is driven by a static stage")
    for supply, kind in (("VPWR", "p"), ("VGND", "n")):
        if supply not in reached:
            (other, device), = reached.items()
            raise NetlistError(f"{where} reaches {other} through device {device} and {supply} through no "
                               f"{kind} device; an output is driven by a static stage")


def _stage_driven(cell, port, ports, gates):
    # walk the private nets from the port until a device reaches VPWR or VGND
    nets = [port]
    seen = {port}
    while nets:
        net = nets.pop(0)
        for device, other in _across(cell, net):
            if other in ("VPWR", "VGND"):
                return True
            if other not in seen and other not in ports and other not in gates:
                seen.add(other)
                nets.append(other)
    return False


def default_pins(cell):
    """Inputs and outputs of a cell without pin lists: a port that a static stage drives is an output."""
    ports = set(cell.ports)
    gates = {device.g for device in cell.devices}
    outputs = [port for port in cell.signal_ports if _stage_driven(cell, port, ports, gates)]
    return [port for port in cell.signal_ports if port not in outputs], outputs


def _nearest_text(widths):
    found = [f"{w:g}" for w in widths if w is not None]
    if not found:
        return "no width can be drawn in it"
    if len(found) == 1:
        return f"the nearest drawable width is {found[0]} um"
    return f"the nearest drawable widths are {found[0]} and {found[1]} um"


def check_widths(cell, template=TEMPLATE):
    """Refuse a device whose W the folder cannot draw in its row, naming the nearest drawable widths."""
    least = rule("device.w")
    for device in cell.devices:
        special = device.model == "special_nfet_01v8"
        if finger_count(device.kind, device.w, template, special) is not None:
            continue
        row = f"{row_units(device.kind, template) * GRID:g} um {device.kind} row"
        below, above = nearest_drawable(device.kind, device.w, template, special)
        ranges = drawable(device.kind, template)

        # name the limit that W breaks
        if _off_grid(device.w) and device.w <= row_units(device.kind, template) * GRID + 1e-9:
            reason = f"is off the {GRID} um grid"
        elif special:
            reason = f"cannot be drawn in the {row}, and special_nfet_01v8 is never folded"
        elif ranges and device.w > ranges[-1][1]:
            reason = (f"cannot be drawn in the {row}, whole or in at most {MOST_FINGERS} fingers "
                      f"of at least {least:g} um")
        elif below is not None and above is not None and grid_units(above) - grid_units(below) == 1:
            reason = f"is wider than the {row} and off the {GRID} um grid, so it cannot be split into fingers"
        else:
            reason = f"cannot be drawn in the {row}, whole or in fingers of at least {least:g} um"
        nearest = _nearest_text((below, above))
        named = f"{cell.name}: device {device.name} ({device.model}, W = {device.w} um)"
        raise NetlistError(f"{named} {reason}; {nearest}")


def check_convention(cell, inputs=None, outputs=None, template=TEMPLATE):
    check_widths(cell, template)

    reason = "" if inputs is not None else " (a port that no static stage drives is taken as an input)"
    inputs = _pins(cell, "input", inputs, default_pins(cell)[0])
    outputs = _pins(cell, "output", outputs, [pin for pin in cell.signal_ports if pin not in inputs])

    # every signal port is an input or an output
    for pin in inputs:
        if pin in outputs:
            raise NetlistError(f"{cell.name}: pin {pin} is listed as an input and as an output")
    for pin in cell.signal_ports:
        if pin not in inputs and pin not in outputs:
            raise NetlistError(f"{cell.name}: signal port {pin} is neither an input nor an output")

    # input pins drive gates only
    for pin in inputs:
        for device in cell.devices:
            if pin in (device.s, device.d):
                raise NetlistError(f"{cell.name}: input pin {pin} is on the source or drain of device "
                                   f"{device.name}; input pins drive gates only{reason}")

    for output in outputs:
        _check_stage(cell, output)

    # every net that drives a gate or a port settles strong in every input state
    try:
        switch.check(cell, inputs, outputs)
    except switch.SwitchError as error:
        raise NetlistError(str(error)) from None
