kutter-spark threshold over several wakes
* Written by benches/write_decks.py (threshold over wakes); edit the writer, not this file.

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
Ven en_s 0 PWL(0 0 {100n+1*tclk+0.5n} 0 {100n+1*tclk+0.55n} {vdd} {230*tclk+0.5n} {vdd} {230*tclk+0.55n} 0 {234*tclk+0.5n} 0 {234*tclk+0.55n} {vdd} {378*tclk+0.5n} {vdd} {378*tclk+0.55n} 0 {387*tclk+0.5n} 0 {387*tclk+0.55n} {vdd})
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

* wake 1: staircase from cycle 186, empty then level
Iw0l0 det 0 PULSE(0 7.20979e-08 {187*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw0l1 det 0 PULSE(0 7.37001e-08 {189*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw0l2 det 0 PULSE(0 7.53023e-08 {191*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw0l3 det 0 PULSE(0 7.69045e-08 {193*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw0l4 det 0 PULSE(0 7.85067e-08 {195*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw0l5 det 0 PULSE(0 8.01088e-08 {197*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw0l6 det 0 PULSE(0 8.1711e-08 {199*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw0l7 det 0 PULSE(0 8.33132e-08 {201*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw0l8 det 0 PULSE(0 8.49154e-08 {203*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw0l9 det 0 PULSE(0 8.65175e-08 {205*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw0l10 det 0 PULSE(0 8.81197e-08 {207*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw0l11 det 0 PULSE(0 8.97219e-08 {209*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw0l12 det 0 PULSE(0 9.13241e-08 {211*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw0l13 det 0 PULSE(0 9.29262e-08 {213*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw0l14 det 0 PULSE(0 9.45284e-08 {215*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw0l15 det 0 PULSE(0 9.61306e-08 {217*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw0l16 det 0 PULSE(0 9.77328e-08 {219*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw0l17 det 0 PULSE(0 9.9335e-08 {221*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw0l18 det 0 PULSE(0 1.00937e-07 {223*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw0l19 det 0 PULSE(0 1.02539e-07 {225*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw0l20 det 0 PULSE(0 1.04141e-07 {227*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
* wake 2: staircase from cycle 334, empty then level
Iw1l0 det 0 PULSE(0 7.20979e-08 {335*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw1l1 det 0 PULSE(0 7.37001e-08 {337*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw1l2 det 0 PULSE(0 7.53023e-08 {339*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw1l3 det 0 PULSE(0 7.69045e-08 {341*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw1l4 det 0 PULSE(0 7.85067e-08 {343*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw1l5 det 0 PULSE(0 8.01088e-08 {345*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw1l6 det 0 PULSE(0 8.1711e-08 {347*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw1l7 det 0 PULSE(0 8.33132e-08 {349*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw1l8 det 0 PULSE(0 8.49154e-08 {351*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw1l9 det 0 PULSE(0 8.65175e-08 {353*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw1l10 det 0 PULSE(0 8.81197e-08 {355*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw1l11 det 0 PULSE(0 8.97219e-08 {357*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw1l12 det 0 PULSE(0 9.13241e-08 {359*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw1l13 det 0 PULSE(0 9.29262e-08 {361*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw1l14 det 0 PULSE(0 9.45284e-08 {363*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw1l15 det 0 PULSE(0 9.61306e-08 {365*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw1l16 det 0 PULSE(0 9.77328e-08 {367*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw1l17 det 0 PULSE(0 9.9335e-08 {369*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw1l18 det 0 PULSE(0 1.00937e-07 {371*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw1l19 det 0 PULSE(0 1.02539e-07 {373*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw1l20 det 0 PULSE(0 1.04141e-07 {375*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
* wake 3: staircase from cycle 487, empty then level
Iw2l0 det 0 PULSE(0 7.20979e-08 {488*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw2l1 det 0 PULSE(0 7.37001e-08 {490*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw2l2 det 0 PULSE(0 7.53023e-08 {492*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw2l3 det 0 PULSE(0 7.69045e-08 {494*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw2l4 det 0 PULSE(0 7.85067e-08 {496*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw2l5 det 0 PULSE(0 8.01088e-08 {498*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw2l6 det 0 PULSE(0 8.1711e-08 {500*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw2l7 det 0 PULSE(0 8.33132e-08 {502*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw2l8 det 0 PULSE(0 8.49154e-08 {504*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw2l9 det 0 PULSE(0 8.65175e-08 {506*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw2l10 det 0 PULSE(0 8.81197e-08 {508*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw2l11 det 0 PULSE(0 8.97219e-08 {510*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw2l12 det 0 PULSE(0 9.13241e-08 {512*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw2l13 det 0 PULSE(0 9.29262e-08 {514*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw2l14 det 0 PULSE(0 9.45284e-08 {516*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw2l15 det 0 PULSE(0 9.61306e-08 {518*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw2l16 det 0 PULSE(0 9.77328e-08 {520*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw2l17 det 0 PULSE(0 9.9335e-08 {522*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw2l18 det 0 PULSE(0 1.00937e-07 {524*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw2l19 det 0 PULSE(0 1.02539e-07 {526*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Iw2l20 det 0 PULSE(0 1.04141e-07 {528*tclk+tclk/2+0.45n+0.5000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)

Xpixel det clk rst_n en trim3 trim2 trim1 trim0 vrst vcal vthr ibias hit valid cal_timeout vdd 0 pixel

* sequencer's coarse output at the top level, for the tolerance changes
Ecoarse coarse_seen 0 xpixel.coarse 0 1

* next-stage loads
Xlhit hit_l hit vddb 0 sg13g2_buf_1
Xlvalid valid_l valid vddb 0 sg13g2_buf_1
Xltimeout timeout_l cal_timeout vddb 0 sg13g2_buf_1

* Cap the step at 1 ns: every edge sets its own fine steps, and a finer cap only adds
* points to the quiet part of each cycle.
.tran 100p {531*tclk} 0 1n uic

.control
save v(clk_s) v(hit) v(valid) v(coarse_seen)

* The d_cosim sequencer makes ngspice cut trtol to 1 for the whole circuit. Leave it
* there: xtrtol=7 halved the run time but changed the stream at fast_hot and stopped
* the run at slow_hot with a time step too small.

* reltol 1e-4 from the first FINE to the end, over the later wakes too, whose
* FINE decisions and staircase reads lie near the balance.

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

resume

* take the clock period from the run, so tclk needs no copy here
meas tran tper trig v(clk_s) val=0.6 rise=10 targ v(clk_s) val=0.6 rise=11
set period = "$&tper"

* a run that broke off leaves no cycles to count, so it must fail
let reached = time[length(time) - 1]
if reached lt 530.75*$period
  echo run broke off at $&reached s
  quit 1
end
linearize v(hit) v(valid)
let step = time[1] - time[0]

* levels 450 to 650 e, 10 e apart, after an empty cycle, for each wake
compose starts values 186 334 487
let threshold_max = 0
let threshold_min = 1e4
let invalid = 0
let figures = 0
let w = 0
while w lt 3
  let zeros = 0
  let first = 0
  let last_seen = 0
  let k = 0
  while k lt 21
    let at = floor((starts[w]+2*k+1+2)*$period/step + 0.5)
    let seen = v(hit)[at] gt 0.6
    let good = v(valid)[at] gt 0.6
    let invalid = invalid + (good = 0)
    let zeros = zeros + (seen = 0)
    if k = 0
      let first = seen
    end
    let last_seen = seen
    let k = k + 1
  end
  if first = 0 and last_seen = 1
    let electrons = 445.0 + 10*zeros
    let figures = figures + 1
    if electrons gt threshold_max
      let threshold_max = electrons
    end
    if electrons lt threshold_min
      let threshold_min = electrons
    end
    let wake = w + 1
    echo "wake $&wake reads $&electrons e"
  else
    let wake = w + 1
    echo "wake $&wake gives no threshold: first level reads $&first, last level $&last_seen"
  end
  let w = w + 1
end

* every wake must give a figure with valid high at every read
if invalid = 0 and figures = 3
  print threshold_max threshold_min
end
print invalid figures
.endc
.end
