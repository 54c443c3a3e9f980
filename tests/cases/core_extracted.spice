* Flat core in the form that extraction gives, fingers renumbered

.subckt core det ref vhold vcal clkc vdd_comparator vss
X0 xcomp_dip vss cap_cmim l=4.57u w=4.57u
X1 xcomp_din ref xcomp_tail vss sg13_lv_nmos ad=0.285p pd=1.88u as=0.51p ps=3.68u w=1.5u l=0.13u pre_layout=0
X2 xcomp_otail vhold xcomp_dip vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X3 xcomp_dip det xcomp_tail vss sg13_lv_nmos ad=0.285p pd=1.88u as=0.51p ps=3.68u w=1.5u l=0.13u pre_layout=0
X4 xcomp_tail det xcomp_dip vss sg13_lv_nmos ad=0.51p pd=3.68u as=0.285p ps=1.88u w=1.5u l=0.13u pre_layout=0
X5 xcomp_tail ref xcomp_din vss sg13_lv_nmos ad=0.51p pd=3.68u as=0.285p ps=1.88u w=1.5u l=0.13u pre_layout=0
X6 xcomp_din vcal xcomp_otail vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X7 xcomp_dip vhold xcomp_otail vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X8 xcomp_otail vcal xcomp_din vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X9 xcomp_dip clkc vdd_comparator vdd_comparator sg13_lv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X10 xcomp_lp xcomp_dip vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X11 xcomp_tail det vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X12 vss vss vss vss sg13_lv_nmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=0.13u pre_layout=0
X13 xcomp_dip det vss rppd w=0.5u l=2u
X14 ref xcomp_tail cap_cmim l=2.94u w=2.94u
Cw0 det xcomp_dip 3.184e-16
Cw1 ref xcomp_din 4.3785e-16
Cw2 vhold xcomp_dip 5.5907e-16
.ends core
