kutter-spark clock-to-decision delay

.include supplies.spice
.include fixture.spice
.param vdd=1.2 tclk=4n cdet=30f vbal=0 vsig=0

* clock through a kit buffer, rising at every multiple of tclk
Vclk clk_s 0 PULSE(0 {vdd} 0 30p 30p {tclk/2-30p} {tclk})
Xbclk clk clk_s vddb 0 sg13g2_buf_4

* static modes through kit buffers, hold preset to vcal
Vhi mode_hi 0 {vdd}
Vlo mode_lo 0 0
Xbclken clk_en mode_hi vddb 0 sg13g2_buf_1
Xbbias bias_en mode_hi vddb 0 sg13g2_buf_1
Xbpreset preset mode_hi vddb 0 sg13g2_buf_1
Xbstep step_en mode_lo vddb 0 sg13g2_buf_1
Xbpump pump_en mode_lo vddb 0 sg13g2_buf_1
Xbcoarse coarse mode_lo vddb 0 sg13g2_buf_1

* input: det resets to vrst + vbal - vsig, + vsig, - vsig, changed while the reset is closed
Vin vrst_det vrst PWL(0 {vbal-vsig} 5.5n {vbal-vsig} 5.55n {vbal+vsig} 9.5n {vbal+vsig} 9.55n {vbal-vsig})
* hold starts at vcal, where the preset holds it, since the transient starts from zero
* The kit capacitor takes its initial condition on its inner node.
.ic v(xfix.xcore.vhold)=0.8 v(xfix.xcore.xpump.xchold.1)=0.8
Xfix det vrst_det vrst vcal ibias clk clk_en bias_en preset step_en pump_en coarse hit step_hi vdd 0 fixture
Xlstep step_load step_hi vddb 0 sg13g2_inv_1
Xlhit hit_l hit vddb 0 sg13g2_buf_1

.tran 10p 16n uic

.control
save v(clk) v(xfix.clkc) v(hit) v(xfix.xcore.xcomp.dip)

* balance point by successive approximation, with no signal
let low = -80m
let high = 80m
let n = 0
while n lt 11
  let mid = (low + high)/2
  alterparam vbal = $&mid
  reset
  run
  meas tran late find v(hit) at=15.5n
  if late gt 0.6
    let low = mid
  else
    let high = mid
  end
  let n = n + 1
end
let balance = (low + high)/2
set balance_v = "$&balance"
alterparam vbal = $&balance
alterparam vsig = 1m
reset
run

* plus 1 mV clears hit at 8 ns, minus 1 mV sets it at 12 ns
meas tran tplus trig v(clk) val=0.6 rise=1 td=7.5n targ v(hit) val=0.6 fall=1 td=7.5n
meas tran tminus trig v(clk) val=0.6 rise=1 td=11.5n targ v(hit) val=0.6 rise=1 td=11.5n
meas tran tint trig v(xfix.clkc) val=0.6 rise=1 td=7.5n targ v(xfix.xcore.xcomp.dip) val=0.6 fall=1 td=7.5n
let clk_to_decision_ns = 1e9*max(tplus, tminus)
let integration_ns = 1e9*tint
let balance_mv = 1e3*$balance_v
print clk_to_decision_ns integration_ns balance_mv
.endc
.end
