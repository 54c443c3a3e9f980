kutter-spark offset before and after compensation

.include supplies.spice
.include fixture.spice
.param vdd=1.2 tclk=4n cdet=30f vbal=0 pumpon=0

* clock through a kit buffer, rising at every multiple of tclk
Vclk clk_s 0 PULSE(0 {vdd} 0 30p 30p {tclk/2-30p} {tclk})
Xbclk clk clk_s vddb 0 sg13g2_buf_4

* modes: preset for 36 ns, coarse from cycle 10 to 90, fine to 138, then the pump stops
Vhi mode_hi 0 {vdd}
Vlo mode_lo 0 0
Xbclken clk_en mode_hi vddb 0 sg13g2_buf_1
Xbbias bias_en mode_hi vddb 0 sg13g2_buf_1
Xbstep step_en mode_lo vddb 0 sg13g2_buf_1
Vpreset preset_s 0 PWL(0 {vdd} 36n {vdd} 36.05n {vdd*(1-pumpon)})
Xbpreset preset preset_s vddb 0 sg13g2_buf_1
Vpump pump_s 0 PWL(0 0 40.3n 0 40.35n {vdd*pumpon} 552.3n {vdd*pumpon} 552.35n 0)
Xbpump pump_en pump_s vddb 0 sg13g2_buf_1
Vcoarse coarse_s 0 PWL(0 0 40.3n 0 40.35n {vdd} 360.3n {vdd} 360.35n 0)
Xbcoarse coarse coarse_s vddb 0 sg13g2_buf_1

* input: det resets to vrst + vbal, then a staircase of 100 uV a cycle from -1 mV at cycle 140
Vbal vrst_bal vrst {vbal}
Bstair vrst_det vrst_bal V=(time > 561.4n) ? (-1m + 100u*floor((time - 561.4n)/4n)) : 0
* hold starts at vcal, where the preset holds it, since the transient starts from zero
* The kit capacitor takes its initial condition on its inner node.
.ic v(xfix.xcore.vhold)=0.8 v(xfix.xcore.xpump.xchold.1)=0.8
Xfix det vrst_det vrst vcal ibias clk clk_en bias_en preset step_en pump_en coarse hit step_hi vdd 0 fixture
Xlstep step_load step_hi vddb 0 sg13g2_inv_1
Xlhit hit_l hit vddb 0 sg13g2_buf_1

.tran 100p 660n uic

.control
save v(clk_s) v(hit) v(det) v(xfix.ref) v(xfix.xcore.vhold)

* raw offset by successive approximation, with the hold at vcal
let low = -80m
let high = 80m
let n = 0
while n lt 11
  let mid = (low + high)/2
  alterparam vbal = $&mid
  reset
  tran 50p 16n uic
  meas tran late find v(hit) at=15.5n
  if late gt 0.6
    let low = mid
  else
    let high = mid
  end
  let n = n + 1
end
let raw = 1e3*(low + high)/2
set raw_v = "$&raw"

* calibration, then the staircase
alterparam vbal = 0
alterparam pumpon = 1
reset
run
meas tran hold_coarse_v find v(xfix.xcore.vhold) at=360n
meas tran hold_v find v(xfix.xcore.vhold) at=556n
meas tran det_open find v(det) at=558.5n
meas tran ref_open find v(xfix.ref) at=558.5n
let det_ref = 1e3*(det_open - ref_open)
set kept = ( "$&hold_coarse_v" "$&hold_v" "$&det_ref" )
linearize v(hit)
let step = time[1] - time[0]
let flips = 0
let last = 1
let crossing = 0
let k = 0
while k lt 21
  let at = floor((142 + k)*4n/step + 0.5)
  let seen = v(hit)[at] gt 0.6
  if seen ne last
    let flips = flips + 1
    let crossing = k
  end
  let last = seen
  let k = k + 1
end

* a staircase that never crosses, or crosses back, gives no residual
let raw_mv = $raw_v
let hold_coarse_v = $kept[1]
let hold_v = $kept[2]
let det_ref_mv = $kept[3]
if flips = 1 and crossing gt 0
  let residual_mv = -1 + 0.1*crossing - 0.05
  print raw_mv residual_mv hold_coarse_v hold_v det_ref_mv
else
  print raw_mv flips hold_coarse_v hold_v det_ref_mv
end
.endc
.end
