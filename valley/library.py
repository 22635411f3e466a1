# Library cell table

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from valley.logic import Expression, LogicError

ROLES = ("logic", "tap")
KEYS = {"role", "description", "function"}


class LibraryError(Exception):
    pass


@dataclass
class Cell:
    name: str
    role: str
    description: str
    functions: dict = field(default_factory=dict)

    @property
    def inputs(self):
        pins = set()
        for expression in self.functions.values():
            pins.update(expression.inputs)
        return sorted(pins)

    @property
    def outputs(self):
        return sorted(self.functions)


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
        if role == "logic" and not functions:
            raise LibraryError(f"{path}: {name} is a logic cell with no function")
        if role != "logic" and functions:
            raise LibraryError(f"{path}: {name} has role {role} and a function")
        try:
            parsed = {pin: Expression(text) for pin, text in functions.items()}
        except LogicError as error:
            raise LibraryError(f"{path}: {name}: {error}") from None
        overlap = set(parsed) & {pin for expression in parsed.values() for pin in expression.inputs}
        if overlap:
            raise LibraryError(f"{path}: {name}: pin {', '.join(sorted(overlap))} is both input and output")
        cells[name] = Cell(name, role, entry.get("description", ""), parsed)
    return cells
