Crossings
=========

The sign-off corners join slow devices to the low supply and fast devices to
the high supply. The runs below take each block's shortest bench once at the
crossings that the specified ranges also allow: slow devices at the cold end
with the high supply, fast devices at the hot end with the low supply, and
the passives against the transistors. They were made by ``make -j4
crossings`` (``benches/crossings.toml``) on the schematic, once each and
outside CI, with the comparator before its tails were held at vrst and matched
on ref. They have not been run again since that change. The delay and
comparator_noise benches cover the core, the reset pair, the output latch and
the phase generator, and the threshold bench at 40 fF covers the threshold
step in the whole pixel.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - Delay at 1 mV (0.25 mV)
     - Comparator noise
     - Threshold at 40 fF
   * - slow_cold_high
     - ss, 1.32 V, -40 C, wcs
     - 0.673 ns (0.684 ns)
     - 673 uV
     - no value: readings cross seven times between 300 and 500 e
   * - fast_hot_low
     - ff, 1.08 V, 125 C, bcs
     - 0.612 ns (0.640 ns)
     - 1002 uV
     - no value: valid rose at cycle 152, after the first staircase sample,
       and the readings cross between 525 and 575 e
   * - fast_wcs
     - ff, 1.2 V, 27 C, wcs
     - 0.588 ns (0.612 ns)
     - 738 uV
     - 337.5 e
   * - slow_bcs
     - ss, 1.2 V, 27 C, bcs
     - 0.714 ns (0.762 ns)
     - 664 uV
     - no value: readings cross three times between 350 and 450 e

The delay holds at every crossing. The comparator noise misses there as it
does at the sign-off corners. The threshold misses or gives no value at every
crossing, as it does at the sign-off corners, because of the comparator's
decision memory that the design notes describe, and fast_hot_low adds a late
valid. These cases are kept as runs of ``make crossings`` rather than rows
until the threshold is mended at the sign-off corners, and they are listed
in the pending list.
