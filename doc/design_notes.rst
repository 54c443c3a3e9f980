Design notes
============

Each entry is a failure met while the pixel was designed, with its cause and
the fix that went in. Figures name the run that showed them.

Offset-pair range too small
---------------------------

The first offset pair (1/0.26 um on a 16 uA tail) moved the balance point by
only 27 mV for 0.2 V of hold voltage, in a successive-approximation run of the
comparator at typ. Its transconductance was a seventh of the input pair's. The
pair is now 2/0.5 um on a 72 uA tail, which gives about 50 mV of correction
for 0.15 V of hold, at 27 % of the comparator's noise power.

Fine pump step twice too large
------------------------------

With a 0.5/4 um mirror for the fine charge, the fine step on the hold
capacitor was 0.19 mV against the 75 uV intended (loop run at typ). The short
device's channel-length modulation against the 1/0.5 um diode gave the extra
current. The fine sink is now 0.5/10 um and the fine source 0.5/5 um, and the
fine steps came out at 70 and 97 uV.

Precharge kick landing on an open reset
---------------------------------------

In the first delay run at typ, the comparator balanced only with det reset
45 mV below ref. The Di precharge at the falling clock edge pulled det up by
110 mV and ref by 60 mV through the input pair, while the reset switches were
already opening, so most of the kick stayed on the nodes, four times larger on
det than on ref. Opening the reset later was tried and still overlapped the
precharge. The comparator clock now also ends when the reset closes, so the Di
nodes precharge while det and ref are held. The balance point moved to
+19 mV, which is the evaluation kickback that the offset loop removes.

Comparator noise
----------------

The first pre-amplifier (2/0.13 um pair, 30 fF on each Di node, 60 uA tail)
gave 404 uV rms in the frozen .noise estimate at typ, against 250 uV. The
input pair is now 3/0.13 um, each Di node carries 120 fF of cap_cmim, and the
tail is 36 times the latch-enable replica (about 180 uA), which gave 233 uV
with the offset pair at 27 % of the noise power.

Offset-pair tail headroom and vcal
----------------------------------

With vcal at 0.60 V the offset pair's tail node sat at 58 mV in an operating
point at slow_cold and 1.08 V, so its mirror was in triode and the correction
range collapsed. At vcal = 0.80 V the node is at 0.20 V. The hold range needed
(plus or minus 0.15 V around vcal) still fits what the pump drives at 1.08 V,
so vcal is 0.80 V in every bench.

Kit clock gate too slow
-----------------------

sg13g2_lgcp_1 gave 0.134 ns from clk to clkc into 20 fF at typ, more than
the 0.1 ns allotted to the clock path. The phase generator builds the same
latch-and-gate from sg13g2_dllrq_1, a NAND and an sg13g2_inv_4, which gave
0.099 ns.

Hold capacitor not preset
-------------------------

In the first whole-pixel stream at typ, valid rose only 80 cycles into the
pattern, and not at all at 333 MHz. The hold node started at 0.50 V from the
operating point, and the 0.3/0.13 um preset switches (about 10 kohm on 3 pF)
could not bring it to vcal during a 10 ns rst_n pulse, so COARSE slewed it
by 1.9 mV a cycle for about 200 cycles. The preset switches are now 1 and
2 um wide, which settle the hold in about 10 ns, and the benches hold rst_n
low for 40 ns.

Threshold string simulation time
--------------------------------

The threshold string was first 120 identical rppd units. Each is an r3_cmc
device, and together they took a third of the whole-pixel simulation time in
a 40 ns run at typ. The top twelve and the bottom 93 units are now one
resistor each. Their fewer heads move the tap ratios by up to 1.2 % over
corners, about 6 e of threshold, inside the 30 e allowed for the step.

Bench measurements read as redirection
--------------------------------------

The first measurement loops in the stream and threshold decks compared with
``>`` in ngspice control lines, which ngspice takes as output redirection, so
every sample counted as a hit. A mock deck with a known hit waveform showed
it. The decks now compare with ``gt`` and ``ne``, and each loop was checked on
such a mock before it ran on the pixel.

Tail current starved at slow_cold
---------------------------------

The first delay run at slow_cold found no decision within the clock phase.
The 1/0.13 um latch-enable replica ran at 3.6 uA in weak inversion, its gate
sat at 0.54 V, and the short tail mirror gave about 50 uA instead of the
130 uA intended, so the Di nodes needed 2.6 ns to reach the latch-enable
level. The replica is now 1/0.26 um at about 5 uA (120 kohm of rppd) and the
tail mirror 36/0.26 um, 36 times the replica, at the same
current density. The integration time in the comparator noise bench is then
0.52 ns at typ, 0.61 ns at slow_cold and 0.44 ns at fast_hot. The delay bench
at slow_cold gave 1.52 ns against 1.2 ns with a 2/0.26 um replica at 10 uA,
which stays open. A run with vrst at 1.0 V gave 1.44 ns, so the
reset level is not what limits it, and vrst stays at 0.90 V.

Operating point at slow_cold
----------------------------

At slow_cold ngspice found no operating point for the latches, and its
transient fallback failed too, so every bench now starts the transient from
zero with the supplies ramping in 1 ns (uic) and the decoupled references
set to their levels by initial conditions.

Slow corners and bench run time
-------------------------------

The first CI run met the stream at typ and the fast corners but not at the
slow corners. There valid had not risen by the end of the stream (slow_cold)
or rose 24 cycles into it (slow_hot), and the decision at 1 mV takes 1.5 ns
or more. The late valid came from the incomplete hold preset (see below). These stay open
with their figures. The offset and wake benches, with 30 and 20 mismatch
samples, needed more time than CI allows at the present simulation speed (a
nominal wake run at fast_hot had not finished after 60 minutes), so they run
from ``make long`` outside CI at first. They now run in CI with their
samples, and the CPU time that costs is in the README.

Hold drifting in the short benches
----------------------------------

Once the benches started from zero, the hold node in the delay and offset
benches began at 0 V and the preset switches were still charging it (0.43 V
at 8 ns, 0.57 V at 16 ns at typ), so the balance point of the successive
approximation and the raw offset were taken with a moving offset pair. A
waveform check of the delay bench showed it. Both benches now start the hold
at vcal by an initial condition on the hold capacitor's inner node. The delay
at typ and slow_hot moved by less than 20 ps, and the fast corners and
slow_cold still give no delay value, so that failure has another cause.

Bias still charging at every wake
---------------------------------

In a delay run at typ with the first-cut core, vbo still moved 11.5 mV between
34 and 92 ns after the wake. It carried about 0.4 pF (the 36/0.5 um offset
tail, the pump mirrors and a 37.5 fF capacitor), charged from the 2 uA ibias
diode, against a BIAS window of 32 ns. The offset pair's tail now mirrors the
pre-amplifier's tail reference vbt, both decoupling capacitors are gone, and
an enable edge, delayed by four inverters past the release of the grounding
switches, couples vbt (96 fF) and vbo (54 fF) up near their levels. The delay
bench now prints the bias drift from the end of BIAS to the measured compare:
at most 0.04 mV on vbo and 0.23 mV on vbt at the five corners
(``signoff sim`` delay, schematic).

Reset not settled at slow_cold
------------------------------

The first run of the reworked delay bench at slow_cold found no edge at
0.25 mV, with det 1 to 2 mV off at 2.0 ns. The decision came at 1.3 ns and the
3 um Di precharge was still pulling on the input pair at the falling edge.
The precharge devices are now 6 um, the output buffers are skewed for the
decision edge, and the comparator clock has an inv_8 driver.

Tail node memory
----------------

At fast_hot, three compares at the same 0.25 mV input decided differently.
The tail node floated between compares at a level set by the previous
decision, and its kick onto det at the next compare followed that history. A
follower now lifts the tail to one threshold below vdd between compares.

Delay bench instrument moved vrst
---------------------------------

At fast_cold the balance point drifted by more than 1 mV over 40 ns, because
the input source's charging current flowed through vrst's 1 kohm and moved the
reference of ref. The instrument now stands on the ideal side of vrst and
vrst_det has its own initial condition. The same missing initial condition had
put det near 0 V at the start of a slow_cold run.

Delay bench tolerance
---------------------

At fast_hot with the default tolerance, compares 25 to 27 at one input decided
lp, lp, ln. At reltol 1e-4 they agree, so the delay deck runs at reltol 1e-4
(28 to 34 CPU seconds a corner).

Comparator time-out leaning on the latch
----------------------------------------

The first in-comparator time-out drove its tip device from the bare NOR of
the Di nodes, whose output rose to 0.4 to 0.5 V in ordinary compares at
fast_hot and leaned on ln. A long stacked PMOS now sets a low NOR threshold,
and a buffer keeps the tip device fully off until both Di nodes are low.

Kick compensation spike
-----------------------

Compensation devices timed by the clock gave a balance of -1.2 and -2.7 mV at
20 and 40 fF at typ, but det minus ref carried a 20 mV, 50 ps spike and the
0.25 mV decisions flipped at fast_hot. Cascodes on the input pair, a
kick-balance device on ref timed by the tail itself, and the tail follower
replaced them. The balance is now +5.3, +0.6 and -1.9 mV at 20, 30 and 40 fF
at typ (delay bench, schematic).

Slow tail-off at slow_hot
-------------------------

At slow_hot the comparator clock fell 0.47 ns after the decision, and det was
off by 1.4 to 6.4 mV when the reset opened. The clock gate now takes the
decision directly, and the 0.25 mV compare passes there.

Offset range after the kick was balanced
----------------------------------------

With the kick balanced, the offset pair (4/0.5 um on 30 uA) moved the balance
by -40.0 and +40.0 mV at slow_cold for the hold at 0.95 and 0.65 V (delay
bench with the preset off and the hold started at those levels). Six
fixed-seed samples at slow_cold gave a raw offset sigma of about 26 mV, so the
range was about 1.5 sigma. The offset tail is now 12 times the replica (about
60 uA), which gave -76.5 and +73.8 mV in the same runs, and the delay at
slow_hot fell from 1.078 to 1.035 ns. That is about 3 sigma, still short of 5.

Co-simulation stopped at slow_cold
----------------------------------

With the default tolerance, the stream at slow_cold stopped at 368 ns with a
time reversal in the Icarus shim. When the sequencer changes an output, the
co-simulation forces the analog step to end one third of its output delay
after the change, and with 10 ps that left too little room for a rejected
step. The output delay is now 150 ps, about the clock-to-output time of the
kit's flip-flops, and the same run went through.

Hold preset too slow at slow_cold
---------------------------------

With the 2 um preset PMOS, the hold ended 100 ns of rst_n low 9.46 mV short of
vcal from 0 V at slow_cold (preset deck, core in OFF with the bench's 1 kohm
and 10 pF vcal source). The NMOS has only 0.28 V of gate drive there. 4, 5 and
8 um gave -1.37, -0.87 and -0.43 mV. The PMOS is now 6/0.13 um with two
fingers, which gives -0.64 mV at slow_cold and less elsewhere, so the minimum
rst_n low time is 100 ns.

Preset junction leakage sets the droop in RUN
---------------------------------------------

A DC check of the pump at fast_hot with the hold forced to 0.903 V found
405 pA into the hold with the 8 um preset PMOS, 397 pA of it from that
device's drain junction. Moving its well bias only reversed the sign. The
PMOS was cut back to 6 um (305 pA), which gives the longest RUN time of
11.5 us at fast_hot (droop bench, schematic), against 8.6 us with 8 um.

With the tail held and matched, the same bench gave 9.81 us, a hold slope of
+0.119 mV/us. The preset PMOS's well now sits at vcal instead of vdd, so its
drain junction has almost no bias across it while the hold is near vcal. As
with the earlier well move the sign reversed, but the slope fell to
-0.073 mV/us, set by the NMOS junctions, and the longest RUN time rose to
15.9 us (droop bench at fast_hot, ``signoff sim``, schematic). The switch also
loses its body effect, which only makes the preset faster.

Offset bench wrong at the default tolerance
-------------------------------------------

At typ the default tolerance gave a raw offset of 18.48 mV and a residual of
0.45 mV, against 19.72 and 0.05 mV at reltol 1e-5. The Newton tolerance on the
0.9 V nodes was larger than the input steps being resolved. The offset and
droop decks run at reltol 1e-4 with trtol 20 and KLU, which gave 19.725 mV in
168 CPU seconds.

Hold sampled with a decision-dependent kick
-------------------------------------------

With the pump off, the hold moved 0.2 to 0.3 mV from cycle to cycle in an
offset run at typ. The offset pair's tail floats after the decision and
couples through the hold device's gate capacitance. The bench samples the
hold 0.3 ns after each clock edge to read the pump steps.

Figures lost after linearize
----------------------------

The first runs of the reworked offset and wake decks stopped with
``RHS "kept[0]" invalid``, because vectors made before ``linearize`` are not
visible in the plot it creates. The decks keep such values as ``set``
strings.

Tolerance changes in the wake run
---------------------------------

In the wake deck at fast_hot, the default tolerance gave a residual one
staircase step (0.1 mV) below a reltol 1e-4 run, ``xtrtol=2`` two steps low,
and ``xtrtol=7`` stopped with a time reversal in the Icarus shim. The deck runs
at the default tolerance until 10.75 us, during the power-down, and at reltol
1e-4 from there. Changing the tolerance during the offset run moved its
residual, so that deck keeps one tolerance throughout.

Loosened truncation error moved the stream
------------------------------------------

The co-simulated sequencer makes ngspice reduce trtol to 1 for the whole
circuit. With ``xtrtol=7`` the stream at typ took 175 CPU seconds instead of
373 (100 of 100, 294.73 uW), but slow_hot stopped with "timestep too small"
and gave 69 of 100 with an earlier start, and fast_hot 93. ``xtrtol=4`` gave
68 and 72 of 100 at those corners, and reltol 2e-3 stopped at typ. The stream
keeps trtol at 1, and its run time is what the whole pixel costs at that
setting.

Power read from averaged current samples
----------------------------------------

The average of the supply current samples moved by 1.1 % with the step size
(292.45 against 295.74 uW at typ). The stream now integrates each block's
current into a charge meter, which gave 296.22 against 296.21 uW.

Stream read before valid at 333 MHz
-----------------------------------

With the stream starting at cycle 140, valid rose at cycle 143 at typ and
333 MHz, and the run gave 99 of 100. The stream then moved to cycle 146. It
now starts at cycle 126, where valid has risen by cycle 104 at typ and 333 MHz
and by cycle 111 at slow_hot (sign-off run).

Reset switch noise above kT/C
-----------------------------

The integrated .noise of each PMOS reset switch on its node is 1.9 times kT/C
at 125 C (noise_model bench). A plain resistor in the same deck gives kT/C, so
the excess comes from the kit's PMOS thermal noise factor (``fnto`` = 1.85),
which does not hold for a switch with no current. The model takes each reset
node's noise as kT/C, as thermodynamics requires, and prints the total with
the simulated switch noise beside it.

Comparator noise with the latch term
------------------------------------

Once the integration window ended where the latch nodes part and the latch's
own noise was added, the estimate rose to 680 uV at typ and 581 to 1003 uV
over the corners, against 250 uV (comparator_noise bench, schematic). The
latch resolves where the pre-amplifier's gain is only 1.4 to 2.1, so the latch
carries 84 to 91 % of the noise power, and the pair, at about 30 uA/um, has an
effective gm/I near 2.6 /V. Attempts, each at typ and slow_hot:

.. list-table::
   :header-rows: 1

   * - Attempt
     - typ
     - slow_hot
     - Delay
   * - Latch input devices at 3 um
     - 368 uV
     - 545 uV
     - 0.964 ns at typ, no 0.25 mV value at slow_hot
   * - Latch input devices at 1.5 um, latch PMOS at 1 um
     - 397 uV
     - 599 uV
     - 0.941 ns at typ, no value at slow_hot
   * - No cascodes, latch input devices at 3 um
     - 360 uV
     - 472 uV
     - 0.917 ns at typ, no value at slow_hot
   * - Input pair and cascodes at 6 um
     - 527 uV
     - 729 uV
     - 0.718 ns at typ, balance +18.8 mV
   * - Offset tail doubled for range (kept)
     - 712 uV
     - 1049 uV
     - 1.035 ns at slow_hot

Every attempt that lowered the noise broke the delay at slow_hot. Meeting the
row needs a lower current density in the pair and a longer integration before
the latch is enabled, which the delay at the slow corners does not allow with
this latch. The row stays open.

A later sizing study on the comparator with held tails went further, screening
each step at typ and slow_hot with the comparator_noise and delay benches
(``signoff sim``, schematic). Its best variant has the input pair at 6/0.13 um,
the latch input devices at 6 um and the rest of the latch twice as wide, the
offset pair at 8/0.5 um, 63 fF on each Di node, 14 fF of kick match and the
tail hold switches scaled with the pairs. The latch then holds until the Di
nodes are about 0.5 V down, and the pre-amplifier's gain where the latch nodes
part rises to 2.2 to 2.8.

.. list-table::
   :header-rows: 1

   * - Corner
     - Noise
     - Pre-amplifier, latch
     - Delay at 1 mV
   * - typ
     - 282.9 uV
     - 234, 159 uV
     - 0.749 ns
   * - slow_hot
     - 370.6 uV
     - 267, 257 uV
     - 1.090 ns
   * - slow_cold
     - 305.8 uV
     - 196, 234 uV
     - 1.083 ns
   * - fast_cold
     - 265.9 uV
     - 210, 163 uV
     - 0.536 ns
   * - fast_hot
     - 373.9 uV
     - 284, 243 uV
     - 0.568 ns

It halves the noise but still misses 250 uV at every corner, and the
pre-amplifier's own term alone is 284 uV at fast_hot, where the integration
lasts only 0.28 ns. The stream, threshold, offset, wake and power were not run
with it, so it is not taken into the design yet. A tail bias that varies less
over the corners, so that the fast corners integrate longer, is the next step.

Balance moved between calibration and RUN
-----------------------------------------

With the cascoded input pair, the kick-balance device on ref and the tail
follower, the stream gave 87 of 100 at typ and 55 of 100 at slow_hot (45 false
hits). A waveform run at slow_hot showed every FINE compare at det minus ref of
+1.39 mV, dithering, while in RUN an empty window at +3.47 mV and a hit at
-0.64 mV both decided hit, so the balance had moved by more than 2 mV once the
pump stopped and the step ran. Four variants of the comparator were run through
the stream at typ (schematic, ``signoff sim``):

.. list-table::
   :header-rows: 1

   * - Comparator
     - Stream at typ
     - 333 MHz
     - Power
   * - without the kick-balance device
     - 67 of 100
     - 70
     - 259.1 uW
   * - without the tail follower
     - 73 of 100
     - 63
     - 260.8 uW
   * - without both
     - 76 of 100
     - 60
     - 260.0 uW
   * - without both and without the cascodes
     - 100 of 100
     - 95
     - 243.6 uW
   * - the first cut
     - 100 of 100
     - 100
     - 296.2 uW

The last but one was taken. It gave 100 of 100 at all five corners, and the
delay at 1 mV is at most 0.963 ns (slow_hot). The systematic offset is back at
+15 to +31 mV over the corners (delay bench), inside the doubled offset range.
Adding the tail follower back alone made the offset run stop with "timestep
too small" at typ, so it was not kept.

Decision memory at the 0.2 mV level
-----------------------------------

With the comparator as taken, the threshold staircase reads 1, 0, 1, 1, 1, 0
over 300 to 425 e after an empty window at typ with 20 fF, and the offset
staircase of 100 uV steps crosses 11 times at typ. A decision therefore
depends on the previous one by a few tenths of a millivolt, which the
stream's margins of 2 to 3 mV hide.

The offset deck was run at typ with det, ref, vrst and vbt read once a cycle
over the staircase. While the reset was still closed, det minus ref ended
96 to 226 uV away from the staircase level, following the history. Once the
reset opened, det rose by 1.2 mV/ns and ref by 0.3 mV/ns, which is the same
40 nA into 32 and 122 fF. The source is the tail node. It floats between
compares and is charged through the input pair in weak inversion for the
whole reset, so the pair draws gate current from det and ref, and the level
it starts from is set by the last decision. A follower on the tail, tried
earlier, has the same weak-inversion tail-off.

Both tails are now held at vrst while clkc is low, which keeps the pairs off
(switches 1/0.13 and 0.5/0.13 um). After this change det minus ref at the
compare spread over 30 uV across the staircase, against 455 uV before.
Holding the tails at vdd did the same for det and ref, but the tails then
fall 0.7 V at each compare, and the systematic offset rose from 26 to 45 mV.
It also left the staircase crossing four times. vcal worked as well as vrst
in one run, but vcal is the offset pair's reference, and vrst is only
sampled while the reset is closed, so its ripple is common to det and ref.

The scatter that remained was numerical. With the bias line held by an ideal
source, the staircase still read some levels both ways at reltol 1e-4 with
trtol 20. It crossed exactly once at trtol 1 and at reltol 1e-5, and at
trtol 1 it also crossed once with the bias line free. At the default
tolerance with trtol 1, isolated decisions up to 0.7 mV from the balance
still went the wrong way. The offset, wake, threshold and delay decks
therefore compare near the balance at reltol 1e-4 and trtol 1 (the
co-simulated sequencer holds trtol at 1 where it runs). The offset, wake and threshold decks take the
50 % point as the mean of the staircase's S-curve, from the count of levels
read low, and print the number of crossings beside it.

Kick per farad on det and ref
-----------------------------

The fall of the tail at each compare couples about the same charge into det
(32 fF with its wiring) and ref (122 fF) through the pair, so det moved about
four times as far and the pair saw +26 to +33 mV of systematic offset at typ
with 30 fF. A cap_cmim of 7 fF from the tail to ref now gives ref four times
that charge. The raw offset at typ with 30 fF went from 33.5 to -3.5 mV
(offset deck up to the end of the search), and the first valid of the stream
at typ from cycle 157 to cycle 92 or 93. 6 fF gave +0.2 mV and 12 fF gave
-27.9 mV, so the match rests on the ratio of this capacitor to the pair's own
coupling, and at 20 and 40 fF the offset is no longer zero.

A second capacitor, 13.5 fF from din to ref with a matching one on dip, was
tried first for the Di fall. It moved the raw offset by only 6 mV, and it fed
din's fall back onto ref, which slowed the compare. It was taken out again.

Solver stalled in the offset deck
---------------------------------

With the tails held at vrst, the offset deck took 20 minutes at typ instead
of 4. From the start of COARSE, KLU needed 15 to 35 Newton iterations a time
point, where the default sparse solver needed 4 in the same window. The deck
no longer asks for KLU.

Threshold bench wrong at the default tolerance
----------------------------------------------

With the tail held and matched, the threshold deck at typ read no hit up to
700 e at 40 fF, and at 20 fF some levels far above the threshold read no hit.
At 40 fF det minus ref before the compare was -10.17 mV at the balance in
FINE, -8.42 mV in empty RUN cycles (the step), and -11.77 mV in the 1000 e
cycles, which still read no hit. The hold stayed within 0.01 mV, and the Di
nodes of the 1000 e cycle parted no further than those of an empty one. The
same deck at reltol 1e-4 gave one crossing at 512.5 e. The decisions were
wrong in the simulation, not in the circuit. The threshold deck then ran its
staircase at reltol 1e-4 from cycle 144, and the stream kept the default
tolerance. Both have since moved further, as the two notes below say.

FINE settled off at the default tolerance
-----------------------------------------

With the comparator as taken, the offset residual over 25 samples had a mean
of +0.44 mV, and at typ with no mismatch the staircase read +0.55 mV. The
hold was flat over the staircase, and a staircase with a forced decision of
each sign before every level moved the balance by only 0.2 mV, so neither the
hold nor the previous decision explained it. Runs of the offset deck at typ
(``signoff sim``, no mismatch) gave these residuals:

.. list-table::
   :header-rows: 1

   * - Change
     - Residual
   * - none (FINE at the default tolerance)
     - +0.55 mV
   * - vcal fed through 1 ohm instead of 1 kohm
     - -0.05 mV
   * - vcal with 100 pF instead of 10 pF
     - +0.55 mV
   * - 2 pF on vcal inside the comparator
     - +0.25 mV
   * - FINE at reltol 1e-4
     - +0.05 mV

Small changes that moved no figure by design moved the residual, so the FINE
decisions were wrong in the simulation. At the default tolerance FINE settled
the hold 1.4 mV low. It is the fault noted above for the first offset deck,
which came back when the calibration was moved to the default tolerance to
save time. The offset, wake and threshold decks now run FINE at reltol 1e-4.
With this, the offset deck at typ read -0.05 mV, the wake deck at fast_hot
-0.05 mV where its staircase found no crossing before, and the threshold deck
at typ 512.5 e at 20 and 40 fF with one crossing each, where it found none
before (``signoff sim`` runs). In the sign-off run that followed, the 28 offset
samples with a figure have a sigma of 0.12 mV (0.47 mV before), the 17 wake
samples with a figure 0.095 mV (0.55 mV before), and the threshold lies
within 437.5 to 562.5 e at all ten points with one crossing each. It costs
about 15 % more time in the offset deck and 30 % in the threshold deck.

Hit missed at typ at the default tolerance
------------------------------------------

Once the preset switch's well was moved to vcal, the stream at typ missed the
1000 e hit of stream cycle 65, whose pulse ends 0.15 ns before the compare.
The same deck gave 100 of 100 with the well at vdd, and also with the well at
vcal once the stream ran at reltol 1e-4 from cycle 124 (``signoff sim`` at
typ). The input at that compare was about 2 mV from the balance, within the
error seen at the default tolerance before. The stream deck now runs its
stream at reltol 1e-4.

Wake sample hung after a broken run
-----------------------------------

In the CI run, wake sample 16 at fast_hot stopped with "timestep too small"
at 500 ns. The deck's ``resume`` then started the transient again, the
co-simulated sequencer came up with no ports ("mismatched XSPICE/co-simulator
input counts: 4/0") and the run hung for about 17 minutes until it was
stopped. The deck now checks that the first part reached its stop and quits
with a non-zero code if not, so such a sample fails at once. The abort itself
is not mended. In the CI run that reported it, it also stopped one wake run
at slow_cold (369 ns) and five offset samples at typ. In the present run it
stops offset sample 24 at 137 ns, which gives no figure.

With the present comparator the nominal wake run at fast_hot stopped at
256 ns with no node named. abstol 1e-11, a co-simulation delay of 140 ps and
input thresholds with hysteresis on the sequencer's bridge each let the run
pass that point, so the stop comes from where an event of the co-simulation
meets an analog edge. The wake deck now sets abstol 1e-11. The bridge was left
as it was, because a level between its thresholds reaches Icarus as x, and a
0-to-x change is a clock edge there.

The stream at slow_hot stopped the same way at 361 ns. abstol 1e-11, a
co-simulation delay of 140 ps and reltol 8e-4 each let it run through with
100 of 100 (ngspice on a copy of that corner's run folder). The stream deck now sets
abstol 1e-11 like the wake deck.

CPU time of the whole run
-------------------------

The CI run of the comparator with held tails took about 354 CPU minutes,
against 200. At typ the offset deck spends 178 of its 192 seconds loading
the devices (the kit's PSP model through OSDI), at 0.84 ms a Newton
iteration for 818 equations, with 40,666 accepted and 17,185 rejected time
points over 206 cycles. The time therefore follows the number of cycles and
the time points a cycle needs, and the mismatch samples (30 offset, 20 wake)
hold most of it. Attempts:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - trtol 7 and 3 in the offset deck
     - stopped at 69 and 325 ns with a time step too small on vrst
   * - chgtol 1e-13 in the offset deck
     - half the iterations, but the raw offset moved from -3.0 to +3.3 mV
   * - maxord 3
     - the same iterations and time points
   * - TMAX 10 ns over the wake's power-down
     - stopped at 10.6 us, where the clock starts again
   * - power-down at 560 ns instead of 800 ns in the wake deck
     - 5.3 instead of 6.6 minutes at fast_hot with the same figures, but 7 of
       the first 15 mismatch samples at fast_hot had not finished their cold
       start when en fell (taken back)
   * - stream and threshold from cycle 126 instead of 146
     - valid at cycle 111 at slow_hot, the latest corner (kept)
   * - COARSE of 64 cycles instead of 96 in the offset deck
     - the same residual at typ, but three samples with raw offsets of -40
       to -50 mV ran out of COARSE and two near +36 mV ended outside the
       staircase (taken back)

The mismatch samples also need more cycles than the nominal runs. The raw
offset has a sigma of about 25 mV at typ, and with 96 cycles of COARSE one
sample (-49.5 mV) ran out of COARSE in the offset deck. With 128 cycles and
abstol 1e-11, that sample and the one that stopped at 137 ns with a time step
too small gave -0.05 and +0.05 mV (ngspice on copies of their run folders),
but abstol 1e-11 moved such a stop to sample 12, so the deck keeps 96 cycles
and the default abstol. At fast_hot two wake samples still had valid low when
en fell at 800.5 ns, 692 ns after it rose, so their cold starts need more than
about 110 cycles of COARSE. A wake deck that takes en low a fixed time after
valid rises is the next step.

FINE at reltol 1e-4, which the figures need, cost more than the kept cuts
saved, and with the stream at reltol 1e-4 as well the CI run of 7d46b35 took
about 534 CPU minutes (wake 232, offset 128, threshold 98). The budget cannot be met with 50 whole-pixel mismatch runs of some
200 cycles each at this cost a time point, and the row stays open.


The calibration work of the second comparator cut cycles and moved the tight
tolerance to where a compare lies near the balance. Each step was measured on
one bench at one corner (user time of ``signoff sim``):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - COARSE ends on the confirmed sign change, and the offset and wake
       decks follow it instead of a fixed 96 cycles
     - COARSE of 8 to 42 cycles in the offset deck at typ (was 96)
   * - offset deck from bench sources at trtol 7 to RUN, with a 9-bit
       search and a 9-level staircase, against the co-simulated sequencer at
       trtol 1
     - 76 s against 122 s for sample 1 at typ, unloaded (was about 200 s)
   * - wake deck with en low one cycle after valid and the clock stopped at
       its source
     - about 3.3 CPU minutes nominal at fast_hot (was 7.5 to 9), then 4.8
       once the cold start's RUN cycles and the wake ran at reltol 1e-4 to
       mend a stopped sample and a repeated calibration
   * - whole-pixel decks switch reltol where the sequencer's modes change,
       1e-4 only over FINE and the staircase or stream; threshold staircase
       of 9 levels over the 400 to 600 e row
     - threshold 4.3 to 7.7 CPU minutes a run (was 8.9); stream unchanged at
       8 to 10, because the stream itself stays at 1e-4
   * - reltol 3e-4 over FINE and the staircase
     - 40 % less time, but one level's read changed at slow_hot with 20 fF
       (taken back)
   * - stream at the default tolerance
     - the same hits at three corners, but the power moved by 0.8 % (taken
       back)
   * - trtol 20 over the offset deck's search and COARSE
     - COARSE took another path and the run cost 108 s against 86 s (taken
       back)

FINE's 48 cycles and the staircases run at reltol 1e-4, where a cycle of the
whole pixel costs 2.2 to 2.7 s against 1.1 to 1.5 s at the default, so FINE
and the staircase alone take about 220 s of a threshold run at slow_cold.
The CI run of adf0b89 took about 370 CPU minutes by the README's table, against 472 before this work and 200 allowed. The wake samples hold the largest share, so the row stays open with these attempts recorded.

Second comparator
-----------------

The comparator was reworked for noise. With the Di precharge term added to
the comparator noise bench, the first comparator gave 604.6 to 967.7 uV
(fast_hot worst), with the latch at 79 to 85 % of the noise power, because it
parted when the Di nodes had fallen only 0.35 V, at a pre-amplifier gain of
1.6 to 2.0. The reworked comparator has a 6/0.13 um input pair, an 8/0.5 um
offset pair, 63 fF of cap_cmim on each Di node, 4 um latch input devices
against a 4 um latch tail, and 13 fF of kick match. Its latch parts 0.43 to
0.69 V down, at a gain of 2.7 to 3.2. Each design below was screened with
``signoff sim`` on the schematic (comparator_noise and delay, and the
whole-pixel benches where named). Attempts 1, 2, 3 and 5 were run before the Di
precharge term joined the bench, so their figures lack it, about 10 % of the
total.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Noise at typ, slow_hot, fast_hot
     - Delay at 1 mV, slow corners
     - Outcome
   * - 1. Di 216 fF, tail and offset tail doubled, 4 um pair, 2 um latch tail
     - 432, 594, 424 uV
     - 1.33 ns at slow_hot
     - too slow, latch still 80 % of the power
   * - 2. Latch tail from two PMOS gated by the Di nodes, which removes the
       crowbar and holds the latch until the Di nodes fall
     - 258, 363, 327 uV (best of eight sizings)
     - 1.10 ns at slow_hot, 1.41 ns at slow_cold
     - too slow at slow_cold, where the PMOS threshold keeps the latch off
       until the Di nodes are 0.55 V down; at 1.08 V that is past the pair's
       saturation
   * - 3. 6 to 12 um latch input devices and a latch twice or four times as
       wide
     - 320 to 477 uV
     - no value at slow_hot (the 0.25 mV compare)
     - too slow
   * - 4. 8 um latch tail and 6 um latch input devices
     - 329, 420, 414 uV (with the Di term)
     - 1.03 ns
     - stream at typ 298.1 uW against 300 uW, see the crowbar note
   * - 5. Attempt 4 with 80 fF on Di and 1.25 times the tail, or with 8 um
       latch input devices
     - 386 and 382 uV at slow_hot
     - 1.03 ns at slow_hot
     - 3 to 4 % for more power, not taken
   * - Taken: 4 um latch tail and input devices, 13 fF kick match
     - 336, 442, 434 uV (300 at fast_cold, 336 at slow_cold)
     - 1.039 ns at slow_hot, 1.047 ns at slow_cold
     - see the results table in the README

The row stays open. The noise power of a comparator falls as 1/k when every
current and capacitance in it is scaled by k at the same voltages, because
the noise currents add in power and the signal currents add in amplitude,
while the timing stays the same. The taken design needs k = (441.5/250)^2 =
3.1 at slow_hot for 250 uV. The comparator draws 134.5 uW at typ (stream in
the CI run of 0917c9c), so k = 3.1 would cost about 420 uW, above the 300 uW
of the whole pixel.
With the second comparator the raw offset fell from 25 to 7.6 mV sigma, and
every offset sample ended COARSE within the offset deck's cycles (CI run of
0917c9c). A
longer integration at slow_hot is no way out either, because the delay there
is 1.039 ns against the 1.1 ns that leaves room for extraction. Meeting
250 uV at every corner needs a different pre-amplifier, for example one
whose gm/Id rises during the integration, and a latch whose input stage
integrates on its own capacitance.

Total noise and the input pair's width
--------------------------------------

The noise model now measures each device's share of the capacitance on det
and runs the model again for input pairs of 3 to 24 um with the tail
current unchanged. At 125 C and 30 fF on the taken design:

.. list-table::
   :header-rows: 1

   * - Pair width
     - C_reset
     - Comparator
     - Total at slow_hot
     - Total at typ
     - Total at fast_hot
   * - 3 um
     - 37.09 fF
     - 495.5 uV
     - 151.7 e
     - 158.5 e
     - 161.0 e
   * - 6 um (taken)
     - 39.95 fF
     - 441.5 uV
     - 150.6 e
     - 148.4 e
     - 151.4 e
   * - 9 um
     - 42.81 fF
     - 405.3 uV
     - 151.6 e
     - 146.1 e
     - 151.2 e
   * - 12 um
     - 45.66 fF
     - 379.2 uV
     - 153.7 e
     - 144.0 e
     - 153.1 e
   * - 24 um
     - 57.03 fF
     - 323.6 uV
     - 167.0 e
     - 163.7 e
     - 164.4 e

C_reset and the comparator are the slow_hot figures. The optimum is flat
between 6 and 9 um, and 6 um is the fewest electrons at slow_hot, the worst
corner. At 6 um det carries 9.95 fF of its own: the input pair 5.75 fF, the
det switch 1.70 fF, the MOS capacitor 0.50 fF and the wire estimate 2.0 fF
(``signoff sim`` noise_model at slow_hot and 125 C). The reset terms alone
are 92.5 and 45.7 e, which leaves the comparator 45 e of the 110 e, about
180 uV at 39.8 fF. That is 2.4 times less noise power than the taken
comparator gives, so the row stays open with the same argument as the
comparator row. Each attempt in the table above moved the total with the
comparator: the first comparator gave 231.4 to 250.5 e, attempt 4 about
149 e, and the taken design 148.4 to 151.4 e.

Latch crowbar current
---------------------

Attempt 4 above raised the stream's power at typ from 250.5 to 298.1 uW, of
which 41 uW was in the core. The clocked latch tail turns on at the rising
edge while the latch input devices, held on by the Di nodes, still pull the
latch nodes low, so the two fight until the latch parts. In the delay
bench's fixture at typ (core, phase generator, output latch and reset pairs,
40 to 60 ns) the supply gave 216.6 uW with the first comparator, 258.0 uW
with the 8 um tail and 6 um inputs, and 232.3 uW with both at 4 um. The
taken design has both at 4 um, and the stream at typ gave 271.7 uW with the
core at 145.9 uW (``signoff sim`` stream at typ).

Calibration outran the threshold staircase
------------------------------------------

With 14 fF of kick match the balance at slow_hot with 40 fF moved far enough
that COARSE ended late, valid rose at cycle 143, and the threshold deck's
staircase, which starts at cycle 126, read seven levels before it. The deck
gave no figure. 13 fF moved valid to cycle 133, still too late, and 10.5 fF
to cycle 110 with a threshold of 412.5 e, but with 10.5 or 12 fF the delay
bench's 0.25 mV compare went the wrong way at a slow corner. The kick match
is 13 fF, which gave valid at cycle 133 at slow_hot and 134 at slow_cold
with 40 fF, and at cycle 93 at slow_hot with 20 fF. The threshold deck's
staircase now starts at cycle 150. The stream, at 30 fF, still starts at
cycle 126. It gave 100 of 100 at slow_cold with 13 fF and at typ with
14 fF.

Silent comparator without tail current
--------------------------------------

With the tail bias shorted after valid had risen, the comparator never
decided, the reset never closed, and hit and valid kept their last values
(tail_short deck on the earlier phase generator: 10 of 10 windows after the
short read as hits with valid high). The phase generator now raises an
undecided flag at each rising edge, which the decision clears. After a
compare without a decision, the falling edge closes the reset, the output
latch is cleared and the sequencer takes valid low and enters STALL. The
reset latch had to become a hand-built gate, because the kit's nand2_1 held
the forced reset closed through every later compare. The same deck now gives
0 of 10 windows with valid high and 0 hits after the short, and the ibias_open
deck ends in HALT with cal_timeout high and valid never high (``signoff sim``
at typ).

Phase generator over its power budget
-------------------------------------

The phase generator drew 93.5 uW at typ against 70 uW. Fixture runs at typ
put about 60 uW of it in driving clkc and the five reset switch gates. The
enable and step latches were removed, because they only timed compares whose
decisions are never used, and the reset driver's series device moved to the
supply side, which gave 88.3 uW with the first comparator. Half-size NMOS in
the clkc driver saved 1.9 uW but made the 0.25 mV decision 75 to 105 ps later
at slow_hot, and was taken back. The second comparator's larger clocked
gates load clkc more, at about 0.36 uW for each femtofarad, and the stream at
typ gave 92.0 uW with it. The budget row is printed and stays missed.

Hit in COARSE ended the search far from the balance
---------------------------------------------------

COARSE used to end after two sign changes of the decision. A lone hit or
noise spike while the hold was still several steps from the balance gives
exactly two changes (a b a), so COARSE ended there and FINE, which moves the
hold about 0.15 to 0.28 mV a cycle, could not make up the rest. Run against
the present sequencer bench's loop model, the previous rule ended COARSE
11.3 mV from the balance after a hit at the third compare. COARSE now ends on
a confirmed sign change, four decisions alternating. The pump steps back after
every decision, so the decision two compares on is taken at the same hold and
repeats a real crossing, while a lone upset reads a b a a. ARM follows FINE
only when its last 16 decisions hold at most 12 of one sign, so hits through
FINE's window start COARSE again.

Offset range short above vcal
-----------------------------

With vcal at 0.80 V the pump lifted the hold only 0.1 to 0.2 V above it at
slow_cold and 1.08 V, so one side of the correction range was short there.
The ``pump_span`` bench sets the hold at levels 20 mV apart and lets the pump
take one COARSE step up and one down at each. The steps keep half their
mid-range size from 0.128 to 0.983 V at slow_cold, 0.139 to 0.953 V at
slow_hot, 0.197 to 1.073 V at typ, 0.214 to 1.079 V at fast_hot and 0.244 to
1.174 V at fast_cold (``signoff sim`` of the bench, one run a corner). vcal
is now 0.56 V, 5 mV above the middle of the slow_cold span.

At that vcal the offset pair needs about 0.45 V of gate-source voltage at
slow_cold. The pair is now 12/0.5 um on 20 times the replica current (was 8/0.5
um on 12 times), with an 8 um switch, so the range below the balance reaches
5.45 sigma of the raw offset at slow_cold: the systematic part is -22.6 mV at
hold = vcal, the raw sigma 7.88 mV over 6 samples, and the hold at the span's
bottom moves the balance to +65.6 mV. Three first tries failed:

* A 16/1 um pair with its tail held at vrst between compares: the tail fell
  through most of the integration, and the range at slow_cold was 20 mV.
* The same tail left floating: its level after the reset followed the last
  decision, and a 0.25 mV compare of the delay bench went wrong at fast_hot.
* A 16/0.5 um pair: its decision-dependent kick on the hold, tied to vcal
  through the preset switch, turned a 0.25 mV compare at slow_cold. 12 um
  passes.

The tail is now preset between compares by an NMOS follower with its gate at
vcal, one threshold below vcal. Its mirror still runs at 0.06 to 0.09 V of
drain voltage at slow_cold, below the 0.117 V that it needs to stay
saturated, so the offset tail's current falls with the hold at the bottom of
the span. A wider pair would free more headroom but kicked the hold, and a
tail on its own low-density bias lowered the saturation voltage only to about
0.09 V. The item stays on the pending list. The wider tail costs noise: the
comparator gives 326 to 465 uV over the corners against 300 to 442 uV before
(``signoff sim`` of comparator_noise, one run a corner), with the offset pair
at 16 to 22 % of the noise power.

Fine pump steps 2 to 1 apart
----------------------------

The fine sink was one 0.5/10 um device on the ibias diode's gate. It carried
twice the fine source's current (202 against 101 nA at typ), because the long
channel's threshold does not follow the 0.5 um diode's over the corners. At
the balance the share of each sign follows the ratio of the two steps, so
FINE's check (at most 12 of 16 of one sign) had little margin. The fine sink
and source are now stacks of 0.5/0.5 um devices, the diodes' own length, and
the sink carries about 20 % more than the source. That offsets the lift of the
steering switches at the fast corners, where vcal at 0.56 V gives the NMOS
switch about 0.45 V of overdrive and the PMOS about 0.2 V (doubling the PMOS
switches made the lift worse). With det held 60 mV either side for 28 cycles
the fine steps are 0.061/0.074 mV (up/down) at slow_cold, 0.091/0.093 mV at
typ and 0.140/0.119 mV at fast_hot, within 23 % at every corner.

FINE check failed after a COARSE at the default tolerance
---------------------------------------------------------

With FINE at 40 cycles, the threshold deck at slow_hot with 40 fF and at
fast_hot with 20 fF failed FINE's check and ran COARSE again (valid at cycle
170 and 146), and one wake sample of 20 at fast_hot did so too (valid 424 ns
after en). COARSE ran at the default tolerance, where the balance lies up to
4.2 mV of hold away from the balance at reltol 1e-4, and 24 cycles of fine
steps of 0.06 to 0.14 mV could not cross that before the check window. FINE
now lasts 48 cycles, so its first 32 take the hold across a whole coarse step
at the smallest fine step. The wake deck runs at reltol 1e-4 from the wake
onward, and the threshold deck's staircase starts late enough to follow one
retry.

Staircase levels summed by compose
----------------------------------

``compose v values -0.4m -0.2m 0 ...`` reads the negative numbers as one sum,
so the offset deck's first staircase level was -0.75 mV followed by 0, and
one sample read -0.375 mV. The levels are now set one by one.

Pump-step averages started from 0, 1, 2 and 3
---------------------------------------------

``let sums = vector(4)`` holds 0, 1, 2, 3, not zeros, so the offset deck's
average pump steps were biased. The sums now start from ``0*vector(4)``, and
the fine steps in the loop read about 0.09 to 0.14 mV of hold, not 0.2.

Time step too small in the cold start's RUN cycles
--------------------------------------------------

Wake sample 8 of 20 at fast_hot stopped with a time step too small at 424 ns,
in a RUN cycle of the cold start at reltol 1e-3. Every such stop seen, in CI
and here, fell in a default-tolerance stretch of the cold start. The wake
deck now runs the cold start's RUN cycles at reltol 1e-4, and sample 8 then
gives a figure. Samples 1 and 13, which stopped in the CI run of 0917c9c,
give figures with the shorter cold start of the confirmed COARSE end.

Stream power moved with the tolerance
-------------------------------------

With the stream at the default tolerance the hits read the same at slow_hot,
fast_hot and typ (100 of 100), but the power at typ read 264.1 uW against
266.1 uW at reltol 1e-4, and the comparator's 132.4 against 134.4 uW. The
stream stays at reltol 1e-4, which costs about 3.5 CPU minutes a run.

Droop read after a short COARSE
-------------------------------

With COARSE in the droop deck shortened from 80 to 56 cycles, the droop read
35 % higher. The hold does not settle straight after the pump stops, so the
droop deck keeps 80 cycles of COARSE before RUN.

Drawn core
----------

The core is drawn by ``layout/core.py`` from the kit's PCells, with the
comparator, the offset pump and the bias as their own routines, and checked
with the kit's KLayout DRC deck and Magic and netgen LVS through signoff. The
failures below were met on the way to a clean core.

Comparator ammeter refused by LVS
---------------------------------

The core's schematic held a 0 V source in series with the comparator's supply,
so that the stream could meter the comparator apart from the pump and bias.
LVS refuses ideal elements, and a drawn wire has no such source. The core now
has its own supply pin for the comparator (vdd_comparator), and the ammeter
sits in the pixel beside the other blocks' ammeters.

rppd bends multiply the length
------------------------------

The kit's rppd PCell with b = 11 and l = 236 um drew twelve segments of
236 um each, a 237 um tall cell of about twelve times the resistance. The
tail reference resistor is now four straight 59 um PCells in series, joined
by Metal1 at alternate ends, which LVS merges into the schematic's one 236 um
device.

Metal1 area on narrow drains
----------------------------

The first bias block had two Metal1 minimum-area errors (M1.d, 0.09 um2) on
the drains of the 0.3 um wide off switches, where the via landing and the
0.3 um strip together cover less than 0.09 um2. The drain landings of every
drawn device are now 0.32 um wide.

Metal3 risers too close
-----------------------

The first assembled core had three Metal3 spacing errors (M3.b) where the
bias block's vdd and vss risers ran 0.4 um apart down to the tracks under the
pump. They now run 0.8 um apart, clear of the drain risers beside them.

Comparator drawing
------------------

An early drawing of the comparator had 18 Metal1 minimum-area errors on via
landings and two Metal3 spacing errors between risers (DRC of the comparator
alone). Both were mended in the drawing before its first clean run. To draw the input
pair as two halves in a common centroid, XM1 and XM2 now have four fingers
(same 6 um), and the Di capacitors are two 4.57 um units a side, about
64.1 fF a side by the kit's area and perimeter terms against 64.0 fF for the
former single 6.48 um square.

Hold capacitor's inner node gone after extraction
-------------------------------------------------

The delay, offset, droop and pump_span decks started the hold at vcal with an
initial condition on the kit capacitor's inner node, because the transient
ran with uic. The extracted netlist numbers its devices anew, so that node no
longer exists, ngspice ignored the condition, and the hold started at 0 V. In
the delay run at typ the hold was still settling through the preset switch
during the search, and the 0.25 mV compare then went the wrong way. These
decks now start from an operating point, taken at zero supply because the
supplies ramp from 0 V, which carries the hold's level to the inner node.
Probes of the comparator's inner nets now use the extracted names (xcomp_dip
for the schematic's xcomp.dip).

Fine down step tripled by the drawn decode column
-------------------------------------------------

In the first offset runs on the extracted core at typ, the fine down step read
0.27 mV against 0.078 mV on the schematic, and at 20 fF FINE stayed unbalanced
through three retries and ended in HALT. The steering switches' kicks on the
sink node dns only cancel when dn and dnb couple to it alike, and the long
dns column on Metal4 ran 2 um beside the dnb column, 0.93 fF against 0.28 fF
from dn. A vss column now runs between them, and the couplings read 0.17 and
0.27 fF.

Fine pump held off by its parked drain
--------------------------------------

With the vss shield in place, FINE still stayed unbalanced at typ with 40 fF
on the extracted core and ended in HALT (offset deck at typ). A printout of
every FINE cycle showed 48 decisions of one sign while the hold fell by only
0.02 mV a cycle. Between pulses each fine source is parked at vcal, and at
each pulse its drain node shares its charge with the hold. The error per pulse
is that node's capacitance times (vcal - vhold) over 3 pF, which at 15 mV from
vcal took about 0.07 mV from a 0.09 mV step. The drawn sink node carried about
6 fF, four times the schematic's junctions. The steering pairs now sit just
above the mirror rows, which cuts the wiring on the two nodes from 4.6 and
3.0 fF to 2.9 and 1.7 fF, and the fine stacks are two devices instead of five,
so the fine steps are about 0.23 to 0.29 mV at typ (offset deck, both C_D).
FINE then balanced at both C_D with no retry.

Delay search stuck at the edge of its half
------------------------------------------

At fast_hot on the extracted core, the delay deck's search read its first
compare after BIAS the wrong way, so every later step read the other sign and
the balance came out at 0 mV, the edge of the first half. The 0.25 mV compares
then went the wrong way and the run gave no figure. A second pass of eight
steps now searches 2 mV either side of the first pass, and fast_hot gives
0.586 ns (signoff sim at fast_hot). At slow_cold a 0.25 mV compare after one
of the other sign still goes the wrong way with the second pass. Its cause is
not traced, and the row is on the pending list.

Compare on the balance decided after the falling edge
-----------------------------------------------------

A compare on the balance at slow_cold could decide after the falling clock
edge. The comparator's time-out (a NOR of the Di nodes through two stacked
0.5/0.5 um PMOS, two inverters and a tip device on ln) acted too late, the
phase generator's undecided flag was still high at the falling edge, and the
sequencer entered STALL, which ends a threshold staircase without a figure.
The timeout bench shows it on the extracted core before the change: at
slow_cold its slowest test compare decided 1.76 ns after the clock pin, and
one test compare left the flag high at the falling edge.

The same compares showed why the threshold at slow_cold followed the cycles
before it. The decision stopped the comparator only 0.42 ns later, because one
1 um PMOS raised the input of the comparator clock's inv_8, and it closed the
reset 0.26 ns later. The Di nodes fell to ground in every compare, and the
precharge kick (about 150 mV on det at 30 fF) decayed with a time constant of
0.17 to 0.22 ns through the 2 um det switch. After a decision at 1.4 ns the
reset had 0.4 ns left, and det minus ref was 13.6 mV off when it opened (delay
deck with a 40-step search, extracted core, slow_cold). After ordinary
decisions between 0.78 and 1.1 ns it still moved by up to 0.5 mV.

These changes went in. Each was first measured on the timeout bench at
slow_cold with 40 fF, with the changed devices edited into the extracted
netlist, and the layout followed. The memory figures below are the change of
det minus ref, each from its reset level, between the slowest test compares
(1.16 to 1.2 ns after the clock pin, decided by the latch itself) and the
conditioning compare after them.

1. The stop path. The PMOS that raises the inv_8 input is 4 um, the reset
   latch's pull-up is 3 um and the closing stack is 8 um. The comparator then
   stops and the reset closes about 0.2 ns after the decision. With this
   alone the delay deck's ordinary compares moved det minus ref by up to
   0.15 mV, and on the timeout bench a compare on the balance decided at
   1.55 ns and moved it by 0.7 mV.
2. The time-out. The NOR's PMOS are 1/0.25 um and the tip device is
   0.5/0.5 um. With 0.5/0.25 um PMOS the NOR's output reached half the supply
   only 1.5 ns after the clock pin at slow_cold, 0.35 ns after both Di nodes
   were below 0.2 V, so the time-out could not act before the latch decided
   on its own. At 1 um it reaches half the supply about 0.2 ns earlier, and a compare that raced it moved det minus ref by 0.08 mV
   instead of 0.34 mV. 0.5/0.13 um PMOS did not fit the NOR's pitch in the
   drawing, and a narrower NMOS in the NOR changed nothing.
3. The reset switches are 4 um, with four copies on ref. With the 2 um tail
   preset the memory was 0.25 mV. Six-micron switches gave 0.38 mV and three
   copies on ref 0.52 mV. With 2 um switches and the 4 um tail preset of
   step 4 it was 0.5 mV.
4. The tail preset is 4 um. The tail's rise couples into det through the pair
   and into ref through the kick match, so its preset sets what is left when
   the reset opens. The memory fell from 0.25 to 0.045 mV at 4 um, and to
   0.06 mV at 6 um.

Closing the reset directly from the comparator outputs, beside the reset
latch, was tried and taken out again. In a compare near the balance both
outputs can rise part way, so that stack can conduct while det is still
being read. The memory rose to 0.39 mV, and to 1.1 mV after the slowest
compare.

Compares that decide 1.2 to 1.3 ns after the clock pin at slow_cold still
move det minus ref by 0.05 to 0.08 mV.

Once det's level followed vrst in the bench (see the next entry), the search
came closer to the balance, and at slow_cold a test compare decided 1.70 ns
after the clock pin with the tip on the latch. The cause is the latch itself.
On the balance at 1.08 V and -40 C its nodes sit near 0.52 V, where both its
NMOS and PMOS run about 2.5 uA below threshold (a dc run of a 2/4 um
self-biased pair at ss: gm/Id about 26 per volt), and it regenerates with a
time constant of about 0.2 ns. A tip on the latch adds no gain, so it only
moves the balance, and the compares that the search finds near the new one
are as slow. Sixteen variants were run on the timeout deck at slow_cold with
40 fF, with the devices edited into the extracted netlist:

1. 1.2 um buffer devices, a 2/0.13 um NOR and 1/0.13 or 1/0.5 um tip devices,
   alone or together (five runs): slowest compare 1.65 to 1.85 ns, three with
   the undecided flag high at the falling edge.
2. A PMOS tip on lp gated by outn, 1 and 2 um, one with a 0.5 um NOR NMOS
   (three runs): 1.75 to 1.88 ns.
3. A 1 or 2 um tip on ln driven straight from the NOR (three runs): 1.62 to
   1.91 ns, and the 2 um tip fought decided latches.
4. Tips on ln gated by the inverse of outn, or by lnb with a faster NOR
   (five runs): 1.49 to 1.69 ns.

The time-out now drives the output stage. A 2 um device gated by the NOR's
output pulls lpb low, so outp rises in two fast edges whatever the latch
does, and a 1 um device gated by lnb cuts it off once ln has begun to rise.
The NOR's NMOS are 0.3 um, so its output leaves ground while the Di nodes are
still falling. The NOR's PMOS set the time of the force against the power:

============================  ==================  ============  ==============  ===========
NOR PMOS and NMOS             Slowest compare,    Flag margin   Memory, 40 fF   Power, typ
                              slow_cold
============================  ==================  ============  ==============  ===========
2/0.13 and 0.5/0.13 um        1.28 to 1.34 ns     0.42 ns       0.31 mV         300.1 uW
2/0.13 and 0.3/0.13 um        1.28 to 1.33 ns     0.44 ns       0.38 mV         299.8 uW
1/0.13 and 0.5/0.13 um        1.39 to 1.45 ns     0.31 ns       1.91 mV         298.8 uW
1/0.13 and 0.3/0.13 um        1.39 to 1.44 ns     0.31 ns       2.0 mV          298.6 uW
============================  ==================  ============  ==============  ===========

The figures are from signoff sim timeout at slow_cold with 20, 30 and 40 fF
and signoff sim stream at typ, each on the redrawn and extracted core; the
first line's power is from the CI run of 462b7c4. The last line went in,
because the active power row leaves no room. Its slowest compare at slow_hot
decides 1.20 to 1.22 ns after the clock pin, with the flag low 0.53 ns before
the falling edge. The loads on lpb and lnb cost about 10 to 15 ps of delay at
1 mV (signoff sim delay at the slow corners).

Where the latch resolves toward outn after the force, both outputs rise.
The output latch takes the later one, so the decision is still one of the
two answers to a compare on the balance, but the latch's late swing meets the
closing reset, and det minus ref after it differs from a decided compare by
2.0 mV at slow_cold and 0.18 mV at slow_hot, against the 0.05 mV of
timeout_memory. The force with a tip on ln as well gave 0.96 mV. timeout_memory
stays on the pending list.

A dynamic NOR, reset by the latch clock, would draw no crowbar current and
let the wider PMOS back in. It was not tried.

With the force, the stream at slow_cold read 100 of 100, every staircase kept
valid high, and with ibias open valid no longer rose (CI run of 462b7c4,
whose NOR had 2 um PMOS). Why valid rose with ibias open in the tip circuit
was not traced. The staircase at slow_hot with 20 fF stopped in that run with
a time step too small in the idle RUN cycles at the default tolerance. Those
cycles now run at reltol 1e-4, as in the stream deck, and the staircase there
read 487.5 e (signoff sim threshold on the circuit of 462b7c4).

In the CI run of 1ef76af (the final NOR) the threshold row held at all ten
runs, slow_cold with 40 fF among them, and every staircase kept valid high.
The timeout bench at the four crossings of ``make crossings`` decided every
compare on the balance with the flag low at least 0.84 ns before the falling
edge (the Crossings document gives the runs).

Delay bench read vrst's ripple as input
---------------------------------------

With the faster stop and the 4 um switches, the delay deck at slow_cold and
slow_hot again found its balance about 0.5 mV off, and a 0.25 mV compare
went the wrong way. det reset to a level taken from the ideal side of vrst,
while ref reset to vrst itself, and vrst (1 kohm with 10 pF) moved by 0.2 to
0.4 mV with the last few decisions. In the pixel det and ref share vrst, so
that ripple is common to both. det's level now follows vrst through a
controlled source that draws nothing from it, and both 0.25 mV compares go
the right way at slow_cold and slow_hot (signoff sim delay, extracted core).
The timeout bench takes det's level the same way.

Rows from schematic to extracted
--------------------------------

The table compares the CI run of adf0b89 (schematic) with the CI run of
dedb65c (extracted core). The larger fine step comes from the fix for the
parked drains above, and the extracted wiring adds switching power and slows
the latch.

============================  ===========================  ==============================
Row                           Schematic                    Extracted core
============================  ===========================  ==============================
Hit stream, every corner      100 of 100                   100 of 100
Threshold                     437.5 to 587.5 e             fails at slow_cold with 40 fF,
                                                           where other runs of this
                                                           circuit stalled and this
                                                           run's staircase met no
                                                           compare on the balance, and
                                                           above 600 e at slow_cold and
                                                           slow_hot with 20 fF; 437.5 to
                                                           587.5 e over the eight runs
                                                           with a figure, the slow_cold
                                                           40 fF one among them (per-run
                                                           figures not kept)
Delay at 1 mV                 0.508 to 1.048 ns            0.556 to 1.127 ns, no figure at
                                                           slow_cold
Residual offset               0.044 mV sigma               0.093 mV sigma
Wake offset                   0.047 mV sigma               0.127 mV sigma
Comparator noise              326 to 465 uV                338 to 503 uV
Total noise                   151.1 to 156.9 e             166.3 to 170.0 e
Active power                  271.1 uW                     290.0 uW, without the
                                                           sequencer's flip-flops
Longest RUN time              46.2 us                      34.7 us
vcal from the span's middle   5.1 mV                       18.8 mV
ibias open, cal_timeout       5 of 5 edges                 0 of 5 edges
============================  ===========================  ==============================

Threshold at 20 fF, attempts so far
-----------------------------------

The threshold at the slow corners with 20 fF went above 600 e on the
extracted core. These attempts were made on the fine pump, which sets the
residual that the threshold carries:

1. A vss shield between the dns and dnb columns equalised the switch kicks
   (fine steps 0.091 and 0.088 mV at 20 fF, typ), but FINE still ended in
   HALT at 40 fF.
2. The steering pairs were moved beside the mirror rows, which cut the sink
   node's wiring from 4.6 to 2.9 fF, still not enough at 40 fF.
3. Fine stacks of two devices balance FINE at both C_D and over 30 samples,
   but their 0.23 to 0.29 mV step widens the threshold's spread at 20 fF.

The next attempt is to park the fine sources at a follower of vhold instead
of vcal, so that the parked drains share no charge with the hold and the fine
step can return to about 0.09 mV.

Threshold moved with the end of FINE's dither
---------------------------------------------

At fast_cold with 40 fF the threshold read just above 600 e in some runs and
about 560 e in others. The threshold step alone gives about 550 e there, and
FINE ends at whatever point of its dither its 48th decision leaves. The fine
pump steps the hold by 0.19 to 0.28 mV each way (offset deck at typ, two
samples), and over the wakes below the threshold spread over 467.5 to
617.5 e, more than the room between the step and 600 e.

The threshold_wakes deck shows it: one run takes en low and high again after
each staircase, so each wake's FINE ends at another point, and reads the
threshold after empty cycles at each wake. On the circuit of 1ef76af at
fast_cold with 40 fF, a first version of the deck (levels 520 to 650 e in
5 e steps, three wakes) read 577.5 and 617.5 e and no figure at the third
wake, whose threshold lay below 520 e. With levels from 450 e it read 572.5,
467.5 and 572.5 e. The deck as committed (three wakes, 450 to 650 e in 10 e
steps, en low for 4 and 9 cycles between them) read 575, 465 and 565 e on
that sequencer, within the row: its wakes did not end FINE at the top of the
dither, so the committed row does not fail on the circuit before the fix,
and only its first version did. A four-wake version ran past the bench's
40 minutes at fast_cold.

Fix: FINE now ends on the first decision from its 48th on that reads no hit,
waiting up to eight decisions, and a longer run of hits counts as a failed
check. After a no-hit decision the pump has stepped toward the hit side, so
the hold ends in the same half of its dither at every wake, and the end point
spans half the step. The half was chosen at typ, where the threshold deck
read 512.5 and 487.5 e at 20 and 40 fF with the no-hit end and 512.5 and
537.5 e with the hit end (signoff sim threshold at typ). The trim code stays
at 8. The offset deck's control block follows the same rule. The sequencer
bench checks the rule at every calibration, with hits at FINE's end and hits
through the whole wait, and ``tests/faults/fine_end_any_sign.patch``, which
ends FINE whatever its last decision read, fails it.

On the changed sequencer the 5 e version with levels from 450 e read 497.5,
527.5 and 477.5 e, the committed deck 505, 525 and 465 e (signoff sim
threshold_wakes at fast_cold, 40 fF), and the threshold deck 487.5 to
512.5 e at all five corners with 20 and 40 fF (signoff sim threshold at each
corner). Over the wakes the highest threshold fell from 575 to 525 e and the
spread from 110 to 60 e; the lowest stayed at 465 e.

