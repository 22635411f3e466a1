# Library cell table

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from valley.logic import Expression, LogicError

ROLES = ("logic", "tap", "fill")
KEYS = {"role", "description", "function", "flipflop", "passes"}
FLIPFLOP_PINS = ("clock", "data", "set", "reset", "output")
# what Q does while SET_B and RESET_B are both asserted, and after both are released at once
BOTH_ASSERTED = ("set", "reset")
RELEASED_TOGETHER = ("set", "reset", "race")


class LibraryError(Exception):
    pass


@dataclass
class Cell:
    name: str
    role: str
    description: str
    functions: dict = field(default_factory=dict)
    flipflop: dict = field(default_factory=dict)
    passes: int = None

    @property
    def inputs(self):
        if self.flipflop:
            return sorted(self.flipflop[pin] for pin in FLIPFLOP_PINS if pin != "output")
        pins = set()
        for expression in self.functions.values():
            pins.update(expression.inputs)
        return sorted(pins)

    @property
    def outputs(self):
        if self.flipflop:
            return [self.flipflop["output"]]
        return sorted(self.functions)

    @property
    def sequential(self):
        return bool(self.flipflop)


def _flipflop(path, name, entry):
    if not isinstance(entry, dict):
        raise LibraryError(f"{path}: {name}: flipflop is not a table")
    expected = set(FLIPFLOP_PINS) | {"both", "together"}
    unknown = set(entry) - expected
    missing = expected - set(entry)
    if unknown or missing:
        raise LibraryError(f"{path}: {name}: flipflop needs exactly the keys {', '.join(sorted(expected))}"
                           + (f"; unknown {', '.join(sorted(unknown))}" if unknown else "")
                           + (f"; missing {', '.join(sorted(missing))}" if missing else ""))
    pins = [entry[key] for key in FLIPFLOP_PINS]
    if not all(isinstance(pin, str) and pin for pin in pins) or len({pin.upper() for pin in pins}) != len(pins):
        raise LibraryError(f"{path}: {name}: flipflop pins must be five different names, not {pins}")
    if entry["both"] not in BOTH_ASSERTED:
        raise LibraryError(f"{path}: {name}: flipflop both = {entry['both']!r}; expected one of "
                           f"{', '.join(BOTH_ASSERTED)}")
    if entry["together"] not in RELEASED_TOGETHER:
        raise LibraryError(f"{path}: {name}: flipflop together = {entry['together']!r}; expected one of "
                           f"{', '.join(RELEASED_TOGETHER)}")
    return dict(entry)


def read_table(path, error=None):
    """A TOML file as a dict, or the given error naming the file."""
    error = error or LibraryError
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as problem:
        raise error(f"{path}: cannot read: {problem.strerror}") from None
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: {problem}") from None


def load(path="cells/library.toml"):
    path = Path(path)
    table = read_table(path)

    cells = {}
    for name, entry in table.items():
        if not isinstance(entry, dict):
            raise LibraryError(f"{path}: {name} is not a table")
        unknown = set(entry) - KEYS
        if unknown:
            raise LibraryError(f"{path}: {name} has unknown keys {', '.join(sorted(unknown))}")
        role = entry.get("role")
        if role not in ROLES:
            raise LibraryError(f"{path}: {name} has role {role!r}; expected one of {', '.join(ROLES)}")
        functions = entry.get("function", {})
        flipflop = _flipflop(path, name, entry["flipflop"]) if "flipflop" in entry else {}
        if functions and flipflop:
            raise LibraryError(f"{path}: {name} has both a function and a flipflop")
        if role == "logic" and not functions and not flipflop:
            raise LibraryError(f"{path}: {name} is a logic cell with no function or flipflop")
        if role != "logic" and (functions or flipflop):
            raise LibraryError(f"{path}: {name} has role {role} and a function")
        passes = entry.get("passes")
        if passes is not None and (not isinstance(passes, int) or isinstance(passes, bool) or passes < 1):
            raise LibraryError(f"{path}: {name}: passes must be a whole number of at least 1, not {passes!r}")
        try:
            parsed = {pin: Expression(text) for pin, text in functions.items()}
        except LogicError as error:
            raise LibraryError(f"{path}: {name}: {error}") from None
        overlap = set(parsed) & {pin for expression in parsed.values() for pin in expression.inputs}
        if overlap:
            raise LibraryError(f"{path}: {name}: pin {', '.join(sorted(overlap))} is both input and output")
        cells[name] = Cell(name, role, entry.get("description", ""), parsed, flipflop, passes)
    return cells


def modelled(cells, names, stage):
    """The named cells (every cell when none is named) that a views stage can model. A sequential cell is
    left out with a printed line while its timing model is not built, and naming one is an error."""
    named = list(names or [])
    sequential = [name for name in named if name in cells and cells[name].sequential]
    if sequential:
        raise LibraryError(f"{', '.join(sequential)}: {stage} does not model sequential cells yet")
    chosen = named or list(cells)
    for name in chosen:
        if name in cells and cells[name].sequential:
            print(f"{stage}: {name} left out: its sequential timing model is not built yet")
    return [name for name in chosen if not (name in cells and cells[name].sequential)]
