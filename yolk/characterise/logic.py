"""Boolean functions of the families, and the timing arcs that they give."""

import itertools
import re
from dataclasses import dataclass

TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[!&|^()01])")


class LogicError(ValueError):
    pass


def _tokens(function):
    position, tokens = 0, []
    text = function.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LogicError(f"cannot read {function!r} at {text[position:]!r}")
        tokens.append(match[1])
        position = match.end()
    if not tokens:
        raise LogicError("empty function")
    return tokens


def evaluate(function, levels):
    """Value (0 or 1) of a Liberty function such as !(A&B) for {pin: level}.

    Precedence, highest first: !, &, ^, |.
    """
    tokens = _tokens(function)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def unary():
        token = take() if peek() is not None else None
        if token == "!":
            return 1 - unary()
        if token == "(":
            value = either()
            closing = take() if peek() is not None else None
            if closing != ")":
                raise LogicError(f"unbalanced parentheses in {function!r}")
            return value
        if token in ("0", "1"):
            return int(token)
        if token is None or not re.fullmatch(r"[A-Za-z_]\w*", token):
            raise LogicError(f"{function!r}: expected a pin, a constant or '(' but found {token!r}")
        if token not in levels:
            raise LogicError(f"{function!r} names {token}, which is not an input")
        return levels[token]

    def both():
        value = unary()
        while peek() == "&":
            take()
            value &= unary()
        return value

    def exclusive():
        value = both()
        while peek() == "^":
            take()
            value ^= both()
        return value

    def either():
        value = exclusive()
        while peek() == "|":
            take()
            value |= exclusive()
        return value

    value = either()
    if position != len(tokens):
        raise LogicError(f"{function!r}: {tokens[position]!r} is left over")
    return value


@dataclass(frozen=True)
class Arc:
    """One input to one output, with the other inputs held in one side state."""
    pin: str
    output: str
    side: tuple[tuple[str, int], ...]
    # +1: the output follows the input, -1: it inverts it
    sense: int

    @property
    def when(self):
        """The side state in Liberty syntax, "" when there is none."""
        return "&".join(name if level else f"!{name}" for name, level in self.side)

    @property
    def key(self):
        side = "_".join(f"{name}{level}" for name, level in self.side)
        return f"{self.pin}_{self.output}" + (f"_{side}" if side else "")


def arcs(inputs, function):
    """Every arc of a combinational cell, one per input, output and side state that lets it switch.

    A side state where the output does not follow the input gives no arc. One
    where it follows with both senses cannot happen in a single input edge.
    """
    found = []
    for output, text in function.items():
        for pin in inputs:
            others = [name for name in inputs if name != pin]
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = tuple(zip(others, levels))
                low = evaluate(text, dict(side) | {pin: 0})
                high = evaluate(text, dict(side) | {pin: 1})
                if low != high:
                    found.append(Arc(pin, output, side, 1 if high else -1))
    return found


def sense(arcs_of_pin):
    """Liberty timing_sense of the arcs of one input and output over their side states."""
    senses = {arc.sense for arc in arcs_of_pin}
    if not senses:
        raise LogicError("no arc to give a sense to")
    if senses == {1}:
        return "positive_unate"
    if senses == {-1}:
        return "negative_unate"
    return "non_unate"


def states(inputs):
    """Every input state, as {pin: level}."""
    return [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]


def when(levels):
    """A Liberty when string for a full input state; "" for a cell without inputs."""
    return "&".join(name if level else f"!{name}" for name, level in levels.items())
