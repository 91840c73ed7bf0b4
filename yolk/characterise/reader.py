"""A small reader of Liberty files: groups, simple and complex attributes."""

import re
from dataclasses import dataclass, field

import numpy as np

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


class ReaderError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    names: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind, name=None):
        found = [group for group in self.all(kind) if name is None or group.names[:1] == [name]]
        if len(found) != 1:
            raise ReaderError(f"{self.kind} {' '.join(self.names)}: {len(found)} {kind} groups"
                              f"{' named ' + name if name else ''}, not one")
        return found[0]


def _tokens(text):
    position, tokens = 0, []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip() == "":
                break
            raise ReaderError(f"cannot read the Liberty text at {text[position:position + 40]!r}")
        position = match.end()
        if match[1] or match[4]:
            continue
        word = match[2] if match[2] is not None else match[3] if match[3] is not None else match[5]
        if word is not None:
            tokens.append(word)
    return tokens


def _unquote(word):
    return word[1:-1] if word.startswith('"') else word


def parse(text):
    """The top group of a Liberty text."""
    tokens = _tokens(text)
    position = 0

    def expect(word):
        nonlocal position
        if position >= len(tokens) or tokens[position] != word:
            found = tokens[position] if position < len(tokens) else "the end"
            raise ReaderError(f"expected {word!r} but found {found!r}")
        position += 1

    def arguments():
        nonlocal position
        expect("(")
        values = []
        while position < len(tokens) and tokens[position] != ")":
            if tokens[position] != ",":
                values.append(_unquote(tokens[position]))
            position += 1
        expect(")")
        return values

    def body(group):
        nonlocal position
        while position < len(tokens) and tokens[position] != "}":
            name = tokens[position]
            position += 1
            if position >= len(tokens):
                raise ReaderError(f"{name!r} ends the file")
            if tokens[position] == ":":
                position += 1
                if position >= len(tokens):
                    raise ReaderError(f"{name} has no value")
                group.attributes[name] = _unquote(tokens[position])
                position += 1
                expect(";")
            elif tokens[position] == "(":
                values = arguments()
                if position < len(tokens) and tokens[position] == "{":
                    position += 1
                    child = Group(name, values)
                    body(child)
                    expect("}")
                    group.groups.append(child)
                else:
                    expect(";")
                    group.attributes.setdefault(name, []).append(values)
            else:
                raise ReaderError(f"{name} is followed by {tokens[position]!r}")

    kind = tokens[0] if tokens else None
    if kind != "library":
        raise ReaderError("the text does not start with a library group")
    position = 1
    names = arguments()
    expect("{")
    top = Group(kind, names)
    body(top)
    expect("}")
    if position != len(tokens):
        raise ReaderError(f"text after the library group: {tokens[position]!r}")
    return top


def numbers(values, where):
    try:
        return np.array([float(word) for text in values for word in text.split(",") if word.strip()])
    except ValueError:
        raise ReaderError(f"{where}: {values!r} are not numbers") from None


@dataclass
class Table:
    slews: np.ndarray
    loads: np.ndarray
    values: np.ndarray

    def at(self, slew, load):
        """Bilinear value at a point inside the axes."""
        if not (self.slews[0] <= slew <= self.slews[-1] and self.loads[0] <= load <= self.loads[-1]):
            raise ReaderError(f"({slew}, {load}) lies outside the table")
        rows = np.array([np.interp(load, self.loads, row) for row in self.values])
        return float(np.interp(slew, self.slews, rows))


def table(group, where):
    slews = numbers(group.attributes.get("index_1", [[]])[0], f"{where} index_1")
    loads = numbers(group.attributes.get("index_2", [[]])[0], f"{where} index_2")
    values = numbers(group.attributes.get("values", [[]])[0], f"{where} values")
    if not len(slews) or not len(loads) or values.size != len(slews) * len(loads):
        raise ReaderError(f"{where}: {values.size} values do not fill {len(slews)} x {len(loads)}")
    if (np.diff(slews) <= 0).any() or (np.diff(loads) <= 0).any():
        raise ReaderError(f"{where}: an index does not rise")
    return Table(slews, loads, values.reshape(len(slews), len(loads)))


def arc_tables(library, cell, output, pin):
    """{kind: Table} of one arc, kinds such as cell_rise and fall_transition."""
    group = library.one("cell", cell).one("pin", output)
    timings = [timing for timing in group.all("timing") if timing.attributes.get("related_pin") == pin]
    if len(timings) != 1:
        raise ReaderError(f"{cell} {pin} to {output}: {len(timings)} timing groups, not one")
    found = {}
    for child in timings[0].groups:
        found[child.kind] = table(child, f"{cell} {pin} to {output} {child.kind}")
    return found
