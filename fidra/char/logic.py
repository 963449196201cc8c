import collections
import re
from dataclasses import dataclass
from pathlib import Path

from fidra.rules import RulesError, read_yaml


class LogicError(Exception):
    pass


# EXPRESSIONS

TOKENS = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


def tokens(text):
    found = []
    for name, constant, symbol in TOKENS.findall(text):
        if symbol and not symbol.isspace():
            found.append(symbol)
        elif name or constant:
            found.append(name or constant)
    return found


def evaluate(text, levels):
    """A Liberty function (! & * | + ^ and brackets) at the given pin levels, as 0 or 1."""
    words = tokens(text)
    position = 0

    def peek():
        return words[position] if position < len(words) else None

    def take():
        nonlocal position
        position += 1
        return words[position - 1]

    def either():
        value = both()
        while peek() in ("|", "+"):
            take()
            value |= both()
        return value

    def both():
        value = differ()
        while peek() in ("&", "*"):
            take()
            value &= differ()
        return value

    def differ():
        value = single()
        while peek() == "^":
            take()
            value ^= single()
        return value

    def single():
        word = take() if peek() is not None else None
        if word == "!":
            return 1 - single()
        if word == "(":
            value = either()
            if peek() != ")":
                raise LogicError(f"unbalanced brackets in '{text}'")
            take()
            return value
        if word in ("0", "1"):
            return int(word)
        if word is None or not re.fullmatch(r"[A-Za-z_]\w*", word):
            raise LogicError(f"can't read '{text}'")
        if word not in levels:
            raise LogicError(f"'{text}' names {word}, which is no pin or node of the cell")
        return levels[word]

    value = either()
    if position != len(words):
        raise LogicError(f"can't read '{text}' past '{' '.join(words[:position])}'")
    return value


# CELL DESCRIPTIONS

@dataclass
class Statetable:
    inputs: list
    node: str
    rows: list

    def text(self):
        return ", ".join(self.rows)

    def next(self, levels, node):
        for row in self.rows:
            parts = [part.split() for part in row.split(":")]
            if len(parts) != 3 or len(parts[0]) != len(self.inputs) or len(parts[1]) != 1 or len(parts[2]) != 1:
                raise LogicError(f"can't read the statetable row '{row}'")
            words = parts[0] + parts[1]
            values = [levels[name] for name in self.inputs] + [node]
            if all(word == "-" or {"L": 0, "H": 1}.get(word) == value for word, value in zip(words, values)):
                return {"L": 0, "H": 1, "N": node}[parts[2][0]]
        raise LogicError(f"no statetable row covers {levels} with {self.node} = {node}")


@dataclass
class FlipFlop:
    node: str
    clocked_on: str
    next_state: str


@dataclass
class Description:
    name: str
    inputs: list
    outputs: list
    functions: dict
    statetable: Statetable = None
    storage: str = None
    ff: FlipFlop = None
    stored: dict = None
    chain: float = None
    chain_net: str = None

    def node(self):
        return self.statetable.node if self.statetable else self.ff.node if self.ff else None

    def shown(self, vector, state):
        """Each output's level; None for all of them while a flip-flop holds no known value yet."""
        levels = dict(zip(self.inputs, vector))
        if self.node():
            if state is None:
                return dict.fromkeys(self.functions)
            levels[self.node()] = state
        return {pin: evaluate(text, levels) for pin, text in self.functions.items()}

    def settle(self, vector, state):
        """The stored value after the inputs take the vector; None where it is not set."""
        if self.ff:
            return state
        if not self.statetable:
            return None
        levels = dict(zip(self.inputs, vector))
        results = {self.statetable.next(levels, value) for value in (0, 1)}
        if len(results) == 1:
            return results.pop()
        return None if state is None else self.statetable.next(levels, state)

    def advance(self, vector, moved, state):
        """The stored value after the inputs move from vector to moved; a flip-flop takes its next state on the clock's
        rising edge, from the levels before it."""
        if not self.ff:
            return self.settle(moved, state)
        clock = self.inputs.index(self.ff.clocked_on)
        if vector[clock] == 0 and moved[clock] == 1:
            return evaluate(self.ff.next_state, dict(zip(self.inputs, vector)))
        return state


def read(path):
    path = Path(path)
    try:
        data = read_yaml(path)
    except RulesError as error:
        raise LogicError(str(error)) from None
    ports = data.get("ports") if isinstance(data, dict) else None
    if not isinstance(ports, dict):
        raise LogicError(f"{path} has no ports")
    inputs = [name for name, port in ports.items() if port.get("direction") == "input"]
    outputs = [name for name, port in ports.items() if port.get("direction") == "output"]
    functions = {}
    for name in outputs:
        text = ports[name].get("function") or ports[name].get("state_function")
        if not text:
            raise LogicError(f"{path}: output {name} has no function")
        functions[name] = str(text)
    table = None
    if "statetable" in data:
        entry = data["statetable"]
        try:
            table = Statetable(list(entry["inputs"]), str(entry["node"]), [str(row) for row in entry["table"]])
        except (KeyError, TypeError):
            raise LogicError(f"{path}: statetable needs inputs, node and table") from None
        if set(table.inputs) - set(inputs):
            raise LogicError(f"{path}: the statetable reads {table.inputs}, not all inputs of the cell")
    flop = None
    if "ff" in data:
        entry = data["ff"]
        try:
            flop = FlipFlop(str(entry["node"]), str(entry["clocked_on"]), str(entry["next_state"]))
        except (KeyError, TypeError):
            raise LogicError(f"{path}: ff needs node, clocked_on and next_state") from None
        if flop.clocked_on not in inputs:
            raise LogicError(f"{path}: ff is clocked on {flop.clocked_on}, which is no input of the cell")
        if table:
            raise LogicError(f"{path} has both a statetable and an ff")
    stored = data.get("stored")
    if flop and (not isinstance(stored, dict) or not stored or not all(isinstance(net, str) and net for net in stored.values())):
        raise LogicError(f"{path} names no stored net of each copy of its flip-flop")
    description = Description(str(data.get("name", path.stem)), inputs, outputs, functions, table, data.get("storage"), flop,
                              dict(stored) if flop else None)
    if flop:
        description.chain, description.chain_net, _ = chain(data, path)
    for vector in vectors(description):
        if flop:
            evaluate(flop.next_state, dict(zip(inputs, vector)))
        for state in states(description):
            description.shown(vector, state)
            if table:
                table.next(dict(zip(inputs, vector)), state)
    return description


def chain(data, path):
    """The slow corner's delay in s from D to the net that the last copy samples, as the YAML states it, that net and
    {copy: the net it samples}."""
    stored = data.get("stored") or {}
    sampled = data.get("sampled")
    if not isinstance(sampled, dict) or sorted(map(str, sampled)) != sorted(map(str, stored)) \
            or not all(isinstance(net, str) and net.strip() for net in sampled.values()):
        raise LogicError(f"{path} names no sampled net of each stored copy")
    order = data.get("order", list(stored))
    if not isinstance(order, list) or sorted(map(str, order)) != sorted(map(str, stored)):
        raise LogicError(f"{path}: order {order} does not list each stored copy once")
    delay = data.get("chain_ps")
    if isinstance(delay, bool) or not isinstance(delay, (int, float)) or not 0 <= delay < 1e5:
        raise LogicError(f"{path} states no chain_ps, the slow corner's delay from D to the last copy's sampled net")
    sampled = {str(copy): net.strip() for copy, net in sampled.items()}
    return delay * 1e-12, sampled[str(order[-1])], sampled


def vectors(description):
    count = len(description.inputs)
    return [tuple((number >> (count - 1 - bit)) & 1 for bit in range(count)) for number in range(2 ** count)]


def states(description):
    return (0, 1) if description.node() else (None,)


# ARCS

@dataclass(frozen=True)
class Event:
    """Pin `pin` moves from the state (vector, stored) and output `output` takes `edge`."""
    vector: tuple
    state: object
    pin: str
    output: str
    edge: int


def flip(description, vector, pin):
    index = description.inputs.index(pin)
    return vector[:index] + (1 - vector[index],) + vector[index + 1:]


def step(description, vector, state, pin):
    moved = flip(description, vector, pin)
    return moved, description.advance(vector, moved, state)


def starts(description):
    """The states at power-up: a statetable's where the inputs set it, a flip-flop's with its value not known yet."""
    found = [(vector, description.settle(vector, None)) for vector in vectors(description)]
    return [start for start in found if not description.statetable or start[1] is not None]


def reachable(description):
    """Every (vector, stored value) that a cell reaches from power-up, with its stored value known."""
    seen, queue = dict.fromkeys(starts(description)), collections.deque(starts(description))
    while queue:
        vector, state = queue.popleft()
        for pin in description.inputs:
            after = step(description, vector, state, pin)
            if after not in seen:
                seen[after] = None
                queue.append(after)
    return [(vector, state) for vector, state in seen if not description.ff or state is not None]


def events(description):
    """{(pin, output, edge): [events]} over every reachable state, in a fixed order."""
    found = collections.defaultdict(list)
    for vector, state in reachable(description):
        before = description.shown(vector, state)
        for pin in description.inputs:
            after = description.shown(*step(description, vector, state, pin))
            for output in description.outputs:
                if before[output] != after[output]:
                    found[pin, output, after[output]].append(Event(vector, state, pin, output, after[output]))
    return dict(found)


def path(description, start, goal):
    """The shortest list of pins to move, one at a time, from the state start to the state goal."""
    if start == goal:
        return []
    seen, queue = {start: None}, collections.deque([start])
    while queue:
        here = queue.popleft()
        for pin in description.inputs:
            there = step(description, *here, pin)
            if there in seen:
                continue
            seen[there] = (here, pin)
            if there == goal:
                moves = []
                while seen[there]:
                    there, moved = seen[there]
                    moves.append(moved)
                return moves[::-1]
            queue.append(there)
    raise LogicError(f"{description.name}: no way from {start} to {goal}")


def sense(description, found, pin, output):
    """positive_unate, negative_unate or non_unate, from the pin's moves that make each output edge."""
    index = description.inputs.index(pin)
    pin_rose = {edge: {event.vector[index] == 0 for event in found.get((pin, output, edge), [])} for edge in (0, 1)}
    if pin_rose[1] <= {True} and pin_rose[0] <= {False}:
        return "positive_unate"
    if pin_rose[1] <= {False} and pin_rose[0] <= {True}:
        return "negative_unate"
    return "non_unate"
