* Decision latch

.subckt output_latch outp outn hit vdd vss

* NOR set-reset latch, holds while both comparator outputs are low
Xset q outp qb vdd vss sg13g2_nor2_1
Xreset qb outn q vdd vss sg13g2_nor2_2

* output driver from qb, one stage behind outn and two behind outp
Xbuf hit qb vdd vss sg13g2_inv_2

.ends output_latch
