import os
import re
import subprocess
import sys

import pytest


def toml_text(table):
    lines = [f"{key} = {toml_value(value)}" for key, value in table.items() if not isinstance(value, dict)]
    for group, entries in table.items():
        if isinstance(entries, dict):
            lines += ["", f"[{group}]"] + [f"{key} = {toml_value(value)}" for key, value in entries.items()]
    return "\n".join(lines) + "\n"


def toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, bool):
        return "true" if value else "false"
    return repr(value)


def netlist(root, design, output):
    command = [sys.executable, "-m", "fatcasc", "netlist", "rx_amp", "--design", str(design), "--output", str(output)]
    environment = dict(os.environ, PYTHONPATH=str(root))
    return subprocess.run(command, cwd=root, env=environment, capture_output=True, text=True, timeout=60)


# BAD DESIGN POINTS
def missing_file(design, point):
    pass


def garbled(design, point):
    design.write_text('cell = "rx_amp"\nkit = "ihp-sg13g2"\n[q1\nnx = 8\n')


def drop_group(design, point):
    del point["q2"]
    design.write_text(toml_text(point))


def drop_field(design, point):
    del point["rl"]["l_um"]
    design.write_text(toml_text(point))


def wrong_type(design, point):
    point["q1"]["nx"] = "8"
    design.write_text(toml_text(point))


def out_of_range(design, point):
    point["q1"]["nx"] = 11
    design.write_text(toml_text(point))


def below_range(design, point):
    point["rb"]["w_um"] = 0.49
    design.write_text(toml_text(point))


def unknown_field(design, point):
    point["mt"]["nf"] = 4
    design.write_text(toml_text(point))


def unknown_group(design, point):
    point["q9"] = {"nx": 1}
    design.write_text(toml_text(point))


def no_kit(design, point):
    point["kit"] = "nokit"
    design.write_text(toml_text(point))


@pytest.mark.parametrize("write, message", [
    (missing_file, r"rx_amp\.toml: no such design point"),
    (garbled, r"not valid TOML"),
    (drop_group, r"\[q2\].*missing"),
    (drop_field, r"\[rl\].*'l_um'"),
    (wrong_type, r"\[q1\] nx.*whole number"),
    (out_of_range, r"\[q1\] nx = 11.*outside"),
    (below_range, r"\[rb\] w_um = 0.49.*outside"),
    (unknown_field, r"\[mt\].*unknown.*nf"),
    (unknown_group, r"unknown group.*q9"),
    (no_kit, r"unknown kit 'nokit'"),
])
def test_bad_design_point_is_refused(root, tmp_path, point, write, message):
    design, output = tmp_path / "rx_amp.toml", tmp_path / "rx_amp.spice"
    write(design, point)
    done = netlist(root, design, output)
    assert (done.returncode != 0, output.exists()) == (True, False)
    assert re.search(message, done.stderr) and "Traceback" not in done.stderr


def test_design_file_not_utf8_is_refused(root, tmp_path):
    design, output = tmp_path / "rx_amp.toml", tmp_path / "rx_amp.spice"
    design.write_bytes('cell = "rx_amp"\n# 5 \u00b5m\n'.encode("latin-1"))
    done = netlist(root, design, output)
    assert (done.returncode != 0, output.exists(), "Traceback" in done.stderr) == (True, False, False)


# CONTROL
def test_good_design_point_writes_netlist(root, tmp_path, point):
    design, output = tmp_path / "rx_amp.toml", tmp_path / "rx_amp.spice"
    design.write_text(toml_text(point))
    done = netlist(root, design, output)
    assert (done.returncode, output.read_text().count(".subckt rx_amp")) == (0, 1)
