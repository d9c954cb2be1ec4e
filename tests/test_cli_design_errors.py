import os
import re
import subprocess
import sys

import pytest

from fatcasc.design import dumps


def fatcasc(root, *arguments):
    command = [sys.executable, "-m", "fatcasc", *arguments]
    environment = dict(os.environ, PYTHONPATH=str(root))
    return subprocess.run(command, cwd=root, env=environment, capture_output=True, text=True, timeout=60)


def netlist(root, design, output):
    return fatcasc(root, "netlist", "rx_amp", "--design", str(design), "--output", str(output))


# BAD DESIGN POINTS
def missing_file(design, point):
    pass


def garbled(design, point):
    design.write_text('cell = "rx_amp"\nkit = "ihp-sg13g2"\n[q1\nnx = 8\n')


def drop_group(design, point):
    del point["q2"]
    design.write_text(dumps(point))


def drop_field(design, point):
    del point["rl"]["l_um"]
    design.write_text(dumps(point))


def wrong_type(design, point):
    point["q1"]["nx"] = "8"
    design.write_text(dumps(point))


def boolean_count(design, point):
    point["q1"]["nx"] = True
    design.write_text(dumps(point))


def string_width(design, point):
    point["cc"]["w_um"] = "5.0"
    design.write_text(dumps(point))


def out_of_range(design, point):
    point["q1"]["nx"] = 11
    design.write_text(dumps(point))


def below_range(design, point):
    point["rb"]["w_um"] = 0.49
    design.write_text(dumps(point))


def unknown_field(design, point):
    point["mt"]["nf"] = 4
    design.write_text(dumps(point))


def unknown_group(design, point):
    point["q9"] = {"nx": 1}
    design.write_text(dumps(point))


def no_kit(design, point):
    point["kit"] = "nokit"
    design.write_text(dumps(point))


@pytest.mark.parametrize("write, message", [
    (missing_file, r"rx_amp\.toml: no such design point"),
    (garbled, r"not valid TOML"),
    (drop_group, r"\[q2\].*missing"),
    (drop_field, r"\[rl\].*'l_um'"),
    (wrong_type, r"\[q1\] nx.*whole number"),
    (boolean_count, r"\[q1\] nx = True must be a whole number"),
    (string_width, r"\[cc\] w_um = '5.0' must be a number"),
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
    assert (done.returncode, output.exists()) == (2, False)
    assert re.search(message, done.stderr) and "Traceback" not in done.stderr


def test_design_file_not_utf8_is_refused(root, tmp_path):
    design, output = tmp_path / "rx_amp.toml", tmp_path / "rx_amp.spice"
    design.write_bytes('cell = "rx_amp"\n# 5 \u00b5m\n'.encode("latin-1"))
    done = netlist(root, design, output)
    assert (done.returncode, output.exists(), "Traceback" in done.stderr) == (2, False, False)


# UNKNOWN BLOCK
# The rx_amp design point is passed so that a netlister picked by mistake has a valid point to write.
def test_unknown_block_is_refused(root, tmp_path):
    output = tmp_path / "nosuchblock.spice"
    done = fatcasc(root, "netlist", "nosuchblock", "--design", "designs/rx_amp.toml", "--output", str(output))
    assert (done.returncode, output.exists(), (root / "build" / "cells" / "nosuchblock.spice").exists()) == \
        (2, False, False)
    assert "no netlister for 'nosuchblock'" in done.stderr and "Traceback" not in done.stderr


def test_unknown_block_without_options_is_refused(root):
    done = fatcasc(root, "netlist", "nosuchblock")
    assert (done.returncode, (root / "build" / "cells" / "nosuchblock.spice").exists()) == (2, False)
    assert "no netlister for 'nosuchblock'" in done.stderr and "Traceback" not in done.stderr


# CONTROL
def test_good_design_point_writes_netlist(root, tmp_path, point):
    design, output = tmp_path / "rx_amp.toml", tmp_path / "rx_amp.spice"
    design.write_text(dumps(point))
    done = netlist(root, design, output)
    assert (done.returncode, output.read_text().count(".subckt rx_amp")) == (0, 1)
