# Wiring capacitance of extracted pins

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from valley import library
from valley.netlist import logical_lines

GROUND = ("0", "gnd")
VALUE = re.compile(r"^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?([a-z]*)$",
                   re.IGNORECASE)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}


class WiringError(Exception):
    pass


@dataclass
class Wiring:
    name: str
    ports: list
    capacitance: dict = field(default_factory=dict)

    def pins(self, names):
        """Wiring capacitance in farads of each named port."""
        missing = [name for name in names if name not in self.ports]
        if missing:
            raise WiringError(f"{self.name} has no pin {', '.join(missing)}")
        return {name: self.capacitance.get(name, 0.0) for name in names}


def value(text):
    """A SPICE number such as 1.2e-16, 0.12f or 0.12fF, in base units; None if it is not one."""
    match = VALUE.match(text)
    if not match:
        return None
    number = float(match.group(1))
    if match.group(2):
        number *= SCALES[match.group(2).lower()]
    return number


def _capacitor(path, number, words):
    if len(words) < 4:
        raise WiringError(f"{path}:{number}: capacitor {words[0]} needs two nets and a value")
    text = words[3]
    if text.lower().startswith("c="):
        text = text[2:]
    farads = value(text)
    if farads is None or farads < 0:
        raise WiringError(f"{path}:{number}: capacitor {words[0]} has no value in farads ({words[3]!r})")
    return words[1], words[2], farads


def parse(text, path="<netlist>", name=None):
    """The one subcircuit of an extracted netlist, with the capacitance on each of its nets."""
    found = []
    current = None
    for number, line in logical_lines(path, text, WiringError):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise WiringError(f"{path}:{number}: .subckt inside .subckt {current.name}")
            if len(words) < 2:
                raise WiringError(f"{path}:{number}: .subckt with no name")
            current = Wiring(words[1], words[2:])
            continue
        if keyword == ".ends":
            if current is None:
                raise WiringError(f"{path}:{number}: .ends with no .subckt")
            found.append(current)
            current = None
            continue
        if keyword[0] != "c":
            continue
        if current is None:
            raise WiringError(f"{path}:{number}: capacitor {words[0]} outside a .subckt")
        first, second, farads = _capacitor(path, number, words)

        # count a capacitor between two signal nets on both, and one to ground on its signal net only
        if first == second:
            continue
        for net in (first, second):
            if net.lower() not in GROUND:
                current.capacitance[net] = current.capacitance.get(net, 0.0) + farads

    if current is not None:
        raise WiringError(f"{path}: .subckt {current.name} has no .ends")
    if name is not None:
        found = [wiring for wiring in found if wiring.name == name]
        if not found:
            raise WiringError(f"{path}: no .subckt {name}")
    if len(found) != 1:
        raise WiringError(f"{path}: {len(found)} subcircuits, expected one")
    return found[0]


def read(path, name=None):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WiringError(f"{path}: cannot read: {error.strerror}") from None
    return parse(text, str(path), name)


def table(pins, columns):
    """Text table of pins by columns, each a (heading, {pin: farads}) pair, in fF."""
    headings = ["Pin"] + [heading for heading, _ in columns]
    rows = [[pin] + [f"{figures[pin] * 1e15:.3f}" for _, figures in columns] for pin in pins]
    widths = [max(len(row[i]) for row in [headings] + rows) for i in range(len(headings))]
    lines = ["  ".join(text.ljust(width) for text, width in zip(headings, widths)).rstrip()]
    lines += ["  ".join(text.rjust(width) if i else text.ljust(width) for i, (text, width)
                        in enumerate(zip(row, widths))).rstrip() for row in rows]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m valley.wiring",
                                     description="Print the wiring capacitance of a cell's input pins, "
                                                 "beside a kit cell's.")
    parser.add_argument("--cell", required=True, help="library cell name")
    parser.add_argument("--kit", help="kit cell to compare, such as sky130_fd_sc_hd__xor2_1")
    parser.add_argument("--library", default="cells/library.toml", help="library cell table")
    parser.add_argument("--extracted", default="build/extracted", help="folder of extracted netlists")
    arguments = parser.parse_args(argv)

    try:
        cells = library.load(arguments.library)
        if arguments.cell not in cells:
            raise WiringError(f"{arguments.cell} is not in {arguments.library}")
        pins = cells[arguments.cell].inputs
        if not pins:
            raise WiringError(f"{arguments.cell} has no input pins")
        columns = []
        for name in filter(None, (arguments.cell, arguments.kit)):
            wiring = read(Path(arguments.extracted) / f"{name}.spice", name)
            columns.append((name, wiring.pins(pins)))
    except (library.LibraryError, WiringError) as error:
        print(f"wiring: error: {error}", file=sys.stderr)
        return 1
    print(f"Wiring capacitance of the input pins (fF), from {arguments.extracted}")
    print(table(pins, columns))
    return 0


if __name__ == "__main__":
    sys.exit(main())
