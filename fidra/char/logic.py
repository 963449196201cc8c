import collections
from dataclasses import dataclass

from fidra.description import vectors


class LogicError(Exception):
    pass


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
