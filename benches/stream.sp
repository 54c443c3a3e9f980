kutter-spark hit stream
* Written by benches/write_decks.py (first bit 0); edit the writer, not this file.

.include supplies.spice
.include ../cells/pixel.spice
.param vdd=1.2 tclk=4n cdet=30f

* clock through a kit buffer, rising at multiples of tclk
* The clock starts two cycles before rst_n rises, because every edge costs time steps
* and nothing but the preset acts while rst_n is low.
Vclk clk_s 0 PULSE(0 {vdd} {tclk*floor(100n/tclk-2)} 30p 30p {tclk/2-30p} {tclk})
Xbclk clk clk_s vddb 0 sg13g2_buf_4

* cold start: rst_n low for 100 ns, en 1 cycles later
Vrstn rst_n_s 0 PWL(0 0 100n 0 100.05n {vdd})
Xbrstn rst_n rst_n_s vddb 0 sg13g2_buf_1
Ven en_s 0 PWL(0 0 {100n+1*tclk+0.5n} 0 {100n+1*tclk+0.55n} {vdd})
Xben en en_s vddb 0 sg13g2_buf_1

* trim code 8, static pins tied to the supply rails through 1 kohm
Rtrim3 vdd trim3 1k
Rtrim2 0 trim2 1k
Rtrim1 0 trim1 1k
Rtrim0 0 trim0 1k

* abstol 1e-11 lets the slow_hot run past 361 ns, where it stopped with a time step too
* small at the default. Such stops fall where an event of the co-simulation meets an
* analog edge, and a co-simulation delay of 140 ps or reltol 8e-4 also moved it.
.options abstol=1e-11

* marker for the tolerance change two cycles before the stream, at 4 ns a cycle as
* the power and the hits at 250 MHz need; at 333 MHz the stream's first 39 cycles
* run at the default
Vmark stream_mark 0 PWL(0 0 480n 0 480.05n 1)

* hits of 1000 e in a pseudo-random pattern from cycle 122
Ihit1 det 0 PULSE(0 1.60218e-07 {123*tclk+tclk/2+0.45n+0.2857*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit3 det 0 PULSE(0 1.60218e-07 {125*tclk+tclk/2+0.45n+1.0000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit4 det 0 PULSE(0 1.60218e-07 {126*tclk+tclk/2+0.45n+0.2857*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit5 det 0 PULSE(0 1.60218e-07 {127*tclk+tclk/2+0.45n+0.0000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit6 det 0 PULSE(0 1.60218e-07 {128*tclk+tclk/2+0.45n+1.0000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit8 det 0 PULSE(0 1.60218e-07 {130*tclk+tclk/2+0.45n+0.5714*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit9 det 0 PULSE(0 1.60218e-07 {131*tclk+tclk/2+0.45n+0.5714*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit13 det 0 PULSE(0 1.60218e-07 {135*tclk+tclk/2+0.45n+0.7143*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit14 det 0 PULSE(0 1.60218e-07 {136*tclk+tclk/2+0.45n+1.0000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit16 det 0 PULSE(0 1.60218e-07 {138*tclk+tclk/2+0.45n+0.0000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit19 det 0 PULSE(0 1.60218e-07 {141*tclk+tclk/2+0.45n+0.7143*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit21 det 0 PULSE(0 1.60218e-07 {143*tclk+tclk/2+0.45n+1.0000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit22 det 0 PULSE(0 1.60218e-07 {144*tclk+tclk/2+0.45n+0.1429*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit23 det 0 PULSE(0 1.60218e-07 {145*tclk+tclk/2+0.45n+0.5714*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit25 det 0 PULSE(0 1.60218e-07 {147*tclk+tclk/2+0.45n+0.2857*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit26 det 0 PULSE(0 1.60218e-07 {148*tclk+tclk/2+0.45n+1.0000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit27 det 0 PULSE(0 1.60218e-07 {149*tclk+tclk/2+0.45n+1.0000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit30 det 0 PULSE(0 1.60218e-07 {152*tclk+tclk/2+0.45n+0.2857*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit31 det 0 PULSE(0 1.60218e-07 {153*tclk+tclk/2+0.45n+0.0000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit34 det 0 PULSE(0 1.60218e-07 {156*tclk+tclk/2+0.45n+0.2857*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit36 det 0 PULSE(0 1.60218e-07 {158*tclk+tclk/2+0.45n+0.4286*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit38 det 0 PULSE(0 1.60218e-07 {160*tclk+tclk/2+0.45n+0.2857*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit40 det 0 PULSE(0 1.60218e-07 {162*tclk+tclk/2+0.45n+0.4286*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit41 det 0 PULSE(0 1.60218e-07 {163*tclk+tclk/2+0.45n+0.1429*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit42 det 0 PULSE(0 1.60218e-07 {164*tclk+tclk/2+0.45n+0.8571*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit43 det 0 PULSE(0 1.60218e-07 {165*tclk+tclk/2+0.45n+0.7143*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit44 det 0 PULSE(0 1.60218e-07 {166*tclk+tclk/2+0.45n+0.1429*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit45 det 0 PULSE(0 1.60218e-07 {167*tclk+tclk/2+0.45n+1.0000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit46 det 0 PULSE(0 1.60218e-07 {168*tclk+tclk/2+0.45n+0.7143*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit53 det 0 PULSE(0 1.60218e-07 {175*tclk+tclk/2+0.45n+0.4286*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit59 det 0 PULSE(0 1.60218e-07 {181*tclk+tclk/2+0.45n+0.4286*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit60 det 0 PULSE(0 1.60218e-07 {182*tclk+tclk/2+0.45n+0.2857*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit65 det 0 PULSE(0 1.60218e-07 {187*tclk+tclk/2+0.45n+0.8571*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit67 det 0 PULSE(0 1.60218e-07 {189*tclk+tclk/2+0.45n+0.7143*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit71 det 0 PULSE(0 1.60218e-07 {193*tclk+tclk/2+0.45n+0.0000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit72 det 0 PULSE(0 1.60218e-07 {194*tclk+tclk/2+0.45n+0.1429*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit73 det 0 PULSE(0 1.60218e-07 {195*tclk+tclk/2+0.45n+0.0000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit74 det 0 PULSE(0 1.60218e-07 {196*tclk+tclk/2+0.45n+0.1429*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit77 det 0 PULSE(0 1.60218e-07 {199*tclk+tclk/2+0.45n+0.2857*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit81 det 0 PULSE(0 1.60218e-07 {203*tclk+tclk/2+0.45n+0.0000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit83 det 0 PULSE(0 1.60218e-07 {205*tclk+tclk/2+0.45n+0.5714*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit84 det 0 PULSE(0 1.60218e-07 {206*tclk+tclk/2+0.45n+1.0000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit87 det 0 PULSE(0 1.60218e-07 {209*tclk+tclk/2+0.45n+1.0000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit88 det 0 PULSE(0 1.60218e-07 {210*tclk+tclk/2+0.45n+0.8571*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit89 det 0 PULSE(0 1.60218e-07 {211*tclk+tclk/2+0.45n+0.5714*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit91 det 0 PULSE(0 1.60218e-07 {213*tclk+tclk/2+0.45n+0.8571*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit93 det 0 PULSE(0 1.60218e-07 {215*tclk+tclk/2+0.45n+0.1429*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit96 det 0 PULSE(0 1.60218e-07 {218*tclk+tclk/2+0.45n+0.7143*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit97 det 0 PULSE(0 1.60218e-07 {219*tclk+tclk/2+0.45n+0.4286*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit98 det 0 PULSE(0 1.60218e-07 {220*tclk+tclk/2+0.45n+0.4286*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit99 det 0 PULSE(0 1.60218e-07 {221*tclk+tclk/2+0.45n+0.8571*max(0,tclk/2-1.65n)} 100p 100p 900p 1)

* charge meters for the power figures
* The circuit's own integration formula keeps the charge exact, where a time average
* of the current samples moved by 1 % with the step size.
Fq_vdd 0 q_vdd Vdd 1
Cq_vdd q_vdd 0 1n
Fq_reset_pair 0 q_reset_pair v.xpixel.vreset_pair 1
Cq_reset_pair q_reset_pair 0 1n
Fq_threshold_step 0 q_threshold_step v.xpixel.vthreshold_step 1
Cq_threshold_step q_threshold_step 0 1n
Fq_core 0 q_core v.xpixel.vcore 1
Cq_core q_core 0 1n
Fq_comparator 0 q_comparator v.xpixel.vcomparator 1
Cq_comparator q_comparator 0 1n
Fq_output_latch 0 q_output_latch v.xpixel.voutput_latch 1
Cq_output_latch q_output_latch 0 1n
Fq_phase_gen 0 q_phase_gen v.xpixel.vphase_gen 1
Cq_phase_gen q_phase_gen 0 1n
Fq_sequencer_buffers 0 q_sequencer_buffers v.xpixel.vsequencer_buffers 1
Cq_sequencer_buffers q_sequencer_buffers 0 1n
Fq_vrst 0 q_vrst Vrst 1
Cq_vrst q_vrst 0 1n
Fq_vcal 0 q_vcal Vcal 1
Cq_vcal q_vcal 0 1n
Fq_vthr 0 q_vthr Vthr 1
Cq_vthr q_vthr 0 1n

Xpixel det clk rst_n en trim3 trim2 trim1 trim0 vrst vcal vthr ibias hit valid cal_timeout vdd 0 pixel

* sequencer's coarse output at the top level, for the tolerance changes
Ecoarse coarse_seen 0 xpixel.coarse 0 1

* next-stage loads
Xlhit hit_l hit vddb 0 sg13g2_buf_1
Xlvalid valid_l valid vddb 0 sg13g2_buf_1
Xltimeout timeout_l cal_timeout vddb 0 sg13g2_buf_1

* Cap the step at 1 ns: every edge sets its own fine steps, and a finer cap only adds
* points to the quiet part of each cycle.
.tran 100p {225*tclk} 0 1n uic

.control
save v(clk_s) v(hit) v(valid) v(vdd) v(q_vdd) v(q_reset_pair) v(q_threshold_step) v(q_core) v(q_comparator) v(q_output_latch) v(q_phase_gen) v(q_sequencer_buffers) v(q_vrst) v(q_vcal) v(q_vthr) v(coarse_seen) v(stream_mark)

* The d_cosim sequencer makes ngspice cut trtol to 1 for the whole circuit. Leave it
* there: xtrtol=7 halved the run time but changed the stream at fast_hot and stopped
* the run at slow_hot with a time step too small.

* reltol 1e-4 over FINE and the stream. The stream's hits of 0 and 1000 e lie 2.7 mV
* either side of the balance at 30 fF, and with the stream at the default the hits read
* the same at slow_hot, fast_hot and typ, but the power at typ read 0.8 % lower (the
* comparator's 1.5 %). COARSE runs at the default. The idle RUN cycles before the
* stream stay at 1e-4, because at the default the run at typ stopped there with a time
* step too small.

* COARSE starts
stop when v(coarse_seen) > 0.6
run
let last = length(time) - 1
if not (v(coarse_seen)[last] gt 0.6)
  let reached = time[last]
  echo run ended or broke off at $&reached s before COARSE
  quit 1
end
delete all

* FINE starts
stop when v(coarse_seen) < 0.6
resume
let last = length(time) - 1
if not (v(coarse_seen)[last] lt 0.6)
  let reached = time[last]
  echo run ended or broke off at $&reached s before FINE
  quit 1
end
delete all
option reltol=1e-4

* RUN starts
stop when v(valid) > 0.6
resume
let last = length(time) - 1
if not (v(valid)[last] gt 0.6)
  let reached = time[last]
  echo run ended or broke off at $&reached s before RUN
  quit 1
end
delete all

* the stream starts
stop when v(stream_mark) > 0.6
resume
let last = length(time) - 1
if not (v(stream_mark)[last] gt 0.6)
  let reached = time[last]
  echo run ended or broke off at $&reached s before the stream
  quit 1
end
delete all

resume

* take the clock period from the run, so tclk needs no copy here
meas tran tper trig v(clk_s) val=0.6 rise=10 targ v(clk_s) val=0.6 rise=11
set period = "$&tper"

* a run that broke off leaves no cycles to count, so it must fail
let reached = time[length(time) - 1]
if reached lt 224.75*$period
  echo run broke off at $&reached s
  quit 1
end
* power over the stream by block, the comparator apart from the rest of the core, with the references and the bias current
* The sequencer's flip-flops run in d_cosim and draw no current, so only its buffers count.
let from = 122*tper
let to = 222*tper
meas tran vsupply avg v(vdd) from=$&from to=$&to
meas tran q_vdd_from find v(q_vdd) at=$&from
meas tran q_vdd_to find v(q_vdd) at=$&to
meas tran q_reset_pair_from find v(q_reset_pair) at=$&from
meas tran q_reset_pair_to find v(q_reset_pair) at=$&to
meas tran q_threshold_step_from find v(q_threshold_step) at=$&from
meas tran q_threshold_step_to find v(q_threshold_step) at=$&to
meas tran q_core_from find v(q_core) at=$&from
meas tran q_core_to find v(q_core) at=$&to
meas tran q_comparator_from find v(q_comparator) at=$&from
meas tran q_comparator_to find v(q_comparator) at=$&to
meas tran q_output_latch_from find v(q_output_latch) at=$&from
meas tran q_output_latch_to find v(q_output_latch) at=$&to
meas tran q_phase_gen_from find v(q_phase_gen) at=$&from
meas tran q_phase_gen_to find v(q_phase_gen) at=$&to
meas tran q_sequencer_buffers_from find v(q_sequencer_buffers) at=$&from
meas tran q_sequencer_buffers_to find v(q_sequencer_buffers) at=$&to
meas tran q_vrst_from find v(q_vrst) at=$&from
meas tran q_vrst_to find v(q_vrst) at=$&to
meas tran q_vcal_from find v(q_vcal) at=$&from
meas tran q_vcal_to find v(q_vcal) at=$&to
meas tran q_vthr_from find v(q_vthr) at=$&from
meas tran q_vthr_to find v(q_vthr) at=$&to
let i_vdd = 1n*(q_vdd_to - q_vdd_from)/(to - from)
let i_reset_pair = 1n*(q_reset_pair_to - q_reset_pair_from)/(to - from)
let i_threshold_step = 1n*(q_threshold_step_to - q_threshold_step_from)/(to - from)
let i_core = 1n*(q_core_to - q_core_from)/(to - from)
let i_comparator = 1n*(q_comparator_to - q_comparator_from)/(to - from)
let i_output_latch = 1n*(q_output_latch_to - q_output_latch_from)/(to - from)
let i_phase_gen = 1n*(q_phase_gen_to - q_phase_gen_from)/(to - from)
let i_sequencer_buffers = 1n*(q_sequencer_buffers_to - q_sequencer_buffers_from)/(to - from)
let i_vrst = 1n*(q_vrst_to - q_vrst_from)/(to - from)
let i_vcal = 1n*(q_vcal_to - q_vcal_from)/(to - from)
let i_vthr = 1n*(q_vthr_to - q_vthr_from)/(to - from)
let power_reset_pair_uw = 1e6*i_reset_pair*vsupply
let power_threshold_step_uw = 1e6*i_threshold_step*vsupply
let power_core_uw = 1e6*i_core*vsupply
let power_comparator_uw = 1e6*i_comparator*vsupply
let power_output_latch_uw = 1e6*i_output_latch*vsupply
let power_phase_gen_uw = 1e6*i_phase_gen*vsupply
let power_sequencer_buffers_uw = 1e6*i_sequencer_buffers*vsupply
let power_vrst_uw = -1e6*i_vrst*0.9
let power_vcal_uw = -1e6*i_vcal*0.56
let power_vthr_uw = -1e6*i_vthr*1.0
let power_ibias_uw = 1e6*2u*vsupply
let power_uw = -1e6*i_vdd*vsupply + power_vrst_uw + power_vcal_uw + power_vthr_uw + power_ibias_uw
* the total is the bench supply's own current, so no block is added twice
print power_reset_pair_uw power_threshold_step_uw power_core_uw power_comparator_uw power_output_latch_uw power_phase_gen_uw power_sequencer_buffers_uw power_vrst_uw power_vcal_uw power_vthr_uw power_ibias_uw power_uw

linearize v(hit) v(valid)
let step = time[1] - time[0]

* pair each hit sample with the window two edges earlier
compose expect values 0 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1
let correct = 0
let missed = 0
let false_hits = 0
let invalid = 0
let k = 0
while k lt 100
  let at = floor((122+k+2)*$period/step + 0.5)
  let seen = v(hit)[at] gt 0.6
  let good = v(valid)[at] gt 0.6
  let want = expect[k]
  if good = 0
    let invalid = invalid + 1
  end
  if good and (seen = want)
    let correct = correct + 1
  end
  if want and (not (good and seen))
    let missed = missed + 1
    echo "missed hit in stream cycle $&k"
  end
  if (not want) and good and seen
    let false_hits = false_hits + 1
    echo "false hit in stream cycle $&k"
  end
  let k = k + 1
end
* cycle at which valid was first seen
let valid_cycle = 222
let k = 0
while k lt 222
  let at = floor(k*$period/step + 0.5)
  if (v(valid)[at] gt 0.6) and (valid_cycle = 222)
    let valid_cycle = k
  end
  let k = k + 1
end
print correct missed false_hits invalid valid_cycle
.endc
.end
