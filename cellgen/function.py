import itertools
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "cells" / "functions.toml"
KINDS = ("threshold", "logic")
EDGES = (("rise", 0, 1), ("fall", 1, 0))
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class FunctionError(ValueError):
    pass


# expressions, in Liberty's syntax: ! and ' invert, then ^, then & * or a space, then | +

def _tokens(text):
    tokens = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        name, constant, symbol = match.groups()
        if symbol is not None and symbol not in "!'^&*|+()":
            raise FunctionError(f"unexpected {symbol!r} in {text!r}")
        tokens.append(("name", name) if name else ("constant", int(constant)) if constant else ("symbol", symbol))
        position = match.end()
    return tokens


class _Parser:
    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def take(self):
        token = self.peek()
        if token[0] is None:
            raise FunctionError(f"{self.text!r} ends too early")
        self.position += 1
        return token

    def parse(self):
        if not self.tokens:
            raise FunctionError("empty expression")
        tree = self.sum()
        if self.position != len(self.tokens):
            raise FunctionError(f"unexpected {self.peek()[1]!r} in {self.text!r}")
        return tree

    def sum(self):
        terms = [self.product()]
        while self.peek() in (("symbol", "|"), ("symbol", "+")):
            self.take()
            terms.append(self.product())
        return terms[0] if len(terms) == 1 else ("or", terms)

    def product(self):
        factors = [self.parity()]
        while True:
            kind, value = self.peek()
            if kind == "symbol" and value in "&*":
                self.take()
            elif not (kind in ("name", "constant") or (kind == "symbol" and value in "!(")):
                break
            factors.append(self.parity())
        return factors[0] if len(factors) == 1 else ("and", factors)

    def parity(self):
        operands = [self.unary()]
        while self.peek() == ("symbol", "^"):
            self.take()
            operands.append(self.unary())
        return operands[0] if len(operands) == 1 else ("xor", operands)

    def unary(self):
        if self.peek() == ("symbol", "!"):
            self.take()
            return ("not", self.unary())
        tree = self.primary()
        while self.peek() == ("symbol", "'"):
            self.take()
            tree = ("not", tree)
        return tree

    def primary(self):
        kind, value = self.take()
        if kind in ("name", "constant"):
            return (kind, value)
        if value == "(":
            tree = self.sum()
            if self.take() != ("symbol", ")"):
                raise FunctionError(f"unbalanced parentheses in {self.text!r}")
            return tree
        raise FunctionError(f"unexpected {value!r} in {self.text!r}")


def parse(text):
    return _Parser(text).parse()


def names(tree):
    kind, value = tree
    if kind == "name":
        return {value}
    if kind == "constant":
        return set()
    if kind == "not":
        return names(value)
    return set().union(*(names(part) for part in value))


def evaluate(tree, levels):
    kind, value = tree
    if kind == "name":
        return levels[value]
    if kind == "constant":
        return value
    if kind == "not":
        return 1 - evaluate(value, levels)
    parts = [evaluate(part, levels) for part in value]
    if kind == "and":
        return int(all(parts))
    if kind == "or":
        return int(any(parts))
    return sum(parts) % 2


# cell behaviour

@dataclass(frozen=True)
class CellFunction:
    name: str
    kind: str
    expression: str
    inputs: tuple
    output: str
    tree: tuple

    def resolved(self, levels):
        value = evaluate(self.tree, levels)
        if self.kind == "logic" or value:
            return value
        return 0 if not any(levels.values()) else None

    def next_state(self, levels, previous):
        value = self.resolved(levels)
        return previous if value is None else value


def make_function(name, kind, expression, inputs, output):
    if kind not in KINDS:
        raise FunctionError(f"{name}: unknown kind {kind!r}; known: {', '.join(KINDS)}")
    try:
        tree = parse(expression)
    except FunctionError as error:
        raise FunctionError(f"{name}: {error}") from None
    inputs = tuple(inputs)
    used = names(tree)
    unknown = sorted(used - set(inputs) - {output})
    if output in used:
        raise FunctionError(f"{name}: the {kind} function {expression!r} reads the output {output}")
    if unknown:
        raise FunctionError(f"{name}: {', '.join(unknown)} in {expression!r} is not an input"
                            f" (inputs: {' '.join(inputs)})")
    unused = [pin for pin in inputs if pin not in used]
    if unused:
        raise FunctionError(f"{name}: input {', '.join(unused)} does not appear in {expression!r}")
    function = CellFunction(name, kind, expression, inputs, output, tree)
    if kind == "threshold":
        if evaluate(tree, {pin: 0 for pin in inputs}):
            raise FunctionError(f"{name}: the set function {expression!r} is true with every input low")
        if not evaluate(tree, {pin: 1 for pin in inputs}):
            raise FunctionError(f"{name}: the set function {expression!r} is false with every input high")
    return function


def load_table(path=TABLE):
    path = Path(path)
    if not path.is_file():
        raise FunctionError(f"function table not found: {path}")
    try:
        with path.open("rb") as handle:
            table = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise FunctionError(f"{path}: {error}") from None
    entries = {}
    for name, entry in table.items():
        if not isinstance(entry, dict):
            raise FunctionError(f"{path}: {name} is not a table")
        keys = sorted(entry)
        if len(keys) != 1 or keys[0] not in KINDS:
            raise FunctionError(f"{path}: {name} needs exactly one of {', '.join(KINDS)}, has {keys}")
        if not isinstance(entry[keys[0]], str):
            raise FunctionError(f"{path}: {name}: {keys[0]} is not a string")
        entries[name] = (keys[0], entry[keys[0]])
    return entries


def cell_function(name, inputs, output, path=TABLE):
    entries = load_table(path)
    if name not in entries:
        raise FunctionError(f"{name} has no entry in {path}")
    kind, expression = entries[name]
    return make_function(name, kind, expression, inputs, output)


# arcs

@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    edge: str
    start: tuple
    side: tuple = ()

    def level(self, pin):
        return dict(self.start)[pin]

    @property
    def input_edge(self):
        return "rise" if self.level(self.pin) == 0 else "fall"

    @property
    def sense(self):
        return "positive_unate" if self.input_edge == self.edge else "negative_unate"

    @property
    def side_state(self):
        return tuple((pin, 1 - level if pin in self.side else level)
                     for pin, level in self.start if pin != self.pin)

    @property
    def name(self):
        state = " ".join(f"{pin}={level}" for pin, level in self.side_state)
        return f"{self.pin}->{self.output} {self.edge}" + (f" ({state})" if state else "")


def _vectors(inputs):
    for values in itertools.product((0, 1), repeat=len(inputs)):
        yield dict(zip(inputs, values))


def _holds(function, start, ready, value):
    # the side inputs move together, so every mix of old and new levels must hold
    moving = [pin for pin in function.inputs if start[pin] != ready[pin]]
    for values in itertools.product((0, 1), repeat=len(moving)):
        levels = dict(start, **dict(zip(moving, values)))
        if function.next_state(levels, value) != value:
            return False
    return True


def _start(function, ready, value):
    # the nearest input state that fixes the output, reached without moving it
    found = []
    for levels in _vectors(function.inputs):
        if function.resolved(levels) == value and _holds(function, levels, ready, value):
            distance = sum(levels[pin] != ready[pin] for pin in function.inputs)
            found.append((distance, tuple(levels[pin] for pin in function.inputs), levels))
    return min(found, key=lambda item: item[:2])[2] if found else None


def arcs(function):
    found = []
    for pin in function.inputs:
        others = [other for other in function.inputs if other != pin]
        for edge, before, after in EDGES:
            for level in (0, 1):
                for side in _vectors(others):
                    ready = dict(side, **{pin: level})
                    moved = dict(side, **{pin: 1 - level})
                    if function.next_state(ready, before) != before:
                        continue
                    if function.next_state(moved, before) != after:
                        continue
                    start = _start(function, ready, before)
                    if start is None:
                        state = " ".join(f"{name}={ready[name]}" for name in function.inputs)
                        raise FunctionError(f"{function.name}: {pin} {edge} arc from {state} has no"
                                            f" start that sets {function.output}={before} and holds it"
                                            " while the side inputs move together")
                    toggled = tuple(name for name in others if start[name] != ready[name])
                    found.append(Arc(pin, function.output, edge,
                                     tuple((name, start[name]) for name in function.inputs), toggled))
    return found
