kutter-spark threshold
* Written by benches/write_decks.py (charge staircase); edit the writer, not this file.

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

* marker of the staircase's start, for the tolerance change a cycle before it
Vstair stair_mark 0 PWL(0 0 {185*tclk} 0 {185*tclk+50p} 1)

* staircase from cycle 186: empty, level, 1000 e, level, for each level
Ilevel0a det 0 PULSE(0 6.40871e-08 {187*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iprior0 det 0 PULSE(0 1.60218e-07 {188*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ilevel0b det 0 PULSE(0 6.40871e-08 {189*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ilevel1a det 0 PULSE(0 6.80925e-08 {191*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iprior1 det 0 PULSE(0 1.60218e-07 {192*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ilevel1b det 0 PULSE(0 6.80925e-08 {193*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ilevel2a det 0 PULSE(0 7.20979e-08 {195*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iprior2 det 0 PULSE(0 1.60218e-07 {196*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ilevel2b det 0 PULSE(0 7.20979e-08 {197*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ilevel3a det 0 PULSE(0 7.61034e-08 {199*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iprior3 det 0 PULSE(0 1.60218e-07 {200*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ilevel3b det 0 PULSE(0 7.61034e-08 {201*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ilevel4a det 0 PULSE(0 8.01088e-08 {203*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iprior4 det 0 PULSE(0 1.60218e-07 {204*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ilevel4b det 0 PULSE(0 8.01088e-08 {205*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ilevel5a det 0 PULSE(0 8.41143e-08 {207*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iprior5 det 0 PULSE(0 1.60218e-07 {208*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ilevel5b det 0 PULSE(0 8.41143e-08 {209*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ilevel6a det 0 PULSE(0 8.81197e-08 {211*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iprior6 det 0 PULSE(0 1.60218e-07 {212*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ilevel6b det 0 PULSE(0 8.81197e-08 {213*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ilevel7a det 0 PULSE(0 9.21252e-08 {215*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iprior7 det 0 PULSE(0 1.60218e-07 {216*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ilevel7b det 0 PULSE(0 9.21252e-08 {217*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ilevel8a det 0 PULSE(0 9.61306e-08 {219*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iprior8 det 0 PULSE(0 1.60218e-07 {220*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ilevel8b det 0 PULSE(0 9.61306e-08 {221*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)

Xpixel det clk rst_n en trim3 trim2 trim1 trim0 vrst vcal vthr ibias hit valid cal_timeout vdd 0 pixel

* sequencer's coarse output at the top level, for the tolerance changes
Ecoarse coarse_seen 0 xpixel.coarse 0 1

* next-stage loads
Xlhit hit_l hit vddb 0 sg13g2_buf_1
Xlvalid valid_l valid vddb 0 sg13g2_buf_1
Xltimeout timeout_l cal_timeout vddb 0 sg13g2_buf_1

* Cap the step at 1 ns: every edge sets its own fine steps, and a finer cap only adds
* points to the quiet part of each cycle.
.tran 100p {224*tclk} 0 1n uic

.control
save v(clk_s) v(hit) v(valid) v(coarse_seen) v(stair_mark)

* The d_cosim sequencer makes ngspice cut trtol to 1 for the whole circuit. Leave it
* there: xtrtol=7 halved the run time but changed the stream at fast_hot and stopped
* the run at slow_hot with a time step too small.

* reltol 1e-4 over FINE, the idle RUN cycles and the staircase, whose decisions lie near
* the balance. COARSE runs at the default. At the default over the idle RUN cycles the
* run at slow_hot with 20 fF stopped there with a time step too small.

* COARSE starts
stop when v(coarse_seen) > 0.6
run
let last = length(time) - 1
if not (v(coarse_seen)[last] gt 0.6)
  let reached = time[last]
  echo run ended or broke off at $&reached s before COARSE
  quit 1
end
delete all

* FINE starts
stop when v(coarse_seen) < 0.6
resume
let last = length(time) - 1
if not (v(coarse_seen)[last] lt 0.6)
  let reached = time[last]
  echo run ended or broke off at $&reached s before FINE
  quit 1
end
delete all
option reltol=1e-4

* RUN starts
stop when v(valid) > 0.6
resume
let last = length(time) - 1
if not (v(valid)[last] gt 0.6)
  let reached = time[last]
  echo run ended or broke off at $&reached s before RUN
  quit 1
end
delete all

* the staircase starts
stop when v(stair_mark) > 0.6
resume
let last = length(time) - 1
if not (v(stair_mark)[last] gt 0.6)
  let reached = time[last]
  echo run ended or broke off at $&reached s before the staircase
  quit 1
end
delete all

resume

* take the clock period from the run, so tclk needs no copy here
meas tran tper trig v(clk_s) val=0.6 rise=10 targ v(clk_s) val=0.6 rise=11
set period = "$&tper"

* a run that broke off leaves no cycles to count, so it must fail
let reached = time[length(time) - 1]
if reached lt 223.75*$period
  echo run broke off at $&reached s
  quit 1
end
linearize v(hit) v(valid)
let step = time[1] - time[0]

* count the levels that read no hit, after an empty window and after a hit
compose level values 400 425 450 475 500 525 550 575 600
let zeros_empty = 0
let zeros_hit = 0
let flips_empty = 0
let flips_hit = 0
let last_empty = 0
let last_hit = 0
let invalid = 0
let k = 0
while k lt 9
  let at = floor((186+4*k+1+2)*$period/step + 0.5)
  let seen = v(hit)[at] gt 0.6
  let good = v(valid)[at] gt 0.6
  let invalid = invalid + (good = 0)
  let zeros_empty = zeros_empty + (seen = 0)
  if k = 0
    let first_empty = seen
  end
  let flips_empty = flips_empty + (seen ne last_empty)
  let last_empty = seen
  let at = floor((186+4*k+3+2)*$period/step + 0.5)
  let seen = v(hit)[at] gt 0.6
  let good = v(valid)[at] gt 0.6
  let invalid = invalid + (good = 0)
  let zeros_hit = zeros_hit + (seen = 0)
  if k = 0
    let first_hit = seen
  end
  let flips_hit = flips_hit + (seen ne last_hit)
  let last_hit = seen
  let this_level = level[k]
  echo "level $&this_level e reads $&last_empty after an empty window and $&last_hit after a hit"
  let k = k + 1
end
* cycle at which valid was first seen
let valid_cycle = 222
let k = 0
while k lt 222
  let at = floor(k*$period/step + 0.5)
  if (v(valid)[at] gt 0.6) and (valid_cycle = 222)
    let valid_cycle = k
  end
  let k = k + 1
end
print valid_cycle

* 50 % point as the mean of the staircase's S-curve
* Near the threshold a decision can scatter over a level or two, so the count
* of levels below it is used, not the first crossing. Both ends of the staircase
* must read as expected, or there is no threshold.
print invalid flips_empty flips_hit
if invalid = 0 and first_empty = 0 and first_hit = 0 and last_empty = 1 and last_hit = 1
  let electrons_after_empty = 387.5 + 25*zeros_empty
  let electrons_after_hit = 387.5 + 25*zeros_hit
  if abs(electrons_after_empty - 500) gt abs(electrons_after_hit - 500)
    let electrons = electrons_after_empty
  else
    let electrons = electrons_after_hit
  end
  print electrons electrons_after_empty electrons_after_hit
end
.endc
.end
