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
       0.80 ns at typ and 1.08 ns at slow_hot, open: the delay row misses at the slow corners
   * - DR2
     - At vrst = 0.70 V the PMOS reset switch is too weak at slow_cold and
       leaves memory of a hit.
     - blocks threshold, stream, delay
     - vrst = 0.90 V; det switch 2/0.13 um.
     - stream pattern holds hit, hit, empty; threshold bench after a hit;
       stream met at typ and the fast corners, open at the slow corners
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
       vdd; sequencer bench met; stream at typ with the hold started at 0 V and at vdd gave 100 of 100 each, outside CI, because the preset brings the hold to vcal; not run at slow_cold and fast_hot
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
     - comparator_noise at every corner with the shares; noise_model not
       built; 184 to 286 uV over the corners with 19 to 31 % from the offset pair, open at slow_hot and fast_hot
   * - DR7
     - The loop's numbers did not fit the kit (raw offset, hold range, pump
       feedthrough, leakage).
     - erodes offset margin
     - Hold capacitor 3 pF; current-steered pump whose switch kicks cancel;
       fine step about 40 uV at the input.
     - offset bench prints the hold voltage after COARSE and after FINE;
       wake bench prints the droop; one nominal run at typ outside CI gave 0.855 V after COARSE and 0.853 V after FINE; the pump's up and down steps are not printed yet, and the wake run at fast_hot did not finish within 60 minutes, so the droop is not measured
   * - DR8
     - The Di precharge kick lands on det and ref while the reset opens.
     - erodes loop range
     - The comparator clock ends when the reset closes, so the precharge is
       absorbed by the closed reset.
     - offset bench prints det minus ref after the reset opens; one nominal run at typ outside CI gave det minus ref of -3.0 mV after the reset opens; the 20 fF and fast_cold case is not run
   * - DR9
     - Bench time over the CI aim.
     - erodes CI time
     - Faults planted on short benches.
     - per-bench times of the CI run; the CI run took 31 minutes on 8 cores for stream, threshold, delay and noise; the offset and wake benches run outside CI until the netlist is faster, and no fault is planted yet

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
     - not built: no RUN droop measurement yet
   * - DR11
     - The offset bench's staircase of plus or minus 0.2 mV cannot show a
       sigma above 0.2 mV, so a broken loop passes.
     - hides offset faults
     - The staircase spans plus or minus 1 mV in 50 uV steps, and a sample
       without a crossing inside it gives no figure, which fails the row.
     - offset and wake benches; one nominal offset run at typ crossed at 0.15 mV; the 30-sample and wake runs are not done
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
     - threshold bench; equal after an empty window and after a hit, within the 25 e step, at typ and the fast corners; no value at the slow corners
