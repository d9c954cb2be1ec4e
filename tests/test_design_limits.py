import math
import re
import tomllib

import pytest

from fatcasc import design
from fatcasc.netlist import rx_amp

# LIMITS OF THE DESIGN FIELDS
# They are written out here rather than taken from rx_amp.FIELDS, so a limit moved in the netlister fails.
NPN = {"nx": (int, 1, 10)}
RES = {"w_um": (float, 0.5, 50.0), "l_um": (float, 0.5, 200.0)}
CAP = {"w_um": (float, 1.145, 100.0), "l_um": (float, 1.145, 100.0)}
BANK = CAP | {"count": (int, 1, 64)}
MOS = {"w_um": (float, 0.3, 2000.0), "l_um": (float, 0.45, 10.0), "ng": (int, 1, 200)}

GROUPS = {
    "q1": NPN, "q2": NPN, "qd": NPN, "qk": NPN, "dq": NPN,
    "cc": CAP,
    "rb": RES, "rl": RES, "rt": RES, "rref": RES, "rs1": RES, "rs2": RES, "rs3": RES,
    "ri": RES, "rk1": RES, "rk2": RES, "rf": RES,
    "mt": MOS, "mr": MOS,
    "cb2": BANK, "ccm": BANK,
}


def limit_cases(outside):
    cases = []
    for group, fields in GROUPS.items():
        for field, (kind, least, greatest) in fields.items():
            step = (1 if kind is int else 0.01) if outside else 0
            cases.append(pytest.param(group, field, round(least - step, 6), id=f"{group}.{field}-least"))
            cases.append(pytest.param(group, field, round(greatest + step, 6), id=f"{group}.{field}-greatest"))
    return cases


def read_with(tmp_path, point, group, field, value):
    point[group][field] = value
    path = tmp_path / "rx_amp.toml"
    path.write_text(design.dumps(point))
    return rx_amp.read(path)


def test_every_field_has_limits():
    assert {group: sorted(fields) for group, fields in GROUPS.items()} == \
        {group: sorted(spec[0] for spec in specs) for group, specs in rx_amp.FIELDS.items()}


# JUST PAST A LIMIT
@pytest.mark.parametrize("group, field, value", limit_cases(outside=True))
def test_past_limit_is_refused(tmp_path, point, group, field, value):
    with pytest.raises(design.DesignError, match=rf"\[{group}\] {field} = {value} lies outside"):
        read_with(tmp_path, point, group, field, value)


# AT A LIMIT
@pytest.mark.parametrize("group, field, value", limit_cases(outside=False))
def test_at_limit_is_accepted(tmp_path, point, group, field, value):
    assert read_with(tmp_path, point, group, field, value)[group][field] == value


# WRONG TYPE
# Each value lies inside its field's limits once read as a number, so only the type check can refuse it.
@pytest.mark.parametrize("group, field, value, message", [
    pytest.param("q1", "nx", "8", "must be a whole number", id="q1.nx-string"),
    pytest.param("q1", "nx", True, "must be a whole number", id="q1.nx-boolean"),
    pytest.param("mt", "ng", 40.0, "must be a whole number", id="mt.ng-float"),
    pytest.param("cb2", "count", True, "must be a whole number", id="cb2.count-boolean"),
    pytest.param("cc", "w_um", "5.0", "must be a number", id="cc.w_um-string"),
    pytest.param("rb", "w_um", True, "must be a number", id="rb.w_um-boolean"),
])
def test_wrong_type_is_refused(tmp_path, point, group, field, value, message):
    with pytest.raises(design.DesignError, match=rf"\[{group}\] {field} = {re.escape(repr(value))} {message}"):
        read_with(tmp_path, point, group, field, value)


# CELL NAME
@pytest.mark.parametrize("cell", ["rx_th", "rx_amp_c0", "", None])
def test_other_cell_is_refused(tmp_path, point, cell):
    if cell is None:
        del point["cell"]
    else:
        point["cell"] = cell
    path = tmp_path / "rx_amp.toml"
    path.write_text(design.dumps(point))
    with pytest.raises(design.DesignError, match="where 'rx_amp' is expected"):
        rx_amp.read(path)


# WRITING A DESIGN POINT
def test_dumps_reads_back(tmp_path, point):
    path = tmp_path / "rx_amp.toml"
    path.write_text(design.dumps(point))
    assert rx_amp.read(path) == point


def test_dumps_quotes_strings_and_keeps_booleans():
    table = {"cell": 'rx "amp" \\ 1', "q1": {"nx": True, "w_um": 1e-05}}
    assert tomllib.loads(design.dumps(table)) == table


@pytest.mark.parametrize("value", [math.nan, math.inf, [1, 2], {"deeper": 1}, None])
def test_dumps_refuses_what_toml_cannot_hold(value):
    with pytest.raises(design.DesignError, match=r"\[q1\] nx = "):
        design.dumps({"cell": "rx_amp", "q1": {"nx": value}})
