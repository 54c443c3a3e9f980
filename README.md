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

Figures are from the schematic (no layout is drawn yet). *CI* is the
`signoff run signoff/pixel.toml` of this revision on 8 cores; *outside CI*
is one nominal `signoff sim benches/long.toml BENCH` run, with no mismatch.

| Row | Limit | Result | Run |
|---|---|---|---|
| Hit stream at typ | 100 of 100 | 100 | CI, typ |
| Hit stream at every corner | 100 of 100 | 100 at typ, fast_cold and fast_hot; 75 at slow_hot; 0 at slow_cold | CI |
| Hit stream at 333 MHz (stretch) | 100 of 100 | 96 | CI, typ |
| Threshold, 20 and 40 fF | 400 to 600 e | 462.5 and 487.5 e at typ; 537.5 and 537.5 e at fast_cold; 487.5 and 512.5 e at fast_hot; no value at the slow corners | CI |
| Clock-to-decision delay at 1 mV | at most 1.2 ns | 1.02 ns at typ; 1.47 ns at slow_hot; no value at slow_cold and the fast corners | CI |
| Comparator noise | at most 250 uV | 224 uV at typ; 184 to 286 uV over the corners | CI |
| Active power | at most 300 uW | 295.8 uW | CI, typ |
| Residual offset, 30 samples | at most 0.25 mV sigma | 0.15 mV (nominal, no samples) | outside CI, typ |
| Raw offset (reported) | none | 19.57 mV (nominal, the evaluation kickback) | outside CI, typ |
| Wake time, wake offset, power-down current, cold start | see the specification | nominal run at fast_hot did not finish within 60 minutes | outside CI |
| Total noise, model agreement | at most 110 e, 50 e | the model is not built yet | none |
| Sequencer bench and reset test | 0 failures, 0 unknown outputs | 0 and 0 | CI |
| Sequencer flow | no violation, no negative slack | the flow script is not built yet | none |

Every row not met stands in `signoff/pending` with its figure, so the CI run
ends with the pending list and not with a sign-off.

## Set-up and use

You need the tools of this machine kind (ngspice 45 with the kit's OSDI
models, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`) and the
sign-off command `signoff`, which the project needs and does not ship. Its
last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF
OPEN` means that everything that failed is on the pending list.

    make sim     # the whole-pixel stream at the typical corner
    make test    # unit tests, sequencer tests and the whole sign-off run

`make test` builds the sequencer from source, runs the tests and
`signoff run signoff/pixel.toml`, and prints `signoff/pending`. A whole run
took 31 minutes on 8 cores. `make long` runs the offset and wake benches with
their mismatch samples, and the stream variants of the design review, outside
CI. `.ci/run` calls `make test`.

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| `vdd`, `vss` | supply | 1.2 V | one supply, 1.08 to 1.32 V |
| `det` | analog | about vrst | detector node (PIN cathode) |
| `clk` | input | CMOS | 250 MHz, 50 % duty |
| `rst_n` | input | CMOS | power-on reset of the sequencer; presets the hold capacitor to vcal while low |
| `en` | input | CMOS | low powers the macro down |
| `trim[3:0]` | input | CMOS, static | threshold trim; code 8 is the typical code, held at every corner |
| `vrst` | analog | 0.90 V | reset level of det and ref |
| `vcal` | analog | 0.80 V | reference gate of the offset pair and preset level of the hold capacitor |
| `vthr` | analog | 1.00 V | top of the threshold string, about 9 uA |
| `ibias` | analog | 2 uA sink | bias current |
| `hit` | output | CMOS | decision on the last integration window, held for one cycle |
| `valid` | output | CMOS | the offset loop has settled and hit is valid |
| `cal_timeout` | output | CMOS | COARSE ran out of cycles; valid stays low until rst_n or a new rise of en |

The detector must receive no hits from the rise of `en` until `valid` rises,
so you must blank the beam for that time. Calibration takes det as empty, and
a hit during COARSE or FINE ends the coarse search early and leaves a
threshold error that valid does not show.

## Operation

Each 4 ns cycle has three phases. The comparator integrates from the rising
clock edge and the output latch takes its decision. When the decision is
done, or after a time-out, the reset switches close on det and ref, the
comparator clock ends and the Di nodes precharge while det and ref are held.
The switches open 0.15 ns after the falling clock edge. At least 0.15 ns
later the threshold step rises, and the comparator compares at the next
rising edge. A hit is read on `hit` two rising edges after the cycle in which
its charge arrived.

| Event | Time in a 4 ns cycle (typ) |
|---|---|
| compare starts (clk rises) | 0 |
| decision on hit | 1.02 ns from the clk pin (CI, typ) |
| reset closes, comparator precharges | at the decision |
| clk falls | 2.0 ns |
| reset opens | 2.15 ns |
| threshold step | about 2.4 ns |
| hit pulses may start | 2.45 to 2.8 ns |

After `en` rises, the sequencer runs BIAS (8 cycles), COARSE (until two sign
changes of the decision, at most 256 cycles, pump at 16 times the fine
charge), FINE (48 cycles), ARM (one cycle with the step on) and then RUN with
`valid` high. A COARSE search that reaches 256 cycles enters HALT, sets
`cal_timeout` and keeps `valid` low.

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
| `benches/` | ngspice decks; `write_decks.py` writes `stream.sp` and `threshold.sp` |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | design review table and design notes |
| `tests/` | unit tests of the deck writer |
