#!/usr/bin/env python3
"""Pixel noise model"""

import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
HERE = pathlib.Path(__file__).resolve().parent
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
AC_FREQUENCY = 1e7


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


# Blocks around det and ref, as in the pixel, with the controls held by sources
FRONT_END = """\
* supplies and references, ideal so that only the pixel's devices make noise
Vdd vdd 0 {vdd}
Vrst vrst 0 DC 0.9 AC {ac_rst}
Vcal vcal 0 0.8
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
Xcore det ref vcal vrst ibias clkc hit pump coarse preset bias_en outp outn vdd 0 core

* detector, wire loads of the pixel, output latch inputs
Cdet det 0 {cdet}
Cwdet det 0 2f
Cwref ref 0 2f
Cwoutp outp 0 2f
Cwoutn outn 0 2f
"""


def deck(title, parameters, body, control):
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    return "\n".join([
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


def reset_noise_deck():
    # Switches closed, comparator precharging, vstep at its tap.
    control = """\
noise v(det) Vrst dec 20 1e3 1e12
wrdata det_noise.txt noise1.onoise_spectrum
noise v(ref) Vrst dec 20 1e3 1e12
wrdata ref_noise.txt noise3.onoise_spectrum
echo noise_done = 1"""
    return deck("kutter-spark reset noise", "ac_rst=1 rstb=0 clkc=0 step=0", FRONT_END, control)


def capacitance_deck():
    # Switches just open: det and ref driven in turn by a small AC source.
    body = FRONT_END + """
* drive det and ref in turn at their reset level
Vdet det 0 DC 0.9 AC {ac_det}
Vref ref 0 DC 0.9 AC {ac_ref}
"""
    control = f"""\
ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}
let det_imag = imag(i(Vdet))
print det_imag
alterparam ac_det = 0
alterparam ac_ref = 1
reset
ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}
let ref_imag = imag(i(Vref))
print ref_imag"""
    return deck("kutter-spark reset capacitance", "ac_rst=0 rstb={vdd} clkc=0 step=0 ac_det=1 ac_ref=0", body, control)


def evaluation_deck():
    # One compare finds the Di level halfway through the integration, as in the
    # comparator noise bench; the AC run then holds Di there with the tail on.
    body = FRONT_END.replace("Vclkc clkc 0 {clkc}", "Vclkc clkc 0 PULSE({vdd} 0 1n 30p 30p 2n 20n)") + """
* det and ref at their reset level, the AC source on det
Vdet det 0 DC 0.9 AC 1
Vref ref 0 0.9

* Di held at mid-integration for the AC run only
Rfp xcore.xcomp.dip forcep {rforce} noisy=0
Rfn xcore.xcomp.din forcen {rforce} noisy=0
Vfp forcep 0 {vmid}
Vfn forcen 0 {vmid}
"""
    control = f"""\
save v(clkc) v(xcore.xcomp.dip)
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
print eval_imag"""
    parameters = "ac_rst=0 rstb={vdd} clkc={vdd} step={vdd} rforce=1e12 vmid=0.9"
    return deck("kutter-spark evaluation capacitance", parameters, body, control)


def comparator_deck(path):
    """The comparator noise bench as it stands, on the netlist of this run."""
    path = pathlib.Path(path)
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
    netlist = pathlib.Path(environment("SIGNOFF_NETLIST")).read_text()
    extra = kit_cells({name for name in used_subcircuits("\n".join(body)) if name.startswith("sg13g2_")}
                      - defined_subcircuits(netlist))
    text = "\n".join([
        lines[0],
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {environment('SIGNOFF_NETLIST')}",
        extra,
        *[line for line in body if line.strip().lower() != ".end"],
        # The deck's own .param vdd would override the corner's supply.
        f".param vdd={environment('SIGNOFF_VDD')}",
        ".end",
        "",
    ])
    return text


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


def measure():
    directory = pathlib.Path(environment("SIGNOFF_DIR"))
    kelvin = float(environment("SIGNOFF_TEMP")) + 273.15

    # Switch noise on det and ref
    output = run(directory, "reset_noise", reset_noise_deck())
    figure(output, "noise_done")
    det_power = integrated_power(*read_spectrum(directory / "det_noise.txt"))
    ref_power = integrated_power(*read_spectrum(directory / "ref_noise.txt"))

    # Capacitances at the reset opening and in evaluation
    output = run(directory, "capacitance", capacitance_deck())
    c_reset = capacitance(figure(output, "det_imag"), AC_FREQUENCY)
    c_ref = capacitance(figure(output, "ref_imag"), AC_FREQUENCY)
    output = run(directory, "evaluation", evaluation_deck())
    c_eval = capacitance(figure(output, "eval_imag"), AC_FREQUENCY)

    # Comparator, from its own bench
    output = run(directory, "comparator_noise", comparator_deck(HERE / "comparator_noise.sp"))
    comparator_v = figure(output, "input_uv") * 1e-6

    det, ref, comparator, total = terms(c_reset, c_ref, c_eval, comparator_v, kelvin)
    det_ratio, ref_ratio = ktc_ratio(det_power, c_reset, kelvin), ktc_ratio(ref_power, c_ref, kelvin)
    simulated = math.sqrt(det ** 2 * det_ratio + ref ** 2 * ref_ratio + comparator ** 2)
    return {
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
    }


def main():
    try:
        figures = measure()
    except (MeasureError, OSError, ValueError) as error:
        print(f"noise_model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
