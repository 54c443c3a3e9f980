* Double-tail dynamic comparator

.subckt comparator det ref vhold vcal clkc outp outn vbt vbo vdd vss

* clock inverter for the latch tail, 2:1 for equal edges into its 4 um gate
XPck clkcb clkc vdd vdd sg13_lv_pmos w=2u l=0.13u
XNck clkcb clkc vss vss sg13_lv_nmos w=1u l=0.13u

* input pair
* 3/0.13 trades noise against the capacitance added to det
XM1 dip det tail vss sg13_lv_nmos w=3u l=0.13u
XM2 din ref tail vss sg13_lv_nmos w=3u l=0.13u

* clocked tail, 36 times the latch-enable replica in core
XMtsw tail clkc tailm vss sg13_lv_nmos w=36u l=0.13u ng=18  $ as wide as the mirror, to keep its drop small
XMtail tailm vbt vss vss sg13_lv_nmos w=36u l=0.26u ng=18

* offset pair with its own clocked tail
* vhold above vcal speeds dip, as det above ref does
* 2/0.5 gives 50 mV of range over 0.15 V of hold at a quarter of the noise
XM5 dip vhold otail vss sg13_lv_nmos w=2u l=0.5u
XM6 din vcal otail vss sg13_lv_nmos w=2u l=0.5u
XMosw otail clkc otailm vss sg13_lv_nmos w=8u l=0.13u ng=4
XMotail otailm vbo vss vss sg13_lv_nmos w=36u l=0.5u ng=18  $ 36 times the 1/0.5 ibias diode, 72 uA

* Di precharge, over within 0.25 ns so the reset can absorb its kick
XM3 dip clkc vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
XM4 din clkc vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3

* integration capacitance on Di, 120 fF, sets the integration time with the tail
XCip dip vss cap_cmim w=9u l=9u
XCin din vss cap_cmim w=9u l=9u

* latch, held low by the Di nodes until they fall
* Minimum length throughout for regeneration speed, PMOS twice the NMOS.
XMp7 lp ln latch vdd sg13_lv_pmos w=2u l=0.13u
XMp8 ln lp latch vdd sg13_lv_pmos w=2u l=0.13u
XMn7 lp ln vss vss sg13_lv_nmos w=1u l=0.13u
XMn8 ln lp vss vss sg13_lv_nmos w=1u l=0.13u
XMr1 lp dip vss vss sg13_lv_nmos w=1u l=0.13u
XMr2 ln din vss vss sg13_lv_nmos w=1u l=0.13u
XMlt latch clkcb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* output buffers, small first stage to load the latch nodes lightly
XPbp lpb lp vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNbp lpb lp vss vss sg13_lv_nmos w=0.4u l=0.13u
XPbn lnb ln vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNbn lnb ln vss vss sg13_lv_nmos w=0.4u l=0.13u
XPop outp lpb vdd vdd sg13_lv_pmos w=2u l=0.13u
XNop outp lpb vss vss sg13_lv_nmos w=1u l=0.13u
XPon outn lnb vdd vdd sg13_lv_pmos w=2u l=0.13u
XNon outn lnb vss vss sg13_lv_nmos w=1u l=0.13u

.ends comparator
