kutter-spark compare at the balance

.include supplies.spice
.include fixture.spice
.param vdd=1.2 tclk=4n cdet=40f

* reltol=1e-4 and trtol=1 as in the delay bench, so that compares near the
* balance decide the same way at the same input. The step cap of 50 ps keeps
* each 30 ps clock edge and the decision resolved.
.options reltol=1e-4 trtol=1

* clock through a kit buffer, rising at every multiple of tclk
Vclk clk_s 0 PULSE(0 {vdd} 0 30p 30p {tclk/2-30p} {tclk})
Xbclk clk clk_s vddb 0 sg13g2_buf_4

* wake at 2 ns: bias and clock enabled together, hold preset to vcal
Ven en_s 0 PWL(0 0 2n 0 2.05n {vdd})
Vhi mode_hi 0 {vdd}
Vlo mode_lo 0 0
Xbclken clk_en en_s vddb 0 sg13g2_buf_1
Xbbias bias_en en_s vddb 0 sg13g2_buf_1
Xbpreset preset mode_hi vddb 0 sg13g2_buf_1
Xbstep step_en mode_lo vddb 0 sg13g2_buf_1
Xbpump pump_en mode_lo vddb 0 sg13g2_buf_1
Xbcoarse coarse mode_lo vddb 0 sg13g2_buf_1

* input: det resets to vrst + v(Vin), as in the delay bench
Vin vin_c 0 DC 0
Ein vin_s vin_c vrst 0 1
Rin vin_s vrst_det 10
Cin vrst_det 0 10p
.ic v(vrst_det)=0.9

* hold starts at vcal, where the preset holds it
.ic v(xfix.xcore.vhold)=0.56
Xfix det vrst_det vrst vcal ibias clk clk_en bias_en preset step_en pump_en coarse hit step_hi vdd 0 fixture
Xlstep step_load step_hi vddb 0 sg13g2_inv_1
Xlhit hit_l hit vddb 0 sg13g2_buf_1

.tran 10p 290n 0 50p

.control
save v(clk) v(hit) v(vdd) v(det) v(vrst) v(vrst_det) v(xfix.ref) v(xfix.rstb) v(xfix.outp) v(xfix.outn) v(xfix.undecided)

* Compare k starts at k*tclk, and the input set during compare k-1 is the level
* that det resets to before compare k. BIAS takes the first 8 cycles after the
* wake.
let tclk = 4n
let first = 9
let coarse_steps = 14
let fine_steps = 22

* run through the bias window
stop when time > 37.6n
run
delete all

* balance by successive approximation, one compare a step
* The input changes 1.6 ns into a compare, once its decision is in.
let low = -80m
let high = 80m
let n = 0
while n lt coarse_steps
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

* fine pass, each test compare after a conditioning compare 5 mV above
* Every test compare then starts from the same history, so the search closes
* on one balance and its last compares sit on it. A test compare may decide as
* late as its falling edge, so the inputs change 0.3 ns into a compare, before
* det is reset, and each outcome is read 0.3 ns into the compare after it.
* The window is 3 mV either side, because the history of the first pass moved
* its balance by up to 1 mV at slow_cold.
let centre = (low + high)/2
let low = centre - 3m
let high = centre + 3m
let conditioning = centre + 5m
let ktest = first + coarse_steps + 2
let kfirst = ktest

* tighter tolerances for the fine pass
* At reltol 1e-4 the node voltages settle to about 100 uV, so the search stops
* well short of the balance and its slowest compare decides like one 0.1 mV
* away. At reltol 1e-5 and vntol 10 nV it comes closer, and its slowest
* compares run into the comparator's own time-out at the slow corners.
option reltol=1e-5 vntol=1e-8
alter Vin dc = $&conditioning
let next = (ktest - 1)*tclk + 0.3n
stop when time > $&next
resume
delete all
let n = 0
while n lt fine_steps
  let mid = (low + high)/2
  alter Vin dc = $&mid
  let next = ktest*tclk + 0.3n
  stop when time > $&next
  resume
  delete all
  alter Vin dc = $&conditioning
  let next = (ktest + 1)*tclk + 0.3n
  stop when time > $&next
  resume
  delete all
  let last = length(time) - 1
  if v(hit)[last] gt v(vdd)[last]/2
    let low = mid
  else
    let high = mid
  end
  let ktest = ktest + 2
  let n = n + 1
end
let kend = ktest
let stop_at = kend*tclk + 0.5n
stop when time > $&stop_at
resume

* decision of each test compare, from the clock pin to the first comparator
* output, and the phase generator's undecided flag at the falling edge, which
* the sequencer samples
* The margin is the time from the flag's fall to the clock pin's falling edge,
* negative where the flag falls after that edge or not at all.
* The residual is det minus ref, each from its reset level, as the reset opens
* after the falling edge. The memory of a test compare is the change of that
* residual from the conditioning compare after it. A reset that does not open
* within 0.5 ns of the edge gives no residual, and the memory is then 1 V.
let half = v(vdd)[length(time) - 1]/2
let decided = v(xfix.outp) + v(xfix.outn)
let residual = v(det) - v(vrst_det) - v(xfix.ref) + v(vrst)
let slowest_ns = 0
let undecided = 0
let margin_ns = 4
let memory_mv = 0
let k = kfirst
while k lt kend
  let tstart = k*tclk - 0.2n
  let tpin = 0
  let tdec = 1
  let tfall = 0
  meas tran tpin when v(clk)=$&half rise=1 td=$&tstart
  meas tran tdec when decided=$&half rise=1 td=$&tstart
  meas tran tfall when v(clk)=$&half fall=1 td=$&tstart
  meas tran flag find v(xfix.undecided) at=$&tfall
  let tclear = tfall + tclk
  meas tran tclear when v(xfix.undecided)=$&half fall=1 td=$&tpin
  if 1e9*(tfall - tclear) lt margin_ns
    let margin_ns = 1e9*(tfall - tclear)
  end
  if flag gt half
    let undecided = undecided + 1
  end
  let late_ns = 1e9*(tdec - tpin)
  if late_ns gt slowest_ns
    let slowest_ns = late_ns
  end
  let tnext = tfall + tclk
  let topen = 1
  let topen_next = 1
  meas tran topen when v(xfix.rstb)=$&half rise=1 td=$&tfall
  meas tran topen_next when v(xfix.rstb)=$&half rise=1 td=$&tnext
  let change_mv = 1000
  if (topen - tfall lt 0.5n) and (topen_next - tnext lt 0.5n)
    meas tran residual_test find residual at=$&topen
    meas tran residual_next find residual at=$&topen_next
    let change_mv = 1e3*abs(residual_test - residual_next)
  end
  if change_mv gt memory_mv
    let memory_mv = change_mv
  end
  let k = k + 2
end

let decision_ns = slowest_ns
let balance_mv = 1e3*(low + high)/2
print decision_ns undecided margin_ns memory_mv balance_mv
.endc
.end
