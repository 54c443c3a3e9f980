kutter-spark comparator noise, estimated from .noise of the frozen comparator

* ngspice has no periodic noise analysis, and its devices are silent in a
* transient. The noise is therefore estimated from .noise at two frozen points
* of one compare, whose timing and gain come from transients of the same deck:
* the pre-amplifier halfway through its integration, band-limited by a boxcar
* of the integration time, and the latch where its nodes part, referred to the
* Di nodes and divided by the pre-amplifier's gain there. The Di precharge
* leaves kT/C on each Di node, which the same gain refers to det. The
* pre-amplifier's run keeps each device's noise, from which the bench's post
* script splits the input pair and the offset pair from the rest.

* The default tolerance is kept, and the step is capped at 5 ps. At typ and
* fast_hot the figures stay within 0.5 % of a run capped at 1 ps (10 ps gave
* 1.7 %), and reltol=1e-4 with trtol=1 moved none by more than 0.1 % at typ.
* The .noise grid of 10 points a decade up to 100 GHz integrates a boxcar of
* 0.1 to 1 ns within 1.5 %.

.include ../cells/core.spice
.param vdd=1.2 vsig=1m vmid=0.9 vlatch=0.3 rforce=1e12 rlatch=1e12
.param vac_det=1 vac_hold=0 vac_di=0

* supplies, references and bias
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vcal vcal_s 0 0.56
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
Vrst vrst 0 0.9
Vdetb detb 0 0.9
Vin det detb DC {vsig} AC {vac_det}

* one compare from 3 ns; the DC point has the tail on
Vck ck_s 0 PULSE({vdd} 0 1n 30p 30p 2n 20n)
Xbck clkc ck_s vddb 0 sg13g2_buf_4

* Di held at a frozen level for .noise, through noiseless resistors
Rfp xcore.xcomp.dip forcep {rforce} noisy=0
Rfn xcore.xcomp.din forcen {rforce} noisy=0
Vfp forcep 0 DC {vmid} AC {vac_di}
Vfn forcen 0 {vmid}
Hp sensep 0 Vfp 1k
Hn sensen 0 Vfn 1k

* latch nodes held at their parting level for the latch term
Rflp xcore.xcomp.lp forcelp {rlatch} noisy=0
Rfln xcore.xcomp.ln forceln {rlatch} noisy=0
Vflp forcelp 0 {vlatch}
Vfln forceln 0 {vlatch}
Hlp senselp 0 Vflp 1k
Hln senseln 0 Vfln 1k

* hold held at vcal, noiseless, with the AC source for the offset pair's gain
Rfh xcore.vhold forceh 1m noisy=0
Vfh forceh 0 DC 0.56 AC {vac_hold}

* temperature for the kT/C term
Bcelsius celsius 0 V=temper

Xcore det ref vcal vrst ibias clkc hit pump coarse preset bias_en outp outn vdd vdd 0 core
Cload_p outp 0 2f
Cload_n outn 0 2f

.control
save v(clkc) v(xcore.xcomp.dip) v(xcore.xcomp.din) v(xcore.xcomp.lp) v(xcore.xcomp.ln) v(vdd) v(celsius) i(Vfp)

* compare at minus the signal, for the gain
alterparam vsig = -1m
reset
tran 5p 5n
meas tran vsupply find v(vdd) at=2n
meas tran celsius find v(celsius) at=2n
let half = vsupply/2
let quarter = vsupply/4
set supply_v = "$&vsupply"
set half_v = "$&half"
set quarter_v = "$&quarter"
set celsius_v = "$&celsius"
meas tran tclk when v(clkc)=$&half rise=1 td=2.5n
set tclk_v = "$&tclk"
let lmax = (v(xcore.xcomp.lp) + v(xcore.xcomp.ln) + abs(v(xcore.xcomp.lp) - v(xcore.xcomp.ln)))/2
meas tran tpart when lmax=$quarter_v rise=1 td=2.5n
meas tran dminus find v(xcore.xcomp.dip) at=$&tpart
meas tran nminus find v(xcore.xcomp.din) at=$&tpart
let split_minus = dminus - nminus
set split_v = "$&split_minus"
set tpart_minus = "$&tpart"

* compare at plus the signal: parting time, Di levels, latch level, decision
alterparam vsig = 1m
reset
tran 5p 5n
let lmax = (v(xcore.xcomp.lp) + v(xcore.xcomp.ln) + abs(v(xcore.xcomp.lp) - v(xcore.xcomp.ln)))/2
meas tran tpart_plus when lmax=$quarter_v rise=1 td=2.5n
meas tran tdecide when lmax=$half_v rise=1 td=2.5n
let tpart = (tpart_plus + $tpart_minus)/2
meas tran dplus find v(xcore.xcomp.dip) at=$&tpart
meas tran nplus find v(xcore.xcomp.din) at=$&tpart
meas tran lpart find v(xcore.xcomp.lp) at=$&tpart
meas tran npart find v(xcore.xcomp.ln) at=$&tpart
let thalf = $tclk_v + (tpart - $tclk_v)/2
meas tran dhalf find v(xcore.xcomp.dip) at=$&thalf
meas tran nhalf find v(xcore.xcomp.din) at=$&thalf

* gain from det to the Di difference where the latch parts
let gain = abs((dplus - nplus) - $split_v)/2m
let tint = tpart - $tclk_v
let tregen = tdecide - tpart
let vpart = (dplus + nplus)/2
let vmid_half = (dhalf + nhalf)/2
let vlatch_part = (lpart + npart)/2
set tint_v = "$&tint"
set tregen_v = "$&tregen"
set gain_v = "$&gain"
set vpart_v = "$&vpart"
set vlatch_v = "$&vlatch_part"

* pre-amplifier halfway through the integration, each device's noise kept
alterparam vsig = 0
alterparam vmid = $&vmid_half
alterparam rforce = 1m
reset
noise v(sensep,sensen) Vin dec 10 1e3 1e11 1
setplot previous
set preamp_plot = $curplot

* trapezoid weights of the frequency grid
let trapezoid = 0*frequency
let k = 1
while k lt length(frequency)
  let step = (frequency[k] - frequency[k-1])/2
  let trapezoid[k] = trapezoid[k] + step
  let trapezoid[k-1] = trapezoid[k-1] + step
  let k = k + 1
end

* boxcar of the integration time
let x = pi*frequency*$tint_v
let window = trapezoid*(sin(x)/x)^2

* whole pre-amplifier, referred to det
let stage_sq = mean(inoise_spectrum^2*window)*length(window)
set stage_sq_v = "$&stage_sq"
let density_det = inoise_spectrum[60]
set density_v = "$&density_det"

* write the spectra for the split of the pairs from the rest
* Extraction renumbers the devices and splits each into fingers, so the post
* script finds the pairs in the netlist by their nets and sums their noise from
* this file. Each device's density is divided by the gain from det at its own
* frequency.
let gain_sq = (onoise_spectrum/inoise_spectrum)^2
set filetype = ascii
write preamp_noise.raw

* offset pair's transconductance over the input pair's, at 1 GHz
alterparam vac_det = 0
alterparam vac_hold = 1
reset
noise v(sensep,sensen) Vfh dec 10 1e3 1e11
setplot previous
let ratio = $density_v/inoise_spectrum[60]
set ratio_v = "$&ratio"

* latch where its nodes part, referred to the Di nodes
alterparam vac_hold = 0
alterparam vac_di = 1
alterparam vmid = $vpart_v
alterparam vlatch = $vlatch_v
alterparam rlatch = 1m
reset
noise v(senselp,senseln) Vfp dec 10 1e3 1e11
setplot previous

* boxcar of the regeneration time
let x = pi*frequency*$tregen_v
let window = {$preamp_plot}.trapezoid*(sin(x)/x)^2
let latch_di_sq = mean(inoise_spectrum^2*window)*length(window)
set latch_di_sq_v = "$&latch_di_sq"

* Di capacitance at the parting point, from Vfp's current at 10 MHz
ac lin 1 1e7 1e7
let di_cap = -imag(i(Vfp))/(2*pi*1e7)
set di_cap_v = "$&di_cap"

* Di precharge kT/C on both nodes, referred to det
let di_precharge_sq = 2*1.380649e-23*($celsius_v + 273.15)/$di_cap_v/($gain_v)^2

* terms and their shares
let stage_sq = $stage_sq_v
let latch_sq = $latch_di_sq_v/($gain_v)^2
let all_sq = stage_sq + latch_sq + di_precharge_sq
let input_uv = 1e6*sqrt(all_sq)
let preamp_stage_uv = 1e6*sqrt(stage_sq)
let latch_uv = 1e6*sqrt(latch_sq)
let di_precharge_uv = 1e6*sqrt(di_precharge_sq)
let preamp_stage_share_pct = 100*stage_sq/all_sq
let latch_share_pct = 100*latch_sq/all_sq
let di_precharge_share_pct = 100*di_precharge_sq/all_sq
let offset_gm_ratio = $ratio_v
let offset_gm_share_pct = 100*offset_gm_ratio/(1 + offset_gm_ratio)
let integration_ns = 1e9*$tint_v
let regeneration_ns = 1e9*$tregen_v
let gain_at_part = $gain_v
let di_swing_v = $supply_v - $vpart_v
let di_cap_ff = 1e15*$di_cap_v
print input_uv preamp_stage_uv latch_uv di_precharge_uv
print preamp_stage_share_pct latch_share_pct di_precharge_share_pct
print offset_gm_ratio offset_gm_share_pct
print integration_ns regeneration_ns gain_at_part di_swing_v di_cap_ff
.endc
.end
