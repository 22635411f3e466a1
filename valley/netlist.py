# SPICE subcircuit reader

import re
from dataclasses import dataclass, field
from pathlib import Path

from valley.tech import rule

PREFIX = "sky130_fd_pr__"
MODELS = {
    "nfet_01v8": "n",
    "special_nfet_01v8": "n",
    "pfet_01v8_hvt": "p",
}
SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")
BODY = {"n": "VNB", "p": "VPB"}
NUMBER = re.compile(r"^[0-9]*\.?[0-9]+(e[-+]?[0-9]+)?$", re.IGNORECASE)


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


def _logical_lines(path, text):
    # join continuation lines and keep the first physical line number
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if "$" in stripped:
            stripped = stripped.split("$", 1)[0].strip()
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
            continue
        lines.append((number, stripped))
    return lines


def _parameter(path, number, name, words, key):
    for word in words:
        if "=" not in word:
            continue
        left, right = word.split("=", 1)
        if left.lower() == key:
            if not NUMBER.match(right):
                raise NetlistError(f"{path}:{number}: device {name}: {key}={right} is not a plain number in um")
            return float(right)
    raise NetlistError(f"{path}:{number}: device {name} has no {key}=")


def _device(path, number, line):
    words = line.split()
    name = words[0]
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) != 5:
        raise NetlistError(f"{path}:{number}: device {name}: expected d g s b model, found {' '.join(positional)!r}")
    d, g, s, b, model = positional
    short = model[len(PREFIX):] if model.startswith(PREFIX) else None
    if short not in MODELS:
        known = ", ".join(PREFIX + m for m in MODELS)
        raise NetlistError(f"{path}:{number}: device {name}: unknown model {model} (known: {known})")
    for word in words[1:]:
        if "=" in word and word.split("=", 1)[0].lower() not in ("w", "l"):
            raise NetlistError(f"{path}:{number}: device {name}: unsupported parameter {word}")
    w = _parameter(path, number, name, words, "w")
    l = _parameter(path, number, name, words, "l")
    return Device(name, short, d, g, s, b, w, l), number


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
    if device.b != BODY[device.kind]:
        raise NetlistError(f"{where}: body is {device.b}, a {device.kind} device has body {BODY[device.kind]}")


def read(path, name):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise NetlistError(f"{path}: not UTF-8 text (byte {error.start})") from None
    cells = {}
    current = None
    for number, line in _logical_lines(path, text):
        word = line.split()[0].lower()
        if word == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}:{number}: .subckt inside .subckt {current.name}")
            parts = line.split()
            if len(parts) < 2:
                raise NetlistError(f"{path}:{number}: .subckt without a name")
            current = Cell(parts[1], parts[2:], source=str(path))
            cells[current.name] = current
        elif word == ".ends":
            if current is None:
                raise NetlistError(f"{path}:{number}: .ends without .subckt")
            current = None
        elif word[0] in "xm":
            if current is None:
                raise NetlistError(f"{path}:{number}: device outside a .subckt")
            device, where = _device(path, number, line)
            _check_device(path, where, device)
            current.devices.append(device)
        elif word.startswith("."):
            continue
        else:
            raise NetlistError(f"{path}:{number}: cannot read {line!r}")
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current.name} has no .ends")
    if name not in cells:
        found = ", ".join(sorted(cells)) or "none"
        raise NetlistError(f"{path}: no subcircuit named {name} (found: {found})")
    cell = cells[name]
    missing = [supply for supply in SUPPLIES if supply not in cell.ports]
    if missing:
        raise NetlistError(f"{path}: {name} lacks the supply ports {' '.join(missing)}")
    if len(set(cell.ports)) != len(cell.ports):
        raise NetlistError(f"{path}: {name} names a port twice")
    names = [device.name for device in cell.devices]
    if len(set(names)) != len(names):
        raise NetlistError(f"{path}: {name} names a device twice")
    return cell
