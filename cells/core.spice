* Comparator core with offset loop

.include comparator.spice
.include offset_pump.spice

.subckt core det ref vcal ibias clkc hit pump coarse preset bias_en outp outn vdd vss

* enable
Xbiasb bias_enb bias_en vdd vss sg13g2_inv_1

* tail reference, (vdd - Vgs of a latch-enable replica) over 120 kohm, about 5 uA
* so the tail current follows the latch-enable swing
XPen rtop bias_enb vdd vdd sg13_lv_pmos w=1u l=0.13u
XRb rtop vbt vss rppd w=0.5u l=236u
XMrep vbt vbt vss vss sg13_lv_nmos w=1u l=0.26u
XNbtoff vbt bias_enb vss vss sg13_lv_nmos w=0.3u l=0.13u
XCbt vbt vss cap_cmim w=5u l=5u

* ibias diode, 2 uA
XNien ibias bias_en vbo vss sg13_lv_nmos w=1u l=0.13u
XMbo vbo vbo vss vss sg13_lv_nmos w=1u l=0.5u
XNbooff vbo bias_enb vss vss sg13_lv_nmos w=0.3u l=0.13u
XCbo vbo vss cap_cmim w=5u l=5u

Xcomp det ref vhold vcal clkc outp outn vbt vbo vdd vss comparator
Xpump vhold vcal hit pump coarse preset vbo vdd vss offset_pump

.ends core
