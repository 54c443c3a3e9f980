* Pixel phase generator

.subckt phase_gen clk clk_en outp outn step_en pump_en clkc rstb step_hi pump vdd vss

Xtie   hi     vdd vss sg13g2_tiehi

* enable, latched while clk is low
Xlen   en_l   clk_en clk hi vdd vss sg13g2_dllrq_1
Xen    en     clk_en en_l vdd vss sg13g2_and2_1
Xenb   en_b   en vdd vss sg13g2_inv_2

* comparator clock, clk until the decision
* clkc falls on sd_n directly, so the tail stops and the Di precharge kicks
* det and ref early in the reset. clk_gate, a lightly loaded copy of rstb,
* then holds it low once the comparator outputs return.
Xgate  clk_gate q clk en_b vdd vss sg13g2_a21oi_1
XPgc   ckn    clk vdd vdd sg13_lv_pmos w=2u l=0.13u  $ ckn rises with the clock edge into the inv_8
XPgg   ckn    clk_gate vdd vdd sg13_lv_pmos w=1u l=0.13u
XPgd   ckn    sd_n vdd vdd sg13_lv_pmos w=1u l=0.13u
XNgc   ckn    clk ngc vss sg13_lv_nmos w=4u l=0.13u ng=2  $ three in series, each twice the PMOS, for equal edges
XNgg   ngc    clk_gate ngd vss sg13_lv_nmos w=4u l=0.13u ng=2
XNgd   ngd    sd_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2
Xdrv   clkc   ckn vdd vss sg13g2_inv_8

* decision, from either comparator output
* The comparator tips its own latch once both Di nodes are low, so no
* separate time-out is needed here.
Xsd    sd_n   outp outn vdd vss sg13g2_nor2_2

* reset latch, set by the decision, held while the reset is closed
Xq     q      sd_n rstb vdd vss sg13g2_nand2_1

* reset switch driver, closed while q and clk are high, and while disabled
* One stage from the clk pin opens the switches, so they open within 0.15 ns
* of the falling edge at the slow corners.
XPrc   rpu    clk vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2  $ sets the opening edge on the five switch gates
XPrq   rpu    q vdd vdd sg13_lv_pmos w=1u l=0.13u
XPre   rstb   en_b rpu vdd sg13_lv_pmos w=6u l=0.13u ng=2  $ in series with XPrc, as wide
XNrc   rstb   clk rpd vss sg13_lv_nmos w=3u l=0.13u ng=2  $ closing follows the decision, half the opening drive
XNrq   rpd    q vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XNre   rstb   en_b vss vss sg13_lv_nmos w=1u l=0.13u  $ holds the reset closed while disabled, not timing

* threshold step, at least 0.15 ns after the reset opens
* step_en is latched while the reset is closed, so it never moves the step during a comparison.
Xsl    step_l step_en q vdd vss sg13g2_dlhq_1
Xsdl   rst_d  rstb vdd vss sg13g2_dlygate4sd1_1
Xsh    step_hi rst_d rstb step_l vdd vss sg13g2_and3_1

* offset pump pulse in the low phase
Xpe    pe_n   pump_en clk_en vdd vss sg13g2_nand2_1
Xpu    pump   clk pe_n vdd vss sg13g2_nor2_1

.ends phase_gen
