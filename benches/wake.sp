kutter-spark cold start, power-down and wake

.include supplies.spice
.include fixture.spice
.include ../cells/threshold_step.spice
.include ../cells/sequencer.spice
.param vdd=1.2 tclk=4n cdet=30f

* tolerance and step cap
* The cold start, the power-down and BIAS after the wake run at the default tolerance.
* From 10840 ns, before the earliest FINE after the wake, the run goes on at reltol 1e-4,
* because FINE's decisions and the staircase's lie near the balance and FINE at the
* default tolerance settled the hold 1.4 mV off in the offset deck at typ. The
* co-simulated sequencer holds trtol at 1 throughout.
* Every clock edge is a breakpoint, so TMAX 2 ns is felt only over the power-down, where
* nothing but leakage moves and 2 ns still resolves the supply currents averaged there.
* abstol 1e-11 moved a time step too small at 256 ns at fast_hot. Such stops fall where
* an event of the co-simulation meets an analog edge, and they are not cured.
.options reltol=1e-3 abstol=1e-11

* rst_n low for its 100 ns minimum, cold start at 108.5 ns, power-down from 800.5 ns, wake at 10800.5 ns
* en falls 692 ns after it rose, which leaves a sample's COARSE about 110 cycles. A
* fall at 560.5 ns cut the cold start of samples whose raw offset is near 40 mV. The bench
* quits if valid is still low when en falls.
Vrstn rst_n_s 0 PWL(0 0 100n 0 100.05n {vdd})
Xbrstn rst_n rst_n_s vddb 0 sg13g2_buf_1
Ven en_s 0 PWL(0 0 108.5n 0 108.55n {vdd} 800.5n {vdd} 800.55n 0 10800.5n 0 10800.55n {vdd})
Xben en en_s vddb 0 sg13g2_buf_1

* clock in two bursts, stopped at its source while the pixel is off
* A gated clock would still put a breakpoint at every edge of the power-down.
* The first burst runs from edge 24 (96 ns) to edge 210 (840 ns), the second starts at edge 2690 (10760 ns).
Vclk clk_a 0 PULSE(0 {vdd} 96n 30p 30p {tclk/2-30p} {tclk} 187)
Vclkw clk_s clk_a PULSE(0 {vdd} 10760n 30p 30p {tclk/2-30p} {tclk})
Xbclk clk_pin clk_s vddb 0 sg13g2_buf_4

* bias current into the pin, measured
Vibias ibias ibias_pin 0

* input: a staircase of 100 uV a cycle from -1.0 mV, from cycle 2776 (304 ns after the wake)
Vstair vrst_det vrst PWL(0 0 11105.40n 0 11105.45n -1.0m 11109.40n -1.0m 11109.45n -0.9m 11113.40n -0.9m
+ 11113.45n -0.8m 11117.40n -0.8m 11117.45n -0.7m 11121.40n -0.7m 11121.45n -0.6m 11125.40n -0.6m
+ 11125.45n -0.5m 11129.40n -0.5m 11129.45n -0.4m 11133.40n -0.4m 11133.45n -0.3m 11137.40n -0.3m
+ 11137.45n -0.2m 11141.40n -0.2m 11141.45n -0.1m 11145.40n -0.1m 11145.45n 0.0m 11149.40n 0.0m
+ 11149.45n 0.1m 11153.40n 0.1m 11153.45n 0.2m 11157.40n 0.2m 11157.45n 0.3m 11161.40n 0.3m
+ 11161.45n 0.4m 11165.40n 0.4m 11165.45n 0.5m 11169.40n 0.5m 11169.45n 0.6m 11173.40n 0.6m
+ 11173.45n 0.7m 11177.40n 0.7m 11177.45n 0.8m 11181.40n 0.8m 11181.45n 0.9m 11185.40n 0.9m
+ 11185.45n 1.0m)
Xfix det vrst_det vrst vcal ibias_pin clk_pin clk_en bias_en preset step_en pump_en coarse hit step_hi vdd 0 fixture
* the sequencer reads the missing-decision flag inside the fixture
Xseq clk_pin rst_n en hit xfix.undecided bias_en clk_en pump_en coarse step_en valid cal_timeout preset vdd 0 sequencer

* threshold string, stepping into a detector of its own so that det sees no step
Vtrim trim_s 0 {vdd}
Vtrim0 trim_zero 0 0
Xbt3 trim3 trim_s vddb 0 sg13g2_buf_1
Xbt0 trim_low trim_zero vddb 0 sg13g2_buf_1
Cstep step_det 0 {cdet}
Rstep step_det vrst 100k
Xstep step_det vthr trim3 trim_low trim_low trim_low step_hi bias_en vdd 0 threshold_step

* next-stage loads
Xlhit hit_l hit vddb 0 sg13g2_buf_1
Xlvalid valid_l valid vddb 0 sg13g2_buf_1
Xltimeout timeout_l cal_timeout vddb 0 sg13g2_buf_1

.tran 50p 11200n 0 2n uic

.control
save v(en) v(valid) v(hit) v(coarse) v(vcal) v(xfix.xcore.vhold) v(xfix.xcore.vbo) i(Vdd) i(Vrst) i(Vcal) i(Vthr) i(Vibias)
stop when time > 10840n
run

* stop here when the run broke off, because resume would start the
* co-simulated sequencer again and hang
let reached = time[length(time) - 1]
if reached lt 10830n
  echo wake run broke off at $&reached s
  quit 1
end
delete all
option reltol=1e-4
resume

* cold start and wake, from en to valid
meas tran tcold trig v(en) val=0.6 rise=1 targ v(valid) val=0.6 rise=1
meas tran twake trig v(en) val=0.6 rise=2 targ v(valid) val=0.6 rise=1 td=10800n
let cold_start_ns = 1e9*tcold

* the power-down must find the pixel calibrated and in RUN
meas tran valid_down find v(valid) at=800n
if valid_down lt 0.6
  echo valid was low when en fell, so the cold start had not ended
  quit 1
end
let valid_ns = 1e9*twake

* bias at the first COARSE compare after the wake, and settled in RUN
meas tran tcoarse when v(coarse)=0.6 rise=1 td=10800n
meas tran vbo_coarse find v(xfix.xcore.vbo) at=$&tcoarse
meas tran vbo_run find v(xfix.xcore.vbo) at=11100n

* power-down current from every supply and reference, after 2 us off
meas tran idd avg i(Vdd) from=2.8u to=10.7u
meas tran irst avg i(Vrst) from=2.8u to=10.7u
meas tran ical avg i(Vcal) from=2.8u to=10.7u
meas tran ithr avg i(Vthr) from=2.8u to=10.7u
meas tran ibias_off avg i(Vibias) from=2.8u to=10.7u
let pd_current_na = 1e9*(abs(idd) + abs(irst) + abs(ical) + abs(ithr) + abs(ibias_off))

* hold against vcal at the release of rst_n, and its droop over the power-down
meas tran hold_release find v(xfix.xcore.vhold) at=100n
meas tran vcal_release find v(vcal) at=100n
meas tran hold_down find v(xfix.xcore.vhold) at=860n
meas tran hold_up find v(xfix.xcore.vhold) at=10750n
let hold_droop_mv = 1e3*(hold_up - hold_down)
let preset_error_mv = 1e3*(hold_release - vcal_release)
let vbo_settle_mv = 1e3*(vbo_run - vbo_coarse)
set kept = ( "$&valid_ns" "$&cold_start_ns" "$&pd_current_na" "$&hold_droop_mv" "$&vbo_coarse" "$&vbo_settle_mv" "$&preset_error_mv" )

* residual offset after the wake: hit at edge 2778 + k holds the decision on level k
linearize v(hit)
let step = time[1] - time[0]
let flips = 0
let last = 1
let ones = 0
let k = 0
while k lt 21
  let at = floor((2778 + k)*4n/step + 0.5)
  let seen = v(hit)[at] gt 0.6
  let flips = flips + (seen ne last)
  let ones = ones + seen
  if k = 0
    let bottom = seen
  end
  if k = 20
    let top = seen
  end
  let last = seen
  let k = k + 1
end

* print the figures
* The residual is the mean of the staircase's S-curve, from the count of levels
* read as low, because near the balance a decision can scatter over a level or
* two. The staircase must read high at its first level and low at its last.
let valid_ns = $kept[1]
let cold_start_ns = $kept[2]
let pd_current_na = $kept[3]
let hold_droop_mv = $kept[4]
let vbo_coarse_v = $kept[5]
let vbo_settle_mv = $kept[6]
let preset_error_mv = $kept[7]
print valid_ns cold_start_ns pd_current_na hold_droop_mv vbo_coarse_v vbo_settle_mv preset_error_mv
print flips
if bottom = 1 and top = 0
  let residual_mv = -1.0 + 0.1*ones - 0.05
  print residual_mv
end
.endc
.end
