kutter-spark span that the offset pump drives

.include supplies.spice
.include ../cells/core.spice
.param vdd=1.2 tclk=4n cdet=30f

* hold levels 20 mV apart, from 20 mV to 40 mV below vdd, three cycles each
* The bench sets each level, since ramping the hold through the supply with the
* pump took about 900 cycles a direction at slow_cold and four CPU minutes.
.param nbias=8 spacing=20m nlevels={floor(vdd/spacing + 0.5) - 2}
.param tfirst={nbias*tclk} tstop={(nbias + 3*nlevels)*tclk + 2n}

* tolerance and step cap
* The default tolerance is kept, because between the pump's edges the hold only ramps at a
* constant current. TMAX 1 ns lets the solver skip the idle half of each cycle.

* clock through a kit buffer, rising at every multiple of tclk
Vclk clk_s 0 PULSE(0 {vdd} 0 30p 30p {tclk/2-30p} {tclk})
Xbclk clk clk_s vddb 0 sg13g2_buf_4

* pump pulse in the low phase, gated as in the phase generator, off over BIAS
Vpe pe_s 0 PWL(0 {vdd} {tfirst-3.7n} {vdd} {tfirst-3.65n} 0)
Xbpe pe_n pe_s vddb 0 sg13g2_buf_1
Xpu pump clk pe_n vdd 0 sg13g2_nor2_1
Cwpump pump 0 2f

* each level: the bench sets the hold, then the pump steps up once and down once
* The hold is set through an ideal switch from 1.5 ns into the first cycle to 0.5 ns
* into the second, so the pump pulse of the first cycle is absorbed and the hold is
* free at every sample. The level moves on while the switch is open.
Bforce force 0 V=spacing*(1 + max(0, floor((time - tfirst + 2n)/(3*tclk))))
Vset set_s 0 PULSE(0 1 {tfirst+1.5n} 10p 10p 3n {3*tclk})
Sset xcore.vhold force set_s 0 setswitch
.model setswitch sw vt=0.5 vh=0.1 ron=1 roff=1e13

* direction forced by the bench, up in the second cycle of each level
* hit changes just after a rising edge, as the output latch's does.
Vhit hit_s 0 PULSE(0 {vdd} {tfirst+tclk+0.3n} 50p 50p {tclk-50p} {3*tclk})
Xbhit hit hit_s vddb 0 sg13g2_buf_1

* modes: bias on, COARSE, preset off
Vhi mode_hi 0 {vdd}
Vlo mode_lo 0 0
Xbbias bias_en mode_hi vddb 0 sg13g2_buf_1
Xbcoarse coarse mode_hi vddb 0 sg13g2_buf_1
Xbpreset preset mode_lo vddb 0 sg13g2_buf_1

* comparator idle in its precharge, det and ref at vrst
* The pump acts in the comparator's precharge phase, so the comparator's own
* compares would only add time points.
Vclkc clkc 0 0
Rdet det vrst 1k

* hold starts at the first level
* The operating point at zero supply carries it to the kit capacitor's inner node,
* which uic would leave at zero.
.ic v(xcore.vhold)=20m
Xcore det vrst vcal vrst ibias clkc hit pump coarse preset bias_en outp outn vdd vdd 0 core

.tran 0.1n {tstop} 0 1n

.control
save v(xcore.vhold) v(vdd) v(vcal)
run
linearize v(xcore.vhold) v(vdd) v(vcal)

* levels back from the parameters
let tclk = 4n
let nbias = 8
let spacing = 20m
let vsupply = v(vdd)[length(time) - 1]
let vref = v(vcal)[length(time) - 1]
let nlevels = floor(vsupply/spacing + 0.5) - 2

* hold 1 ns after each rising edge, with no pump pulse running
let step = time[1] - time[0]
let hold = v(xcore.vhold)
let up = vector(nlevels)
let down = vector(nlevels)
let level = vector(nlevels)
let j = 0
while j lt nlevels
  let first = nbias + 3*j
  let before = hold[floor(((first + 1)*tclk + 1n)/step + 0.5)]
  let between = hold[floor(((first + 2)*tclk + 1n)/step + 0.5)]
  let after = hold[floor(((first + 3)*tclk + 1n)/step + 0.5)]
  let up[j] = between - before
  let down[j] = between - after
  let level[j] = between
  let j = j + 1
end

* mid-range steps: the mean over levels within 0.1 V of half the supply
let up_sum = 0
let down_sum = 0
let count = 0
let j = 0
while j lt nlevels
  if abs(level[j] - vsupply/2) lt 0.1
    let up_sum = up_sum + up[j]
    let down_sum = down_sum + down[j]
    let count = count + 1
  end
  let j = j + 1
end
let up_mid = up_sum/count
let down_mid = down_sum/count
let centre = floor((vsupply/2)/spacing - 0.5)

* ends of each step's span, followed outward from the middle, between levels by interpolation
let ends = vector(4)
let ends[0] = level[0]
let ends[1] = level[nlevels - 1]
let ends[2] = level[0]
let ends[3] = level[nlevels - 1]
let side = 0
while side lt 4
  if side lt 2
    let steps = up/up_mid
  else
    let steps = down/down_mid
  end
  let direction = 1
  if side = 0 or side = 2
    let direction = -1
  end
  let j = centre
  let found = 0
  while found = 0 and j + direction ge 0 and j + direction lt nlevels
    let next = j + direction
    if steps[next] lt 0.5
      let ends[side] = level[j] + (level[next] - level[j])*(steps[j] - 0.5)/(steps[j] - steps[next])
      let found = 1
    end
    let j = next
  end
  let side = side + 1
end

* print the figures
let up_low_v = ends[0]
let up_high_v = ends[1]
let down_low_v = ends[2]
let down_high_v = ends[3]
let span_low_v = up_low_v
if down_low_v gt up_low_v
  let span_low_v = down_low_v
end
let span_high_v = up_high_v
if down_high_v lt up_high_v
  let span_high_v = down_high_v
end
let span_mid_v = (span_low_v + span_high_v)/2
let half_span_mv = 1e3*(span_high_v - span_low_v)/2
let vcal_from_mid_mv = 1e3*abs(vref - span_mid_v)
let vcal_above_mid_mv = 1e3*(vref - span_mid_v)
let coarse_up_mid_mv = 1e3*up_mid
let coarse_down_mid_mv = 1e3*down_mid
print span_low_v span_high_v span_mid_v half_span_mv vcal_from_mid_mv vcal_above_mid_mv
print coarse_up_mid_mv coarse_down_mid_mv up_low_v up_high_v down_low_v down_high_v
.endc
.end
