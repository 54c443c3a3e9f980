* Comparator core with offset loop

.include comparator.spice
.include offset_pump.spice

.subckt core det ref vcal vrst ibias clkc hit pump coarse preset bias_en outp outn vdd_comparator vdd vss

* enable
* kick rises four gate delays after bias_en, once the grounding switches are off.
Xbiasb bias_enb bias_en vdd vss sg13g2_inv_1
Xkick1 kick1 bias_enb vdd vss sg13g2_inv_1
Xkick2 kick2 kick1 vdd vss sg13g2_inv_1
Xkick kick kick2 vdd vss sg13g2_inv_1

* tail reference, (vdd - Vgs of a latch-enable replica) over 120 kohm, about 5 uA
* so the tail current follows the latch-enable swing
XPen rtop bias_enb vdd vdd sg13_lv_pmos w=1u l=0.13u
XRb rtop vbt vss rppd w=0.5u l=236u
XMrep vbt vbt vss vss sg13_lv_nmos w=1u l=0.26u
XNbtoff vbt bias_enb vss vss sg13_lv_nmos w=0.3u l=0.13u

* ibias diode, 2 uA
XNien ibias bias_en vbo vss sg13_lv_nmos w=1u l=0.13u
XMbo vbo vbo vss vss sg13_lv_nmos w=1u l=0.5u
XNbooff vbo bias_enb vss vss sg13_lv_nmos w=0.3u l=0.13u

* wake precharge of vbt and vbo
* The enable edge couples each bias up near its level, and the diode settles
* the rest within a few ns. Charging the tail mirrors from 5 uA and the pump
* mirrors from 2 uA alone would take longer than BIAS.
XCkt kick vbt cap_cmim w=8u l=8u  $ 96 fF on about 0.2 pF of mirror gate, a 0.4 V lift
XCkb kick vbo cap_cmim w=6u l=6u  $ 54 fF on about 0.11 pF of pump mirror gate, a 0.4 V lift

* comparator on its own supply pin, so that its current can be metered apart from the pump and bias
Xcomp det ref vhold vcal vrst clkc outp outn vbt vdd_comparator vss comparator
Xpump vhold vcal hit pump coarse preset vbo vdd vss offset_pump

.ends core
