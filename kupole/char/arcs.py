"""Timing arcs, their side states and senses, from a cell's function."""

import itertools
from dataclasses import dataclass


@dataclass(frozen=True)
class Table:
    """One measured table: a pin switching under one side state towards one output edge."""

    pin: str
    side: tuple
    sense: str
    output_edge: str

    @property
    def input_edge(self):
        if self.sense == "positive_unate":
            return self.output_edge
        return "fall" if self.output_edge == "rise" else "rise"

    @property
    def name(self):
        side = "".join(f"{pin}{int(value)}" for pin, value in self.side) or "none"
        return f"{self.pin}-{side}-{self.output_edge}"


@dataclass(frozen=True)
class Group:
    """One Liberty timing group: a pin, a sense, and the side states it covers."""

    pin: str
    sense: str
    sides: tuple
    when: str

    def tables(self, edge):
        return [Table(self.pin, side, self.sense, edge) for side in self.sides]


def side_states(function, pin):
    """Each assignment of the other inputs under which `pin` switches the output, with its sense."""
    others = [name for name in function.inputs if name != pin]
    found = []
    for values in itertools.product((False, True), repeat=len(others)):
        side = dict(zip(others, values))
        low = function.evaluate({**side, pin: False})
        high = function.evaluate({**side, pin: True})
        if low != high:
            found.append((tuple(sorted(side.items())), "positive_unate" if high else "negative_unate"))
    return found


def condition(side):
    return " & ".join(pin if value else f"!{pin}" for pin, value in side) or "1"


def groups(function):
    """Timing groups per input pin: one without `when` if all side states share a sense,
    else one per sense, each with the `when` that selects it."""
    found = []
    for pin in function.inputs:
        states = side_states(function, pin)
        if not states:
            continue
        senses = sorted({sense for _, sense in states})
        for sense in senses:
            sides = tuple(side for side, state_sense in states if state_sense == sense)
            when = None
            if len(senses) > 1:
                when = " | ".join(f"({condition(side)})" if len(sides) > 1 else condition(side)
                                  for side in sides)
            found.append(Group(pin, sense, sides, when))
    return found


def tables(function):
    return [table for group in groups(function) for edge in ("rise", "fall")
            for table in group.tables(edge)]


def slowest(delays):
    """Index of the largest delay; the first of equal ones."""
    if not delays:
        raise ValueError("no side state to choose from")
    best = 0
    for index, value in enumerate(delays):
        if value > delays[best]:
            best = index
    return best
