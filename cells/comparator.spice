* Double-tail dynamic comparator

.subckt comparator det ref vhold vcal vrst clkc outp outn vbt vdd vss

* clock inverter for the latch tail, 2:1 for equal edges into its 4 um gate
XPck clkcb clkc vdd vdd sg13_lv_pmos w=2u l=0.13u
XNck clkcb clkc vss vss sg13_lv_nmos w=1u l=0.13u

* input pair
* 3/0.13 trades noise against the capacitance added to det.
XM1 dip det tail vss sg13_lv_nmos w=3u l=0.13u
XM2 din ref tail vss sg13_lv_nmos w=3u l=0.13u

* clocked tail, 36 times the latch-enable replica in core
* The switch is a quarter of the mirror's width to keep the clock load small.
XMtsw tail clkc tailm vss sg13_lv_nmos w=8u l=0.13u ng=4
XMtail tailm vbt vss vss sg13_lv_nmos w=36u l=0.26u ng=18

* tails held at vrst in the reset
* A floating tail is charged through the pair in weak inversion for the whole
* reset, which draws about 40 nA from det and ref and leaves a drift that
* depends on the last decision.
XPtp tail clkc vrst vdd sg13_lv_pmos w=1u l=0.13u  $ small, since it only has to close the tail to vrst within the reset

* offset pair with its own clocked tail
* vhold above vcal speeds dip, as det above ref does
* 4/0.5 on 60 uA gives about 75 mV of range over 0.15 V of hold at slow_cold
XM5 dip vhold otail vss sg13_lv_nmos w=4u l=0.5u ng=2
XM6 din vcal otail vss sg13_lv_nmos w=4u l=0.5u ng=2
XMosw otail clkc otailm vss sg13_lv_nmos w=4u l=0.13u ng=2  $ a third of the mirror, small drop at 60 uA
XMotail otailm vbt vss vss sg13_lv_nmos w=12u l=0.26u ng=6  $ 12 times the replica, about 60 uA
XPotp otail clkc vrst vdd sg13_lv_pmos w=0.5u l=0.13u  $ half of XPtp for the smaller offset tail

* Di precharge, from the decision while the reset is closed
XM3 dip clkc vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
XM4 din clkc vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3

* integration capacitance on Di, 120 fF, sets the integration time with the tail
XCip dip vss cap_cmim w=9u l=9u
XCin din vss cap_cmim w=9u l=9u

* kick match on ref, 120 fF against about 32 fF on det
* The tail's fall at each compare couples the same charge into det and ref
* through the pair, so det moved four times as far. 7 fF from the tail gives
* ref about four times that charge, for no systematic offset at 30 fF.
XCkt ref tail cap_cmim w=2.2u l=2.2u

* latch, held low by the Di nodes until they fall
* Minimum length throughout for regeneration speed, PMOS twice the NMOS.
XMp7 lp ln latch vdd sg13_lv_pmos w=2u l=0.13u
XMp8 ln lp latch vdd sg13_lv_pmos w=2u l=0.13u
XMn7 lp ln vss vss sg13_lv_nmos w=1u l=0.13u
XMn8 ln lp vss vss sg13_lv_nmos w=1u l=0.13u
XMr1 lp dip vss vss sg13_lv_nmos w=1u l=0.13u
XMr2 ln din vss vss sg13_lv_nmos w=1u l=0.13u
XMlt latch clkcb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* time-out, tips an undecided latch once both Di nodes are low
* The long stacked PMOS puts the NOR threshold low, so the time-out follows
* the integration speed of each corner, and the buffer keeps the tip device
* fully off until then. A tip device driven by the bare NOR output leaned on
* ln in ordinary compares at fast_hot.
XPt1 tnor dip vdd vdd sg13_lv_pmos w=0.5u l=0.5u
XPt2 tmo din tnor vdd sg13_lv_pmos w=0.5u l=0.5u
XNt1 tmo dip vss vss sg13_lv_nmos w=1u l=0.13u
XNt2 tmo din vss vss sg13_lv_nmos w=1u l=0.13u
XPtb tmob tmo vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNtb tmob tmo vss vss sg13_lv_nmos w=0.6u l=0.13u
XPtc tip tmob vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNtc tip tmob vss vss sg13_lv_nmos w=0.3u l=0.13u
XNtip ln tip vss vss sg13_lv_nmos w=0.3u l=0.5u
XNtipd lp vss vss vss sg13_lv_nmos w=0.3u l=0.5u  $ matches the load on ln

* output buffers, skewed for the rising latch node
* The first stage switches low and the second high, so the decision edge
* passes two fast stages. The reset edge has the whole low phase.
XPbp lpb lp vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XNbp lpb lp vss vss sg13_lv_nmos w=1u l=0.13u
XPbn lnb ln vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XNbn lnb ln vss vss sg13_lv_nmos w=1u l=0.13u
XPop outp lpb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XNop outp lpb vss vss sg13_lv_nmos w=0.5u l=0.13u
XPon outn lnb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XNon outn lnb vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends comparator
