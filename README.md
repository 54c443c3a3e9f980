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

The comparator core is drawn and extracted (capacitance only), and every
pixel bench simulates that extracted core with the schematics of the other
blocks. The figures below are from a clean-clone run of `.ci/run` on commit
c9e5c5d (empty HOME, 8 cores), read from its report and per-run logs, except
where the Source column names another run. The crossings rows come from
`make crossings` outside CI.

| Row | Limit | Result | Source, run |
|---|---|---|---|
| Hit stream at typ | 100 of 100 | 100 | extracted core, typ |
| Hit stream at every corner | 100 of 100 | 100 at every corner | extracted core, 30 fF |
| Hit stream at 333 MHz (stretch) | 100 of 100 | 100 | extracted core, typ |
| Threshold, 20 and 40 fF | 400 to 600 e | 487.5 to 512.5 e at all ten runs | extracted core, threshold |
| Threshold reads with valid high (own row) | 0 of 18 reads with valid low | 0 at all ten runs | extracted core, threshold |
| Threshold over three wakes, highest and lowest (own rows) | 400 to 600 e | 525 e highest and 465 e lowest (505, 525 and 465 e at the three wakes) | extracted core, fast_cold, 40 fF, threshold_wakes |
| Clock-to-decision delay at 1 mV | at most 1.2 ns | 0.557 (fast_cold) to 1.168 ns (slow_hot) | extracted core |
| Core delay at 1 mV, core alone | at most 1.2 ns | 0.526 (fast_cold) to 1.098 ns (slow_cold) | extracted core, core_delay |
| Compare on the balance, decision (own row) | at most 2.0 ns from the clk pin | 0.540 (fast_hot) to 1.436 ns (slow_cold, 40 fF) | extracted core, 20, 30 and 40 fF, timeout |
| Compare on the balance, undecided flag (own row) | 0 compares | 0 at every corner and C_D | extracted core, 20, 30 and 40 fF, timeout |
| Compare on the balance, flag low before the falling edge (own row) | at least 0.25 ns | 0.307 ns (slow_cold, 40 fF) to 1.341 ns | extracted core, 20, 30 and 40 fF, timeout |
| Compare on the balance at the crossings | as the three rows above | decision 0.67 to 0.98 ns, no flag high, margin at least 0.84 ns | extracted core of 1ef76af, make crossings |
| Reset memory after a compare on the balance (own row) | at most 0.05 mV | 0.004 to 0.046 mV at fast_cold, fast_hot and typ; 0.184 mV at slow_hot and 2.00 mV at slow_cold (missed, pending) | extracted core, 40 fF, timeout |
| Residual offset, 30 samples | at most 0.25 mV sigma | 0.073 mV sigma, 30 of 30 samples give a figure | extracted core, typ |
| Raw offset (reported) | none | 9.07 mV sigma, -17.1 to +20.9 mV | extracted core, typ |
| Hold after COARSE within the pump's span (own rows) | 0.128 to 0.983 V at slow_cold, 0.244 to 1.174 V at fast_cold | 0.543 V at slow_cold, 0.577 V at fast_cold | extracted core, offset |
| vcal from the middle of the pump's span (own row) | at most 10 mV | 18.8 mV (missed, pending) | extracted core, slow_cold |
| Comparator noise | at most 250 uV | 339.1 to 510.6 uV (slow_hot) (missed, pending) | extracted core, .noise estimate |
| Total noise at 30 fF, 125 C | at most 110 e | 168.2 to 174.1 e (missed, pending) | noise_model on the extracted core |
| Wake time after 10 us off | at most 400 ns | 259.8 ns | extracted core, fast_hot |
| Wake offset, 20 samples | at most 0.25 mV sigma | 0.075 mV sigma | extracted core, fast_hot |
| Power-down current (reported) | none | 6.8 nA at typ with clk held low | extracted core |
| Cold start (reported) | none | 255.8 to 331.8 ns | extracted core |
| Active power | at most 300 uW | 298.6 uW without the sequencer's flip-flops; missed once they are counted (pending) | extracted core, typ |
| Longest RUN time (own row) | at least 10 us | 32.7 us | extracted core, fast_hot, droop |
| No decision without tail current (own rows) | valid and hit low after the short | 0 of 10 windows with valid high, 0 of 10 hits | extracted core, typ |
| ibias open (own rows) | cal_timeout high, valid never high | valid never high; cal_timeout not raised within 300 cycles, 0 of 5 edges (missed, pending) | extracted core, typ |
| Model agreement | at most 50 e | the model is not built yet | none |
| Sequencer bench and reset test | 0 failures, 0 unknown outputs | 0 and 0 | logic simulation |
| Sequencer flow | no violation, no negative slack | the flow script is not built yet | none |

The threshold deck reads a staircase in 25 e steps, so its figures are the
middles of 25 e bins. The threshold_wakes deck takes en low and high again
after each staircase, so each wake's FINE ends at another point of its
dither, and reads 10 e steps. FINE ends on a decision that read no hit
(Operation), which keeps the hold in one half of its dither; with the
previous rule the same deck read 575, 465 and 565 e, and an earlier version
of it 617.5 e (design notes).

The timeout bench searches the balance at 20, 30 and 40 fF with a
conditioning compare before every test compare, so each test compare starts
from the same history, and runs its fine pass at reltol 1e-5. Its slowest
compares are as close to the balance as the simulator resolves, and there
the comparator's own time-out forces outp once both Di nodes are low. Where
the latch still resolves toward outn after the force, both outputs rise, and
det minus ref after the reset differs from a decided compare by more than
the 0.05 mV of the memory row at slow_cold and slow_hot. The design notes
give the analysis and the attempts.

The active power row counts the transistors of every block and the bench
references. The sequencer's flip-flops run in the co-simulation and draw no
current there. Five of them (the en synchroniser, the preset chain and the
flag sampler), the clock gate's latch and its AND stay on the free 250 MHz
clock in RUN, and the kit's typical Liberty gives each sg13g2_dfrbp_1 about
0.031 pJ a clock cycle with its data quiet, 7.7 uW at 250 MHz, against the
1.4 uW left under 300 uW. So the row is missed once they are counted.

On the schematic, in the CI run of adf0b89, the threshold read 437.5 to
587.5 e at every run, the delay 0.508 to 1.048 ns at every corner, the
residual offset 0.044 mV sigma, the comparator noise 326 to 465 uV, the power
271.1 uW and the longest RUN time 46.2 us, with the sequencer of that run.
The design notes give the causes of the changes. The larger fine pump step
widens the spread of the residual offset, and the extracted wiring adds
switching power and slows the latch.

The layout fault (a Di capacitor unit on the wrong spine) and the schematic
slip that the drawing does not follow (tail mirror width per finger) are
caught by LVS in the core's run. The planted logic faults (COARSE confirmed
on three decisions, and FINE ended whatever its last decision read) are
caught by the sequencer bench. The Di capacitors left at the former square's size are caught by the delay
row: with them the delay bench at slow_hot finds no decision for one of its
compares and gives no figure.

Power by block at typ (stream at typ in this run): comparator 147.9 uW
(budget 130 uW), phase generator 111.2 uW (budget 70 uW), bias and pump
11.5 uW, vthr string 9.9 uW, vrst 6.2 uW, threshold step 5.3 uW, output latch
4.1 uW, ibias 2.4 uW.

## Layout

The comparator, its offset pump with the hold capacitor, and the core's bias
are drawn as one core of 90.4 by 94.6 um (8548 um2), with 287 fF of extracted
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
carries 4.35 fF of wiring against 2.70 fF on det, because the kick-match
capacitor's spur joins ref. dip and din carry 17.2 and 16.7 fF. The time-out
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
fast_hot, and `make -j4 crossings` runs each block's shortest bench and the timeout bench at the
crossings of the supply, temperature and passive ranges. Both stay outside
CI.

The whole clean-clone run of c9e5c5d took 111 minutes of wall time on 8
cores, with up to ten simulations at a time for its first 46 minutes, because
two runs outside CI shared the machine. Its CPU time was not measured. The
table sums the wall time of each simulation run from its deck's start to its
log's end (one thread each), which counts the waiting for a shared core, so
it is an upper bound of their CPU time. Against the budget of 200 CPU minutes
the run is over even so: the earlier run of dedb65c, before the timeout and
threshold_wakes benches, took about 381 CPU minutes of user and system time.
Drawing, DRC, LVS and extraction of the core take well under a minute.

| Bench | Runs | Wall minutes, summed |
|---|---|---|
| core_delay | 5 | 3.7 |
| stream | 6 | 91.9 |
| threshold | 10 | 156.5 |
| threshold_wakes | 1 | 33.8 |
| delay | 5 | 10.8 |
| comparator_noise | 5 | 0.7 |
| timeout | 15 | 88.6 |
| pump_span | 5 | 3.7 |
| offset | 32 | 129.2 |
| wake | 25 | 200.1 |
| droop | 1 | 6.2 |
| tail_short | 1 | 2.8 |
| ibias_open | 1 | 6.7 |
| faults | 5 | 6.9 |
| total | | 741.6 |

The noise_model command and the sequencer tests write no deck of their own
per run, so they are not in the table's sum. FINE, the staircases and the
stream compare near the balance at reltol 1e-4, and the co-simulated
sequencer holds ngspice's truncation-error tolerance at 1, so a wake sample
still costs several CPU minutes. threshold_wakes is one run of 531 cycles and
took 33.8 minutes, the longest single run, and it started late in the run,
so it set the run's end.

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| `vdd`, `vss` | supply | 1.2 V | one supply, 1.08 to 1.32 V |
| `det` | analog | about vrst | detector node (PIN cathode) |
| `clk` | input | CMOS | 250 MHz, 50 % duty |
| `rst_n` | input | CMOS | power-on reset of the sequencer; presets the hold capacitor to vcal while low, for at least 100 ns |
| `en` | input | CMOS | low powers the macro down; clk must be stopped (held low) too for the power-down current in the results table |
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
leakage is largest, the hold droops by 0.0154 mV/us (0.0077 mV/us at the
input), which leaves 32.7 us before the threshold reaches 600 e (droop bench
on the extracted core, CI run of c9e5c5d). For a longer scan line, take en
low and high again between lines, which recalibrates in about 260 ns. The
correction is found at the supply of the wake and holds only there, so vdd
must keep its level for the whole RUN. After a supply change, take en low and
high again.

## Operation

Each 4 ns cycle has three phases. The comparator integrates from the rising
clock edge and the output latch takes its decision. The decision stops the
comparator clock and closes the reset switches on det and ref, so the Di
nodes precharge and the tails return to vrst while det and ref are held.
Once both Di nodes are low, the comparator forces outp unless ln has begun to
rise, so a compare on the balance decides within the high phase (timeout
bench). The switches open shortly after
the falling clock edge, driven by one stage from the clock pin. The threshold
step follows through a kit delay cell, and the comparator compares at the next
rising edge. A hit is read on `hit` two rising edges after the cycle in which
its charge arrived.

| Event | Time in a 4 ns cycle |
|---|---|
| compare starts (clk rises) | 0 |
| decision on hit, 1 mV input | 0.56 to 1.17 ns from the clk pin over the corners (delay bench, CI run of c9e5c5d) |
| reset closes, comparator precharges | 0.04 to 0.10 ns after hit changes (delay bench, CI run of c9e5c5d) |
| clk falls | 2.0 ns |
| reset opens | 0.07 to 0.17 ns after the falling edge, 0.88 to 1.49 ns after it closed (delay bench, CI run of c9e5c5d) |
| threshold step | 0.16 to 0.41 ns after the reset opens |
| hit pulses may start | 2.45 to 2.8 ns |

After `en` rises, the sequencer runs BIAS (8 cycles), COARSE, FINE (48 to
55 cycles), ARM (one cycle with the step on) and then RUN with `valid` high.
COARSE pumps at about 7 times the fine charge and ends on a confirmed sign change.
The pump steps back after every decision, so at the balance the decisions
alternate, and a change counts once the next decision at the same hold
repeats it (four decisions alternating, a b a b). A COARSE search that reaches
256 cycles enters HALT, sets `cal_timeout` and keeps `valid` low.

FINE's last 16 decisions must hold at most 12 of one sign, or COARSE starts
again. After three such retries the sequencer enters HALT. At the balance the
share of each sign follows the ratio of the fine pump's two steps, so a
window with more than 12 of one sign means that the hold was still moving or
that hits upset the loop. A balanced FINE ends on the first decision from its
48th on that reads no hit, so the pump's last step leaves the hold in the same
half of its dither at every wake, and the threshold does not move by a whole
fine step from one wake to the next. Eight hits in a row there count as a
failed check.

| State | Entered | Pump | Step | valid | cal_timeout |
|---|---|---|---|---|---|
| OFF | en low | off | off | 0 | 0 |
| BIAS | en high, for 8 cycles | off | off | 0 | 0 |
| COARSE | after BIAS, or after a failed FINE check | coarse | off | 0 | 0 |
| FINE | confirmed sign change | fine | off | 0 | 0 |
| ARM | balanced FINE, after a decision that read no hit, for one cycle | off | on | 0 | 0 |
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
and is held at every corner. In the whole pixel at typ it reads 512.5 e at
20 fF and 487.5 e at 40 fF (threshold deck, CI run of c9e5c5d), and FINE's
end on a no-hit decision was chosen there too (design notes). The table was measured on the threshold step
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
| `layout/` | the core's layout script (`core.py` with `comparator.py`, `offset_pump.py` and the drawing routines in `draw.py`) and `picture.py`, which writes `doc/core_layout.png` |
| `rtl/` | wake sequencer and its testbenches |
| `benches/` | ngspice decks and the noise_model command bench; `write_decks.py` writes `stream.sp`, `threshold.sp`, `threshold_wakes.sp`, `tail_short.sp` and `ibias_open.sp`; `crossings.toml` and `long.toml` hold the runs outside CI |
| `signoff/` | sign-off configurations (`core.toml` for the drawn core, `pixel.toml` for the pixel, `timeout.toml` with the timeout bench and its rows, which the crossings also include), locked limits and the pending list |
| `doc/` | design review table and design notes |
| `tests/` | unit tests of the deck writer and the noise model; `faults/` holds the planted faults |
