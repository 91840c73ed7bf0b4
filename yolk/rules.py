"""The relaxed rule table (rules/relaxed.toml), the only source of layout dimensions."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from yolk import ROOT

TABLE = ROOT / "rules" / "relaxed.toml"

KINDS = {"width", "spacing", "enclosure", "extension", "cut", "area"}
SOURCES = {"magic", "magic-cif", "klayout", "periphery"}
REQUIRED = {"kit", "layers", "kind", "margin", "value"}
OPTIONAL = {"line", "form", "source", "document", "kit_value"}
STATED = {"document", "kit_value"}


class RuleError(ValueError):
    pass


@dataclass(frozen=True)
class Rule:
    name: str
    kit: str
    layers: str
    kind: str
    margin: float
    value: float
    line: str | None = None
    form: str | None = None
    source: str = "magic"
    document: str | None = None
    kit_value: float | None = None


def _number(where, key, raw):
    if isinstance(raw, bool) or not isinstance(raw, (int, float)):
        raise RuleError(f"{where}: {key} must be a number, not {raw!r}")
    return float(raw)


def parse(text, origin="rules table"):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"{origin}: {error}") from None
    if not data:
        raise RuleError(f"{origin}: holds no rule")

    table = {}
    for name, entry in data.items():
        where = f"{origin} [{name}]"
        if not isinstance(entry, dict):
            raise RuleError(f"{where}: not a table")
        missing = REQUIRED - entry.keys()
        if missing:
            raise RuleError(f"{where}: missing {', '.join(sorted(missing))}")
        unknown = entry.keys() - REQUIRED - OPTIONAL
        if unknown:
            raise RuleError(f"{where}: unknown key {', '.join(sorted(unknown))}")
        for key in ("kit", "layers", "kind", "line", "form", "source", "document"):
            if key in entry and not (isinstance(entry[key], str) and entry[key].strip()):
                raise RuleError(f"{where}: {key} must be a non-empty string")
        if entry["kind"] not in KINDS:
            raise RuleError(f"{where}: kind {entry['kind']!r} is not one of {sorted(KINDS)}")
        source = entry.get("source", "magic")
        if source not in SOURCES:
            raise RuleError(f"{where}: source {source!r} is not one of {sorted(SOURCES)}")

        # A rule that no deck holds as drawn states its kit value and the document it comes from.
        if source == "periphery":
            missing = (STATED | {"form"}) - entry.keys()
            if missing:
                raise RuleError(f"{where}: a periphery rule needs {', '.join(sorted(missing))}")
        elif STATED & entry.keys():
            raise RuleError(f"{where}: {', '.join(sorted(STATED & entry.keys()))} belongs to a periphery rule only")
        kit_value = None
        if "kit_value" in entry:
            kit_value = _number(where, "kit_value", entry["kit_value"])
            if kit_value <= 0:
                raise RuleError(f"{where}: kit_value {kit_value} is not positive")

        margin = _number(where, "margin", entry["margin"])
        value = _number(where, "value", entry["value"])
        if value <= 0:
            raise RuleError(f"{where}: value {value} is not positive")
        if margin < 0:
            raise RuleError(f"{where}: margin {margin} is negative")
        if entry["kind"] == "cut" and margin != 0:
            raise RuleError(f"{where}: a cut size is exact, so its margin must be 0")

        table[name] = Rule(name, entry["kit"], entry["layers"], entry["kind"], margin, value,
                           entry.get("line"), entry.get("form"), source, entry.get("document"), kit_value)
    return table


def load(path=TABLE):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RuleError(f"cannot read the rule table {path}: {error.strerror}") from None
    return parse(text, str(path))


_table = None


def rule(name):
    """Our value of one rule, in um."""
    global _table
    if _table is None:
        _table = load()
    try:
        return _table[name].value
    except KeyError:
        raise RuleError(f"{TABLE}: no rule named {name!r}") from None
