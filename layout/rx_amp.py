import math
import sys
from pathlib import Path

import pya

# KLayout's own Python runs this script, so the package is found from the work tree.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fatcasc import design as design_point  # noqa: E402
from fatcasc import kit  # noqa: E402
from fatcasc.netlist import rx_amp  # noqa: E402

# LAYERS
ACTIV, GATPOLY, CONT, PSD, THICKGATEOX = (1, 0), (5, 0), (6, 0), (14, 0), (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25)}

# RULES
VIA_SIZE = {1: 0.19, 2: 0.19, 3: 0.19, 4: 0.19, 5: 0.42}
VIA_SPACE = {1: 0.26, 2: 0.26, 3: 0.26, 4: 0.26, 5: 0.5}
VIA_ENCLOSURE = {1: 0.06, 2: 0.06, 3: 0.06, 4: 0.06, 5: 0.45}  # TopVia1 needs 0.42 of TopMetal1
ARRAY_SPACE = 0.3
TOP_METAL_WIDTH = 1.64
SMALL_PLATE_UM = 2.5
MIM_TO_M5 = 0.6

# NPN13G2 PCELL GEOMETRY, FROM THE EMITTER-ROW ORIGIN
EMITTER_PITCH = 1.85
NPN_EDGE_X, NPN_BOTTOM, NPN_TOP = 3.35, -3.33, 3.78
EMITTER_BAR_Y = (-0.785, 0.77)
COLLECTOR_BAR_Y = (1.02, 1.25)
BASE_BAR_Y = (-1.26, -1.02)

# HV NMOS PCELL GEOMETRY
MOS_PITCH, MOS_STRIP = 0.88, 0.16

# RPPD PCELL GEOMETRY: pads from the body's ends, EXTBlock beyond the body's sides
PAD_NEAR, PAD_FAR = 0.13, 0.43
RPPD_SIDE = 0.2
EXTBLOCK_TO_PSD = 0.31  # EXTB.c, against the pSD that fills each npn13G2 cell
STRING_FLOOR = 2.19  # lowest bottom of RS3's body, which keeps its pad 0.76 um above the ring


def snap(value):
    return round(value / 0.005) * 0.005


class Canvas:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layers = {}

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def box(self, spec, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.top.shapes(self.layer(spec)).insert(pya.DBox(x1, y1, x2, y2))
        return (x1, y1, x2, y2)

    def pcell(self, name, params, x, y, rotation=0):
        cell = self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
        if cell is None:
            raise RuntimeError(f"SG13_dev has no PCell {name}")
        trans = pya.DCplxTrans(1.0, rotation, False, pya.DVector(snap(x), snap(y)))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return cell

    def npn(self, nx, centre, y, flipped=False):
        """An npn13G2 with its emitter row centred on x = centre. A flipped one has its collector bar below."""
        params = {"Nx": nx, "Ny": 1, "le": kit.NPN_LE, "we": kit.NPN_WE}
        if flipped:
            self.pcell("npn13G2", params, centre + (nx - 1) * EMITTER_PITCH / 2, y, 180)
        else:
            self.pcell("npn13G2", params, centre - (nx - 1) * EMITTER_PITCH / 2, y)

    def rppd(self, group, left, bottom):
        """An rppd whose body spans x from left to left + w and y from bottom to bottom + l."""
        self.pcell("rppd", {"w": um(group["w_um"]), "l": um(group["l_um"]), "b": "0"}, left, bottom)

    def rppd_across(self, group, left, bottom):
        """An rppd lying along x, whose body spans x from left to left + l and y from bottom to bottom + w."""
        self.pcell("rppd", {"w": um(group["w_um"]), "l": um(group["l_um"]), "b": "0"}, left + group["l_um"], bottom,
                   90)

    def vias(self, level, x1, y1, x2, y2):
        size, space, enclosure = VIA_SIZE[level], VIA_SPACE[level], VIA_ENCLOSURE[level]
        counts = [math.floor((high - low - 2 * enclosure + space + 1e-6) / (size + space))
                  for low, high in ((x1, x2), (y1, y2))]
        if level < 5 and min(counts) > 3:
            space = ARRAY_SPACE  # V*.b1 for arrays of more than three rows and columns
        spans = []
        for low, high in ((x1, x2), (y1, y2)):
            room = high - low - 2 * enclosure
            count = math.floor((room + space + 1e-6) / (size + space))
            if count < 1:
                raise RuntimeError(f"no room for via level {level} in ({x1}, {y1}; {x2}, {y2})")
            start = (low + high) / 2 - (count * size + (count - 1) * space) / 2
            spans.append([snap(start + index * (size + space)) for index in range(count)])
        for vx in spans[0]:
            for vy in spans[1]:
                self.box(VIA[level], vx, vy, vx + size, vy + size)

    def stack(self, low, high, x1, y1, x2, y2):
        """Metal on every level from low to high over the box, joined by via arrays."""
        for level in range(low, high + 1):
            self.box(METAL[level], x1, y1, x2, y2)
        for level in range(low, high):
            self.vias(level, x1, y1, x2, y2)

    def label(self, level, text, x1, y1, x2, y2):
        self.box(PIN[level], x1, y1, x2, y2)
        self.top.shapes(self.layer(TEXT[level])).insert(
            pya.DText(text, pya.DTrans(pya.DVector(snap((x1 + x2) / 2), snap((y1 + y2) / 2)))))


class Side:
    """Mirror for the P side: geometry is written for the N side (x > 0) and reflected."""

    def __init__(self, canvas, sign):
        self.canvas, self.sign = canvas, sign

    def box(self, spec, x1, y1, x2, y2):
        return self.canvas.box(spec, self.sign * x1, y1, self.sign * x2, y2)

    def stack(self, low, high, x1, y1, x2, y2):
        x1, x2 = sorted((self.sign * x1, self.sign * x2))
        self.canvas.stack(low, high, x1, y1, x2, y2)

    def label(self, level, text, x1, y1, x2, y2):
        x1, x2 = sorted((self.sign * x1, self.sign * x2))
        self.canvas.label(level, text, x1, y1, x2, y2)

    def npn(self, nx, centre, y, flipped=False):
        self.canvas.npn(nx, self.sign * centre, y, flipped)

    def rppd(self, group, left, bottom):
        self.canvas.rppd(group, left if self.sign > 0 else -left - group["w_um"], bottom)

    def rppd_across(self, group, left, bottom):
        self.canvas.rppd_across(group, left if self.sign > 0 else -left - group["l_um"], bottom)


def um(value):
    return f"{value:g}u"


def npn_half(nx):
    return (nx - 1) * EMITTER_PITCH / 2 + NPN_EDGE_X


def emitter_span(nx, centre):
    half = (nx - 1) * EMITTER_PITCH / 2 + 0.925
    return centre - half, centre + half


def pads(group, bottom):
    """(lower pad y1, y2), (upper pad y1, y2) of an rppd whose body starts at bottom."""
    top = bottom + group["l_um"]
    return (bottom - PAD_FAR, bottom - PAD_NEAR), (top + PAD_NEAR, top + PAD_FAR)


def build(point, name, coupling):
    canvas = Canvas(name)
    q1, q2, qd, qk, dq = (point[group]["nx"] for group in ("q1", "q2", "qd", "qk", "dq"))
    cc, rb, rl, rt = point["cc"], point["rb"], point["rl"], point["rt"]
    rref, rs1, rs2, rs3, ri = point["rref"], point["rs1"], point["rs2"], point["rs3"], point["ri"]
    rk1, rk2, rf = point["rk1"], point["rk2"], point["rf"]
    mt, mr = point["mt"], point["mr"]

    # FLOORPLAN
    cap_half = max(cc["w_um"], cc["l_um"]) / 2 + MIM_TO_M5 + 0.3 + TOP_METAL_WIDTH + 0.6
    centre = snap(cap_half + 2.0 + max(npn_half(q1), npn_half(q2) + 2.5))
    # RF lies along x between the input row and the cascode row, clear of the pSD of Q1 and QK below and of the
    # flipped clamp DQ2 above, whose cell reaches NPN_TOP under the Q2 row.
    rf_band = 2 * EXTBLOCK_TO_PSD + 2 * RPPD_SIDE + rf["w_um"]
    q2_above_q1 = snap(max(NPN_TOP + 1.2 - NPN_BOTTOM, 2 * NPN_TOP + rf_band))

    # RS2 and RS3 hang from QD towards the ring, so a longer string lifts every row above the mirror
    qd_above_q1 = q2_above_q1 + 0.3
    string_drop = 0.1 + rs2["l_um"] + 1.62 + rs3["l_um"]
    y_q1 = snap(max(15.5, STRING_FLOOR + string_drop - qd_above_q1))
    y_q2 = snap(y_q1 + q2_above_q1)
    y_rf = snap(y_q1 + NPN_TOP + EXTBLOCK_TO_PSD + RPPD_SIDE)  # RF body bottom
    finger = mt["w_um"] / mt["ng"]
    y_mos = 3.0
    y_gate = y_mos + finger
    vk_rail = (y_gate + 1.2, y_gate + 1.6)            # VK rail under the input row

    # catchers abut Q1 and clamps abut Q2 on the outer side
    q1_outer, q2_outer = centre + npn_half(q1), centre + npn_half(q2)
    qk_x = snap(q1_outer + npn_half(qk))
    dq2_x = snap(q2_outer + npn_half(dq))
    rt_left = snap(qk_x + npn_half(qk) + 1.0)
    rb_left = snap(dq2_x + npn_half(dq) + 1.0)

    # RF starts under the X strap, so its X end needs no wire of its own
    _, q2_right = emitter_span(q2, centre)
    rf_left = snap(q2_right + 0.08)
    rf_right = rf_left + rf["l_um"]
    rf_tail = (rf_right + 0.08, rf_right + 0.48)   # TAIL drop from RF's outer pad
    column_right = max(rt_left + rt["w_um"], rb_left + rb["w_um"], centre + rl["w_um"] / 2, rf_tail[1])

    # Y LEVELS ABOVE THE CASCODE
    y_vb2 = snap(y_q2 + NPN_TOP + 0.9)            # VB2 bus centre
    y_rl = snap(y_vb2 + 1.6)                        # RL body bottom
    y_vcc = snap(max(y_rl + rl["l_um"] + 1.5, y_vb2 + rs1["l_um"] + 2.5) + 1.0)
    vcc_rail = (y_vcc - 1.0, y_vcc + 1.0)
    y_vcmi = snap(y_q1 - 1.14 - 0.28 - rt["l_um"] - 0.43)  # VCMI bus on the RT's lower pads

    sides = {+1: Side(canvas, +1), -1: Side(canvas, -1)}
    nets = {+1: dict(out="OUTP", inp="INN", x="XN", b2="B2N"), -1: dict(out="OUTN", inp="INP", x="XP", b2="B2P")}

    # CORE COLUMNS: the N side is drawn at x > 0, the P side mirrored
    for sign, side in sides.items():
        side.npn(q1, centre, y_q1)
        side.npn(q2, centre, y_q2)
        side.npn(qk, qk_x, y_q1)
        side.npn(dq, dq2_x, y_q2, flipped=True)
        q1_left, q1_right = emitter_span(q1, centre)
        q2_left, q2_right = emitter_span(q2, centre)
        qk_left, qk_right = emitter_span(qk, qk_x)
        dq2_left, dq2_right = emitter_span(dq, dq2_x)

        # collector bars widened upward, base bars widened downward
        for left, right, y in ((q1_left, q1_right, y_q1), (q2_left, q2_right, y_q2)):
            side.box(METAL[1], left, y + COLLECTOR_BAR_Y[0], right, y + 1.7)
            side.box(METAL[1], left - 0.05, y - 1.7, right + 0.05, y + BASE_BAR_Y[1])

        # X: Q1 collector to Q2 emitter
        side.stack(1, 2, q2_left, y_q1 + 1.15, q2_right, y_q1 + 1.7)
        side.box(METAL[2], q2_left, y_q1 + 1.15, q2_right, y_q2 + EMITTER_BAR_Y[0] + 0.1)

        # X and TAIL to the catcher, VK from its base down to the rail
        side.box(METAL[1], q1_right, y_q1 + COLLECTOR_BAR_Y[0], qk_left + 0.1, y_q1 + 1.46)
        side.box(METAL[2], q1_right - 0.1, y_q1 + EMITTER_BAR_Y[0], qk_left + 0.1, y_q1 + 0.2)
        side.box(METAL[1], qk_x - 0.4, vk_rail[0], qk_x + 0.4, y_q1 + BASE_BAR_Y[1])

        # RF: X pad under the X strap, TAIL pad dropped on M2 to the catcher's emitter
        # The drop's run stays 0.29 um above RT's upper pad stack, which ends 0.69 um below the input row.
        side.rppd_across(rf, rf_left, y_rf)
        rf_low, rf_high = pads(rf, rf_left)
        side.stack(1, 2, rf_low[0] - 0.02, y_rf + 0.02, rf_low[1], y_rf + rf["w_um"] - 0.02)
        side.stack(1, 2, rf_high[0], y_rf + 0.02, rf_high[1] + 0.02, y_rf + rf["w_um"] - 0.02)
        side.box(METAL[2], rf_tail[0], y_q1 - 0.4, rf_tail[1], y_rf + rf["w_um"] - 0.02)
        side.box(METAL[2], qk_right - 0.1, y_q1 - 0.4, rf_tail[1], y_q1 + 0.1)

        # OUT: Q2 collector to RL
        (rl_low, rl_high) = pads(rl, y_rl)
        rl_left = centre - rl["w_um"] / 2
        side.rppd(rl, rl_left, y_rl)
        side.stack(1, 2, q2_left, y_q2 + 1.15, q2_right, y_q2 + 1.7)
        side.box(METAL[2], q2_left, y_q2 + 1.15, q2_right, rl_low[1])
        side.stack(1, 2, max(q2_left, rl_left + 0.1), rl_low[0] - 0.15, min(q2_right, rl_left + rl["w_um"] - 0.1),
                   rl_low[1])
        side.label(2, nets[sign]["out"], q2_left, y_vb2 + 0.6, q2_right, rl_low[0] - 0.2)

        # RL to VCC
        side.box(METAL[1], rl_left + 0.02, rl_high[0], rl_left + rl["w_um"] - 0.02, vcc_rail[1])
        side.stack(1, 3, rl_left + 0.1, vcc_rail[0] + 0.2, rl_left + rl["w_um"] - 0.1, vcc_rail[1] - 0.2)

        # TAIL: Q1 emitters down to the mirror drains
        tail_left, tail_right = centre - 2.5, centre + 2.5
        side.box(METAL[2], tail_left, y_gate - 1.55, tail_right, y_q1 + EMITTER_BAR_Y[0] + 0.1)

        # INPUT: base bar to RT on M2, over the catcher's base
        # The via to M2 stays clear of the TAIL strap when Q1 has few emitters.
        rt_bottom = snap(y_q1 - 1.14 - 0.28 - rt["l_um"])
        rt_low, rt_high = pads(rt, rt_bottom)
        side.rppd(rt, rt_left, rt_bottom)
        input_y = (y_q1 - 1.65, y_q1 - 1.2)
        input_right = max(q1_right + 0.05, tail_right + 1.6)
        side.box(METAL[1], q1_right, input_y[0], input_right, input_y[1])
        side.stack(1, 2, input_right - 1.3, input_y[0], input_right, input_y[1])
        side.box(METAL[2], input_right - 1.3, input_y[0], rt_left + 1.5, input_y[1])
        side.stack(1, 2, rt_left + 0.1, rt_high[0], rt_left + 1.5, rt_high[1] + 0.3)
        side.label(1, nets[sign]["inp"], rt_left + 0.1, rt_high[0], rt_left + rt["w_um"] - 0.1, rt_high[1])
        side.stack(1, 4, rt_left + 0.1, rt_low[0] - 0.3, rt_left + rt["w_um"] - 0.1, rt_low[1])

        # B2: base bar through the clamp's collector to RB, RB up to the VB2 bus
        b2_y = (y_q2 - 1.29, y_q2 - 0.99)
        side.box(METAL[1], q2_right, b2_y[0], rb_left + rb["w_um"], b2_y[1])
        rb_bottom = snap(y_q2 - 1.14 + 0.28)
        _, rb_high = pads(rb, rb_bottom)
        side.rppd(rb, rb_left, rb_bottom)
        side.box(METAL[1], rb_left + 0.02, rb_high[0], rb_left + rb["w_um"] - 0.02, y_vb2 + 0.3)
        side.stack(1, 3, rb_left - 0.4, y_vb2 - 0.55, rb_left + rb["w_um"] + 0.4, y_vb2 + 0.55)

        # X to the flipped clamp: emitter to Q2's emitter, base bar up to M2
        side.box(METAL[2], q2_right - 0.1, y_q2 - 0.3, dq2_left + 0.1, y_q2 + 0.5)
        side.box(METAL[1], dq2_left - 0.05, y_q2 - BASE_BAR_Y[1], dq2_right + 0.05, y_q2 + 1.7)
        side.stack(1, 2, dq2_left, y_q2 + 1.15, dq2_right, y_q2 + 1.7)
        side.box(METAL[2], dq2_left, y_q2 + 0.7, dq2_right, y_q2 + 1.7)

    # CROSS-COUPLING ON THE AXIS
    # CCP sits above CCN. Each capacitor takes its bottom plate (X) from one side and its top plate (B2) from
    # the other, so no wires cross and both sides see one M3 run and one M4 run of equal length.
    if coupling:
        cap_w, cap_l = cc["w_um"], cc["l_um"]
        x_wire = {+1: snap(y_q1 + 2.0), -1: snap(y_q2 - 2.8)}
        y_upper = snap(x_wire[-1] - 0.3 - 0.3 + cap_l / 2 + MIM_TO_M5)
        y_lower = snap(y_upper - max(cap_l, TOP_METAL_WIDTH) - 2 * 0.02 - 1.8)  # TM1.b between small plates
        placements = {"upper": (y_upper, -1), "lower": (y_lower, +1)}
        for which, (y_cap, bottom_side) in placements.items():
            canvas.pcell("cmim", {"w": um(cap_w), "l": um(cap_l)}, -cap_w / 2, y_cap - cap_l / 2)
        for sign, side in sides.items():
            q2_left, _ = emitter_span(q2, centre)

            # X on M3 to the bottom plate of the capacitor on its side's row
            y_cap = y_upper if sign < 0 else y_lower
            wire = (x_wire[sign] - 0.3, x_wire[sign] + 0.3)
            side.stack(2, 3, q2_left + 0.3, wire[0], q2_left + 1.5, wire[1])
            side.box(METAL[3], cap_w / 2 + MIM_TO_M5 - 0.1, wire[0], q2_left + 1.5, wire[1])
            side.stack(3, 5, cap_w / 2 + MIM_TO_M5 - 0.1, wire[0], cap_w / 2 + MIM_TO_M5 + 0.8, wire[1])
            side.box(METAL[5], 0, wire[0], cap_w / 2 + MIM_TO_M5 + 0.8, wire[1])

            # B2 on M4 to the top plate of the other row's capacitor
            y_top = y_lower if sign < 0 else y_upper
            b2_y = (y_q2 - 1.29, y_q2 - 0.99)
            stack_x = (q2_left - 1.9, q2_left - 1.2)
            side.box(METAL[1], stack_x[0], b2_y[0], q2_left, b2_y[1])
            side.stack(1, 4, stack_x[0], b2_y[0] - 0.15, stack_x[1], b2_y[1] + 0.15)
            pad_y = (y_top - 0.8, y_top + 0.8) if sign > 0 else (y_top - 1.2, y_top + 0.4)
            pad_x = (cap_w / 2 + MIM_TO_M5 + 0.4, cap_w / 2 + MIM_TO_M5 + 0.4 + 1.4)
            jog = stack_x[0] - 0.2
            side.box(METAL[4], pad_x[0], pad_y[0], jog + 0.5, pad_y[0] + 0.5)
            side.box(METAL[4], jog, min(pad_y[0], b2_y[0] - 0.15), jog + 0.5, max(pad_y[0] + 0.5, b2_y[1] + 0.15))
            side.box(METAL[4], jog, b2_y[0] - 0.15, stack_x[1], b2_y[1] + 0.15)
            side.stack(4, 5, pad_x[0], pad_y[0], pad_x[1], pad_y[1])
            via_x = sorted((sign * pad_x[0], sign * pad_x[1]))
            canvas.vias(5, via_x[0], pad_y[0], via_x[1], pad_y[1])

            # Under 2.5 um the PCell's own TopMetal1 is only 1.26 um wide, under TM1.a, so one strap of the least
            # width covers the plate and the pad. It stays within the plate's height where it can, to keep TM1.b
            # to the other plate.
            if min(cap_w, cap_l) < SMALL_PLATE_UM:
                half = TOP_METAL_WIDTH / 2
                side.box(METAL[6], -half, min(y_top - half, pad_y[0] - 0.02), pad_x[1] + 0.3,
                         max(y_top + half, pad_y[1] + 0.02))
            else:
                side.box(METAL[6], 0, pad_y[0] - 0.2, pad_x[1] + 0.3, pad_y[1] + 0.2)

    # TAIL MIRROR
    mt_width = mt["ng"] * MOS_PITCH + 0.3
    mr_width = mr["ng"] * MOS_PITCH + 0.3
    mt_x = -mt_width / 2
    mr_x = snap(mt_x + mt_width + 1.5)
    canvas.pcell("nmosHV", {"w": um(mt["w_um"]), "l": um(mt["l_um"]), "ng": mt["ng"]}, mt_x, y_mos)
    canvas.pcell("nmosHV", {"w": um(mr["w_um"]), "l": um(mr["l_um"]), "ng": mr["ng"]}, mr_x, y_mos)
    gate_length = mt["l_um"]
    for origin, count, drain_net in ((mt_x, mt["ng"], "tail"), (mr_x, mr["ng"], "gref")):
        for index in range(count + 1):
            x = origin + 0.07 + index * MOS_PITCH
            if index % 2 == 0:
                canvas.box(METAL[1], x, 0.0, x + MOS_STRIP, y_mos + 0.5)
            elif drain_net == "tail":
                canvas.box(METAL[1], x - 0.075, y_gate - 1.6, x + MOS_STRIP + 0.075, y_gate - 0.1)
                canvas.vias(1, x - 0.075, y_gate - 1.6, x + MOS_STRIP + 0.075, y_gate - 0.1)
            else:
                canvas.box(METAL[1], x, y_gate - 0.5, x + MOS_STRIP, y_gate + 0.51)
    canvas.box(METAL[2], mt_x, y_gate - 1.65, mt_x + mt_width, y_gate - 0.05)
    gate_left, gate_right = mt_x + 0.34, mr_x + mr_width - 0.34
    canvas.box(GATPOLY, gate_left, y_gate + 0.1, gate_right, y_gate + 0.6)
    for index in range(int((gate_right - gate_left - 0.3) // 0.5) + 1):
        x = gate_left + 0.15 + index * 0.5
        canvas.box(CONT, x, y_gate + 0.27, x + 0.16, y_gate + 0.43)
    canvas.box(THICKGATEOX, mt_x - 0.3, y_mos - 0.55, mr_x + mr_width + 0.3, y_gate + 0.9)

    # DQK ON THE AXIS
    # DQK is flipped so that its collector bar faces the VK rail, and its TAIL strap runs down to the drain bus.
    canvas.npn(dq, 0.0, y_q1, flipped=True)
    dqk_left, dqk_right = emitter_span(dq, 0.0)
    canvas.box(METAL[1], -0.4, vk_rail[0], 0.4, y_q1 - COLLECTOR_BAR_Y[0])
    canvas.box(METAL[1], dqk_left - 0.05, y_q1 - BASE_BAR_Y[1], dqk_right + 0.05, y_q1 + 1.7)
    canvas.stack(1, 2, dqk_left, y_q1 + 1.15, dqk_right, y_q1 + 1.7)
    canvas.box(METAL[2], dqk_left, y_q1 + 0.7, dqk_right, y_q1 + 1.7)
    canvas.box(METAL[2], -0.4, y_gate - 1.0, 0.4, y_q1)

    # RIGHT COLUMNS: RK1 up to the VB2 bus, RK2 up to the ring, RREF
    rk1_left = snap(column_right + 1.0)
    rk2_left = snap(rk1_left + rk1["w_um"] + 1.0)
    rref_left = snap(rk2_left + rk2["w_um"] + 1.0)
    rk_bottom = snap(vk_rail[0] + 0.48)
    canvas.rppd(rk1, rk1_left, rk_bottom)
    canvas.rppd(rk2, rk2_left, rk_bottom)
    _, rk1_high = pads(rk1, rk_bottom)
    _, rk2_high = pads(rk2, rk_bottom)
    canvas.box(METAL[1], rk1_left + 0.02, min(rk1_high[0], y_vb2 - 0.3), rk1_left + rk1["w_um"] - 0.02,
               max(rk1_high[1], y_vb2 + 0.3))
    canvas.stack(1, 3, rk1_left - 0.4, y_vb2 - 0.55, rk1_left + rk1["w_um"] + 0.4, y_vb2 + 0.55)

    # VK rail from QKP's base to the RK pads
    canvas.box(METAL[1], -qk_x - 0.4, vk_rail[0], rk2_left + rk2["w_um"] - 0.02, vk_rail[1])

    rref_bottom = snap(y_gate + 0.38 + 0.28)
    canvas.rppd(rref, rref_left, rref_bottom)
    rref_low, rref_high = pads(rref, rref_bottom)
    canvas.box(METAL[1], gate_left, y_gate + 0.22, rref_left + rref["w_um"] - 0.02, y_gate + 0.51)
    canvas.box(METAL[1], rref_left + 0.02, min(vcc_rail[0], rref_high[0]), rref_left + rref["w_um"] - 0.02,
               max(vcc_rail[1], rref_high[1]))

    # BIAS COLUMN ON THE LEFT: RS1 over QD, DQD beside it
    qd_x = snap(-(rb_left + rb["w_um"] + 1.2 + npn_half(qd)))
    dqd_x = snap(qd_x - npn_half(qd) - npn_half(dq))
    bias_left = qd_x - rs1["w_um"] / 2
    rs1_bottom = snap(y_vb2 + 0.55)
    canvas.rppd(rs1, bias_left, rs1_bottom)
    _, rs1_high = pads(rs1, rs1_bottom)
    canvas.box(METAL[1], bias_left + 0.02, rs1_high[0], bias_left + rs1["w_um"] - 0.02, vcc_rail[1])
    y_qd = snap(y_vb2 - 0.6 - NPN_TOP)
    canvas.npn(qd, qd_x, y_qd)
    canvas.npn(dq, dqd_x, y_qd)
    qd_left, qd_right = emitter_span(qd, qd_x)
    dqd_left, dqd_right = emitter_span(dq, dqd_x)
    for left, right in ((qd_left, qd_right), (dqd_left, dqd_right)):
        canvas.box(METAL[1], left, y_qd + COLLECTOR_BAR_Y[0], right, y_vb2 + 0.3)
        canvas.stack(1, 3, left, y_vb2 - 0.3, right, y_vb2 + 0.3)
    canvas.box(METAL[1], qd_left - 0.6, y_qd - 1.26, qd_left - 0.3, y_qd + COLLECTOR_BAR_Y[1])
    canvas.box(METAL[1], qd_left - 0.6, y_qd - 1.26, qd_left, y_qd + BASE_BAR_Y[1])
    canvas.box(METAL[1], qd_left - 0.6, y_qd + COLLECTOR_BAR_Y[0], qd_left + 0.1, y_qd + COLLECTOR_BAR_Y[1])

    # DQD base over to its emitter
    canvas.box(METAL[1], dqd_left - 0.05, y_qd - 1.7, dqd_right + 0.05, y_qd + BASE_BAR_Y[1])
    canvas.stack(1, 2, dqd_left, y_qd - 1.7, dqd_right, y_qd - 1.15)
    canvas.box(METAL[2], dqd_left, y_qd - 1.7, dqd_right, y_qd - 0.7)

    # STRING COLUMN: RS2 over RS3 meeting at VCMS, with RI beside
    string_left = snap(dqd_x - npn_half(dq) - 1.2 - max(rs2["w_um"], rs3["w_um"]))
    string_width = min(rs2["w_um"], rs3["w_um"])
    rs2_bottom = snap(y_qd - 0.1 - rs2["l_um"])
    canvas.rppd(rs2, string_left, rs2_bottom)
    rs2_low, rs2_high = pads(rs2, rs2_bottom)
    canvas.stack(1, 2, string_left + 0.02, rs2_high[0], string_left + rs2["w_um"] - 0.02, rs2_high[1] + 0.3)
    canvas.box(METAL[2], string_left + 0.02, y_qd - 0.35, qd_x, y_qd + 0.35)  # VDE from the QD and DQD emitters
    rs3_bottom = snap(rs2_bottom - 1.62 - rs3["l_um"])
    canvas.rppd(rs3, string_left, rs3_bottom)
    rs3_low, rs3_high = pads(rs3, rs3_bottom)
    canvas.box(METAL[1], string_left + 0.02, rs3_high[0], string_left + string_width - 0.02, rs2_low[1])
    canvas.box(METAL[1], string_left + 0.02, 0.5, string_left + rs3["w_um"] - 0.02, rs3_low[1])

    # RI from VCMS down to the CCM drop
    ri_left = snap(string_left - 1.0 - ri["w_um"])
    ri_bottom = snap(rs3_bottom + rs3["l_um"] - ri["l_um"])
    canvas.rppd(ri, ri_left, ri_bottom)
    ri_low, _ = pads(ri, ri_bottom)
    canvas.box(METAL[1], ri_left + 0.02, rs3_high[0], string_left + 0.1, rs3_high[1])
    canvas.stack(1, 4, ri_left + 0.02, ri_low[0] - 0.3, ri_left + ri["w_um"] - 0.02, ri_low[1])

    # BUSES
    left_edge = snap(ri_left - 1.6)
    right_edge = snap(rref_left + rref["w_um"] + 1.0)
    canvas.box(METAL[3], left_edge, y_vb2 - 0.6, right_edge, y_vb2 + 0.6)
    canvas.box(METAL[3], left_edge, y_vcmi - 1.0, column_right, y_vcmi + 1.0)
    canvas.box(METAL[4], left_edge, y_vcmi - 1.0, column_right, y_vcmi + 1.0)
    for x in (-20.0, -10.0, -2.0, 2.0, 10.0, 20.0):
        canvas.vias(3, x - 1.0, y_vcmi - 0.8, x + 1.0, y_vcmi + 0.8)
    vcmi_drop = (left_edge, left_edge + 1.0)
    canvas.box(METAL[4], vcmi_drop[0], ri_low[0] - 0.3, ri_left + ri["w_um"] - 0.02, ri_low[1])
    canvas.box(METAL[3], left_edge, vcc_rail[0], right_edge, vcc_rail[1])
    canvas.label(3, "VCC", -2.0, vcc_rail[0], 2.0, vcc_rail[1])
    for x in (bias_left, rref_left):
        canvas.stack(1, 3, x + 0.02, vcc_rail[0] + 0.2, x + 0.98, vcc_rail[1] - 0.2)

    # DECOUPLING ROW: CCM, CCM, CB2, CB2 from the left
    bank_w, bank_l = point["ccm"]["w_um"], point["ccm"]["l_um"]
    gap = 2.0
    count_ccm, count_cb2 = point["ccm"]["count"], point["cb2"]["count"]
    pitch = bank_w + gap
    row_width = (count_ccm + count_cb2) * pitch - gap
    row_bottom = vcc_rail[1] + 1.5
    row_left = -row_width / 2
    for index in range(count_ccm + count_cb2):
        group = point["ccm"] if index < count_ccm else point["cb2"]
        canvas.pcell("cmim", {"w": um(group["w_um"]), "l": um(group["l_um"])}, row_left + index * pitch,
                     row_bottom)
    row_top = row_bottom + bank_l
    canvas.box(METAL[5], row_left - MIM_TO_M5, vcc_rail[0], row_left + row_width + MIM_TO_M5,
               row_top + MIM_TO_M5)
    for x in (-0.4 * row_width, -0.15 * row_width, 0.15 * row_width, 0.4 * row_width):
        canvas.stack(3, 5, x - 1.5, vcc_rail[0] + 0.2, x + 1.5, vcc_rail[1] - 0.2)

    # top plates joined in pairs, and each bank dropped on M4 to its bus
    for first, count, drop_x, bus_y in ((0, count_ccm, vcmi_drop, y_vcmi),
                                        (count_ccm, count_cb2, None, y_vb2)):
        left = row_left + first * pitch
        right = left + count * pitch - gap
        canvas.box(METAL[6], left, row_top - 3.0, right, row_top + 0.02)
        if drop_x is None:
            drop_x = (right - pitch / 2 - 0.5, right - pitch / 2 + 0.5)
        pad = (drop_x[0] - 0.3, row_top + MIM_TO_M5 + 0.5, drop_x[0] + 1.3, row_top + MIM_TO_M5 + 2.1)
        canvas.box(METAL[6], min(pad[0] - 0.3, left), row_top - 1.0, max(pad[2] + 0.3, left + 2.0), pad[3] + 0.3)
        canvas.stack(4, 5, *pad)
        canvas.vias(5, *pad)
        canvas.box(METAL[4], drop_x[0], bus_y - 0.3, drop_x[1], pad[3])
        if bus_y == y_vb2:
            canvas.stack(3, 4, drop_x[0], bus_y - 0.3, drop_x[1], bus_y + 0.3)
    cell_top = row_top + MIM_TO_M5 + 2.1 + 2.0

    # SUBSTRATE RING
    ring_left, ring_right = left_edge - 1.5, max(right_edge, row_left + row_width + MIM_TO_M5) + 1.5
    ring_left = min(ring_left, row_left - MIM_TO_M5 - 1.5)
    ring_right, ring_left = max(ring_right, -ring_left), min(ring_left, -ring_right)
    ring(canvas, ring_left, 0.0, ring_right, cell_top)
    canvas.box(METAL[1], mt_x, 0.0, mr_x + mr_width, 1.0)
    canvas.box(METAL[1], rk2_left + 0.02, rk2_high[0], ring_right - 0.5, rk2_high[1])
    canvas.label(1, "VSS", -2.0, 0.0, 2.0, 1.0)
    return canvas


def ring(canvas, left, bottom, right, top, width=1.0):
    for x1, y1, x2, y2 in ((left, bottom, right, bottom + width), (left, top - width, right, top),
                           (left, bottom + width, left + width, top - width),
                           (right - width, bottom + width, right, top - width)):
        canvas.box(ACTIV, x1, y1, x2, y2)
        canvas.box(METAL[1], x1, y1, x2, y2)
    canvas.box(PSD, left - 0.1, bottom - 0.1, right + 0.1, bottom + width + 0.1)
    canvas.box(PSD, left - 0.1, top - width - 0.1, right + 0.1, top + 0.1)
    canvas.box(PSD, left - 0.1, bottom - 0.1, left + width + 0.1, top + 0.1)
    canvas.box(PSD, right - width - 0.1, bottom - 0.1, right + 0.1, top + 0.1)
    for x1, y1, x2, y2 in ((left, bottom, right, bottom + width), (left, top - width, right, top),
                           (left, bottom + width, left + width, top - width),
                           (right - width, bottom + width, right, top - width)):
        contacts(canvas, x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)


def contacts(canvas, x1, y1, x2, y2, size=0.16, space=0.2):
    columns = max(1, int((x2 - x1 + space) // (size + space)))
    rows = max(1, int((y2 - y1 + space) // (size + space)))
    x0 = (x1 + x2) / 2 - (columns * size + (columns - 1) * space) / 2
    y0 = (y1 + y2) / 2 - (rows * size + (rows - 1) * space) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * (size + space), y0 + row * (size + space)
            canvas.box(CONT, x, y, x + size, y + size)


def main():
    try:
        point = rx_amp.read(design)  # noqa: F821 (set by klayout -rd)
    except design_point.DesignError as error:
        # KLayout exits with 0 on sys.exit(message), so the message is printed and the code given apart.
        print(f"layout: {error}", file=sys.stderr)
        sys.exit(2)
    coupling = globals().get("coupling", "1") != "0"
    name = point["cell"] if coupling else point["cell"] + "_c0"
    canvas = build(point, name, coupling)
    canvas.layout.write(output)  # noqa: F821 (set by klayout -rd)


main()
