* Core fixture with separate reset levels

.include ../cells/core.spice
.include ../cells/reset_pair.spice
.include ../cells/output_latch.spice
.include ../cells/phase_gen.spice

* det resets to vrst_det through its own pair, so a bench can set the differential input
.subckt fixture det vrst_det vrst vcal ibias clk clk_en bias_en preset step_en pump_en coarse hit step_hi vdd vss
Xrdet det det_side vrst_det rstb vdd vss reset_pair
Xrref ref_side ref vrst rstb vdd vss reset_pair
Xcore det ref vcal vrst ibias clkc hit pump coarse preset bias_en outp outn vdd vdd vss core
Xlatch outp outn clear hit vdd vss output_latch
Xphase clk clk_en outp outn step_en pump_en clkc rstb step_hi pump undecided clear vdd vss phase_gen

* estimated wire loads, as in the pixel
Cwdet det vss 2f
Cwref ref vss 2f
Cwclkc clkc vss 4f
Cwrstb rstb vss 5f
Cwstep step_hi vss 2f
Cwpump pump vss 2f
Cwoutp outp vss 2f
Cwoutn outn vss 2f
Cwhit hit vss 3f
Cwundecided undecided vss 3f
Cwclear clear vss 2f

.ends fixture
