kutter-spark offset before and after compensation

.include supplies.spice
.include fixture.spice
.param vdd=1.2 tclk=4n cdet=30f

* tolerance and step cap
* The whole run is at reltol 1e-4, because at the default the Newton tolerance on the
* 0.9 V nodes is larger than the 40 uV steps being resolved. The modes come from bench
* sources, but trtol stays at 1, because at trtol 7 sample 14 of 30 at typ stopped in
* calibration with a time step too small on vrst. trtol 7 had given the same raw offset
* and a hold within a fine step at about 60 % of the time, and its staircase read 0.1 mV
* lower in a sample at typ. KLU stalled in Newton iterations once COARSE
* began, so the default solver is used. TMAX 1 ns is felt only over the idle start,
* because every clock edge is a breakpoint.
.options reltol=1e-4 trtol=1

* clock held high until 18 ns, then rising at every multiple of tclk
Vclk clk_s 0 PULSE({vdd} 0 {5*tclk-tclk/2} 30p 30p {tclk/2-30p} {tclk})
Xbclk clk clk_s vddb 0 sg13g2_buf_4

* modes from bench sources, each set by the control block 0.2 ns after a rising edge
* as the sequencer sets it, after its rules for COARSE, FINE and ARM
* Preset holds the hold at vcal until COARSE starts at edge 17. The mode lines go
* through 1 kohm, since a kit buffer on each adds a tenth of the devices.
Rclken vddb clk_en 1k
Rbias vddb bias_en 1k
Rstep step_en 0 1k
Vpreset preset_s 0 PWL(0 {vdd} 68.3n {vdd} 68.35n 0)
Rpreset preset_s preset 1k
Vpump pump_s 0 0
Rpump pump_s pump_en 1k
Vcoarse coarse_s 0 0
Rcoarse coarse_s coarse 1k

* det's reset level above vrst, the search level and then the staircase
* acc is a source that the control block sets while the reset is closed.
Vsar acc 0 0
Bdet vrst_det vrst V=v(acc)

* hold starts at vcal, where the preset holds it, since the transient starts from zero
* The operating point at zero supply carries it to the kit capacitor's inner node,
* which uic would leave at zero.
.ic v(xfix.xcore.vhold)=0.56 v(acc)=0
Xfix det vrst_det vrst vcal ibias clk clk_en bias_en preset step_en pump_en coarse hit step_hi vdd 0 fixture
Xlstep step_load step_hi vddb 0 sg13g2_inv_1
Xlhit hit_l hit vddb 0 sg13g2_buf_1

.tran 50p 6u 0 1n

.control
save v(hit) v(det) v(xfix.ref) v(xfix.xcore.vhold) v(vcal) v(xfix.xcore.vbo) v(vdd)
let tclk = 4n
let first = 8
let bits = 9

* raw offset: successive approximation of det's reset level, one compare a bit
* Compare first + k reads bit k. Its decision is in by 1.6 ns, while the reset is
* closed, so the new level reaches det before the next compare.
let level = 0
let size = 20m
let n = 0
let next = first*tclk + 1.6n
stop when time > $&next
run
while n lt bits
  delete all
  let last = length(time) - 1
  if time[last] lt (first + n)*tclk + 1.5n
    echo run broke off in the search at $&time[last] s
    quit 1
  end
  if n = 0
    let vbo_first = v(xfix.xcore.vbo)[last]
  end
  if v(hit)[last] gt v(vdd)[last]/2
    let level = level + size
  else
    let level = level - size
  end
  let size = size/2
  let n = n + 1
  if n lt bits
    alter Vsar dc = $&level
    let next = (first + n)*tclk + 1.6n
    stop when time > $&next
    resume
  end
end
let raw_mv = 1e3*level
let vbo_v = vbo_first
let vbo_drift_mv = 1e3*(v(xfix.xcore.vbo)[length(time) - 1] - vbo_first)
let high = v(vdd)[length(time) - 1]
alter Vsar dc = 0

* calibration, one edge at a time
* At each edge the sequencer samples hit, which still holds the decision of the
* compare before. COARSE ends when four samples alternate, or in HALT after 256
* cycles. FINE lasts 48 cycles, and ARM follows only if FINE's last 16 samples hold
* at most 12 of one sign, else COARSE runs again, at most three times. ARM waits
* for the first sample from the 48th on that reads no hit, up to the 55th, and a
* hit there counts as a failed check.
let mode = 1
let count = 0
let seen = 0
let last1 = 0
let last2 = 0
let last3 = 0
let ones = 0
let retry = 0
let coarse_edge = first + bits
let fine_edge = 0
let next = coarse_edge*tclk + 0.2n
stop when time > $&next
resume
delete all
alter Vpump dc = $&high
alter Vcoarse dc = $&high
let n = coarse_edge + 1
while mode lt 3
  let next = n*tclk + 0.2n
  stop when time > $&next
  resume
  delete all
  let last = length(time) - 1
  if time[last] lt next
    echo run broke off in calibration at $&time[last] s
    quit 1
  end
  let sample = v(hit)[last] gt high/2
  if mode = 1
    if (seen = 3) and (last3 ne last2) and (last2 ne last1) and (last1 ne sample)
      alter Vcoarse dc = 0
      let mode = 2
      let count = 0
      let ones = 0
      if fine_edge = 0
        let fine_edge = n
      end
    else
      if count = 255
        echo HALT: COARSE ran out of cycles
        quit 1
      end
      let last3 = last2
      let last2 = last1
      let last1 = sample
      let seen = seen + (seen lt 3)
      let count = count + 1
    end
  else
    if count ge 32
      let ones = ones + sample
    end
    let failed = 0
    let done = 0
    if count = 47
      if (ones gt 12) or (ones lt 4)
        let failed = 1
      end
    end
    if (count ge 47) and (failed = 0)
      if sample = 0
        let done = 1
      else
        if count = 54
          let failed = 1
        end
      end
    end
    if done = 1
      alter Vpump dc = 0
      let mode = 3
    else
      if failed = 1
        if retry = 3
          echo HALT: FINE unbalanced after three retries
          quit 1
        end
        alter Vcoarse dc = $&high
        let mode = 1
        let retry = retry + 1
        let count = 0
        let seen = 0
      else
        let count = count + 1
      end
    end
  end
  let n = n + 1
end

* staircase in RUN, which starts at the next edge
* The levels are 50 uV apart near the balance and wider out, so the S-curve is
* resolved where the residuals fall and still reads high at the bottom and low at
* the top. Level k is set 1.6 ns into compare armed + k, and hit at edge
* armed + 2 + k holds its decision.
let armed = n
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
  alter Vsar dc = $&level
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

let coarse_cycles = fine_edge - coarse_edge
let fine_cycles = armed - fine_edge - 1
let fine_retries = retry

* hold after COARSE and after FINE, and what is left on det and ref once the reset opens
let after_coarse = fine_edge*tclk + 0.3n
let after_fine = (armed - 1)*tclk + 0.3n
let opened = (armed - 1)*tclk + 2.5n
meas tran hold_coarse find v(xfix.xcore.vhold) at=$&after_coarse
meas tran hold_fine find v(xfix.xcore.vhold) at=$&after_fine
meas tran vcal_fine find v(vcal) at=$&after_fine
meas tran det_open find v(det) at=$&opened
meas tran ref_open find v(xfix.ref) at=$&opened
let hold_shift_mv = 1e3*(hold_fine - vcal_fine)
let det_ref_mv = 1e3*(det_open - ref_open)
set kept = ( "$&raw_mv" "$&vbo_v" "$&vbo_drift_mv" "$&hold_coarse" "$&hold_fine" "$&hold_shift_mv" "$&det_ref_mv" "$&coarse_cycles" "$&fine_cycles" "$&fine_retries" )
set edges = ( "$&coarse_edge" "$&fine_edge" "$&armed" "$&levels" )

* pump steps: hold sampled 0.3 ns after each edge, one pump pulse between samples
* Later in the cycle the offset pair's tail kicks the hold by up to 0.3 mV after the decision.
linearize v(hit) v(xfix.xcore.vhold)
let tclk = 4n
let coarse_edge = $edges[1]
let fine_edge = $edges[2]
let armed = $edges[3]
let levels = $edges[4]
let step = time[1] - time[0]
let hold = v(xfix.xcore.vhold)
let sums = 0*vector(4)
let counts = 0*vector(4)
* Only the first COARSE and the last FINE are counted, so a FINE that failed its
* check and the COARSE after it are left out.
let n = coarse_edge
while n lt armed - 1
  let now = hold[floor((n*tclk + 0.3n)/step + 0.5)]
  let next = hold[floor(((n + 1)*tclk + 0.3n)/step + 0.5)]
  let change = 1e3*(next - now)
  let slot = 0
  if n ge fine_edge
    let slot = 2
  end
  if change lt 0
    let slot = slot + 1
  end
  if (n lt fine_edge) or (n ge armed - 49)
    let sums[slot] = sums[slot] + abs(change)
    let counts[slot] = counts[slot] + 1
  end
  let n = n + 1
end

* residual: the S-curve's mean by the trapezoid rule over the levels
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
let raw_mv = $kept[1]
let vbo_v = $kept[2]
let vbo_drift_mv = $kept[3]
let hold_coarse_v = $kept[4]
let hold_v = $kept[5]
let hold_shift_mv = $kept[6]
let det_ref_mv = $kept[7]
let coarse_cycles = $kept[8]
let fine_cycles = $kept[9]
let fine_retries = $kept[10]
print raw_mv vbo_v vbo_drift_mv hold_coarse_v hold_v hold_shift_mv det_ref_mv
print coarse_cycles fine_cycles fine_retries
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
if seen[0] = 1 and seen[levels - 1] = 0
  let residual_mv = 1e3*balance
  print residual_mv
end
.endc
.end
