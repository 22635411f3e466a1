# Boolean functions of library cells

import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|(.))")


class LogicError(Exception):
    pass


class Expression:
    """A Liberty function such as "!(A&B)", parsed once and evaluated by state."""

    def __init__(self, text):
        self.text = text
        self.tokens = self._tokens(text)
        self.position = 0
        self.tree = self._or()
        if self.position != len(self.tokens):
            raise LogicError(f"function {text!r}: unexpected {self.tokens[self.position][1]!r}")
        self.inputs = sorted(self._names(self.tree))

    def _tokens(self, text):
        tokens = []
        for match in TOKEN.finditer(text.rstrip()):
            name, symbol = match.groups()
            if name:
                tokens.append(("name", name))
            elif symbol in "!&|^()":
                tokens.append(("op", symbol))
            else:
                raise LogicError(f"function {text!r}: unknown symbol {symbol!r}")
        if not tokens:
            raise LogicError("function is empty")
        return tokens

    def _peek(self):
        return self.tokens[self.position][1] if self.position < len(self.tokens) else None

    def _take(self):
        if self.position >= len(self.tokens):
            raise LogicError(f"function {self.text!r}: ends too early")
        token = self.tokens[self.position]
        self.position += 1
        return token

    # parse by precedence: | then ^ then & then !
    def _or(self):
        node = self._xor()
        while self._peek() == "|":
            self._take()
            node = ("|", node, self._xor())
        return node

    def _xor(self):
        node = self._and()
        while self._peek() == "^":
            self._take()
            node = ("^", node, self._and())
        return node

    def _and(self):
        node = self._not()
        while self._peek() == "&":
            self._take()
            node = ("&", node, self._not())
        return node

    def _not(self):
        if self._peek() == "!":
            self._take()
            return ("!", self._not())
        kind, value = self._take()
        if kind == "name":
            return ("name", value)
        if value == "(":
            node = self._or()
            if self._take()[1] != ")":
                raise LogicError(f"function {self.text!r}: unbalanced parenthesis")
            return node
        raise LogicError(f"function {self.text!r}: unexpected {value!r}")

    def _names(self, node):
        if node[0] == "name":
            return {node[1]}
        return set().union(*(self._names(child) for child in node[1:]))

    def value(self, state):
        return self._evaluate(self.tree, state)

    def _evaluate(self, node, state):
        operator = node[0]
        if operator == "name":
            if node[1] not in state:
                raise LogicError(f"function {self.text!r}: no value for {node[1]}")
            return bool(state[node[1]])
        if operator == "!":
            return not self._evaluate(node[1], state)
        left = self._evaluate(node[1], state)
        right = self._evaluate(node[2], state)
        if operator == "&":
            return left and right
        if operator == "|":
            return left or right
        return left != right


def states(pins):
    """Every input state of pins, the first pin most significant."""
    for values in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, values))


def condition(state):
    """A Liberty when-string for a state, such as "A&!B"."""
    return "&".join(pin if value else f"!{pin}" for pin, value in state.items())


def sdf_condition(state):
    """The same state as a Verilog and SDF condition, such as "A == 1'b1 && B == 1'b0"."""
    return " && ".join(f"{pin} == 1'b{1 if value else 0}" for pin, value in state.items())


def arcs(function, inputs):
    """Each (pin, side state, output after the pin rises) where the pin switches the output."""
    found = []
    for pin in inputs:
        others = [other for other in inputs if other != pin]
        for side in states(others):
            low = function.value({**side, pin: 0})
            high = function.value({**side, pin: 1})
            if low != high:
                found.append((pin, side, high))
    return found


def sense(arc_list, pin):
    """Liberty timing sense of pin over its arcs."""
    outputs = {high for name, _, high in arc_list if name == pin}
    if outputs == {True}:
        return "positive_unate"
    if outputs == {False}:
        return "negative_unate"
    if outputs == {True, False}:
        return "non_unate"
    raise LogicError(f"pin {pin} switches no output")
