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
