Design review
=============

The plan was reviewed before any design work by reading and hand calculation, and again later from the specification alone. Each finding below was recomputed, the plan was fixed, and the fix is in the circuit or the logic. The last column names the bench or test of this tree that covers the case. Where the covering part is not built yet, the case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A long thin-oxide reset nfet holds about 36 fC of channel charge. Half of it lands on ``pd`` and starts the ramp near -0.13 V, so the rate falls to 77 kHz.
     - high
     - One minimum thick-oxide ``nfet_g5v0d10v5`` with a reset gate that falls through a starved pull-down in 10 ns or more. Budget of -15 mV for ``pd`` after reset.
     - ``pixel`` bench (``pixel.pd_reset_mv`` at every corner), rows rate_1n and gain_10p
   * - 10 pA runs of 1.7 ms end before the second request, so the 10 pA figures have no value.
     - high
     - Every 10 pA run lasts 2.6 ms or more and takes the first full self-reset interval. The rate measurement refuses fewer than two intervals.
     - rows gain_10p and sigma_10p_stretch, ``tests/test_meas.py::test_rate_needs_two_intervals``
   * - A non-inverting buffer to ``spike`` holds the reset gate high at rest, so no pixel fires.
     - medium
     - Path signs OTA (+), starved inverter (-), inverter (+) to ``spike``, NOR (-), inverter (+) to the reset gate. The one-shot fires on the rising edge of ``spike``.
     - ``pixel`` bench, row array_function_tt
   * - An equally starved inverter trips at 0.8 V to 1.2 V, so the OTA must swing that far and the delay reaches 0.5 us.
     - medium
     - The pull-up is starved harder than the pull-down, so the inverter trips near 0.35 V. The OTA output node stays under 4 fF.
     - row delay_1n at every corner
   * - With 800 ns request pulses the four lit pixels of the spot collide, and the dimmest keeps only two reports at the slow corner.
     - medium
     - Request low time of 300 ns to 600 ns. The readout emits the later of two overlapping requests once it is alone for two samples, without repeating the last address before the lines are idle.
     - row array_function, the per-address reports printed by the ``array`` bench. The overlap cases of the readout bench are not built yet.
   * - A bridge with an unknown band gives the readout X for part of each clock, and a bridged clock with real edges clocks every flop twice.
     - medium
     - Every bridge into the readout, the clock's included, has in_low equal to in_high.
     - row array_function_tt. The readout bench case with one cycle of X is not built yet.
   * - 90 mismatch samples of 1.7 ms at 1 nA cost 70 to 150 CPU minutes.
     - medium
     - ``pixel_mc`` runs 40 us at 1 nA and then the 10 pA point alone in the same deck.
     - the CI run time recorded with each landing
   * - A stuck line or an overlit pixel leaves no idle clock, so a readout that waits for all lines high emits nothing.
     - low
     - A line low for more than 20 samples is masked until it reads high and counts as a collision.
     - ``rtl/readout.sv``. The readout bench case with a line held low is not built yet.
   * - A dead time of 2 us puts the 1 nA rate per unit current 17% to 18% low, only 2% inside the row.
     - low
     - Dead time under 1 us at every corner.
     - row gain_1n at every corner
   * - The spot run fires only its four lit pixels, so swapped row and column wiring in ``pixel_array`` (addresses 6 and 9 trade places), a reversed row order or one pixel on a wrong column all pass with no error.
     - medium
     - An ``array_scan`` run fires all 16 pixels in turn from staggered starting ``pd`` voltages, and every report that does not match the pixel that has just reset counts as an error.
     - row array_scan of ``signoff/pucsunspike.toml``
