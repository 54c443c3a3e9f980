"""Noise model tests"""

import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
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
    (tmp_path / "cells.spice").write_text("* cells\n")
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
