import math
import os
import re
import subprocess

import klayout.db as db
import pytest

from fatcasc import optimise
from fatcasc.design import dumps
from fatcasc.netlist import rx_amp

pytestmark = pytest.mark.slow

PORTS = ("VCC", "VSS", "INP", "INN", "OUTP", "OUTN")
NPN_DEVICES = ("Q1P", "Q1N", "Q2P", "Q2N", "QD", "QKP", "QKN", "DQD", "DQ2P", "DQ2N", "DQK")
TEXT_LAYERS = {(8, 25): (8, 0), (10, 25): (10, 0), (30, 25): (30, 0)}
POLY_RES, METAL2 = (128, 0), (10, 0)
RESISTORS = {"rb": 2, "rl": 2, "rt": 2, "rref": 1, "rs1": 1, "rs2": 1, "rs3": 1, "ri": 1, "rk1": 1, "rk2": 1, "rf": 2}
ACROSS = {"rf"}  # bodies lying along x


def draw(root, design, output, *extra):
    kit_klayout = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    command = ["klayout", "-zz", "-r", str(root / "layout" / "rx_amp.py"), "-rd", f"design={design}",
               "-rd", f"output={output}", *extra]
    environment = dict(os.environ, KLAYOUT_PATH=kit_klayout)
    return subprocess.run(command, cwd=root, env=environment, capture_output=True, text=True, timeout=300)


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def instances(layout, top, prefix):
    """(x1, y1, x2, y2) of every instance of a cell whose name starts with prefix, in um."""
    found = []
    for instance in top.each_inst():
        if instance.cell.name.startswith(prefix):
            box = instance.dbbox()
            found.append((round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)))
    return sorted(found)


def npn_width(nx):
    """Width of the SG13_dev npn13G2 cell with nx emitters, in um."""
    return (nx - 1) * 1.85 + 6.7


def bodies(layout, top):
    """(x1, y1, x2, y2) of every rppd body, from the PolyRes marker, in um."""
    region = db.Region(top.begin_shapes_rec(layout.layer(*POLY_RES))).merged()
    return sorted(tuple(round(value * layout.dbu, 3) for value in (box.left, box.bottom, box.right, box.top))
                  for box in (polygon.bbox() for polygon in region.each()))


def extents(boxes):
    return sorted((round(x2 - x1, 3), round(y2 - y1, 3)) for x1, y1, x2, y2 in boxes)


def designed_extents(point):
    found = []
    for group, count in RESISTORS.items():
        size = (point[group]["w_um"], point[group]["l_um"])
        found += [size[::-1] if group in ACROSS else size] * count
    return sorted(found)


def floor_bodies(layout, top, point):
    size = (point["rf"]["l_um"], point["rf"]["w_um"])
    return [box for box in bodies(layout, top) if extents([box]) == [size]]


def centre(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def pairs(npn, point):
    """The P/N pairs among the npn13G2 boxes, told apart by width. Each DQ2 is the clamp nearest its Q2."""
    def sized(group):
        return [box for box in npn if abs(box[2] - box[0] - npn_width(point[group]["nx"])) < 0.01]

    def nearest_clamp(box):
        return min(sized("dq"), key=lambda clamp: math.dist(centre(clamp), centre(box)))

    found = {"Q1": sized("q1"), "Q2": sized("q2"), "QK": sized("qk")}
    found["DQ2"] = sorted(nearest_clamp(box) for box in found["Q2"])
    return found


@pytest.fixture(scope="module")
def drawn(root, tmp_path_factory):
    output = tmp_path_factory.mktemp("layout") / "rx_amp.gds"
    done = draw(root, root / "designs" / "rx_amp.toml", output)
    assert done.returncode == 0, done.stderr
    return read(output)


# THE COMMITTED DESIGN POINT
def test_top_cell_is_rx_amp(drawn):
    layout, top = drawn
    assert top.name == "rx_amp"


def test_every_port_labelled_on_metal_in_top_cell(drawn):
    layout, top = drawn
    labelled = {}
    for text_layer, metal_layer in TEXT_LAYERS.items():
        texts = top.shapes(layout.layer(*text_layer))
        metal = db.Region(top.begin_shapes_rec(layout.layer(*metal_layer)))
        for shape in texts.each():
            if shape.is_text():
                point = shape.text.trans.disp
                on_metal = not metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty()
                labelled[shape.text.string] = on_metal
    assert labelled == {port: True for port in PORTS}


def test_every_npn13g2_is_drawn(drawn):
    layout, top = drawn
    assert len(instances(layout, top, "npn13G2")) == len(NPN_DEVICES)


@pytest.mark.parametrize("pair", ["Q1", "Q2", "QK", "DQ2"])
def test_pairs_mirror_about_the_axis(drawn, committed_point, pair):
    layout, top = drawn
    found = pairs(instances(layout, top, "npn13G2"), committed_point)[pair]
    assert len(found) == 2
    (x1, y1, x2, y2), mirror = found
    assert (-x2, y1, -x1, y2) == mirror


def test_coupling_capacitors_straddle_the_axis(drawn, committed_point):
    layout, top = drawn
    width = committed_point["cc"]["w_um"]
    caps = [box for box in instances(layout, top, "cmim") if box[2] - box[0] < width + 2]
    assert len(caps) == 2 and all(abs(x1 + x2) < 0.01 for x1, _, x2, _ in caps)


def test_every_resistor_has_its_design_size(drawn, committed_point):
    layout, top = drawn
    assert extents(bodies(layout, top)) == designed_extents(committed_point)
    assert len(instances(layout, top, "rppd")) == sum(RESISTORS.values())


def test_floor_resistors_mirror_about_the_axis(drawn, committed_point):
    layout, top = drawn
    found = floor_bodies(layout, top, committed_point)
    assert len(found) == 2
    (x1, y1, x2, y2), mirror = found
    assert (-x2, y1, -x1, y2) == mirror


def test_floor_resistors_lie_between_the_rows_with_x_under_the_strap(drawn, committed_point):
    layout, top = drawn
    found = pairs(instances(layout, top, "npn13G2"), committed_point)
    metal2 = db.Region(top.begin_shapes_rec(layout.layer(*METAL2))).merged()
    floors = floor_bodies(layout, top, committed_point)
    assert len(floors) == 2
    for x1, y1, x2, y2 in floors:
        sign = 1 if x1 > 0 else -1
        q1, q2, clamp = (next(box for box in found[pair] if box[0] * sign > 0) for pair in ("Q1", "Q2", "DQ2"))
        assert q1[3] < y1 and y2 < min(q2[1], clamp[1])

        # the inner pad's M1 lies 0.13 to 0.43 um beyond the body's inner end
        inner = x1 if sign > 0 else x2
        pad = db.DBox(inner - sign * 0.43, y1 + 0.02, inner - sign * 0.13, y2 - 0.02).to_itype(layout.dbu)
        strap = metal2.interacting(db.Region(pad))
        assert (db.Region(pad) - metal2).is_empty()
        assert not strap.interacting(db.Region(db.DBox(*q2).to_itype(layout.dbu))).is_empty()


# OTHER DESIGN POINTS
def test_baseline_cell_leaves_out_only_the_coupling(root, tmp_path, drawn):
    output = tmp_path / "rx_amp_c0.gds"
    done = draw(root, root / "designs" / "rx_amp.toml", output, "-rd", "coupling=0")
    layout, top = read(output)
    full_layout, full_top = drawn
    assert (done.returncode, top.name) == (0, "rx_amp_c0")
    assert len(instances(layout, top, "cmim")) == len(instances(full_layout, full_top, "cmim")) - 2
    assert instances(layout, top, "npn13G2") == instances(full_layout, full_top, "npn13G2")
    assert bodies(layout, top) == bodies(full_layout, full_top)


def test_single_emitter_point_still_draws(root, tmp_path, point):
    point["q1"]["nx"] = 1
    design, output = tmp_path / "rx_amp.toml", tmp_path / "rx_amp.gds"
    design.write_text(dumps(point))
    done = draw(root, design, output)
    assert done.returncode == 0, done.stderr
    assert len(instances(*read(output), "npn13G2")) == len(NPN_DEVICES)


@pytest.mark.parametrize("end", ["low", "high"])
def test_search_space_ends_draw_every_resistor(root, tmp_path, committed_point, end):
    variables = optimise.load_space(optimise.BLOCKS["rx_amp"].space, rx_amp.FIELDS)
    point = dict(zip(("low", "high"), optimise.space_ends(committed_point, variables)))[end]
    design, output = tmp_path / "rx_amp.toml", tmp_path / "rx_amp.gds"
    design.write_text(dumps(point))
    done = draw(root, design, output)
    assert done.returncode == 0, done.stderr
    layout, top = read(output)
    assert extents(bodies(layout, top)) == designed_extents(point)
    assert len(floor_bodies(layout, top, point)) == 2


@pytest.mark.parametrize("change, message", [
    (lambda point: point.pop("rb"), r"group \[rb\] is missing"),
    (lambda point: point.update(kit="nokit"), r"unknown kit 'nokit'"),
    (lambda point: point["q2"].pop("nx"), r"missing the field 'nx'"),
])
def test_bad_design_point_draws_nothing(root, tmp_path, point, change, message):
    change(point)
    design, output = tmp_path / "rx_amp.toml", tmp_path / "rx_amp.gds"
    design.write_text(dumps(point))
    done = draw(root, design, output)
    assert (done.returncode != 0, output.exists()) == (True, False)
    assert re.search(message, done.stderr)


def test_missing_design_point_draws_nothing(root, tmp_path):
    output = tmp_path / "rx_amp.gds"
    done = draw(root, tmp_path / "absent.toml", output)
    assert (done.returncode != 0, output.exists(), "no such design point" in done.stderr) == (True, False, True)
