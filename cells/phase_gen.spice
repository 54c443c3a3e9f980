* Pixel phase generator

.subckt phase_gen clk clk_en outp outn step_en pump_en clkc rstb step_hi pump vdd vss

Xtie   hi     vdd vss sg13g2_tiehi

* clock gate, an lgcp_1 with a stronger last stage
* clkc also falls once the reset closes, so the Di precharge kicks det and ref while they are held.
Xlen   en_l   clk_en clk hi vdd vss sg13g2_dllrq_1
Xng    ckn    clk en_l rstb vdd vss sg13g2_nand3_1
Xdrv   clkc   ckn vdd vss sg13g2_inv_4
Xni    ckni   clk en_l vdd vss sg13g2_nand2_1

* reset opening, 0.15 ns after the falling edge
Xen    en     clk_en en_l vdd vss sg13g2_and2_1
Xr     r_n    ckni en vdd vss sg13g2_nand2_2
Xrnb   rn_b   r_n vdd vss sg13g2_inv_1

* time-out for a decision that never comes
Xto1   to1    rn_b vdd vss sg13g2_dlygate4sd3_1
Xto2   to2    to1 vdd vss sg13g2_dlygate4sd3_1
Xto3   tmo_d  to2 vdd vss sg13g2_buf_1
Xst    st     rn_b tmo_d vdd vss sg13g2_nor2_1

* reset closing: decision or time-out, active low
Xsd    sd_n   outp outn st vdd vss sg13g2_nor3_1

* reset latch, held closed while clk_en is low
Xq     q      sd_n clk_en rstb vdd vss sg13g2_nand3_1
Xqb    rstb   r_n q vdd vss sg13g2_nand2_2

* threshold step, at least 0.15 ns after the reset opens
* step_en is latched while the reset is closed, so it never moves the step during a comparison.
Xsl    step_l step_en q vdd vss sg13g2_dlhq_1
Xsdl   rst_d  rstb vdd vss sg13g2_dlygate4sd1_1
Xsh    step_hi rst_d rstb step_l vdd vss sg13g2_and3_1

* offset pump pulse in the low phase
Xpe    pe_n   pump_en clk_en vdd vss sg13g2_nand2_1
Xpu    pump   clk pe_n vdd vss sg13g2_nor2_1

.ends phase_gen
