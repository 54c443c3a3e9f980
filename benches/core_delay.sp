kutter-spark drawn core clock-to-decision delay

.include supplies.spice
.param vdd=1.2 tclk=4n cdet=30f

* reltol=1e-4 and trtol=1 as in the pixel's delay bench, where the default
* tolerance let compares 0.25 mV from the balance decide differently. The step
* cap of 50 ps keeps each 30 ps clock edge and the decision resolved.
.options reltol=1e-4 trtol=1

* clock through kit buffers, the last one the phase generator's driver
Vclk clk_s 0 PULSE(0 {vdd} 0 30p 30p {tclk/2-30p} {tclk})
Xbclk clk clk_s vddb 0 sg13g2_buf_4
Xckn ckn clk vddb 0 sg13g2_inv_2
Xdrv clkc ckn vdd 0 sg13g2_inv_8

* wake at 2 ns: bias on, hold preset to vcal, pump idle
Ven en_s 0 PWL(0 0 2n 0 2.05n {vdd})
Vhi mode_hi 0 {vdd}
Vlo mode_lo 0 0
Xbbias bias_en en_s vddb 0 sg13g2_buf_1
Xbpreset preset mode_hi vddb 0 sg13g2_buf_1
Xbpump pump mode_lo vddb 0 sg13g2_buf_1
Xbcoarse coarse mode_lo vddb 0 sg13g2_buf_1

* det and ref from their levels through the on-resistance of the reset switches
* det sits at vrst + v(Vin) behind about 2 kohm, ref at vrst behind a quarter of that.
Vin vin_s vrst DC 0
Rdet vin_s det 2k
Rref vrst ref 500
XCref ref 0 cap_cmim w=8.94u l=8.94u

* hold starts at vcal, where the preset holds it, since the transient starts from zero
.ic v(xcore.vhold)=0.56

Xcore det ref vcal vrst ibias clkc hit pump coarse preset bias_en outp outn vdd vdd 0 core

* output latch as the load, from the kit's cells as in the pixel
Xset q outp qb vdd 0 sg13g2_nor2_1
Xreset qb outn q vdd 0 sg13g2_nor2_2
Xbuf hit qb vdd 0 sg13g2_inv_2
Xlhit hit_l hit vddb 0 sg13g2_buf_1

.tran 10p 112n 0 50p

.control
save v(clk) v(hit) v(vdd)

* Compare k starts at k*tclk. The bias has the first 8 cycles after the wake,
* and the search starts after compare 9. The input changes 2.2 ns into a
* compare, after the decision, and holds for the next one.
let tclk = 4n
let first = 9
let steps = 13

* run through the bias window
stop when time > 38.2n
run
delete all

* balance point by successive approximation, one compare a step
let low = -80m
let high = 80m
let n = 0
while n lt steps
  let mid = (low + high)/2
  alter Vin dc = $&mid
  let next = (first + n + 1)*tclk + 2.2n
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

* plus 1 mV to clear hit, then minus 1 mV, plus 1 mV, minus 0.25 mV and plus 0.25 mV
* det below the balance is a hit, so hit rises at each minus and falls at each plus.
let kset = first + steps + 1
let kminus = kset + 1
let kplus = kminus + 1
let kminus4 = kplus + 1
let kplus4 = kminus4 + 1
let k = kset
foreach offset 1m -1m 1m -0.25m 0.25m
  let level = balance + $offset
  alter Vin dc = $&level
  let next = k*tclk + 2.2n
  stop when time > $&next
  resume
  delete all
  let k = k + 1
end
resume

* delay from the clock pin to hit, at each sign
let half = v(vdd)[length(time) - 1]/2
let tm1 = kminus*tclk - 0.2n
let tp1 = kplus*tclk - 0.2n
let tm4 = kminus4*tclk - 0.2n
let tp4 = kplus4*tclk - 0.2n
meas tran dminus1 trig v(clk) val=$&half rise=1 td=$&tm1 targ v(hit) val=$&half rise=1 td=$&tm1
meas tran dplus1 trig v(clk) val=$&half rise=1 td=$&tp1 targ v(hit) val=$&half fall=1 td=$&tp1
meas tran dminus4 trig v(clk) val=$&half rise=1 td=$&tm4 targ v(hit) val=$&half rise=1 td=$&tm4
meas tran dplus4 trig v(clk) val=$&half rise=1 td=$&tp4 targ v(hit) val=$&half fall=1 td=$&tp4

let clk_to_decision_ns = 1e9*max(dplus1, dminus1)
let decision_small_ns = 1e9*max(dplus4, dminus4)
let balance_mv = 1e3*balance
print clk_to_decision_ns decision_small_ns balance_mv
.endc
.end
