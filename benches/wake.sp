kutter-spark cold start, power-down and wake

.include supplies.spice
.include fixture.spice
.include ../cells/threshold_step.spice
.include ../cells/sequencer.spice
.param vdd=1.2 tclk=4n cdet=30f

* cold start at 48.5 ns, power-down from 600 ns, wake at 10.6 us
Vrstn rst_n_s 0 PWL(0 0 40n 0 40.05n {vdd})
Xbrstn rst_n rst_n_s vddb 0 sg13g2_buf_1
Ven en_s 0 PWL(0 0 48.5n 0 48.55n {vdd} 600.5n {vdd} 600.55n 0 10600.5n 0 10600.55n {vdd})
Xben en en_s vddb 0 sg13g2_buf_1

* clock through kit cells, stopped while the pixel is off to save simulation time
Vclk clk_s 0 PULSE(0 {vdd} 0 30p 30p {tclk/2-30p} {tclk})
Vclkon clk_on 0 PWL(0 {vdd} 640.5n {vdd} 640.55n 0 10560.5n 0 10560.55n {vdd})
Xgclk clk_gated clk_s clk_on vddb 0 sg13g2_and2_1
Xbclk clk_pin clk_gated vddb 0 sg13g2_buf_4

* bias current into the pin, measured
Vibias ibias ibias_pin 0

* input: a staircase of 100 uV a cycle from -1 mV, from cycle 2755 (420 ns after the wake)
Bstair vrst_det vrst V=(time > 11021.4n) ? (-1m + 100u*floor((time - 11021.4n)/4n)) : 0
Xfix det vrst_det vrst vcal ibias_pin clk_pin clk_en bias_en preset step_en pump_en coarse hit step_hi vdd 0 fixture
Xseq clk_pin rst_n en hit bias_en clk_en pump_en coarse step_en valid cal_timeout preset vdd 0 sequencer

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

.tran 100p 11120n uic

.control
save v(en) v(valid) v(hit) v(xfix.xcore.vhold) i(Vdd) i(Vrst) i(Vcal) i(Vthr) i(Vibias)
run

* cold start and wake, from en to valid
meas tran tcold trig v(en) val=0.6 rise=1 targ v(valid) val=0.6 rise=1
meas tran twake trig v(en) val=0.6 rise=2 targ v(valid) val=0.6 rise=2
let cold_start_ns = 1e9*tcold
let valid_ns = 1e9*twake

* power-down current from every supply and reference, after 2 us off
meas tran idd avg i(Vdd) from=2u to=10u
meas tran irst avg i(Vrst) from=2u to=10u
meas tran ical avg i(Vcal) from=2u to=10u
meas tran ithr avg i(Vthr) from=2u to=10u
meas tran ibias_off avg i(Vibias) from=2u to=10u
let pd_current_na = 1e9*(abs(idd) + abs(irst) + abs(ical) + abs(ithr) + abs(ibias_off))

* hold droop over the power-down
meas tran hold_down find v(xfix.xcore.vhold) at=600n
meas tran hold_up find v(xfix.xcore.vhold) at=10600n
let hold_droop = 1e3*(hold_up - hold_down)
set kept = ( "$&valid_ns" "$&cold_start_ns" "$&pd_current_na" "$&hold_droop" )

* residual offset after the wake
linearize v(hit)
let step = time[1] - time[0]
let flips = 0
let last = 1
let crossing = 0
let k = 0
while k lt 21
  let at = floor((2757 + k)*4n/step + 0.5)
  let seen = v(hit)[at] gt 0.6
  if seen ne last
    let flips = flips + 1
    let crossing = k
  end
  let last = seen
  let k = k + 1
end

let valid_ns = $kept[1]
let cold_start_ns = $kept[2]
let pd_current_na = $kept[3]
let hold_droop_mv = $kept[4]

* a staircase that never crosses, or crosses back, gives no residual
if flips = 1 and crossing gt 0
  let residual_mv = -1 + 0.1*crossing - 0.05
  print valid_ns cold_start_ns pd_current_na hold_droop_mv residual_mv
else
  print valid_ns cold_start_ns pd_current_na hold_droop_mv flips
end
.endc
.end
