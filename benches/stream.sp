kutter-spark hit stream
* Written by benches/write_decks.py (first bit 0); edit the writer, not this file.

.include supplies.spice
.include ../cells/pixel.spice
.param vdd=1.2 tclk=4n cdet=30f

* clock through a kit buffer, rising at every multiple of tclk
Vclk clk_s 0 PULSE(0 {vdd} 0 30p 30p {tclk/2-30p} {tclk})
Xbclk clk clk_s vddb 0 sg13g2_buf_4

* cold start: rst_n released at 40 ns, en a few cycles later
Vrstn rst_n_s 0 PWL(0 0 40n 0 40.05n {vdd})
Xbrstn rst_n rst_n_s vddb 0 sg13g2_buf_1
Ven en_s 0 PWL(0 0 {12*tclk+0.5n} 0 {12*tclk+0.55n} {vdd})
Xben en en_s vddb 0 sg13g2_buf_1

* trim code 8
Vtrim1 trim_one 0 {vdd}
Vtrim0 trim_zero 0 0
Xbt3 trim3 trim_one vddb 0 sg13g2_buf_1
Xbt2 trim2 trim_zero vddb 0 sg13g2_buf_1
Xbt1 trim1 trim_zero vddb 0 sg13g2_buf_1
Xbt0 trim0 trim_zero vddb 0 sg13g2_buf_1

* hits of 1000 e in a pseudo-random pattern from cycle 140
Ihit1 det 0 PULSE(0 1.60218e-07 {141*tclk+tclk/2+0.45n+0.2857*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit3 det 0 PULSE(0 1.60218e-07 {143*tclk+tclk/2+0.45n+1.0000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit4 det 0 PULSE(0 1.60218e-07 {144*tclk+tclk/2+0.45n+0.2857*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit5 det 0 PULSE(0 1.60218e-07 {145*tclk+tclk/2+0.45n+0.0000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit6 det 0 PULSE(0 1.60218e-07 {146*tclk+tclk/2+0.45n+1.0000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit8 det 0 PULSE(0 1.60218e-07 {148*tclk+tclk/2+0.45n+0.5714*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit9 det 0 PULSE(0 1.60218e-07 {149*tclk+tclk/2+0.45n+0.5714*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit13 det 0 PULSE(0 1.60218e-07 {153*tclk+tclk/2+0.45n+0.7143*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit14 det 0 PULSE(0 1.60218e-07 {154*tclk+tclk/2+0.45n+1.0000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit16 det 0 PULSE(0 1.60218e-07 {156*tclk+tclk/2+0.45n+0.0000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit19 det 0 PULSE(0 1.60218e-07 {159*tclk+tclk/2+0.45n+0.7143*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit21 det 0 PULSE(0 1.60218e-07 {161*tclk+tclk/2+0.45n+1.0000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit22 det 0 PULSE(0 1.60218e-07 {162*tclk+tclk/2+0.45n+0.1429*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit23 det 0 PULSE(0 1.60218e-07 {163*tclk+tclk/2+0.45n+0.5714*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit25 det 0 PULSE(0 1.60218e-07 {165*tclk+tclk/2+0.45n+0.2857*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit26 det 0 PULSE(0 1.60218e-07 {166*tclk+tclk/2+0.45n+1.0000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit27 det 0 PULSE(0 1.60218e-07 {167*tclk+tclk/2+0.45n+1.0000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit30 det 0 PULSE(0 1.60218e-07 {170*tclk+tclk/2+0.45n+0.2857*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit31 det 0 PULSE(0 1.60218e-07 {171*tclk+tclk/2+0.45n+0.0000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit34 det 0 PULSE(0 1.60218e-07 {174*tclk+tclk/2+0.45n+0.2857*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit36 det 0 PULSE(0 1.60218e-07 {176*tclk+tclk/2+0.45n+0.4286*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit38 det 0 PULSE(0 1.60218e-07 {178*tclk+tclk/2+0.45n+0.2857*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit40 det 0 PULSE(0 1.60218e-07 {180*tclk+tclk/2+0.45n+0.4286*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit41 det 0 PULSE(0 1.60218e-07 {181*tclk+tclk/2+0.45n+0.1429*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit42 det 0 PULSE(0 1.60218e-07 {182*tclk+tclk/2+0.45n+0.8571*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit43 det 0 PULSE(0 1.60218e-07 {183*tclk+tclk/2+0.45n+0.7143*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit44 det 0 PULSE(0 1.60218e-07 {184*tclk+tclk/2+0.45n+0.1429*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit45 det 0 PULSE(0 1.60218e-07 {185*tclk+tclk/2+0.45n+1.0000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit46 det 0 PULSE(0 1.60218e-07 {186*tclk+tclk/2+0.45n+0.7143*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit53 det 0 PULSE(0 1.60218e-07 {193*tclk+tclk/2+0.45n+0.4286*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit59 det 0 PULSE(0 1.60218e-07 {199*tclk+tclk/2+0.45n+0.4286*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit60 det 0 PULSE(0 1.60218e-07 {200*tclk+tclk/2+0.45n+0.2857*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit65 det 0 PULSE(0 1.60218e-07 {205*tclk+tclk/2+0.45n+0.8571*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit67 det 0 PULSE(0 1.60218e-07 {207*tclk+tclk/2+0.45n+0.7143*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit71 det 0 PULSE(0 1.60218e-07 {211*tclk+tclk/2+0.45n+0.0000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit72 det 0 PULSE(0 1.60218e-07 {212*tclk+tclk/2+0.45n+0.1429*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit73 det 0 PULSE(0 1.60218e-07 {213*tclk+tclk/2+0.45n+0.0000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit74 det 0 PULSE(0 1.60218e-07 {214*tclk+tclk/2+0.45n+0.1429*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit77 det 0 PULSE(0 1.60218e-07 {217*tclk+tclk/2+0.45n+0.2857*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit81 det 0 PULSE(0 1.60218e-07 {221*tclk+tclk/2+0.45n+0.0000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit83 det 0 PULSE(0 1.60218e-07 {223*tclk+tclk/2+0.45n+0.5714*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit84 det 0 PULSE(0 1.60218e-07 {224*tclk+tclk/2+0.45n+1.0000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit87 det 0 PULSE(0 1.60218e-07 {227*tclk+tclk/2+0.45n+1.0000*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit88 det 0 PULSE(0 1.60218e-07 {228*tclk+tclk/2+0.45n+0.8571*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit89 det 0 PULSE(0 1.60218e-07 {229*tclk+tclk/2+0.45n+0.5714*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit91 det 0 PULSE(0 1.60218e-07 {231*tclk+tclk/2+0.45n+0.8571*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit93 det 0 PULSE(0 1.60218e-07 {233*tclk+tclk/2+0.45n+0.1429*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit96 det 0 PULSE(0 1.60218e-07 {236*tclk+tclk/2+0.45n+0.7143*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit97 det 0 PULSE(0 1.60218e-07 {237*tclk+tclk/2+0.45n+0.4286*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit98 det 0 PULSE(0 1.60218e-07 {238*tclk+tclk/2+0.45n+0.4286*max(0,tclk/2-1.65n)} 100p 100p 900p 1)
Ihit99 det 0 PULSE(0 1.60218e-07 {239*tclk+tclk/2+0.45n+0.8571*max(0,tclk/2-1.65n)} 100p 100p 900p 1)

Xpixel det clk rst_n en trim3 trim2 trim1 trim0 vrst vcal vthr ibias hit valid cal_timeout vdd 0 pixel

* next-stage loads
Xlhit hit_l hit vddb 0 sg13g2_buf_1
Xlvalid valid_l valid vddb 0 sg13g2_buf_1
Xltimeout timeout_l cal_timeout vddb 0 sg13g2_buf_1

.tran 100p {243*tclk} uic

.control
save v(clk_s) v(vdd) v(hit) v(valid) i(Vdd) i(Vrst) i(Vcal) i(Vthr)
run

* take the clock period from the run, so tclk needs no copy here
meas tran tper trig v(clk_s) val=0.6 rise=10 targ v(clk_s) val=0.6 rise=11
set period = "$&tper"

* power over the stream, with the references and the bias current
let from = 140*tper
let to = 240*tper
meas tran idd avg i(Vdd) from=$&from to=$&to
meas tran irst avg i(Vrst) from=$&from to=$&to
meas tran ical avg i(Vcal) from=$&from to=$&to
meas tran ithr avg i(Vthr) from=$&from to=$&to
meas tran vsupply avg v(vdd) from=$&from to=$&to
let power = 1e6*(-idd*vsupply - irst*0.9 - ical*0.8 - ithr*1.0 + 2u*vsupply)
set power_v = "$&power"

linearize v(hit) v(valid)
let step = time[1] - time[0]

* pair each hit sample with the window two edges earlier
compose expect values 0 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1
let correct = 0
let missed = 0
let false_hits = 0
let invalid = 0
let k = 0
while k lt 100
  let at = floor((140+k+2)*$period/step + 0.5)
  let seen = v(hit)[at] gt 0.6
  let good = v(valid)[at] gt 0.6
  let want = expect[k]
  if good = 0
    let invalid = invalid + 1
  end
  if good and (seen = want)
    let correct = correct + 1
  end
  if want and (not (good and seen))
    let missed = missed + 1
  end
  if (not want) and good and seen
    let false_hits = false_hits + 1
  end
  let k = k + 1
end
let power_uw = $power_v
print correct missed false_hits invalid power_uw
.endc
.end
