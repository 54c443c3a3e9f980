* Decision latch

.subckt output_latch outp outn clear hit vdd vss

* NOR set-reset latch, holds while both comparator outputs are low
Xset q outp qb vdd vss sg13g2_nor2_1
Xreset qb outn q vdd vss sg13g2_nor2_2

* clear to no hit, after a compare that did not decide and while disabled
* An NMOS beside Xset, rather than a third NOR input, keeps the PMOS stack that
* holds a hit at two devices. It only has to overcome that stack.
XNclear q clear vss vss sg13_lv_nmos w=0.5u l=0.13u

* output driver from qb, one stage behind outn and two behind outp
Xbuf hit qb vdd vss sg13g2_inv_2

.ends output_latch
