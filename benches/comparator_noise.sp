kutter-spark comparator noise, estimated from .noise of the frozen pre-amplifier

.include ../cells/core.spice
.param vdd=1.2 vmid=0.9 rforce=1e12 vac_det=1 vac_hold=0

* supplies, references and bias
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vcal vcal_s 0 0.8
Rcal vcal_s vcal 1k
Ccal vcal 0 10p
Iref pref 0 2u
XPref pref pref vddb vddb sg13_lv_pmos w=2u l=1u
XPout ibias pref vddb vddb sg13_lv_pmos w=2u l=1u
Vhi mode_hi 0 {vdd}
Vlo mode_lo 0 0
Xbbias bias_en mode_hi vddb 0 sg13g2_buf_1
Xbpreset preset mode_lo vddb 0 sg13g2_buf_1
Xbpump pump mode_lo vddb 0 sg13g2_buf_1
Xbcoarse coarse mode_lo vddb 0 sg13g2_buf_1
Xbhit hit mode_lo vddb 0 sg13g2_buf_1

* inputs at the reset level, the AC source on det
Vref ref 0 0.9
Vdetb detb 0 0.9
Vin det detb DC 0 AC {vac_det}

* one compare from 3 ns for the integration time; the DC point has the tail on
Vck ck_s 0 PULSE({vdd} 0 1n 30p 30p 2n 20n)
Xbck clkc ck_s vddb 0 sg13g2_buf_4

* Di forced to their mid-integration level for .noise, through noiseless resistors
Rfp xcore.xcomp.dip forcep {rforce} noisy=0
Rfn xcore.xcomp.din forcen {rforce} noisy=0
Vfp forcep 0 {vmid}
Vfn forcen 0 {vmid}
Hp sensep 0 Vfp 1k
Hn sensen 0 Vfn 1k

* hold held at vcal, noiseless, with the AC source for the offset pair's gain
Rfh xcore.vhold forceh 1m noisy=0
Vfh forceh 0 DC 0.8 AC {vac_hold}

Xcore det ref vcal ibias clkc hit pump coarse preset bias_en outp outn vdd 0 core
Cload_p outp 0 2f
Cload_n outn 0 2f

.control
save v(clkc) v(xcore.xcomp.dip) v(sensep) v(sensen)
tran 5p 5n

* integration time, and the Di level halfway through it
meas tran tint trig v(clkc) val=0.6 rise=1 td=2.5n targ v(xcore.xcomp.dip) val=0.6 fall=1 td=2.5n
meas tran trise when v(clkc)=0.6 rise=1 td=2.5n
let half = trise + tint/2
meas tran vhalf find v(xcore.xcomp.dip) at=$&half
set tint_v = "$&tint"
alterparam vmid = $&vhalf
alterparam rforce = 1m
reset

* input-referred density through a boxcar of the integration time
noise v(sensep,sensen) Vin dec 10 1e3 1e11
setplot noise1
let f = frequency
let x = pi*f*$tint_v
let y = inoise_spectrum^2*(sin(x)/x)^2
let total = 0
let k = 1
while k lt length(f)
  let total = total + 0.5*(y[k] + y[k-1])*(f[k] - f[k-1])
  let k = k + 1
end
let input_uv = 1e6*sqrt(total)
set input_v = "$&input_uv"

* offset pair's transconductance against the input pair's, for the shares
alterparam vac_det = 0
alterparam vac_hold = 1
reset
noise v(sensep,sensen) Vfh dec 10 1e3 1e11
setplot noise3
let ratio = inoise_spectrum[60]/noise1.inoise_spectrum[60]
let offset_share_pct = 100/(1 + ratio)
let input_share_pct = 100 - offset_share_pct
let integration_ns = 1e9*$tint_v
let input_uv = $input_v
print input_uv integration_ns input_share_pct offset_share_pct
.endc
.end
