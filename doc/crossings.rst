Crossings
=========

The sign-off corners join slow devices to the low supply and fast devices to
the high supply. The runs below take each block's shortest bench once at the
crossings that the specified ranges also allow: slow devices at the cold end
with the high supply, fast devices at the hot end with the low supply, and
the passives against the transistors. They were made by ``make -j4
crossings`` (``benches/crossings.toml``) on the schematic of the second
comparator with vcal at 0.56 V and FINE at 48 cycles, once each and outside
CI. The delay and comparator_noise benches cover the core, the reset pair,
the output latch and the phase generator, and the threshold bench at 40 fF
covers the threshold step in the whole pixel.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - Delay at 1 mV (0.25 mV)
     - Comparator noise
     - Threshold at 40 fF
   * - slow_cold_high
     - ss, 1.32 V, -40 C, wcs
     - 0.768 ns (0.804 ns)
     - 299 uV
     - no value: valid rose at cycle 217, after FINE's check had failed, so
       14 staircase reads came before valid
   * - fast_hot_low
     - ff, 1.08 V, 125 C, bcs
     - 0.648 ns (0.680 ns)
     - 519 uV
     - 537.5 e
   * - fast_wcs
     - ff, 1.2 V, 27 C, wcs
     - 0.632 ns (0.661 ns)
     - 375 uV
     - 537.5 e
   * - slow_bcs
     - ss, 1.2 V, 27 C, bcs
     - 0.812 ns (0.915 ns)
     - 365 uV
     - 512.5 e

The delay holds at every crossing. The comparator noise misses there as it
does at the sign-off corners. The threshold is within its row at three
crossings. At slow_cold_high the calibration needed more than one FINE run,
and valid came 31 cycles after the staircase had started, so the bench gave
no figure. The cause of the failed checks at that crossing has not been
traced, and the case stays on the pending list.

Compare on the balance at the crossings
---------------------------------------

The timeout bench was added to ``make crossings`` with the comparator whose
time-out forces the output stage. The runs below are ``signoff sim
benches/crossings.toml timeout`` at each crossing on the drawn and extracted
core of 1ef76af, once each and outside CI, at 20, 30 and 40 fF, with the
decision, undecided-flag and margin rows of the pixel's configuration. The
crossing configuration now includes the timeout rows from the same file as
the pixel's, the reset memory row (at 40 fF) among them; these runs were made
before that, so their memory figures were reported, not judged.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Slowest decision from the clk pin
     - Compares with the flag high at the falling edge
     - Least flag margin before the falling edge
     - Reset memory at 20, 30 and 40 fF
   * - slow_cold_high
     - 0.909 to 0.979 ns
     - 0
     - 0.879 ns
     - 0.035, 0.026 and 0.050 mV
   * - fast_hot_low
     - 0.669 to 0.672 ns
     - 0
     - 1.150 ns
     - 0.285, 0.245 and 0.198 mV
   * - fast_wcs
     - 0.716 to 0.725 ns
     - 0
     - 1.134 ns
     - 0.225, 0.118 and 0.061 mV
   * - slow_bcs
     - 0.961 to 0.969 ns
     - 0
     - 0.841 ns
     - 0.128, 0.042 and 0.005 mV

A compare on the balance decides with at least 0.84 ns to spare at every
crossing. The reset memory after such a compare stays above the 0.05 mV of
the pixel's timeout_memory row at 40 fF at fast_hot_low and fast_wcs, as it
does at slow_cold and slow_hot among the sign-off corners; that row is on the
pending list.
