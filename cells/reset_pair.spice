* Reset switches on det and ref

.subckt reset_pair det ref vrst rstb vdd vss

* det switch, about 2 kohm at slow_cold with 0.9 V of gate drive
XPdet det rstb vrst vdd sg13_lv_pmos w=2u l=0.13u

* ref switch, four copies so injection per farad matches det at 30 fF
XPref1 ref rstb vrst vdd sg13_lv_pmos w=2u l=0.13u
XPref2 ref rstb vrst vdd sg13_lv_pmos w=2u l=0.13u
XPref3 ref rstb vrst vdd sg13_lv_pmos w=2u l=0.13u
XPref4 ref rstb vrst vdd sg13_lv_pmos w=2u l=0.13u

* reference node, 120 fF
XCref ref vss cap_cmim w=8.94u l=8.94u

.ends reset_pair
