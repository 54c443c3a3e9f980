# Comparator layout

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Mos, Sheet, contacts, pin_ports, tap  # noqa: E402

WIDTH = 24.0
CENTER = WIDTH / 2
PAD = 0.38
RING = 0.5
DIP_X = 7.9
DIN_X = 16.1
VSS_X = (0.3, 23.7)
VDD_X = 1.1
VDD_RIGHT = 22.9
CLKC_X = 1.8
VRST_X = 2.5
VBT_X = 22.2
TOP = 40.4


def ring(s, x1, y1, x2, y2):
    # draw four sides, keeping contacts off the corners
    sides = [(x1, y1, x2, y1 + RING), (x1, y2 - RING, x2, y2),
             (x1, y1, x1 + RING, y2), (x2 - RING, y1, x2, y2)]
    for box in sides:
        s.box("Activ", *box)
        s.box("pSD", box[0] - 0.03, box[1] - 0.03, box[2] + 0.03, box[3] + 0.03)
        s.box("Metal1", *box)
    contacts(s, x1, y1, x2, y1 + RING)
    contacts(s, x1, y2 - RING, x2, y2)
    contacts(s, x1, y1 + RING + 0.1, x1 + RING, y2 - RING - 0.1)
    contacts(s, x2 - RING, y1 + RING + 0.1, x2, y2 - RING - 0.1)


def dummy(s, kind, w, l, x, y, flip, edge):
    # tie every terminal to the ring side at x = edge
    device = Mos(s, kind, w, l, 1, x, y, flip=flip, source=False, drain=False)
    y1 = min(device.gate_y - 0.13, device.bottom)
    y2 = max(device.gate_y + 0.13, device.top)
    if edge < device.left:
        s.box("Metal1", edge, y1, device.right - 0.07, y2)
    else:
        s.box("Metal1", device.left + 0.07, y1, edge, y2)
    return device


def single(s, kind, w, l, x, y, flip, side):
    # place one finger, drain on the strip nearer the axis
    device = Mos(s, kind, w, l, 1, x, y, flip=flip, source=False, drain=False)
    outer, inner = device.strips if side < 0 else device.strips[::-1]
    return device, outer, inner


def mirror(width, offset, side):
    # left edge of a device set mirror-wise about the axis
    return CENTER + offset if side > 0 else CENTER - offset - width


def rail(s, x, edge, device):
    # join a source strip to a tap strip on Metal1
    y1, y2 = (device.top - 0.1, edge) if edge > device.top else (edge, device.bottom + 0.1)
    s.box("Metal1", x - 0.08, y1, x + 0.08, y2)


def widen(s, x, y):
    # pad out a via on a short strip to the Metal1 minimum area
    s.box("Metal1", x - 0.175, y - 0.145, x + 0.175, y + 0.145)


def riser(s, x, y1, y2, width):
    # draw a vertical Metal3 wire that stops exactly on the edge
    s.box("Metal3", x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def pad(s, x, y):
    s.box("Metal3", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def draw(layout, labels=False):
    s = Sheet(layout, "comparator")
    ports = {}

    def port(name, x, y):
        pad(s, x, y)
        ports.setdefault(name, []).append((x, y))

    # place the offset pair, A B B A between dummies
    gap = 0.5
    unit = 2.94
    stub = 1.18
    row = 2 * stub + 4 * unit + 5 * gap
    x = CENTER - row / 2
    base = 2.0
    offset = []
    ring_left, ring_right = x - 0.6 - RING, x + row + 0.6 + RING
    dummy(s, "nmos", 2, 0.5, x, base, True, ring_left + RING)
    x += stub + gap
    for _ in range(4):
        offset.append(Mos(s, "nmos", 6, 0.5, 3, x, base, flip=True))
        x += unit + gap
    dummy(s, "nmos", 2, 0.5, x, base, True, ring_right - RING)
    a1, b1, b2, a2 = offset
    ring(s, ring_left, base - 1.28, ring_right, a1.source_y + 0.42 + RING)

    # join the otail sources and the vcal gates
    s.box("Metal1", a1.sources[0] - 0.08, a1.source_y - 0.08,
          a2.sources[-1] + 0.08, a1.source_y + 0.08)
    s.box("Metal1", b1.gate_right, b1.gate_y - 0.13, b2.gate_left, b1.gate_y + 0.13)

    # run vhold under the pair to its pad
    hold_y = base - 1.03
    for device in (a1, a2):
        xg = (device.gate_left + device.gate_right) / 2
        s.via(xg, device.gate_y, "Metal1", "Metal2")
        s.wire("Metal2", [(xg, device.gate_y), (xg, hold_y)], 0.3)
    xh1 = (a1.gate_left + a1.gate_right) / 2
    xh2 = (a2.gate_left + a2.gate_right) / 2
    s.wire("Metal2", [(xh1, hold_y), (xh2, hold_y)], 0.3)
    s.via(xh2, hold_y, "Metal2", "Metal3")
    riser(s, xh2, 0, hold_y, 0.38)
    port("vhold", xh2, PAD / 2)

    # bring vcal down from the middle of the B bar
    s.via(CENTER, b1.gate_y, "Metal1", "Metal3")
    riser(s, CENTER, 0, b1.gate_y, 0.38)
    port("vcal", CENTER, PAD / 2)

    # join the din drains, dip over them on Metal4
    s.box("Metal2", b1.drains[-1], b1.drain_y - 0.1, b2.drains[0], b1.drain_y + 0.1)
    for xd in (a1.drains[0], a2.drains[-1]):
        s.via(xd, a1.drain_y, "Metal2", "Metal4")
    s.wire("Metal4", [(a1.drains[0], a1.drain_y), (a2.drains[-1], a1.drain_y)], 0.3)
    s.via(DIP_X, a1.drain_y, "Metal3", "Metal4")
    jog_y = a1.source_y + 0.55
    s.via(b2.drains[-1], a1.drain_y, "Metal2", "Metal3")
    s.wire("Metal3", [(b2.drains[-1], a1.drain_y), (b2.drains[-1], jog_y)], 0.3)
    s.via(b2.drains[-1], jog_y, "Metal3", "Metal4")
    s.via(DIN_X, jog_y, "Metal3", "Metal4")
    s.wire("Metal4", [(b2.drains[-1], jog_y), (DIN_X, jog_y)], 0.3)
    spine_bottom = {DIP_X: a1.drain_y, DIN_X: jog_y}

    # place the offset switch and follower left, the mirror in the middle
    low = a1.source_y + 0.42 + RING
    osw = Mos(s, "nmos", 8, 0.13, 4, 3.2, low + 0.8)
    follow = Mos(s, "nmos", 1, 0.5, 1, osw.right + 0.6, osw.bottom, source=False, drain=False)
    otail = Mos(s, "nmos", 20, 0.26, 10, CENTER - 3.35, osw.gate_y + 0.77)
    s.box("Metal1", osw.sources[-1], osw.source_y - 0.08, follow.strips[0] + 0.08, osw.source_y + 0.08)
    s.box("Metal1", follow.strips[0] - 0.08, osw.source_y, follow.strips[0] + 0.08, follow.bottom + 0.1)
    xo = a1.sources[0]
    s.via(xo, a1.source_y, "Metal1", "Metal2")
    s.via(xo, osw.source_y, "Metal1", "Metal2")
    s.wire("Metal2", [(xo, a1.source_y), (xo, osw.source_y)], 0.3)

    # join otailm from the switch to the mirror
    xm = osw.right + 0.26
    s.wire("Metal2", [(osw.drains[-1], osw.drain_y), (xm, osw.drain_y), (xm, otail.drain_y)], 0.3)
    s.wire("Metal2", [(xm, otail.drain_y), (otail.drains[0], otail.drain_y)], 0.3)

    # tie the mirror source to the ring
    xs = otail.sources[0]
    s.box("Metal1", xs - 0.15, low - RING, xs + 0.15, otail.source_y)

    # carry vcal across to the follower gate
    xf = follow.gate_left - 0.1
    s.box("Metal1", xf - 0.15, follow.gate_y - 0.13, follow.gate_left, follow.gate_y + 0.13)
    s.wire("Metal3", [(CENTER, b1.gate_y), (CENTER, follow.gate_y)], 0.3)
    s.via(CENTER, follow.gate_y, "Metal3", "Metal4")
    s.via(xf, follow.gate_y, "Metal1", "Metal4")
    s.wire("Metal4", [(CENTER, follow.gate_y), (xf, follow.gate_y)], 0.3)

    # place the clamp PMOS in its own well
    clamp = Mos(s, "pmos", 1, 0.13, 1, 3.9, otail.bottom + 0.2, source=False, drain=False)
    s.box("NWell", 2.6, osw.gate_y + 0.45, clamp.right + 0.6, clamp.gate_y + 0.5)
    tap(s, "ntap", 3.0, clamp.bottom, 3.4, clamp.top)
    s.box("Metal1", VDD_X - 0.2, clamp.bottom, 3.4, clamp.bottom + 0.4)
    s.via(VDD_X, clamp.bottom + 0.2, "Metal1", "Metal3")

    # join oclamp from the follower to the clamp
    xd = follow.strips[1]
    yd = (follow.bottom + follow.top) / 2
    s.via(xd, yd, "Metal1", "Metal2")
    xc = clamp.strips[1]
    yc = clamp.bottom + 0.8
    s.via(xc, yc, "Metal1", "Metal3")
    s.wire("Metal2", [(xd, yd), (xd, clamp.bottom + 0.2)], 0.2)
    s.via(xd, clamp.bottom + 0.2, "Metal2", "Metal3")
    s.wire("Metal3", [(xd, clamp.bottom + 0.2), (xc, clamp.bottom + 0.2), (xc, yc)], 0.3)

    # take the clamp source to vrst and clkc onto both gates
    ys = clamp.bottom + 0.2
    s.via(clamp.strips[0], ys, "Metal1", "Metal2")
    s.wire("Metal2", [(clamp.strips[0], ys), (VRST_X, ys)], 0.3)
    s.via(VRST_X, ys, "Metal2", "Metal3")
    s.box("Metal1", clamp.gate_left - 0.45, clamp.gate_y - 0.13, clamp.gate_left, clamp.gate_y + 0.13)
    for device, x in ((osw, osw.gate_left + 0.15), (clamp, clamp.gate_left - 0.3)):
        s.via(x, device.gate_y, "Metal1", "Metal2")
        s.wire("Metal2", [(x, device.gate_y), (CLKC_X, device.gate_y)], 0.3)
        s.via(CLKC_X, device.gate_y, "Metal2", "Metal3")
    clkc_bottom = osw.gate_y

    # lay the substrate strip under the time-out row
    s1 = (11.85, 12.3)
    tap(s, "ptap", 2.6, s1[0], 21.4, s1[1])
    s.box("Metal1", 0.2, s1[0], 23.8, s1[1])

    # place the time-out and clock inverter devices
    row_n = 12.65
    row_p = 19.31
    ck_n = Mos(s, "nmos", 2, 0.13, 1, CENTER - 0.405, row_n, source=False, drain=False)
    ck_p = Mos(s, "pmos", 4, 0.13, 1, CENTER - 0.405, row_p - 4, flip=True, source=False, drain=False)
    rail(s, ck_n.strips[0], s1[1], ck_n)
    timeout = {}
    for side in (-1, 1):
        n_in = single(s, "nmos", 0.3, 0.13, mirror(0.81, 4.89, side), row_n, False, side)
        p_in = single(s, "pmos", 1, 0.13, mirror(0.81, 4.89, side), row_p - 1, True, side)
        timeout[side] = (n_in, p_in)
        rail(s, n_in[1], s1[1], n_in[0])

    # place the output force and its load match beside the NOR
    # The force (gate tmo) and its cut-off (gate lnb) sit on opposite sides,
    # so lpb and lnb stay local and only the stack node crosses.
    force = single(s, "nmos", 2, 0.13, 5.0, row_n, False, -1)[0]
    match_cut = single(s, "nmos", 1, 0.13, 3.8, row_n, False, -1)[0]
    cut = single(s, "nmos", 1, 0.13, WIDTH - 5.81, row_n, False, 1)[0]
    match = single(s, "nmos", 2, 0.13, WIDTH - 4.61, row_n, False, 1)[0]
    for device, x in ((match_cut, match_cut.strips[0]), (match_cut, match_cut.strips[1]),
                      (cut, cut.strips[1]), (match, match.strips[1])):
        rail(s, x, s1[1], device)

    # lay the well strip between the PMOS rows
    t1 = (19.95, 20.45)
    s.box("NWell", 2.8, 15.0, 21.2, 23.5)
    tap(s, "ntap", 3.3, t1[0], 20.7, t1[1])
    s.box("Metal1", 0.2, t1[0], 23.8, t1[1])
    for device, x in ((ck_p, ck_p.strips[0]), (timeout[-1][1][0], timeout[-1][1][1])):
        rail(s, x, t1[0], device)

    # widen the inverter gate bar, start clkcb
    s.box("Metal1", CENTER - 0.4, ck_n.gate_y - 0.13, CENTER + 0.4, ck_n.gate_y + 0.13)
    xb = ck_n.strips[1]
    s.via(xb, 14.2, "Metal1", "Metal3")
    s.via(xb, 15.6, "Metal1", "Metal3")
    clock_y = ck_n.gate_y

    # connect dip and din to the NOR inputs
    for side, spine in ((-1, DIP_X), (1, DIN_X)):
        (n_dev, _, _), (p_dev, _, _) = timeout[side]
        xg = n_dev.gates[0] if side < 0 else p_dev.gates[0]
        x1, x2 = sorted((n_dev.gates[0], p_dev.gates[0]))
        s.box("Metal1", x1 - 0.15, n_dev.gate_y, x2 + 0.15, p_dev.gate_y)
        s.box("Metal1", min(xg, spine), 15.6 - 0.13, max(xg, spine), 15.6 + 0.13)
        s.via(spine, 15.6, "Metal1", "Metal3")

    # route tmo and tnor
    tmo_y, tnor_y = 16.2, 18.45
    (n_l, _, n_l_drain), (p_l, _, p_l_drain) = timeout[-1]
    (_, _, n_r_drain), (_, p_r_outer, p_r_inner) = timeout[1]
    mid_n = (row_n + n_l.top) / 2
    for x, y, track in ((n_l_drain, mid_n, tmo_y), (n_r_drain, mid_n, tmo_y),
                        (p_r_outer, p_l.top - 0.21, tmo_y)):
        s.via(x, y, "Metal1", "Metal3")
        widen(s, x, y)
        s.wire("Metal3", [(x, y), (x, track)], 0.2)
        s.via(x, track, "Metal2", "Metal3")
    for metal in ("Metal2", "Metal3"):
        s.box(metal, n_r_drain - 0.19, tmo_y - 0.19, p_r_outer + 0.19, tmo_y + 0.19)
    for x in (p_l_drain, p_r_inner):
        s.via(x, tnor_y, "Metal1", "Metal2")
    s.wire("Metal2", [(p_l_drain, tnor_y), (p_r_inner, tnor_y)], 0.3)

    # take tmo to the force gate
    xf = force.gates[0]
    s.via(xf, force.gate_y, "Metal1", "Metal2")
    widen(s, xf, force.gate_y)
    s.wire("Metal2", [(xf, force.gate_y), (xf, tmo_y), (p_r_outer, tmo_y)], 0.3)

    # cross the stack node
    fo_y = 13.55
    # fo drops below the short cut device's gate pad
    jog_x, cut_y = cut.strips[0] - 0.7, 13.0
    s.via(force.strips[1], fo_y, "Metal1", "Metal2")
    s.via(cut.strips[0], cut_y, "Metal1", "Metal2")
    s.wire("Metal2", [(force.strips[1], fo_y), (jog_x, fo_y), (jog_x, cut_y), (cut.strips[0], cut_y)], 0.3)

    # tie the match gate to vss beside it
    xt = match.right + 0.3
    s.box("Metal1", match.gates[0], match.gate_y - 0.13, xt + 0.08, match.gate_y + 0.13)
    s.box("Metal1", xt - 0.08, s1[1] - 0.1, xt + 0.08, match.gate_y)

    # place the latch PMOS row
    row_lp = 21.06
    latch_p = Mos(s, "pmos", 4, 0.13, 2, CENTER - 0.66, row_lp, drain=False)
    lat = {}
    for side in (-1, 1):
        cross = Mos(s, "pmos", 4, 0.13, 2, mirror(1.32, 1.26, side), row_lp)
        pre = Mos(s, "pmos", 6, 0.13, 3, mirror(1.83, 3.18, side), row_lp)
        buf = single(s, "pmos", 0.5, 0.13, mirror(0.81, 5.61, side), row_lp, False, side)
        out = Mos(s, "pmos", 3, 0.13, 2, mirror(1.32, 7.02, side), row_lp)
        lat[side] = {"cross_p": cross, "pre": pre, "buf_p": buf, "out_p": out}
        for device in (pre, out):
            for x in device.sources:
                rail(s, x, t1[1], device)
        rail(s, buf[1], t1[1], buf[0])
    for x in latch_p.sources:
        rail(s, x, t1[1], latch_p)

    # join the latch node
    latch_y = latch_p.source_y
    xl = [lat[-1]["cross_p"].sources[-1], lat[1]["cross_p"].sources[0]]
    for x in xl:
        s.via(x, latch_y, "Metal1", "Metal2")
    s.wire("Metal2", [(xl[0], latch_y), (xl[1], latch_y)], 0.3)
    s.box("Metal1", CENTER - 0.145, latch_p.drain_y - 0.145, CENTER + 0.145, latch_p.drain_y + 0.145)
    s.via(CENTER, latch_p.drain_y, "Metal1", "Metal2")
    s.wire("Metal2", [(CENTER, latch_p.drain_y), (CENTER, latch_y)], 0.3)

    # merge pSD across each PMOS row
    s.box("pSD", 3.48, row_lp - 0.3, 20.52, row_lp + 2.3)
    s.box("pSD", 4.32, row_p - 4.3, 19.98, row_p + 0.3)

    # place the latch NMOS row
    row_ln = 26.8
    s2 = (29.45, 29.85)
    for side in (-1, 1):
        hold = single(s, "nmos", 2, 0.13, mirror(0.81, 2.03, side), row_ln, True, side)
        reset = Mos(s, "nmos", 4, 0.13, 2, mirror(1.32, 3.39, side), row_ln, flip=True, drain=False)
        buf = single(s, "nmos", 1, 0.13, mirror(0.81, 5.26, side), row_ln, True, side)
        out = single(s, "nmos", 0.5, 0.13, mirror(0.81, 6.62, side), row_ln, True, side)
        lat[side].update({"hold": hold, "reset": reset, "buf_n": buf, "out_n": out})
        for device in (hold, buf, out):
            rail(s, device[1], s2[0], device[0])
        for x in reset.sources:
            rail(s, x, s2[0], reset)
    tap(s, "ptap", 2.6, s2[0], 21.4, s2[1])
    s.box("Metal1", 0.2, s2[0], 23.8, s2[1])

    # join P and N gates across the channel
    clkc_y, lp_y, ln_y = 24.0, 25.2, 25.8
    column = {}
    for side in (-1, 1):
        d = lat[side]
        cross, hold = d["cross_p"], d["hold"][0]
        xc = cross.gates[-1] if side < 0 else cross.gates[0]
        x1, x2 = sorted((xc, hold.gates[0]))
        s.box("Metal1", x1 - 0.15, cross.gate_y, x2 + 0.15, hold.gate_y)
        column[("hold", side)] = (x1 + x2) / 2
        buf_p, buf_n = d["buf_p"][0], d["buf_n"][0]
        x1, x2 = sorted((buf_p.gates[0], buf_n.gates[0]))
        s.box("Metal1", x1 - 0.15, buf_p.gate_y, x2 + 0.15, buf_n.gate_y)
        column[("buf", side)] = (x1 + x2) / 2
        out_p, out_n = d["out_p"], d["out_n"][0]
        xo = out_p.gates[-1] if side < 0 else out_p.gates[0]
        x1, x2 = sorted((xo, out_n.gates[0]))
        s.box("Metal1", x1 - 0.15, out_p.gate_y, x2 + 0.15, out_n.gate_y)
        column[("out", side)] = (x1 + x2) / 2

        # tap the precharge gates onto clkc
        pre = d["pre"]
        xg = pre.gates[0] if side < 0 else pre.gates[-1]
        s.box("Metal1", xg - 0.15, pre.gate_y, xg + 0.15, clkc_y)
        s.via(xg, clkc_y, "Metal1", "Metal2")
        column[("pre", side)] = xg

    # cross-couple lp and ln
    s.via(column[("buf", -1)], lp_y, "Metal1", "Metal2")
    s.via(column[("hold", 1)], lp_y, "Metal1", "Metal2")
    s.wire("Metal2", [(column[("buf", -1)], lp_y), (column[("hold", 1)], lp_y)], 0.3)
    s.via(column[("hold", -1)], ln_y, "Metal1", "Metal2")
    s.via(column[("buf", 1)], ln_y, "Metal1", "Metal2")
    s.wire("Metal2", [(column[("hold", -1)], ln_y), (column[("buf", 1)], ln_y)], 0.3)
    s.wire("Metal2", [(CLKC_X, clkc_y), (column[("pre", 1)], clkc_y)], 0.3)
    s.via(CLKC_X, clkc_y, "Metal2", "Metal3")

    # Feed the clock inverter down the middle from the clkc track, so that
    # clkc crosses both Di spines alike.
    feed_x = CENTER - 0.4
    s.via(feed_x, clkc_y, "Metal2", "Metal3")
    riser(s, feed_x, clock_y, clkc_y, 0.2)
    s.via(feed_x, clock_y, "Metal1", "Metal3")

    # take clkcb up to the latch device gate
    xg = xb
    s.box("Metal1", xg - 0.15, latch_p.gate_y, xg + 0.15, 24.6)
    s.via(xg, 24.6, "Metal1", "Metal3")
    s.wire("Metal3", [(xb, 14.2), (xb, 24.6)], 0.2)

    # join the lp and ln drains
    node_y = row_ln + 0.6
    for side, track in ((-1, lp_y), (1, ln_y)):
        d = lat[side]
        reset, hold = d["reset"], d["hold"]
        xs = [reset.strips[1], hold[2]]
        for x in xs:
            s.via(x, node_y, "Metal1", "Metal2")
        s.wire("Metal2", [(min(xs), node_y), (max(xs), node_y)], 0.3)
        xv = d["cross_p"].drains[0]
        s.via(xv, d["cross_p"].drain_y, "Metal2", "Metal3")
        s.via(xv, track, "Metal2", "Metal3")
        s.via(xv, node_y, "Metal2", "Metal3")
        s.wire("Metal3", [(xv, d["cross_p"].drain_y), (xv, node_y)], 0.3)

    # route lpb, lnb and the outputs
    out_x = {}
    for side, track in ((-1, ln_y), (1, lp_y)):
        d = lat[side]
        buf_p, buf_n = d["buf_p"], d["buf_n"]
        xv = buf_n[2]
        yp = (buf_p[0].bottom + buf_p[0].top) / 2
        yn = (buf_n[0].bottom + buf_n[0].top) / 2
        s.via(buf_p[2], yp, "Metal1", "Metal2")
        s.wire("Metal2", [(buf_p[2], yp), (xv, yp)], 0.3)
        s.via(xv, yp, "Metal2", "Metal3")
        s.via(xv, yn, "Metal1", "Metal3")
        s.via(xv, track, "Metal2", "Metal3")
        s.wire("Metal3", [(xv, yp), (xv, yn)], 0.3)
        s.via(column[("out", side)], track, "Metal1", "Metal2")
        s.wire("Metal2", [(xv, track), (column[("out", side)], track)], 0.3)
        out_p, out_n = d["out_p"], d["out_n"]
        xo = out_p.drains[0]
        yn = (out_n[0].bottom + out_n[0].top) / 2
        s.via(xo, out_p.drain_y, "Metal2", "Metal3")
        s.via(out_n[2], yn, "Metal1", "Metal2")
        s.wire("Metal2", [(out_n[2], yn), (xo, yn)], 0.3)
        s.via(xo, yn, "Metal2", "Metal3")
        out_x[side] = xo

        # drop lpb onto the force drain and lnb onto the match drain, each
        # with the cut-off gate of the other stack
        drain, gate = (force, match_cut) if side < 0 else (match, cut)
        xr = 4.8 if side < 0 else WIDTH - 4.8
        xd = drain.strips[0]
        y_top, y_low = 20.2, 14.3
        s.wire("Metal3", [(xv, yp), (xv, y_top)], 0.3)
        s.via(xv, y_top, "Metal2", "Metal3")
        s.wire("Metal2", [(xv, y_top), (xr, y_top)], 0.3)
        s.via(xr, y_top, "Metal2", "Metal3")
        riser(s, xr, y_low, y_top, 0.3)
        s.via(xr, y_low, "Metal2", "Metal3")
        s.via(xd, y_low, "Metal1", "Metal2")
        s.wire("Metal2", [(xd, y_low), (xr, y_low)], 0.3)
        s.via(gate.gates[0], gate.gate_y, "Metal1", "Metal3")
        widen(s, gate.gates[0], gate.gate_y)
        s.wire("Metal3", [(gate.gates[0], gate.gate_y), (xr, gate.gate_y)], 0.3)

    # tap the spines onto the precharge drains and reset gates
    for side, spine in ((-1, DIP_X), (1, DIN_X)):
        d = lat[side]
        s.via(spine, d["pre"].drain_y, "Metal2", "Metal3")
        s.via(spine, d["reset"].gate_y, "Metal1", "Metal3")

    # place the input tail switch and mirror
    row_t = s2[1] + 0.85
    tsw = Mos(s, "nmos", 8, 0.13, 4, 3.0, row_t, flip=True)
    mirror_t = Mos(s, "nmos", 36, 0.26, 18, CENTER - 5.91, row_t, flip=True)
    s.box("Metal2", tsw.drains[-1], tsw.drain_y - 0.1, mirror_t.drains[0], tsw.drain_y + 0.1)
    s.via(mirror_t.right - 0.3, mirror_t.gate_y, "Metal1", "Metal2")
    s.wire("Metal2", [(mirror_t.right - 0.3, mirror_t.gate_y), (VBT_X, mirror_t.gate_y)], 0.3)
    s.via(VBT_X, mirror_t.gate_y, "Metal2", "Metal3")
    s.via(tsw.gate_left + 0.15, tsw.gate_y, "Metal1", "Metal2")
    s.wire("Metal2", [(tsw.gate_left + 0.15, tsw.gate_y), (CLKC_X, tsw.gate_y)], 0.3)
    s.via(CLKC_X, tsw.gate_y, "Metal2", "Metal3")

    # place the input pair, A B over B A between dummies
    low2 = mirror_t.source_y + 0.32
    ring_g = (CENTER - 3.98, low2, CENTER + 3.98, low2 + 6.15)
    row2 = low2 + 1.3
    row1 = row2 + 1.5 + 0.56
    bl = Mos(s, "nmos", 3, 0.13, 2, CENTER - 1.57, row2, flip=True)
    br = Mos(s, "nmos", 3, 0.13, 2, CENTER + 0.25, row2, flip=True)
    tl = Mos(s, "nmos", 3, 0.13, 2, CENTER - 1.57, row1)
    tr = Mos(s, "nmos", 3, 0.13, 2, CENTER + 0.25, row1)
    for y, flip in ((row2, True), (row1, False)):
        dummy(s, "nmos", 1.5, 0.13, CENTER - 2.88, y, flip, ring_g[0] + RING)
        dummy(s, "nmos", 1.5, 0.13, CENTER + 2.07, y, flip, ring_g[2] - RING)
    ring(s, *ring_g)
    tail_y = bl.source_y
    s.box("Metal1", CENTER - 2.78, tail_y - 0.08, CENTER + 2.78, tail_y + 0.08)
    s.box("Metal1", mirror_t.sources[0] - 0.08, mirror_t.source_y, mirror_t.sources[-1] + 0.08, low2 + 0.1)

    # land det and ref on the upper gates
    det_x, ref_x = CENTER - 0.4, CENTER + 0.4
    s.box("Metal1", tl.gate_left, tl.gate_y - 0.13, det_x + 0.1, tl.gate_y + 0.13)
    s.box("Metal1", ref_x - 0.1, tr.gate_y - 0.13, tr.gate_right, tr.gate_y + 0.13)
    for x, device in ((det_x, tl), (ref_x, tr)):
        s.via(x, device.gate_y, "Metal1", "Metal3")

    # cross over to the lower gates
    det_y = bl.gate_y - 0.5
    ref_y = det_y - 0.6
    for x, y, device in ((det_x, det_y, br), (ref_x, ref_y, bl)):
        xg = device.gate_right - 0.15 if device is br else device.gate_left + 0.15
        riser(s, x, y, TOP, 0.2)
        s.via(x, y, "Metal2", "Metal3")
        s.wire("Metal2", [(x, y), (xg, y)], 0.24)
        s.wire("Metal2", [(xg, y), (xg, device.gate_y)], 0.38)
        s.via(xg, device.gate_y, "Metal1", "Metal2")
        port("det" if device is br else "ref", x, TOP - PAD / 2)

    # take the pair drains out to the spines
    spine_top = {}
    for device, spine, dy in ((tl, DIP_X, 0.0), (tr, DIN_X, 0.0), (br, DIP_X, 0.3), (bl, DIN_X, -0.3)):
        xd, yd = device.drains[0], device.drain_y + dy
        s.via(xd, yd, "Metal2", "Metal4")
        s.via(spine, yd, "Metal3", "Metal4")
        s.wire("Metal4", [(xd, yd), (spine, yd)], 0.3)
        spine_top[spine] = max(spine_top.get(spine, 0), yd)
    for spine in (DIP_X, DIN_X):
        s.wire("Metal3", [(spine, spine_bottom[spine]), (spine, spine_top[spine])], 0.38)

    # place the tail reset PMOS and join tail
    reset_t = Mos(s, "pmos", 4, 0.13, 2, 3.9, low2 + 1.0, drain=False)
    s.box("NWell", 2.6, low2 + 0.5, reset_t.right + 0.6, reset_t.gate_y + 0.5)
    tap(s, "ntap", 3.0, reset_t.bottom, 3.4, reset_t.top)
    s.box("Metal1", VDD_X - 0.2, reset_t.top - 0.4, 3.4, reset_t.top)
    s.via(VDD_X, reset_t.top - 0.2, "Metal1", "Metal3")
    x_tail = tsw.sources[-1]
    s.via(det_x, tail_y, "Metal1", "Metal2")
    s.via(x_tail, tsw.source_y, "Metal1", "Metal2")
    s.wire("Metal2", [(det_x, tail_y), (x_tail, tail_y), (x_tail, tsw.source_y)], 0.3)
    yr = reset_t.top - 0.3
    s.via(reset_t.strips[1], yr, "Metal1", "Metal2")
    s.wire("Metal2", [(reset_t.strips[1], yr), (x_tail, yr)], 0.3)
    ys = reset_t.bottom + 0.3
    s.via(reset_t.strips[0], ys, "Metal1", "Metal2")
    s.wire("Metal2", [(reset_t.strips[0], ys), (VRST_X, ys)], 0.3)
    s.via(VRST_X, ys, "Metal2", "Metal3")
    xg = reset_t.gate_left - 0.3
    s.box("Metal1", xg - 0.15, reset_t.gate_y - 0.13, reset_t.gate_left, reset_t.gate_y + 0.13)
    s.via(xg, reset_t.gate_y, "Metal1", "Metal2")
    s.wire("Metal2", [(xg, reset_t.gate_y), (CLKC_X, reset_t.gate_y)], 0.3)
    s.via(CLKC_X, reset_t.gate_y, "Metal2", "Metal3")

    # place the kick cap
    kick = (18.1, tail_y - 0.09)
    s.pcell("cmim", kick[0], kick[1], w="2.94u", l="2.94u")
    s.wire("Metal2", [(det_x, tail_y), (kick[0] + 0.3, tail_y)], 0.3)
    s.via(kick[0] + 0.3, tail_y, "Metal2", "Metal5")
    kick_via = (kick[0] - 0.6 - 0.21 - 0.31 - 0.05, kick[1] + 2.94 - 0.21 - 0.82)
    s.top_via(*kick_via)
    s.box("TopMetal1", kick_via[0], kick_via[1] - 0.82, kick[0] + 1.0, kick_via[1] + 0.82)
    # Take ref to the kick cap along the top edge, well clear of the din jog
    # below it, so that ref sees no switching line that det does not.
    spur_y = TOP - 0.5
    s.via(kick_via[0], kick_via[1], "Metal4", "Metal5")
    s.wire("Metal4", [kick_via, (kick_via[0], spur_y), (ref_x, spur_y)], 0.3)
    s.via(ref_x, spur_y, "Metal3", "Metal4")

    # place the Di units, dip and din on the diagonals
    unit_c = 4.57
    pitch = unit_c + 1.43
    cap_y = 19.5
    corners = {}
    for row, y in ((0, cap_y - pitch / 2), (1, cap_y + pitch / 2)):
        for col, x in ((0, CENTER - pitch / 2), (1, CENTER + pitch / 2)):
            s.pcell("cmim", x - unit_c / 2, y - unit_c / 2, w=f"{unit_c}u", l=f"{unit_c}u")
            corners[(row, col)] = (x, y)
    sheet = (CENTER - pitch / 2 - unit_c / 2 - 0.6, cap_y - pitch / 2 - unit_c / 2 - 0.6,
             CENTER + pitch / 2 + unit_c / 2 + 0.6, cap_y + pitch / 2 + unit_c / 2 + 0.6)
    s.box("Metal5", *sheet)
    for (row, col), spine, dy in (((1, 0), DIP_X, 0.0), ((0, 1), DIP_X, -0.4),
                                  ((1, 1), DIN_X, 0.0), ((0, 0), DIN_X, 0.4)):
        x, y = corners[(row, col)]
        xv = sheet[0] - 0.21 - 0.31 - 0.1 if col == 0 else sheet[2] + 0.21 + 0.31 + 0.1
        yv = y + dy
        s.top_via(xv, y)
        s.box("TopMetal1", min(xv, x), y - 0.82, max(xv, x), y + 0.82)
        s.via(xv, yv, "Metal4", "Metal5")
        s.via(spine, yv, "Metal3", "Metal4")
        s.wire("Metal4", [(xv, yv), (spine, yv)], 0.3)

    # tie the bottom plates to the substrate strip
    for x in (sheet[0] + 0.3, sheet[2] - 0.3):
        s.via(x, sheet[1] + 0.3, "Metal4", "Metal5")
        s.wire("Metal4", [(x, sheet[1] + 0.3), (x, sum(s1) / 2)], 0.3)
        s.via(x, sum(s1) / 2, "Metal1", "Metal4")

    # take the outputs up to the top edge
    for side, name in ((-1, "outp"), (1, "outn")):
        riser(s, out_x[side], lat[side]["out_p"].drain_y, TOP, 0.3)
        port(name, out_x[side], TOP - PAD / 2)

    # draw the trunks
    for x in VSS_X:
        riser(s, x, 0, TOP, 0.6)
        port("vss", x, PAD / 2)
        port("vss", x, TOP - PAD / 2)
    for x in (VDD_X, VDD_RIGHT):
        riser(s, x, 0, TOP, 0.4)
        port("vdd", x, PAD / 2)
        port("vdd", x, TOP - PAD / 2)
    riser(s, CLKC_X, clkc_bottom, TOP, 0.4)
    port("clkc", CLKC_X, TOP - PAD / 2)
    riser(s, VRST_X, clamp.bottom + 0.2, TOP, 0.4)
    port("vrst", VRST_X, TOP - PAD / 2)
    riser(s, VBT_X, 0, mirror_t.gate_y, 0.4)
    port("vbt", VBT_X, PAD / 2)

    # tie the tap strips and rings to the trunks
    for y in (sum(s1) / 2, sum(s2) / 2):
        for x in VSS_X:
            s.via(x, y, "Metal1", "Metal3")
    for x in (VDD_X, VDD_RIGHT):
        s.via(x, sum(t1) / 2, "Metal1", "Metal3")
    for box in ((0.2, base - 1.28, ring_left + RING, base - 0.78),
                (ring_right - RING, base - 1.28, 23.8, base - 0.78)):
        s.box("Metal1", *box)
    s.box("Metal1", ring_g[2] - RING, ring_g[1], 23.8, ring_g[1] + RING)
    for x in VSS_X:
        s.via(x, base - 1.03, "Metal1", "Metal3")
    s.via(VSS_X[1], ring_g[1] + RING / 2, "Metal1", "Metal3")

    # bring vbt onto the offset mirror
    s.via(otail.right - 0.3, otail.gate_y, "Metal1", "Metal2")
    s.wire("Metal2", [(otail.right - 0.3, otail.gate_y), (VBT_X, otail.gate_y)], 0.3)
    s.via(VBT_X, otail.gate_y, "Metal2", "Metal3")

    if labels:
        pin_ports(s, ports)
    return s.cell, ports


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    cell, _ = draw(layout, labels=True)
    os.makedirs("build/gds", exist_ok=True)
    layout.write("build/gds/comparator.gds")
    box = cell.dbbox()
    print(f"comparator {box.width():.2f} x {box.height():.2f} um, corner at ({box.left:.2f}, {box.bottom:.2f})")
