"""Bench deck writer tests"""

import pathlib
import re
import subprocess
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


def test_pixel_benches_share_the_time_step_option():
    for lines in (write_decks.stream_deck(0), write_decks.tail_short_deck(), write_decks.ibias_open_deck()):
        assert lines.count(".options abstol=1e-11") == 1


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


def test_wakes_keep_en_high_over_every_staircase():
    levels, starts, toggles, stop = write_decks.wakes_schedule()
    assert len(starts) == write_decks.WAKES and len(toggles) == write_decks.WAKES - 1
    for start, (low, high) in zip(starts[1:], toggles):
        # en falls after the previous staircase and rises WAKE_SETTLE cycles before this one
        assert start - high == write_decks.WAKE_SETTLE
    for start, (low, _) in zip(starts, toggles):
        # the last read of a staircase is two edges after its last window, before en falls
        assert start + 2 * len(levels) + 1 < low
    assert stop >= starts[-1] + 2 * len(levels) + 1
    lines = write_decks.threshold_wakes_deck()
    assert sum(line.startswith("Iw") for line in lines) == write_decks.WAKES * len(levels)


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
    assert "{100n+1*tclk+0.5n}" in enable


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


def test_comparator_is_metered_apart_from_its_core():
    core = (write_decks.HERE.parent / "cells" / "core.spice").read_text()
    assert re.search(r"^\.subckt core .* vdd_comparator vdd vss$", core, re.MULTILINE)
    assert re.search(r"^Xcomp .* vdd_comparator vss comparator$", core, re.MULTILINE)
    lines = write_decks.stream_deck(0)
    assert "Fq_comparator 0 q_comparator v.xpixel.vcomparator 1" in lines
    printed = next(line for line in lines if line.startswith("print power_"))
    assert "power_comparator_uw" in printed.split() and "power_phase_gen_uw" in printed.split()
    total = next(line for line in lines if line.startswith("let power_uw = "))
    assert "comparator" not in total


def test_reached_quits_short_of_the_last_cycle():
    lines = write_decks.reached(100)
    assert "if reached lt 99.75*$period" in lines
    assert "  quit 1" in lines


def test_tail_short_deck_shorts_vbt_in_the_low_phase():
    lines = write_decks.tail_short_deck()
    switch = next(line for line in lines if line.startswith("XMshort "))
    assert switch.split()[1:4] == ["xpixel.xcore.vbt", "short", "0"]
    drive = next(line for line in lines if line.startswith("Vshort "))
    assert f"{{{write_decks.SHORT_CYCLE}*tclk+0.75*tclk}}" in drive
    hits = {int(line.split()[0][4:]) for line in lines if line.startswith("Ihit")}
    assert set(range(write_decks.SHORT_CYCLE - 1, write_decks.SHORT_CYCLE + write_decks.SHORT_WINDOW)) <= hits
    expect = next(line for line in lines if line.startswith("compose expect values")).split()[3:]
    first = write_decks.SHORT_CYCLE - len(expect)
    assert expect == [str(int(first + k in hits)) for k in range(len(expect))]
    assert "0" in expect and "1" in expect


def test_ibias_open_deck_leaves_the_pin_open():
    lines = write_decks.ibias_open_deck()
    pixel = next(line for line in lines if line.startswith("Xpixel "))
    assert pixel.split()[12] == "ibias_open"
    assert sum("ibias_open" in line.split() for line in lines if not line.startswith("*")) == 1
    # HALT is entered at the edge after the 256th COARSE cycle and shows one edge later
    assert write_decks.TIMEOUT_CYCLE == write_decks.COARSE_FIRST_CYCLE + 257
    stop = write_decks.TIMEOUT_CYCLE + write_decks.TIMEOUT_READS + 1
    assert f".tran 100p {{{stop}*tclk}} 0 1n uic" in lines


# ---- the decks' counting code on known waveforms ---------------------------

def mock_run(deck, levels, cycles, tmp_path):
    """Run the deck's control code on square waves that hold levels[name][k] at edge k."""
    control = deck[deck.index(".control"):]
    lines = ["mock of a pixel bench", "Vclk clk_s 0 PULSE(0 1.2 0 30p 30p 1.97n 4n)"]
    for name, values in levels.items():
        points = ["0 0"]
        for k, value in enumerate(values):
            points.append(f"{4 * k - 2.5 + 0.01:.2f}n {1.2 * value}" if k else f"0.01n {1.2 * value}")
            points.append(f"{4 * k + 1.5:.2f}n {1.2 * value}")
        lines.append(f"V{name} {name} 0 PWL({' '.join(points[1:])})")
    lines += [f".tran 100p {4 * cycles}n 0 1n", *control]
    path = tmp_path / "mock.sp"
    path.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    figures = {name: float(value) for name, value in figures.items()}
    if re.search(r"^Error", result.stdout + result.stderr, re.MULTILINE):
        figures["errors"] = 1
    return result.returncode, figures


def tail_short_levels(fixed):
    short, window = write_decks.SHORT_CYCLE, write_decks.SHORT_WINDOW
    cycles = short + window + 3
    deck = write_decks.tail_short_deck()
    expect = [int(v) for v in next(line for line in deck if line.startswith("compose expect")).split()[3:]]
    first = short - len(expect)
    hit = [0] * cycles
    for k, bit in enumerate(expect):
        hit[first + k + 2] = bit
    valid = [int(k >= 90) for k in range(cycles)]
    for k in range(short + 2, cycles):
        hit[k] = 0 if fixed else 1
        valid[k] = 0 if fixed else 1
    return deck, {"hit": hit, "valid": valid}, cycles


def test_tail_short_counts_known_waveforms(tmp_path):
    deck, levels, cycles = tail_short_levels(fixed=True)
    code, figures = mock_run(deck, levels, cycles, tmp_path)
    assert code == 0 and "errors" not in figures
    assert figures["correct_before"] == 5
    assert figures["hits_after"] == 0 and figures["valid_after"] == 0
    assert figures["valid_cycle"] == 90


def test_tail_short_counts_a_stuck_hit(tmp_path):
    deck, levels, cycles = tail_short_levels(fixed=False)
    code, figures = mock_run(deck, levels, cycles, tmp_path)
    assert code == 0
    assert figures["hits_after"] == write_decks.SHORT_WINDOW
    assert figures["valid_after"] == write_decks.SHORT_WINDOW


def test_tail_short_fails_on_a_short_run(tmp_path):
    deck, levels, cycles = tail_short_levels(fixed=True)
    code, figures = mock_run(deck, levels, cycles - 5, tmp_path)
    assert code != 0 or "hits_after" not in figures


def test_tail_short_without_hit_errs_and_fails_before(tmp_path):
    deck, levels, cycles = tail_short_levels(fixed=True)
    del levels["hit"]
    code, figures = mock_run(deck, levels, cycles, tmp_path)
    assert code != 0 or figures.get("errors") == 1
    assert figures.get("correct_before") != 5


def test_ibias_open_fails_on_a_short_run(tmp_path):
    cycles = write_decks.TIMEOUT_CYCLE + write_decks.TIMEOUT_READS + 1
    levels = {"hit": [0] * cycles, "valid": [0] * cycles, "cal_timeout": [1] * cycles}
    code, figures = mock_run(write_decks.ibias_open_deck(), levels, cycles - 10, tmp_path)
    assert code != 0 or "timeout_reads" not in figures


def test_ibias_open_counts_known_waveforms(tmp_path):
    cycles = write_decks.TIMEOUT_CYCLE + write_decks.TIMEOUT_READS + 1
    deck = write_decks.ibias_open_deck()
    timeout = [int(k >= write_decks.TIMEOUT_CYCLE) for k in range(cycles)]
    code, figures = mock_run(deck, {"hit": [0] * cycles, "valid": [0] * cycles, "cal_timeout": timeout},
                             cycles, tmp_path)
    assert code == 0 and "errors" not in figures
    assert figures["timeout_cycle"] == write_decks.TIMEOUT_CYCLE
    assert figures["timeout_reads"] == write_decks.TIMEOUT_READS
    assert figures["valid_reads"] == 0
    # valid high for three edges and a time-out two edges late
    valid = [int(100 <= k < 103) for k in range(cycles)]
    late = [int(k >= write_decks.TIMEOUT_CYCLE + 2) for k in range(cycles)]
    code, figures = mock_run(deck, {"hit": [0] * cycles, "valid": valid, "cal_timeout": late}, cycles, tmp_path)
    assert figures["valid_reads"] == 3
    assert figures["timeout_reads"] == write_decks.TIMEOUT_READS - 2
    assert figures["timeout_cycle"] == write_decks.TIMEOUT_CYCLE + 2


def test_staircase_spans_the_threshold_row():
    levels = list(range(write_decks.STAIR_LOW, write_decks.STAIR_HIGH + 1, write_decks.STAIR_STEP))
    assert levels[0] == 400 and levels[-1] == 600
    # the figures that both ends allow stay inside the row
    assert write_decks.STAIR_LOW + write_decks.STAIR_STEP / 2 > 400
    assert write_decks.STAIR_HIGH - write_decks.STAIR_STEP / 2 < 600


def tolerance_steps(lines):
    """Each stop condition of the control section with the reltol set after it."""
    steps, condition = [], None
    for line in lines[lines.index(".control"):]:
        if line.startswith("stop when "):
            condition = line[len("stop when "):]
            steps.append([condition, None])
        elif line.startswith("option reltol=") and steps:
            steps[-1][1] = line.split("=")[1]
    return steps


def test_threshold_is_precise_from_fine_on():
    assert tolerance_steps(write_decks.threshold_deck()) == [
        ["v(coarse_seen) > 0.6", None], ["v(coarse_seen) < 0.6", "1e-4"], ["v(valid) > 0.6", None],
        ["v(stair_mark) > 0.6", None]]


def test_stream_is_precise_from_fine_on():
    assert tolerance_steps(write_decks.stream_deck(0)) == [
        ["v(coarse_seen) > 0.6", None], ["v(coarse_seen) < 0.6", "1e-4"], ["v(valid) > 0.6", None],
        ["v(stream_mark) > 0.6", None]]


def test_probe_follows_the_sequencer():
    lines = write_decks.threshold_deck()
    assert "Ecoarse coarse_seen 0 xpixel.coarse 0 1" in lines
    saved = next(line for line in lines if line.startswith("save "))
    assert "v(coarse_seen)" in saved.split()
    assert not any(line.startswith("Ecoarse") for line in write_decks.ibias_open_deck())


def staircase_levels(threshold, coarse_end=70):
    """Waveforms of a pixel whose threshold lies at the given charge."""
    levels = list(range(write_decks.STAIR_LOW, write_decks.STAIR_HIGH + 1, write_decks.STAIR_STEP))
    cycles = write_decks.STAIR_CYCLE + 4 * len(levels) + 2
    coarse = [int(write_decks.COARSE_FIRST_CYCLE <= k < coarse_end) for k in range(cycles)]
    valid = [int(k >= write_decks.STAIR_CYCLE - 4) for k in range(cycles)]
    hit = [0] * cycles
    for k, electrons in enumerate(levels):
        base = write_decks.STAIR_CYCLE + 4 * k
        hit[base + 2 + 2] = 1
        hit[base + 1 + 2] = hit[base + 3 + 2] = int(electrons > threshold)
    stair = [int(k >= write_decks.STAIR_CYCLE - 1) for k in range(cycles)]
    return {"coarse_seen": coarse, "hit": hit, "valid": valid, "stair_mark": stair}, cycles


@pytest.mark.parametrize("threshold, figure", [(405, 412.5), (490, 487.5), (595, 587.5)])
def test_threshold_reads_known_staircases(tmp_path, threshold, figure):
    levels, cycles = staircase_levels(threshold)
    code, figures = mock_run(write_decks.threshold_deck(), levels, cycles, tmp_path)
    assert code == 0 and "errors" not in figures
    assert figures["electrons"] == figure
    assert figures["valid_cycle"] == write_decks.STAIR_CYCLE - 4


@pytest.mark.parametrize("threshold", [390, 610])
def test_threshold_outside_the_row_gives_no_figure(tmp_path, threshold):
    levels, cycles = staircase_levels(threshold)
    code, figures = mock_run(write_decks.threshold_deck(), levels, cycles, tmp_path)
    assert "electrons" not in figures


def test_threshold_without_fine_quits(tmp_path):
    levels, cycles = staircase_levels(490, coarse_end=10 ** 6)
    code, figures = mock_run(write_decks.threshold_deck(), levels, cycles, tmp_path)
    assert code != 0 and "electrons" not in figures
