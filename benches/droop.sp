kutter-spark hold droop in RUN

.include supplies.spice
.include fixture.spice
.param vdd=1.2 tclk=4n cdet=30f

* tolerance and step cap
* reltol 1e-4 and trtol 1 for the balance searches and the hold in RUN, as in the offset
* bench's staircase. COARSE runs at the default, because only the hold's end point is read,
* after it. With trtol 20 and KLU the run stopped at 472 ns with a time step too small at
* fast_hot. TMAX 1 ns is only felt over the idle start, because every clock edge is a
* breakpoint.
.options reltol=1e-4 trtol=1

* clock held high until 58 ns, then rising at every multiple of tclk
Vclk clk_s 0 PULSE({vdd} 0 {15*tclk-tclk/2} 30p 30p {tclk/2-30p} {tclk})
Xbclk clk clk_s vddb 0 sg13g2_buf_4

* modes, in cycles of 4 ns
* Preset holds the hold at vcal during the first search (to cycle 37). COARSE runs from cycle 38
* to 117, the pump is off from then on, and RUN (step on, pump off) starts at cycle 141.
* COARSE reached the balance after 40 cycles at fast_hot. Keep the 40 that follow: with
* 16, the droop in RUN read 35 % higher.
Rclken vddb clk_en 1k
Rbias vddb bias_en 1k
Vstep step_s 0 PWL(0 0 564.3n 0 564.35n {vdd})
Rstep step_s step_en 1k
Vpreset preset_s 0 PWL(0 {vdd} 148.3n {vdd} 148.35n 0)
Rpreset preset_s preset 1k
Vpump pump_s 0 PWL(0 0 152.3n 0 152.35n {vdd} 472.3n {vdd} 472.35n 0)
Rpump pump_s pump_en 1k
Vcoarse coarse_s 0 PWL(0 0 152.3n 0 152.35n {vdd} 472.3n {vdd} 472.35n 0)
Rcoarse coarse_s coarse 1k

* balance point before and after COARSE, by successive approximation of det's reset level
* Bit k is decided at edge 16 + 2k (first search) or 120 + 2k (second search) and moves the
* search node by 80 mV / 2^(k+1), up when hit is high, while hit holds that decision.
Vwin1 win1 0 PWL(0 0
+ 66.00n 0 66.05n 40m 67.75n 40m 67.80n 0
+ 74.00n 0 74.05n 20m 75.75n 20m 75.80n 0
+ 82.00n 0 82.05n 10m 83.75n 10m 83.80n 0
+ 90.00n 0 90.05n 5m 91.75n 5m 91.80n 0
+ 98.00n 0 98.05n 2.5m 99.75n 2.5m 99.80n 0
+ 106.00n 0 106.05n 1.25m 107.75n 1.25m 107.80n 0
+ 114.00n 0 114.05n 0.625m 115.75n 0.625m 115.80n 0
+ 122.00n 0 122.05n 0.3125m 123.75n 0.3125m 123.80n 0
+ 130.00n 0 130.05n 0.15625m 131.75n 0.15625m 131.80n 0
+ 138.00n 0 138.05n 0.078125m 139.75n 0.078125m 139.80n 0
+ 146.00n 0 146.05n 0.0390625m 147.75n 0.0390625m 147.80n 0)
Vwin2 win2 0 PWL(0 0
+ 482.00n 0 482.05n 40m 483.75n 40m 483.80n 0
+ 490.00n 0 490.05n 20m 491.75n 20m 491.80n 0
+ 498.00n 0 498.05n 10m 499.75n 10m 499.80n 0
+ 506.00n 0 506.05n 5m 507.75n 5m 507.80n 0
+ 514.00n 0 514.05n 2.5m 515.75n 2.5m 515.80n 0
+ 522.00n 0 522.05n 1.25m 523.75n 1.25m 523.80n 0
+ 530.00n 0 530.05n 0.625m 531.75n 0.625m 531.80n 0
+ 538.00n 0 538.05n 0.3125m 539.75n 0.3125m 539.80n 0
+ 546.00n 0 546.05n 0.15625m 547.75n 0.15625m 547.80n 0
+ 554.00n 0 554.05n 0.078125m 555.75n 0.078125m 555.80n 0
+ 562.00n 0 562.05n 0.0390625m 563.75n 0.0390625m 563.80n 0)
Bsar1 0 acc1 I=1p/1.75n*v(win1)*tanh((v(hit)-{vdd/2})/20m)
Cacc1 acc1 0 1p
Racc1 acc1 0 1T
Bsar2 0 acc2 I=1p/1.75n*v(win2)*tanh((v(hit)-{vdd/2})/20m)
Cacc2 acc2 0 1p
Racc2 acc2 0 1T

* det's reset level: each search result while it runs, 30 mV below the first otherwise
* COARSE then corrects a known 30 mV whatever the raw offset, so the hold moves far
* enough from vcal for the second search to give the offset pair's gain, and RUN
* stays balanced.
Vsaron1 saron1 0 PWL(0 1 148.3n 1 148.35n 0)
Vsaron2 saron2 0 PWL(0 0 472.3n 0 472.35n 1 564.3n 1 564.35n 0)
Bdet vrst_det vrst V=v(acc1)*v(saron1)+v(acc2)*v(saron2)+(v(acc1)-30m)*(1-v(saron1)-v(saron2))

* hold starts at vcal, where the preset holds it, since the transient starts from zero
* The operating point at zero supply carries it to the kit capacitor's inner node,
* which uic would leave at zero.
.ic v(xfix.xcore.vhold)=0.56 v(acc1)=0 v(acc2)=0
Xfix det vrst_det vrst vcal ibias clk clk_en bias_en preset step_en pump_en coarse hit step_hi vdd 0 fixture
Xlstep step_load step_hi vddb 0 sg13g2_inv_1
Xlhit hit_l hit vddb 0 sg13g2_buf_1

.tran 50p 836n 0 1n

.control
save v(hit) v(xfix.xcore.vhold) v(vcal) v(acc1) v(acc2)

* default tolerance over COARSE, from a cycle after the first search's last decision
* to a cycle before the pump stops
* Each leg checks that the run got there, because resume after a stop with a time
* step too small would start the run again.
stop when time > 152n
run
let reached = time[length(time) - 1]
if reached lt 152n
  echo run broke off at $&reached s
  quit 1
end
option reltol=1e-3
delete all
stop when time > 468n
resume
let reached = time[length(time) - 1]
if reached lt 468n
  echo run broke off at $&reached s
  quit 1
end
option reltol=1e-4
delete all
resume
let reached = time[length(time) - 1]
if reached lt 835n
  echo run broke off at $&reached s
  quit 1
end

* offset pair gain: the balance moves by gain times the hold's move from vcal
meas tran balance_preset find v(acc1) at=148.2n
meas tran balance_coarse find v(acc2) at=564.2n
meas tran hold_search find v(xfix.xcore.vhold) at=480.3n
meas tran vcal_search find v(vcal) at=480.3n
let offset_gain = abs((balance_coarse - balance_preset)/(hold_search - vcal_search))
set kept = ( "$&offset_gain" "$&hold_search" )

* droop in RUN: least-squares slope of the hold, sampled 0.3 ns after edges 144 to 208
* The sample comes before the decision, so it carries no kick that depends on the decision.
* Over edges 144 to 184 the slope at fast_hot came within 2 % of that to edge 266.
linearize v(xfix.xcore.vhold)
let step = time[1] - time[0]
let hold = v(xfix.xcore.vhold)
let count = 0
let sum_t = 0
let sum_v = 0
let sum_tt = 0
let sum_tv = 0
let n = 144
while n le 208
  let t_us = (n*4n + 0.3n)*1e6
  let v_mv = 1e3*hold[floor((n*4n + 0.3n)/step + 0.5)]
  let count = count + 1
  let sum_t = sum_t + t_us
  let sum_v = sum_v + v_mv
  let sum_tt = sum_tt + t_us*t_us
  let sum_tv = sum_tv + t_us*v_mv
  let n = n + 1
end
let hold_slope_mv_per_us = (count*sum_tv - sum_t*sum_v)/(count*sum_tt - sum_t*sum_t)

* input-referred droop, and the RUN time before the threshold leaves its 100 e window
* The threshold bench gave 537.5 e at fast_hot with 40 fF, so the nearer limit is 600 e, 62.5 e away.
let threshold_e = 537.5
let cworst = 40e-15
let offset_gain = $kept[1]
let hold_cal_v = $kept[2]
let droop_mv_per_us = abs(hold_slope_mv_per_us*offset_gain)
let electrons_per_mv = 1e-3*cworst/1.602e-19
let margin_e = 100 - abs(threshold_e - 500)
let run_time_us = margin_e/(droop_mv_per_us*electrons_per_mv)
print offset_gain hold_cal_v hold_slope_mv_per_us droop_mv_per_us margin_e run_time_us
.endc
.end
