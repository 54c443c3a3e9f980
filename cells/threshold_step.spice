* Threshold step

.subckt threshold_step det vthr trim3 trim2 trim1 trim0 step_hi str_en vdd vss

* Divide vthr over 120 unit lengths of rppd
* Tap k sits (12 + k) / 120 of vthr below vthr, and code 0 gives the smallest step.
* The top and bottom are single long resistors, whose fewer heads move the tap
* ratios by up to 1.2 % over corners, about 6 e of threshold.
XRtop vthr tap0 vss rppd w=0.5u l=19.2u
XR1 tap0 tap1 vss rppd w=0.5u l=1.6u
XR2 tap1 tap2 vss rppd w=0.5u l=1.6u
XR3 tap2 tap3 vss rppd w=0.5u l=1.6u
XR4 tap3 tap4 vss rppd w=0.5u l=1.6u
XR5 tap4 tap5 vss rppd w=0.5u l=1.6u
XR6 tap5 tap6 vss rppd w=0.5u l=1.6u
XR7 tap6 tap7 vss rppd w=0.5u l=1.6u
XR8 tap7 tap8 vss rppd w=0.5u l=1.6u
XR9 tap8 tap9 vss rppd w=0.5u l=1.6u
XR10 tap9 tap10 vss rppd w=0.5u l=1.6u
XR11 tap10 tap11 vss rppd w=0.5u l=1.6u
XR12 tap11 tap12 vss rppd w=0.5u l=1.6u
XR13 tap12 tap13 vss rppd w=0.5u l=1.6u
XR14 tap13 tap14 vss rppd w=0.5u l=1.6u
XR15 tap14 tap15 vss rppd w=0.5u l=1.6u
XRbottom tap15 foot vss rppd w=0.5u l=148.8u

* Cut the string in power-down
XMfoot foot str_en vss vss sg13_lv_nmos w=2u l=0.13u

* Invert the trim bits
Xtrim_inv0 trim0_n trim0 vdd vss sg13g2_inv_1
Xtrim_inv1 trim1_n trim1 vdd vss sg13g2_inv_1
Xtrim_inv2 trim2_n trim2 vdd vss sg13g2_inv_1
Xtrim_inv3 trim3_n trim3 vdd vss sg13g2_inv_1

* Select one tap
* The taps sit between 0.77 and 0.90 V, where an NMOS pass device has
* little or no overdrive at 1.08 V. The tree uses PMOS pass gates alone.
XMsel0_0a tap0 trim0 mux0_0 vdd sg13_lv_pmos w=2u l=0.13u
XMsel0_0b tap1 trim0_n mux0_0 vdd sg13_lv_pmos w=2u l=0.13u
XMsel0_1a tap2 trim0 mux0_1 vdd sg13_lv_pmos w=2u l=0.13u
XMsel0_1b tap3 trim0_n mux0_1 vdd sg13_lv_pmos w=2u l=0.13u
XMsel0_2a tap4 trim0 mux0_2 vdd sg13_lv_pmos w=2u l=0.13u
XMsel0_2b tap5 trim0_n mux0_2 vdd sg13_lv_pmos w=2u l=0.13u
XMsel0_3a tap6 trim0 mux0_3 vdd sg13_lv_pmos w=2u l=0.13u
XMsel0_3b tap7 trim0_n mux0_3 vdd sg13_lv_pmos w=2u l=0.13u
XMsel0_4a tap8 trim0 mux0_4 vdd sg13_lv_pmos w=2u l=0.13u
XMsel0_4b tap9 trim0_n mux0_4 vdd sg13_lv_pmos w=2u l=0.13u
XMsel0_5a tap10 trim0 mux0_5 vdd sg13_lv_pmos w=2u l=0.13u
XMsel0_5b tap11 trim0_n mux0_5 vdd sg13_lv_pmos w=2u l=0.13u
XMsel0_6a tap12 trim0 mux0_6 vdd sg13_lv_pmos w=2u l=0.13u
XMsel0_6b tap13 trim0_n mux0_6 vdd sg13_lv_pmos w=2u l=0.13u
XMsel0_7a tap14 trim0 mux0_7 vdd sg13_lv_pmos w=2u l=0.13u
XMsel0_7b tap15 trim0_n mux0_7 vdd sg13_lv_pmos w=2u l=0.13u
XMsel1_0a mux0_0 trim1 mux1_0 vdd sg13_lv_pmos w=2u l=0.13u
XMsel1_0b mux0_1 trim1_n mux1_0 vdd sg13_lv_pmos w=2u l=0.13u
XMsel1_1a mux0_2 trim1 mux1_1 vdd sg13_lv_pmos w=2u l=0.13u
XMsel1_1b mux0_3 trim1_n mux1_1 vdd sg13_lv_pmos w=2u l=0.13u
XMsel1_2a mux0_4 trim1 mux1_2 vdd sg13_lv_pmos w=2u l=0.13u
XMsel1_2b mux0_5 trim1_n mux1_2 vdd sg13_lv_pmos w=2u l=0.13u
XMsel1_3a mux0_6 trim1 mux1_3 vdd sg13_lv_pmos w=2u l=0.13u
XMsel1_3b mux0_7 trim1_n mux1_3 vdd sg13_lv_pmos w=2u l=0.13u
XMsel2_0a mux1_0 trim2 mux2_0 vdd sg13_lv_pmos w=2u l=0.13u
XMsel2_0b mux1_1 trim2_n mux2_0 vdd sg13_lv_pmos w=2u l=0.13u
XMsel2_1a mux1_2 trim2 mux2_1 vdd sg13_lv_pmos w=2u l=0.13u
XMsel2_1b mux1_3 trim2_n mux2_1 vdd sg13_lv_pmos w=2u l=0.13u
XMsel3_0a mux2_0 trim3 sel vdd sg13_lv_pmos w=2u l=0.13u
XMsel3_0b mux2_1 trim3_n sel vdd sg13_lv_pmos w=2u l=0.13u

* Hold the selected tap
* The hold capacitor takes the charge that vstep returns at each fall. The
* level at the next reset opening then does not depend on when step_hi fell.
XChold sel vss cap_cmim w=11.5u l=11.5u

* Drive the vstep switches break before make
Xstep_buf step_late step_hi vdd vss sg13g2_buf_1
Xstep_nand hi_on_n step_hi step_late vdd vss sg13g2_nand2_1

* Switch vstep between the tap and vthr
* Both levels lie within 0.25 V of vthr, where PMOS switches alone pass them.
XMlo sel step_late vstep vdd sg13_lv_pmos w=0.3u l=0.13u
XMhi vthr hi_on_n vstep vdd sg13_lv_pmos w=0.3u l=0.13u
Cvstep_wire vstep vss 0.5f

* Inject the step charge onto det
* The channel stays off down to the lowest tap at fast_hot (0.30 V below
* threshold). Only overlap and fringe charge moves, which holds over corners.
XMcap vstep det vstep vss sg13_lv_nmos w=0.4u l=0.13u

.ends threshold_step
