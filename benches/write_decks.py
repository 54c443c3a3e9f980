#!/usr/bin/env python3
"""Bench deck writer"""

import argparse
import pathlib

HERE = pathlib.Path(__file__).parent
ELECTRON = 1.602176634e-19
# Stream and staircase starts, after the latest rise of valid
# In the stream valid rose at cycle 107 at slow_hot, the latest corner. In the
# staircase it rose at cycle 120 at slow_hot with 40 fF (107 at fast_hot with
# 20 fF, 93 at slow_cold with 40 fF). The staircase waits for one failed FINE
# check too, which adds about 60 cycles. With FINE at 40 cycles such retries
# came at slow_hot with 40 fF and at fast_hot with 20 fF.
# The idle cycles before either run at FINE's tolerance, so margin is not cheap.
RUN_CYCLE = 122
STAIR_CYCLE = 186
STREAM_CYCLES = 100
STREAM_SEED = 0x5A
JITTER_SEED = 0x33
# The staircase spans the threshold row alone, so a threshold outside 400 to
# 600 e leaves an end of it reading the wrong way and gives no figure.
STAIR_LOW, STAIR_HIGH, STAIR_STEP = 400, 600, 25
RESET_NS = 100
# en one cycle after rst_n rises, because no edge before it acts but the preset's release
ENABLE_CYCLES = 1
BLOCKS = ["reset_pair", "threshold_step", "core", "comparator", "output_latch", "phase_gen", "sequencer_buffers"]
REFERENCES = [("vrst", "Vrst", 0.9), ("vcal", "Vcal", 0.56), ("vthr", "Vthr", 1.0)]
METERS = [("vdd", "Vdd")] + [(block, f"v.xpixel.v{block}") for block in BLOCKS]
METERS += [(name, source) for name, source, _ in REFERENCES]
SAVED = ["v(clk_s)", "v(hit)", "v(valid)"]
TMAX = "1n"

# Missing-decision benches: the cycle whose low phase shorts the tail bias, and
# the first edge that can show cal_timeout, one after the 256th COARSE cycle.
# valid rose at cycle 99 at typ, four edges before the first read of SHORT_CYCLE - 5.
SHORT_CYCLE = 106
SHORT_READS = 4
SHORT_WINDOW = 10
# en at cycle 26 at 4 ns, two synchroniser edges, one to leave OFF, eight BIAS cycles
COARSE_FIRST_CYCLE = RESET_NS // 4 + ENABLE_CYCLES + 11
TIMEOUT_CYCLE = COARSE_FIRST_CYCLE + 256 + 1
TIMEOUT_READS = 5


def prbs7(seed, count):
    """Bits of x^7 + x^6 + 1 from a nonzero 7-bit seed."""
    state, bits = seed & 0x7F, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


STEP_STOPS = [
    "* abstol 1e-11 lets the slow_hot run past 361 ns, where it stopped with a time step too",
    "* small at the default. Such stops fall where an event of the co-simulation meets an",
    "* analog edge, and a co-simulation delay of 140 ps or reltol 8e-4 also moved it.",
    ".options abstol=1e-11",
    "",
]


def stream_pattern(first_bit):
    bits = prbs7(STREAM_SEED, STREAM_CYCLES)
    bits[0] = first_bit
    if not any(bits[i:i + 3] == [1, 1, 0] for i in range(STREAM_CYCLES - 2)):
        raise SystemExit("stream pattern has no hit, hit, empty sequence")
    return bits


def jitter(count):
    """Each pulse's start within its window, as a fraction of it, in steps of 1/7."""
    words = prbs7(JITTER_SEED, 3 * count)
    return [(4 * words[3 * k] + 2 * words[3 * k + 1] + words[3 * k + 2]) / 7 for k in range(count)]


def pulse(name, cycle, electrons, share):
    """A 1 ns detector current pulse with 0.1 ns edges, starting 0.45 to 0.8 ns after the falling clock edge."""
    amps = electrons * ELECTRON / 1e-9
    start = f"{cycle}*tclk+tclk/2+0.45n+{share:.4f}*max(0,tclk/2-1.65n)"
    return f"I{name} det 0 PULSE(0 {amps:.6g} {{{start}}} 100p 100p 900p 1)"


def pixel_bench(title, origin, sources, stop_cycle, saved=SAVED, legs=(), reason=(), ibias="ibias", enable=None):
    rise = f"0 0 {{{RESET_NS}n+{ENABLE_CYCLES}*tclk+0.5n}} 0 {{{RESET_NS}n+{ENABLE_CYCLES}*tclk+0.55n}} {{vdd}}"
    lines = [
        title,
        f"* Written by benches/write_decks.py ({origin}); edit the writer, not this file.",
        "",
        ".include supplies.spice",
        ".include ../cells/pixel.spice",
        ".param vdd=1.2 tclk=4n cdet=30f",
        "",
        "* clock through a kit buffer, rising at multiples of tclk",
        "* The clock starts two cycles before rst_n rises, because every edge costs time steps",
        "* and nothing but the preset acts while rst_n is low.",
        f"Vclk clk_s 0 PULSE(0 {{vdd}} {{tclk*floor({RESET_NS}n/tclk-2)}} 30p 30p {{tclk/2-30p}} {{tclk}})",
        "Xbclk clk clk_s vddb 0 sg13g2_buf_4",
        "",
        f"* cold start: rst_n low for {RESET_NS} ns, en {ENABLE_CYCLES} cycles later",
        f"Vrstn rst_n_s 0 PWL(0 0 {RESET_NS}n 0 {RESET_NS}.05n {{vdd}})",
        "Xbrstn rst_n rst_n_s vddb 0 sg13g2_buf_1",
        f"Ven en_s 0 PWL({enable or rise})",
        "Xben en en_s vddb 0 sg13g2_buf_1",
        "",
        "* trim code 8, static pins tied to the supply rails through 1 kohm",
        "Rtrim3 vdd trim3 1k",
        "Rtrim2 0 trim2 1k",
        "Rtrim1 0 trim1 1k",
        "Rtrim0 0 trim0 1k",
        "",
        *sources,
        "",
        f"Xpixel det clk rst_n en trim3 trim2 trim1 trim0 vrst vcal vthr {ibias} hit valid cal_timeout vdd 0 pixel",
        "",
        *(PROBE if legs else []),
        "* next-stage loads",
        "Xlhit hit_l hit vddb 0 sg13g2_buf_1",
        "Xlvalid valid_l valid vddb 0 sg13g2_buf_1",
        "Xltimeout timeout_l cal_timeout vddb 0 sg13g2_buf_1",
        "",
        "* Cap the step at 1 ns: every edge sets its own fine steps, and a finer cap only adds",
        "* points to the quiet part of each cycle.",
        f".tran 100p {{{stop_cycle}*tclk}} 0 {TMAX} uic",
        "",
        ".control",
        "save " + " ".join(saved + sorted({condition.split()[0] for (condition, _, _), _ in legs} - set(saved))),
        "",
        "* The d_cosim sequencer makes ngspice cut trtol to 1 for the whole circuit. Leave it",
        "* there: xtrtol=7 halved the run time but changed the stream at fast_hot and stopped",
        "* the run at slow_hot with a time step too small.",
    ]
    if not legs:
        lines += ["run", ""]
    else:
        lines += ["", *reason, "", *tolerance_legs(legs), "resume", ""]
    return lines + [
        "* take the clock period from the run, so tclk needs no copy here",
        "meas tran tper trig v(clk_s) val=0.6 rise=10 targ v(clk_s) val=0.6 rise=11",
        "set period = \"$&tper\"",
        "",
    ]


# A stop condition cannot name a node inside the pixel, so the sequencer's
# coarse output is copied to the top level.
PROBE = [
    "* sequencer's coarse output at the top level, for the tolerance changes",
    "Ecoarse coarse_seen 0 xpixel.coarse 0 1",
    "",
]

# Mode changes that the tolerance follows: the node, the sense of its edge and
# the state that a stop on it must find.
COARSE_STARTS = ("v(coarse_seen) > 0.6", "v(coarse_seen)[last] gt 0.6", "COARSE")
FINE_STARTS = ("v(coarse_seen) < 0.6", "v(coarse_seen)[last] lt 0.6", "FINE")
RUN_STARTS = ("v(valid) > 0.6", "v(valid)[last] gt 0.6", "RUN")
STAIR_STARTS = ("v(stair_mark) > 0.6", "v(stair_mark)[last] gt 0.6", "the staircase")


# Tolerance plans
# FINE's decisions and the staircase's lie near the balance. At the default
# tolerance FINE settled the hold 1.4 mV off at typ, and decisions up to 1.6 mV
# from the balance went the wrong way at 40 fF.
THRESHOLD_LEGS = [(COARSE_STARTS, None), (FINE_STARTS, "1e-4"), (RUN_STARTS, None), (STAIR_STARTS, None)]
THRESHOLD_REASON = [
    "* reltol 1e-4 over FINE, the idle RUN cycles and the staircase, whose decisions lie near",
    "* the balance. COARSE runs at the default. At the default over the idle RUN cycles the",
    "* run at slow_hot with 20 fF stopped there with a time step too small.",
]
STREAM_STARTS = ("v(stream_mark) > 0.6", "v(stream_mark)[last] gt 0.6", "the stream")
STREAM_LEGS = [(COARSE_STARTS, None), (FINE_STARTS, "1e-4"), (RUN_STARTS, None), (STREAM_STARTS, None)]
STREAM_REASON = [
    "* reltol 1e-4 over FINE and the stream. The stream's hits of 0 and 1000 e lie 2.7 mV",
    "* either side of the balance at 30 fF, and with the stream at the default the hits read",
    "* the same at slow_hot, fast_hot and typ, but the power at typ read 0.8 % lower (the",
    "* comparator's 1.5 %). COARSE runs at the default. The idle RUN cycles before the",
    "* stream stay at 1e-4, because at the default the run at typ stopped there with a time",
    "* step too small.",
]


def tolerance_legs(legs):
    """Stop at each mode change, check that the run got there, then set the tolerance."""
    lines = []
    for k, ((condition, check, mode), reltol) in enumerate(legs):
        lines += [
            f"* {mode} starts",
            f"stop when {condition}",
            "resume" if k else "run",
            "let last = length(time) - 1",
            f"if not ({check})",
            "  let reached = time[last]",
            f"  echo run ended or broke off at $&reached s before {mode}",
            "  quit 1",
            "end",
            "delete all",
        ]
        if reltol:
            lines.append(f"option reltol={reltol}")
        lines.append("")
    return lines


def charge_meters():
    """A capacitor that integrates the current of each metered source."""
    lines = [
        "* charge meters for the power figures",
        "* The circuit's own integration formula keeps the charge exact, where a time average",
        "* of the current samples moved by 1 % with the step size.",
    ]
    for name, source in METERS:
        lines += [f"Fq_{name} 0 q_{name} {source} 1", f"Cq_{name} q_{name} 0 1n"]
    return lines


def power_lines(start, stop):
    """Average power of each block and reference over the stream."""
    lines = [
        "* power over the stream by block, the comparator apart from the rest of the core, with the references and the bias current",
        "* The sequencer's flip-flops run in d_cosim and draw no current, so only its buffers count.",
        f"let from = {start}",
        f"let to = {stop}",
        "meas tran vsupply avg v(vdd) from=$&from to=$&to",
    ]
    for name, _ in METERS:
        lines += [
            f"meas tran q_{name}_from find v(q_{name}) at=$&from",
            f"meas tran q_{name}_to find v(q_{name}) at=$&to",
        ]
    for name, _ in METERS:
        lines.append(f"let i_{name} = 1n*(q_{name}_to - q_{name}_from)/(to - from)")
    for block in BLOCKS:
        lines.append(f"let power_{block}_uw = 1e6*i_{block}*vsupply")
    for name, _, level in REFERENCES:
        lines.append(f"let power_{name}_uw = -1e6*i_{name}*{level}")
    lines += [
        "let power_ibias_uw = 1e6*2u*vsupply",
        "let power_uw = -1e6*i_vdd*vsupply + " + " + ".join(f"power_{name}_uw" for name, _, _ in REFERENCES) + " + power_ibias_uw",
        "* the total is the bench supply's own current, so no block is added twice",
        "print " + " ".join(f"power_{name}_uw" for name in BLOCKS
                            + [name for name, _, _ in REFERENCES] + ["ibias"]) + " power_uw",
        "",
    ]
    return lines


def first_valid(stop_cycle):
    """First cycle whose rising edge finds valid high, or the stop cycle."""
    return [
        "* cycle at which valid was first seen",
        f"let valid_cycle = {stop_cycle}",
        "let k = 0",
        f"while k lt {stop_cycle}",
        "  let at = floor(k*$period/step + 0.5)",
        "  if (v(valid)[at] gt 0.6) and (valid_cycle = " + str(stop_cycle) + ")",
        "    let valid_cycle = k",
        "  end",
        "  let k = k + 1",
        "end",
    ]


def reached(stop_cycle):
    """Quit when the run broke off before its last cycle."""
    return [
        "* a run that broke off leaves no cycles to count, so it must fail",
        "let reached = time[length(time) - 1]",
        f"if reached lt {stop_cycle - 0.25}*$period",
        "  echo run broke off at $&reached s",
        "  quit 1",
        "end",
    ]


def sampled():
    """Hit and valid on an even grid, in a plot of their own."""
    return ["linearize v(hit) v(valid)", "let step = time[1] - time[0]", ""]


def sample_at(cycle_expression):
    """Hit and valid two edges after the window of the cycle."""
    return [
        f"  let at = floor(({cycle_expression}+2)*$period/step + 0.5)",
        "  let seen = v(hit)[at] gt 0.6",
        "  let good = v(valid)[at] gt 0.6",
    ]


def stream_deck(first_bit, hold=None, legs=None):
    legs = STREAM_LEGS if legs is None else legs
    bits, shares = stream_pattern(first_bit), jitter(STREAM_CYCLES)
    sources = [
        *STEP_STOPS,
        "* marker for the tolerance change two cycles before the stream, at 4 ns a cycle as",
        "* the power and the hits at 250 MHz need; at 333 MHz the stream's first 39 cycles",
        "* run at the default",
        f"Vmark stream_mark 0 PWL(0 0 {4 * (RUN_CYCLE - 2)}n 0 {4 * (RUN_CYCLE - 2)}.05n 1)",
        "",
        f"* hits of 1000 e in a pseudo-random pattern from cycle {RUN_CYCLE}",
    ]
    if hold is not None:
        sources = [f"* hold node started at {hold}", f".ic v(xpixel.xcore.vhold)={hold}", ""] + sources
    sources += [pulse(f"hit{k}", RUN_CYCLE + k, 1000, share) for k, (bit, share) in enumerate(zip(bits, shares)) if bit]
    sources += ["", *charge_meters()]
    origin = f"first bit {first_bit}" + (f", hold at {hold}" if hold is not None else "")
    saved = SAVED + ["v(vdd)"] + [f"v(q_{name})" for name, _ in METERS]
    stop = RUN_CYCLE + STREAM_CYCLES + 3
    lines = pixel_bench("kutter-spark hit stream", origin, sources, stop, saved, legs=legs, reason=STREAM_REASON)
    lines += [
        *reached(stop),
        *power_lines(f"{RUN_CYCLE}*tper", f"{RUN_CYCLE + STREAM_CYCLES}*tper"),
        *sampled(),
        "* pair each hit sample with the window two edges earlier",
        "compose expect values " + " ".join(map(str, bits)),
        "let correct = 0",
        "let missed = 0",
        "let false_hits = 0",
        "let invalid = 0",
        "let k = 0",
        f"while k lt {STREAM_CYCLES}",
        *sample_at(f"{RUN_CYCLE}+k"),
        "  let want = expect[k]",
        "  if good = 0",
        "    let invalid = invalid + 1",
        "  end",
        "  if good and (seen = want)",
        "    let correct = correct + 1",
        "  end",
        "  if want and (not (good and seen))",
        "    let missed = missed + 1",
        "    echo \"missed hit in stream cycle $&k\"",
        "  end",
        "  if (not want) and good and seen",
        "    let false_hits = false_hits + 1",
        "    echo \"false hit in stream cycle $&k\"",
        "  end",
        "  let k = k + 1",
        "end",
        *first_valid(RUN_CYCLE + STREAM_CYCLES),
        "print correct missed false_hits invalid valid_cycle",
        ".endc",
        ".end",
    ]
    return lines


def threshold_deck():
    levels = list(range(STAIR_LOW, STAIR_HIGH + 1, STAIR_STEP))
    sources = [
        "* marker of the staircase's start, for the tolerance change a cycle before it",
        f"Vstair stair_mark 0 PWL(0 0 {{{STAIR_CYCLE - 1}*tclk}} 0 {{{STAIR_CYCLE - 1}*tclk+50p}} 1)",
        "",
        f"* staircase from cycle {STAIR_CYCLE}: empty, level, 1000 e, level, for each level",
    ]
    for k, electrons in enumerate(levels):
        base = STAIR_CYCLE + 4 * k
        sources.append(pulse(f"level{k}a", base + 1, electrons, 0.5))
        sources.append(pulse(f"prior{k}", base + 2, 1000, 0.5))
        sources.append(pulse(f"level{k}b", base + 3, electrons, 0.5))
    stop = STAIR_CYCLE + 4 * len(levels) + 2
    lines = pixel_bench("kutter-spark threshold", "charge staircase", sources, stop,
                        legs=THRESHOLD_LEGS, reason=THRESHOLD_REASON)
    lines += [
        *reached(stop),
        *sampled(),
        "* count the levels that read no hit, after an empty window and after a hit",
        "compose level values " + " ".join(map(str, levels)),
        "let zeros_empty = 0",
        "let zeros_hit = 0",
        "let flips_empty = 0",
        "let flips_hit = 0",
        "let last_empty = 0",
        "let last_hit = 0",
        "let invalid = 0",
        "let k = 0",
        f"while k lt {len(levels)}",
        *sample_at(f"{STAIR_CYCLE}+4*k+1"),
        "  let invalid = invalid + (good = 0)",
        "  let zeros_empty = zeros_empty + (seen = 0)",
        "  if k = 0",
        "    let first_empty = seen",
        "  end",
        "  let flips_empty = flips_empty + (seen ne last_empty)",
        "  let last_empty = seen",
        *sample_at(f"{STAIR_CYCLE}+4*k+3"),
        "  let invalid = invalid + (good = 0)",
        "  let zeros_hit = zeros_hit + (seen = 0)",
        "  if k = 0",
        "    let first_hit = seen",
        "  end",
        "  let flips_hit = flips_hit + (seen ne last_hit)",
        "  let last_hit = seen",
        "  let this_level = level[k]",
        "  echo \"level $&this_level e reads $&last_empty after an empty window and $&last_hit after a hit\"",
        "  let k = k + 1",
        "end",
        *first_valid(STAIR_CYCLE + 4 * len(levels)),
        "print valid_cycle",
        "",
        "* 50 % point as the mean of the staircase's S-curve",
        "* Near the threshold a decision can scatter over a level or two, so the count",
        "* of levels below it is used, not the first crossing. Both ends of the staircase",
        "* must read as expected, or there is no threshold.",
        "print invalid flips_empty flips_hit",
        "if invalid = 0 and first_empty = 0 and first_hit = 0 and last_empty = 1 and last_hit = 1",
        f"  let electrons_after_empty = {STAIR_LOW - STAIR_STEP / 2} + {STAIR_STEP}*zeros_empty",
        f"  let electrons_after_hit = {STAIR_LOW - STAIR_STEP / 2} + {STAIR_STEP}*zeros_hit",
        "  if abs(electrons_after_empty - 500) gt abs(electrons_after_hit - 500)",
        "    let electrons = electrons_after_empty",
        "  else",
        "    let electrons = electrons_after_hit",
        "  end",
        "  print electrons electrons_after_empty electrons_after_hit",
        "end",
        ".endc",
        ".end",
    ]
    return lines


def tail_short_deck():
    first = SHORT_CYCLE - SHORT_READS - 1
    pattern = {first + k: k % 2 for k in range(SHORT_READS)}
    pattern.update({cycle: 1 for cycle in range(SHORT_CYCLE - 1, SHORT_CYCLE + SHORT_WINDOW + 2)})
    stop = SHORT_CYCLE + SHORT_WINDOW + 3
    sources = [
        *STEP_STOPS,
        f"* tail bias shorted to ground in the low phase of cycle {SHORT_CYCLE}, after valid has risen",
        "* The switch is the bench's, a kit NMOS on the core's vbt node, so the next compare has no tail current.",
        f"Vshort short_s 0 PWL(0 0 {{{SHORT_CYCLE}*tclk+0.75*tclk}} 0 {{{SHORT_CYCLE}*tclk+0.75*tclk+50p}} {{vdd}})",
        "Xbshort short short_s vddb 0 sg13g2_buf_1",
        "XMshort xpixel.xcore.vbt short 0 0 sg13_lv_nmos w=2u l=0.13u",
        "",
        f"* 1000 e hits: every other window up to cycle {SHORT_CYCLE - 2}, then every window",
        *[pulse(f"hit{cycle}", cycle, 1000, 0.5) for cycle, bit in sorted(pattern.items()) if bit],
    ]
    lines = pixel_bench("kutter-spark tail bias short", "missing decision", sources, stop)
    window = [cycle for cycle in sorted(pattern) if cycle < SHORT_CYCLE - 1]
    lines += [
        *reached(stop),
        *sampled(),
        f"* reads of windows {window[0]} to {SHORT_CYCLE - 1}, before the short reaches a compare",
        "compose expect values " + " ".join(str(pattern[cycle]) for cycle in range(window[0], SHORT_CYCLE)),
        "let correct_before = 0",
        "let k = 0",
        f"while k lt {SHORT_CYCLE - window[0]}",
        *sample_at(f"{window[0]}+k"),
        "  if good and (seen = expect[k])",
        "    let correct_before = correct_before + 1",
        "  end",
        "  let k = k + 1",
        "end",
        "",
        f"* window {SHORT_CYCLE} is the first that a compare without tail current reads",
        "let hits_after = 0",
        "let valid_after = 0",
        "let k = 0",
        f"while k lt {SHORT_WINDOW}",
        *sample_at(f"{SHORT_CYCLE}+k"),
        "  let hits_after = hits_after + seen",
        "  let valid_after = valid_after + good",
        "  let k = k + 1",
        "end",
        *first_valid(SHORT_CYCLE),
        "print valid_cycle correct_before hits_after valid_after",
        ".endc",
        ".end",
    ]
    return lines


def ibias_open_deck():
    stop = TIMEOUT_CYCLE + TIMEOUT_READS + 1
    sources = [
        *STEP_STOPS,
        "* ibias left open: the pixel's pin has no connection, so the pump has no current",
        "* and COARSE cannot end before its limit.",
        "",
        "* reltol 3e-3, because the figures are the sequencer's count and no compare lies near",
        "* the balance. At typ it read the same edges in 3.6 CPU minutes, against 6.3 at the",
        "* default, and at 1e-2 the run stopped at 1077 ns with a time step too small.",
        ".options reltol=3e-3",
    ]
    saved = SAVED + ["v(cal_timeout)"]
    lines = pixel_bench("kutter-spark ibias open", "COARSE limit", sources, stop, saved, ibias="ibias_open")
    lines += [
        *reached(stop),
        "linearize v(hit) v(valid) v(cal_timeout)",
        "let step = time[1] - time[0]",
        "",
        "* cal_timeout and valid at every rising edge of the run",
        f"let timeout_cycle = {stop}",
        "let timeout_reads = 0",
        "let valid_reads = 0",
        "let k = 0",
        f"while k lt {stop}",
        "  let at = floor(k*$period/step + 0.5)",
        "  let timed_out = v(cal_timeout)[at] gt 0.6",
        f"  if timed_out and (timeout_cycle = {stop})",
        "    let timeout_cycle = k",
        "  end",
        f"  if (k ge {TIMEOUT_CYCLE}) and (k lt {TIMEOUT_CYCLE + TIMEOUT_READS})",
        "    let timeout_reads = timeout_reads + timed_out",
        "  end",
        "  let valid_reads = valid_reads + (v(valid)[at] gt 0.6)",
        "  let k = k + 1",
        "end",
        "print timeout_cycle timeout_reads valid_reads",
        ".endc",
        ".end",
    ]
    return lines


# Threshold over several wakes: en falls after each staircase and rises again, so
# COARSE starts from the last hold and FINE ends at another point of its dither.
# Levels after an empty cycle only, 10 e apart, at one corner and C_D. The 5 e
# steps of the first version of this deck cost twice the cycles for each wake,
# and four wakes with 10 e steps ran past 40 minutes at fast_cold.
WAKES = 3
WAKE_LOW, WAKE_HIGH, WAKE_STEP = 450, 650, 10
# en stays low for a different number of cycles before each later wake, so the
# wakes do not repeat one another's timing. A later wake needs at least 70
# cycles from en to valid (two synchroniser edges, one to leave OFF, 8 BIAS, a
# few COARSE, 48 to 55 FINE and ARM), and each later staircase starts 100
# cycles after en.
WAKE_OFF_CYCLES = [4, 9]
WAKE_SETTLE = 100


def wakes_schedule():
    """Staircase start of each wake, and the cycles at which en falls and rises again."""
    levels = list(range(WAKE_LOW, WAKE_HIGH + 1, WAKE_STEP))
    starts, toggles, start = [], [], STAIR_CYCLE
    for wake in range(WAKES):
        starts.append(start)
        end = start + 2 * len(levels) + 2
        if wake < WAKES - 1:
            off = WAKE_OFF_CYCLES[wake]
            toggles.append((end, end + off))
            start = end + off + WAKE_SETTLE
    return levels, starts, toggles, starts[-1] + 2 * len(levels) + 2


def threshold_wakes_deck():
    levels, starts, toggles, stop = wakes_schedule()
    enable = [f"0 0 {{{RESET_NS}n+{ENABLE_CYCLES}*tclk+0.5n}} 0 {{{RESET_NS}n+{ENABLE_CYCLES}*tclk+0.55n}} {{vdd}}"]
    # en falls after each staircase and rises again
    for low, high in toggles:
        enable.append(f"{{{low}*tclk+0.5n}} {{vdd}} {{{low}*tclk+0.55n}} 0 "
                      f"{{{high}*tclk+0.5n}} 0 {{{high}*tclk+0.55n}} {{vdd}}")
    sources = [
        *STEP_STOPS,
    ]
    for wake, start in enumerate(starts):
        sources.append(f"* wake {wake + 1}: staircase from cycle {start}, empty then level")
        for k, electrons in enumerate(levels):
            sources.append(pulse(f"w{wake}l{k}", start + 2 * k + 1, electrons, 0.5))
    lines = pixel_bench("kutter-spark threshold over several wakes", "threshold over wakes", sources, stop,
                        legs=WAKES_LEGS, reason=WAKES_REASON, enable=" ".join(enable))
    lines += [
        *reached(stop),
        *sampled(),
        f"* levels {WAKE_LOW} to {WAKE_HIGH} e, {WAKE_STEP} e apart, after an empty cycle, for each wake",
        "compose starts values " + " ".join(map(str, starts)),
        f"let threshold_max = 0",
        f"let threshold_min = 1e4",
        "let invalid = 0",
        "let figures = 0",
        "let w = 0",
        f"while w lt {WAKES}",
        "  let zeros = 0",
        "  let first = 0",
        "  let last_seen = 0",
        "  let k = 0",
        f"  while k lt {len(levels)}",
        *["  " + line for line in sample_at("starts[w]+2*k+1")],
        "    let invalid = invalid + (good = 0)",
        "    let zeros = zeros + (seen = 0)",
        "    if k = 0",
        "      let first = seen",
        "    end",
        "    let last_seen = seen",
        "    let k = k + 1",
        "  end",
        "  if first = 0 and last_seen = 1",
        f"    let electrons = {WAKE_LOW - WAKE_STEP / 2} + {WAKE_STEP}*zeros",
        "    let figures = figures + 1",
        "    if electrons gt threshold_max",
        "      let threshold_max = electrons",
        "    end",
        "    if electrons lt threshold_min",
        "      let threshold_min = electrons",
        "    end",
        "    let wake = w + 1",
        "    echo \"wake $&wake reads $&electrons e\"",
        "  else",
        "    let wake = w + 1",
        "    echo \"wake $&wake gives no threshold: first level reads $&first, last level $&last_seen\"",
        "  end",
        "  let w = w + 1",
        "end",
        "",
        "* every wake must give a figure with valid high at every read",
        f"if invalid = 0 and figures = {WAKES}",
        "  print threshold_max threshold_min",
        "end",
        "print invalid figures",
        ".endc",
        ".end",
    ]
    return lines


WAKES_LEGS = [(COARSE_STARTS, None), (FINE_STARTS, "1e-4")]
WAKES_REASON = [
    "* reltol 1e-4 from the first FINE to the end, over the later wakes too, whose",
    "* FINE decisions and staircase reads lie near the balance.",
]


DECKS = {"stream": lambda: stream_deck(0), "threshold": threshold_deck, "tail_short": tail_short_deck,
         "ibias_open": ibias_open_deck, "threshold_wakes": threshold_wakes_deck}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--first-bit", type=int, choices=(0, 1), help="write only the stream deck, with this first bit")
    parser.add_argument("--hold", help="with --first-bit: the hold node's starting voltage, as 0 or {vdd}")
    parser.add_argument("--out", type=pathlib.Path, help="where the stream deck goes with --first-bit")
    args = parser.parse_args()
    if args.first_bit is not None:
        path = args.out or HERE / "stream.sp"
        path.write_text("\n".join(stream_deck(args.first_bit, args.hold)) + "\n")
        print(f"wrote {path}")
        return
    for name, make in DECKS.items():
        path = HERE / f"{name}.sp"
        path.write_text("\n".join(make()) + "\n")
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
