* Double-tail dynamic comparator

.subckt comparator det ref vhold vcal vrst clkc outp outn vbt vdd vss

* clock inverter for the latch tail, 2:1 for equal edges into its 4 um gate
XPck clkcb clkc vdd vdd sg13_lv_pmos w=4u l=0.13u
XNck clkcb clkc vss vss sg13_lv_nmos w=2u l=0.13u

* input pair
* 6/0.13 at about 15 uA/um, where gm/Id is near 10 at 125 C; each micron adds
* about 1.3 fF to det. Four fingers each, drawn as two halves in a common centroid.
XM1 dip det tail vss sg13_lv_nmos w=6u l=0.13u ng=4
XM2 din ref tail vss sg13_lv_nmos w=6u l=0.13u ng=4

* clocked tail, 36 times the latch-enable replica in core
* The switch is a quarter of the mirror's width to keep the clock load small.
XMtsw tail clkc tailm vss sg13_lv_nmos w=8u l=0.13u ng=4
XMtail tailm vbt vss vss sg13_lv_nmos w=36u l=0.26u ng=18

* tails held at vrst in the reset
* A floating tail is charged through the pair in weak inversion for the whole
* reset, which draws about 40 nA from det and ref and leaves a drift that
* depends on the last decision.
* The tail's rise after the decision couples into det through the pair and into
* ref through the kick match. At 2 um its last millivolts still moved det minus
* ref when the reset opened after a late decision at slow_cold.
XPtp tail clkc vrst vdd sg13_lv_pmos w=4u l=0.13u ng=2

* offset pair with its own clocked tail
* vhold above vcal speeds dip, as det above ref does
* With vcal at 0.56 V the pair runs at about 0.45 V of gate-source voltage at
* slow_cold, so its length is 0.5 um, where the threshold is lower than at the
* input pair's length. At 1 um the threshold is lower still, but the pair's
* channel charge made its tail fall for most of the integration. A 16 um pair
* kicked the hold and vcal apart by a decision-dependent amount, and with the
* hold preset a 0.25 mV compare then went the wrong way at slow_cold.
XM5 dip vhold otail vss sg13_lv_nmos w=12u l=0.5u ng=6  $ about 3 uA/um at balance at slow_cold
XM6 din vcal otail vss sg13_lv_nmos w=12u l=0.5u ng=6
XMosw otail clkc otailm vss sg13_lv_nmos w=8u l=0.13u ng=4  $ about 10 mV at full current
XMotail otailm vbt vss vss sg13_lv_nmos w=20u l=0.26u ng=10  $ 20 times the replica, for 5 sigma of raw offset at slow_cold

* offset tail preset one threshold below vcal in the reset
* Left floating, it came out of the reset at a level that followed the last
* decision, and a 0.25 mV compare went the wrong way at fast_hot. Held at vrst,
* the tail of a 16/1 pair fell for most of the integration before the pair
* conducted, and the correction at slow_cold was only 20 mV.
XPotp oclamp clkc vrst vdd sg13_lv_pmos w=1u l=0.13u  $ only feeds the 1 um follower
XNotf oclamp vcal otail vss sg13_lv_nmos w=1u l=0.5u  $ follower from vcal, charged from vrst

* Di precharge, from the decision while the reset is closed
XM3 dip clkc vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
XM4 din clkc vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3

* integration capacitance on Di, 63 fF beside the latch input gates
* The latch input devices load each Di node too, and the fall to the latch's
* parting point must fit about 0.43 ns at slow_hot. Two units a side, placed
* A B over B A.
XCip dip vss cap_cmim w=4.57u l=4.57u m=2
XCin din vss cap_cmim w=4.57u l=4.57u m=2

* kick match on ref, 120 fF against about 40 fF on det
* The tail's fall at each compare couples the same charge into det and ref
* through the pair, so det moved four times as far. 13 fF from the tail leaves
* a balance of -22.6 to -0.5 mV over the corners at 30 fF, inside the offset
* range. 10.5 fF and 12 fF centred it better, but a 0.25 mV compare then
* went the wrong way at a slow corner.
XCkt ref tail cap_cmim w=2.94u l=2.94u

* latch, held low by the Di nodes until they fall
* Minimum length throughout for regeneration speed, PMOS twice the NMOS.
* The 4 um input devices against a 4 um tail hold the latch until the Di
* nodes are 0.43 to 0.69 V down, where the pre-amplifier's gain is 2.7 to 3.2.
* The tail and the input devices fight until the latch parts, so a wider pair
* of them costs crowbar current: 8 um tail and 6 um inputs drew 26 uW more.
XMp7 lp ln latch vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMp8 ln lp latch vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMn7 lp ln vss vss sg13_lv_nmos w=2u l=0.13u
XMn8 ln lp vss vss sg13_lv_nmos w=2u l=0.13u
XMr1 lp dip vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMr2 ln din vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMlt latch clkcb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* time-out, forces outp once both Di nodes are low
* At 1.08 V and -40 C the latch sits near half supply on the balance, where
* both of its devices are below threshold, and it regenerates with a time
* constant of about 0.2 ns. A tip on the latch only moved that balance, so the
* time-out drives the output stage instead, where a strong device settles the
* decision in two fast edges. lnb cuts the force off once ln has begun to
* rise, so a decided or resolving outn is left alone.
* With 1/0.25 um NOR PMOS and two buffer stages the tip came after the latch
* had begun to move at slow_cold.
XPt1 tnor dip vdd vdd sg13_lv_pmos w=1u l=0.13u  $ 2 um forced 0.1 ns earlier at slow_cold but drew 1.2 uW more at typ
XPt2 tmo din tnor vdd sg13_lv_pmos w=1u l=0.13u
XNt1 tmo dip vss vss sg13_lv_nmos w=0.3u l=0.13u  $ weak, so little crowbar while the Di nodes fall
XNt2 tmo din vss vss sg13_lv_nmos w=0.3u l=0.13u
XNfo lpb tmo fo vss sg13_lv_nmos w=2u l=0.13u  $ outweighs the 0.5 um buffer PMOS at any lp
XNfg fo lnb vss vss sg13_lv_nmos w=1u l=0.13u

* load match on the other buffer output
XNmd lnb vss vss vss sg13_lv_nmos w=2u l=0.13u
XNmg vss lpb vss vss sg13_lv_nmos w=1u l=0.13u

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
