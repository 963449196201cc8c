import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from fidra.rules import RulesError, read_yaml

CLASSES = ("core", "spacer", "welltap", "tiehigh", "tielow")
DIRECTIONS = ("input", "output", "inout")
USES = ("signal", "clock", "power", "ground")


class DescriptionError(Exception):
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
                raise DescriptionError(f"unbalanced brackets in '{text}'")
            take()
            return value
        if word in ("0", "1"):
            return int(word)
        if word is None or not re.fullmatch(r"[A-Za-z_]\w*", word):
            raise DescriptionError(f"can't read '{text}'")
        if word not in levels:
            raise DescriptionError(f"'{text}' names {word}, which is no pin or node of the cell")
        return levels[word]

    value = either()
    if position != len(words):
        raise DescriptionError(f"can't read '{text}' past '{' '.join(words[:position])}'")
    return value


# DESCRIPTION

@dataclass
class Port:
    direction: str
    use: str = "signal"
    function: str = None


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
            words = parts[0] + parts[1]
            values = [levels[name] for name in self.inputs] + [node]
            if all(word == "-" or {"L": 0, "H": 1}.get(word) == value for word, value in zip(words, values)):
                return {"L": 0, "H": 1, "N": node}[parts[2][0]]
        raise DescriptionError(f"no statetable row covers {levels} with {self.node} = {node}")


@dataclass
class FlipFlop:
    node: str
    clocked_on: str
    next_state: str


@dataclass
class Description:
    """A cell's YAML, each field checked. Copies, sampled and closing nets are keyed by the copy's name."""
    name: str
    ports: dict
    kind: str = "core"
    function: str = None
    statetable: Statetable = None
    ff: FlipFlop = None
    storage: str = None
    stored: dict = None
    order: list = None
    sampled: dict = None
    closing: dict = None
    chain: float = None
    chain_net: str = None
    copies: dict = None
    shared: list = field(default_factory=list)
    strike_nodes: list = field(default_factory=list)

    @property
    def inputs(self):
        return [name for name, port in self.ports.items() if port.direction == "input"]

    @property
    def outputs(self):
        return [name for name, port in self.ports.items() if port.direction == "output"]

    @property
    def functions(self):
        return {name: self.ports[name].function for name in self.outputs if self.ports[name].function}

    def clocked(self):
        return bool(self.ff) or any(port.use == "clock" for port in self.ports.values())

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


def vectors(description):
    """Every input vector of the cell, in counting order."""
    count = len(description.inputs)
    return [tuple((number >> (count - 1 - bit)) & 1 for bit in range(count)) for number in range(2 ** count)]


# READING

def read(path):
    path = Path(path)
    try:
        data = read_yaml(path)
    except RulesError as error:
        raise DescriptionError(str(error)) from None
    return parse(data, path)


def text(value):
    return value.strip() if isinstance(value, str) and value.strip() else None


def nets(value):
    return isinstance(value, list) and all(text(net) for net in value)


def keyword(value, choices, owner, what):
    if value is None:
        raise DescriptionError(f"{owner} has no {what}")
    if not isinstance(value, str) or value not in choices:
        raise DescriptionError(f"{owner} has the unknown {what} {value!r}, not one of {', '.join(choices)}")
    return value


def by_copy(data, key, stored, path, what):
    """{copy: net} of a field keyed by the stored copies, each once."""
    entry = data.get(key)
    if not isinstance(entry, dict) or sorted(map(str, entry)) != sorted(stored) or not all(text(net) for net in entry.values()):
        raise DescriptionError(f"{path} names no {what} of each copy {', '.join(stored)} under {key}")
    return {str(copy): text(net) for copy, net in entry.items()}


def parse(data, path):
    """The description of the YAML mapping data, read from path."""
    path = Path(path)
    if not isinstance(data, dict):
        raise DescriptionError(f"{path} holds no mapping")
    name = data.get("name", path.stem)
    if not text(name):
        raise DescriptionError(f"{path} names no cell under name")

    # PORTS
    ports = data.get("ports")
    if not isinstance(ports, dict) or not ports:
        raise DescriptionError(f"{path} lists no ports")
    found = {}
    for pin, entry in ports.items():
        owner = f"{path}: port {pin}"
        entry = {} if entry is None else entry
        if not isinstance(entry, dict):
            raise DescriptionError(f"{owner} is {entry!r}, not a mapping of direction and use")
        direction = keyword(entry.get("direction"), DIRECTIONS, owner, "direction")
        use = keyword(entry.get("use", "signal"), USES, owner, "use")
        function = entry.get("function", entry.get("state_function"))
        if function is not None and (direction != "output" or not text(function)):
            raise DescriptionError(f"{owner} has the function {function!r}, where only an output has one, as a Liberty expression")
        found[str(pin)] = Port(direction, use, text(function))
    description = Description(text(name), found, keyword(data.get("class", "core"), CLASSES, path, "class"))
    if "function" in data and not text(data["function"]):
        raise DescriptionError(f"{path}: function is {data['function']!r}, not a sentence")
    description.function = text(data.get("function"))
    inputs = description.inputs

    # STATE
    if "statetable" in data:
        entry = data["statetable"]
        try:
            table = Statetable([str(pin) for pin in entry["inputs"]], str(entry["node"]), [str(row) for row in entry["table"]])
        except (KeyError, TypeError):
            raise DescriptionError(f"{path}: statetable needs inputs, node and table") from None
        if set(table.inputs) - set(inputs):
            raise DescriptionError(f"{path}: the statetable reads {table.inputs}, not all inputs of the cell")
        for row in table.rows:
            parts = [part.split() for part in row.split(":")]
            if len(parts) != 3 or len(parts[0]) != len(table.inputs) or len(parts[1]) != 1 or len(parts[2]) != 1 \
                    or not set(parts[0] + parts[1]) <= {"L", "H", "-"} or parts[2][0] not in ("L", "H", "N"):
                raise DescriptionError(f"{path}: can't read the statetable row '{row}'")
        description.statetable = table
    if "ff" in data:
        entry = data["ff"]
        try:
            flop = FlipFlop(str(entry["node"]), str(entry["clocked_on"]), str(entry["next_state"]))
        except (KeyError, TypeError):
            raise DescriptionError(f"{path}: ff needs node, clocked_on and next_state") from None
        if flop.clocked_on not in inputs:
            raise DescriptionError(f"{path}: ff is clocked on {flop.clocked_on}, which is no input of the cell")
        if description.statetable:
            raise DescriptionError(f"{path} has both a statetable and an ff")
        description.ff = flop
    if "storage" in data:
        if not text(data["storage"]):
            raise DescriptionError(f"{path} names no storage node under storage")
        description.storage = text(data["storage"])

    # COPIES OF A FLIP-FLOP
    stored = data.get("stored")
    if description.ff or stored is not None:
        if not isinstance(stored, dict) or not stored or not all(text(net) for net in stored.values()):
            raise DescriptionError(f"{path} names no stored net of each copy")
        description.stored = {str(copy): text(net) for copy, net in stored.items()}
        copies = list(description.stored)
        order = data.get("order", copies)
        if not isinstance(order, list) or sorted(map(str, order)) != sorted(copies):
            raise DescriptionError(f"{path}: order {order} does not list each stored copy {', '.join(copies)} once")
        description.order = [str(copy) for copy in order]
        description.sampled = by_copy(data, "sampled", copies, path, "sampled net")
        if "closing" in data:
            description.closing = by_copy(data, "closing", copies, path, "clock net that closes the master")
        delay = data.get("chain_ps")
        if isinstance(delay, bool) or not isinstance(delay, (int, float)) or not 0 <= delay < 1e5:
            raise DescriptionError(f"{path} states no chain_ps, the slow corner's delay from D to the last copy's sampled net")
        description.chain = delay * 1e-12
        description.chain_net = description.sampled[description.order[-1]]

    # GROUPS AND STRIKE NODES
    if "copies" in data:
        groups = data["copies"]
        if not isinstance(groups, dict) or not all(nets(members) for members in groups.values()):
            raise DescriptionError(f"{path}: copies is not a mapping of each group to its nets")
        owner = {}
        for group, members in groups.items():
            for net in members:
                if text(net).upper() in owner:
                    raise DescriptionError(f"{path}: the net {text(net)} is listed in copies {owner[text(net).upper()]} and {group}")
                owner[text(net).upper()] = str(group)
        description.copies = {str(group): [text(net) for net in members] for group, members in groups.items()}
    for key in ("shared", "strike_nodes"):
        if key in data:
            if not nets(data[key]):
                raise DescriptionError(f"{path}: {key} is not a list of nets")
            setattr(description, key, [text(net) for net in data[key]])

    # FUNCTIONS
    for vector, state in itertools.product(vectors(description), (0, 1) if description.node() else (None,)):
        try:
            if description.ff:
                evaluate(description.ff.next_state, dict(zip(inputs, vector)))
            description.shown(vector, state)
            if description.statetable:
                description.statetable.next(dict(zip(inputs, vector)), state)
        except DescriptionError as error:
            raise DescriptionError(f"{path}: {error}") from None
    return description
