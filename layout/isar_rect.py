import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "urpm": (79, 20),
    "polyres": (66, 13),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PINS = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("isar_rect")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def nm(value):
    return int(round(value * 200)) * 5


def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y, x1, y1, x2, y2):
    pin = layout.layer(*PINS[layer])
    top.shapes(pin).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))
    top.shapes(pin).insert(db.Text(text, db.Trans(db.Vector(nm(x), nm(y)))))
    top.shapes(layout.layer(*LABELS[layer])).insert(db.Text(text, db.Trans(db.Vector(nm(x), nm(y)))))


# centres of the most cuts that fit between low and high
def column(low, high, size, space):
    count = int((high - low - size) / (size + space) + 1e-9) + 1
    span = size + (count - 1) * (size + space)
    start = low + (high - low - span) / 2 + size / 2
    return [start + k * (size + space) for k in range(count)]


# wires
def vwire(layer, x, y1, y2, width):
    box(layer, x - width / 2, y1, x + width / 2, y2)


def hwire(layer, y, x1, x2, width):
    box(layer, x1, y - width / 2, x2, y + width / 2)


def via1(x, y):
    square("via", x, y, 0.15)


def via2(x, y):
    square("via2", x, y, 0.2)
    box("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via3(x, y):
    square("via3", x, y, 0.2)
    box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box("met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


RISER = 0.26
BUS = 0.4
PITCH = 0.51
SD = 0.36


# met2 bus
def track(y, x1, x2):
    hwire("met2", y, min(x1, x2) - 0.2, max(x1, x2) + 0.2, BUS)


# met1 riser with via1 at each y in vias
def riser(x, y_from, y_to, vias=()):
    ends = [y_from, y_to] + [y + s * 0.16 for y in vias for s in (-1, 1)]
    vwire("met1", x, min(ends), max(ends), RISER)
    for y in vias:
        via1(x, y)


# transistor rows
# Gates are joined in pairs by a poly bar on gate_side (+1 above, -1 below), contacted over
# the pair's shared drain, so the drain leaves on the other side.
def fingers(x0, y0, width, count, gate_side, implant, lvt=False):
    centres = [x0 + k * PITCH for k in range(count + 1)]
    left = centres[0] - SD / 2
    right = centres[-1] + SD / 2
    box("diff", left, y0, right, y0 + width)
    box(implant, left - 0.125, y0 - 0.125, right + 0.125, y0 + width + 0.125)
    if lvt:
        box("lvtn", left - 0.3, y0 - 0.3, right + 0.3, y0 + width + 0.3)

    cuts = column(y0 + 0.06, y0 + width - 0.06, 0.17, 0.17)
    vias = column(cuts[0] - 0.085, cuts[-1] + 0.085, 0.17, 0.19)
    for x in centres:
        for y in cuts:
            square("licon", x, y, 0.17)
        box("li", x - 0.085, cuts[0] - 0.165, x + 0.085, cuts[-1] + 0.165)
        for y in vias:
            square("mcon", x, y, 0.17)

    edge = y0 + width if gate_side > 0 else y0
    bar_near = edge + gate_side * 0.2
    bar_far = edge + gate_side * 0.57
    bar_mid = (bar_near + bar_far) / 2
    far_end = y0 - 0.15 if gate_side > 0 else y0 + width + 0.15
    contacts = []
    for k in range(0, count, 2):
        gate_a = centres[k] + SD / 2
        gate_b = centres[k + 1] + SD / 2
        box("poly", gate_a, far_end, gate_a + 0.15, bar_far)
        box("poly", gate_b, far_end, gate_b + 0.15, bar_far)
        box("poly", gate_a, bar_near, gate_b + 0.15, bar_far)
        x = centres[k + 1]
        square("licon", x, bar_mid, 0.17)
        box("npc", x - 0.185, bar_mid - 0.185, x + 0.185, bar_mid + 0.185)
        box("li", x - 0.085, bar_far if gate_side < 0 else bar_near, x + 0.085,
            bar_near if gate_side < 0 else bar_far)
        square("mcon", x, bar_mid, 0.17)
        contacts.append((x, bar_mid))
    return centres, (vias[0], vias[-1]), contacts


def tap_strip(x1, x2, y, implant):
    box("tap", x1, y, x2, y + 0.53)
    box(implant, x1 - 0.125, y - 0.125, x2 + 0.125, y + 0.655)
    yc = y + 0.265
    for x in column(x1 + 0.12, x2 - 0.12, 0.17, 0.17):
        square("licon", x, yc, 0.17)
    box("li", x1 + 0.04, yc - 0.085, x2 - 0.04, yc + 0.085)
    for x in column(x1 + 0.12, x2 - 0.12, 0.17, 0.19):
        square("mcon", x, yc, 0.17)
    box("met1", x1, yc - 0.3, x2, yc + 0.3)
    return yc


# mim capacitors
def mim(x1, y1, x2, y2):
    box("capm", x1, y1, x2, y2)
    box("met3", x1 - 0.5, y1 - 0.5, x2 + 0.5, y2 + 0.5)
    box("met4", x1 + 0.3, y1 + 0.3, x2 - 0.3, y2 - 0.3)
    for x in column(x1 + 0.4, x2 - 0.4, 0.2, 0.6):
        for y in column(y1 + 0.4, y2 - 0.4, 0.2, 0.6):
            square("via3", x, y, 0.2)


# xhigh_po resistor segments
R_PITCH = 1.0
R_BODY = 50.0
R_BOTTOM = 7.0


def resistor_segment(x):
    top_body = R_BOTTOM + R_BODY
    box("polyres", x - 0.175, R_BOTTOM, x + 0.175, top_body)
    box("poly", x - 0.175, R_BOTTOM - 2.08, x + 0.175, top_body + 2.08)
    for low, high in ((R_BOTTOM - 2.0, R_BOTTOM), (top_body, top_body + 2.0)):
        box("licon", x - 0.095, low, x + 0.095, high)
        box("li", x - 0.175, low - 0.08, x + 0.175, high + 0.08)
        for y in column(low, high, 0.17, 0.19):
            square("mcon", x, y, 0.17)
        box("met1", x - 0.125, low - 0.08, x + 0.125, high + 0.08)


# Segments join alternately at the bottom and the top, so a chain of an even count has both
# ends on the top row.
def resistor_bank(x_first, chains):
    ends = []
    x = x_first
    for count in chains:
        xs = [x + k * R_PITCH for k in range(count)]
        for xk in xs:
            resistor_segment(xk)
        for k in range(count - 1):
            y = R_BOTTOM - 1.6 if k % 2 == 0 else R_BOTTOM + R_BODY + 1.6
            hwire("met1", y, xs[k] - 0.125, xs[k + 1] + 0.125, 0.6)
        ends.append((xs[0], xs[-1]))
        x = xs[-1] + R_PITCH
    first, last = x_first, x - R_PITCH
    box("urpm", first - 0.635, R_BOTTOM - 2.28, last + 0.635, R_BOTTOM + R_BODY + 2.28)
    box("psdm", first - 0.95, R_BOTTOM - 2.855, last + 0.95, R_BOTTOM + R_BODY + 2.855)
    box("npc", first - 0.27, R_BOTTOM - 2.175, last + 0.27, R_BOTTOM + R_BODY + 2.175)
    return ends


def draw():
    axis = 75.0
    pad_top = R_BOTTOM + R_BODY + 2.0

    # resistors: r3 (gp1-bn), r5 (vdd-sense), r6 (sense-vss), r4 (bp-gp2)
    # 50 um segments: r3 and r4 24 each (1200 um), r5 4 (200 um), r6 52 (2600 um).
    chains = [24, 4, 52, 24]
    x_first = axis - (sum(chains) - 1) * R_PITCH / 2
    (r3_a, r3_b), (r5_a, r5_b), (r6_a, r6_b), (r4_a, r4_b) = resistor_bank(x_first, chains)
    hwire("met1", R_BOTTOM + R_BODY + 1.6, r5_b - 0.125, r6_a + 0.125, 0.6)
    x_gp1, x_bn, x_vdd, x_sense = r3_a, r3_b, r5_a, r6_a
    x_vss, x_bp, x_gp2 = r6_b, r4_a, r4_b

    # rows, bottom to top
    y_vss_tap = 72.0
    y_bp_gate, y_bn_gate = 73.5, 74.5
    y_nmos = 76.0
    y_bp, y_bn = 78.5, 79.5
    y_pmos = 81.0
    y_gp1, y_gp2 = 84.5, 85.5
    y_vdd_tap = 86.5
    y_fb = 89.0
    y_gp1_fb, y_gp2_fb, y_sense = 92.5, 93.5, 94.5
    y_vss_top = 95.5

    x0 = axis - 4 * PITCH

    # bridge nmos, fingers of 1 um: mn1 mn1 mn2 mn2 mn1 mn1 mn2 mn2, mirrored about the axis
    n_cols, (n_low, n_high), n_gates = fingers(x0, y_nmos, 1.0, 8, -1, "nsdm")
    # bridge pmos, fingers of 2 um: mp1 mp1 mp2 mp2 mp1 mp1 mp2 mp2
    p_cols, (p_low, p_high), p_gates = fingers(x0, y_pmos, 2.0, 8, +1, "psdm")
    box("nwell", x0 - 1.5, y_pmos - 1.0, x0 + 8 * PITCH + 1.5, y_vdd_tap + 1.2)

    # substrate and well taps
    vss_y = tap_strip(x0 - 0.8, x0 + 8 * PITCH + 0.8, y_vss_tap, "psdm")
    vdd_y = tap_strip(x0 - 0.8, x0 + 8 * PITCH + 0.8, y_vdd_tap, "nsdm")
    hwire("met1", vss_y, x0, x_vss + 0.15, 0.6)

    # sources to the rails
    for x in n_cols[0::2]:
        vwire("met1", x, vss_y, n_high + 0.145, RISER)
    for x in p_cols[0::2]:
        vwire("met1", x, p_low - 0.145, vdd_y, RISER)

    # drains: each column joins the nmos and pmos drains of one side
    for k, x in enumerate(n_cols[1::2]):
        y_bus = y_bp if k % 2 == 0 else y_bn
        riser(x, n_low - 0.145, p_high + 0.145, [y_bus])

    # nmos gates: mn1 on bn, mn2 on bp
    for k, (x, y) in enumerate(n_gates):
        riser(x, y + 0.15, y, [y_bn_gate if k % 2 == 0 else y_bp_gate])
    # pmos gates: mp1 on gp1, mp2 on gp2
    for k, (x, y) in enumerate(p_gates):
        riser(x, y - 0.15, y, [y_gp1 if k % 2 == 0 else y_gp2])

    # feedback nmos, mn5 and mn6 sharing their vdd drain: gp1 | sense | vdd | sense | gp2
    xf = axis - PITCH
    f_cols, (f_low, f_high), (f_gate,) = fingers(xf, y_fb, 2.0, 2, +1, "nsdm", lvt=True)
    vwire("met1", axis, vdd_y, f_high + 0.145, RISER)
    riser(f_cols[0], f_low - 0.145, f_high + 0.145, [y_gp1_fb])
    riser(f_cols[2], f_low - 0.145, f_high + 0.145, [y_gp2_fb])
    riser(axis, f_gate[1] - 0.15, f_gate[1], [y_sense])

    # substrate tap for mn5 and mn6, within the 15 um latch-up distance
    vss_top_y = tap_strip(axis - 2.5, axis + 2.5, y_vss_top, "psdm")
    hwire("met1", vss_top_y, axis, x_vss + 0.15, 0.6)

    # mim capacitors
    # cc1 and cc2 at the ports; the top plates carry RFP and RFN.
    cc = 22.0
    cc1 = (axis - 63.0, 112.0)
    cc2 = (axis + 63.0 - cc, 112.0)
    mim(cc1[0], cc1[1], cc1[0] + cc, cc1[1] + cc)
    mim(cc2[0], cc2[1], cc2[0] + cc, cc2[1] + cc)
    x_cc1_drop = cc1[0] + cc - 2.0
    x_cc2_drop = cc2[0] + 2.0
    vwire("met3", x_cc1_drop, y_bp - 0.3, cc1[1], 1.0)
    vwire("met3", x_cc2_drop, y_bn - 0.3, cc2[1], 1.0)
    via2(x_cc1_drop, y_bp)
    via2(x_cc2_drop, y_bn)

    # cp3 (bn over gp1) left of the axis, cp4 (bp over gp2) mirrored
    cp = 4.0
    cp3 = (axis - 13.0, 100.0)
    cp4 = (axis + 13.0 - cp, 100.0)
    mim(cp3[0], cp3[1], cp3[0] + cp, cp3[1] + cp)
    mim(cp4[0], cp4[1], cp4[0] + cp, cp4[1] + cp)
    x_gp1_drop = cp3[0] + 1.5
    x_gp2_drop = cp4[0] + cp - 1.5
    vwire("met3", x_gp1_drop, y_gp1 - 0.3, cp3[1], 1.0)
    vwire("met3", x_gp2_drop, y_gp2 - 0.3, cp4[1], 1.0)
    for y in (y_gp1, y_gp1_fb):
        via2(x_gp1_drop, y)
    for y in (y_gp2, y_gp2_fb):
        via2(x_gp2_drop, y)

    # top plates of cp3 and cp4 reach the bridge nodes through met3 drops 2 um off the mim
    x_bn_drop = cp3[0] + cp + 2.5
    x_bp_drop = cp4[0] - 2.5
    y_plate = cp3[1] + cp / 2
    hwire("met4", y_plate, cp3[0] + 0.3, x_bn_drop + 0.5, 1.0)
    hwire("met4", y_plate, x_bp_drop - 0.5, cp4[0] + cp - 0.3, 1.0)
    for x in (x_bn_drop, x_bp_drop):
        box("met3", x - 0.5, y_plate - 0.5, x + 0.5, y_plate + 0.5)
        via3(x, y_plate)
    vwire("met3", x_bn_drop, y_bn_gate - 0.3, y_plate + 0.5, 1.0)
    vwire("met3", x_bp_drop, y_bp_gate - 0.3, y_plate + 0.5, 1.0)
    for y in (y_bn, y_bn_gate):
        via2(x_bn_drop, y)
    for y in (y_bp, y_bp_gate):
        via2(x_bp_drop, y)

    # met2 buses
    track(y_bp_gate, n_gates[1][0], x_bp_drop)
    track(y_bn_gate, x_bn_drop, n_gates[2][0])
    track(y_bp, x_cc1_drop, x_bp)
    track(y_bn, x_bn, x_cc2_drop)
    track(y_gp1, x_gp1, p_gates[2][0])
    track(y_gp2, p_gates[1][0], x_gp2)
    track(y_gp1_fb, x_gp1_drop, f_cols[0])
    track(y_gp2_fb, f_cols[2], x_gp2_drop)
    track(y_sense, x_sense, axis)
    y_vdd_link = vdd_y
    track(y_vdd_link, x_vdd, x0)
    via1(x0, y_vdd_link)

    # resistor ends up to their buses
    riser(x_gp1, pad_top - 0.5, y_gp1, [y_gp1])
    riser(x_bn, pad_top - 0.5, y_bn, [y_bn])
    riser(x_vdd, pad_top - 0.5, y_vdd_link, [y_vdd_link])
    riser(x_sense, pad_top - 0.5, y_sense, [y_sense])
    riser(x_vss, pad_top - 0.5, vss_top_y)
    riser(x_bp, pad_top - 0.5, y_bp, [y_bp])
    riser(x_gp2, pad_top - 0.5, y_gp2, [y_gp2])

    # ports
    y_port = cc1[1] + cc / 2
    label("met4", "RFP", cc1[0] + cc / 2, y_port, cc1[0] + 1, y_port - 1, cc1[0] + cc - 1, y_port + 1)
    label("met4", "RFN", cc2[0] + cc / 2, y_port, cc2[0] + 1, y_port - 1, cc2[0] + cc - 1, y_port + 1)
    label("met1", "VDD", axis, vdd_y, x0, vdd_y - 0.2, x0 + 8 * PITCH, vdd_y + 0.2)
    label("met1", "VSS", axis, vss_y, x0, vss_y - 0.2, x0 + 8 * PITCH, vss_y + 0.2)


draw()
out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/isar_rect.gds"
os.makedirs(os.path.dirname(out), exist_ok=True)
layout.write(out)
print(f"{out}: {top.bbox().width() / 1000:.2f} x {top.bbox().height() / 1000:.2f} um")
