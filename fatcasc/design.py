"""Design points: reading and checking designs/NAME.toml."""

import json
import math
import tomllib
from pathlib import Path

from . import kit


class DesignError(Exception):
    pass


def load(path, fields, cell):
    """Read a design point of the named cell and check that every group carries exactly the fields given.

    fields maps a group name to (field, type, least, greatest) tuples.
    """
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: no such design point")
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: not valid TOML ({error})") from None

    return check(table, fields, cell, path)


def check(table, fields, cell, where):
    """table, once it names the kit and the cell and each group carries exactly the fields given within their
    bounds. where names the design point in the messages."""
    try:
        kit.check_kit(table.get("kit", ""))
    except kit.KitError as error:
        raise DesignError(f"{where}: {error}") from None

    if table.get("cell") != cell:
        raise DesignError(f"{where}: cell = {table.get('cell')!r} where {cell!r} is expected")

    known = {"cell", "kit"} | set(fields)
    unknown = sorted(set(table) - known)
    if unknown:
        raise DesignError(f"{where}: unknown group(s) {', '.join(unknown)}")

    for group, specs in fields.items():
        if group not in table or not isinstance(table[group], dict):
            raise DesignError(f"{where}: group [{group}] is missing")
        entries = table[group]
        names = {spec[0] for spec in specs}
        extra = sorted(set(entries) - names)
        if extra:
            raise DesignError(f"{where}: [{group}] has unknown field(s) {', '.join(extra)}")
        for name, kind, least, greatest in specs:
            if name not in entries:
                raise DesignError(f"{where}: [{group}] is missing the field '{name}'")
            value = entries[name]
            if kind is int and (isinstance(value, bool) or not isinstance(value, int)):
                raise DesignError(f"{where}: [{group}] {name} = {value!r} must be a whole number")
            if kind is float and (isinstance(value, bool) or not isinstance(value, (int, float))):
                raise DesignError(f"{where}: [{group}] {name} = {value!r} must be a number")
            if not least <= value <= greatest:
                raise DesignError(f"{where}: [{group}] {name} = {value} lies outside {least} to {greatest}")
    return table


def dumps(table):
    """TOML text of a design point: the top-level keys, then one table a group."""
    lines = [f"{key} = {_value(key, value)}" for key, value in table.items() if not isinstance(value, dict)]
    for group, entries in table.items():
        if isinstance(entries, dict):
            lines += ["", f"[{group}]"]
            lines += [f"{key} = {_value(f'[{group}] {key}', value)}" for key, value in entries.items()]
    return "\n".join(lines) + "\n"


def _value(name, value):
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int) or (isinstance(value, float) and math.isfinite(value)):
        return repr(value)
    raise DesignError(f"{name} = {value!r} cannot be written to a design point")
