"""Noise model tests"""

import math
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import comparator_split  # noqa: E402
import noise_model  # noqa: E402

KELVIN_125C = 398.15
SCRIPT = pathlib.Path(noise_model.__file__)


def test_ktc_of_30ff_at_125c():
    # sqrt(k * 398.15 K * 30 fF) / q = 80.15 electrons
    det, _, _, _ = noise_model.terms(30e-15, 120e-15, 30e-15, 1e-6, KELVIN_125C)
    assert det == pytest.approx(80.15, rel=1e-3)


def test_terms_reproduce_the_budget_table():
    det, ref, comparator, total = noise_model.terms(35e-15, 122e-15, 37e-15, 180e-6, KELVIN_125C)
    assert det == pytest.approx(86.6, abs=0.1)
    assert ref == pytest.approx(49.0, abs=0.1)
    assert comparator == pytest.approx(41.6, abs=0.1)
    assert total == pytest.approx(107.8, abs=0.1)


def test_terms_follow_their_own_capacitance():
    # a larger reference capacitor lowers only the ref term, a larger C_eval raises two terms
    base = noise_model.terms(35e-15, 122e-15, 37e-15, 180e-6, KELVIN_125C)
    bigger_ref = noise_model.terms(35e-15, 244e-15, 37e-15, 180e-6, KELVIN_125C)
    bigger_eval = noise_model.terms(35e-15, 122e-15, 74e-15, 180e-6, KELVIN_125C)
    assert bigger_ref[0] == base[0] and bigger_ref[1] == pytest.approx(base[1] / math.sqrt(2))
    assert bigger_eval[1] == pytest.approx(2 * base[1]) and bigger_eval[2] == pytest.approx(2 * base[2])


def test_terms_refuse_a_negative_input():
    with pytest.raises(noise_model.MeasureError):
        noise_model.terms(35e-15, 122e-15, 37e-15, -180e-6, KELVIN_125C)


def test_rc_spectrum_integrates_to_ktc():
    resistance, cap = 2e3, 30e-15
    frequency = np.logspace(3, 13, 201)
    corner = 1 / (2 * math.pi * resistance * cap)
    density = np.sqrt(4 * noise_model.BOLTZMANN * KELVIN_125C * resistance / (1 + (frequency / corner) ** 2))
    power = noise_model.integrated_power(frequency, density)
    assert noise_model.ktc_ratio(power, cap, KELVIN_125C) == pytest.approx(1.0, abs=0.01)


def test_capacitance_from_the_source_current():
    # 33.4 fF at 10 MHz draws -j 2.1 uA per volt through its source
    assert noise_model.capacitance(-2.1e-6, 1e7) == pytest.approx(33.42e-15, rel=1e-3)
    with pytest.raises(noise_model.MeasureError):
        noise_model.capacitance(2.1e-6, 1e7)


def test_figure_reads_the_last_value():
    text = "Circuit: x\ninput_uv = 2.1e+02\nnoise\ninput_uv = 2.236280e+02\n"
    assert noise_model.figure(text, "input_uv") == pytest.approx(223.628)


@pytest.mark.parametrize("text", ["", "input_uv =\n", "input_uv = nan\n", "input_uv = 2.2e+02 uV\n", "input = 3\n"])
def test_figure_missing_or_garbled_fails(text):
    with pytest.raises(noise_model.MeasureError):
        noise_model.figure(text, "input_uv")


def test_spectrum_reads_wrdata_columns(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("".join(f" {f:.10e}  {1e-8:.10e} \n" for f in np.logspace(3, 4, 11)))
    frequency, density = noise_model.read_spectrum(path)
    assert len(frequency) == 11 and density[0] == pytest.approx(1e-8)


@pytest.mark.parametrize("content", [None, "", "1e3 1e-8\n" * 20, "1e3 1e-8 5\n" * 20, "1e3 oops\n" * 20])
def test_spectrum_missing_or_garbled_fails(tmp_path, content):
    path = tmp_path / "noise.txt"
    if content is not None:
        path.write_text(content)
    with pytest.raises(noise_model.MeasureError):
        noise_model.read_spectrum(path)


def test_comparator_deck_keeps_the_corner_supply(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core a b\n.ends core\n.subckt sg13g2_buf_1 X A VDD VSS\n.ends\n")
    bench = tmp_path / "bench.sp"
    bench.write_text("title\n.include ../cells/core.spice\n.include supplies.spice\n.param vdd=1.2\n"
                     "Xb x a vdd 0 sg13g2_buf_1\n.end\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    lines = noise_model.comparator_deck(bench).splitlines()
    assert lines[0] == "title"
    assert not any("cells/core.spice" in line for line in lines)
    assert f".include {tmp_path / 'supplies.spice'}" in lines
    assert lines.index(".param vdd=1.08") > lines.index(".param vdd=1.2")
    assert lines[-1] == ".end"


def fake_signoff(tmp_path, ngspice):
    env = {
        "PATH": "/usr/bin:/bin",
        "PDK_ROOT": "/nonexistent",
        "SIGNOFF_DIR": str(tmp_path),
        "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
        "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
        "SIGNOFF_TEMP": "125",
        "SIGNOFF_VDD": "1.2",
        "NGSPICE": ngspice,
    }
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(".subckt core det ref\n.ends core\n")
    return subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)


@pytest.mark.parametrize("ngspice", ["true", "false", "echo Error: no such vector"])
def test_script_fails_without_simulation(tmp_path, ngspice):
    result = fake_signoff(tmp_path, ngspice)
    assert result.returncode != 0
    assert "total_e" not in result.stdout


def test_script_fails_without_signoff_variables(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT)], env={"PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert result.returncode != 0
    assert "total_e" not in result.stdout


# Netlist walk and ammeters on det

CASES = pathlib.Path(__file__).resolve().parent / "cases"
BENCH = pathlib.Path(noise_model.__file__).parent


def hierarchy():
    return noise_model.Circuit((CASES / "det_hierarchy.spice").read_text(), (CASES / "det_bench.spice").read_text())


def test_spice_numbers_keep_their_scale():
    assert noise_model.spice_number("3u") == pytest.approx(3e-6)
    assert noise_model.spice_number("0.13u") == pytest.approx(1.3e-7)
    assert noise_model.spice_number("2meg") == pytest.approx(2e6)
    assert noise_model.spice_number("1m") == pytest.approx(1e-3)
    assert noise_model.spice_number("4.5e-06") == pytest.approx(4.5e-6)
    with pytest.raises(noise_model.MeasureError):
        noise_model.spice_number("{wpair}")


def test_statements_join_continuations_and_drop_comments():
    lines = noise_model.statements("* title\nXa 1 2 model w=2u\n+ l = 1u $ note\n\nC1 1 0 1f ; more\n")
    assert lines == ["Xa 1 2 model w=2u l=1u", "C1 1 0 1f"]


def test_every_terminal_on_det_is_found():
    found = {(".".join(path), position) for _, _, position, path in hierarchy().terminals("det", skip=("vdet",))}
    assert found == {
        ("xreset.xpdet", 0),
        ("xcore.xcomp.xm1", 1),
        ("xcore.xcomp.cgd", 0),
        ("xcore.xclamp1.xmd", 0), ("xcore.xclamp1.xmd", 1),
        ("xcore.xclamp2.xmd", 0), ("xcore.xclamp2.xmd", 1),
        ("cdet", 0),
    }


def test_ammeters_go_in_series_with_each_terminal():
    netlist, body, probes = hierarchy().with_probes("det", skip=("vdet",))
    assert probes["xcore.xcomp.xm1"] == ["v.xcore.xcomp.vprobe1"]
    assert probes["cdet"] == ["vprobe5"]
    # one pair of ammeters in the clamp, read along both instances
    assert probes["xcore.xclamp1.xmd"] == [name.replace("xclamp2", "xclamp1") for name in probes["xcore.xclamp2.xmd"]]
    assert len(probes["xcore.xclamp1.xmd"]) == 2
    lines = netlist.splitlines()
    assert "XM1 dip det_probe1 tail vss sg13_lv_nmos w=3u l=0.13u" in lines
    assert "Vprobe1 det det_probe1 0" in lines
    assert "XM2 din ref tail vss sg13_lv_nmos w=3u l=0.13u" in lines
    assert "Vdet det 0 DC 0.9 AC 1" in body.splitlines()
    # the ignored second definition is left alone
    assert "XM1 dip det tail vss sg13_lv_nmos w=30u l=0.13u" in lines


def test_unknown_element_on_det_fails():
    body = (CASES / "det_bench.spice").read_text() + "Q1 det base 0 npn\n"
    with pytest.raises(noise_model.MeasureError):
        noise_model.Circuit((CASES / "det_hierarchy.spice").read_text(), body).terminals("det", skip=("vdet",))
    body = (CASES / "det_bench.spice").read_text() + "Q1 other base 0 npn\n"
    noise_model.Circuit((CASES / "det_hierarchy.spice").read_text(), body).terminals("det", skip=("vdet",))


def probe_output(values):
    return "".join(f"probe{number}_0 = {value}\n" for number, value in enumerate(values))


def test_device_capacitances_add_up():
    # 1, 2 and 30 fF at 10 MHz carry j 62.83, 125.7 and 1885 nA per volt into the device
    omega = 2 * math.pi * 1e7
    probes = {"a": ["va"], "b": ["vb"], "c": ["vc"]}
    output = probe_output([1e-15 * omega, 2e-15 * omega, 30e-15 * omega])
    whole, devices = noise_model.device_capacitances(output, probes, -33e-15 * omega)
    assert whole == pytest.approx(33e-15)
    assert devices == pytest.approx({"a": 1e-15, "b": 2e-15, "c": 30e-15})


@pytest.mark.parametrize("whole_ff", [31.0, 35.0])
def test_device_capacitances_that_do_not_add_up_fail(whole_ff):
    omega = 2 * math.pi * 1e7
    output = probe_output([1e-15 * omega, 2e-15 * omega, 30e-15 * omega])
    with pytest.raises(noise_model.MeasureError):
        noise_model.device_capacitances(output, {"a": ["va"], "b": ["vb"], "c": ["vc"]}, -whole_ff * 1e-15 * omega)


@pytest.mark.parametrize("output", [
    "probe0_0 = 6.283e-08\nprobe1_0 = nan\n",
    "probe0_0 = 6.283e-08\nprobe1_0 = 1.2e-\n",
    "probe0_0 = 6.283e-08\n",
    "probe0_0 = 6.283e-08\nprobe1_0 = \n",
])
def test_garbled_ammeter_output_fails(output):
    with pytest.raises(noise_model.MeasureError):
        noise_model.device_capacitances(output, {"a": ["va"], "b": ["vb"]}, -2 * 6.283e-08)


def run_ngspice(tmp_path, text):
    deck = tmp_path / "check.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout + result.stderr


def test_ammeters_in_ngspice_give_each_capacitor(tmp_path):
    circuit = noise_model.Circuit((CASES / "det_capacitors.spice").read_text(),
                                  (CASES / "det_capacitors_bench.spice").read_text())
    netlist, body, probes = circuit.with_probes("det", skip=("vdet",))
    output = run_ngspice(tmp_path, "\n".join([
        "ammeter check", netlist, body, ".control", "ac lin 1 1e7 1e7", "let det_imag = imag(i(Vdet))",
        "print det_imag", noise_model.probe_control(probes), ".endc", ".end", ""]))
    whole, devices = noise_model.device_capacitances(output, probes, noise_model.figure(output, "det_imag"))
    assert whole == pytest.approx(33e-15, rel=1e-3)
    assert devices["xmiddle.xleaf.c1"] == pytest.approx(1e-15, rel=1e-3)
    assert devices["xmiddle.c2"] == pytest.approx(2e-15, rel=1e-3)
    assert devices["xmiddle.cboot"] == pytest.approx(0, abs=1e-19)
    assert devices["cdet"] == pytest.approx(30e-15, rel=1e-3)
    # a device left out no longer adds up
    del probes["xmiddle.c2"]
    with pytest.raises(noise_model.MeasureError):
        noise_model.device_capacitances(output, probes, noise_model.figure(output, "det_imag"))


# Input pair width

def test_pair_is_scaled_and_nothing_else():
    text = (CASES / "det_hierarchy.spice").read_text()
    assert noise_model.pair_width(text) == pytest.approx(3e-6)
    scaled = noise_model.scaled_pair(text, 1.5)
    assert noise_model.pair_width(scaled) == pytest.approx(4.5e-6)
    lines = scaled.splitlines()
    assert "XM5 dip vhold otail vss sg13_lv_nmos w=4u l=0.5u ng=2" in lines
    assert "XM1 dip det tail vss sg13_lv_nmos w=30u l=0.13u" in lines
    assert noise_model.pair_width(noise_model.scaled_pair(text, 0.5)) == pytest.approx(1.5e-6)


@pytest.mark.parametrize("old, new", [
    ("XM2 din ref tail vss sg13_lv_nmos w = 3u", "XM2 din ref tail vss sg13_lv_nmos w=4u"),
    ("XM2 din ref tail vss sg13_lv_nmos w = 3u", "XM2 din vcal tail vss sg13_lv_nmos w=3u"),
    ("XM2 din ref tail vss sg13_lv_nmos w = 3u", "XM2 dip ref tail vss sg13_lv_nmos w=3u"),
    ("XM1 dip det tail vss sg13_lv_nmos w=3u l=0.13u $", "XM1 dip det tail vss sg13_lv_nmos l=0.13u $"),
    ("XM1 dip det tail vss sg13_lv_nmos w=3u l=0.13u $", "XM1 dip det tail vss sg13_lv_nmos w={wpair} l=0.13u $"),
])
def test_pair_that_cannot_be_read_fails(old, new):
    text = (CASES / "det_hierarchy.spice").read_text()
    assert old in text
    with pytest.raises(noise_model.MeasureError):
        noise_model.pair_width(text.replace(old, new, 1))


def test_width_labels():
    assert [noise_model.width_label(width) for width in (1.5e-6, 2.25e-6, 3e-6, 12e-6)] == ["1u5", "2u25", "3u0", "12u0"]


@pytest.mark.parametrize("totals, width", [
    ({1.5e-6: 120.0, 3e-6: 110.0, 6e-6: 115.0}, 3e-6),
    ({1.5e-6: 105.0, 3e-6: 110.0, 6e-6: 115.0}, 1.5e-6),
    ({1.5e-6: 115.0, 3e-6: 110.0, 6e-6: 105.0}, 6e-6),
])
def test_fewest_electrons_in_either_order(totals, width):
    assert noise_model.fewest(totals) == (width, totals[width])


def test_probed_copy_must_agree_with_the_netlist():
    noise_model.agree("C_reset", 37.85e-15, 37.86e-15)
    with pytest.raises(noise_model.MeasureError):
        noise_model.agree("C_reset", 37.85e-15, 36.0e-15)


# Steps of the comparator noise deck, run on circuits with a known answer

def deck_step(label):
    """The lines of the comparator noise deck from a step's comment to the next blank line."""
    lines = (BENCH / "comparator_noise.sp").read_text().splitlines()
    start = lines.index(f"* {label}")
    end = lines.index("", start)
    return "\n".join(lines[start:end])


def noise_grid():
    match = re.search(r"^noise v\(sensep,sensen\) Vin (dec \d+ \S+ \S+)", (BENCH / "comparator_noise.sp").read_text(), re.M)
    assert match
    return match[1]


KNOWN_DI = """\
Vfp forcep 0 DC 0 AC 1
Rfp dip forcep 1m noisy=0
Cdi dip 0 250f
Rleak dip 0 1meg
"""


def test_boxcar_of_white_noise_is_half_over_the_window(tmp_path):
    # 10 nV/rtHz through a boxcar of 0.33 ns: (1e-8)^2 / (2 * 0.33 ns) = 1.515e-7 V^2
    output = run_ngspice(tmp_path, "\n".join([
        "boxcar check", KNOWN_DI, ".control", "set tint_v = 0.33e-9", f"noise v(dip) Vfp {noise_grid()}",
        "setplot previous", deck_step("trapezoid weights of the frequency grid"),
        deck_step("boxcar of the integration time"),
        "let white = 1e-8 + 0*frequency", "let power = mean(white^2*window)*length(window)", "print power",
        ".endc", ".end", ""]))
    assert noise_model.figure(output, "power") == pytest.approx(1e-16 / (2 * 0.33e-9), rel=0.02)


def test_di_precharge_term_from_a_known_capacitor(tmp_path):
    # sqrt(2 k 398.15 K / 250 fF) / 3 = 69.90 uV
    output = run_ngspice(tmp_path, "\n".join([
        "Di check", KNOWN_DI, ".control", "set celsius_v = 125", "set gain_v = 3",
        deck_step("Di capacitance at the parting point, from Vfp's current at 10 MHz"),
        deck_step("Di precharge kT/C on both nodes, referred to det"),
        "let di_uv = 1e6*sqrt(di_precharge_sq)", "print di_cap di_uv", ".endc", ".end", ""]))
    assert noise_model.figure(output, "di_cap") == pytest.approx(250e-15, rel=1e-3)
    assert noise_model.figure(output, "di_uv") == pytest.approx(69.90, rel=2e-3)


# Pairs found by their nets in the extracted core

def extracted():
    return (CASES / "core_extracted.spice").read_text()


def side_paths(text, sides):
    return [{device.path for device in side} for side in noise_model.side_devices(text, sides)]


def test_extracted_pairs_are_found_by_gate_and_drain():
    # X4 and X5 have drain and source swapped, X11 has its gate on det but no Di node, X13 is a resistor
    assert side_paths(extracted(), noise_model.INPUT_PAIR) == [{"x3", "x4"}, {"x1", "x5"}]
    assert side_paths(extracted(), noise_model.OFFSET_PAIR) == [{"x2", "x7"}, {"x6", "x8"}]


def test_pairs_do_not_depend_on_the_line_order():
    lines = extracted().splitlines()
    start, end = lines.index(next(line for line in lines if line.startswith(".subckt"))), lines.index(".ends core")
    reversed_text = "\n".join(lines[:start + 1] + lines[end - 1:start:-1] + lines[end:]) + "\n"
    assert reversed_text != extracted()
    assert side_paths(reversed_text, noise_model.INPUT_PAIR) == [{"x3", "x4"}, {"x1", "x5"}]
    assert side_paths(reversed_text, noise_model.OFFSET_PAIR) == [{"x2", "x7"}, {"x6", "x8"}]


def test_schematic_pair_is_found_through_the_hierarchy():
    text = (CASES / "det_hierarchy.spice").read_text()
    assert side_paths(text, noise_model.INPUT_PAIR) == [{"xcomp.xm1"}, {"xcomp.xm2"}]
    devices = {device.path: device for device in noise_model.Circuit(text, "").devices("core")}
    assert devices["xcomp.xm1"].nodes == ("xcomp_dip", "det", "xcomp_tail", "vss")
    assert devices["xclamp2.xmd"].nodes == ("det", "det", "vss", "vss")


@pytest.mark.parametrize("changes", [
    [("X1 xcomp_din ref", "X1 xcomp_din vcal"), ("X5 xcomp_tail ref", "X5 xcomp_tail vcal")],
    [("X1 xcomp_din ref xcomp_tail", "X1 xcomp_dip ref xcomp_tail"), ("ref xcomp_din vss", "ref xcomp_dip vss")],
])
def test_missing_side_fails(changes):
    text = extracted()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    with pytest.raises(noise_model.MeasureError):
        noise_model.side_devices(text, noise_model.INPUT_PAIR)


def test_missing_core_fails():
    with pytest.raises(noise_model.MeasureError):
        noise_model.side_devices(extracted().replace("core", "other"), noise_model.INPUT_PAIR)


def test_extracted_pair_width_sums_the_fingers():
    assert noise_model.pair_width(extracted()) == pytest.approx(3e-6)
    with pytest.raises(noise_model.MeasureError):
        noise_model.pair_width(extracted().replace("X5 xcomp_tail ref xcomp_din vss sg13_lv_nmos ad=0.51p pd=3.68u "
                                                   "as=0.285p ps=1.88u w=1.5u", "X5 xcomp_tail ref xcomp_din vss "
                                                   "sg13_lv_nmos ad=0.51p pd=3.68u as=0.285p ps=1.88u w=1u"))


def test_extracted_pair_scales_with_its_diffusions():
    # at twice the width: ad 0.285p to 0.57p, pd 1.88u to 3.38u (one edge along the width), ps 3.68u to 6.68u (two)
    scaled = noise_model.scaled_pair(extracted(), 2.0)
    lines = scaled.splitlines()
    assert noise_model.pair_width(scaled) == pytest.approx(6e-6)
    x3 = next(line for line in lines if line.startswith("X3 "))
    x4 = next(line for line in lines if line.startswith("X4 "))
    assert x3 == "X3 xcomp_dip det xcomp_tail vss sg13_lv_nmos ad=5.7e-13 pd=3.38e-06 as=1.02e-12 ps=6.68e-06 w=3e-06 l=0.13u pre_layout=0"
    assert x4 == "X4 xcomp_tail det xcomp_dip vss sg13_lv_nmos ad=1.02e-12 pd=6.68e-06 as=5.7e-13 ps=3.38e-06 w=3e-06 l=0.13u pre_layout=0"
    narrow = noise_model.scaled_pair(extracted(), 0.5).splitlines()
    assert next(line for line in narrow if line.startswith("X3 ")).startswith(
        "X3 xcomp_dip det xcomp_tail vss sg13_lv_nmos ad=1.425e-13 pd=1.13e-06 as=2.55e-13 ps=2.18e-06 w=7.5e-07")
    # the offset pair, the decoys and the wiring are left alone
    original = noise_model.statements(extracted())
    untouched = [line for line in original if not line.split()[0] in ("X1", "X3", "X4", "X5")]
    assert all(line in lines for line in untouched)


def test_area_without_perimeter_fails():
    text = extracted().replace("X3 xcomp_dip det xcomp_tail vss sg13_lv_nmos ad=0.285p pd=1.88u",
                               "X3 xcomp_dip det xcomp_tail vss sg13_lv_nmos ad=0.285p")
    with pytest.raises(noise_model.MeasureError):
        noise_model.scaled_pair(text, 2.0)


def test_deck_names_follow_the_netlist():
    deck = "Rfp xcore.xcomp.dip forcep 1\nlet l = v(xcore.xcomp.lp)\nRfh xcore.vhold forceh 1m\nlet n = onoise_n.xcore.xcomp.xm1.x\n"
    flat = noise_model.flat_names(deck, extracted())
    assert flat == "Rfp xcore.xcomp_dip forcep 1\nlet l = v(xcore.xcomp_lp)\nRfh xcore.vhold forceh 1m\nlet n = onoise_n.xcore.xcomp.xm1.x\n"
    assert noise_model.flat_names(deck, (CASES / "det_hierarchy.spice").read_text()) == deck
    with pytest.raises(noise_model.MeasureError):
        noise_model.flat_names(deck, "* no core\n")


# Split of the pre-amplifier's noise, the post script of the comparator noise bench

def write_raw(path, vectors, points):
    """An ASCII raw file as ngspice writes one."""
    names = list(vectors)
    lines = ["Title: check", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n\n")


def known_spectra(points=10):
    # Gain 2 from det, a flat window of 1 GHz in all: the input pair's two devices of
    # 20 nV/rtHz give 2e-7 V^2 at det, the offset device of 10 nV/rtHz 2.5e-8 V^2,
    # and 1e-8 V^2 is left for the rest.
    flat = np.ones(points)
    return {
        "frequency": np.logspace(3, 11, points),
        "gain_sq": 4 * flat,
        "window": 1e8 * flat,
        "inoise_spectrum": np.sqrt((2 * 4e-16 + 1e-16) / 4 + 1e-17) * flat,
        "onoise_n.xcore.x3.nsg13_lv_nmos": 2e-8 * flat,
        "onoise_n.xcore.x4.nsg13_lv_nmos": 2e-8 * flat,
        "onoise_n.xcore.x7.nsg13_lv_nmos": 1e-8 * flat,
    }


PAIR_NAMES = ["onoise_n.xcore.x3.nsg13_lv_nmos", "onoise_n.xcore.x4.nsg13_lv_nmos"]
OFFSET_NAMES = ["onoise_n.xcore.x7.nsg13_lv_nmos"]


def test_split_of_known_spectra():
    figures = comparator_split.split(known_spectra(), PAIR_NAMES, OFFSET_NAMES, 2.35e-7, 4e-7)
    assert figures["preamp_uv"] == pytest.approx(447.21, rel=1e-4)
    assert figures["offset_uv"] == pytest.approx(158.11, rel=1e-4)
    assert figures["other_uv"] == pytest.approx(100.0, rel=1e-4)
    assert figures["preamp_share_pct"] == pytest.approx(50.0)
    assert figures["offset_share_pct"] == pytest.approx(6.25)
    assert figures["other_share_pct"] == pytest.approx(2.5)
    assert figures["offset_pair_share_pct"] == pytest.approx(100 / 9)
    # the pairs swapped swap their figures
    swapped = comparator_split.split(known_spectra(), OFFSET_NAMES, PAIR_NAMES, 2.35e-7, 4e-7)
    assert swapped["preamp_uv"] == pytest.approx(158.11, rel=1e-4)
    assert swapped["offset_uv"] == pytest.approx(447.21, rel=1e-4)


@pytest.mark.parametrize("change", ["missing device", "pairs above the whole", "deck disagrees", "no gain", "nan"])
def test_split_that_cannot_hold_fails(change):
    spectra, stage_sq, pair = known_spectra(), 2.35e-7, list(PAIR_NAMES)
    if change == "missing device":
        pair.append("onoise_n.xcore.x5.nsg13_lv_nmos")
    elif change == "pairs above the whole":
        spectra["inoise_spectrum"] = spectra["inoise_spectrum"] / 2
        stage_sq /= 4
    elif change == "deck disagrees":
        stage_sq *= 1.01
    elif change == "no gain":
        spectra["gain_sq"][3] = 0
    else:
        spectra["onoise_n.xcore.x4.nsg13_lv_nmos"][5] = np.nan
    with pytest.raises(noise_model.MeasureError):
        comparator_split.split(spectra, pair, OFFSET_NAMES, stage_sq, 4e-7)


def test_raw_file_is_read_by_name(tmp_path):
    spectra = known_spectra()
    write_raw(tmp_path / "noise.raw", spectra, 10)
    vectors = comparator_split.read_raw(tmp_path / "noise.raw")
    assert set(vectors) == set(spectra)
    assert vectors["frequency"][-1] == pytest.approx(1e11)
    assert vectors["onoise_n.xcore.x7.nsg13_lv_nmos"] == pytest.approx(1e-8 * np.ones(10))


def test_raw_file_from_ngspice(tmp_path):
    # two 1 kohm resistors in a divider: each gives sqrt(4 k 300.15 K 1 kohm)/2 = 2.036 nV/rtHz
    run_ngspice(tmp_path, "\n".join([
        "raw check", "V1 in 0 DC 0 AC 1", "R1 in out 1k", "R2 out 0 1k", ".control",
        "noise v(out) V1 dec 10 1e3 1e6 1", "setplot previous", "set filetype = ascii", "write noise.raw",
        ".endc", ".end", ""]))
    vectors = comparator_split.read_raw(tmp_path / "noise.raw")
    assert vectors["onoise_r1"] == pytest.approx(2.036e-9 * np.ones(31), rel=1e-3)
    assert vectors["onoise_spectrum"][0] == pytest.approx(2.036e-9 * math.sqrt(2), rel=1e-3)


def test_name_written_twice_cannot_be_read(tmp_path):
    spectra = known_spectra()
    write_raw(tmp_path / "noise.raw", spectra, 10)
    text = (tmp_path / "noise.raw").read_text().replace("\tonoise_n.xcore.x4.nsg13_lv_nmos\t", "\tonoise_n.xcore.x3.nsg13_lv_nmos\t")
    (tmp_path / "noise.raw").write_text(text)
    vectors = comparator_split.read_raw(tmp_path / "noise.raw")
    with pytest.raises(noise_model.MeasureError):
        comparator_split.vector(vectors, "onoise_n.xcore.x3.nsg13_lv_nmos")


@pytest.mark.parametrize("garble", [None, "truncated", "word", "no values", "complex", "count"])
def test_garbled_raw_file_fails(tmp_path, garble):
    path = tmp_path / "noise.raw"
    if garble is not None:
        write_raw(path, known_spectra(), 10)
        text = path.read_text()
        text = {
            "truncated": text[:text.rindex("\t")],
            "word": text.replace("\t2.000000000000000e-08", "\toops", 1),
            "no values": text.replace("Values:", "Data:"),
            "complex": text.replace("Flags: real", "Flags: complex"),
            "count": text.replace("No. Variables: 7", "No. Variables: 8"),
        }[garble]
        assert text != path.read_text()
        path.write_text(text)
    with pytest.raises(noise_model.MeasureError):
        comparator_split.read_raw(path)


def split_run(tmp_path, log):
    spectra = known_spectra()
    spectra["onoise_n.xcore.x1.nsg13_lv_nmos"] = spectra.pop("onoise_n.xcore.x4.nsg13_lv_nmos")
    for name in ("x2", "x4", "x5", "x6", "x8"):
        spectra[f"onoise_n.xcore.{name}.nsg13_lv_nmos"] = np.zeros(10)
    write_raw(tmp_path / "preamp_noise.raw", spectra, 10)
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    env = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": str(CASES / "core_extracted.spice")}
    return subprocess.run([sys.executable, str(BENCH / "comparator_split.py")], env=env, capture_output=True, text=True)


def test_split_script_on_the_extracted_core(tmp_path):
    result = split_run(tmp_path, "input_uv = 6.3245553203e+02\npreamp_stage_uv = 4.8476798574e+02\n")
    assert result.returncode == 0, result.stderr
    assert noise_model.figure(result.stdout, "preamp_uv") == pytest.approx(447.21, rel=1e-4)
    assert noise_model.figure(result.stdout, "offset_uv") == pytest.approx(158.11, rel=1e-4)
    assert noise_model.figure(result.stdout, "other_share_pct") == pytest.approx(2.5, rel=1e-3)


@pytest.mark.parametrize("log", [None, "input_uv = 6.3245553203e+02\n", "input_uv = nan\npreamp_stage_uv = 4.8476798574e+02\n"])
def test_split_script_without_the_deck_figures_fails(tmp_path, log):
    result = split_run(tmp_path, log)
    assert result.returncode != 0
    assert "preamp_uv" not in result.stdout
