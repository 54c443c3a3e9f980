kutter-spark ibias open
* Written by benches/write_decks.py (COARSE limit); edit the writer, not this file.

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

* abstol 1e-11 lets the slow_hot run past 361 ns, where it stopped with a time step too
* small at the default. Such stops fall where an event of the co-simulation meets an
* analog edge, and a co-simulation delay of 140 ps or reltol 8e-4 also moved it.
.options abstol=1e-11

* ibias left open: the pixel's pin has no connection, so the pump has no current
* and COARSE cannot end before its limit.

* reltol 3e-3, because the figures are the sequencer's count and no compare lies near
* the balance. At typ it read the same edges in 3.6 CPU minutes, against 6.3 at the
* default, and at 1e-2 the run stopped at 1077 ns with a time step too small.
.options reltol=3e-3

Xpixel det clk rst_n en trim3 trim2 trim1 trim0 vrst vcal vthr ibias_open hit valid cal_timeout vdd 0 pixel

* next-stage loads
Xlhit hit_l hit vddb 0 sg13g2_buf_1
Xlvalid valid_l valid vddb 0 sg13g2_buf_1
Xltimeout timeout_l cal_timeout vddb 0 sg13g2_buf_1

* Cap the step at 1 ns: every edge sets its own fine steps, and a finer cap only adds
* points to the quiet part of each cycle.
.tran 100p {300*tclk} 0 1n uic

.control
save v(clk_s) v(hit) v(valid) v(cal_timeout)

* The d_cosim sequencer makes ngspice cut trtol to 1 for the whole circuit. Leave it
* there: xtrtol=7 halved the run time but changed the stream at fast_hot and stopped
* the run at slow_hot with a time step too small.
run

* take the clock period from the run, so tclk needs no copy here
meas tran tper trig v(clk_s) val=0.6 rise=10 targ v(clk_s) val=0.6 rise=11
set period = "$&tper"

* a run that broke off leaves no cycles to count, so it must fail
let reached = time[length(time) - 1]
if reached lt 299.75*$period
  echo run broke off at $&reached s
  quit 1
end
linearize v(hit) v(valid) v(cal_timeout)
let step = time[1] - time[0]

* cal_timeout and valid at every rising edge of the run
let timeout_cycle = 300
let timeout_reads = 0
let valid_reads = 0
let k = 0
while k lt 300
  let at = floor(k*$period/step + 0.5)
  let timed_out = v(cal_timeout)[at] gt 0.6
  if timed_out and (timeout_cycle = 300)
    let timeout_cycle = k
  end
  if (k ge 294) and (k lt 299)
    let timeout_reads = timeout_reads + timed_out
  end
  let valid_reads = valid_reads + (v(valid)[at] gt 0.6)
  let k = k + 1
end
print timeout_cycle timeout_reads valid_reads
.endc
.end
