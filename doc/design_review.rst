Design review
=============

The plan was reviewed before any design work by reading and hand calculation, and again later from the specification alone. The first cut was reviewed on its landed tree with runs and waveforms, and the revised plan once more by reading. The drawn array was reviewed on its landed tree by a CI run on a fresh clone, decks run on that tree and a reading of its netlists, benches and layout script, which gave the next eight rows, two of them open. The tree with the model and the datasheet was reviewed by a CI run on a fresh clone, and the revised plan by reading and hand calculation, which gave the four rows before the last. A reading of the landed documents against the ``powerup`` run and the benches' line loads gave the last row. Each finding below was recomputed, the plan was fixed, and the fix is in the circuit, the logic or the documents. The last column names the bench or test of this tree that covers the case. Where the covering part is not built yet, the case stands in ``signoff/pending``.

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
     - row array_function, the per-address reports printed by the ``array`` bench, and the overlap cases in both orders of the readout bench (row readout_bench)
   * - A bridge with an unknown band gives the readout X for part of each clock, and a bridged clock with real edges clocks every flop twice.
     - medium
     - Every bridge into the readout, the clock's included, has in_low equal to in_high.
     - row array_function_tt, and the readout bench's cases with one clock of X on a falling row, a rising column and an idle line (row readout_bench). The bench lets an output be X only at the second and third clock edges after the edge that sampled the X, the synchroniser's two stages and the event rule's one-sample memory, and then requires the right address once.
   * - 90 mismatch samples of 1.7 ms at 1 nA cost 70 to 150 CPU minutes.
     - medium
     - ``pixel_mc`` runs 40 us at 1 nA and then the 10 pA point alone in the same deck.
     - the CI run time recorded with each landing
   * - A stuck line or an overlit pixel leaves no idle clock, so a readout that waits for all lines high emits nothing.
     - low
     - A line low for more than 20 samples is masked until it reads high and counts as a collision.
     - the readout bench's cases with a line low for exactly 20 and 21 samples and a stuck row and a stuck column while other pixels request (row readout_bench). The datasheet gives the highest photocurrent whose events are all reported, 10 nA on the model at tt.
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
   * - A model that restarts ``pd`` at 0 V reads the 1 nA rate 14% to 18% high, because ``pd`` climbs about 0.27 V to 0.3 V to VTH. Cpd fitted from the period would hide this at 1 nA and miss the VTH 0.15 V and 0.35 V sweeps by 4% to 10%.
     - high
     - The model's reset level and Cpd come from the slope of the ``pd`` ramp after the external reset is released once, its offset and delay from the comparator cell driven from the photodiode, and its dead time and width from the first firing. None comes from the free-running period that it is compared with.
     - row model_agreement at every corner, and the schematic points at 1 nA, 100 pA and 10 pA on the three thresholds' sweeps (doc/sweeps.md, within 1.6%)
   * - The supply deck released all 16 pixels at one instant with one photocurrent, so they fired in lock-step and each line carried one request a period. At scattered phases the drawn array drew 4.455 uA, 4.015 uA and 5.094 uA at tt, slow and fast, 8% to 11% more.
     - high
     - The deck lights each pixel at its own phase, with the pixels of a line far apart, and averages over one measured period after every pixel has fired. The pixels' phases come from a flash at the start of each light, so the run is 28 us. The tails are trimmed, each line has two pull-ups, the reset gate's sink is switched, and the bias core's resistor is n+ diffusion, whose smaller corner spread lets the fast corner carry 12% to 15% less tail current for the same current at slow.
     - row supply at every process corner, on the scattered deck
   * - No bench powered the array up with the external reset low. The benches that start with reset low force every latch clear with ``.ic``.
     - low
     - The ``powerup`` bench ramps the supply over 20 us with the external reset low and no initial conditions, with a dark array and one pixel at 1 nA, and counts the dark lines that are low or pulse once the bias is up.
     - row powerup at every corner (project row)
   * - ``xgate_s`` sank about 170 nA against ``xgate_p`` whenever ``reset_n`` was low, about 2.7 uA for the array with the external reset high, and its comment gave a 10 ns fall against 101 ns to 150 ns measured.
     - low
     - A minimum switch on ``reset_n`` below the sink. The comment gives the measured fall, and the supply deck prints the supply with the external reset high.
     - ``pixel`` bench (saved gate), ``supply.idd_reset_ua``
   * - The comparator's pair and mirror were written as one W 2 um device each but drawn as two W 1 um fingers in another model bin, and the single-pixel bench loaded 13 of about 30 nets with their wiring.
     - medium
     - Every matched device is written as its drawn fingers. The single-pixel bench carries the extracted capacitance of every net of the pixel and the couplings over 1 fF, generated from the extracted array by ``benches/single_pixel_loads.py``.
     - rows sigma_1n, gain_10p, gain_1n and pairing_mc
   * - The ``vbn_w`` reference diodes were W 4 um under a sink of W 1.64 um fingers, and several half units were width ratios across bins.
     - medium
     - ``vbn_w`` ends in seven W 1.64 um fingers, the core units are two W 2 um fingers each, and a half unit is one finger of the same bin.
     - rows request_low at the corners and the passive crossings, pairing_mc
   * - CI on a clean clone failed after 63 min. The ``array`` deck had not finished after its 30 minute time-out, every bench stepped at 2 ns through quiet periods, and the three configurations ran one after another.
     - high
     - Every transient has a step cap sized for its fastest edge and checked against 2 ns at tt. The ``array`` clock is driven from 100 ohm into 5 fF, every deck of the extracted array factors with KLU and bypasses unmoved devices, and ``make check`` runs the configurations side by side with a share of the cores each.
     - the CI wall time and the CPU time of each bench, recorded at each landing
   * - The layout script is a placer and channel router, so every schematic change reshuffles the drawing and moves the extracted figures (a 5% wider sink shortened the requests by 20%).
     - medium
     - Open. A script with fixed tables of device places and tracks is later work, once the circuit has settled.
     - DRC, LVS and the extracted rows after a redraw
   * - The pixel is about 90 um by 37 um with no photodiode window, a pitch of 2.4 to 1, while the published pixel is 18 um square with a fill factor of 29% (Design of a hybrid pixel for a digital sun sensor, sections 4.2 to 4.4).
     - medium
     - Open. A square pitch with a metal-free photodiode window is later work, beyond the specification.
     - the layout plot and the spot run at the true pitch, once drawn
   * - The supply row names no threshold, and at VTH 0.15 V, where every pixel fires about 1.45 times as often as at 0.25 V, the extracted array drew 5.26 uA at the fast corner while the deck judged 0.25 V (4.61 uA).
     - high
     - The supply deck judges the row at VTH 0.15 V and prints 0.25 V and the external reset high beside it. The spike inverter's pull-up is at L 0.5 um, the end inverter's devices at L 1.5 um with six ramp sink fingers, and three bias reference branches carry half their current: 4.90 uA at fast, 4.54 uA at tt and 4.25 uA at slow on the extracted array.
     - row supply at tt, slow and fast on the scattered deck (``supply.idd_ua``), with ``supply.idd_vth_250mv_ua`` and ``supply.idd_reset_ua`` printed
   * - A budget of 0.55 pC a spike sits on the floor of node charge, and starving a device in a set path had raised the supply three times.
     - high (plan)
     - Static current as measured, no starved device in a set path, tails and pull-ups unchanged. The charge of one lit pixel of the extracted array fell from 0.92 pC to 0.80 pC a spike at ff, 1.8 V, 27 C. Break before make at the firing latch's clear is not built: a trigger that cut the chain before the clear was tried, and its drawn nets cost as much charge as the crowbar it removed (design notes). The 0.6 pC that the redrawn pixel's higher rate will need is not reached and stands in ``signoff/pending``.
     - row supply at every corner at VTH 0.15 V, and the metered table in the design notes
   * - A clock made inside the co-simulation would break the bench rule on clocks and leave the reports, read at crossings of ``v(clk)``, with no value, and no post script failed on the co-simulation's time reversal.
     - medium (plan)
     - The clock stays an analog source with 3 ns edges from 100 ohm. The co-simulated decks judge truncation error at the ``trtol`` of every other bench (``xtrtol=7``, since XSPICE otherwise tightens it sevenfold), which cut the ``array`` run's time points by a third. Every post script of a co-simulated run fails on a time reversal line or a missing log.
     - rows array_function_tt, array_function and array_scan, ``tests/test_meas.py`` (time reversal), and the run times in the CI record
   * - A third supply threshold (0.35 V) would take the supply deck from 28 us to about 43 us, past its time budget.
     - low (plan)
     - The deck judges VTH 0.15 V, which draws most, and prints 0.25 V. 0.35 V draws least and is not run in CI.
     - the supply bench's run time in the CI record
   * - The documents omitted that request lines stay low until the bias is up, and the line load behind the request low time.
     - low
     - Both stated, with when to release ``rst_n``.
     - ``powerup.bias_up_us``, printed only, and the decks' 7 fF line loads
