* kutter-spark pixel

.include reset_pair.spice
.include threshold_step.spice
.include core.spice
.include output_latch.spice
.include phase_gen.spice
.include sequencer.spice

.subckt pixel det clk rst_n en trim3 trim2 trim1 trim0 vrst vcal vthr ibias hit valid cal_timeout vdd vss

* supply ammeters, one a block
Vsequencer_buffers vdd vdd_sequencer 0
Vphase_gen vdd vdd_phase_gen 0
Vreset_pair vdd vdd_reset_pair 0
Vthreshold_step vdd vdd_threshold_step 0
Vcore vdd vdd_core 0
Vcomparator vdd vdd_comparator 0
Voutput_latch vdd vdd_output_latch 0

* wake sequencer
Xseq clk rst_n en hit undecided bias_en clk_en pump_en coarse step_en valid cal_timeout preset vdd_sequencer vss sequencer

* analog blocks
Xphase clk clk_en outp outn step_en pump_en clkc rstb step_hi pump undecided clear vdd_phase_gen vss phase_gen
Xreset det ref vrst rstb vdd_reset_pair vss reset_pair
Xstep det vthr trim3 trim2 trim1 trim0 step_hi bias_en vdd_threshold_step vss threshold_step
Xcore det ref vcal vrst ibias clkc hit pump coarse preset bias_en outp outn vdd_comparator vdd_core vss core
Xlatch outp outn clear hit vdd_output_latch vss output_latch

* estimated wire loads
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

.ends pixel
