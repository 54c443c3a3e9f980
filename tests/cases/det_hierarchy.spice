* Devices on det through three levels

.subckt reset_pair det ref vrst rstb vdd vss
XPdet det rstb vrst vdd sg13_lv_pmos w=2u l=0.13u
XPref ref rstb vrst vdd sg13_lv_pmos w=2u
+ l=0.13u
.ends reset_pair

.subckt clamp node vss
XMd node node vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends clamp

.subckt comparator det ref vhold vcal vss
XM1 dip det tail vss sg13_lv_nmos w=3u l=0.13u $ input pair
XM2 din ref tail vss sg13_lv_nmos w = 3u l=0.13u
XM5 dip vhold otail vss sg13_lv_nmos w=4u l=0.5u ng=2
XM6 din vcal otail vss sg13_lv_nmos w=4u l=0.5u ng=2
XCip dip vss cap_cmim w=9u l=9u
Cgd det dip 0.1f
.ends comparator

.subckt core det ref vhold vcal vss
Xcomp det ref vhold vcal vss comparator
Xclamp1 det vss clamp
Xclamp2 det vss clamp
.ends core

* A second definition is ignored by ngspice, so it must be ignored here too.
.subckt comparator det ref vhold vcal vss
XM1 dip det tail vss sg13_lv_nmos w=30u l=0.13u
XM2 din ref tail vss sg13_lv_nmos w=30u l=0.13u
.ends comparator
