kutter-spark clock-to-decision delay

.include supplies.spice
.include fixture.spice
.param vdd=1.2 tclk=4n cdet=30f

* reltol=1e-4 and trtol=1, because at the default tolerance three identical
* compares at 0.25 mV from the balance decided differently at fast_hot, and at
* trtol 7 a compare at 0.25 mV went the wrong way at fast_cold. The step cap of
* 50 ps keeps each 30 ps clock edge and the decision resolved.
.options reltol=1e-4 trtol=1

* clock through a kit buffer, rising at every multiple of tclk
Vclk clk_s 0 PULSE(0 {vdd} 0 30p 30p {tclk/2-30p} {tclk})
Xbclk clk clk_s vddb 0 sg13g2_buf_4

* wake at 2 ns as the sequencer does it: bias and clock enabled together, hold preset to vcal
Ven en_s 0 PWL(0 0 2n 0 2.05n {vdd})
Vhi mode_hi 0 {vdd}
Vlo mode_lo 0 0
Xbclken clk_en en_s vddb 0 sg13g2_buf_1
Xbbias bias_en en_s vddb 0 sg13g2_buf_1
Xbpreset preset mode_hi vddb 0 sg13g2_buf_1
Xbstep step_en mode_lo vddb 0 sg13g2_buf_1
Xbpump pump_en mode_lo vddb 0 sg13g2_buf_1
Xbcoarse coarse mode_lo vddb 0 sg13g2_buf_1

* input: det resets to vrst + v(Vin), set by the control loop
* vrst_det is decoupled like vrst, so the switches' injection divides the same
* way on both sides, and its 100 ps settling fits between the decision and the
* opening of the reset. The controlled source follows vrst without loading it,
* so the ripple that each decision leaves on vrst reaches det as it reaches
* ref. Standing on the ideal side of vrst, det missed that ripple, about
* 0.3 mV of input that followed the last decisions at slow_cold.
Vin vin_c 0 DC 0
Ein vin_s vin_c vrst 0 1
Rin vin_s vrst_det 10
Cin vrst_det 0 10p
.ic v(vrst_det)=0.9

* hold starts at vcal, where the preset holds it, since the transient starts from zero
* The operating point at zero supply carries it to the kit capacitor's inner node,
* which uic would leave at zero.
.ic v(xfix.xcore.vhold)=0.56
Xfix det vrst_det vrst vcal ibias clk clk_en bias_en preset step_en pump_en coarse hit step_hi vdd 0 fixture
Xlstep step_load step_hi vddb 0 sg13g2_inv_1
Xlhit hit_l hit vddb 0 sg13g2_buf_1

.tran 10p 144n 0 50p

.control
save v(clk) v(hit) v(vdd) v(xfix.clkc) v(xfix.xcore.xcomp_dip) v(xfix.xcore.xcomp_din)
+ v(xfix.xcore.xcomp_lp) v(xfix.xcore.xcomp_ln) v(xfix.xcore.vbo) v(xfix.xcore.vbt) v(xfix.rstb)

* Compare k starts at k*tclk. BIAS takes the first 8 cycles after the wake, and
* the search starts after compare 9. The input is changed 1.6 ns into a compare,
* once the decision is in and while the reset is closed, and holds for the next one.
* A second pass of 8 steps searches 2 mV either side of the first pass's result,
* because a wrong first decision, on the first compare after BIAS, left the
* search at the edge of its half at fast_hot on the extracted core.
let tclk = 4n
let first = 9
let coarse_steps = 13
let steps = 21

* run through the bias window and the first compare
stop when time > 37.6n
run
delete all

* balance point by successive approximation, one compare a step
let low = -80m
let high = 80m
let mid = 0
let n = 0
while n lt steps
  if n = coarse_steps
    let centre = (low + high)/2
    let low = centre - 2m
    let high = centre + 2m
  end
  let mid = (low + high)/2
  alter Vin dc = $&mid
  let next = (first + n + 1)*tclk + 1.6n
  stop when time > $&next
  resume
  delete all
  let last = length(time) - 1
  if v(hit)[last] gt v(vdd)[last]/2
    let low = mid
  else
    let high = mid
  end
  let n = n + 1
end
let balance = (low + high)/2

* then minus 1 mV, plus 1 mV, minus 1 mV, plus 0.25 mV and minus 0.25 mV on consecutive compares
let kp1 = first + steps + 2
let km1 = kp1 + 1
let kp4 = km1 + 1
let km4 = kp4 + 1
let level = balance - 1m
alter Vin dc = $&level
let next = (kp1 - 1)*tclk + 0.3n
stop when time > $&next
resume
delete all
let level = balance + 1m
alter Vin dc = $&level
let next = (km1 - 1)*tclk + 0.3n
stop when time > $&next
resume
delete all
let level = balance - 1m
alter Vin dc = $&level
let next = (kp4 - 1)*tclk + 0.3n
stop when time > $&next
resume
delete all
let level = balance + 0.25m
alter Vin dc = $&level
let next = (km4 - 1)*tclk + 0.3n
stop when time > $&next
resume
delete all
let level = balance - 0.25m
alter Vin dc = $&level
resume

* delay from the clock pin to hit, at each sign
let half = v(vdd)[length(time) - 1]/2
let tp1 = kp1*tclk - 0.2n
let tm1 = km1*tclk - 0.2n
let tp4 = kp4*tclk - 0.2n
let tm4 = km4*tclk - 0.2n
meas tran dplus1 trig v(clk) val=$&half rise=1 td=$&tp1 targ v(hit) val=$&half fall=1 td=$&tp1
meas tran dminus1 trig v(clk) val=$&half rise=1 td=$&tm1 targ v(hit) val=$&half rise=1 td=$&tm1
meas tran dplus4 trig v(clk) val=$&half rise=1 td=$&tp4 targ v(hit) val=$&half fall=1 td=$&tp4
meas tran dminus4 trig v(clk) val=$&half rise=1 td=$&tm4 targ v(hit) val=$&half rise=1 td=$&tm4

* integration: comparator clock to the first latch node leaving the ground by a quarter supply
let quarter = half/2
meas tran tpin when v(clk)=$&half rise=1 td=$&tp1
meas tran tclkc when v(xfix.clkc)=$&half rise=1 td=$&tp1
let lmax = (v(xfix.xcore.xcomp_lp) + v(xfix.xcore.xcomp_ln) + abs(v(xfix.xcore.xcomp_lp) - v(xfix.xcore.xcomp_ln)))/2
meas tran tpart when lmax=$&quarter rise=1 td=$&tp1
meas tran dip_part find v(xfix.xcore.xcomp_dip) at=$&tpart
meas tran din_part find v(xfix.xcore.xcomp_din) at=$&tpart

* reset on the slowest compare: closing after the decision, opening after the falling edge
meas tran thit when v(hit)=$&half rise=1 td=$&tm4
meas tran tclose when v(xfix.rstb)=$&half fall=1 td=$&tm4
meas tran tfall when v(clk)=$&half fall=1 td=$&tm4
meas tran topen when v(xfix.rstb)=$&half rise=1 td=$&tm4

* bias at the end of the wake window and at the measure, both just before a compare
let tbias = first*tclk - 0.2n
meas tran vbo_wake find v(xfix.xcore.vbo) at=$&tbias
meas tran vbt_wake find v(xfix.xcore.vbt) at=$&tbias
meas tran vbo_v find v(xfix.xcore.vbo) at=$&tp1
meas tran vbt_v find v(xfix.xcore.vbt) at=$&tp1

let clk_to_decision_ns = 1e9*max(dplus1, dminus1)
let decision_small_ns = 1e9*max(dplus4, dminus4)
let clock_path_ns = 1e9*(tclkc - tpin)
let integration_ns = 1e9*(tpart - tclkc)
let part_swing_v = v(vdd)[length(time) - 1] - (dip_part + din_part)/2
let balance_mv = 1e3*balance
let vbo_settle_mv = 1e3*(vbo_wake - vbo_v)
let vbt_settle_mv = 1e3*(vbt_wake - vbt_v)
print clk_to_decision_ns decision_small_ns clock_path_ns integration_ns part_swing_v balance_mv
let reset_close_ns = 1e9*(tclose - thit)
let reset_open_ns = 1e9*(topen - tfall)
let reset_width_ns = 1e9*(topen - tclose)
print vbo_v vbt_v vbo_settle_mv vbt_settle_mv
print reset_close_ns reset_open_ns reset_width_ns
.endc
.end
