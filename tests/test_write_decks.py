"""Bench deck writer tests"""

import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import write_decks  # noqa: E402


def test_prbs7_known_sequence():
    # from 0x01 the one reaches tap 6 after five shifts and tap 7 after six
    assert write_decks.prbs7(0x01, 10) == [0, 0, 0, 0, 0, 1, 1, 0, 0, 0]
    assert len(set(tuple(write_decks.prbs7(0x5A, 127)))) == 2


def test_prbs7_repeats_after_127():
    bits = write_decks.prbs7(0x5A, 254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64


def test_pulse_carries_the_charge():
    line = write_decks.pulse("hit0", 140, 1000, 0.0)
    amps = float(re.search(r"PULSE\(0 (\S+) ", line)[1])
    electrons = amps * 1e-9 / write_decks.ELECTRON
    assert electrons == pytest.approx(1000, rel=1e-4)
    assert line.startswith("Ihit0 det 0 ")


def test_pulse_starts_after_the_falling_edge():
    early = write_decks.pulse("a", 3, 1000, 0.0)
    late = write_decks.pulse("b", 3, 1000, 1.0)
    assert "{3*tclk+tclk/2+0.45n+0.0000*" in early
    assert "{3*tclk+tclk/2+0.45n+1.0000*" in late


def test_pattern_first_bit_both_ways():
    zero, one = write_decks.stream_pattern(0), write_decks.stream_pattern(1)
    assert zero[0] == 0 and one[0] == 1
    assert zero[1:] == one[1:]
    for bits in (zero, one):
        assert any(bits[i:i + 3] == [1, 1, 0] for i in range(len(bits) - 2))


def test_pattern_without_hit_hit_empty_fails(monkeypatch):
    monkeypatch.setattr(write_decks, "STREAM_SEED", 0)
    with pytest.raises(SystemExit):
        write_decks.stream_pattern(0)


def test_jitter_inside_window():
    shares = write_decks.jitter(100)
    assert min(shares) >= 0 and max(shares) <= 1
    assert len(set(shares)) > 4


def test_stream_deck_counts_every_hit():
    lines = write_decks.stream_deck(0)
    hits = [line for line in lines if line.startswith("Ihit")]
    assert len(hits) == sum(write_decks.stream_pattern(0))
    assert any(line.startswith("compose expect values 0 ") for line in lines)


def test_threshold_deck_interleaves_prior_windows():
    lines = write_decks.threshold_deck()
    levels = list(range(write_decks.STAIR_LOW, write_decks.STAIR_HIGH + 1, write_decks.STAIR_STEP))
    assert sum(line.startswith("Iprior") for line in lines) == len(levels)
    assert sum(line.startswith("Ilevel") for line in lines) == 2 * len(levels)


@pytest.mark.parametrize("name", sorted(write_decks.DECKS))
def test_committed_decks_are_current(name):
    committed = (write_decks.HERE / f"{name}.sp").read_text()
    assert committed == "\n".join(write_decks.DECKS[name]()) + "\n"


def test_stream_deck_can_start_the_hold():
    low = write_decks.stream_deck(0, "0")
    high = write_decks.stream_deck(0, "{vdd}")
    assert ".ic v(xpixel.xcore.vhold)=0" in low
    assert ".ic v(xpixel.xcore.vhold)={vdd}" in high
    assert not any(line.startswith(".ic v(xpixel") for line in write_decks.stream_deck(0))


def test_rst_n_low_for_the_stated_minimum():
    lines = write_decks.stream_deck(0)
    reset = next(line for line in lines if line.startswith("Vrstn "))
    assert "PWL(0 0 100n 0 100.05n {vdd})" in reset
    enable = next(line for line in lines if line.startswith("Ven "))
    assert "{100n+3*tclk+0.5n}" in enable


def test_clock_starts_on_a_cycle_boundary_before_reset_ends():
    clock = next(line for line in write_decks.stream_deck(0) if line.startswith("Vclk "))
    assert "{tclk*floor(100n/tclk-2)}" in clock


def test_every_block_ammeter_is_in_the_pixel():
    pixel = (write_decks.HERE.parent / "cells" / "pixel.spice").read_text()
    ammeters = re.findall(r"^V(\w+) vdd vdd_\w+ 0$", pixel, re.MULTILINE)
    assert sorted(ammeters) == sorted(write_decks.BLOCKS)
    lines = write_decks.stream_deck(0)
    saved = next(line for line in lines if line.startswith("save "))
    for block in write_decks.BLOCKS:
        assert f"Fq_{block} 0 q_{block} v.xpixel.v{block} 1" in lines
        assert f"v(q_{block})" in saved


def test_power_adds_the_references_with_their_sign():
    lines = write_decks.power_lines("140*tper", "240*tper")
    assert "let i_core = 1n*(q_core_to - q_core_from)/(to - from)" in lines
    assert "let power_vthr_uw = -1e6*i_vthr*1.0" in lines
    assert "let power_core_uw = 1e6*i_core*vsupply" in lines
    total = next(line for line in lines if line.startswith("let power_uw = "))
    assert total.startswith("let power_uw = -1e6*i_vdd*vsupply + ")
    assert all(f"power_{name}_uw" in total for name in ("vrst", "vcal", "vthr", "ibias"))


def test_charge_meters_match_the_measures():
    meters = write_decks.charge_meters()
    measures = write_decks.power_lines("0", "1")
    for name, _ in write_decks.METERS:
        assert f"Cq_{name} q_{name} 0 1n" in meters
        assert f"meas tran q_{name}_to find v(q_{name}) at=$&to" in measures


def test_valid_cycle_defaults_to_the_stop():
    lines = write_decks.first_valid(240)
    assert lines[1] == "let valid_cycle = 240"
    assert "while k lt 240" in lines
