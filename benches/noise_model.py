#!/usr/bin/env python3
"""Pixel noise model"""

import math
import os
import pathlib
import re
import subprocess
import sys
import typing

import numpy as np

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
HERE = pathlib.Path(__file__).resolve().parent
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
AC_FREQUENCY = 1e7
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
WIDTH_FACTORS = (0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0)
# The ammeters make the devices add up exactly, so a gap means a device was missed.
ADD_UP_TOLERANCE = 0.005
MOS_MODEL = re.compile(r"sg13_(?:lv|hv)_[np]mos")
# gate and Di node of each side, with the nets named as in the extracted core
INPUT_PAIR = (("det", "xcomp_dip"), ("ref", "xcomp_din"))
OFFSET_PAIR = (("vhold", "xcomp_dip"), ("vcal", "xcomp_din"))


class MeasureError(Exception):
    pass


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def figure(text, name):
    """The last value printed as 'name = number'; a missing or non-finite one fails."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if not found:
        raise MeasureError(f"no {name} in the ngspice output")
    if not re.fullmatch(NUMBER, found[-1]):
        raise MeasureError(f"{name} = {found[-1]} is not a number")
    value = float(found[-1])
    if not math.isfinite(value):
        raise MeasureError(f"{name} = {found[-1]} is not finite")
    return value


def read_spectrum(path):
    """Frequency and density columns written by wrdata."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} was not written")
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 or not all(re.fullmatch(NUMBER, field) for field in fields):
            raise MeasureError(f"{path.name}: unreadable line {line.strip()!r}")
        rows.append((float(fields[0]), float(fields[1])))
    if len(rows) < 10:
        raise MeasureError(f"{path.name}: {len(rows)} points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0) or data[0, 0] <= 0:
        raise MeasureError(f"{path.name}: frequencies not rising or values not finite")
    return data[:, 0], data[:, 1]


def integrated_power(frequency, density):
    """Mean-square value of a density in units per root hertz, on a logarithmic grid."""
    power = np.asarray(density) ** 2 * np.asarray(frequency)
    return float(np.trapezoid(power, np.log(frequency)))


def capacitance(current_imag, frequency, amplitude=1.0):
    """Capacitance of a node driven by a voltage source, from the source's current."""
    value = -current_imag / (2 * math.pi * frequency * amplitude)
    if not value > 0:
        raise MeasureError(f"capacitance {value:.3e} F is not positive")
    return value


def ktc_ratio(mean_square, capacitance_f, kelvin):
    return mean_square / (BOLTZMANN * kelvin / capacitance_f)


def terms(c_reset, c_ref, c_eval, comparator_v, kelvin):
    """Electrons rms of each term: q^2 N^2 = k T C_reset + (k T / C_ref) C_eval^2 + v_c^2 C_eval^2."""
    if min(c_reset, c_ref, c_eval, comparator_v, kelvin) <= 0:
        raise MeasureError("a term of the noise equation is not positive")
    det = math.sqrt(BOLTZMANN * kelvin * c_reset) / ELECTRON
    ref = math.sqrt(BOLTZMANN * kelvin / c_ref) * c_eval / ELECTRON
    comparator = comparator_v * c_eval / ELECTRON
    return det, ref, comparator, math.sqrt(det ** 2 + ref ** 2 + comparator ** 2)


def used_subcircuits(text):
    names = set()
    for line in text.splitlines():
        fields = [field for field in line.split() if "=" not in field]
        if fields and fields[0][0] in "Xx" and len(fields) > 1:
            names.add(fields[-1].lower())
    return names


def defined_subcircuits(text):
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)}


def kit_cells(names):
    """Definitions of kit standard cells that a deck uses and the netlist lacks."""
    if not names:
        return ""
    library = pathlib.Path(environment("PDK_ROOT")) / KIT_CELLS
    blocks, current = {}, None
    for line in library.read_text().splitlines():
        start = re.match(r"\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
        if start:
            current = start[1].lower()
            blocks[current] = []
        if current:
            blocks[current].append(line)
        if re.match(r"\s*\.ends", line, re.IGNORECASE):
            current = None
    missing = sorted(name for name in names if name not in blocks)
    if missing:
        raise MeasureError(f"no definition of {', '.join(missing)}")
    return "\n".join("\n".join(blocks[name]) for name in sorted(names)) + "\n"


def spice_number(text):
    """A SPICE number with its scale suffix (3u, 0.13u, 2meg)."""
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise MeasureError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def statements(text):
    """Logical lines of a netlist, continuations joined, comments dropped, 'a = b' as 'a=b'."""
    found = []
    for raw in text.splitlines():
        line = re.sub(r"(\s\$|;).*", "", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not found:
                raise MeasureError(f"continuation without a line: {raw.strip()!r}")
            found[-1] += " " + line.lstrip()[1:].strip()
        else:
            found.append(line.strip())
    return [re.sub(r"\s*=\s*", "=", line) for line in found]


NODE_COUNTS = {"c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "f": 2, "h": 2, "e": 4, "g": 4, "m": 4}


def connections(statement):
    """Instance name, nodes and model or subcircuit name of one element line."""
    fields = [field for field in statement.split() if "=" not in field and not field.endswith(":")]
    kind = fields[0][0].lower()
    if kind == "x":
        return fields[0], fields[1:-1], fields[-1]
    if kind not in NODE_COUNTS:
        raise MeasureError(f"element {fields[0]} is not understood")
    count = NODE_COUNTS[kind]
    return fields[0], fields[1:1 + count], " ".join(fields[1 + count:2 + count])


class Circuit:
    """A netlist and a bench body, with the subcircuits that ngspice would use."""

    def __init__(self, netlist_text, body_text):
        self.parts = {"netlist": statements(netlist_text), "body": statements(body_text)}
        self.subckts, self.top = {}, []
        for part, lines in self.parts.items():
            current = None
            for index, line in enumerate(lines):
                words = line.split()
                keyword = words[0].lower()
                if keyword == ".subckt":
                    if current:
                        raise MeasureError(f"nested .subckt {words[1]}")
                    ports = []
                    for word in words[2:]:
                        if "=" in word or word.lower() == "params:":
                            break
                        ports.append(word.lower())
                    current = (words[1].lower(), ports, [])
                elif keyword == ".ends":
                    if not current:
                        raise MeasureError(".ends without .subckt")
                    # ngspice keeps the first definition and ignores the others.
                    self.subckts.setdefault(current[0], (current[1], current[2]))
                    current = None
                elif current:
                    current[2].append((part, index))
                elif not keyword.startswith("."):
                    self.top.append((part, index))
            if current:
                raise MeasureError(f".subckt {current[0]} has no .ends")

    def terminals(self, node, skip=()):
        """(part, index, position, path) of every leaf terminal on a top-level node."""
        found = []

        def visit(scope, local, path, depth):
            if depth > 20:
                raise MeasureError("subcircuits nest too deep")
            for part, index in scope:
                line = self.parts[part][index]
                if line.startswith("."):
                    continue
                if line[0].lower() not in NODE_COUNTS and line[0].lower() != "x":
                    if local in (word.lower() for word in line.split()[1:]):
                        raise MeasureError(f"element {line.split()[0]} on {node} is not understood")
                    continue
                name, nodes, model = connections(line)
                hits = [position for position, each in enumerate(nodes) if each.lower() == local]
                if not hits or (not path and name.lower() in skip):
                    continue
                if name[0] in "Xx" and model.lower() in self.subckts:
                    ports, inner = self.subckts[model.lower()]
                    if len(ports) != len(nodes):
                        raise MeasureError(f"{name} has {len(nodes)} nodes, {model} has {len(ports)} ports")
                    for position in hits:
                        visit(inner, ports[position], path + [name.lower()], depth + 1)
                elif name[0].lower() in "xcrldm":
                    found.extend((part, index, position, path + [name.lower()]) for position in hits)
                else:
                    raise MeasureError(f"{'.'.join(path + [name.lower()])} on {node} is not a device")

        visit(self.top, node.lower(), [], 0)
        return found

    def with_probes(self, node, skip=()):
        """Netlist and body text with a 0 V ammeter in series with every leaf terminal on node.

        Returns the two texts and {device path: [current vector names]}. The ammeter's
        current is the current into the device from the node.
        """
        parts = {part: list(lines) for part, lines in self.parts.items()}
        extra, probes, numbers = {}, {}, {}
        for part, index, position, path in self.terminals(node, skip):
            # A subcircuit reached along two paths gets one ammeter, read on each path.
            if (part, index, position) not in numbers:
                number = numbers[part, index, position] = len(numbers)
                words = parts[part][index].split()
                fields = [k for k, word in enumerate(words) if "=" not in word and not word.endswith(":")]
                local = words[fields[1 + position]]
                words[fields[1 + position]] = f"{local}_probe{number}"
                parts[part][index] = " ".join(words)
                extra.setdefault((part, index), []).append(f"Vprobe{number} {local} {local}_probe{number} 0")
            prefix = "".join(f"{instance}." for instance in path[:-1])
            name = f"v.{prefix}vprobe{numbers[part, index, position]}" if prefix else f"vprobe{numbers[part, index, position]}"
            probes.setdefault(".".join(path), []).append(name)
        texts = []
        for part in ("netlist", "body"):
            lines = []
            for index, line in enumerate(parts[part]):
                lines.append(line)
                lines.extend(extra.get((part, index), []))
            texts.append("\n".join(lines) + "\n")
        return texts[0], texts[1], probes

    def is_flat(self, cell):
        """True when the subcircuit holds kit devices only, as an extracted cell does."""
        if cell not in self.subckts:
            raise MeasureError(f"no subcircuit {cell} in the netlist")
        for part, index in self.subckts[cell][1]:
            line = self.parts[part][index]
            if line[0].lower() == "x" and connections(line)[2].lower() in self.subckts:
                return False
        return True

    def devices(self, cell):
        """Every kit device in a subcircuit, with its nets named as in the extracted cell (xcomp_dip)."""
        if cell not in self.subckts:
            raise MeasureError(f"no subcircuit {cell} in the netlist")
        found = []

        def visit(name, nets, path, depth):
            if depth > 20:
                raise MeasureError("subcircuits nest too deep")
            _, inner = self.subckts[name]
            for part, index in inner:
                line = self.parts[part][index]
                if line.startswith("."):
                    continue
                instance, nodes, model = connections(line)
                local = [nets.get(node.lower(), node if node == "0" else "_".join(path + [node.lower()]))
                         for node in nodes]
                if instance[0] in "Xx" and model.lower() in self.subckts:
                    inner_ports = self.subckts[model.lower()][0]
                    if len(inner_ports) != len(nodes):
                        raise MeasureError(f"{instance} has {len(nodes)} nodes, {model} has {len(inner_ports)} ports")
                    visit(model.lower(), dict(zip(inner_ports, local)), path + [instance.lower()], depth + 1)
                else:
                    found.append(Device(".".join(path + [instance.lower()]), model.lower(), tuple(local), part, index))

        visit(cell, {port: port for port in self.subckts[cell][0]}, [], 0)
        return found


class Device(typing.NamedTuple):
    path: str
    model: str
    nodes: tuple
    part: str
    index: int


def channel_devices(devices, gate, channel):
    """Transistors with the gate on one net and the drain or source on another."""
    # Extraction names drain and source by position, so a finger can have them swapped.
    return [device for device in devices if MOS_MODEL.fullmatch(device.model) and device.nodes[1] == gate
            and channel in (device.nodes[0], device.nodes[2])]


def side_devices(netlist_text, sides, cell="core"):
    """The devices of a pair in a cell, one list for each (gate, Di node) side; an empty side fails."""
    devices = Circuit(netlist_text, "").devices(cell)
    found = []
    for gate, channel in sides:
        side = channel_devices(devices, gate, channel)
        if not side:
            raise MeasureError(f"{cell} has no transistor with its gate on {gate} and its drain on {channel}")
        found.append(side)
    return found


def flat_names(text, netlist_text, instance="xcore", cell="core"):
    """Inner nets of the core as the deck must name them: xcore.xcomp.dip becomes xcore.xcomp_dip once extracted."""
    if not Circuit(netlist_text, "").is_flat(cell):
        return text
    return re.sub(rf"(?i)(?<![\w.])({re.escape(instance)}\.)((?:x[\w\[\]]*\.)+)",
                  lambda match: match[1] + match[2].replace(".", "_"), text)


def pair_width(netlist_text):
    """Width of each side of the input pair, summed over its devices; the two sides must match."""
    widths = [sum(device_width(line) for _, line in side) for side in pair_lines(netlist_text)]
    if not math.isclose(widths[0], widths[1], rel_tol=1e-9):
        raise MeasureError(f"the input pair's widths differ: {widths[0]:.4g} and {widths[1]:.4g} m")
    return widths[0]


def pair_lines(netlist_text):
    """(index, line) of the input pair's devices in the netlist, det side first."""
    circuit = Circuit(netlist_text, "")
    sides = side_devices(netlist_text, INPUT_PAIR)
    found = []
    for side in sides:
        indices = sorted({device.index for device in side})
        found.append([(index, circuit.parts["netlist"][index]) for index in indices])
    return found


def parameter(line, name):
    match = re.search(rf"(?:^|\s){name}=(\S+)", line, re.IGNORECASE)
    return match[1] if match else None


def device_width(line):
    width = parameter(line, "w")
    if width is None:
        raise MeasureError(f"{line.split()[0]} has no w=")
    return spice_number(width) * spice_number(parameter(line, "m") or "1")


def set_parameter(line, name, value):
    return re.sub(rf"(^|\s){name}=\S+", lambda match: f"{match[1]}{name}={value:.6g}", line, count=1, flags=re.IGNORECASE)


def scaled_line(line, factor):
    """One device widened by factor, with its diffusion areas and perimeters where the line gives them."""
    width = spice_number(parameter(line, "w") or "")
    scaled = set_parameter(line, "w", width * factor)
    for area_name, perimeter_name in (("ad", "pd"), ("as", "ps")):
        area, perimeter = parameter(line, area_name), parameter(line, perimeter_name)
        if area is None and perimeter is None:
            continue
        if area is None or perimeter is None:
            raise MeasureError(f"{line.split()[0]} gives {area_name} or {perimeter_name} without the other")
        area, perimeter = spice_number(area), spice_number(perimeter)
        # The edges along the width grow with it, the two across the diffusion stay.
        along = perimeter - 2 * area / width
        if along < 0:
            raise MeasureError(f"{line.split()[0]}: {perimeter_name} is shorter than its diffusion's ends")
        scaled = set_parameter(scaled, area_name, area * factor)
        scaled = set_parameter(scaled, perimeter_name, perimeter + along * (factor - 1))
    return scaled


def scaled_pair(netlist_text, factor):
    """The netlist with every device of the input pair widened by factor, all else as it was."""
    circuit = Circuit(netlist_text, "")
    lines = list(circuit.parts["netlist"])
    for side in pair_lines(netlist_text):
        for index, line in side:
            lines[index] = scaled_line(line, factor)
    return "\n".join(lines) + "\n"


def width_label(width):
    """1.5e-6 m as 1u5, 3e-6 m as 3u0, for figure names."""
    text = f"{width * 1e6:.3f}".rstrip("0")
    return (text + "0" if text.endswith(".") else text).replace(".", "u")


def device_capacitances(output, probes, whole_imag, frequency=AC_FREQUENCY):
    """Capacitance of each device on a node from its ammeters, and the whole from the driving source.

    A device's ammeter carries the current into the device, and the driving source
    carries minus the sum, so the devices must add up to the whole.
    """
    whole = capacitance(whole_imag, frequency)
    devices = {}
    for number, (path, names) in enumerate(probes.items()):
        current = sum(figure(output, f"probe{number}_{k}") for k in range(len(names)))
        devices[path] = current / (2 * math.pi * frequency)
    if not devices:
        raise MeasureError("no device on the node")
    total = sum(devices.values())
    if abs(total - whole) > ADD_UP_TOLERANCE * whole:
        raise MeasureError(f"devices add up to {total * 1e15:.3f} fF, the node has {whole * 1e15:.3f} fF")
    return whole, devices


def fewest(totals):
    """The width with the fewest electrons, from {width: electrons}."""
    if not totals:
        raise MeasureError("no width was run")
    width = min(totals, key=totals.get)
    return width, totals[width]


# Blocks around det and ref, as in the pixel, with the controls held by sources
FRONT_END = """\
* supplies and references, ideal so that only the pixel's devices make noise
Vdd vdd 0 {vdd}
Vrst vrst 0 DC 0.9 AC {ac_rst}
Vcal vcal 0 0.56
Vthr vthr 0 1.0
Iref pref 0 2u
XPref pref pref vdd vdd sg13_lv_pmos w=2u l=1u
XPout ibias pref vdd vdd sg13_lv_pmos w=2u l=1u

* controls: trim code 8, bias on, pump off, hold preset to vcal
Vrstb rstb 0 {rstb}
Vclkc clkc 0 {clkc}
Vstep step_hi 0 {step}
Vbias bias_en 0 {vdd}
Vpreset preset 0 {vdd}
Vpump pump 0 0
Vcoarse coarse 0 0
Vhit hit 0 0
Vtrim3 trim3 0 {vdd}
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

Xreset det ref vrst rstb vdd 0 reset_pair
Xstep det vthr trim3 trim2 trim1 trim0 step_hi bias_en vdd 0 threshold_step
Xcore det ref vcal vrst ibias clkc hit pump coarse preset bias_en outp outn vdd vdd 0 core

* detector, wire loads of the pixel, output latch inputs
Cdet det 0 {cdet}
Cwdet det 0 2f
Cwref ref 0 2f
Cwoutp outp 0 2f
Cwoutn outn 0 2f
"""


def deck(title, parameters, body, control, netlist=None):
    header = environment("SIGNOFF_HEADER")
    netlist = netlist or environment("SIGNOFF_NETLIST")
    text = "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        f".param {parameters}",
        "",
        body,
        ".control",
        control,
        ".endc",
        ".end",
        "",
    ])
    return flat_names(text, pathlib.Path(netlist).read_text())


def reset_noise_deck():
    # Switches closed, comparator precharging, vstep at its tap.
    control = """\
noise v(det) Vrst dec 20 1e3 1e12
wrdata det_noise.txt noise1.onoise_spectrum
noise v(ref) Vrst dec 20 1e3 1e12
wrdata ref_noise.txt noise3.onoise_spectrum
echo noise_done = 1"""
    return deck("kutter-spark reset noise", "ac_rst=1 rstb=0 clkc=0 step=0", FRONT_END, control)


def probe_control(probes):
    """Control lines that print the imaginary part of each ammeter's current."""
    lines = []
    for number, names in enumerate(probes.values()):
        for k, name in enumerate(names):
            lines += [f"let probe{number}_{k} = imag(i({name}))", f"print probe{number}_{k}"]
    return "\n".join(lines)


def probe_saves(probes):
    return " ".join(f"i({name})" for names in probes.values() for name in names)


def with_probes(directory, name, body, netlist):
    """A copy of the netlist and the body with an ammeter on every device terminal on det."""
    netlist_copy, body, probes = Circuit(netlist.read_text(), body).with_probes("det", skip=("vdet",))
    path = directory / f"{name}.spice"
    path.write_text(netlist_copy)
    return path, body, probes


def capacitance_body():
    return FRONT_END + """
* drive det and ref in turn at their reset level
Vdet det 0 DC 0.9 AC {ac_det}
Vref ref 0 DC 0.9 AC {ac_ref}
"""


def capacitance_deck(netlist=None, body=None, probes=None):
    # Switches just open: det and ref driven in turn by a small AC source.
    control = f"""\
ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}
let det_imag = imag(i(Vdet))
print det_imag
{probe_control(probes or {})}
alterparam ac_det = 0
alterparam ac_ref = 1
reset
ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}
let ref_imag = imag(i(Vref))
print ref_imag"""
    parameters = "ac_rst=0 rstb={vdd} clkc=0 step=0 ac_det=1 ac_ref=0"
    return deck("kutter-spark reset capacitance", parameters, body or capacitance_body(), control, netlist)


def evaluation_body():
    return FRONT_END.replace("Vclkc clkc 0 {clkc}", "Vclkc clkc 0 PULSE({vdd} 0 1n 30p 30p 2n 20n)") + """
* det and ref at their reset level, the AC source on det
Vdet det 0 DC 0.9 AC 1
Vref ref 0 0.9

* Di held at mid-integration for the AC run only
Rfp xcore.xcomp.dip forcep {rforce} noisy=0
Rfn xcore.xcomp.din forcen {rforce} noisy=0
Vfp forcep 0 {vmid}
Vfn forcen 0 {vmid}
"""


def evaluation_deck(netlist=None, body=None, probes=None):
    # One compare finds the Di level halfway to where dip falls through 0.6 V, and
    # the AC run then holds Di there with the tail on. The comparator noise bench
    # freezes Di halfway to where the latch parts, 0.14 V higher at typ, which
    # moves C_eval by 0.1 %.
    control = f"""\
save v(clkc) v(xcore.xcomp.dip) i(Vdet) {probe_saves(probes or {})}
tran 5p 5n
meas tran tint trig v(clkc) val=0.6 rise=1 td=2.5n targ v(xcore.xcomp.dip) val=0.6 fall=1 td=2.5n
meas tran trise when v(clkc)=0.6 rise=1 td=2.5n
let half = trise + tint/2
meas tran vhalf find v(xcore.xcomp.dip) at=$&half
alterparam vmid = $&vhalf
alterparam rforce = 1m
reset
ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}
let eval_imag = imag(i(Vdet))
print eval_imag
{probe_control(probes or {})}"""
    parameters = "ac_rst=0 rstb={vdd} clkc={vdd} step={vdd} rforce=1e12 vmid=0.9"
    return deck("kutter-spark evaluation capacitance", parameters, body or evaluation_body(), control, netlist)


def comparator_deck(path, netlist=None):
    """The comparator noise bench as it stands, on the netlist of this run."""
    path = pathlib.Path(path)
    netlist = pathlib.Path(netlist or environment("SIGNOFF_NETLIST"))
    lines = path.read_text().splitlines()
    body = []
    for line in lines[1:]:
        include = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if include and "cells/" in include[1]:
            continue
        if include:
            # The deck runs in the run folder, so its own includes need their full path.
            line = f".include {(path.parent / include[1]).resolve()}"
        body.append(line)
    netlist_text = netlist.read_text()
    extra = kit_cells({name for name in used_subcircuits("\n".join(body)) if name.startswith("sg13g2_")}
                      - defined_subcircuits(netlist_text))
    text = "\n".join([
        lines[0],
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {netlist}",
        extra,
        *[line for line in body if line.strip().lower() != ".end"],
        # The deck's own .param vdd would override the corner's supply.
        f".param vdd={environment('SIGNOFF_VDD')}",
        ".end",
        "",
    ])
    return flat_names(text, netlist_text)


def run(directory, name, text):
    """Run one deck in batch mode; any error or a failed exit voids the model."""
    path = directory / f"{name}.sp"
    path.write_text(text)
    command = os.environ.get("NGSPICE", "ngspice").split() + ["-b", path.name]
    print(f"running {path.name}", file=sys.stderr, flush=True)
    result = subprocess.run(command, cwd=directory, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (directory / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise MeasureError(f"{path.name}: ngspice exited with {result.returncode}")
    errors = [line for line in output.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if errors:
        raise MeasureError(f"{path.name}: {errors[0].strip()}")
    return output


def node_capacitances(directory, netlist, tag=""):
    """C_reset, C_ref and C_eval of one netlist."""
    output = run(directory, f"capacitance{tag}", capacitance_deck(netlist))
    c_reset = capacitance(figure(output, "det_imag"), AC_FREQUENCY)
    c_ref = capacitance(figure(output, "ref_imag"), AC_FREQUENCY)
    output = run(directory, f"evaluation{tag}", evaluation_deck(netlist))
    c_eval = capacitance(figure(output, "eval_imag"), AC_FREQUENCY)
    return c_reset, c_ref, c_eval


def comparator_noise(directory, netlist, tag=""):
    output = run(directory, f"comparator_noise{tag}", comparator_deck(HERE / "comparator_noise.sp", netlist))
    return figure(output, "input_uv") * 1e-6


def det_devices(directory, netlist):
    """Each device's share of det's capacitance at the reset opening and in evaluation."""
    path, body, probes = with_probes(directory, "probed_reset", capacitance_body(), netlist)
    output = run(directory, "capacitance_probed", capacitance_deck(path, body, probes))
    reset = device_capacitances(output, probes, figure(output, "det_imag"))
    path, body, probes = with_probes(directory, "probed_evaluation", evaluation_body(), netlist)
    output = run(directory, "evaluation_probed", evaluation_deck(path, body, probes))
    evaluation = device_capacitances(output, probes, figure(output, "eval_imag"))
    if reset[1].keys() != evaluation[1].keys():
        raise MeasureError("det has other devices in evaluation than at the reset opening")
    return reset, evaluation


def agree(name, first, second):
    if abs(first - second) > ADD_UP_TOLERANCE * abs(first):
        raise MeasureError(f"{name}: {first * 1e15:.3f} fF on the netlist, {second * 1e15:.3f} fF on its probed copy")


def device_table(reset, evaluation):
    rows = [f"{'device on det':<24}{'C_reset fF':>12}{'C_eval fF':>12}"]
    for path in reset[1]:
        rows.append(f"{path:<24}{reset[1][path] * 1e15:>12.3f}{evaluation[1][path] * 1e15:>12.3f}")
    rows.append(f"{'sum of the devices':<24}{sum(reset[1].values()) * 1e15:>12.3f}"
                f"{sum(evaluation[1].values()) * 1e15:>12.3f}")
    rows.append(f"{'det, whole':<24}{reset[0] * 1e15:>12.3f}{evaluation[0] * 1e15:>12.3f}")
    rows.append(f"The devices add up to det within {ADD_UP_TOLERANCE:.1%}, or the model stops.")
    return rows


def width_table(sweep):
    rows = [f"{'pair width um':>14}{'C_reset fF':>12}{'C_ref fF':>10}{'C_eval fF':>11}{'comparator uV':>15}{'total e':>9}"]
    for width, (c_reset, c_ref, c_eval, comparator_v, total) in sorted(sweep.items()):
        rows.append(f"{width * 1e6:>14.3g}{c_reset * 1e15:>12.2f}{c_ref * 1e15:>10.1f}{c_eval * 1e15:>11.2f}"
                    f"{comparator_v * 1e6:>15.1f}{total:>9.1f}")
    return rows


def measure():
    directory = pathlib.Path(environment("SIGNOFF_DIR"))
    kelvin = float(environment("SIGNOFF_TEMP")) + 273.15
    netlist = pathlib.Path(environment("SIGNOFF_NETLIST"))

    # Switch noise on det and ref
    output = run(directory, "reset_noise", reset_noise_deck())
    figure(output, "noise_done")
    det_power = integrated_power(*read_spectrum(directory / "det_noise.txt"))
    ref_power = integrated_power(*read_spectrum(directory / "ref_noise.txt"))

    # Capacitances at the reset opening and in evaluation, and each device's share
    c_reset, c_ref, c_eval = node_capacitances(directory, netlist)
    reset, evaluation = det_devices(directory, netlist)
    agree("C_reset", c_reset, reset[0])
    agree("C_eval", c_eval, evaluation[0])

    # Comparator, from its own bench
    comparator_v = comparator_noise(directory, netlist)
    det, ref, comparator, total = terms(c_reset, c_ref, c_eval, comparator_v, kelvin)
    det_ratio, ref_ratio = ktc_ratio(det_power, c_reset, kelvin), ktc_ratio(ref_power, c_ref, kelvin)
    simulated = math.sqrt(det ** 2 * det_ratio + ref ** 2 * ref_ratio + comparator ** 2)

    # Input pair widened and narrowed, the tail as it is
    width = pair_width(netlist.read_text())
    sweep = {width: (c_reset, c_ref, c_eval, comparator_v, total)}
    for factor in WIDTH_FACTORS:
        if factor == 1:
            continue
        label = width_label(width * factor)
        copy = directory / f"netlist_w{label}.spice"
        copy.write_text(scaled_pair(netlist.read_text(), factor))
        capacitances = node_capacitances(directory, copy, f"_w{label}")
        noise = comparator_noise(directory, copy, f"_w{label}")
        sweep[width * factor] = (*capacitances, noise, terms(*capacitances, noise, kelvin)[3])
    best_width, best_total = fewest({key: value[4] for key, value in sweep.items()})

    figures = {
        "det_ktc_ratio": det_ratio,
        "ref_ktc_ratio": ref_ratio,
        "c_reset_ff": c_reset * 1e15,
        "c_ref_ff": c_ref * 1e15,
        "c_eval_ff": c_eval * 1e15,
        "comparator_uv": comparator_v * 1e6,
        "det_reset_e": det,
        "ref_reset_e": ref,
        "comparator_e": comparator,
        "total_simulated_switch_e": simulated,
        "total_e": total,
        "pair_width_um": width * 1e6,
    }
    for key in sorted(sweep):
        figures[f"total_e_w{width_label(key)}"] = sweep[key][4]
    figures["fewest_e_width_um"] = best_width * 1e6
    figures["fewest_total_e"] = best_total
    tables = device_table(reset, evaluation) + [""] + width_table(sweep)
    if best_width in (min(sweep), max(sweep)):
        tables.append("The fewest electrons lie at an end of the widths run, so the optimum may lie beyond it.")
    return figures, tables


def main():
    try:
        figures, tables = measure()
    except (MeasureError, OSError, ValueError) as error:
        print(f"noise_model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print()
    print("\n".join(tables))
    return 0


if __name__ == "__main__":
    sys.exit(main())
