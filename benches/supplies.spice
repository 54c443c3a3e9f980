* Bench supplies, references and detector

* supplies, the bench's own buffers on vddb
* The transient starts from zero with the supplies ramping up in 1 ns, because
* the operating point of the latches fails at slow_cold. The decoupled references
* start at their levels.
Vdd vdd 0 PWL(0 0 1n {vdd})
Vddb vddb 0 PWL(0 0 1n {vdd})

* references through 1 kohm and their decoupling
Vrst vrst_s 0 0.9
Rrst vrst_s vrst 1k
Crst vrst 0 10p
Vcal vcal_s 0 0.56
Rcal vcal_s vcal 1k
Ccal vcal 0 10p
Vthr vthr_s 0 1.0
Rthr vthr_s vthr 1k
Cthr vthr 0 10p
.ic v(vrst)=0.9 v(vcal)=0.56 v(vthr)=1.0

* bias current from a PMOS mirror of the bench
Iref pref 0 2u
XPref pref pref vddb vddb sg13_lv_pmos w=2u l=1u
XPout ibias pref vddb vddb sg13_lv_pmos w=2u l=1u

* detector: capacitance, dark current (100 pA at 125 C, doubling every 7 C)
Cdet det 0 {cdet}
Bdark det 0 I=100p*pow(2,(temper-125)/7)
