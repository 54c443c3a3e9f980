Design review
=============

The pixel plan was reviewed before any design work, by reviewers who had only
the requirements and the plan, and a second time later from the specification
and the plan alone. The table keeps every finding: the case that failed, its
severity, what was changed, and the test or run that now covers it. A status
of *open* means that the covering test exists but does not pass yet, and
*not built* means that the part or the test is still to come. Every open or
unbuilt item is also on the pending list that CI prints.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - DR1
     - A fixed pre-amplifier tail makes the integration time follow the
       latch-enable swing, which spreads by about 1.7 over the corners.
     - blocks delay and noise
     - The tail is 36 times a latch-enable replica fed by (vdd - Vgs)/120 kohm,
       so the current follows the swing.
     - delay bench prints integration_ns beside the delay at every corner;
       0.21 to 0.38 ns of integration, delay met at every corner
   * - DR2
     - At vrst = 0.70 V the PMOS reset switch is too weak at slow_cold and
       leaves memory of a hit.
     - blocks threshold, stream, delay
     - vrst = 0.90 V; det switch 2/0.13 um.
     - stream pattern holds hit, hit, empty; threshold bench after a hit;
       stream and threshold met at all five corners, with one crossing of
       each threshold staircase (CI run)
   * - DR3
     - valid rose with the step enable, so the first valid decision had no
       step.
     - blocks stream, wake time
     - ARM cycle with the step on and valid low before RUN.
     - sequencer bench (ARM then RUN); stream with first bit 0 in CI and 1
       outside CI; sequencer bench met; stream with first bit 1 at typ gave 100 of 100 outside CI
   * - DR4
     - OFF left the hold node where power-up put it, and a COARSE time-out
       still raised valid.
     - blocks stream
     - Hold preset to vcal while rst_n is low; COARSE time-out enters HALT
       with cal_timeout and valid low.
     - sequencer bench (HALT); stream with the hold started at 0 V and at
       vdd; sequencer bench met; stream at typ with the hold started at 0 V and at vdd gave 100 of 100 each on the first cut, outside CI; make long now runs them at typ, slow_cold and fast_hot, and that run is not yet made on the present design
   * - DR5
     - FINE ended on sign changes, which noise produces early.
     - erodes threshold margin
     - FINE runs a fixed 48 cycles.
     - sequencer bench (48 cycles); the model's calibration with noise is
       not built
   * - DR6
     - The noise target assumed gamma = 2/3 and left out the offset pair.
     - blocks noise
     - Offset pair on its own tail; the noise bench prints its share.
     - comparator_noise at every corner with the input, offset-pair and
       latch shares; noise_model prints every term; open (DR17)
   * - DR7
     - The loop's numbers did not fit the kit (raw offset, hold range, pump
       feedthrough, leakage).
     - erodes offset margin
     - Hold capacitor 3 pF; current-steered pump whose switch kicks cancel;
       fine step about 40 uV at the input.
     - offset bench prints the hold voltage after COARSE and after FINE;
       it also prints the pump's up and down steps (1.63 and 1.65 mV coarse,
       0.17 and 0.23 mV fine on the hold at typ); FINE leaves a residual
       sigma far below its limit (offset and wake rows), so the unequal fine
       steps cost no accuracy
   * - DR8
     - The Di precharge kick lands on det and ref while the reset opens.
     - erodes loop range
     - The comparator clock ends when the reset closes, so the precharge is
       absorbed by the closed reset.
     - offset bench prints det minus ref after the reset opens (-2.1 mV at
       typ with 30 fF); the fast_cold run with 20 fF gave +6.6 mV on the
       first-cut comparator and is not yet repeated on the present one
   * - DR9
     - Bench time over the CI aim.
     - erodes CI time
     - Faults planted on short benches.
     - per-bench times of the CI run in the README; the Di capacitor fault
       reruns only the delay row; open: the whole run is over its CPU budget

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - DR10
     - In RUN nothing corrects the hold, and 1 mV/us of droop at fast_hot
       moves the threshold out of its 100 e tolerance within half a
       microsecond. The stream and the staircase are too short to see it.
     - blocks threshold over a scan line
     - A limit on the droop over the longest RUN time is needed.
     - run_droop row (droop bench at fast_hot), 11.3 us against the 10 us
       that the port table states, with the threshold bench's 537.5 e there;
       met once the preset switch's well moved to vcal
   * - DR11
     - The offset bench's staircase of plus or minus 0.2 mV cannot show a
       sigma above 0.2 mV, so a broken loop passes.
     - hides offset faults
     - The staircase spans plus or minus 1 mV in 100 uV steps. The residual
       is the mean of its S-curve, from the count of levels read low, and a
       sample whose staircase does not read high at its bottom and low at its
       top gives no figure, which fails the row.
     - offset with 30 samples and wake with 20 samples in CI; each prints
       its number of crossings
   * - DR12
     - A hit during calibration ends COARSE early, and valid rises with the
       threshold far off.
     - blocks detection after wake
     - The port table and the datasheet state that det must receive no hits
       from the rise of en until valid, so the beam is blanked then.
     - README port table
   * - DR13
     - A charge staircase rising 20 e a cycle cannot see memory from the
       previous cycle, because the previous decision is always empty.
     - hides reset memory
     - Each staircase level is measured twice, once after an empty window and
       once after a 1000 e hit, and the bench reports the one farther from
       500 e.
     - threshold bench reports both readings; met, one crossing each at
       20 and 40 fF at all five corners (CI run)

Findings of the review of the first cut
---------------------------------------

The first cut of the whole pixel was reviewed from its netlists, waveforms
and bench runs. Figures in the fix column come from ``signoff sim`` runs of
the schematic unless they name the CI run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - DR14
     - The core's bias was still charging when the short benches compared.
       vbo carried about 0.4 pF from 2 uA, about 120 ns, against a BIAS
       window of 32 ns.
     - blocks delay, hides offset and wake faults
     - The offset tail mirrors vbt, the decoupling capacitors are gone, and
       an enable edge couples vbt and vbo up near their levels at every
       wake. The delay bench settles the bias first and prints it.
     - delay bench at five corners prints vbo_v, vbt_v and their drift
       since the end of BIAS (at most 0.04 and 0.23 mV); wake bench prints
       vbo at the first COARSE compare; met
   * - DR15
     - The hold preset was incomplete at slow_cold (0.612 V after 40 ns of
       rst_n low), so COARSE ran about 170 cycles and valid rose late.
     - blocks stream and threshold at the slow corners
     - Preset PMOS 6/0.13 um; the minimum rst_n low time is 100 ns, used by
       every bench.
     - preset within 0.64 mV of vcal after 100 ns from 0 V at slow_cold;
       wake bench prints preset_error_mv; stream at the slow corners; met
   * - DR16
     - Unequal kick per farad on det and ref put +19.6 to +29 mV of
       systematic offset into a loop range of about 50 mV.
     - erodes offset margin, blocks noise_total
     - The offset tail is doubled for a range of about 75 mV at slow_cold.
       A 7 fF cap_cmim from the input pair's tail to ref gives ref the same
       kick per farad as det at 30 fF, and both tails are held at vrst
       between compares.
     - delay bench prints balance_mv at every corner (-14.1 to -1.8 mV);
       offset bench prints the raw offset (-3.0 mV at typ) and the hold after
       COARSE and FINE; the random raw offset, about 25 mV sigma at typ,
       still needs up to 0.17 V of hold
   * - DR17
     - The comparator's noise was over budget and underestimated, because
       the integration ran past the point where the latch resolves.
     - blocks comparator_noise and noise_total
     - The bench ends the window where the latch nodes part and adds the
       latch's own term.
     - comparator_noise at five corners and noise_model; open, with five
       recorded attempts in the design notes
   * - DR18
     - Power went to the clocking, and the sequencer's flip-flops drew no
       current through the co-simulation.
     - blocks power_active
     - The sequencer's mode registers are clock-gated in RUN and HALT, and
       the stream prints the power of each block. The comparator clock
       driver and the reset driver were rebuilt.
     - stream at typ with power by block; sequencer bench checks that the
       gated clock is still in RUN and HALT; met without the sequencer's
       flip-flops, which only the flow can count
   * - DR19
     - The clock path and reset loop were too slow at slow_cold, and the
       fixed time-out cut small inputs at the fast corners.
     - blocks delay
     - One-stage reset driver from the clk pin, clock gate on the decision,
       and a time-out inside the comparator that fires once both Di nodes
       are low.
     - delay at 1 mV and 0.25 mV at five corners, with the reset closing,
       opening and width printed; met
   * - DR20
     - The benches spent their time on tolerance and idle steps, so offset
       and wake could not join CI.
     - blocks offset and wake rows in CI
     - Each deck sets its own tolerance and step cap with a reason, the wake
       clock stops at its source during power-down, and the offset and delay
       searches run inside one transient. FINE and every compare near the
       balance run at reltol 1e-4, because the default tolerance settled
       FINE 1.4 mV off.
     - per-bench CPU table in the README from the CI run; open: the whole CI
       run is above its CPU budget, with the attempts in the design notes
   * - DR10
     - In RUN nothing corrects the hold, so its droop moves the threshold
       over a scan line.
     - blocks threshold over a scan line
     - The droop bench measures the hold's slope in RUN at fast_hot, refers
       it to the input through the offset pair's measured gain, and gives
       the longest RUN time at 40 fF. The README states that time. The
       preset PMOS's well sits at vcal, so its drain junction no longer
       leaks into the hold.
     - run_droop row of the project's own configuration, at fast_hot;
       10.2 us against 10 us; met, on a threshold margin of 88 e taken from
       the first-cut comparator and not yet confirmed

Findings of the review of the changed plan
------------------------------------------

The changes above were described in a changed plan and reviewed by one
reviewer who had only the specification and that plan, after the first cut
of the changes had been simulated and before they were taken into the
design. The reviewer worked by hand calculation and small single-device runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R1
     - The offset pair steers its whole tail within the hold's swing of
       0.15 V, so the range was about 44 to 46 mV at slow_cold, 3.1 sigma
       of a 14 mV raw offset against the 5 sigma planned.
     - erodes offset_residual
     - The offset tail is 12 times the replica (about 60 uA).
     - balance moved by -76.5 and +73.8 mV for the hold at 0.95 and 0.65 V
       at slow_cold (delay bench with the preset off); open: short of
       5 sigma of the measured raw offset
   * - R2
     - A kick-balance device sized to match the kick per farad at one C_D
       leaves a threshold error at other C_D.
     - blocks threshold
     - The device was removed together with the cascodes, because with them
       the balance moved between calibration and RUN (stream at typ 87 of
       100, at slow_hot 55).
     - threshold bench at 20 and 40 fF; stream
   * - R3
     - The tail follower lifted the tail beyond the pair's off level, so the
       kick followed vdd.
     - blocks threshold
     - The follower was removed.
     - threshold bench; stream at every corner
   * - R4
     - The reviewer read the gated mode clock as unable to leave RUN or HALT
       when en falls.
     - none
     - No change. The gate opens whenever the synchronised en is low, so
       the mode registers see the edge that takes them to OFF.
     - sequencer bench cases "en low from RUN" and "HALT, en low", met
   * - R5
     - With no tail current the Di nodes never fall, the in-comparator
       time-out never fires, the reset never closes and hit keeps its last
       value with valid high.
     - fault case, no binding row fails in normal operation
     - A reset and an undecided flag from the falling clock edge, see DR25.
     - tail_short and ibias_open benches; met
   * - R6
     - The noise budget leaves the comparator about 203 uV including the
       offset pair and the latch.
     - erodes noise_total
     - The noise_model bench takes the comparator term from the same deck as
       comparator_noise, which includes the offset pair and the latch.
     - noise_model at five corners; open: the comparator is far above it

Findings of the review of the corners work
------------------------------------------

The corners work was reviewed from the landed benches, README, design notes
and CI record, and its second comparator plan by one reviewer who had only
the specification and the changed plan. Figures in the last column come from
``signoff sim`` runs of the schematic unless they name the CI run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - DR21
     - The comparator gave 594 to 953 uV against 250 uV. The latch parted
       after a Di fall of 0.27 to 0.38 V, at a pre-amplifier gain of 1.6 to
       2.0, and carried 80 to 90 % of the noise power.
     - blocks comparator_noise, noise_total
     - Second comparator: 6 um input pair, latch held by 4 um input devices
       until the Di nodes are 0.43 to 0.69 V down, gain 2.7 to 3.2.
     - comparator_noise at five corners prints each term; 300 to 442 uV
       (slow_hot worst); open, with the attempts and the scaling argument in
       the design notes
   * - DR22
     - det carried 7.85 fF of its own devices and wire.
     - blocks noise_total
     - The input pair's width was chosen from the noise model's sweep of
       3 to 24 um (fewest electrons at slow_hot at 6 um). The switch, MOS
       capacitor and wire are still 4.2 fF against 2 fF.
     - noise_model prints each device's capacitance on det and the total
       against the pair's width; 9.95 fF of own capacitance at 6 um; open
   * - DR23
     - Two offset samples and three wake samples gave no figure.
     - blocks offset_residual, wake_offset
     - The offset deck ends COARSE on the confirmed sign change and runs
       FINE's check and retries as the sequencer does, from its control
       block, and both decks start their staircase from valid. The wake
       deck takes en low one cycle after valid, and runs the cold start's
       RUN cycles and everything from the wake at reltol 1e-4, where a
       sample stopped at the default.
     - offset (30 samples at typ) and wake (20 samples at fast_hot) in the
       CI run; CI run of adf0b89: offset 0.044 mV sigma, 30 of 30 samples give a figure, -0.075 to +0.075 mV; wake 0.047 mV sigma, 20 of 20 samples give a figure; met
   * - DR24
     - The CI run took about 534 CPU minutes against 200.
     - blocks landing on a 2-core machine
     - Fewer cycles (the confirmed COARSE end, a 9-bit search, 9-level
       staircases, en one cycle after rst_n, en low one cycle after valid
       in the wake deck) and reltol 1e-4 only where a compare lies near the
       balance, switched where the sequencer's modes change. The attempts are
       in the design notes.
     - the README's CPU table from the CI run; about 370 CPU minutes by the README's table in the CI run of adf0b89 (was 472); open, ci_cpu_time on the pending list
   * - DR25
     - With no tail current no decision came, the reset never closed, and
       hit kept its last value with valid high.
     - silent wrong output
     - The phase generator raises an undecided flag at each rising edge,
       which the decision clears. After a compare without a decision the
       reset closes at the falling edge, the output latch is cleared, and the
       sequencer takes valid low at that edge and parks in STALL until rst_n
       or a new rise of en.
     - tail_short (tail bias shorted after valid: 0 of 10 windows with valid
       high and 0 of 10 hits after the short) and ibias_open (cal_timeout
       high at 5 of 5 edges after the COARSE limit, valid never high), rows
       of the project's own configuration at typ; sequencer bench cases for a
       missing decision in every mode; met
   * - DR26
     - The latch needs its own integrator budget, and the Di precharge's
       kT/C is a term of its own.
     - blocks comparator_noise
     - The comparator noise bench prints the input pair, the offset pair,
       the rest of the pre-amplifier, the latch and the Di precharge apart.
     - comparator_noise; latch 37 to 54 % of the noise power against 20 %,
       Di precharge 6 to 8 %; open with DR21
   * - DR27
     - The input pair's whole gate sits on det, so a wide pair costs
       electrons.
     - blocks noise_total
     - Width chosen by the sweep above; the optimum is flat from 6 to 9 um.
     - noise_model at typ, slow_hot and fast_hot at 125 C: 148.4 to 151.4 e;
       open, with the analysis in the design notes
   * - DR28
     - The pump lifts the hold only 0.1 to 0.2 V above vcal at slow_cold.
     - blocks offset_residual at slow_cold
     - vcal moved to 0.56 V, the middle of the span that the pump drives at
       slow_cold (0.128 to 0.983 V). The offset pair is 12/0.5 um on 20
       times the replica, for 5.45 sigma of range below the balance at
       slow_cold, and its tail is preset one threshold below vcal by its own
       follower. The fine pump's steps match within 23 % at every corner.
     - pump_span at five corners (rows pump_span_low, pump_span_high and
       vcal_centred at slow_cold); offset at slow_cold with 40 fF and at
       fast_cold with 20 fF (rows hold_in_span_slow_cold and
       hold_in_span_fast_cold); CI run of adf0b89: vcal 5.1 mV from the middle of the slow_cold span, hold after COARSE 0.529 V at slow_cold, 0.580 V at fast_cold; met. The offset tail's mirror still runs
       below its saturation voltage at slow_cold (pending list)
   * - DR29
     - The integration ran until the decision, so the Di fall and the
       precharge kick followed the input, and the comparator drew more power
       than its budget.
     - blocks power_active, erodes threshold
     - Not built: the integration still ends at the decision. The second
       comparator's latch no longer fights its tail for long, and the stream
       prints the comparator's and the phase generator's power beside
       budget rows of 130 and 70 uW.
     - stream at typ: comparator 134.5 uW, phase generator 92.0 uW, whole
       pixel 266.2 uW; open
   * - DR30
     - A hit or noise spike at the end of COARSE leaves the loop millivolts
       off with valid high.
     - silent threshold error
     - COARSE ends only on a confirmed sign change (four decisions
       alternating), which a lone hit or spike cannot give. ARM follows FINE
       only when FINE's last 16 decisions hold at most 12 of one sign, or
       COARSE starts again, and after three retries the sequencer halts.
     - sequencer bench: a hit far from the balance and one step from it in
       COARSE, a spike the other way, a hit in FINE's window, hits through
       the window (one retry, then RUN) and fine steps 7 to 1 apart (three
       retries, then HALT). The hit early in COARSE ended it 11.3 mV off
       with the previous rule. Planted fault
       ``tests/faults/coarse_confirm_short.patch`` (three alternating
       decisions) fails the bench; met
   * - DR31
     - At slow_cold a compare on the balance decided after the falling edge,
       and slow decisions left det off after reset.
     - blocks threshold
     - The time-out forces the output stage, since the latch resolves in 0.2 ns
       steps there; faster stop, 4 um reset switches and tail preset.
     - timeout, stream and threshold benches; reset memory open at slow_cold and slow_hot
   * - DR32
     - FINE ended anywhere in its dither, so the threshold at fast_cold with
       40 fF moved by over 100 e between wakes.
     - erodes threshold
     - FINE ends on a decision that read no hit, so the hold ends in one half.
     - threshold_wakes at fast_cold: highest 525 e (was 575); sequencer
       bench, planted fault; met
