Design review
=============

The plan was reviewed before any design work by reading and hand calculation, and again later from the specification alone. The first cut was reviewed on its landed tree with runs and waveforms, and the revised plan once more by reading. Each finding below was recomputed, the plan was fixed, and the fix is in the circuit or the logic. The last column names the bench or test of this tree that covers the case. Where the covering part is not built yet, the case stands in ``signoff/pending``.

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
   * - At 10 pA the one-shot and the reset read the slow starved-inverter output through their own thresholds. A 10 pA request was 128 ns or none under mismatch at slow, 225 ns at slow without it, and at ff, 1.62 V, 70 C one reset came with two requests.
     - high
     - One firing latch reads the comparator. The reset and the request latch follow its buffered output, and the request latch with its ramp alone sets the request width. The external reset clears both latches.
     - rows request_low and pairing (1 nA, 100 pA and 10 pA in the ``pixel`` bench), pairing_mc in every ``pixel_mc`` sample at every corner, request_low_hot_low_supply and pairing_hot_low_supply
   * - The request width was read at 1 nA only, and no bench compared resets with requests.
     - medium
     - Every single-pixel bench counts resets against requests of 250 ns to 1 us (``meas.pixel.pairing_errors``), and the ``pixel`` bench fires one pixel each at 100 pA and 10 pA.
     - rows pairing and pairing_mc, ``tests/test_meas.py``
   * - The -15 mV budget for ``pd`` after reset can't be met with the 2 um thick-oxide reset device that the dark end needs.
     - low
     - The budget is -60 mV. ``pixel.pd_reset_mv`` stays printed at every corner.
     - ``pixel`` bench
   * - A one-shot that rests precharged with its sink always on adds 0.75 uA at the fast corner and breaks the 5 uA row.
     - high
     - The ramp sink and the precharge are switched by the request latch, and the end and hold sources by its other output. No pixel stage but the comparator draws current at rest.
     - row supply at every process corner
   * - A request width of a bias current into a MIM capacitor moves by about 2 to 1 with the passives, to 240 ns at ss, 1.62 V, 0 C with passives low.
     - medium
     - The ramp runs on a MOS gate and the drawn timing net, through a cascode that keeps the switch and the sink out of it, and its end is an inverter whose trip follows the supply. The resistor still moves the width by about 1.35. The benches add the readout input to each line.
     - request_low at the three corners, request_low of ``signoff/crossings.toml`` at the two passive crossings
   * - Holding the reset for a whole 600 ns request leaves 2% on the rate row at slow.
     - medium
     - The ``hold`` node clears the firing latch 0.15 us to 0.25 us after the spike, while the request goes on.
     - row rate_1n at every corner
   * - signoff's ``at`` can't move the passives, and two more corners in the main configuration would run every row there.
     - low
     - The passive crossings are corners of ``signoff/crossings.toml`` with only the request and pairing rows. The fast, hot, low-supply crossing stays in the main configuration with ``at``.
     - ``signoff/crossings.toml`` in CI
