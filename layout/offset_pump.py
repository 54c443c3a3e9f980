# Offset pump layout

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Mos, Sheet, kit_cell, pin_ports, tap  # noqa: E402

PAD = 0.38
VIA = 0.19
# half height of the Metal1 gate bars, as the via pads on them
BAR = 0.145

# logic row: standard cell origin and first cell
LOGIC_X = 1.2
LOGIC_Y = 1.6
# mirror rows: top of the NMOS actives, bottom of the PMOS actives
SINK_TOP = 8.0
SOURCE_BOTTOM = 10.83
# switch rows: bottoms of the PMOS pair, NMOS trio and preset PMOS
UP_BOTTOM = 16.0
DOWN_BOTTOM = 21.0
PRESET_BOTTOM = 40.0
# hold capacitor: MIM origin, so that its Metal5 plate starts at x = 13.2, y = 0
CAP_X = 13.8
CAP_Y = 0.6
CAP = 44.7
TOP = CAP_Y + CAP + 0.6
HOLD_X = 12.6
HOLD_Y = CAP_Y + CAP - 0.3 - 0.82


def snap(value):
    return round(value / 0.005) * 0.005


def stack(s, x, y, bottom, top, metal1=True):
    # pin vias skip the Metal1 pad, the standard cell pin encloses the cut
    if bottom == "Metal1" and not metal1:
        s.box("Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        if top != "Metal1" and top != "Metal2":
            s.via(x, y, "Metal2", top)
        else:
            s.box("Metal2", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    else:
        s.via(x, y, bottom, top)


def head(s, xg, l, edge, y):
    # poly from the channel to a contacted head, Metal1 wide enough for its minimum area
    half = max(l / 2, 0.15)
    s.box("GatPoly", xg - l / 2, min(edge, y), xg + l / 2, max(edge, y))
    s.box("GatPoly", xg - half, y - 0.15, xg + half, y + 0.15)
    s.box("Cont", xg - 0.08, y - 0.08, xg + 0.08, y + 0.08)
    half = max(l / 2, 0.16)
    s.box("Metal1", xg - half, y - BAR, xg + half, y + BAR)


def bridge(s, xa, xb, y):
    s.box("Metal1", xa - 0.08, y - 0.15, xb + 0.08, y + 0.15)


def ptap(s, x1, y1, x2, y2):
    tap(s, "ptap", x1, y1, x2, y2)


def ntap(s, x1, y1, x2, y2, well=0.31):
    tap(s, "ntap", x1, y1, x2, y2)
    s.box("NWell", x1 - well, y1 - well, x2 + well, y2 + well)


def column(s, layer, x, y1, y2):
    s.wire(layer, [(x, y1), (x, y2)])


def draw(layout, labels=False):
    s = Sheet(layout, "offset_pump")
    ports = {}

    def port(name, x, y):
        s.box("Metal3", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        ports.setdefault(name, []).append((x, y))

    # place the control decode in one row
    inv = kit_cell(layout, "sg13g2_inv_1")
    nand = kit_cell(layout, "sg13g2_nand2_1")
    order = [("coarseb", inv), ("hitb", inv), ("dnn", nand), ("dni", inv),
             ("upi", inv), ("upn", nand), ("presetb", inv)]
    logic = {}
    x = LOGIC_X
    for name, cell in order:
        s.place(cell, x, LOGIC_Y)
        logic[name] = x
        x += 1.44 if cell is inv else 1.92
    logic_right = x
    pin_y = LOGIC_Y + 1.685
    out_y = LOGIC_Y + 3.0
    low_y = LOGIC_Y + 2.3
    vss_rail = LOGIC_Y
    vdd_rail = LOGIC_Y + 3.78

    def inv_a(name):
        return snap(logic[name] + 0.4675)

    def inv_y(name):
        return snap(logic[name] + 0.97)

    def nand_a(name):
        return snap(logic[name] + 1.435)

    def nand_b(name):
        return snap(logic[name] + 0.475)

    def nand_y(name):
        return snap(logic[name] + 0.96)

    # tie the logic rails at both ends of the row
    ptap(s, 0.35, vss_rail - 0.15, LOGIC_X, vss_rail + 0.15)
    ptap(s, logic_right, vss_rail - 0.15, 12.9, vss_rail + 0.15)
    tap(s, "ntap", 0.35, LOGIC_Y + 3.63, LOGIC_X, LOGIC_Y + 3.93)
    tap(s, "ntap", logic_right, LOGIC_Y + 3.63, 12.6, LOGIC_Y + 3.93)
    s.box("Metal1", 0.15, vss_rail - 0.22, LOGIC_X, vss_rail + 0.22)
    s.box("Metal1", 0.15, vdd_rail - 0.22, LOGIC_X, vdd_rail + 0.22)
    s.box("Metal1", logic_right, vss_rail - 0.22, 12.9, vss_rail + 0.22)
    s.box("Metal1", logic_right, vdd_rail - 0.22, 12.9, vdd_rail + 0.22)
    s.box("NWell", 0.0, LOGIC_Y + 1.75, LOGIC_X, LOGIC_Y + 4.17)
    s.box("NWell", logic_right, LOGIC_Y + 1.75, 12.95, LOGIC_Y + 4.17)

    # bring the inputs up from the bottom edge
    coarse_x = inv_a("coarseb")
    hit_x = inv_a("hitb")
    pump_x = nand_a("dnn")
    preset_x = inv_a("presetb")
    for name, xp in [("coarse", coarse_x), ("hit", hit_x), ("pump", pump_x),
                     ("preset", preset_x)]:
        port(name, xp, PAD / 2)
        column(s, "Metal3", xp, PAD / 2, pin_y)
        stack(s, xp, pin_y, "Metal1", "Metal3", metal1=False)

    # branch hit and pump below the row
    hit_branch, pump_branch = 0.8, 1.35
    s.wire("Metal2", [(hit_x, hit_branch), (nand_b("upn"), hit_branch)])
    s.wire("Metal2", [(pump_x, pump_branch), (nand_a("upn"), pump_branch)])
    for xb, yb in [(hit_x, hit_branch), (nand_b("upn"), hit_branch),
                   (pump_x, pump_branch), (nand_a("upn"), pump_branch)]:
        s.via(xb, yb, "Metal2", "Metal3")
    for xb, yb in [(nand_b("upn"), hit_branch), (nand_a("upn"), pump_branch)]:
        column(s, "Metal3", xb, yb, pin_y)
        stack(s, xb, pin_y, "Metal1", "Metal3", metal1=False)

    # join the inner decode nets on Metal2
    stack(s, inv_y("hitb"), low_y, "Metal1", "Metal2", metal1=False)
    stack(s, nand_b("dnn"), pin_y, "Metal1", "Metal2", metal1=False)
    s.wire("Metal2", [(inv_y("hitb"), low_y), (nand_b("dnn"), low_y), (nand_b("dnn"), pin_y)])
    stack(s, inv_a("dni"), pin_y, "Metal1", "Metal2", metal1=False)
    s.wire("Metal2", [(nand_y("dnn"), out_y), (inv_a("dni"), out_y), (inv_a("dni"), pin_y)])
    stack(s, nand_y("upn"), low_y, "Metal1", "Metal2", metal1=False)
    stack(s, inv_a("upi"), pin_y, "Metal1", "Metal2", metal1=False)
    s.wire("Metal2", [(nand_y("upn"), low_y), (inv_a("upi"), low_y), (inv_a("upi"), pin_y)])

    # lift the decoded nets to Metal4
    coarseb_x = inv_y("coarseb")
    presetb_x = inv_y("presetb")
    dnb_x = nand_y("dnn")
    dn_x = inv_y("dni")
    up_x = inv_y("upi")
    upb_x = nand_y("upn")
    for xo in [coarseb_x, dnb_x, dn_x, up_x, upb_x, presetb_x]:
        stack(s, xo, out_y, "Metal1", "Metal4", metal1=False)
    s.via(preset_x, pin_y, "Metal3", "Metal4")

    # supply pads and spines: vdd on Metal4 at the left edge, vss on the capacitor plate
    vdd_x = 0.3
    port("vdd", vdd_x, PAD / 2)
    port("vdd", vdd_x, TOP - PAD / 2)
    s.via(vdd_x, PAD / 2, "Metal3", "Metal4")
    s.via(vdd_x, TOP - PAD / 2, "Metal3", "Metal4")
    column(s, "Metal4", vdd_x, PAD / 2, TOP - PAD / 2)
    s.via(vdd_x, vdd_rail, "Metal1", "Metal4")
    vss_x = 12.55
    port("vss", vss_x, PAD / 2)
    column(s, "Metal3", vss_x, PAD / 2, vss_rail)
    plate_left = CAP_X - 0.6

    def vss_strap(xv, yv):
        s.via(xv, yv, "Metal1", "Metal5")
        s.box("Metal5", xv - 0.3, yv - 0.3, plate_left + 0.5, yv + 0.3)

    vss_strap(vss_x, vss_rail)

    # sink row: coarse leg, fine stack and the PMOS diode's bias, tops aligned
    pitch = 0.4
    widths = {0.5: 1.18, 0.13: 0.81}
    sink_plan = [("Ndc", 1.0, 0.5), ("Ndcs", 0.5, 0.13), ("Ndf1", 0.5, 0.5),
                 ("Ndf2", 0.5, 0.5), ("Npd", 1.0, 0.5)]
    column_x = []
    x = 0.5
    for _, w, l in sink_plan:
        column_x.append(x)
        x += widths[l] + pitch
    sink = {}
    for (name, w, l), xd in zip(sink_plan, column_x):
        sink[name] = Mos(s, "nmos", w, l, 1, xd, SINK_TOP - w,
                         gate=False, source=False, drain=False)

    # chain the sink row strip to strip
    bridge_y = SINK_TOP - 0.25
    names = [name for name, _, _ in sink_plan]
    for left, right in zip(names, names[1:]):
        bridge(s, sink[left].strips[1], sink[right].strips[0], bridge_y)

    # tie the sink row sources to the ptap below
    sink_tap = (6.3, 6.6)
    ptap(s, 0.5, sink_tap[0], 12.9, sink_tap[1])
    for device, strip in [(sink["Ndc"], 0), (sink["Ndf2"], 1), (sink["Npd"], 0)]:
        xs = device.strips[strip]
        s.box("Metal1", xs - 0.08, sink_tap[1], xs + 0.08, device.bottom)
    vss_strap(12.65, sum(sink_tap) / 2)

    # gate heads: vbo bar, coarse head apart
    sink_head = SINK_TOP + 0.33
    for name, _, l in sink_plan:
        head(s, sink[name].gates[0], l, SINK_TOP, sink_head)
    s.box("Metal1", sink["Ndf1"].gates[0] - 0.25, sink_head - BAR,
          sink["Npd"].gates[0] + 0.25, sink_head + BAR)

    # vbo: pad, Metal3 column and a Metal2 jumper over the coarse head
    vbo_x = 0.95
    vbo_y = 9.1
    port("vbo", vbo_x, PAD / 2)
    column(s, "Metal3", vbo_x, PAD / 2, vbo_y)
    s.via(vbo_x, vbo_y, "Metal2", "Metal3")
    vbo_left = sink["Ndc"].gates[0]
    vbo_right = sink["Ndf1"].gates[0]
    for xg in [vbo_left, vbo_right]:
        s.wire("Metal1", [(xg, sink_head), (xg, vbo_y)], 0.2)
        s.via(xg, vbo_y, "Metal1", "Metal2")
    s.wire("Metal2", [(vbo_x, vbo_y), (vbo_right, vbo_y)])

    # coarse: straight up from its input to the switch head
    coarse_head = sink["Ndcs"].gates[0]
    column(s, "Metal3", coarse_x, pin_y, sink_head)
    s.wire("Metal3", [(coarse_x, sink_head), (coarse_head, sink_head)])
    s.via(coarse_head, sink_head, "Metal1", "Metal3")

    # source row: the same columns, PMOS above the sink row
    source_plan = [("Puc", 2.0, 0.5), ("Pucs", 0.5, 0.13), ("Puf1", 0.5, 0.5),
                   ("Puf2", 0.5, 0.5), ("Ppd", 2.0, 0.5)]
    source = {}
    for (name, w, l), xd in zip(source_plan, column_x):
        source[name] = Mos(s, "pmos", w, l, 1, xd, SOURCE_BOTTOM,
                           gate=False, source=False, drain=False)
    names = [name for name, _, _ in source_plan]
    bridge_y = SOURCE_BOTTOM + 0.25
    s.box("pSD", 0.5 - 0.18, SOURCE_BOTTOM - 0.3, 12.37 + 0.18, SOURCE_BOTTOM + 2.3)
    for left, right in zip(names, names[1:]):
        bridge(s, source[left].strips[1], source[right].strips[0], bridge_y)

    # tie the source row to the ntap above, in one well
    source_tap = (13.45, 13.75)
    ntap(s, 0.5, source_tap[0], 12.37, source_tap[1])
    s.box("NWell", 0.19, SOURCE_BOTTOM - 0.31, 12.68, source_tap[1] + 0.31)
    for device, strip in [(source["Puc"], 0), (source["Puf2"], 1), (source["Ppd"], 0)]:
        xs = device.strips[strip]
        s.box("Metal1", xs - 0.08, device.top, xs + 0.08, source_tap[0])
    s.box("Metal1", 0.15, source_tap[0], 0.5, source_tap[1])
    s.via(vdd_x, sum(source_tap) / 2, "Metal1", "Metal4")

    # pdiode bar below the row, joined to the diode's drain
    source_head = SOURCE_BOTTOM - 0.33
    for name, _, l in source_plan:
        head(s, source[name].gates[0], l, SOURCE_BOTTOM, source_head)
    diode = source["Ppd"].strips[1]
    s.box("Metal1", source["Puf1"].gates[0] - 0.25, source_head - BAR,
          diode + 0.145, source_head + BAR)
    s.box("Metal1", diode - 0.08, source_head, diode + 0.08, SOURCE_BOTTOM)
    pdiode_y = 9.8
    pd_left = source["Puc"].gates[0]
    pd_right = source["Puf1"].gates[0]
    for xg in [pd_left, pd_right]:
        s.wire("Metal1", [(xg, source_head), (xg, pdiode_y)], 0.2)
        s.via(xg, pdiode_y, "Metal1", "Metal2")
    s.wire("Metal2", [(pd_left, pdiode_y), (pd_right, pdiode_y)])

    # pdiode from the bias device's drain up to the bar
    bias = sink["Npd"].strips[1]
    s.via(bias, SINK_TOP - 0.5, "Metal1", "Metal2")
    s.via(diode, source_head, "Metal1", "Metal2")
    column(s, "Metal2", bias, SINK_TOP - 0.5, source_head)

    # coarseb: Metal4 up, Metal3 across to the switch head
    coarseb_head = source["Pucs"].gates[0]
    column(s, "Metal4", coarseb_x, out_y, source_head)
    s.via(coarseb_x, source_head, "Metal3", "Metal4")
    s.wire("Metal3", [(coarseb_x, source_head), (coarseb_head, source_head)])
    s.via(coarseb_head, source_head, "Metal1", "Metal3")

    # dns on Metal4 and ups on Metal3, from the bridges beside the coarse switches
    dns_x = (sink["Ndcs"].strips[1] + sink["Ndf1"].strips[0]) / 2
    ups_x = (source["Pucs"].strips[1] + source["Puf1"].strips[0]) / 2
    s.via(dns_x, SINK_TOP - 0.25, "Metal1", "Metal4")
    s.via(ups_x, SOURCE_BOTTOM + 0.25, "Metal1", "Metal3")

    # steering pair into the hold, PMOS, gates on the decode columns
    gap = 0.62
    sud = Mos(s, "pmos", 0.3, 0.13, 1, up_x - 0.405, UP_BOTTOM,
              gate=False, source=False, drain=False)
    suh = Mos(s, "pmos", 0.3, 0.13, 1, sud.right + gap, UP_BOTTOM,
              gate=False, source=False, drain=False)
    up_head = UP_BOTTOM - 0.65
    for device in [sud, suh]:
        head(s, device.gates[0], 0.13, UP_BOTTOM, up_head)
    column(s, "Metal4", up_x, out_y, up_head)
    column(s, "Metal4", upb_x, out_y, up_head)
    s.via(sud.gates[0], up_head, "Metal1", "Metal4")
    s.via(suh.gates[0], up_head, "Metal1", "Metal4")
    strip_y = UP_BOTTOM + 0.15
    bridge(s, sud.strips[1], suh.strips[0], strip_y)
    s.box("pSD", sud.left - 0.18, UP_BOTTOM - 0.3, suh.right + 0.18, UP_BOTTOM + 0.6)
    for xs in [sud.strips[0], suh.strips[1]]:
        s.box("Metal1", xs - 0.145, strip_y - 0.18, xs + 0.145, strip_y + 0.18)
    up_tap = (UP_BOTTOM + 0.8, UP_BOTTOM + 1.1)
    ntap(s, sud.left, up_tap[0], suh.right, up_tap[1])
    s.box("NWell", sud.left - 0.31, UP_BOTTOM - 0.31, suh.right + 0.31, up_tap[1] + 0.31)
    s.box("Metal1", 0.15, up_tap[0], sud.left, up_tap[1])
    s.via(vdd_x, sum(up_tap) / 2, "Metal1", "Metal4")

    # ups across on Metal3 to the pair's shared strip
    ups_mid = (sud.strips[1] + suh.strips[0]) / 2
    ups_turn = UP_BOTTOM - 1.5
    column(s, "Metal3", ups_x, SOURCE_BOTTOM + 0.25, ups_turn)
    s.wire("Metal3", [(ups_x, ups_turn), (ups_mid, ups_turn), (ups_mid, strip_y)])
    s.via(ups_mid, strip_y, "Metal1", "Metal3")

    # steering pair out of the hold, NMOS, drawn as the PMOS pair, then the preset NMOS
    sdd = Mos(s, "nmos", 0.3, 0.13, 1, sud.left, DOWN_BOTTOM,
              gate=False, source=False, drain=False)
    sdh = Mos(s, "nmos", 0.3, 0.13, 1, suh.left, DOWN_BOTTOM,
              gate=False, source=False, drain=False)
    spn = Mos(s, "nmos", 1.0, 0.13, 1, snap(preset_x - 0.405), DOWN_BOTTOM,
              gate=False, source=False, drain=False)
    down_head = DOWN_BOTTOM - 0.65
    for device in [sdd, sdh, spn]:
        head(s, device.gates[0], 0.13, DOWN_BOTTOM, down_head)
    strip_y = DOWN_BOTTOM + 0.15
    bridge(s, sdd.strips[1], sdh.strips[0], strip_y)
    bridge(s, sdh.strips[1], spn.strips[0], strip_y)

    # dnb and dn jog across on Metal3 below the heads
    for xc, xg, yj in [(dnb_x, sdd.gates[0], UP_BOTTOM + 2.0), (dn_x, sdh.gates[0], UP_BOTTOM + 2.7)]:
        column(s, "Metal4", xc, out_y, yj)
        s.via(xc, yj, "Metal3", "Metal4")
        s.wire("Metal3", [(xc, yj), (xg, yj)])
        s.via(xg, yj, "Metal3", "Metal4")
        column(s, "Metal4", xg, yj, down_head)
        s.via(xg, down_head, "Metal1", "Metal4")
    column(s, "Metal4", preset_x, pin_y, down_head)
    s.via(spn.gates[0], down_head, "Metal1", "Metal4")

    # dns across on Metal3 to the pair's shared strip
    dns_mid = (sdd.strips[1] + sdh.strips[0]) / 2
    dns_turn = UP_BOTTOM + 3.4
    column(s, "Metal4", dns_x, SINK_TOP - 0.25, dns_turn)
    s.via(dns_x, dns_turn, "Metal3", "Metal4")
    s.wire("Metal3", [(dns_x, dns_turn), (dns_mid, dns_turn), (dns_mid, strip_y)])
    s.via(dns_mid, strip_y, "Metal1", "Metal3")

    # substrate tie beside the NMOS switches
    ptap(s, 6.2, DOWN_BOTTOM - 0.1, 7.0, DOWN_BOTTOM + 0.6)
    vss_strap(6.6, DOWN_BOTTOM + 0.25)

    # shield dns from the dnb column
    # dn and dnb kick dns in opposite senses at each pulse, and the kicks only cancel
    # if both couple alike. Beside the long dns column, dnb coupled 0.93 fF against
    # 0.28 fF for dn, which tripled the fine down step in the extracted pump.
    shield_x = (dns_x + dnb_x) / 2
    column(s, "Metal4", shield_x, SINK_TOP - 0.5, DOWN_BOTTOM + 0.25)
    s.wire("Metal4", [(shield_x, DOWN_BOTTOM + 0.25), (6.6, DOWN_BOTTOM + 0.25)])

    # preset PMOS in its own well at vcal, ntap above
    spp = Mos(s, "pmos", 6.0, 0.13, 2, 10.2, PRESET_BOTTOM,
              flip=True, source=False, drain=False)
    preset_tap = (43.5, 43.8)
    tap(s, "ntap", spp.left, preset_tap[0], spp.right, preset_tap[1])
    s.box("NWell", spp.left - 0.31, PRESET_BOTTOM - 0.31, spp.right + 0.31, preset_tap[1] + 0.31)
    for xs in spp.sources:
        s.box("Metal1", xs - 0.08, spp.top, xs + 0.08, preset_tap[0])
    spp_bar = (spp.gates[0] + spp.gates[-1]) / 2
    column(s, "Metal4", presetb_x, out_y, spp.gate_y)
    s.via(presetb_x, spp.gate_y, "Metal3", "Metal4")
    s.wire("Metal3", [(presetb_x, spp.gate_y), (spp_bar, spp.gate_y)])
    s.via(spp_bar, spp.gate_y, "Metal1", "Metal3")

    # vcal: Metal1 over the NMOS switches, up the right side to the preset ntap
    vcal_y = DOWN_BOTTOM + 1.4
    vcal_side = 11.9
    vcal_link = 7.6
    s.box("Metal1", vcal_link - 0.15, vcal_y - 0.08, vcal_side + 0.08, vcal_y + 0.08)
    s.box("Metal1", sdd.strips[0] - 0.08, sdd.top, sdd.strips[0] + 0.08, vcal_y)
    s.box("Metal1", spn.strips[1] - 0.08, spn.top, spn.strips[1] + 0.08, vcal_y)
    s.box("Metal1", vcal_side - 0.08, vcal_y, vcal_side + 0.08, preset_tap[1])
    s.box("Metal1", spp.right, preset_tap[0], vcal_side + 0.08, preset_tap[1])
    vcal_x = 11.7
    s.via(vcal_x, sum(preset_tap) / 2, "Metal1", "Metal3")
    column(s, "Metal3", vcal_x, sum(preset_tap) / 2, TOP - PAD / 2)
    port("vcal", vcal_x, TOP - PAD / 2)

    # vcal down to the PMOS pair on Metal2, left of the switches
    s.via(sud.strips[0], UP_BOTTOM + 0.15, "Metal1", "Metal2")
    s.via(vcal_link, vcal_y, "Metal1", "Metal2")
    s.wire("Metal2", [(sud.strips[0], UP_BOTTOM + 0.15), (vcal_link, UP_BOTTOM + 0.15),
                      (vcal_link, vcal_y)])

    # vhold: Metal2 spine beside the capacitor, one spur per switch
    spurs = [(suh.strips[1], UP_BOTTOM + 0.15), (spn.strips[0], DOWN_BOTTOM + 0.15),
             (spp.drains[0], PRESET_BOTTOM + 1.5)]
    for xs, ys in spurs:
        s.via(xs, ys, "Metal1", "Metal2")
        s.wire("Metal2", [(xs, ys), (HOLD_X, ys)])
    column(s, "Metal2", HOLD_X, UP_BOTTOM + 0.15, HOLD_Y)
    s.via(HOLD_X, HOLD_Y, "Metal2", "Metal5")
    s.top_via(HOLD_X, HOLD_Y)
    column(s, "Metal3", HOLD_X, HOLD_Y, TOP - PAD / 2)
    port("vhold", HOLD_X, TOP - PAD / 2)

    # shield the spine and the spurs that cross preset and presetb with vss on Metal3
    vss_top = 13.45
    s.box("Metal3", HOLD_X - 0.3, UP_BOTTOM - 0.15, 13.65, HOLD_Y - 0.68)
    s.box("Metal3", 9.9, UP_BOTTOM - 0.15, HOLD_X - 0.3, UP_BOTTOM + 0.45)
    s.box("Metal3", 10.8, DOWN_BOTTOM - 0.15, HOLD_X - 0.3, DOWN_BOTTOM + 0.45)
    for ys in [UP_BOTTOM + 0.5, DOWN_BOTTOM + 0.5, PRESET_BOTTOM + 2.5]:
        s.via(vss_top, ys, "Metal3", "Metal5")

    # hold capacitor, top plate out to the spine on TopMetal1
    s.pcell("cmim", CAP_X, CAP_Y, w="44.7u", l="44.7u")
    s.box("TopMetal1", HOLD_X - 0.82, HOLD_Y - 0.82, CAP_X + 1.0, HOLD_Y + 0.82)

    # vss pad beside vhold, on the bottom plate
    s.via(vss_top, TOP - PAD / 2, "Metal3", "Metal5")
    port("vss", vss_top, TOP - PAD / 2)

    if labels:
        pin_ports(s, ports)
    return s.cell, ports


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    cell, ports = draw(layout, labels=True)
    os.makedirs("build/gds", exist_ok=True)
    layout.write("build/gds/offset_pump.gds")
    print(f"offset_pump {cell.bbox().width() / 1000:.2f} x {cell.bbox().height() / 1000:.2f} um")
    for name, places in ports.items():
        print(name, " ".join(f"({x:.3f}, {y:.3f})" for x, y in places))
