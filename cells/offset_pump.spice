* Two-sided offset pump

.subckt offset_pump vhold vcal hit pump coarse preset vbo vdd vss

* control decode
Xhitb hitb hit vdd vss sg13g2_inv_1
Xcoarseb coarseb coarse vdd vss sg13g2_inv_1
Xpresetb presetb preset vdd vss sg13g2_inv_1
Xupn upb pump hit vdd vss sg13g2_nand2_1
Xupi up upb vdd vss sg13g2_inv_1
Xdnn dnb pump hitb vdd vss sg13g2_nand2_1
Xdni dn dnb vdd vss sg13g2_inv_1

* sink from the ibias diode (1u/0.5u at 2 uA)
* fine about a sixth of the coarse 2 uA, from two devices of the diode's length in series
* Between pulses each fine source is parked at vcal, and its drain node shares its
* charge with the hold at every pulse by (vcal - vhold) times that node's capacitance.
* With five devices in series the drawn sink node's 6 fF took about 0.07 mV a pulse
* from a 0.09 mV step at 15 mV from vcal, and FINE stayed unbalanced at 40 fF.
* The fine sink and source are stacks of their diodes' own length, so their ratio
* holds over the corners. A single 10 um sink ran at twice the source's current,
* because a long channel's threshold does not follow the diode's. The sink runs about
* 20 % above the source, because the steering switches lift the hold at the fast
* corners, where equal currents gave a fine up step 1.6 times the down step.
XNdf1 dns vbo ndf1 vss sg13_lv_nmos w=0.5u l=0.5u
XNdf2 ndf1 vbo vss vss sg13_lv_nmos w=0.5u l=0.5u
XNdc dnc vbo vss vss sg13_lv_nmos w=1u l=0.5u
XNdcs dns coarse dnc vss sg13_lv_nmos w=0.5u l=0.13u

* source through a PMOS diode
XNpd pdiode vbo vss vss sg13_lv_nmos w=1u l=0.5u
XPpd pdiode pdiode vdd vdd sg13_lv_pmos w=2u l=0.5u
* fine about a sixth of the diode, from two devices of its length in series
XPuf1 ups pdiode puf1 vdd sg13_lv_pmos w=0.5u l=0.5u
XPuf2 puf1 pdiode vdd vdd sg13_lv_pmos w=0.5u l=0.5u
XPuc upc pdiode vdd vdd sg13_lv_pmos w=2u l=0.5u
XPucs ups coarseb upc vdd sg13_lv_pmos w=0.5u l=0.13u

* steering, minimum switches for the least injection
* Each source runs into vcal between pulses, so its drain never jumps and the two switch kicks cancel.
XSuh vhold upb ups vdd sg13_lv_pmos w=0.3u l=0.13u
XSud vcal up ups vdd sg13_lv_pmos w=0.3u l=0.13u
XSdh vhold dn dns vss sg13_lv_nmos w=0.3u l=0.13u
XSdd vcal dnb dns vss sg13_lv_nmos w=0.3u l=0.13u

* preset to vcal while rst_n is low
* The PMOS does the work near vcal, where the NMOS has no overdrive at slow_cold and 1.08 V.
* 6 um settles 3 pF from 0 V to within 0.7 mV of vcal in 100 ns at every corner.
* Its well sits at vcal, so its drain junction has little bias across it in RUN. With the well
* at vdd that junction leaked about 50 pA a micron into the hold at fast_hot.
XSpn vhold preset vcal vss sg13_lv_nmos w=1u l=0.13u
XSpp vhold presetb vcal vcal sg13_lv_pmos w=6u l=0.13u ng=2

* hold capacitor, 3 pF
XChold vhold vss cap_cmim w=44.7u l=44.7u

.ends offset_pump
