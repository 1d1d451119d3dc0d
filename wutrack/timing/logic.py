# Cell functions: Liberty expressions and state tables

import itertools
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*)|([01])|(.))")


class LogicError(Exception):
    pass


def parse(text):
    """A Liberty function as a nested tuple: ('not', x), ('and', x, y), ('or', x, y), ('xor', x, y), a name or 0/1."""
    tokens = []
    for match in TOKEN.finditer(text):
        name, constant, symbol = match.groups()
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("const", int(constant)))
        elif symbol and not symbol.isspace():
            tokens.append(("op", symbol))
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else ("end", None)

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def expression():
        left = term()
        while peek() in (("op", "|"), ("op", "+")):
            take()
            left = ("or", left, term())
        return left

    def term():
        left = exclusive()
        while peek() in (("op", "&"), ("op", "*")) or peek()[0] in ("name", "const") or peek() == ("op", "!") \
                or peek() == ("op", "("):
            if peek()[0] == "op" and peek()[1] in "&*":
                take()
            left = ("and", left, exclusive())
        return left

    def exclusive():
        left = factor()
        while peek() == ("op", "^"):
            take()
            left = ("xor", left, factor())
        return left

    def factor():
        kind, value = take() if position < len(tokens) else ("end", None)
        if kind == "op" and value == "!":
            node = ("not", factor())
        elif kind == "op" and value == "(":
            node = expression()
            if peek() != ("op", ")"):
                raise LogicError(f"unbalanced parentheses in {text!r}")
            take()
        elif kind == "name":
            node = value
        elif kind == "const":
            node = value
        else:
            raise LogicError(f"cannot read the function {text!r}")
        while peek() == ("op", "'"):
            take()
            node = ("not", node)
        return node

    if not tokens:
        raise LogicError("empty function")
    tree = expression()
    if position != len(tokens):
        raise LogicError(f"cannot read the function {text!r}")
    return tree


def names(tree):
    if isinstance(tree, str):
        return {tree}
    if isinstance(tree, int):
        return set()
    return set().union(*(names(part) for part in tree[1:]))


def evaluate(tree, levels):
    if isinstance(tree, int):
        return tree
    if isinstance(tree, str):
        if tree not in levels:
            raise LogicError(f"the function reads {tree}, which has no level")
        return levels[tree]
    operator, *parts = tree
    values = [evaluate(part, levels) for part in parts]
    if operator == "not":
        return 1 - values[0]
    if operator == "and":
        return values[0] & values[1]
    if operator == "or":
        return values[0] | values[1]
    return values[0] ^ values[1]


@dataclass
class Model:
    """Inputs, outputs and optional state nodes, each set by a state table of L, H, '-' and N entries.

    A single node is given as a name and a list of rows, and its state is 0 or 1. Several nodes are given
    as a tuple of names and a tuple of row lists, and the state is then a tuple of levels in that order.
    Each node's table reads the inputs and that node alone. legal, where given, is a function of the inputs
    that every input vector the cell may see satisfies (a dual-rail code, say).

    A rail is a single-track pin, listed among the inputs because the cell reads its level. The cell drives it to
    its function where three_state is false and leaves it to its keeper otherwise, and from outside it is only ever
    pulled low while the cell does not drive it. internal names pins such as a state node S that the rails'
    three_state reads."""
    name: str
    inputs: list
    outputs: dict
    node: object = ""
    table: object = field(default_factory=list)
    legal: str = ""
    rails: dict = field(default_factory=dict)
    internal: dict = field(default_factory=dict)

    def __post_init__(self):
        if isinstance(self.node, str):
            self.nodes = [self.node] if self.node else []
            tables = [list(self.table)] if self.node or self.table else []
        else:
            self.nodes = list(self.node)
            tables = [list(rows) for rows in self.table]
            if not self.nodes or len(tables) != len(self.nodes):
                raise LogicError(f"{self.name}: each state node needs its own state table")
        if len(set(self.nodes)) != len(self.nodes) or set(self.nodes) & set(self.inputs):
            raise LogicError(f"{self.name}: state nodes must differ from each other and from the inputs")
        if set(self.internal) & (set(self.inputs) | set(self.nodes) | set(self.outputs)):
            raise LogicError(f"{self.name}: internal pins must differ from the inputs, outputs and state nodes")
        allowed = set(self.inputs) | set(self.nodes)
        self.internal_trees = {pin: parse(text) for pin, text in self.internal.items()}
        for pin, tree in self.internal_trees.items():
            unknown = names(tree) - allowed
            if unknown:
                raise LogicError(f"{self.name}: internal pin {pin} reads {', '.join(sorted(unknown))}")
        allowed |= set(self.internal)
        self.trees = {pin: parse(text) for pin, text in self.outputs.items()}
        for pin, tree in self.trees.items():
            unknown = names(tree) - allowed
            if unknown:
                raise LogicError(f"{self.name}: output {pin} reads {', '.join(sorted(unknown))}")
        self.rail_trees = {}
        for rail, entry in self.rails.items():
            if rail not in self.inputs:
                raise LogicError(f"{self.name}: rail {rail} must also be an input, since the cell reads it")
            if not isinstance(entry, dict) or set(entry) != {"function", "three_state"}:
                raise LogicError(f"{self.name}: rail {rail} needs a function and a three_state, and nothing else")
            trees = (parse(entry["function"]), parse(entry["three_state"]))
            unknown = set().union(*map(names, trees)) - allowed
            if unknown:
                raise LogicError(f"{self.name}: rail {rail} reads {', '.join(sorted(unknown))}")
            self.rail_trees[rail] = trees
        self.tables = [self._read_table(rows) for rows in tables]
        if any(not rows for rows in self.tables) or len(self.tables) != len(self.nodes):
            raise LogicError(f"{self.name}: a state node needs a state table, and a table needs a node")
        self.rows = self.tables[0] if len(self.nodes) == 1 else []

        self.allowed = parse(self.legal) if self.legal else None
        if self.allowed is not None:
            unknown = names(self.allowed) - set(self.inputs)
            if unknown:
                raise LogicError(f"{self.name}: legal reads {', '.join(sorted(unknown))}, which are not inputs")
            if not any(self.is_legal(vector) for vector in every_vector(len(self.inputs))):
                raise LogicError(f"{self.name}: no input vector is legal")

    def _read_table(self, table):
        rows = []
        for row in table:
            parts = [part.split() for part in row.split(":")]
            if len(parts) != 3 or len(parts[0]) != len(self.inputs) or len(parts[1]) != 1 or len(parts[2]) != 1:
                raise LogicError(f"{self.name}: cannot read the state table row {row!r}")
            if any(word not in ("L", "H", "-") for word in parts[0] + parts[1]) or parts[2][0] not in ("L", "H", "N"):
                raise LogicError(f"{self.name}: the state table row {row!r} has an unknown entry")
            rows.append((parts[0], parts[1][0], parts[2][0]))
        return rows

    def is_legal(self, vector):
        return self.allowed is None or bool(evaluate(self.allowed, dict(zip(self.inputs, vector))))

    def vectors(self):
        """Every legal input vector."""
        return [vector for vector in every_vector(len(self.inputs)) if self.is_legal(vector)]

    @property
    def sequential(self):
        return bool(self.nodes)

    def next_state(self, vector, state):
        """The state after the inputs settle at vector, from state (None: unknown)."""
        if not self.sequential:
            return None
        if len(self.nodes) == 1:
            return self._next(self.tables[0], vector, state, self.node)
        levels = (None,) * len(self.nodes) if state is None else state
        after = tuple(self._next(rows, vector, level, node)
                      for rows, level, node in zip(self.tables, levels, self.nodes))
        return None if None in after else after

    def _next(self, rows, vector, state, node):
        for inputs, current, after in rows:
            if all(word == "-" or (word == "H") == bool(level) for word, level in zip(inputs, vector)) and \
                    (current == "-" or (state is not None and (current == "H") == bool(state))):
                return state if after == "N" else int(after == "H")
        raise LogicError(f"{self.name}: no state table row of {node} covers inputs {vector} in state {state}")

    def _known(self, vector, state):
        known = dict(zip(self.inputs, vector))
        if self.sequential:
            if state is None:
                return None
            known.update(zip(self.nodes, (state,) if len(self.nodes) == 1 else state))
        known.update({pin: evaluate(tree, known) for pin, tree in self.internal_trees.items()})
        return known

    def levels(self, vector, state):
        known = self._known(vector, state)
        if known is None:
            return None
        return {pin: evaluate(tree, known) for pin, tree in self.trees.items()}

    def internal_levels(self, vector, state):
        known = self._known(vector, state)
        return {pin: known[pin] for pin in self.internal}

    def driven(self, vector, state):
        """The level that the cell drives onto each rail, or None where it leaves the rail to its keeper."""
        known = self._known(vector, state)
        return {rail: None if evaluate(three_state, known) else evaluate(function, known)
                for rail, (function, three_state) in self.rail_trees.items()}

    def settle(self, vector, state):
        """Inputs and state once the cell has driven its own rails and its state has followed them."""
        vector = tuple(vector)
        for _ in range(2 * len(self.rails) + 2):
            state = self.next_state(vector, state)
            if not self.rails:
                return vector, state
            if self.sequential and state is None:
                raise LogicError(f"{self.name}: inputs {vector} leave the state unknown")
            moved = list(vector)
            for rail, level in self.driven(vector, state).items():
                if level is not None:
                    moved[self.inputs.index(rail)] = level
            if tuple(moved) == vector:
                return vector, state
            vector = tuple(moved)
        raise LogicError(f"{self.name}: the rails do not settle from {vector}")

    def moves(self, vector, state):
        """The single input edges that may follow a stable state: any plain input either way, and a rail falling
        while the cell leaves it to its keeper, as a receiver's acknowledge does."""
        driven = self.driven(vector, state) if self.rails else {}
        found = []
        for index, pin in enumerate(self.inputs):
            if pin in self.rails and (vector[index] == 0 or driven[pin] is not None):
                continue
            flipped = tuple(1 - level if i == index else level for i, level in enumerate(vector))
            if self.is_legal(flipped):
                found.append((index, flipped))
        return found

    def start(self):
        """Inputs all low, and the state they set; an error where they set none."""
        vector = (0,) * len(self.inputs)
        if not self.is_legal(vector):
            raise LogicError(f"{self.name}: all inputs low is not a legal vector")
        state = self.next_state(vector, None)
        if self.sequential and state is None:
            raise LogicError(f"{self.name}: all inputs low do not set the state")
        return self.settle(vector, state) if self.rails else (vector, state)

    def reachable(self):
        """Every stable (inputs, state) with the shortest input sequence of legal vectors that reaches it from
        the start."""
        start = self.start()
        paths = {start: [start[0]]}
        frontier = [start]
        while frontier:
            following = []
            for vector, state in frontier:
                for _, flipped in self.moves(vector, state):
                    reached = self.settle(flipped, state)
                    if reached not in paths:
                        paths[reached] = paths[(vector, state)] + [reached[0]]
                        following.append(reached)
            frontier = following
        return paths

    def arcs(self):
        """Single input edges to a legal vector that move an output: (input, output, rises, from (vector, state),
        path)."""
        found = []
        for (vector, state), path in sorted(self.reachable().items(), key=lambda item: (len(item[1]), item[0])):
            before = self.levels(vector, state)
            for index, flipped in self.moves(vector, state):
                pin = self.inputs[index]
                settled, after_state = self.settle(flipped, state)
                after = self.levels(settled, after_state)
                for output in self.outputs:
                    if before[output] != after[output]:
                        found.append(Arc(pin, output, bool(vector[index] == 0), bool(after[output]),
                                         vector, state, path))
                for rail in self.rails:
                    position = self.inputs.index(rail)
                    if rail != pin and vector[position] != settled[position]:
                        found.append(Arc(pin, rail, bool(vector[index] == 0), bool(settled[position]),
                                         vector, state, path))
        return found


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    input_rises: bool
    output_rises: bool
    vector: tuple
    state: object
    path: list

    @property
    def unate(self):
        return "positive_unate" if self.input_rises == self.output_rises else "negative_unate"


def load(path, name):
    """A cell's function file: inputs, outputs, optionally the legal input vectors and, for a cell with state,
    its node and state table ([state]), or one [[state]] entry for each of several nodes."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LogicError(f"{name}: cannot read {path}: {error}") from error
    try:
        state, legal = data.get("state", {}), data.get("legal", "")
        if not isinstance(legal, str):
            raise LogicError(f"{name}: legal in {path} must be a function of the inputs")
        rails, internal = dict(data.get("rails", {})), dict(data.get("internal", {}))
        if isinstance(state, list):
            return Model(name, list(data["inputs"]), dict(data["outputs"]),
                         tuple(entry["node"] for entry in state), tuple(list(entry["table"]) for entry in state), legal,
                         rails, internal)
        return Model(name, list(data["inputs"]), dict(data["outputs"]), state.get("node", ""),
                     list(state.get("table", [])), legal, rails, internal)
    except (KeyError, TypeError) as error:
        raise LogicError(f"{name}: {path} needs inputs and outputs ({error})") from error


def every_vector(count):
    return list(itertools.product((0, 1), repeat=count))
