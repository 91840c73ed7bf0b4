"""The kit's own value of each relaxed rule, read from the PDK's Magic tech file and KLayout deck."""

import os
import re
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

TECH = Path("sky130A/libs.tech/magic/sky130A.tech")
DECK = Path("sky130A/libs.tech/klayout/drc/sky130A_mr.drc")

# The deck names met1 and met2 rules m1.* and m2.*, mcon rules ct.*, and splits
# a rule into lettered checks (via.1a_a is the width part of via.1a).
DECK_PREFIXES = {"m1.": "met1.", "m2.": "met2.", "ct.": "mcon."}

CIF_UNITS = {None: Fraction(1, 100), "nanometers": Fraction(1, 1000), "angstroms": Fraction(1, 10000)}

# position of the distance among the fields of a Magic rule
DISTANCE_FIELD = {
    "width": 2, "spacing": 3, "surround": 3, "overhang": 3, "extend": 3, "edge4way": 3,
    "edge": 3, "notch": 2, "maxwidth": 2, "widespacing": 4, "area": 2,
}

MEASURES = {"width", "space", "enclosing", "separation", "notch", "isolated", "overlap", "enclosed"}

NUMBER = re.compile(r"\d+(?:\.\d+)?")


class KitError(Exception):
    pass


def _squeeze(text):
    return " ".join(text.split())


def _key(identifier):
    return re.sub(r"\s+", "", identifier)


def _exact(number):
    return Fraction(repr(number))


def _read(path, identifier):
    try:
        return Path(path).read_text().splitlines()
    except OSError as error:
        raise KitError(f"{path}: cannot read it for {identifier}: {error.strerror}") from None


def _statements(lines):
    """Magic statements as (first line number, text), continuation lines joined, comments dropped."""
    statements = []
    pending, first = "", None
    for number, raw in enumerate(lines, 1):
        if first is None and raw.lstrip().startswith("#"):
            continue
        if first is None:
            first = number
        if raw.rstrip().endswith("\\"):
            pending += raw.rstrip()[:-1] + " "
            continue
        text = (pending + raw).strip()
        if text:
            statements.append((first, text))
        pending, first = "", None
    if first is not None:
        raise KitError(f"line {first}: continuation runs past the end of the file")
    return statements


def _sections(statements):
    sections = {}
    current = None
    for number, text in statements:
        if current is None:
            current = text
            sections.setdefault(current, [])
        elif text == "end":
            current = None
        else:
            sections[current].append((number, text))
    if current is not None:
        raise KitError(f"section {current} has no end")
    return sections


# Magic tech file

@dataclass(frozen=True)
class MagicLine:
    number: int
    keyword: str
    fields: tuple
    message: str
    name: str
    text: str
    scale: int | None
    cifstyle: str | None


@dataclass(frozen=True)
class CifLayer:
    number: int
    style: str
    header: str
    operations: tuple


@dataclass(frozen=True)
class CifStyle:
    name: str
    number: int
    scale: Fraction
    unit: Fraction


def _cif_scale(number, fields):
    if len(fields) not in (2, 3) or not fields[1].isdigit() or (
            len(fields) == 3 and fields[2] not in CIF_UNITS):
        raise KitError(f"line {number}: cannot parse {' '.join(fields)!r}")
    unit = CIF_UNITS[fields[2] if len(fields) == 3 else None]
    return int(fields[1]), unit


def _read_cifoutput(statements):
    styles, layers = {}, []
    style = None
    header, operations, start = None, [], None

    def close():
        if header is not None:
            layers.append(CifLayer(start, style, header, tuple(operations)))

    for number, text in statements:
        fields = text.split()
        if fields[0] in ("style", "layer", "templayer"):
            close()
            header, operations, start = None, [], None
        if fields[0] == "style":
            style = fields[1]
        elif fields[0] == "scalefactor":
            scale, unit = _cif_scale(number, fields)
            styles[style] = CifStyle(style, number, scale, unit)
        elif fields[0] in ("layer", "templayer"):
            header, start = _squeeze(text), number
        elif header is not None:
            operations.append((number, fields))
    close()
    return styles, layers


def _read_drc(statements):
    rules = []
    scale, cifstyle = None, None
    for number, text in statements:
        fields = text.split()
        if fields[0] == "style":
            scale, cifstyle = None, None
            continue
        if fields[0] == "scalefactor":
            if len(fields) != 2 or not fields[1].isdigit() or int(fields[1]) == 0:
                raise KitError(f"line {number}: cannot parse {text!r}")
            scale = int(fields[1])
            continue
        if fields[0] == "cifstyle":
            cifstyle = fields[1]
            continue

        quoted = re.search(r'"([^"]*)"\s*$', text)
        if not quoted:
            continue
        message = quoted.group(1)
        named = re.search(r"\(([^()]*)\)\s*$", message)
        if not named:
            continue
        text_part = re.split(r"[<>]", message[:named.start()], maxsplit=1)[0]
        rules.append(MagicLine(number, fields[0], tuple(text[:quoted.start()].split()), message,
                               _key(named.group(1)), _squeeze(text_part), scale, cifstyle))
    return rules


@dataclass
class MagicTech:
    path: Path
    rules: list
    styles: dict
    layers: list

    @classmethod
    def read(cls, path, identifier):
        lines = _read(path, identifier)
        try:
            sections = _sections(_statements(lines))
            if "drc" not in sections:
                raise KitError("holds no drc section")
            if "cifoutput" not in sections:
                raise KitError("holds no cifoutput section")
            styles, layers = _read_cifoutput(sections["cifoutput"])
            rules = _read_drc(sections["drc"])
        except KitError as error:
            raise KitError(f"{path}: {error} (reading {identifier})") from None
        return cls(Path(path), rules, styles, layers)

    def unit(self, line, identifier):
        """um per distance unit of one drc line: lambda from the cifoutput style it names, over its scalefactor."""
        where = f"{self.path}:{line.number}: {identifier}"
        if line.scale is None:
            raise KitError(f"{where}: its drc style states no scalefactor")
        if line.cifstyle is None:
            raise KitError(f"{where}: its drc style names no cifstyle, so lambda is unknown")
        style = self.styles.get(line.cifstyle)
        if style is None:
            raise KitError(f"{where}: cifoutput has no style {line.cifstyle} with a scalefactor")
        return style.scale * style.unit / line.scale

    def value(self, line, identifier, area):
        where = f"{self.path}:{line.number}: {identifier}"
        position = DISTANCE_FIELD.get(line.keyword)
        if position is None or len(line.fields) <= position:
            raise KitError(f"{where}: cannot read a value from a {line.keyword} rule")
        raw = line.fields[position]
        if not raw.isdigit():
            raise KitError(f"{where}: cannot parse {raw!r} as a distance")

        states_area = "%a" in line.message
        if not states_area and "%d" not in line.message:
            raise KitError(f"{where}: message {line.message!r} states no value")
        if states_area != (line.keyword == "area"):
            raise KitError(f"{where}: a {line.keyword} rule with message {line.message!r}")
        if states_area != area:
            wanted = "an area" if area else "a distance"
            raise KitError(f"{where}: the entry wants {wanted}, the line gives {line.message!r}")

        unit = self.unit(line, identifier)
        return int(raw) * (unit * unit if area else unit)


# KLayout deck

@dataclass(frozen=True)
class DeckLine:
    number: int
    name: str
    text: str
    chain: str


def _closing(text, opening):
    depth = 0
    for index in range(opening, len(text)):
        if text[index] == "(":
            depth += 1
        elif text[index] == ")":
            depth -= 1
            if depth == 0:
                return index
    raise KitError("unbalanced parentheses")


def _calls(chain):
    """Method calls on the outer level of a Ruby chain, as (name, arguments)."""
    calls = []
    index = 0
    while index < len(chain):
        if chain[index] == "(":
            index = _closing(chain, index) + 1
            continue
        call = re.match(r"\.(\w+)\(", chain[index:])
        if call:
            opening = index + call.end() - 1
            end = _closing(chain, opening)
            calls.append((call.group(1), chain[opening + 1:end]))
            index = end + 1
            continue
        index += 1
    return calls


def _arguments(text):
    parts, depth, start = [], 0, 0
    for index, char in enumerate(text):
        if char == "(":
            depth += 1
        elif char == ")":
            depth -= 1
        elif char == "," and depth == 0:
            parts.append(text[start:index].strip())
            start = index + 1
    parts.append(text[start:].strip())
    return parts


def _read_deck(lines):
    rules = []
    for number, raw in enumerate(lines, 1):
        if raw.lstrip().startswith("#"):
            continue
        output = re.search(r'\.output\(\s*"([^"]*)"\s*(?:,\s*"([^"]*)")?', raw)
        if not output:
            continue
        name, message = output.group(1), output.group(2) or ""
        text = re.sub(r"^\s*" + re.escape(name) + r"\s*:", "", message, flags=re.IGNORECASE)
        text = re.sub(r":\s*[\d.]+\s*um\S*\s*$", "", text)
        rules.append(DeckLine(number, name, _squeeze(text), raw[:output.start()].strip()))
    return rules


@dataclass
class Deck:
    path: Path
    rules: list

    @classmethod
    def read(cls, path, identifier):
        return cls(Path(path), _read_deck(_read(path, identifier)))

    def value(self, line, identifier, area):
        where = f"{self.path}:{line.number}: {identifier}"
        if area:
            raise KitError(f"{where}: areas are read from Magic, never from the deck")
        try:
            calls = _calls(line.chain)
        except KitError as error:
            raise KitError(f"{where}: {error}") from None

        numbers = []
        for method, arguments in calls:
            if method in MEASURES:
                numbers += [Fraction(part) for part in _arguments(arguments)
                            if NUMBER.fullmatch(part)][:1]
        if len(numbers) != 1:
            raise KitError(f"{where}: cannot read one value from {line.chain!r}")
        return numbers[0]


# choosing the line

def _pick(candidates, rule, identifier, path, read):
    """The one value of an identifier, with the entry's line text picking among several."""
    what = f"{identifier} ({rule.name})"
    if not candidates:
        raise KitError(f"{path}: holds no rule {what}")
    if rule.line is not None:
        wanted = _squeeze(rule.line)
        chosen = [line for line in candidates if line.text == wanted]
        if not chosen:
            texts = "; ".join(sorted({line.text for line in candidates}))
            raise KitError(f"{path}: no line of {what} reads {wanted!r} (it has: {texts})")
        candidates = chosen

    values = {}
    for line in candidates:
        values.setdefault(read(line), line)
    if len(values) > 1:
        found = ", ".join(f"line {line.number} {line.text!r} {float(value):g}"
                          for value, line in values.items())
        raise KitError(f"{path}: {what} has several lines with different values ({found}), "
                       "so the entry must name one with line")
    return next(iter(values))


def _manual_name(rule):
    """The identifier a Magic contact form would use for this entry's rule."""
    if rule.source != "klayout":
        return _key(rule.kit)
    name = re.sub(r"_[a-z]$", "", rule.kit)
    for deck, manual in DECK_PREFIXES.items():
        if name.startswith(deck):
            return manual + name[len(deck):]
    return name


def _linear(form, where):
    """A contact form such as via.2 - 2 * via.4a, as {identifier: coefficient}."""
    terms = {}
    pattern = re.compile(r"\s*([+-])?\s*(?:(\d+(?:\.\d+)?)\s*\*\s*)?([A-Za-z][\w./]*)\s*")
    position, first = 0, True
    while position < len(form):
        term = pattern.match(form, position)
        if not term or term.end() == position or (term.group(1) is None and not first):
            raise KitError(f"{where}: cannot parse form {form!r}")
        sign = -1 if term.group(1) == "-" else 1
        coefficient = Fraction(term.group(2) or 1) * sign
        terms[term.group(3)] = terms.get(term.group(3), 0) + coefficient
        position, first = term.end(), False
    if not terms:
        raise KitError(f"{where}: empty form")
    return terms


class Kit:
    """One PDK's rule sources, each read on first use."""

    def __init__(self, tech, deck):
        self.tech_path = Path(tech)
        self.deck_path = Path(deck)
        self._tech = None
        self._deck = None

    @classmethod
    def installed(cls):
        root = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
        return cls(root / TECH, root / DECK)

    def tech(self, identifier):
        if self._tech is None:
            self._tech = MagicTech.read(self.tech_path, identifier)
        return self._tech

    def deck(self, identifier):
        if self._deck is None:
            self._deck = Deck.read(self.deck_path, identifier)
        return self._deck

    def value(self, rule, table=None):
        """The kit's value of one table entry in um (um2 for an area), as an exact fraction."""
        return self._value(rule, table or {rule.name: rule}, ())

    def check(self, rule, table=None):
        """Raise unless our value is at least the kit's and equals kit + margin."""
        kit = self.value(rule, table)
        ours = _exact(rule.value)
        where = f"[{rule.name}] {rule.kit}"
        if ours < kit:
            raise KitError(f"{where}: our value {rule.value} is below the kit's {float(kit):g}")
        if abs(ours - kit - _exact(rule.margin)) > Fraction(1, 10**9):
            raise KitError(f"{where}: our value {rule.value} is not the kit's {float(kit):g} "
                           f"plus the margin {rule.margin}")
        return kit

    def _value(self, rule, table, resolving):
        if rule.name in resolving:
            chain = " -> ".join(resolving + (rule.name,))
            raise KitError(f"{self.tech_path}: contact forms refer to each other ({chain})")
        area = rule.kind == "area"

        if rule.source == "periphery":
            return self._stated(rule, table)

        if rule.form is not None:
            return self._solve(rule, table, resolving + (rule.name,))

        if rule.source == "magic":
            tech = self.tech(rule.kit)
            key = _key(rule.kit)
            candidates = [line for line in tech.rules
                          if line.name == key or key in line.name.split(",")]
            return _pick(candidates, rule, rule.kit, tech.path,
                         lambda line: tech.value(line, rule.kit, area))

        if rule.source == "magic-cif":
            return self._cif_value(rule)

        deck = self.deck(rule.kit)
        candidates = [line for line in deck.rules if line.name == rule.kit]
        return _pick(candidates, rule, rule.kit, deck.path,
                     lambda line: deck.value(line, rule.kit, area))

    def _cif_value(self, rule):
        tech = self.tech(rule.kit)
        what = f"{rule.kit} ({rule.name})"
        if rule.line is None:
            raise KitError(f"{tech.path}: {what} reads the cifoutput section, "
                           "so its line must name the layer statement")
        if rule.kind == "area":
            raise KitError(f"{tech.path}: {what}: cifoutput gives no areas")
        wanted = _squeeze(rule.line)
        layers = [layer for layer in tech.layers if layer.header == wanted]
        if not layers:
            raise KitError(f"{tech.path}: cifoutput holds no {wanted!r} for {what}")

        values = {}
        for layer in layers:
            grows = [fields for _, fields in layer.operations if fields[0] == "grow"]
            where = f"{tech.path}:{layer.number}: {what}"
            if not grows:
                raise KitError(f"{where}: {wanted!r} in style {layer.style} has no grow")
            if len(grows[0]) != 2 or not grows[0][1].isdigit():
                raise KitError(f"{where}: cannot parse {' '.join(grows[0])!r}")
            if layer.style not in tech.styles:
                raise KitError(f"{where}: style {layer.style} states no scalefactor")
            values[int(grows[0][1]) * tech.styles[layer.style].unit] = layer
        if len(values) > 1:
            styles = ", ".join(layer.style for layer in values.values())
            raise KitError(f"{tech.path}: {what}: {wanted!r} grows by different amounts in {styles}")
        return next(iter(values))

    def _form(self, rule):
        """The terms of the entry's form, which must hold its own rule, and Magic's value of the form."""
        what = f"{rule.kit} ({rule.name})"
        terms = _linear(rule.form, f"{self.tech_path}: {what}")
        if not terms.get(_key(rule.kit)):
            raise KitError(f"{self.tech_path}: {what}: form {rule.form!r} does not hold {rule.kit}")
        tech = self.tech(rule.form)
        candidates = [line for line in tech.rules if line.name == _key(rule.form)]
        total = _pick(candidates, rule, rule.form, tech.path,
                      lambda line: tech.value(line, rule.form, rule.kind == "area"))
        return terms, total

    def _stated(self, rule, table):
        """A periphery rule's stated kit value, once the stated values in its form add up to Magic's line."""
        tech_path = self.tech_path
        what = f"{rule.kit} ({rule.name})"
        if rule.form is None or rule.kit_value is None:
            raise KitError(f"{tech_path}: {what}: a periphery rule needs its kit_value and a form "
                           "that Magic holds")
        terms, total = self._form(rule)

        stated = Fraction(0)
        for identifier, coefficient in terms.items():
            givers = [entry for entry in table.values() if _manual_name(entry) == identifier]
            if identifier == _key(rule.kit):
                givers = [rule]
            if not givers:
                raise KitError(f"{tech_path}: {what}: form {rule.form!r} needs {identifier}, "
                               "which no entry of the table gives")
            values = set()
            for entry in givers:
                if entry.kit_value is None:
                    raise KitError(f"{tech_path}: {what}: [{entry.name}] gives {identifier} "
                                   "but states no kit_value")
                values.add(_exact(entry.kit_value))
            if len(values) > 1:
                raise KitError(f"{tech_path}: {what}: entries giving {identifier} disagree")
            stated += coefficient * next(iter(values))
        if stated != total:
            raise KitError(f"{tech_path}: {what}: the stated kit values of {rule.form} add up to "
                           f"{float(stated):g}, but Magic holds {float(total):g}")
        return _exact(rule.kit_value)

    def _solve(self, rule, table, resolving):
        """Solve Magic's contact form for the entry's own base rule, other terms from the table."""
        tech_path = self.tech_path
        what = f"{rule.kit} ({rule.name})"
        if rule.source != "magic":
            raise KitError(f"{tech_path}: {what}: a contact form is Magic's, "
                           f"but the entry's source is {rule.source}")
        terms, total = self._form(rule)
        own = terms[_key(rule.kit)]

        rest = Fraction(0)
        for identifier, coefficient in terms.items():
            if identifier == _key(rule.kit):
                continue
            givers = [entry for entry in table.values() if _manual_name(entry) == identifier]
            if not givers:
                raise KitError(f"{tech_path}: {what}: form {rule.form!r} needs {identifier}, "
                               "which no entry of the table gives")
            values = {self._value(entry, table, resolving) for entry in givers}
            if len(values) > 1:
                raise KitError(f"{tech_path}: {what}: entries giving {identifier} disagree")
            rest += coefficient * next(iter(values))
        return (total - rest) / own
