kutter-spark cold start, power-down and wake

.include supplies.spice
.include fixture.spice
.include ../cells/threshold_step.spice
.include ../cells/sequencer.spice
.param vdd=1.2 tclk=4n cdet=30f

* tolerance and step cap
* The cold start up to valid runs at reltol 5e-4, because samples 15 and 20 of 20 at
* fast_hot stopped there at the default with a time step too small (at 204 and 212 ns),
* and both ran through at 5e-4. The power-down runs at the default. From the
* wake on the run goes on at reltol 1e-4, because the decisions of COARSE's end, FINE
* and the staircase lie near the balance, and at the default the Newton tolerance on
* the 0.9 V nodes is larger than the steps being resolved. With the wake's COARSE at
* the default, one sample of 20 at fast_hot ended it too far from the balance for FINE
* and calibrated again. The RUN cycles of the cold start, from valid until the clock
* stops, also run at 1e-4, because a sample at fast_hot stopped there with a time step
* too small at the default. The co-simulated sequencer holds trtol at 1 throughout.
* Every clock edge is a breakpoint, so TMAX 2 ns is felt only over the power-down,
* where nothing but leakage moves and 2 ns still resolves the supply currents averaged
* there. abstol 1e-11 let an earlier fast_hot run past a time step too small at 256 ns.
.options reltol=5e-4 abstol=1e-11

* rst_n low for its 100 ns minimum, cold start at 108.5 ns
* The control block takes en low one cycle after valid rises, and high again 10 us
* later, through Vdown.
Vrstn rst_n_s 0 PWL(0 0 100n 0 100.05n {vdd})
Xbrstn rst_n rst_n_s vddb 0 sg13g2_buf_1
Ven en_a 0 PWL(0 0 108.5n 0 108.55n {vdd})
Vdown en_s en_a 0
Xben en en_s vddb 0 sg13g2_buf_1

* clock from edge 24 (96 ns)
* The control block stops it at its source over the power-down, by moving its start
* to 3 cycles before the wake, because a gated clock would still put a breakpoint at
* every edge.
Vclk clk_s 0 PULSE(0 {vdd} 96n 30p 30p {tclk/2-30p} {tclk})
Xbclk clk_pin clk_s vddb 0 sg13g2_buf_4

* bias current into the pin, measured
Vibias ibias ibias_pin 0

* input: det's reset level above vrst, a staircase that the control block sets
* once valid is high after the wake
Vstair vrst_det vrst 0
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

.tran 50p 20u 0 2n uic

.control
save v(en) v(valid) v(hit) v(coarse) v(cal_timeout) v(vdd) v(vcal) v(xfix.xcore.vhold)
+ v(xfix.xcore.vbo) i(Vdd) i(Vrst) i(Vcal) i(Vthr) i(Vibias)
let tclk = 4n

* cold start to valid
* Each stop is checked, because resume after a run that broke off would start
* the co-simulated sequencer again and hang.
stop when v(valid) > 0.6
stop when v(cal_timeout) > 0.6
run
delete all
let last = length(time) - 1
if v(valid)[last] lt 0.6
  echo valid did not rise in the cold start, run ended at $&time[last] s
  quit 1
end
let ready = floor(time[last]/tclk)
let high = v(vdd)[last]
option reltol=1e-4

* en low one cycle after valid rose
let down = (ready + 1)*tclk + 0.5n
stop when time > $&down
resume
delete all
let last = length(time) - 1
if time[last] lt down
  echo run broke off at $&time[last] s
  quit 1
end
let drop = -high
alter Vdown dc = $&drop

* clock stopped once the sequencer is in OFF, 4 edges after en fell, and started
* again 3 cycles before the wake
let halt = (ready + 5)*tclk + 3n
stop when time > $&halt
resume
delete all
let last = length(time) - 1
if time[last] lt halt
  echo run broke off at $&time[last] s
  quit 1
end
let restart = (ready + 1)*tclk + 10u - 3*tclk
alter @Vclk[pulse] = [ 0 $&high $&restart 30p 30p 1.97n 4n ]
option reltol=1e-3

* wake 10 us after en fell
let up = down + 10u
stop when time > $&up
resume
delete all
let last = length(time) - 1
if time[last] lt up
  echo run broke off in the power-down at $&time[last] s
  quit 1
end
alter Vdown dc = 0
option reltol=1e-4

* wake's BIAS and COARSE
let begun = up + 45n
stop when time > $&begun
resume
delete all
let last = length(time) - 1
if v(coarse)[last] lt 0.6
  echo COARSE had not started after the wake at $&time[last] s
  quit 1
end
stop when v(coarse) < 0.6
resume
delete all
let last = length(time) - 1
if v(coarse)[last] gt 0.6
  echo run broke off in COARSE at $&time[last] s
  quit 1
end

* FINE and ARM
stop when v(valid) > 0.6
stop when v(cal_timeout) > 0.6
resume
delete all
let last = length(time) - 1
if v(valid)[last] lt 0.6
  echo valid did not rise after the wake, run ended at $&time[last] s
  quit 1
end

* staircase in RUN
* The levels are 50 uV apart near the balance and wider out, so the S-curve is
* resolved where the residuals fall and still reads high at the bottom and low at
* the top. Level k is set 1.6 ns into compare armed + k, and hit at edge
* armed + 2 + k holds its decision.
let armed = floor(time[last]/tclk)
* A compose list reads negative numbers as one sum, so the levels are set one by one.
let steps = 0*vector(9)
let steps[0] = -0.4m
let steps[1] = -0.2m
let steps[2] = -0.1m
let steps[3] = -0.05m
let steps[5] = 0.05m
let steps[6] = 0.1m
let steps[7] = 0.2m
let steps[8] = 0.4m
let levels = length(steps)
let k = 0
while k lt levels
  let next = (armed + k)*tclk + 1.6n
  stop when time > $&next
  resume
  delete all
  let last = length(time) - 1
  if time[last] lt next
    echo run broke off in the staircase at $&time[last] s
    quit 1
  end
  let level = steps[k]
  alter Vstair dc = $&level
  let k = k + 1
end
let finish = (armed + levels + 1)*tclk + 0.1n
stop when time > $&finish
resume
let last = length(time) - 1
if time[last] lt finish - 0.05n
  echo run broke off in the staircase at $&time[last] s
  quit 1
end

* cold start and wake, from en to valid
meas tran tcold trig v(en) val=0.6 rise=1 targ v(valid) val=0.6 rise=1
meas tran twake trig v(en) val=0.6 rise=2 targ v(valid) val=0.6 rise=1 td=$&up
let cold_start_ns = 1e9*tcold
let valid_ns = 1e9*twake

* the power-down must find the pixel calibrated and in RUN
let before = down - 0.1n
meas tran valid_down find v(valid) at=$&before
if valid_down lt 0.6
  echo valid was low when en fell, so the cold start had not ended
  quit 1
end

* bias at the first COARSE compare after the wake, and settled in RUN
meas tran tcoarse when v(coarse)=0.6 rise=1 td=$&up
meas tran vbo_coarse find v(xfix.xcore.vbo) at=$&tcoarse
meas tran vbo_run find v(xfix.xcore.vbo) at=$&finish

* power-down current from every supply and reference, from 2 us after en fell
let quiet = down + 2u
let woken = up - 0.1u
meas tran idd avg i(Vdd) from=$&quiet to=$&woken
meas tran irst avg i(Vrst) from=$&quiet to=$&woken
meas tran ical avg i(Vcal) from=$&quiet to=$&woken
meas tran ithr avg i(Vthr) from=$&quiet to=$&woken
meas tran ibias_off avg i(Vibias) from=$&quiet to=$&woken
let pd_current_na = 1e9*(abs(idd) + abs(irst) + abs(ical) + abs(ithr) + abs(ibias_off))

* hold against vcal at the release of rst_n, and its droop over the power-down
let settled = down + 60n
let waking = up - 50n
meas tran hold_release find v(xfix.xcore.vhold) at=100n
meas tran vcal_release find v(vcal) at=100n
meas tran hold_down find v(xfix.xcore.vhold) at=$&settled
meas tran hold_up find v(xfix.xcore.vhold) at=$&waking
let hold_droop_mv = 1e3*(hold_up - hold_down)
let preset_error_mv = 1e3*(hold_release - vcal_release)
let vbo_settle_mv = 1e3*(vbo_run - vbo_coarse)
set kept = ( "$&valid_ns" "$&cold_start_ns" "$&pd_current_na" "$&hold_droop_mv" "$&vbo_coarse" "$&vbo_settle_mv" "$&preset_error_mv" )
set edges = ( "$&armed" "$&levels" )

* residual offset after the wake: the S-curve's mean by the trapezoid rule over the levels
linearize v(hit)
let tclk = 4n
let armed = $edges[1]
let levels = $edges[2]
let step = time[1] - time[0]
let steps = 0*vector(9)
let steps[0] = -0.4m
let steps[1] = -0.2m
let steps[2] = -0.1m
let steps[3] = -0.05m
let steps[5] = 0.05m
let steps[6] = 0.1m
let steps[7] = 0.2m
let steps[8] = 0.4m
let seen = vector(levels)
let flips = 0
let k = 0
while k lt levels
  let seen[k] = v(hit)[floor((armed + 2 + k)*tclk/step + 0.5)] gt 0.6
  if k gt 0
    let flips = flips + (seen[k] ne seen[k - 1])
  end
  let k = k + 1
end
let balance = steps[0]
let k = 1
while k lt levels
  let balance = balance + (steps[k] - steps[k - 1])*(seen[k] + seen[k - 1])/2
  let k = k + 1
end

* print the figures
* The residual is the mean of the staircase's S-curve, from the levels read as
* high, because near the balance a decision can scatter over a level or two. The
* staircase must read high at its first level and low at its last.
let valid_ns = $kept[1]
let cold_start_ns = $kept[2]
let pd_current_na = $kept[3]
let hold_droop_mv = $kept[4]
let vbo_coarse_v = $kept[5]
let vbo_settle_mv = $kept[6]
let preset_error_mv = $kept[7]
print valid_ns cold_start_ns pd_current_na hold_droop_mv vbo_coarse_v vbo_settle_mv preset_error_mv
print flips
if seen[0] = 1 and seen[levels - 1] = 0
  let residual_mv = 1e3*balance
  print residual_mv
end
.endc
.end
