"""Cell sizes from cells/CELL.toml."""

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from yolk import ROOT
from yolk.families import FAMILIES, model
from yolk.rules import rule
from yolk.template import GRID

CELLS = ROOT / "cells"

# the 01v8 models' shortest gate
MIN_LENGTH = 0.15

DEVICE_KEYS = ("w", "l", "fingers")

# where each drain joint of the last stage crosses the gate band: over the
# input pad, or beside it with the pad moved along the band
JOINTS = ("over", "beside")


class CellError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    model: str
    w: float
    l: float
    fingers: int


@dataclass(frozen=True)
class Cell:
    name: str
    family: str
    sites: int
    devices: dict[str, Device]
    # the cell file, relative to the repository where it lies inside it
    source: str
    # an mcon-sized landing on a track crossing inside each signal pin (design review U5)
    landings: bool = False
    joint: str = "over"


def shown(path):
    path = Path(path).resolve()
    try:
        return path.relative_to(ROOT).as_posix()
    except ValueError:
        return str(path)


def drive(name):
    """Drive strength from the name's last number (clkinv_4: 4); 1 where there is none."""
    match = re.search(r"_(\d+)$", name)
    return int(match[1]) if match else 1


def number_text(value):
    """A length in um without float noise: 0.77, 2.12, 4."""
    text = f"{value:.6f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def _whole(where, key, raw):
    if isinstance(raw, float) and raw.is_integer() and raw >= 1:
        raise CellError(f"{where}: {key} = {raw!r} must be written as an integer ({int(raw)})")
    if isinstance(raw, bool) or not isinstance(raw, int) or raw < 1:
        raise CellError(f"{where}: {key} = {raw!r} is not a positive whole number")
    return raw


def _length(where, key, raw):
    if isinstance(raw, bool) or not isinstance(raw, (int, float)) or not math.isfinite(raw):
        raise CellError(f"{where}: {key} = {raw!r} is not a number")
    value = float(raw)
    steps = value / GRID
    if abs(steps - round(steps)) > 1e-6:
        raise CellError(f"{where}: {key} = {number_text(value)} is off the {GRID} um grid")
    return round(value, 3)


def _keys(where, table, required, prefix=""):
    missing = [key for key in required if key not in table]
    if missing:
        raise CellError(f"{where}: {prefix}{missing[0]} is missing")
    extra = [key for key in table if key not in required]
    if extra:
        raise CellError(f"{where}: {prefix}{extra[0]} is not a key of this cell")


def _device(where, role, table):
    if not isinstance(table, dict):
        raise CellError(f"{where}: {role} must be a table with {', '.join(DEVICE_KEYS)}")
    _keys(where, table, DEVICE_KEYS, f"{role}.")

    w = _length(where, f"{role}.w", table["w"])
    l = _length(where, f"{role}.l", table["l"])
    fingers = _whole(where, f"{role}.fingers", table["fingers"])

    smallest = rule("fet_width")
    if w < smallest - 1e-9:
        raise CellError(f"{where}: {role}.w = {number_text(w)} is under the smallest finger "
                        f"{number_text(smallest)} um")
    if l < MIN_LENGTH - 1e-9:
        raise CellError(f"{where}: {role}.l = {number_text(l)} is under the shortest gate "
                        f"{number_text(MIN_LENGTH)} um")
    return Device(model(role), w, l, fingers)


def parse(name, text, where):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"{where}: {error}") from None

    if "family" not in data:
        raise CellError(f"{where}: family is missing")
    family = data["family"]
    if not isinstance(family, str) or family not in FAMILIES:
        raise CellError(f"{where}: family = {family!r} is not one of {', '.join(sorted(FAMILIES))}")
    kind = FAMILIES[family]
    landings = data.pop("landings", False)
    if not isinstance(landings, bool):
        raise CellError(f"{where}: landings = {landings!r} must be true or false")
    joint = data.pop("joint", "over")
    if not isinstance(joint, str) or joint not in JOINTS:
        raise CellError(f"{where}: joint = {joint!r} is not one of {', '.join(JOINTS)}")
    _keys(where, data, ("family", "sites") + kind.tables)

    sites = _whole(where, "sites", data["sites"])
    devices = {}
    for table in kind.tables:
        if table in kind.roles:
            devices[table] = _device(where, table, data[table])
            continue
        members = tuple(role.split(".", 1)[1] for role in kind.roles if role.split(".")[0] == table)
        if not isinstance(data[table], dict):
            raise CellError(f"{where}: {table} must be a table with {', '.join(members)}")
        _keys(where, data[table], members, f"{table}.")
        for member in members:
            devices[f"{table}.{member}"] = _device(where, f"{table}.{member}", data[table][member])
    _long_stages(where, kind, devices)
    _shared(where, kind, devices)
    return Cell(name, family, sites, devices, where, landings, joint)


def _long_stages(where, kind, devices):
    """Every device of the long stages has one gate length inside the family's range."""
    if not kind.long_stages:
        return
    low, high = kind.long_length
    roles = [role for stage in kind.long_stages for role in kind.roles if role.split(".")[0] == stage]
    for role in roles:
        l = devices[role].l
        if not low - 1e-9 <= l <= high + 1e-9:
            raise CellError(f"{where}: {role}.l = {number_text(l)} is outside the long gate length "
                            f"{number_text(low)} to {number_text(high)} um")
    first = roles[0]
    for role in roles[1:]:
        if abs(devices[role].l - devices[first].l) > 1e-9:
            raise CellError(f"{where}: {role}.l = {number_text(devices[role].l)} differs from {first}.l = "
                            f"{number_text(devices[first].l)}, and {' and '.join(kind.long_stages)} share one "
                            f"gate length")


def _shared(where, kind, devices):
    """Stages drawn on one diffusion have equal widths, nfet with nfet and pfet with pfet."""
    for first, second in kind.shared:
        for member in ("nfet", "pfet"):
            one, other = devices[f"{first}.{member}"], devices[f"{second}.{member}"]
            if abs(one.w - other.w) > 1e-9:
                raise CellError(f"{where}: {second}.{member}.w = {number_text(other.w)} differs from "
                                f"{first}.{member}.w = {number_text(one.w)}, and {first} and {second} share "
                                f"a diffusion")


def load_cell(name, folder=CELLS):
    path = Path(folder) / f"{name}.toml"
    where = shown(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CellError(f"{where}: cannot read the cell file ({error.strerror})") from None
    except UnicodeDecodeError:
        raise CellError(f"{where}: is not UTF-8 text") from None
    return parse(name, text, where)
