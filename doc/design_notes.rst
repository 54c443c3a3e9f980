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
or more. The cause of the late valid is not yet traced. These stay open
with their figures. The offset and wake benches, with 30 and 20 mismatch
samples, needed more time than CI allows at the present simulation speed (a
nominal wake run at fast_hot had not finished after 60 minutes), so they run
from ``make long`` outside CI, and their rows stay open until the netlist
simulates faster.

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
