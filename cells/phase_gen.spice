* Pixel phase generator

.subckt phase_gen clk clk_en outp outn step_en pump_en clkc rstb step_hi pump undecided clear vdd vss

* enable
* clk_en may rise while clk is high. If the last compare before power-down
* did not decide, the first compare after it is then cut short, and it falls
* in BIAS, whose decisions are not used.
Xenb   en_b   clk_en vdd vss sg13g2_inv_1

* comparator clock, clk until the decision
* clkc falls on sd_n directly, so the tail stops and the Di precharge kicks
* det and ref early in the reset. clk_gate, a lightly loaded copy of rstb,
* then holds it low once the comparator outputs return.
Xgate  clk_gate q clk en_b vdd vss sg13g2_a21oi_1
XPgc   ckn    clk vdd vdd sg13_lv_pmos w=2u l=0.13u  $ ckn rises with the clock edge into the inv_8
XPgg   ckn    clk_gate vdd vdd sg13_lv_pmos w=1u l=0.13u
XPgd   ckn    sd_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2  $ stops the tail 0.2 ns after the decision at slow_cold, 0.4 ns at 1 um
XNgc   ckn    clk ngc vss sg13_lv_nmos w=4u l=0.13u ng=2  $ three in series, each twice the PMOS, for equal edges
XNgg   ngc    clk_gate ngd vss sg13_lv_nmos w=4u l=0.13u ng=2
XNgd   ngd    sd_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2
Xdrv   clkc   ckn vdd vss sg13g2_inv_8

* decision, from either comparator output
* The comparator forces outp once both Di nodes are low, so no
* separate time-out is needed here.
Xsd    sd_n   outp outn vdd vss sg13g2_nor2_2

* reset latch, set by the decision, held while the reset is closed
* The latch does not hold while the compare is still undecided, so the reset
* that a missing decision closes leaves it clear and opens at the next rising
* edge. The decision edge has one PMOS and the opening edge two NMOS in
* series, as in a NAND.
XPqd   q      sd_n vdd vdd sg13_lv_pmos w=3u l=0.13u  $ the closing edge starts here
XPqr   pq     rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ the hold path carries only leakage
XPqu   q      undecided pq vdd sg13_lv_pmos w=0.3u l=0.13u
XNqd   q      sd_n nq vss sg13_lv_nmos w=0.74u l=0.13u
XNqr   nq     rstb vss vss sg13_lv_nmos w=0.74u l=0.13u
XNqu   nq     undecided vss vss sg13_lv_nmos w=0.3u l=0.13u  $ only keeps q low through a forced reset

* missing-decision flag, set while clk is high, cleared by the decision
* It is high at the falling edge only after a compare that did not decide,
* and the sequencer samples it there. The clk side has minimum devices to keep
* the load off the clock pin. With 0.5 um pull-ups the flag was still rising
* during the integration, and the decision at 1 mV came about 10 ps later at
* slow_hot.
XPsc   psc    clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XPsu   undecided_n undecided psc vdd sg13_lv_pmos w=0.3u l=0.13u
XNsc   undecided_n clk vss vss sg13_lv_nmos w=0.3u l=0.13u
XNsu   undecided_n undecided vss vss sg13_lv_nmos w=0.15u l=0.13u
XPrs   prs    q vdd vdd sg13_lv_pmos w=1u l=0.13u
XPrn   undecided undecided_n prs vdd sg13_lv_pmos w=1u l=0.13u
XNrs   undecided q vss vss sg13_lv_nmos w=0.74u l=0.13u  $ clears the flag well before the comparator outputs return
XNrn   undecided undecided_n vss vss sg13_lv_nmos w=0.3u l=0.13u

* forced reset and hit clear, while disabled or in the low phase after a
* compare that did not decide
* missed reads the flag itself, not undecided_n, which rises only after the
* falling edge and would let a glitch through after every decided compare.
XPub   undecided_b undecided vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNub   undecided_b undecided vss vss sg13_lv_nmos w=0.15u l=0.13u
XPmc   pmc    clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XPmu   missed undecided_b pmc vdd sg13_lv_pmos w=0.5u l=0.13u
XNmc   missed clk vss vss sg13_lv_nmos w=0.3u l=0.13u
XNmu   missed undecided_b vss vss sg13_lv_nmos w=0.3u l=0.13u
Xclear clear  missed en_b vdd vss sg13g2_or2_1

* reset switch driver, closed while q and clk are high, and while cleared
* One stage from the clk pin opens the switches, so they open within 0.15 ns
* of the falling edge at the slow corners. XPre sits on the supply side, where
* rpu stays charged between compares.
XPre   rpu    clear vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2  $ in series with XPrc, as wide
XPrc   rstb   clk rpu vdd sg13_lv_pmos w=6u l=0.13u ng=2  $ sets the opening edge on the five switch gates
XPrq   rstb   q rpu vdd sg13_lv_pmos w=1u l=0.13u
XNrc   rstb   clk rpd vss sg13_lv_nmos w=8u l=0.13u ng=2  $ drives the ten switch fingers, so the reset closes close behind the decision
XNrq   rpd    q vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XNre   rstb   clear vss vss sg13_lv_nmos w=1u l=0.13u  $ closes the reset with clk low, not timing

* threshold step, at least 0.15 ns after the reset opens
* step_en changes just after a rising edge, so the step may move during the
* compare that enters ARM, HALT or OFF. The sequencer uses none of those
* decisions, so step_en needs no latch.
Xsdl   rst_d  rstb vdd vss sg13g2_dlygate4sd1_1
Xsh    step_hi rst_d rstb step_en vdd vss sg13g2_and3_1

* offset pump pulse in the low phase
Xpe    pe_n   pump_en clk_en vdd vss sg13g2_nand2_1
Xpu    pump   clk pe_n vdd vss sg13g2_nor2_1

.ends phase_gen
