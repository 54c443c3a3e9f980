# kutter-spark

kutter-spark is a hit-detection pixel macro in IHP SG13G2 for the electron
detector of a wafer-inspection scanning electron microscope. On every cycle of
a 250 MHz clock it decides whether 1000 electrons have arrived on the node of
a PIN diode, against a threshold of 500 electrons. The threshold is a charge:
an sg13_lv MOS capacitor on the detector node is stepped at each reset and
injects 500 electrons of the opposite sign, so the threshold in electrons does
not depend on the detector capacitance. A dynamic comparator reads the
detector node directly, and a bang-bang charge pump on a 3 pF hold capacitor
removes the comparator's offset while the macro wakes up. The macro runs from
1.08 to 1.32 V and from -40 to 125 C with sg13_lv devices only.

```
            vrst        vthr  trim[3:0]
             |            |      |
   PIN   +---+---+   +----+------+----+
  det ---+ reset +---+ threshold_step |  MOS capacitor, gate on det,
  (C_D)  | _pair |   +----------------+  source and drain on vstep
         |  ref ----- 120 fF cap_cmim
         +---+---+
             | det, ref
         +---+-------------------------+       +--------------+
  clk -->| core: comparator + offset   |------>| output_latch |--> hit
         | pump + hold capacitor       | outp  +--------------+
  ibias->|                             | outn
  vcal ->+-------------+---------------+
                       | outp, outn
         +-------------+---------------+       +----------------+
  clk -->| phase_gen: clock gate, reset|<------| wake_sequencer |<-- en, rst_n
         | pulse, step and pump pulses |       | (SystemVerilog)|--> valid
         +-----------------------------+       +----------------+
```

## Results

Every figure below is from the schematic (no layout is drawn yet) and from
a clean-clone CI run of commit adf0b89 (`.ci/run` with an empty HOME, 8 cores,
51 minutes, `SIGNOFF OPEN`), unless the run column says otherwise. The later
commits change documents, the pending list and one testbench task (the sequencer bench, run by hand after it: 0 failures).

| Row | Limit | Result | Run |
|---|---|---|---|
| Hit stream at typ | 100 of 100 | 100 | CI, typ |
| Hit stream at every corner | 100 of 100 | 100 at all five corners | CI |
| Hit stream at 333 MHz (stretch) | 100 of 100 | 100 | CI, typ |
| Threshold, 20 and 40 fF | 400 to 600 e | 437.5 (slow_hot, 40 fF) to 587.5 e (slow_cold, 20 fF) | CI |
| Clock-to-decision delay at 1 mV | at most 1.2 ns | 0.508 (fast_cold) to 1.048 ns (slow_cold) | CI |
| Residual offset, 30 samples | at most 0.25 mV sigma | 0.044 mV sigma, 30 of 30 samples give a figure, -0.075 to +0.075 mV | CI, typ |
| Raw offset (reported) | none | 9.2 mV sigma, -25.2 to +14.3 mV | CI, typ |
| Hold after COARSE within the pump's span (own rows) | 0.128 to 0.983 V at slow_cold, 0.244 to 1.174 V at fast_cold | 0.529 V at slow_cold, 0.580 V at fast_cold | CI, offset |
| vcal from the middle of the pump's span (own row) | at most 10 mV | 5.1 mV | CI, slow_cold, pump_span |
| Comparator noise | at most 250 uV | 325.9 (fast_cold) to 464.6 uV (fast_hot) | CI |
| Total noise at 30 fF, 125 C | at most 110 e | 151.1 to 156.9 e | CI, noise_model |
| Wake time after 10 us off | at most 400 ns | 255.7 ns | CI, fast_hot |
| Wake offset, 20 samples | at most 0.25 mV sigma | 0.047 mV sigma, 20 of 20 samples give a figure | CI, fast_hot |
| Power-down current (reported) | none | 6.5 nA at typ, 0.53 to 1169 nA | CI |
| Cold start (reported) | none | 259.7 (fast_cold) to 315.8 ns (slow_hot) | CI |
| Active power | at most 300 uW | 271.1 uW, without the sequencer's flip-flops | CI, typ |
| Longest RUN time (own row) | at least 10 us | 46.2 us | CI, fast_hot, droop |
| No decision without tail current (own rows) | valid and hit low after the short | 0 of 10 windows with valid high, 0 of 10 hits | CI, typ, tail_short |
| ibias open (own rows) | cal_timeout high, valid never high | 5 of 5 edges with cal_timeout, valid never high | CI, typ, ibias_open |
| Model agreement | at most 50 e | the model is not built yet | none |
| Sequencer bench and reset test | 0 failures, 0 unknown outputs | 0 and 0 | CI |
| Sequencer flow | no violation, no negative slack | the flow script is not built yet | none |

The comparator noise is the root sum of five terms that the bench prints
apart. At fast_hot, the worst corner, they are 260.3 uV for the input pair,
184.6 uV for the offset pair, 316.9 uV for the latch referred through the
pre-amplifier's gain, 111.8 uV for the Di precharge and 34.0 uV for the rest
(CI run). The offset pair's share grew with the wider offset tail that the
range at slow_cold needs. The design notes explain why the row is out of
reach in this architecture within the power row.

255.7 ns_PARA

The three planted faults (Di capacitors left at the first comparator's size
and tail mirror width per finger, caught by the delay row, and COARSE
confirmed on three decisions, caught by the sequencer bench) failed their
rows in the same run. Every row not met stands in `signoff/pending` with its
figure.

Power by block at typ in the same run: comparator 139.3 uW (budget 130 uW),
phase generator 94.0 uW (budget 70 uW), bias and pump 11.3 uW, vthr string
9.9 uW, threshold step 5.3 uW, vrst 4.9 uW, output latch 4.0 uW, ibias
2.4 uW.

## Layout

The comparator, its offset pump with the hold capacitor, and the core's bias
are drawn as one core of 90.4 by 94.6 um (8548 um2), with 286 fF of extracted
wiring. The 3 pF hold capacitor takes the middle. The pump's decode, mirrors
and steering switches run in a strip on its left, the comparator sits above
the pump so that vhold rises straight from the pump into the offset pair, and
the bias with its 236 um rppd resistor sits on the right. Only static nets
(vss, vcal and vbt) cross the channel between the pump and the comparator.

![Core layout](doc/core_layout.png)

`make layout` runs `layout/core.py` under `klayout -zz`, which places the
kit's PCells one at a time and draws every wire, and writes
`build/gds/core.gds`. `make layout-picture` writes `doc/core_layout.png` from
that GDS. The GDS itself is never committed. `signoff run signoff/core.toml`
checks it with the kit's KLayout DRC deck and with LVS against
`cells/core.spice`, extracts its capacitance and runs the core's own delay
bench, and every pixel bench then simulates the extracted core.

| Block | Matching as drawn |
|---|---|
| Input pair | two 2-finger halves a side, A B over B A, with dummies at every row end and a ptap guard ring |
| Offset pair | four 3-finger devices in A B B A between dummies, in a ring |
| Di capacitors | two 4.57 um units a side, A B over B A under one vss plate |
| Latch and output buffers | mirrored about the cell's centre line |
| det and ref | side by side on the top edge, no clock line beside either |
| Fine pump | sink and source stacks in one orientation, steering pairs drawn alike, a vss column between the sink node and the dnb line |

Some asymmetry remains, as read from the comparator's extracted netlist. ref
carries 4.26 fF of wiring against 2.61 fF on det, because the kick-match
capacitor's spur joins ref. dip and din carry 17.4 and 16.9 fF. The time-out
logic is not mirrored. The loop calibrates the static part of these
differences away with the rest of the offset.

## Set-up and use

You need the tools of this machine kind (ngspice 45 with the kit's OSDI
models, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`) and the
sign-off command `signoff`, which the project needs and does not ship. Its
last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF
OPEN` means that everything that failed is on the pending list.

    make sim     # the whole-pixel stream at the typical corner
    make test    # unit tests, sequencer tests and the whole sign-off run

`make test` builds the sequencer and the core's GDS from source, runs the
tests, `signoff run signoff/core.toml` and `signoff run signoff/pixel.toml`,
and prints `signoff/pending`. `.ci/run`
calls `make test`. `make long` runs the stream variants of the design review
(first bit a hit, hold started at 0 V and at vdd) at typ, slow_cold and
fast_hot, and `make -j4 crossings` runs each block's shortest bench at the
crossings of the supply, temperature and passive ranges. Both stay outside
CI.

That CI run took about 374 CPU minutes of user and system time, against the budget of 200 CPU minutes, so it would not fit CI's two hours on a 2-core machine. The table sums the wall time of each simulation run of it (one thread each, eight at a time on eight cores), which counts some waiting for a shared core.

| Bench | Runs | CPU minutes |
|---|---|---|
| stream | 6 | 52.3 |
| threshold | 10 | 71.9 |
| delay | 5 | 4.6 |
| comparator_noise | 5 | 0.4 |
| pump_span | 5 | 2.3 |
| offset | 32 | 80.7 |
| wake | 25 | 137.7 |
| droop | 1 | 4.3 |
| tail_short | 1 | 2.1 |
| ibias_open | 1 | 4.2 |
| faults | 10 | 9.4 |
| total | | 369.9 |

The noise_model command and the sequencer tests write no deck of their own per run, so
they are in the 374 minutes of user time but not in the table's sum.

FINE, the staircases and the stream compare near the balance at reltol 1e-4, and the co-simulated sequencer holds ngspice's truncation-error tolerance at 1, so a wake sample still costs about 5.5 CPU minutes.

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| `vdd`, `vss` | supply | 1.2 V | one supply, 1.08 to 1.32 V |
| `det` | analog | about vrst | detector node (PIN cathode) |
| `clk` | input | CMOS | 250 MHz, 50 % duty |
| `rst_n` | input | CMOS | power-on reset of the sequencer; presets the hold capacitor to vcal while low, for at least 100 ns |
| `en` | input | CMOS | low powers the macro down |
| `trim[3:0]` | input | CMOS, static | threshold trim; code 8 is the typical code, held at every corner |
| `vrst` | analog | 0.90 V | reset level of det and ref, and level of the comparator's tails between compares; about 4 uA at typ |
| `vcal` | analog | 0.56 V | reference gate of the offset pair, preset level of the hold capacitor and well of the preset switch |
| `vthr` | analog | 1.00 V | top of the threshold string, about 9 uA |
| `ibias` | analog | 2 uA sink | bias current |
| `hit` | output | CMOS | decision on the last integration window, held for one cycle |
| `valid` | output | CMOS | the offset loop has settled and hit is valid; low after any compare without a decision |
| `cal_timeout` | output | CMOS | COARSE ran out of cycles; valid stays low until rst_n or a new rise of en |

The detector must receive no hits from the rise of `en` until `valid` rises,
so you must blank the beam for that time. Calibration takes det as empty. A
lone hit or noise spike in COARSE does not end it, and a FINE window upset by
hits starts COARSE again, but a steady hit rate during calibration still
moves the balance that the loop finds.

The hold capacitor is not corrected in RUN, and its leakage moves the
threshold. A RUN may last at most 10 us. At fast_hot with 40 fF, where the
leakage is largest, the hold droops by 0.0113 mV/us (46.2 usIN mV/us at the
input), which leaves 46.2 us before the threshold reaches 600 e (droop bench
in the CI run). For a longer scan line, take en low and high again between
lines, which recalibrates in about 250 ns.

## Operation

Each 4 ns cycle has three phases. The comparator integrates from the rising
clock edge and the output latch takes its decision. The decision stops the
comparator clock and closes the reset switches on det and ref, so the Di
nodes precharge and the tails return to vrst while det and ref are held. A comparator that has not decided
once both Di nodes are low tips its own latch. The switches open shortly after
the falling clock edge, driven by one stage from the clock pin. The threshold
step follows through a kit delay cell, and the comparator compares at the next
rising edge. A hit is read on `hit` two rising edges after the cycle in which
its charge arrived.

| Event | Time in a 4 ns cycle |
|---|---|
| compare starts (clk rises) | 0 |
| decision on hit, 1 mV input | 0.51 to 1.05 ns from the clk pin over the corners (delay bench) |
| reset closes, comparator precharges | at the decision |
| clk falls | 2.0 ns |
| reset opens | 0.05 to 0.12 ns after the falling edge, 0.87 to 1.49 ns after it closed (delay bench) |
| threshold step | 0.16 to 0.41 ns after the reset opens |
| hit pulses may start | 2.45 to 2.8 ns |

After `en` rises, the sequencer runs BIAS (8 cycles), COARSE, FINE (48
cycles), ARM (one cycle with the step on) and then RUN with `valid` high.
COARSE pumps at 16 times the fine charge and ends on a confirmed sign change.
The pump steps back after every decision, so at the balance the decisions
alternate, and a change counts once the next decision at the same hold
repeats it (four decisions alternating, a b a b). A COARSE search that reaches
256 cycles enters HALT, sets `cal_timeout` and keeps `valid` low.

FINE's last 16 decisions must hold at most 12 of one sign, or COARSE starts
again. After three such retries the sequencer enters HALT. At the balance the
share of each sign follows the ratio of the fine pump's two steps, so a
window with more than 12 of one sign means that the hold was still moving or
that hits upset the loop.

| State | Entered | Pump | Step | valid | cal_timeout |
|---|---|---|---|---|---|
| OFF | en low | off | off | 0 | 0 |
| BIAS | en high, for 8 cycles | off | off | 0 | 0 |
| COARSE | after BIAS, or after a failed FINE check | coarse | off | 0 | 0 |
| FINE | confirmed sign change | fine | off | 0 | 0 |
| ARM | balanced FINE, for one cycle | off | on | 0 | 0 |
| RUN | after ARM | off | on | 1 | 0 |
| HALT | 256 COARSE cycles, or a fourth failed FINE check | off | on | 0 | 1 |
| STALL | a compare without a decision | off | off | 0 | 0 |

A compare that has not decided by the falling clock edge (for example with no
tail current) raises the phase generator's `undecided` flag. The reset then
closes for the low phase, the output latch is cleared so `hit` reads low, and
the sequencer takes `valid` low at that edge. From COARSE, FINE, ARM or RUN it
enters STALL, which shows OFF's outputs until rst_n or a new rise of `en`. A
compare without a decision in BIAS is ignored, because the bias may still be
settling there.

## Threshold trim

The trim code picks one of 16 taps of the rppd string on vthr, and the step
from that tap to vthr sets the charge. Code 0 gives the smallest step and each
code adds about 25 e. Code 8 was chosen at typ as the code closest to 500 e
and is held at every corner. The table was measured on the threshold step
alone, with det held at 0.90 V and the step repeated at 250 MHz, before the
string's top and bottom units were merged into single resistors (which moves
the tap ratios by up to 1.2 % over corners).

| Code | typ | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| 7 | 471.5 e | 454.3 e | 463.7 e | 488.6 e | 477.5 e |
| 8 | 496.2 e | 478.2 e | 488.0 e | 514.3 e | 502.7 e |
| 9 | 521.0 e | 502.0 e | 512.3 e | 540.0 e | 527.8 e |

## Files

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `pixel.spice` is the top level |
| `rtl/` | wake sequencer and its testbenches |
| `benches/` | ngspice decks and the noise_model command bench; `write_decks.py` writes `stream.sp`, `threshold.sp`, `tail_short.sp` and `ibias_open.sp`; `crossings.toml` and `long.toml` hold the runs outside CI |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | design review table and design notes |
| `tests/` | unit tests of the deck writer and the noise model; `faults/` holds the planted faults |
