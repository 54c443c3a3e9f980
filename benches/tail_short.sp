kutter-spark tail bias short
* Written by benches/write_decks.py (missing decision); edit the writer, not this file.

.include supplies.spice
.include ../cells/pixel.spice
.param vdd=1.2 tclk=4n cdet=30f

* clock through a kit buffer, rising at multiples of tclk
* The clock starts two cycles before rst_n rises, because every edge costs time steps
* and nothing but the preset acts while rst_n is low.
Vclk clk_s 0 PULSE(0 {vdd} {tclk*floor(100n/tclk-2)} 30p 30p {tclk/2-30p} {tclk})
Xbclk clk clk_s vddb 0 sg13g2_buf_4

* cold start: rst_n low for 100 ns, en 1 cycles later
Vrstn rst_n_s 0 PWL(0 0 100n 0 100.05n {vdd})
Xbrstn rst_n rst_n_s vddb 0 sg13g2_buf_1
Ven en_s 0 PWL(0 0 {100n+1*tclk+0.5n} 0 {100n+1*tclk+0.55n} {vdd})
Xben en en_s vddb 0 sg13g2_buf_1

* trim code 8, static pins tied to the supply rails through 1 kohm
Rtrim3 vdd trim3 1k
Rtrim2 0 trim2 1k
Rtrim1 0 trim1 1k
Rtrim0 0 trim0 1k

* abstol 1e-11 lets the slow_hot run past 361 ns, where it stopped with a time step too
* small at the default. Such stops fall where an event of the co-simulation meets an
* analog edge, and a co-simulation delay of 140 ps or reltol 8e-4 also moved it.
.options abstol=1e-11

* tail bias shorted to ground in the low phase of cycle 106, after valid has risen
* The switch is the bench's, a kit NMOS on the core's vbt node, so the next compare has no tail current.
Vshort short_s 0 PWL(0 0 {106*tclk+0.75*tclk} 0 {106*tclk+0.75*tclk+50p} {vdd})
Xbshort short short_s vddb 0 sg13g2_buf_1
XMshort xpixel.xcore.vbt short 0 0 sg13_lv_nmos w=2u l=0.13u

* 1000 e hits: every other window up to cycle 104, then every window
Ihit102 det 0 PULSE(0 1.60218e-07 {102*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit104 det 0 PULSE(0 1.60218e-07 {104*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit105 det 0 PULSE(0 1.60218e-07 {105*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit106 det 0 PULSE(0 1.60218e-07 {106*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit107 det 0 PULSE(0 1.60218e-07 {107*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit108 det 0 PULSE(0 1.60218e-07 {108*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit109 det 0 PULSE(0 1.60218e-07 {109*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit110 det 0 PULSE(0 1.60218e-07 {110*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit111 det 0 PULSE(0 1.60218e-07 {111*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit112 det 0 PULSE(0 1.60218e-07 {112*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit113 det 0 PULSE(0 1.60218e-07 {113*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit114 det 0 PULSE(0 1.60218e-07 {114*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit115 det 0 PULSE(0 1.60218e-07 {115*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit116 det 0 PULSE(0 1.60218e-07 {116*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit117 det 0 PULSE(0 1.60218e-07 {117*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)

Xpixel det clk rst_n en trim3 trim2 trim1 trim0 vrst vcal vthr ibias hit valid cal_timeout vdd 0 pixel

* next-stage loads
Xlhit hit_l hit vddb 0 sg13g2_buf_1
Xlvalid valid_l valid vddb 0 sg13g2_buf_1
Xltimeout timeout_l cal_timeout vddb 0 sg13g2_buf_1

* Cap the step at 1 ns: every edge sets its own fine steps, and a finer cap only adds
* points to the quiet part of each cycle.
.tran 100p {119*tclk} 0 1n uic

.control
save v(clk_s) v(hit) v(valid)

* The d_cosim sequencer makes ngspice cut trtol to 1 for the whole circuit. Leave it
* there: xtrtol=7 halved the run time but changed the stream at fast_hot and stopped
* the run at slow_hot with a time step too small.
run

* take the clock period from the run, so tclk needs no copy here
meas tran tper trig v(clk_s) val=0.6 rise=10 targ v(clk_s) val=0.6 rise=11
set period = "$&tper"

* a run that broke off leaves no cycles to count, so it must fail
let reached = time[length(time) - 1]
if reached lt 118.75*$period
  echo run broke off at $&reached s
  quit 1
end
linearize v(hit) v(valid)
let step = time[1] - time[0]

* reads of windows 101 to 105, before the short reaches a compare
compose expect values 0 1 0 1 1
let correct_before = 0
let k = 0
while k lt 5
  let at = floor((101+k+2)*$period/step + 0.5)
  let seen = v(hit)[at] gt 0.6
  let good = v(valid)[at] gt 0.6
  if good and (seen = expect[k])
    let correct_before = correct_before + 1
  end
  let k = k + 1
end

* window 106 is the first that a compare without tail current reads
let hits_after = 0
let valid_after = 0
let k = 0
while k lt 10
  let at = floor((106+k+2)*$period/step + 0.5)
  let seen = v(hit)[at] gt 0.6
  let good = v(valid)[at] gt 0.6
  let hits_after = hits_after + seen
  let valid_after = valid_after + good
  let k = k + 1
end
* cycle at which valid was first seen
let valid_cycle = 106
let k = 0
while k lt 106
  let at = floor(k*$period/step + 0.5)
  if (v(valid)[at] gt 0.6) and (valid_cycle = 106)
    let valid_cycle = k
  end
  let k = k + 1
end
print valid_cycle correct_before hits_after valid_after
.endc
.end
