kutter-spark offset before and after compensation

.include supplies.spice
.include fixture.spice
.param vdd=1.2 tclk=4n cdet=30f

* tolerance and step cap
* The search and COARSE run at the default reltol with trtol 1, because at trtol 7 the
* run stopped at 201 ns with a time step too small on vrst. FINE and the staircase run
* at reltol 1e-4 from cycle 133, because every FINE decision and every read of the
* staircase lies within 100 uV of the balance. With FINE at the default tolerance the
* hold settled 1.4 mV low at typ, and the staircase read +0.55 mV where it reads -0.05
* mV now. KLU stalled in Newton iterations once COARSE began, so the default solver is
* used. TMAX 1 ns is only felt over the idle start, because every clock edge is a
* breakpoint.
.options reltol=1e-3 trtol=1

* clock held high until 18 ns, then rising at every multiple of tclk
* The comparator decides once and the reset closes while the supplies and the bias come up. Eleven
* cycles then run before the search, so the bias reaches its clocked level first.
Vclk clk_s 0 PULSE({vdd} 0 {5*tclk-tclk/2} 30p 30p {tclk/2-30p} {tclk})
Xbclk clk clk_s vddb 0 sg13g2_buf_4

* modes, in cycles of 4 ns
* Preset holds the hold at vcal up to the end of the search (cycle 37). The pump runs COARSE from
* cycle 38 to 133 and FINE to 181, each level changing just after a rising edge as the sequencer does.
* COARSE's 96 steps of about 1.7 mV reach 0.16 V of hold either way. With 64 steps, samples
* whose raw offset was near -40 mV ran out of COARSE, and at -49.5 mV one still does.
* The mode lines come from bench sources through 1 kohm, since a kit buffer on each adds a tenth of the devices.
Rclken vddb clk_en 1k
Rbias vddb bias_en 1k
Rstep step_en 0 1k
Vpreset preset_s 0 PWL(0 {vdd} 148.3n {vdd} 148.35n 0)
Rpreset preset_s preset 1k
Vpump pump_s 0 PWL(0 0 152.3n 0 152.35n {vdd} 728.3n {vdd} 728.35n 0)
Rpump pump_s pump_en 1k
Vcoarse coarse_s 0 PWL(0 0 152.3n 0 152.35n {vdd} 536.3n {vdd} 536.35n 0)
Rcoarse coarse_s coarse 1k

* raw offset: successive approximation of det's reset level, one bit every two cycles
* Bit k is decided at edge 16 + 2k and moves acc by 80 mV / 2^(k+1), up when hit is high, while hit
* holds that decision.
* The cycle in between resets det to the new level, so its own decision is not used.
Vwin win 0 PWL(0 0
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
Bsar 0 acc I=1p/1.75n*v(win)*tanh((v(hit)-{vdd/2})/20m)
Cacc acc 0 1p
Racc acc 0 1T

* residual: staircase of 100 uV a cycle from -1.0 mV, from cycle 184
Vstair stair 0 PWL(0 0 737.40n 0 737.45n -1.0m 741.40n -1.0m 741.45n -0.9m 745.40n -0.9m
+ 745.45n -0.8m 749.40n -0.8m 749.45n -0.7m 753.40n -0.7m 753.45n -0.6m 757.40n -0.6m
+ 757.45n -0.5m 761.40n -0.5m 761.45n -0.4m 765.40n -0.4m 765.45n -0.3m 769.40n -0.3m
+ 769.45n -0.2m 773.40n -0.2m 773.45n -0.1m 777.40n -0.1m 777.45n 0.0m 781.40n 0.0m
+ 781.45n 0.1m 785.40n 0.1m 785.45n 0.2m 789.40n 0.2m 789.45n 0.3m 793.40n 0.3m
+ 793.45n 0.4m 797.40n 0.4m 797.45n 0.5m 801.40n 0.5m 801.45n 0.6m 805.40n 0.6m
+ 805.45n 0.7m 809.40n 0.7m 809.45n 0.8m 813.40n 0.8m 813.45n 0.9m 817.40n 0.9m
+ 817.45n 1.0m)

* det's reset level: the search result until cycle 37, then vrst and the staircase
Vsaron saron 0 PWL(0 1 148.3n 1 148.35n 0)
Bdet vrst_det vrst V=v(acc)*v(saron)+v(stair)

* hold starts at vcal, where the preset holds it, since the transient starts from zero
* The kit capacitor takes its initial condition on its inner node.
.ic v(xfix.xcore.vhold)=0.56 v(xfix.xcore.xpump.xchold.1)=0.56 v(acc)=0
Xfix det vrst_det vrst vcal ibias clk clk_en bias_en preset step_en pump_en coarse hit step_hi vdd 0 fixture
Xlstep step_load step_hi vddb 0 sg13g2_inv_1
Xlhit hit_l hit vddb 0 sg13g2_buf_1

.tran 50p 825n 0 1n uic

.control
save v(hit) v(det) v(xfix.ref) v(xfix.xcore.vhold) v(vcal) v(acc) v(xfix.xcore.vbo)
stop when time > 534n
run

* stop when the run broke off, because resume would start it again
let reached = time[length(time) - 1]
if reached lt 533n
  echo run broke off at $&reached s
  quit 1
end
delete all
option reltol=1e-4
resume

* search result and the bias over the search
meas tran acc_end find v(acc) at=148.2n
meas tran vbo_first find v(xfix.xcore.vbo) at=64n
meas tran vbo_last find v(xfix.xcore.vbo) at=144n

* hold after COARSE and after FINE, and what is left on det and ref once the reset opens
meas tran hold_coarse find v(xfix.xcore.vhold) at=536.3n
meas tran hold_fine find v(xfix.xcore.vhold) at=728.3n
meas tran vcal_fine find v(vcal) at=728.3n
meas tran det_open find v(det) at=734.5n
meas tran ref_open find v(xfix.ref) at=734.5n
let raw_mv = 1e3*acc_end
let vbo_drift_mv = 1e3*(vbo_last - vbo_first)
let hold_shift_mv = 1e3*(hold_fine - vcal_fine)
let det_ref_mv = 1e3*(det_open - ref_open)
set kept = ( "$&raw_mv" "$&vbo_first" "$&vbo_drift_mv" "$&hold_coarse" "$&hold_fine" "$&hold_shift_mv" "$&det_ref_mv" )

* pump steps: hold sampled 0.3 ns after each edge, one pump pulse between samples
* Later in the cycle the offset pair's tail kicks the hold by up to 0.3 mV after the decision.
linearize v(hit) v(xfix.xcore.vhold)
let step = time[1] - time[0]
let hold = v(xfix.xcore.vhold)
let sums = vector(4)
let counts = vector(4)
let n = 38
while n lt 182
  let now = hold[floor((n*4n + 0.3n)/step + 0.5)]
  let next = hold[floor(((n + 1)*4n + 0.3n)/step + 0.5)]
  let change = 1e3*(next - now)
  let slot = 0
  if n gt 133
    let slot = 2
  end
  if change lt 0
    let slot = slot + 1
  end
  let sums[slot] = sums[slot] + abs(change)
  let counts[slot] = counts[slot] + 1
  let n = n + 1
end

* residual: hit at edge 186 + k holds the decision on staircase level k
let flips = 0
let last = 1
let ones = 0
let k = 0
while k lt 21
  let at = floor((186 + k)*4n/step + 0.5)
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
let raw_mv = $kept[1]
let vbo_v = $kept[2]
let vbo_drift_mv = $kept[3]
let hold_coarse_v = $kept[4]
let hold_v = $kept[5]
let hold_shift_mv = $kept[6]
let det_ref_mv = $kept[7]
print raw_mv vbo_v vbo_drift_mv hold_coarse_v hold_v hold_shift_mv det_ref_mv
if counts[0] gt 0
  let pump_up_coarse_mv = sums[0]/counts[0]
  print pump_up_coarse_mv
end
if counts[1] gt 0
  let pump_down_coarse_mv = sums[1]/counts[1]
  print pump_down_coarse_mv
end
if counts[2] gt 0
  let pump_up_fine_mv = sums[2]/counts[2]
  print pump_up_fine_mv
end
if counts[3] gt 0
  let pump_down_fine_mv = sums[3]/counts[3]
  print pump_down_fine_mv
end
print flips
if bottom = 1 and top = 0
  let residual_mv = -1.0 + 0.1*ones - 0.05
  print residual_mv
end
.endc
.end
