* Reset switches on det and ref

.subckt reset_pair det ref vrst rstb vdd vss

* det switch
* 4 um, so that the kick of the Di precharge after a late decision settles
* before the reset opens at slow_cold with 40 fF. At 2 um det kept up to 2 mV
* of it, and the compare after a slow one read that as input.
XPdet det rstb vrst vdd sg13_lv_pmos w=4u l=0.13u ng=2

* ref switch, four copies so injection per farad matches det at 30 fF
XPref1 ref rstb vrst vdd sg13_lv_pmos w=4u l=0.13u ng=2
XPref2 ref rstb vrst vdd sg13_lv_pmos w=4u l=0.13u ng=2
XPref3 ref rstb vrst vdd sg13_lv_pmos w=4u l=0.13u ng=2
XPref4 ref rstb vrst vdd sg13_lv_pmos w=4u l=0.13u ng=2

* reference node, 120 fF
XCref ref vss cap_cmim w=8.94u l=8.94u

.ends reset_pair
