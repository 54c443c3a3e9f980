# Comparator core layout

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import comparator  # noqa: E402
import offset_pump  # noqa: E402
from draw import Mos, Sheet, kit_cell, tap  # noqa: E402

BUS = 0.3


def riser(sheet, x, y, metal, y_bus):
    """Take a terminal up to Metal3 and along it to a Metal2 bus."""
    sheet.via(x, y, metal, "Metal3")
    sheet.wire("Metal3", [(x, y), (x, y_bus)])
    sheet.via(x, y_bus, "Metal2", "Metal3")


def bus(sheet, y, x1, x2, metal="Metal2"):
    sheet.wire(metal, [(x1, y), (x2, y)], BUS)


def draw_bias(sheet, x0, y0):
    """Tail and pump bias, enable chain and wake kick, drawn into the core cell.

    Returns the bus ends that the top level joins: {net: (metal, x, y)}.
    """
    s = sheet

    # enable chain, four kit inverters on one row
    inverter = kit_cell(s.layout, "sg13g2_inv_1")
    for index in range(4):
        s.place(inverter, x0 + 1.44 * index, y0)
    pin_a = [(x0 + 1.44 * index + 0.47, y0 + 1.685) for index in range(4)]
    pin_y = [(x0 + 1.44 * index + 0.97, y0 + 1.7) for index in range(4)]
    for index in range(3):
        s.box("Metal1", pin_y[index][0] - 0.1, y0 + 1.6, pin_a[index + 1][0], y0 + 1.8)

    # substrate ties along the row
    tap(s, "ptap", x0 + 6.3, y0 - 0.2, x0 + 16.0, y0 + 0.2)
    s.box("Metal1", x0 + 5.7, y0 - 0.22, x0 + 6.4, y0 + 0.22)

    # stand-by supply rail from the row to the XPen well tie
    s.box("Metal1", x0 + 5.7, y0 + 3.56, x0 + 16.1, y0 + 4.0)
    s.box("Metal1", x0 + 15.7, y0 + 3.56, x0 + 16.3, y0 + 5.4)

    # mirrors and switches
    base = y0 + 1.0
    nien = Mos(s, "nmos", 1.0, 0.13, 1, x0 + 6.6, base)      # XNien
    mbo = Mos(s, "nmos", 1.0, 0.5, 1, x0 + 8.4, base)        # XMbo
    nbooff = Mos(s, "nmos", 0.3, 0.13, 1, x0 + 10.4, base)   # XNbooff
    mrep = Mos(s, "nmos", 1.0, 0.26, 1, x0 + 12.2, base)     # XMrep
    nbtoff = Mos(s, "nmos", 0.3, 0.13, 1, x0 + 14.2, base)   # XNbtoff
    for device in (mbo, nbooff, mrep, nbtoff):
        xs = device.sources[0]
        s.box("Metal1", xs - 0.08, y0, xs + 0.08, device.source_y)

    # tail reference switch, in its own well with the row's vdd
    pen = Mos(s, "pmos", 1.0, 0.13, 1, x0 + 16.6, y0 + 3.0, flip=True)  # XPen
    s.box("NWell", x0 + 15.9, y0 + 2.2, x0 + 18.2, y0 + 5.8)
    tap(s, "ntap", x0 + 16.2, y0 + 5.0, x0 + 17.9, y0 + 5.4)
    s.box("Metal1", pen.sources[0] - 0.08, pen.source_y, pen.sources[0] + 0.08, y0 + 5.2)

    # buses above the rows
    ys = {net: y0 + 6.6 + 0.6 * index for index, net in
          enumerate(["vbo", "vbt", "bias_enb", "bias_en", "ibias", "kick", "rtop"])}
    x_end = x0 + 19.0
    ends = {}

    # diodes, gate bar to drain strip
    for device in (mbo, mrep):
        xd = device.drains[0]
        s.box("Metal1", device.gate_left, device.gate_y - 0.13, xd + 0.08, device.gate_y + 0.13)
        s.box("Metal1", xd - 0.08, device.top - 0.1, xd + 0.08, device.gate_y)

    # gate bars out to the left, clear of the drain risers
    for device in (nien, nbooff, nbtoff, pen):
        s.box("Metal1", device.gate_left - 0.45, device.gate_y - 0.13, device.gate_right,
              device.gate_y + 0.13)

    # bias_en: first inverter and XNien's gate
    riser(s, *pin_a[0], "Metal1", ys["bias_en"])
    riser(s, nien.gate_left - 0.3, nien.gate_y, "Metal1", ys["bias_en"])
    bus(s, ys["bias_en"], pin_a[0][0], nien.gate_left - 0.3)
    ends["bias_en"] = ("Metal2", nien.gate_left - 0.3, ys["bias_en"])

    # bias_enb: first inverter out, both off switches and XPen
    riser(s, pin_y[0][0], y0 + 2.8, "Metal1", ys["bias_enb"])
    for device in (nbooff, nbtoff, pen):
        riser(s, device.gate_left - 0.3, device.gate_y, "Metal1", ys["bias_enb"])
    bus(s, ys["bias_enb"], pin_y[0][0], pen.gate_left - 0.3)

    # vbo: XNien source, XMbo diode, XNbooff drain
    xs = nien.sources[0]
    s.box("Metal1", xs - 0.95, nien.source_y - 0.08, xs + 0.08, nien.source_y + 0.08)
    riser(s, xs - 0.85, nien.source_y, "Metal1", ys["vbo"])
    riser(s, mbo.drains[0], mbo.drain_y, "Metal2", ys["vbo"])
    riser(s, nbooff.drains[0], nbooff.drain_y, "Metal2", ys["vbo"])
    bus(s, ys["vbo"], xs - 0.85, x_end)

    # vbt: XMrep diode, XNbtoff drain
    riser(s, mrep.drains[0], mrep.drain_y, "Metal2", ys["vbt"])
    riser(s, nbtoff.drains[0], nbtoff.drain_y, "Metal2", ys["vbt"])

    # ibias: XNien drain
    riser(s, nien.drains[0], nien.drain_y, "Metal2", ys["ibias"])
    bus(s, ys["ibias"], nien.drains[0], x_end)

    # kick: last inverter out
    riser(s, pin_y[3][0], y0 + 2.8, "Metal1", ys["kick"])
    bus(s, ys["kick"], pin_y[3][0], x_end)

    # rtop: XPen drain
    riser(s, pen.drains[0], pen.drain_y, "Metal2", ys["rtop"])

    # tail reference resistor, four 59 um segments of rppd in series
    # The schematic's single 236 um device is matched by the series merge in LVS.
    top = y0 + 10.8 + 59.0
    segments = [x0 + 20.0 + 1.5 * index for index in range(4)]
    for xr in segments:
        s.pcell("rppd", xr, y0 + 10.8, w="0.5u", l="59u", b="0", ps="0.18u")
    s.box("Metal1", segments[0] + 0.02, top + 0.13, segments[1] + 0.48, top + 0.43)
    s.box("Metal1", segments[1] + 0.02, y0 + 10.37, segments[2] + 0.48, y0 + 10.67)
    s.box("Metal1", segments[2] + 0.02, top + 0.13, segments[3] + 0.48, top + 0.43)
    start = (segments[0] + 0.25, y0 + 10.52)
    end = (segments[3] + 0.25, y0 + 10.52)
    bus(s, ys["rtop"], pen.drains[0], start[0])
    s.wire("Metal2", [(start[0], ys["rtop"]), start])
    s.via(*start, "Metal1", "Metal2")
    bus(s, ys["vbt"], mrep.drains[0], end[0])
    s.wire("Metal2", [(end[0], ys["vbt"]), end])
    s.via(*end, "Metal1", "Metal2")

    # wake kick capacitors, kick on both top plates
    ckb = s.pcell("cmim", x0 + 2.0, y0 + 11.6, w="6u", l="6u")       # XCkb
    ckt = s.pcell("cmim", x0 + 10.8, y0 + 11.6, w="8u", l="8u")      # XCkt
    s.box("TopMetal1", x0 + 7.5, y0 + 13.4, x0 + 11.3, y0 + 15.04)
    s.top_via(x0 + 9.4, y0 + 14.22)
    s.via(x0 + 9.4, y0 + 14.22, "Metal3", "Metal5")
    s.wire("Metal3", [(x0 + 9.4, y0 + 14.22), (x0 + 9.4, ys["kick"])])
    s.via(x0 + 9.4, ys["kick"], "Metal2", "Metal3")

    # bottom plates down to their buses
    s.via(x0 + 8.2, y0 + 11.4, "Metal3", "Metal5")
    s.wire("Metal3", [(x0 + 8.2, y0 + 11.4), (x0 + 8.2, ys["vbo"])])
    s.via(x0 + 8.2, ys["vbo"], "Metal2", "Metal3")
    s.via(x0 + 18.9, y0 + 11.4, "Metal3", "Metal5")
    s.wire("Metal3", [(x0 + 18.9, y0 + 11.4), (x0 + 18.9, ys["vbt"])])
    s.via(x0 + 18.9, ys["vbt"], "Metal2", "Metal3")

    for net in ("vbo", "vbt", "ibias"):
        ends[net] = ("Metal2", x_end, ys[net])
    return ends


def drop(sheet, x, y, y_track):
    """A Metal3 wire from a port pad to a Metal4 track."""
    sheet.wire("Metal3", [(x, y), (x, y_track)])
    sheet.via(x, y_track, "Metal3", "Metal4")


def track(sheet, y, x1, x2):
    sheet.wire("Metal4", [(min(x1, x2), y), (max(x1, x2), y)], BUS)


def port(sheet, name, x, y, length=1.0):
    """A Metal3 stub out of a pad, pinned and labelled as a port of the core."""
    y2 = y + length
    sheet.wire("Metal3", [(x, y), (x, y2)])
    sheet.pin("Metal3", name, x - 0.1, min(y, y2) + 0.2, x + 0.1, max(y, y2) + 0.1)


def moved(ports, dx, dy):
    return {net: [(x + dx, y + dy) for x, y in pads] for net, pads in ports.items()}


def draw(layout):
    core = Sheet(layout, "core")
    pump_cell, pump = offset_pump.draw(layout)
    comparator_cell, comparator_ports = comparator.draw(layout)
    dbu = layout.dbu
    pump_box = pump_cell.bbox().to_dtype(dbu)
    comparator_box = comparator_cell.bbox().to_dtype(dbu)

    # pump with the hold capacitor at the origin
    core.place(pump_cell, 0.0, 0.0)

    # comparator above it, vhold straight up from the pump's pad
    # The channel between them carries only static nets (vss, vcal, vbt).
    channel = {"vss": pump_box.top + 0.8, "vcal": pump_box.top + 1.6, "vbt": pump_box.top + 2.4}
    x_hold = pump["vhold"][0][0]
    dx = x_hold - comparator_ports["vhold"][0][0]
    dy = pump_box.top + 3.6 - comparator_box.bottom
    core.place(comparator_cell, dx, dy)
    comp = moved(comparator_ports, dx, dy)
    core.wire("Metal3", [pump["vhold"][0], comp["vhold"][0]])

    # bias block to the right of the pump
    bias_x = pump_box.right + 1.5
    bias = draw_bias(core, bias_x, 0.0)

    # vss and vcal across the channel
    for net in ("vss", "vcal"):
        y_track = channel[net]
        xs = []
        for x, y in pump[net]:
            if y > pump_box.center().y:
                drop(core, x, y, y_track)
                xs.append(x)
        for x, y in comp[net]:
            if y < dy + comparator_box.center().y - comparator_box.bottom:
                drop(core, x, y, y_track)
                xs.append(x)
        track(core, y_track, min(xs), max(xs))

    # vbt from the bias block up the channel to the comparator
    _, x_bus, y_bus = bias["vbt"]
    x_rise = bias_x + 19.6
    core.via(x_rise, y_bus, "Metal2", "Metal3")
    drop(core, x_rise, y_bus, channel["vbt"])
    x_vbt, y_vbt = comp["vbt"][0]
    drop(core, x_vbt, y_vbt, channel["vbt"])
    track(core, channel["vbt"], x_vbt, x_rise)

    # vbo, vdd and vss under the pump to the bias block
    below = {"vbo": -2.0, "vdd": -2.8, "vss": -3.6}
    x_vbo = bias_x - 0.6
    core.wire("Metal2", [(x_vbo, bias["vbo"][2]), (bias_x + 6.0, bias["vbo"][2])], BUS)
    core.via(x_vbo, bias["vbo"][2], "Metal2", "Metal3")
    drop(core, x_vbo, bias["vbo"][2], below["vbo"])
    drop(core, *pump["vbo"][0], below["vbo"])
    track(core, below["vbo"], pump["vbo"][0][0], x_vbo)
    for net, (x_bias, y_bias, metal) in {"vdd": (bias_x + 12.3, 3.78, "Metal1"),
                                         "vss": (bias_x + 11.5, 0.0, "Metal1")}.items():
        core.via(x_bias, y_bias, metal, "Metal3")
        drop(core, x_bias, y_bias, below[net])
        bottom = [(x, y) for x, y in pump[net] if y < pump_box.center().y]
        drop(core, *bottom[0], below[net])
        track(core, below[net], bottom[0][0], x_bias)

    # ports of the core
    for net in ("det", "ref", "clkc", "vrst", "outp", "outn"):
        port(core, net, *comp[net][0])
    top_vdd = max(comp["vdd"], key=lambda pad: pad[1])
    port(core, "vdd_comparator", *top_vdd)
    for net in ("hit", "pump", "coarse", "preset"):
        port(core, net, *pump[net][0], length=-1.0)
    x, y = [pad for pad in pump["vdd"] if pad[1] < pump_box.center().y][0]
    core.pin("Metal3", "vdd", x - 0.1, y - 2.6, x + 0.1, y - 2.0)
    x, y = [pad for pad in pump["vss"] if pad[1] < pump_box.center().y][0]
    core.pin("Metal3", "vss", x - 0.1, y - 3.4, x + 0.1, y - 2.8)
    x, y = [pad for pad in pump["vcal"]][0]
    core.pin("Metal3", "vcal", x - 0.1, y + 0.2, x + 0.1, y + 0.8)
    for net in ("ibias", "bias_en"):
        _, x, y = bias[net]
        core.pin("Metal2", net, x - 0.6, y - 0.15, x, y + 0.15)
    return core.cell


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    os.makedirs("build/gds", exist_ok=True)
    layout.write("build/gds/core.gds")
    print("wrote build/gds/core.gds")
