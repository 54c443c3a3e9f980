* Wake sequencer in Icarus

.subckt sequencer clk rst_n en hit undecided bias_en clk_en pump_en coarse step_en valid cal_timeout preset vdd vss

* co-simulation of rtl/wake_sequencer.sv
* Bridge delays are set because XSPICE defaults them to 1 ns.
* The 150 ps output delay stands for the flip-flops' clock-to-output time. With
* 10 ps the co-simulation stopped at slow_cold with a time reversal in the
* Icarus shim, because the step it forces after an output lies only delay/3
* past the output.
.model seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=20p t_fall=20p
.model seq_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_sequencer.vvp"] delay=150p
Aseq_in [undecided hit en rst_n clk] [d_undecided d_hit d_en d_rst_n d_clk] seq_adc
Aseq [d_undecided d_hit d_en d_rst_n d_clk]
+ [d_preset d_cal_timeout d_valid d_step_en d_coarse d_pump_en d_clk_en d_bias_en] seq_vlog
Aseq_out [d_preset d_cal_timeout d_valid d_step_en d_coarse d_pump_en d_clk_en d_bias_en]
+ [a_preset a_cal_timeout a_valid a_step_en a_coarse a_pump_en a_clk_en a_bias_en] seq_dac

* output buffers
Xbbias bias_en a_bias_en vdd vss sg13g2_buf_1
Xbclken clk_en a_clk_en vdd vss sg13g2_buf_1
Xbpumpen pump_en a_pump_en vdd vss sg13g2_buf_1
Xbcoarse coarse a_coarse vdd vss sg13g2_buf_1
Xbstepen step_en a_step_en vdd vss sg13g2_buf_1
Xbvalid valid a_valid vdd vss sg13g2_buf_2
Xbtimeout cal_timeout a_cal_timeout vdd vss sg13g2_buf_2
Xbpreset preset a_preset vdd vss sg13g2_buf_1

.ends sequencer
