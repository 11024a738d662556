# Design notes

Each note gives what failed, its cause, its fix and the run that showed it. A figure is from the schematic with estimated wire loads, at the corner named, unless the note says that it is from the extracted array.

## Narrow bias mirrors missed their currents

- Failed: with reference diodes of 0.42 um to 1 um width mirrored by wider pixel devices, `vbn_w` gave 71 nA/um against 10 nA/um and `vbp_pu` 113 nA/um against 200 nA/um at tt.
- Cause: the kit bins narrow devices apart, so a width ratio across bins does not hold.
- Fix: every reference diode has the width and length of the devices that mirror it, and ratios are set by counting unit devices.
- Run: an operating-point deck of the bias with one mirror device on each line, outside the tree.

## pd restarted 28 mV below ground

- Failed: `pixel.pd_reset_mv` was -28 mV at tt against the -15 mV budget, with a reset nfet_g5v0d10v5 of L 2 um.
- Cause: the channel charge of the long thick-oxide device.
- Fix tried: the minimum L of 0.5 um gave -6.7 mV and 120.7 kHz at tt (`signoff sim signoff/pucsunspike.toml pixel --corner tt`), but see the next note.
- Run: `signoff sim signoff/pucsunspike.toml pixel --corner tt`.

## A 10 pA pixel never fired at the fast corner

- Failed: with the reset nfet at L 0.5 um, `pd` settled at 36 mV at 10 pA, ff and 70 C, and the linearity bench found no request in 3.2 ms (`signoff run`, fast corner).
- Cause: the subthreshold leakage of the short thick-oxide device is about 10 pA there in the kit's model, well above the 1 pA that the plan assumed.
- Fix: L back to 2 um. The first request then comes at 0.98 ms (L 1 um: 1.29 ms). With the stronger `vbn_s` of the delay fix the gate falls faster, and the reset level is -45 mV at tt and -49 mV at fast (`signoff run`), outside the plan's -15 mV budget. It is listed in signoff/pending.
- Run: a 10 pA single-pixel deck at the fast corner through `signoff sim`, outside the tree.

## Irregular periods at 100 pA

- Failed: `linearity.ratio_1n` read 0.54 at tt because the 100 pA intervals wandered between 28 us and 60 us.
- Cause: trapezoidal integration rang over the reset gate's fall with 20 ns steps and lifted `pd` by 0.14 V in one step, which is not physical.
- Fix: Gear integration for every run (`[spice] options` in signoff/pucsunspike.toml). The ratio became 0.947 and the intervals regular.
- Run: `signoff sim signoff/pucsunspike.toml linearity --corner tt`.

## Delay over 0.5 us at the slow corner

- Failed: `pixel.delay_us` was 0.554 us at slow (0.48 us at tt).
- Cause: a 90 nA tail into a starved inverter whose lvt input device of W 1 um and L 0.5 um put 4 fF on the OTA output, and a 86 nA starved pull-down.
- Fix: a minimum lvt input device, and two core units on `vbp` and on `vbn_s`. The delay became 0.35 us at slow and 0.29 us at tt.
- Run: `signoff sim signoff/pucsunspike.toml pixel --corner slow`.

## 10 pA mismatch samples with too few requests

- Failed: in `pixel_mc`, 4 of 30 samples at tt had only two requests in 2.7 ms. With 3.2 ms and the reset nfet at L 0.5 um, 34 of 90 runs of `signoff run` failed, several at slow with only one request. With L 2 um the CI run still loses 7 of 90 runs.
- Cause: at tt the run was too short for slow samples, so it became 3.2 ms. At slow the cause is not settled. A pixel whose comparator crosses very slowly can hold its reset partly on, sinking the photocurrent. A NOR input from the one-shot, which holds the reset for the whole request, did not cure it (4 of 8 samples with no request at slow) and was taken out again.
- Fix: none yet. sigma_1n and the 10 pA stretch row stay in signoff/pending.
- Run: `signoff sim signoff/pucsunspike.toml pixel_mc --corner slow --samples 8`.

## False resets in the scan run

- Failed: `array_scan.address_errors` was 2 at slow.
- Cause: the post script took every fall of `pd` through one 0.125 V level as a reset. A slowly rising `pd10` was kicked back across that level by a neighbour's reset, which counted as a reset of pixel 10 ahead of the neighbour's report.
- Fix: a reset is a fall below VTH/4 after a rise above 3/4 VTH, or from a start above 3/4 VTH. The scan then gave 0 at tt, slow and fast in the CI run.
- Run: `signoff sim` of the `array_scan` bench at the slow corner.

## The firing decision split at 10 pA

- Failed: in `pixel_mc` at slow, seed 1, `pd` reset three times in 3.2 ms while the request line pulsed once (128 ns) and then never crossed half supply. Without mismatch the 10 pA request was 225 ns at slow, and at ff, 1.62 V, 70 C one reset came with two requests.
- Cause: the one-shot's precharge and the spike inverter each read the slowly moving starved-inverter output through their own thresholds.
- Fix: one firing latch, set by `fire_n` and cleared by `hold`, is the only stage that reads the comparator. The reset and the request latch both follow its buffered output `fired`, and the request latch with its ramp alone sets the request width.
- Run: `signoff sim signoff/pucsunspike.toml pixel_mc --corner slow --samples 8` (8 samples, 0 pairing errors, sigma/mean 0.016 at 1 nA).

## A half-set firing latch started the reset

- Failed: at ff, 1.62 V, 70 C and 10 pA the first cut of the latch rose only to 0.73 V, the reset gate reached 1.19 V for 15 ns, `pd` fell to -56 mV and no request followed.
- Cause: the reset NOR read `spike` directly and tripped below the latch's own inverter, so `pd` fell and the set input was gone before the latch had flipped.
- Fix: nothing outside the latch reads its nodes. The NOR and the request latch read `fired`, an inverter on `spike_n`, which moves only once the latch's loop has taken over.
- Run: a single-pixel 10 pA deck through `signoff sim` at the fast corner with `--at vdd=1.62`, outside the tree.

## The ramp stalled at its trip point

- Failed: the request latch never cleared. `timing` stopped near 0.6 V and `end` near 0.8 V, with the request held for the rest of the run.
- Cause: the precharge pfet was driven by `busy`. As `end` began to pull `busy` down, the precharge conducted and lifted `timing`, which pulled `end` back, a negative loop stronger than the latch.
- Fix: the ramp switches follow `busy_n` through an inverter, so they move only once the latch has flipped.
- Run: a single-pixel deck at tt through `signoff sim`, outside the tree.

## Metastable latches after the operating point

- Failed: at slow with the external reset low at time zero, the operating point put the request latch at 0.76 V on both sides and the request line stayed low for 8 us.
- Cause: the latches are symmetric, and the operating point can land on their balance point.
- Fix: the external reset clears both latches as well as `pd`, so a reset leaves the pixel fully defined and silent. Benches that start with the reset low give the latches and `pd` initial conditions.
- Run: `signoff sim` of a single-pixel deck at the slow corner, outside the tree.

## A latch flipped within one time step

- Failed: `linearity` at fast gave 2 pairing errors at 10 pA. A request started with no reset, 320 ns ahead of the real firing.
- Cause: numerical. At the default reltol one 8 ns Gear step carried the request latch from 0 V to 1.95 V with no input moving. At reltol 1e-4 the same deck, at 200 ns and at 20 ns step limits, gave three clean firings.
- Fix: reltol 1e-4 in every configuration. The pixel bench takes about twice as long (115 s at tt).
- Run: a 3.2 ms single-pixel deck at 10 pA through `signoff sim` at the fast corner, outside the tree.

## The request latch stopped at its balance point

- Failed: at ss, 1.62 V, 0 C with passives low, two 1 nA requests lasted 8992 ns and two resets had no request (crossing run of `signoff/crossings.toml`).
- Cause: the end of the ramp removed itself. Once `busy_n` began to rise, the precharge pulled `timing` up within a nanosecond and `end` fell before the latch had completed its swing.
- Fix: the precharge is starved at 20 nA, so `end` holds for about 100 ns after the latch starts to flip. Both rows were then met at both passive crossings (`signoff run signoff/crossings.toml`).
- Run: `signoff run signoff/crossings.toml`.

## Supply current at the fast process

- Failed: `supply.idd_ua` was 5.48 uA at ff, 1.8 V, 27 C (row 5 uA), after the end stage's pull-up was cut from 180 nA to 20 nA.
- Cause: the slower `end` and `hold` edges left the clear inputs of both latches half on for tens of nanoseconds, with their pull-up chains of minimum devices fully on.
- Fix: one pfet of L 2 um in each pull-up chain bounds that crowbar to a few microamps. The figure became 4.94 uA, within 1.2% of the row.
- Run: `signoff sim signoff/pucsunspike.toml supply --corner fast`.

## A false set of the firing latch as its clear was released

- Failed: `pairing_mc` gave 2 at fast, sample 26 of 30. At 10 pA a second reset came 385 ns after the first, with no request of its own (`signoff run signoff/pucsunspike.toml`).
- Cause: as the request ended, `hold` was emptied within a nanosecond. The firing latch's pull-up chain turned on at once and its charge kicked `spike` to 0.87 V, while the latch's low side is held by a starved 170 nA path only. The latch flipped with `fire_n` at the supply.
- Fix: `hold` is emptied through a 170 nA sink over about 35 ns, so the restoring current keeps pace. The same sample then gave three resets and three requests, and all 26 samples of the rerun were clean.
- Run: the 10 pA part of `pixel_mc` with the pixel's inner nodes saved, through `signoff sim --corner fast --samples 26`, outside the tree.

## The drawn array's wiring loads

- Failed: on the extracted array at tt the pixel bench gave 87.5 kHz, a 0.83 us delay and 2 us requests, with every request out of range (`signoff sim signoff/pucsunspike.toml pixel --corner tt`).
- Cause: the strap-and-channel wiring puts 18.5 fF on the OTA output (estimate 0.3 fF), 7.2 fF on `pd` (1.5 fF), 13 fF to 20 fF on the latch, hold, end and timing nets and 43 fF to 56 fF on each request line. The 20 nA end and hold sources and the timing capacitor had been sized without these.
- Fix, in part: `hold` and `end` are charged at 180 nA from `vbp`, and the drawn `timing` net alone times the ramp, so the requests came back to 748 ns and the pairing errors to 0 at tt. The delay and the rate need less wiring on the OTA output and `pd`, which is a layout change still open.
- Run: the same command after each change.

## A request ahead of its reset at 10 pA with the drawn loads

- Failed: `pixel_mc` at fast gave 2 pairing errors in 2 of 8 samples. At 10 pA a request started 600 ns before its reset, ended, and a second request came with the reset.
- Cause: with 20 fF on `spike`, the firing latch crept up slowly, and its buffered output tripped the request latch before the reset NOR.
- Fix: a set request latch also pulls the firing latch up through the clear-cut chain, so whichever reader trips first completes the other. The 8 samples then gave 0 at fast and at slow.
- Run: `signoff sim signoff/pucsunspike.toml pixel_mc --corner fast --samples 8`.

## Too few 10 pA intervals at the fast corner

- Failed: 7 of 8 `pixel_mc` samples at fast gave no figure, with only two 10 pA requests in 3.2 ms.
- Cause: with the drawn load on `pd` and the hot leakage the 10 pA period grew to about 1.17 ms.
- Fix: the 10 pA runs of `pixel_mc` and `linearity` last 3.8 ms.
- Run: `signoff sim signoff/pucsunspike.toml pixel_mc --corner fast --samples 8`.

## Short ramp once the timing net was drawn shorter

- Failed: after the denser wiring cut the drawn `timing` net from 9.7 fF to 5.1 fF, the 1 nA request was 267 ns at ff, 1.62 V, 70 C, and at ss, 1.62 V, 70 C the 1 nA pixel gave 172 ns requests, 198 kHz and 30 pairing errors (`signoff sim signoff/pucsunspike.toml pixel --corner slow --at vdd=1.62 --at temp=70`).
- Cause: the ramp had been timed on the drawn net alone, and it became too short for the request latch to complete before `end` rose.
- Fix: a MOS gate capacitor (W 0.42 um, L 0.6 um) beside the drawn net. The same runs then gave 463 ns to 519 ns at tt, 361 ns to 407 ns at ff, 1.62 V, 70 C and 398 ns to 432 ns with 0 pairing errors at ss, 1.62 V, 70 C.
- Run: the command above, and the same at `--corner tt`.

## Comparator delay on the drawn array

- Failed: `pixel.delay_us` was 0.60 us at tt and 0.73 us at slow on the extracted array, against 0.5 us. It was 0.29 us and 0.35 us on the schematic.
- Cause: the OTA output carried 9.4 fF of drawn wiring against 0.3 fF estimated. Its six terminals lay in both device rows, and the starved inverter sat about 13 um from the pair's drains. For a ramp input the delay grows with the square root of that node's capacitance, and the devices on it add about 4.7 fF of their own.
- Fix: the starved inverter is drawn in the channel right above the mirror's centre, and one straight met2 line joins the mirror's inner drains, the inverter's gate and the pair's inner drains (1.86 fF of wiring, 0.504 us at slow). The two inner fingers of the pair and of the mirror then share one drain diffusion, which halves the drain junction on the output (1.65 fF of wiring, 0.453 us at slow, 0.368 us at tt, 0.277 us at fast, extracted). A larger tail current was not used, because it would add to the supply row's miss.
- Run: `signoff sim signoff/pucsunspike.toml pixel --corner slow` after each step, and at tt and fast at the end.

## Metal 2 spacing once the inner drains were shared

- Failed: `signoff run signoff/pixel_array.toml --only drc` gave 320 Magic and 48 KLayout metal 2 spacing errors, 20 and 3 in each pixel.
- Cause: sharing the drain moved the mirror's inner gates 300 nm towards the centre, and the channel inverter's source straps, on stubs of fixed length, ended 240 nm from the gate straps below.
- Fix: a stub that would reach the inner gate straps of the group below stops halfway between them and the output line.
- Run: the same command.

## Contacts too near the end of a 1.6 um finger

- Failed: with the ramp sink at W 4.8 um, drawn as three fingers of 1.6 um, Magic found 192 contacts with less than 0.04 um of diffusion around them (licon.5a).
- Cause: the contacts were spread over the whole finger width, and five of them fit in 1.6 um with 35 nm left at each end.
- Fix: the contacts are spread over the finger width less 40 nm at each end. Every width used before keeps the same contacts.
- Run: `signoff run signoff/pixel_array.toml --only drc`.

## Request width over the corners and crossings

- Failed: on the extracted array the request low time spanned 316 ns (ss, 1.62 V, 0 C, passives low) to 708 ns (ff, 1.98 V, 70 C, passives high), against the 300 ns to 600 ns that it is sized for.
- Cause: the ramp ran down to the threshold of a single nfet loaded by 180 nA, so its swing grew with the supply and with a lower threshold, while its current follows the bias resistor.
- Fix, in part: the end of the ramp is read by an inverter, whose trip rises with the supply, and the sink is sized for 42 nA. The range became 275 ns (ff, 1.62 V, 70 C) to 557 ns (ff, 1.98 V, 70 C, passives high), a spread of 2.03 against 2.24. The low end misses the aim by 25 ns, and a spread over 2 leaves no width that meets both ends. The row (250 ns to 1 us) and pairing are met everywhere. After the supply trims of the next note, the CI run gave 281 ns at ff, 1.62 V, 70 C and up to 622.5 ns at ff, 1.98 V, 70 C with passives high, the latter for a 100 pA request that started 0.2 us after a 10 pA one.
- Still open: the switch sits above the sink, so when it closes `timing` shares its charge with the sink's drain and falls from 1.98 V to 1.17 V at once. The width then follows the drawn capacitance of two nets, and a sink 5% wider, which also moved the placement, shortened the requests by 20%.
- Tried and taken out: with the switch below the sink the ramp started from the supply, and a sink of W 6 um and L 1 um gave 336 ns to 590 ns over the same corners and crossings. But each sink's gate charge then kicked the shared `vbn_w` line as its source fell, by 24 mV for about a microsecond at ss, 1.62 V, 0 C with passives low. With all 16 pixels at 1 nA the line swung from 0.383 V to 0.467 V, and the supply current at ff rose from 5.11 uA to 5.49 uA. That swing changes every pixel's ramp current several fold, so the switch went back above the sink. A stiffer `vbn_w` would allow it.
- Run: `signoff sim signoff/pucsunspike.toml pixel --corner slow,tt,fast -j 3` and `signoff sim signoff/crossings.toml pixel --corner slow_cold_passives_fast,fast_hot_passives_slow -j 2` after each change, `signoff sim signoff/pucsunspike.toml supply --corner fast`, and for the waveforms the pixel and supply benches with inner nodes saved, outside the tree.

## Request lines kicked the bias lines, and the ramp cascode

- Failed: after the two steps above the request width still spanned 281 ns to 622.5 ns on the extracted array, and a request that started close after another pixel's was about 10% longer.
- Cause, found in the waveforms of the pixel bench with the bias lines saved: each row line ran between the `vbn_w` and `vbn_s` tracks, 6.9 fF and 7.1 fF from them over the array. Every request dipped `vbn_w` by about 25 mV for a microsecond, which slowed every ramp then running. With those capacitors taken out of the extracted netlist the dip was 5 mV. The pull-up gate line `vbp_pu` was kicked the same way, by about 28 mV, through the pull-ups' gate overlap, so a line released soon after another rose more slowly.
- Fix: a ground line in the outermost free track on each side of every row line (layout), and 2.8 pF of pfet gate from `vbp_pu` to vdd in the bias cell, which held `vbp_pu` within 12 mV (68 mV before, at ff, 1.98 V, 70 C with passives high). `timing` now reaches the switch and the sink through a low-threshold cascode whose gate is on `vbn_s`. The nodes below it sit at 0.10 V to 0.14 V during the ramp, so `timing` starts from the supply and shares no charge with them, and the sink's gate charge never swings `vbn_w` (4.5 mV at most with three pixels firing).
- On the way: the switch below the sink, tried again with the row lines shielded, still dipped `vbn_w` by 10 mV at each start through the sink's own gate. A minimum-size cascode of standard threshold between switch and sink left the sink in triode at slow (3.4 us requests, 16 pairing errors). A ramp shorter than about 100 ns ended before `hold` had cleared the firing latch, and at ff, 1.62 V, 70 C the request latch set a second time. The low-threshold cascode between switch and sink gave 303.8 ns to 594.5 ns, but `timing` still fell by 0.32 V at once into the node between them, and the CI run of that version (commit 404bebc) failed pairing_mc at fast: in 9 of 30 samples the single pixel's requests were under 250 ns (222 ns to 233 ns on the column line in sample 27).
- The single-pixel bench ran shorter than the array in both versions. One cause, measured on the final sink: one device of W 6.56 um carries 16% to 37% more current than the four fingers of W 1.64 um that the array draws (operating point at ss, tt and ff), because narrow devices are binned apart. The other: the bench took `timing`'s couplings to ground, while in the array `ramp_en` lifts `timing` as the ramp starts. The sink is now written as its four fingers, and the bench keeps `timing`'s couplings to `ramp_en` and `end`.
- Result on the extracted array: 301.6 ns (ff, 1.62 V, 70 C, column line) to 603.0 ns (slow, row line) over slow, tt, fast, ff at 1.62 V and 70 C, and the two passive crossings, with 1 nA, 100 pA and 10 pA firings and no pairing error. The spread is 2.0, so no sink size meets both ends of 300 ns to 600 ns; the top misses by 3 ns. The resistor alone moves the width by about 1.35 (ss or ff with passives low against high), and the row line, 42 fF against the column's 26 fF, rises 11% later. In the 90 `pixel_mc` samples the single pixel gave 303 ns to 664 ns with no pairing error.
- Cost: the pixel is 88.1 um by 34.9 um (84.1 um by 34.2 um before), the array 55,377 um2.
- Run: the pixel bench with inner nodes saved, outside the tree, through `signoff sim` at slow, tt, fast, `--corner fast --at vdd=1.62 --at temp=70`, and with signoff/crossings.toml at both passive crossings, after each change; `signoff sim signoff/pucsunspike.toml pixel_mc linearity -j 6`; `signoff sim signoff/pucsunspike.toml supply --corner fast`; the operating point of the two sink forms at ss, tt and ff, outside the tree.

## Supply current on the drawn array

- Failed: `supply.idd_ua` was 5.78 uA at ff, 1.8 V, 27 C on the extracted array, against 5 uA (4.91 uA at tt).
- Cause: the 16 comparator tails took 3.3 uA, the bias cell 0.63 uA, and the line pull-ups and the charge of each spike the rest. The end stage also drew 180 nA for the whole ramp.
- Fix: in steps, each measured with `signoff sim signoff/pucsunspike.toml supply --corner fast`. One core unit into two tail devices in series, and a half unit into a diode of L 8 um for the starved pull-downs, gave 5.66 uA. The comparator drawn on one line, with the wiring that came with it, gave 5.25 uA. The inverter at the end of the ramp, which draws current only while the ramp passes its trip, gave 5.11 uA. The second tail device 10% shorter (tails 6% lower, delay at slow 0.453 us to 0.467 us) and a half unit into two pull-up devices in series gave 4.90 uA at ff and 4.24 uA at tt, extracted.
- Note: the margin is 2%. The tails still take two thirds of the supply, and the delay at slow leaves them little room.
- Later: with the ramp cascode on `timing` and the shielded row lines of the note above, 4.70 uA at ff (`signoff sim signoff/pucsunspike.toml supply --corner fast`), a margin of 6%. The version with the cascode below the switch drew 4.955 uA.
- Run: the command above after each step.

## A spurious reset at the start of the scan run

- Failed: `array_scan.address_errors` was 1 at tt on the extracted array. Pixel 12 reset at 0.3 us from 47 mV, so it fired 4.6 us late and its report fell outside the run.
- Cause: the scan starts with the external reset low, and the operating point left pixel 12's latches half set.
- Fix: the scan deck starts every latch cleared, as the pixel bench does. The scan then gave 0 at tt.
- Run: `signoff sim signoff/pucsunspike.toml array_scan --corner tt`.

## The single-pixel bench against the drawn pixel

- Failed: the comparator's input pair and mirror were written as one W 2 um device each, while the array draws each as two W 1 um fingers, which the kit models in another width bin. The single-pixel bench also loaded only 11 of the pixel's 32 nets with their drawn wiring, so `spike_n`, `busy_n`, `fired`, `reset_n` and `ramp_en` carried none. `sigma_1n`, `gain_10p`, `gain_1n` and `pairing_mc` run on this bench.
- Fix: `xinp`, `xinn`, `xdiode` and `xmirror` are written as their two fingers each, with the junctions of the drawn fingers. The outer device's sources share diffusion with the dummies, and the inner device's two drains share one diffusion, so each of those sides is 0.14 um2 and 1.28 um. The layout script takes the finger instances in its table of matched devices and draws the same ABBA groups, and the GDS is identical to the one before.
- Fix: the bench's wire loads are written by `python3 benches/single_pixel_loads.py` from the netlist of `signoff extract signoff/pixel_array.toml pixel_array`. Each of the 32 nets of pixel 5 carries its total wiring capacitance in the drawn array. The ten couplings of over 1 fF between two nets of the pixel are kept as couplings (`spike` to `spike_n` 2.4 fF, `busy` to `busy_n` 2.1 fF, `fire_clear` to `fire_top` 2.0 fF, and seven more), and the rest goes to ground. The pull-up loads and line capacitances stay as they were.
- Checked: every other device of pixel 5 in the extracted array has the model, W, L and nets of the schematic, one finger each. The junctions of the minimum devices do not match. They are written as 0.12 um2 and 1.42 um, and drawn as 0.24 um2 and 1.98 um (nfet) or 0.32 um2 and 2.38 um (pfet). At about 0.2 fF to 0.3 fF for each such terminal, this is a few percent of the wiring on the latch nets, and it is still open.
- Run: `signoff run signoff/pixel_array.toml` (DRC, LVS and the planted fault), and the rows in the table of "Figures after the two notes above".

## Half units across bins in the bias cell

- Failed: the half units on `vbn_s` and `vbn_w` were W 2 um pfets mirroring W 4 um core units, and they carried 0.75 of a unit (65.3 nA against 86.5 nA at tt). `vbn_w` also ended in two W 4 um diodes under a sink of four W 1.64 um fingers, and the nfet half units on `vbp_s` and `vbp_pu` were W 2 um against W 4 um.
- Fix: every core unit and the `vbp` unit are two W 2 um fingers, so that a half unit is one finger of the same bin. `vbn_w` is fed by a whole unit into seven W 1.64 um, L 2 um diodes, each as a sink finger. The starved pull-downs take a half unit into four W 2 um, L 2 um devices in series, each as a pull-down, in place of one diode of L 8 um.
- Failed on the way: the first version fed `vbn_w` from one half unit into four sink fingers, and the pull-downs from three devices in series. It was sized with an operating-point deck on the kit's binned ngspice library, which kept the sink within 3%. The continuous models that `signoff sim` runs gave 13.5% less sink current and 20% less pull-down current at tt, and on the extracted array the shortest and longest requests at tt went from 442 ns and 511 ns to 485 ns and 553 ns, and the delay at slow from 0.467 us to 0.477 us. Pixel 5's waveforms showed `vbn_w` 5.9 mV lower and the ramp 363.6 ns long against 311.5 ns. The fix above was sized with the same model files that `signoff sim` writes into its decks.

We measured the lines in an operating point of the bias cell with one mirror device on each line and the ramp sink behind its cascode and switch, with the model files of `signoff sim`, outside the tree.

| Line, tt | Before | After |
|---|---|---|
| core | 86.5 nA | 86.8 nA |
| `vbp` | 91.0 nA | 91.2 nA |
| `vbn_s` | 65.3 nA | 43.4 nA |
| `vbp_s` | 43.7 nA | 46.5 nA |
| `vbn_w` | 65.4 nA | 86.8 nA |
| `vbp_pu` | 43.6 nA | 46.3 nA |
| bias cell supply | 747 nA | 760 nA |

| Mirrored device | tt | slow | fast |
|---|---|---|---|
| ramp sink, four fingers | 46.2 nA to 45.6 nA | 36.7 nA to 36.8 nA | 60.5 nA to 59.8 nA |
| pull-down, W 2 um, L 2 um | 164 nA to 174 nA | 128 nA to 143 nA | 225 nA to 223 nA |
| OTA tail | 164.5 nA to 164.9 nA | 127.4 nA to 127.8 nA | 223.1 nA to 223.5 nA |
| starved pull-up on `vbp_s` | 21.9 nA to 23.2 nA | 16.5 nA to 18.1 nA | 30.2 nA to 31.2 nA |
| line pull-up on `vbp_pu` | 79.1 nA to 84.3 nA | 59.1 nA to 65.3 nA | 110.8 nA to 114.6 nA |

The nfet half units now carry 0.535 of a unit, because their drains sit higher than the unit's. That lifts the line pull-ups and the starved pull-up by 6% at tt and by 3% to 10% over the corners. We left them so, because the pull-up reference is trimmed for the supply row.

## Figures after the two notes above

The single-pixel rows are from the schematic pixel with the generated wire loads, and the pixel rows from the extracted array with the bias cell's schematic. The figures before are those of the CI run of commit a477b9e, and the same command on commit 0fac329 gave the same pixel figures at tt and slow.

| Row | Corner | Before | After | Command |
|---|---|---|---|---|
| sigma_1n | tt | 0.0163 | 0.0143 | `signoff sim signoff/pucsunspike.toml pixel_mc --corner tt --samples 30 -j 2` |
| pairing_mc | tt | 0 | 0 | the same |
| gain_10p | tt | 0.984 | 0.984 | `signoff sim signoff/pucsunspike.toml linearity --corner tt` |
| gain_1n | tt | 0.953 | 0.952 | the same |
| rate_1n | tt | 107.8 kHz | 107.7 kHz | `signoff sim signoff/pucsunspike.toml pixel --corner tt -j 2` |
| delay_1n | tt | 0.380 us | 0.378 us | the same |
| request_low | tt | 442 ns to 511 ns | 442 ns to 502 ns | the same |
| rate_1n | slow | 107.2 kHz | 107.1 kHz | `signoff sim signoff/pucsunspike.toml pixel --corner slow,fast -j 1` |
| delay_1n | slow | 0.467 us | 0.462 us | the same |
| request_low | slow | 530 ns to 603 ns | 510 ns to 574 ns | the same |
| rate_1n, delay_1n | fast | 108.0 kHz, 0.287 us | 108.0 kHz, 0.287 us | the same |
| request_low | fast | 346 ns to 408 ns | 353 ns to 404 ns | the same |
| request_low | ff, 1.62 V, 70 C | 301.6 ns at the lowest | 302 ns to 347 ns | the same |
| supply | ff, 1.8 V, 27 C | 4.70 uA | 4.71 uA | `signoff sim signoff/pucsunspike.toml supply --corner fast -j 1` |

- The ramp sink keeps its current within 2%. At slow the pull-downs, whose line also biases the ramp cascode, and the line pull-ups are 10% to 12% stronger, and the requests there are 20 ns to 30 ns shorter. The top of the range over these corners is now 574 ns, inside the 300 ns to 600 ns aim. We did not rerun the passive crossings.
- The mean rate of the 30 samples was 109.2 kHz, with a sigma of 1.56 kHz. The same 30 samples with the drawn comparator fingers and the new wire loads but the former bias cell gave 0.0173 (108.8 kHz, 1.88 kHz), and with the first bias version above 0.0193. So the fingers and loads add about a tenth to the sigma, and the bias cell takes more than that away. The sigma follows the pull-down current on `vbn_s` (20% less, the same and 6% more at tt for 0.0193, 0.0173 and 0.0143), which sets the fall of the comparator's starved inverter, but we did not separate it from the other lines. Thirty samples give the sigma to about 13%, but the seeds are the same in all three runs.
- `signoff run signoff/pixel_array.toml` passed (DRC, LVS, the planted fault, and 106.9 kHz for the drawn array's rate).

## Step caps of the benches

ngspice caps its internal step at the smaller of TSTEP and TSTOP/50, so `tran 2n 41u` stepped every 2 ns through the quiet part of each period. Every transient now gives its cap as the fourth argument of `tran`, sized for its fastest edge. The request edges and the ramp that sets the request width are resolved at 10 ns, where a 50 ns cap on the drawn array had moved the width by 1.5%. The 100 pA and 10 pA runs keep the caps that they already had (20 ns and 200 ns), and `pixel` keeps its 20 ns. `startup` has no edge faster than its 1 ms supply ramp and takes 5 us.

We ran each changed bench at tt with the old and the new cap, in one sitting on one host. CPU is the user time of the whole `signoff sim` command. The old caps ran the decks of 0fac329 through a copy of the configuration.

| Bench (netlist) | Cap, old to new | Figures, old cap | Figures, new cap | CPU old (s) | CPU new (s) |
|---|---|---|---|---|---|
| `pixel_array_rate` (extracted) | 2 ns to 10 ns | rate_khz 107.42, req_low_ns 499.36 | rate_khz 107.53, req_low_ns 499.55 | 288.5 | 102.4 |
| `linearity`, 1 nA run (schematic pixel) | 2 ns to 10 ns | ratio_1n 0.9527, ratio_10p 0.9838, pairing_errors 0 | ratio_1n 0.9530, ratio_10p 0.9838, pairing_errors 0 | 27.7 | 19.5 |
| `pixel_mc`, 1 nA run, nominal sample (schematic pixel) | 2 ns to 10 ns | rate_1n_khz 105.73, rate_10p_hz 1091.9, pairing_errors 0 | rate_1n_khz 105.76, rate_10p_hz 1091.9, pairing_errors 0 | 17.1 | 11.4 |
| `startup` (extracted) | 1 us to 5 us | iref_error_pct 0.00681, tail_na 164.48 | iref_error_pct 0.00675, tail_na 164.48 | 77.9 | 36.8 |

The rate moved by 0.1% against a margin of 19% (90 kHz), the width by 0.2 ns against 250 ns to 1000 ns, ratio_1n by 0.0003 against a margin of 0.15, and the start-up error by less than 0.0001 points against 5%. The 10 pA figures and the pairing counts did not move.

Commands: `signoff sim signoff/pixel_array.toml pixel_array_rate --corner tt`, `signoff sim signoff/pucsunspike.toml linearity --corner tt`, `signoff sim signoff/pucsunspike.toml pixel_mc --corner tt --samples 0` (signoff takes 0 or at least 2 samples) and `signoff sim signoff/pucsunspike.toml startup --corner tt`. `pixel` keeps its cap and took 313.8 s for its two runs at tt (27 C and 1.8 V, and 70 C and 1.62 V). `array` and `array_scan` keep their 10 ns caps, and their clock is in the note below.

## Time steps of the array runs

- Found: in the first 3 us of `array` at tt, `rusage all` after `tran` gave 2459 time points (232 rejected) and 5492 iterations, against 433 time points with the clock source held at 0 V. Matrix load took 14.3 s and factoring 5.9 s of 24.1 s. The clock costs about 70 steps a period. After every corner of the pulse the step starts again at 1 ps to 25 ps, usually after one or two rejections, and doubles back to the 10 ns cap over some ten steps. The same clock in a small deck without the array restarts at 1 ns. With the clock kept away from the readout (its bridge input tied to 0 V) the count was 2426, so the bridges and the co-simulated readout cost almost nothing. The full run accepted 42,226 points.
- Tried, each over the same 3 us: edges of 10 ns (2191 points), 25 ns (1907), 25 ns from 100 ohm (1775), 25 ns into 1 fF (1649), a 1 pF clock load (4321), and edges shaped by tanh with no breakpoints (3024 to 4297, a third of them rejected).
- Failed: with 25 ns edges from 100 ohm the whole `array` run took 580.7 s with 31,341 points, but ngspice reported "time reversal in Icarus Shim VPI" seven times, which voids the run. The four that we read fell on clock edges where the readout changed `valid`.
- Cause: a step that had already advanced the readout to its event was rejected, and d_cosim cannot go back (XSPICE was 0.06 ns to 0.8 ns behind the co-simulation). We think that with 3 ns edges the readout events fall in the short steps that follow a clock corner. A slow edge places them in steps of 1 ns to 2 ns, which are rejected more often.
- Fix: the clock keeps its 3 ns edges and is driven from 100 ohm into 5 fF of route, against 1 kohm into 20 fF before (1931 points in the first 3 us). The whole `array` run at tt then took 636.1 s with 33,354 points, against 726.8 s with 42,226, and gave the same figures (function_errors 0, four reports each of addresses 5 and 6, five each of 9 and 10, no other address, collisions 1). `array_scan` took 359.0 s against 383.9 s, with address_errors 0 in both. Neither run reported a time reversal. `array` is still above 10 minutes of CPU on this host (10 min 40 s wall), and the restart after each clock corner is what remains to cut. The first 11 us of a copy of the deck show the same failure, at 10.33 us, with edges of 10 ns and of 25 ns from 1 kohm as well, and none with 3 ns edges (from 1 kohm into 20 fF over 12 us, and from 100 ohm into 5 fF over 11 us). That window is a quick test for any later clock.
- Run: `signoff sim signoff/pucsunspike.toml array --corner tt` for the full runs, and copies of the deck that signoff wrote, with `rusage all` after `tran`, outside the tree.

## Supply current under scattered firing

- Failed: the supply deck released all 16 pixels at one instant with one photocurrent, so the identical extracted pixels fired in lock-step and each request line carried one request a period instead of four (Design review, R18). With the lights started at scattered phases the drawn array drew 8% to 11% more than the lock-step deck, 5.09 uA at fast against the 5 uA row.
- Cause: the deck, not the circuit. The pull-ups' current while a line is low was counted once for four requests.
- Fix: the deck holds the external reset for 2 us, then lights pixel k at its own phase, a sixteenth of the period apart. The phase of the pixel in row r and column c is 4c + 3r steps, modulo 16, so the pixels of a row are 4 steps apart and those of a column at least 3 (1.1 us at VTH 0.15 V). The sequence first proposed for this deck, 0 8 4 12 2 10 6 14 1 9 5 13 3 11 7 15, spaced the rows well but put the four pixels of each column within 3 steps, with neighbours one step (0.58 us) apart, about one request width.
- Each figure is an average over exactly one period of pixel 0, measured from the rises of its reset gate, after every pixel has fired. VTH is 0.15 V up to 22 us and 0.25 V after. The step leaves every pixel below both thresholds in a cycle that began at its own reset, so the next cycle of each pixel is a whole cycle at 0.25 V and needs no second settling. This keeps one run near 7 min of CPU at tt. The 0.25 V window starts 1.5 us after the step, when the last 0.15 V request is over, and every pixel fires once in it.
- The deck prints `idd_ua` (VTH 0.25 V, judged by the row), `idd_vth_150mv_ua` (the highest spike rate), `idd_reset_ua` (external reset high), both periods, and `settle_us`, the time from the last pixel's first reset to the start of the 0.15 V window.
- Step cap: at tt, before the supply fix, a 10 ns cap gave 4.509 uA, 5.089 uA and 6.049 uA against 4.504 uA, 5.083 uA and 6.049 uA with a 2 ns cap, and the period moved from 9.090 us to 9.097 us. The 10 ns run took 424 s of CPU and the 2 ns run 540 s.
- Run: `signoff sim signoff/pucsunspike.toml supply --corner tt`, and the same deck written by it rerun with `tran 2n 35u 0 2n`, outside the tree.

## Charge drawn per spike

We metered one lit pixel of the extracted array (pixel 5, row 1, column 1, at 1 nA, every other pixel dark) at ff, 1.8 V, 27 C, before the supply fix below. Each pfet of that pixel with a terminal on vdd, and the pull-ups of its two lines, was fed through its own 0 V source. Each group's charge is its average current over three periods less its dark current, times the period. A gate's charge is counted in the stage that drives it.

| Group | Devices | VTH 0.25 V (fC) | VTH 0.15 V (fC) |
|---|---|---|---|
| Row line pull-ups | three of `row_n1` | 174 | 174 |
| Column line pull-ups | three of `col_n1` | 147 | 146 |
| Firing latch | `xfire_pr` chain, `xspike_p` | 199 | 201 |
| Spike buffer | `xfired_p` | 32 | 32 |
| Request latch | `xbusy_pr` chain, `xidle_ps` chain | 97 | 97 |
| End inverter | `xend_sw`, `xend_p` | 89 | 89 |
| Reset gate driver | `xgate_p` | 38 | 38 |
| Reset NOR | `xnor_pr` chain | 20 | 20 |
| Hold | `xhold_sw` chain | 22 | 22 |
| Ramp switch inverter | `xramp_en_p` | 20 | 20 |
| Ramp precharge | `xramp_pre_s` | 19 | 19 |
| Starved inverter | `xstarve_p` | 18 | 18 |
| OTA tail | `xtail` | -24 | -15 |
| Bias cell | all | -9 | -6 |
| Sum | | 840 | 854 |

- The periods were 9.23 us and 6.22 us. The charge does not depend on VTH, so the supply grows with the spike rate alone.
- About 150 fC of the line pull-ups' 321 fC charges the lines (49 fF and 33 fF with the readout inputs). The rest is the pull-ups' current while the request holds the line low.
- Most of the firing and request latches' charge is crowbar current. `hold` and `end` rise over tens of nanoseconds, and until they cut the latch's pull-up chain, the clear device pulls against it. The end inverter's crowbar flows while the ramp passes its trip.
- The whole supply of the array, less its level before the light, gave 0.53 pC and 0.65 pC. We did not trace the difference. The dark level was taken from 1 us to 3 us after the external reset fell, and a slow settling of the dark pixels would explain it, so we take the metered sum.
- Run: the supply deck written by `signoff sim signoff/pucsunspike.toml supply --corner fast`, rewritten with one lit pixel and the metered groups, outside the tree.

## Supply current with scattered phases

- Failed: with the scattered deck, `supply.idd_ua` was 4.509 uA at tt (4.455 uA with the first proposed phase sequence), and that sequence gave 5.09 uA at fast, against 5 uA and our aim of 4.75 uA, a 5% margin. The old circuit was not run at fast on the final deck.
- Cause: at ff, 1.8 V, 27 C the 16 comparator tails drew 3.06 uA (191 nA each) and the bias cell 0.55 uA, so two thirds of the row is static. The spikes added 0.84 pC each (see the note above), and the largest shares were the pull-ups' current while a line is held low and the crowbar of the two latches while `hold` and `end` rise.
- Fix, in two steps, each on the extracted array:
  - The second device of the `vbp` reference is 20% shorter than the tail (L 1.6 um, 1.8 um before), so the tails fall from 191 nA to 179 nA at ff. The reset gate's sink got a switch below it (next note), and `xfire_pb` was tried at L 4 um. The supply was 4.990 uA at fast, and the delay at slow 0.4845 us. `xfire_pb` at L 4 saved only 12 fC a spike, because the crowbar flows mostly through the latch's own feedback device, so it went back to the minimum.
  - `xfire_pr` and `xbusy_pr` at L 4 um (L 2 before), meant to limit the current that the clear devices fight, and two pull-ups on each line instead of three, so each line is held at about 0.17 uA. The supply became 4.885 uA at fast.
- The metered pixel after the second step (same method as the note above, ff, 1.8 V, 27 C, VTH 0.25 V) shows that the pull-ups did the work: the two lines took 266 fC a spike (342 fC after the first step). The request latch went from 103 fC to 95 fC, but the firing latch rose from 187 fC to 211 fC. So its crowbar is not set by `xfire_pr`, most likely because `spike` now moves more slowly through the trip of `xspike_p`. `xfire_pr` went back to L 2 um afterwards (see "The firing latch's clear through its starved sink").
- Result on the extracted array, scattered deck:

| Figure | tt | slow | fast |
|---|---|---|---|
| `idd_ua` (uA) | 4.273 | 3.865 | 4.885 |
| `idd_vth_150mv_ua` (uA) | 4.852 | 4.383 | 5.548 |
| `idd_reset_ua` (uA) | 2.952 | 2.650 | 3.398 |

- Cost: the delay at slow rose from 0.467 us to 0.492 us against 0.5 us, and the longest request low time at slow from 603 ns to 720 ns, because the lines now rise more slowly. The row (250 ns to 1 us) and pairing hold at slow, tt and fast. The pixel is 89.7 um by 36.3 um and the array 58,170 um2.
- Still open: the margin at fast is 2.3%, short of the 5% aim. The tails are the largest share and have no room left at slow. The end inverter's crowbar (about 90 fC a spike) and the request latch's remaining crowbar are the next candidates.
- Run: `signoff sim signoff/pucsunspike.toml supply --corner fast` and `signoff sim signoff/pucsunspike.toml pixel --corner slow` after each step, then the pixel bench at fast and tt and the supply at tt and slow.

## The reset gate's sink was always on

- Failed: `xgate_s` sank 170 nA against `xgate_p` whenever `reset_n` was low, so the array drew 6.05 uA at tt with the external reset high (Design review, R20). Its comment gave a fall of 10 ns.
- Cause: the sink's source was on ground, and nothing cut it while `xgate_p` held the gate high.
- Fix: a minimum switch on `reset_n` below the sink (`xgate_sw`). A switch above the sink had shared its charge with the gate. Below it, the node between them rises only until the sink cuts off, so the gate loses little charge when the switch closes. The array then drew 3.40 uA at fast with the reset high (`idd_reset_ua`), and the reset gate driver's charge fell from 38 fC to 28 fC a spike. The gate falls from 90% to 10% of the supply over 113 ns at tt, 133 ns at slow and 89 ns at fast (pixel bench waveforms, extracted), against 127 ns, 150 ns and 101 ns before, and the reset level of `pd` stayed between -8.7 mV and -12.9 mV.
- Run: `signoff sim signoff/pucsunspike.toml pixel --corner slow`, `--corner fast` and `--corner tt`, with the gate waveforms that the bench saves.

## A neighbour's reset counted as a reset in the supply deck

- Failed: at tt the supply deck gave a 0.15 V period of 5.22 us, against 6.24 us at fast and 6.28 us at tt before the supply fix, so the 0.15 V window was short by a sixth.
- Cause: the deck took pixel 0's resets from falls of `pd0` through 0.1 V. The third such fall came at 18.77 us, between two resets, most likely a neighbour's reset kicking the slowly rising `pd0` back across the level, as in the scan run. The reset gate rose at 8.3 us, near 14.6 us and at 21.0 us, so that fall was not a reset.
- Fix: the deck takes each reset from the rise of the pixel's reset gate through half supply, and finds the first cycle at 0.25 V from `pd0` rising through 0.22 V. The same run then gave 6.316 us and 4.852 uA at tt (4.822 uA before), and unchanged figures at fast.
- Run: `signoff sim signoff/pucsunspike.toml supply --corner tt,fast -j 2`.

## The firing latch's clear through its starved sink

- Failed: with `xfire_nc` taken to `fire_low`, so that the clear sank through the starved `xfire_nb` and the crowbar against the set chain was bounded at 170 nA, the scattered supply deck gave 6.63 uA at fast against 4.96 uA. A single pixel at 1 nA (the `pixel_mc` deck at fast, nominal sample) drew 1.163 uA against 0.980 uA with the clear to ground.
- Cause: the starved clear pulls `spike` down at 170 nA, so `spike` crosses the trip of its minimum inverter slowly, and that inverter's crowbar costs far more than the latch's crowbar saved. We did not meter it further.
- Fix: the clear goes straight to ground again. `xfire_pr` is back at L 2 um, since L 4 um had raised the latch's charge (note above).
- Result with both branches of this work merged (counted bias fingers, drawn comparator fingers, the supply trims, `xfire_pr` at L 2 um), extracted array: supply 4.956 uA at fast, delay 0.489 us at slow, request low 578 ns to 661 ns at slow and 395 ns to 468 ns at fast, 348 ns to 403 ns at ff, 1.62 V, 70 C, pairing 0 everywhere. The 4.956 uA meets the 5 uA row with a 0.9% margin, and the 5% margin stays open in `signoff/pending`. The counted bias fingers lift the line pull-ups by 3% at ff, which takes back part of the supply trim.
- Run: `signoff sim signoff/pucsunspike.toml supply --corner fast`, `signoff sim signoff/pucsunspike.toml pixel --corner slow,fast -j 3`, and the `pixel_mc` deck written by `signoff sim signoff/pucsunspike.toml pixel_mc --corner fast --samples 0`, rerun with the supply current saved, outside the tree.

## KLU for the array runs

- Found: over the first 3 us of `array` at tt, KLU took 22.1 s of CPU against 25.0 s for the default solver with the same 1932 time points, and halved the factor time (2.1 s against 4.4 s). Over 11 us, edges of 5 ns and 6 ns instead of 3 ns saved under 6%, and the 6 ns clock ran the co-simulated readout backwards once.
- Fix: `array` and `array_scan` set `.option klu`. The clock keeps its 3 ns edges.
- Run: copies of the deck that `signoff sim signoff/pucsunspike.toml array --corner tt` writes, cut to 3 us and 11 us with `rusage all`, outside the tree.

## Power-up with the external reset low

The `powerup` bench ramps the supply from 0 V over 20 us with the external reset low and no initial conditions, with every pixel at the 10 pA background and pixel 5 at 1 nA, on the extracted array. The lines sit low until the pull-ups' bias comes up, so the bench counts the dark lines that are low or pulse from 1 us after the last dark line has first risen. On the circuit before the supply trims, no dark line moved at tt, slow or fast, the lines came up at 24.3 us, 30.9 us and 18.7 us, and the lit pixel ran at 107.5 kHz, 107.0 kHz and 107.7 kHz (`signoff sim signoff/pucsunspike.toml powerup --corner tt`, and likewise at slow and fast). The bias comes up 10 us after the supply at slow, so a fixed window from 30 us would have counted lines that the pull-ups had not yet lifted.

## Readout bench, reset test and flow

The readout has three command benches with no corners, each run with `signoff sim signoff/pucsunspike.toml NAME` or its make target (`readout-bench`, `readout-reset`, `readout-flow`).

The self-checking bench (benches/readout_bench.sv) drives a model of the eight open-drain lines, in which a pixel (r, c) pulls `row_n[r]` and `col_n[c]` low for its request width with the two edges up to 50 ns apart. Each case compares the addresses emitted with the list that the event rule gives, and the rise of the collision count with its expected value, and fails on any unknown output bit outside the window below or on a count that falls without a reset.

| Case | Stimulus | Expected |
|---|---|---|
| `lone_same_pixel_107khz` | pixel (2, 1) 12 times at 107 kHz, 300 ns to 630 ns | 12 events, no collision |
| `lone_every_address` | each pixel once, 250 ns to 1 us, skews of -50 ns to 50 ns | the 16 addresses in order |
| `overlap_*` | two requests overlapping for about 300 ns, in both orders and on a shared row | both addresses, the later one after the collision, one collision each |
| `unknown_at_row_fall`, `unknown_at_column_rise`, `unknown_on_idle_line` | one line X for one clock across a sampling edge | the one address, no other, at most one collision on the idle line |
| `mask_boundary_20_samples`, `_21_samples` | a row alone low for exactly 20 and 21 samples | no collision, then one |
| `stuck_row_other_pixels`, `stuck_column_other_pixels` | a line held low for 11 us or 14 us while other pixels request | the other pixels reported, one collision |
| `reset_mid_burst` | `rst_n` low for about 0.9 us while a pixel is low, after a collision | outputs zero at once and throughout, the next requests reported, count 1 |
| `collisions_saturate` | pairs up to 254, then a pixel held low so that its row and column are masked on one clock, then 5 more pairs | 254, then 255, and 255 at the end |

An X sampled at one edge reaches the second synchroniser stage at the next edge and the rule's previous sample at the one after. The bench therefore lets the outputs be unknown when they are loaded at the second and third edges after that sampling edge, and at no other. In `unknown_on_idle_line` `event_valid` is X at both of those edges and the address goes out at the fourth, so a check that allowed only the second edge would fail there by one clock. In silicon the sample resolves to 0 or 1 and the address goes out once, at the third or the fourth edge.

The reset test (benches/readout_reset.sv) holds every input at X with no clock, asserts `rst_n`, starts the clock with the lines still X for three clocks, releases the reset, and sends one lone request and one overlapping pair. It reads every output once as the reset is asserted, before the clock starts, and then at each of 400 clocks.

The flow (flow/readout_flow.sh) runs the stock ORFS flow on sky130hd at 10 MHz with two threads into the run folder, then the flow's KLayout DRC on one thread, and reads the slack from the final database with its extracted parasitics. The slow corner is ss at 1.60 V and -40 C and the fast corner ff at 1.95 V and 100 C, because at these supplies the cold slow library and the hot fast library are the extremes. The request lines and `rst_n` are asynchronous, so they have a 10 ns bound with no hold check, and that bound is the worst setup path. The worst hold path at both corners is the removal check of the synchronised reset at a stuck-line counter.

| Corner | Setup slack | Hold slack |
|---|---|---|
| slow (ss, 1.60 V, -40 C) | 9.370 ns | 0.114 ns |
| fast (ff, 1.95 V, 100 C) | 9.832 ns | 0.085 ns |

Routing, antenna and KLayout DRC violations are all 0. The flow has 315 cells after synthesis (86 flip-flops) and took 3 min 32 s of wall time and 4 min 49 s of CPU in `signoff sim signoff/pucsunspike.toml readout_flow`, most of it in pin access, which global and detailed routing each run for 45 s to 50 s.

## The model's firing edge at the fast corner

- Failed: the first `model` bench read the comparator output at half supply. At fast it found no firing after the external reset, because `fire_n` turned back at 1.008 V, just above the 0.99 V half supply, while the pixel reset normally.
- Cause: the firing latch sets well before the comparator output reaches half supply, and the reset then pulls `pd` down and releases the comparator. The comparator output never completes its swing in the pixel.
- Fix: the comparator's trip, its delay and the pixel's first firing are read where `fire_n` falls through 90% of the supply, and the latch delay from there to the reset gate's rise is measured on the pixel and added to the comparator delay. The bench then gave a rate error of 1.49% at fast, 1.06% at tt and 0.71% at slow.
- Run: `signoff sim signoff/pucsunspike.toml model --corner fast`, with the waveforms of its `release` deck.

## A weak vbp_s makes the pixel reset more than once a firing

- Found: with the `vbp_s` reference nfet at L 20 um instead of 2 um (the planted fault vbp_s_reference_long), the pixel reset `pd` three times in each firing at tt, with one request, and the schematic rate fell from 109.1 kHz to 91.7 kHz. With one `vbp_s` diode at W 20 um instead of two at W 2 um, so about a fifth of the current, the rate fell to 97.95 kHz at tt and 100.2 kHz at fast, and held at slow.
- Cause: the comparator output recovers through the starved pull-up on `vbp_s`. When it is still low as the latch clear ends, the latch sets again. At tt the output recovers about 150 ns after the firing and the clear ends about 360 ns after it.
- Fix: none. The nominal bias holds, and the `model` bench reads this failure as a rate error.
- Run: `signoff sim signoff/pucsunspike.toml model --corner tt`, and likewise at slow and fast, in copies of the tree with each change, with the free-running deck rerun to save the gate and the comparator output.

## Model pixels in lock-step in the spot run

- Failed: the first spot run gave a 1.52 px centroid error at its first position, with 2 reports against 50 requests and 23 collisions (`make spot`, stand-in model parameters).
- Cause: every model pixel had the same card and left the external reset at the same instant. With the spot exactly between two columns, pixels 0 and 1 carried equal currents and requested together in every period (`col_n0` and `col_n1` fell together at 12.38 us, 23.92 us, 35.44 us and 46.97 us in the run's saved waveforms). Silicon's mismatch would pull such a pair apart within a few periods, so the bench was easier to fail than silicon.
- Fix: each model pixel gets its own Cpd, drawn with a fixed seed at the 1 nA rate's relative sigma on the schematic (0.0142 at tt). The first position then gave 41 reports and a 0.131 px error, and the whole path 0.230 px at most and 0.115 px rms (doc/spot.md).
- Run: `make spot` before and after.

## CI time on a host under full load

- Failed: `.ci/run` on a fresh clone of fda0b09 passed in 44 min 25 s wall and 18,264 s of user CPU, against the 30 minute aim. The longest runs were `supply` at fast (1,330 s) and `array` at fast (1,259 s), under a factor of 1.4 of the 30 minute bench time-out, against the factor of three that the CI budget asks for.
- Cause: mostly the host, not the tree. The same transistor benches, with the same figures, took 20 min 49 s and 7,941 s at 7804f06, where a `startup` run at tt took about 38 s with every core busy. On this host the deck of that run took 55 s alone, 70 s with four copies side by side and 74 s to 91 s with eight (`ngspice -b` on copies of its run folder from the CI run, with signoff's .spiceinit). Alone, this host takes 1.4 times as long as the earlier one did under a full load, and a full load here costs another 1.5 times. A `linearity` run took 155 s inside CI and 45 s with one other run beside it, with and without the compiled model loaded (`signoff sim signoff/pucsunspike.toml linearity --corner tt` in two clones), so the compiled model does not slow the runs.
- Fix: none yet. The benches added since 7804f06 took about 7 minutes by their run folders. The extracted-array decks (`supply`, `pixel`, `powerup`, `pixel_array_rate`) do not yet factor with KLU as the array decks do, and their share of the memory traffic was not measured. The aim stands in signoff/pending.
- Run: the CI run above, and the two `linearity` runs after it.

## The noise deck's transient stopped at its first step

- Failed: once a charging ramp was added to the noise deck, its transient stopped at 0.1 ns with "timestep too small" at every corner (`signoff sim signoff/pucsunspike.toml noise --corner tt`, and slow and fast).
- Cause: the deck held its noise node at VTH through a 1e15 H inductor for the .noise operating point, and the transient had to integrate that inductor with the rest of the deck.
- Fix: a noiseless sink takes the photocurrent out again and 1 Tohm holds the node near VTH. The resistor's noise is 0.13 fA/rtHz, under a tenth of the 10 pA shot noise. The transient then ran, and the ramp gave 31.0 fF at tt.
- Run: the same command at the three corners.

## The tail current followed the bias resistor's corner

- Failed: the supply aim of 4.75 uA at ff, 1.8 V, 27 C (5% under the row) stayed missed after three attempts on the pixel, with 4.956 uA on the scattered deck (CI run of fda0b09).
- Cause: the beta multiplier's core current is n UT ln(K) / R, and its high-resistance poly spreads from 14.8% low (passives low) to 13.8% high (passives high). The tails at the supply corner therefore carried 17% more than at tt, while at the slow corner, where passives are high and the temperature is 0 C, they carried about 20% less. The 0.5 us delay sets the tails at slow, so the fast corner paid for the resistor's spread.
- Fix: the core resistor is n+ diffusion (`sky130_fd_pr__res_generic_nd`, 120 ohm/sq, 10% over the passive corners and +1420 ppm/K against +514 ppm/K for the poly), in 16 segments of W 1 um and L 450 um, 0.85 Mohm at 27 C. ngspice warns that it ignores the kit model's `tref`, so the coefficient is taken about 27 C rather than 30 C, which moves the resistance by 0.4%. An operating point of one segment gave 51.08 kohm, 53.10 kohm and 56.41 kohm at 0 C, 27 C and 70 C, so the coefficient does act. Its length was chosen on the single-pixel bench at slow, where the delay then came to 446 ns with the length scaled by 1.08 less and to 472 ns with the poly, so that the slow corner keeps the tail current that it had. The `startup` bench's tail probe gave 121.4 nA at slow (120.1 nA before), 145.2 nA at tt (154.9 nA), 178.1 nA at fast (209.9 nA), and 150.8 nA and 144.2 nA at the two crossings (154.4 nA and 164.2 nA). The start-up error stayed at 0.014% or less.
- Result on the extracted array: supply 4.587 uA at fast on the deck of fda0b09. Delay 0.4859 us at slow (0.489 us before), 0.4194 us at tt and 0.3427 us at fast. Request low time 572.2 ns to 654.2 ns at slow, 525.8 ns to 611.9 ns at tt, 468.7 ns to 557.7 ns at fast and 408.0 ns to 471.7 ns at ff, 1.62 V, 70 C (348 ns to 403 ns before), with no pairing error. The drawn rate at slow was 106.39 kHz and the power-up run at fast gave no dark line.
- Run: the single-pixel deck written by `signoff sim signoff/pucsunspike.toml pixel_mc --corner slow --samples 0`, rewritten to save the comparator nodes, outside the tree; then `signoff sim signoff/pucsunspike.toml startup --corner tt,slow,fast -j 3`, `signoff sim signoff/crossings.toml startup --corner slow_cold_passives_fast,fast_hot_passives_slow -j 2`, `signoff sim signoff/pucsunspike.toml supply --corner fast`, `signoff sim signoff/pucsunspike.toml pixel --corner slow,fast -j 2` and `--corner tt`, `signoff sim signoff/pucsunspike.toml powerup --corner fast` and `signoff sim signoff/pixel_array.toml pixel_array_rate --corner slow`.

## Where the delay at slow goes

On the single-pixel bench at ss, 1.62 V, 0 C the OTA output reached 0.3 V 209 ns after `pd` crossed VTH, and the starved inverter's output reached half supply 233 ns later, with the OTA output at 0.71 V. Both parts are the OTA charging its own output from rest with the small differential current of a slow ramp. A second starved pull-down on the inverter saved 16 ns, a wider inverter nfet cost 6 ns to 28 ns, and a feedback nfet from the OTA output to the mirror gate, with or without a starved source, either latched the comparator or cost up to 26 ns. None of these went in.

## A fourth attempt at the request width

- Tried: with the n+ diffusion resistor the ramp sink's corner spread narrowed, so the `vbn_w` reference was given six diode fingers instead of seven, which lifts the sink current by a sixth.
- Result: the two passive crossings gave 426.2 ns to 491.2 ns (slow_cold_passives_fast) and 539.9 ns to 622.9 ns (fast_hot_passives_slow). The top end still misses 600 ns, because at ff, 70 C and passives high the diffusion gives 12% less current than the poly did. The reference went back to seven fingers.
- Run: `signoff sim signoff/crossings.toml pixel --corner slow_cold_passives_fast,fast_hot_passives_slow -j 2`.

## Phases from a flash in the supply deck

The supply deck used to light pixel k at its own time, a sixteenth of the 0.15 V period apart, so the lights alone took one period and the run 35 us. Now every pixel is lit at 2.1 us and its light opens with a 10 nA flash of 45 ns per phase step, which puts `pd` that much nearer VTH. The phases are the same 4 column + 3 row steps modulo 16 as before. The first firings then spread over about 5 us of the 6.25 us period, pixel 7 first (2.98 us at fast) and pixel 0 last (8.11 us), about 0.34 us a step. VTH steps to 0.25 V at 16 us and the run ends at 28 us. The 0.15 V window is one period of pixel 7 that ends at the step, and it starts 1.64 us (fast) and 1.44 us (tt) after pixel 0's first reset (`settle_us`).

| Figure at ff, 1.8 V, 27 C | old deck | flash deck |
|---|---|---|
| `idd_ua` (uA) | 4.587 | 4.611 |
| `idd_vth_150mv_ua` (uA) | 5.290 | 5.264 |
| `period_us`, `period_vth_150mv_us` (us) | 9.062, 6.259 | 9.051, 6.249 |

At tt the flash deck gave 4.172 uA and 4.790 uA. A first try with 33 ns steps spread the first firings over only two thirds of a period, so pixel 7's third reset fell after the step and the 0.15 V period came out at 7.67 us, and the window started 0.23 us after pixel 0's first reset. The old deck ran without the bypass option of the note below and the flash deck with it, which by that note moves the supply by up to 0.7%.

Run: `signoff sim signoff/pucsunspike.toml supply --corner fast,tt -j 2`.

## Step caps of the slow single-pixel runs

The 100 pA and 10 pA transients of `linearity` and `pixel_mc` had caps of 20 ns and 200 ns, so a 3.8 ms run at 10 pA took 19,898 steps. We reran the 10 pA and 100 pA parts of the nominal `pixel_mc` deck at tt (schematic pixel, deck of fda0b09, outside the tree) with other caps.

| Run | Cap | Rate | First request low | Accepted steps | CPU (s) |
|---|---|---|---|---|---|
| 10 pA | 20 ns | 1132.15 Hz | 583.9 ns | 190,720 | 176.6 |
| 10 pA | 200 ns | 1131.93 Hz | 583.9 ns | 19,898 | 20.8 |
| 10 pA | 1 us | 1131.55 Hz | 584.1 ns | 4,808 | 10.4 |
| 10 pA | 2 us | 1129.19 Hz | 582.5 ns | 2,827 | 6.2 |
| 100 pA | 20 ns | 11,493.8 Hz | 578.2 ns | | 21.6 |
| 100 pA | 100 ns | 11,499.6 Hz | 578.2 ns | | 7.7 |
| 100 pA | 200 ns | 11,495.1 Hz | 583.1 ns | | 5.6 |

The 10 pA runs now cap at 1 us (0.05% from the 20 ns run) and the 100 pA run at 100 ns (0.05%). A 200 ns cap at 100 pA moved the width by 0.8%, so it was not taken.

## Bypass in the extracted-array decks

- Found: on the first 10 us of the supply deck at tt, ngspice spent 56 s of its 92 s of analysis loading the models of the 1177 extracted devices and 23 s factoring (`rusage all`). KLU alone cut the factoring to 14 s. With bypass as well, which skips the model of a device whose terminals have not moved, loading took 42 s and factoring 10 s, and the analysis 60 s against 92 s. Expansion and parsing take a further 50 s before the first step in every run of the extracted array.
- Fix: every deck that instantiates the extracted array sets `.option klu bypass=1`.
- Check: the decks of the CI run of fda0b09 at tt, rerun with the option and the same post scripts. `supply` gave 4.338 uA against 4.318 uA, 4.926 uA against 4.891 uA at VTH 0.15 V, and periods within 0.2%. `pixel_array_rate` gave 106.93 kHz against 106.97 kHz and 559.6 ns against 563.7 ns. `array` gave the same reports (4, 4, 5 and 5), one collision and no function error, and `array_scan` no address error. The largest move was 0.7%, on the supply.
- Run: copies of the run folders of that CI run with `ngspice -b`, outside the tree.

## The array run's clocks

- Found: every clock period costs the array run about 50 accepted steps. After each corner of the clock pulse the step restarts near 4 ps and doubles back to the 10 ns cap (`wrdata` of the time points over 3.0 us to 3.1 us). With the source resistance at 1 mohm the restart was 1 ps. A smooth tanh clock with no corners took 3,308 steps and 1,243 rejections over the first 4 us, against 2,268 and 280, and 1 kohm into 45 fF took 3,444 steps. So the cost is set by the number of clocks.
- Tried and taken out: a clock that started at 8 us, shortly before the first spike, with the run ended at 38 us. At every corner the spot pixels reported 3, 3, 3 and 4 times with no collision, and the run took 584 s to 615 s in the CI run of b381e25, against 1,161 s to 1,259 s for the whole run at fda0b09. But the specification runs the array for 500 readout cycles, and that run gave 300, so the deck went back to its 500 cycles from the start of the run, with bypass the only change.
- Run: copies of the CI run's `array` folder at tt cut to 4 us, outside the tree, `signoff sim signoff/pucsunspike.toml array --corner tt` and the CI run of b381e25.

## The model bench read a kit warning as a failure

- Failed: with the diffusion resistor, `signoff sim signoff/pucsunspike.toml model --corner fast,slow -j 2` gave no value at either corner. The bench stopped at its `release` deck on the line "xbias.xres16.xd1:ndiode: IKR too small - model effect disabled!".
- Cause: the bench refuses any log line that matches "too small", meant for ngspice's time-step failure. The kit's resistor has two junction diodes per segment, and ngspice warns that their IKR is too small, which only switches off that high-injection term.
- Fix: the bench matches "timestep too small". It then gave rate errors of 1.04% at tt, 1.40% at fast and 0.703% at slow.
- Run: `signoff sim signoff/pucsunspike.toml model --corner tt,fast,slow -j 3`.

## A fault patch that no longer applied

- Failed: the CI run of df84310 met all 22 rows but failed its faults, because the `vbp_s_reference_long` patch did not apply ("1 out of 1 hunk FAILED").
- Cause: the patch carries the line it changes whole, and the comment on that line had been brought to the diffusion resistor's 43 nA.
- Fix: the patch was written again from the present cell. `signoff run signoff/pucsunspike.toml --only faults -j 6` then caught it, with model_agreement at 19.4% at fast against 10%.

## CI time after the bench changes

`.ci/run` on a fresh clone of 4919e19 passed in 25 min 46 s wall, with 9,863 s of user CPU, against 44 min 25 s and 18,264 s at fda0b09. The seconds below are wall time of each run from its run folder's file times, summed over the runs of a bench, with every core busy.

| Bench | Runs | 4919e19 (s) | longest (s) | fda0b09 (s) |
|---|---|---|---|---|
| `array` | 3 | 2,623 | 876 | 3,626 |
| `supply` | 3 | 1,581 | 550 | 3,853 |
| `pixel_mc` | 90 | 1,569 | 25 | 4,132 |
| `array_scan` | 3 | 1,248 | 434 | 1,547 |
| `pixel` | 4 | 906 | 242 | 2,590 |
| `pixel_array_rate` | 3 | 764 | 309 | 1,511 |
| crossings `pixel` | 2 | 728 | 485 | 1,541 |
| `powerup` | 3 | 527 | 180 | 1,199 |
| `readout_flow` | 1 | 231 | 231 | 286 |
| `startup` | 3 | 132 | 48 | 226 |
| crossings `startup` | 2 | 100 | 66 | 325 |
| `linearity` | 3 | 67 | 23 | 436 |
| `model` | 3 | 54 | 19 | 80 |
| faults | 7 | 178 | 53 | 203 |

- The main gain is that the three configurations no longer run 24 simulations on 8 cores. `make check` gives the main one all cores but one and the small ones a core each.
- Still missed: each `array` run took about 875 s, over the 10 minutes asked of a single run and over a third of its 30 minute time-out. Its 500 readout cycles cost about 50 steps each (note "The array run's clocks"). Every other run took 550 s or less. The aim stays in signoff/pending as `ci_time`.
- Run: the CI run above. That of df84310, on the same benches, took 29 min 13 s, with the array runs at 974 s to 984 s.

## Supply at the threshold that draws most

- Failed: the supply row names 1 nA, 1.8 V and 27 C but no threshold, and at VTH 0.15 V, where every pixel fires about 1.45 times as often as at 0.25 V, the extracted array drew 5.26 uA at fast in the CI run of 4919e19 (4.79 uA at tt, 4.41 uA at slow). The deck judged the row at 0.25 V (4.61 uA at fast).
- Cause: the circuit. About 3.0 uA at fast is static (2.985 uA with the external reset high) and each spike drew about 0.89 pC, of which some 0.35 pC was crowbar in the firing latch and the end inverter.
- Fix: the supply deck prints the row's `idd_ua` at VTH 0.15 V, with `idd_vth_250mv_ua` and `idd_reset_ua` beside it, and the circuit was mended as in the notes below.
- Run: `signoff sim signoff/pucsunspike.toml supply --corner fast` on 1cee028 gave 5.264 uA, 4.611 uA at 0.25 V and 2.985 uA in reset.

## Charge drawn per spike, metered again

We metered pixel 5 of the extracted array at 1 nA with the other pixels dark, at ff, 1.8 V, 27 C, on the tree of 1cee028, by the method of the note "Charge drawn per spike" (each pfet on vdd, the line pull-ups and the bias cell through their own 0 V sources, three whole periods less the dark current).

| Group | 1cee028, VTH 0.25 V (fC) | 1cee028, VTH 0.15 V (fC) |
|---|---|---|
| Row line pull-ups | 148.6 | 148.8 |
| Column line pull-ups | 125.2 | 125.4 |
| Firing latch (`xfire_pr` chain, `xspike_p`) | 267.2 | 270.2 |
| Spike buffer | 36.6 | 36.8 |
| Request latch | 94.9 | 94.8 |
| End inverter | 104.0 | 104.1 |
| Reset gate driver | 28.0 | 28.6 |
| Reset NOR | 21.2 | 21.1 |
| Hold | 23.6 | 23.7 |
| Ramp switch inverter | 18.6 | 19.1 |
| Ramp precharge | 17.4 | 17.4 |
| Starved inverter | 18.6 | 18.6 |
| OTA tail | -2.0 | -0.2 |
| Bias cell | 1.8 | 1.6 |
| Sum | 903.7 | 910.0 |
| Whole supply less dark | 917.1 | 922.2 |

- The periods were 9.30 us and 6.29 us and the dark array drew 2.999 uA. The charge does not depend on VTH. 2.985 uA static and 16 pixels of 0.910 pC every 6.249 us predict 5.315 uA against the supply deck's 5.264 uA.
- About 71 fC of the firing latch flowed through its pull-up chain while `hold` rose from 0.5 V to 1.4 V, because `xfire_pb` (gate `busy_n`, low for the whole request) kept the chain conducting into `spike` after `xfire_nc` had started to clear it. About 40 fC was crowbar in the spike inverter at the set and the clear. The end inverter's 90 fC of crowbar flowed while `timing` passed from 1.1 V to 0.7 V. Only about 12 fC of the request latch is crowbar; the rest charges `busy_n` (14 fF of wire) and `busy`.

The per-device tool of that note was not kept, so the tree as it stands was metered on the single-pixel bench (the schematic pixel with the extracted wiring of every net, its bias cell and two pull-ups a line), with a 0 V probe in each pfet on vdd, at ff, 1.8 V, 27 C, VTH 0.15 V, over every whole period of a 40 us run less a dark run. Each tree carries the wiring extracted from its own drawing. The tree of 1cee028 is beside it.

| Group | Device | 1cee028 (fC) | this tree (fC) |
|---|---|---|---|
| Row line pull-ups | `xpull_row1`, `xpull_row2` | 145.4 | 133.8 |
| Column line pull-ups | `xpull_col1`, `xpull_col2` | 116.8 | 105.0 |
| Firing latch chain | `xfire_pr` | 142.5 | 170.0 |
| Spike inverter | `xspike_p` | 73.9 | 31.9 |
| Spike buffer | `xfired_p` | 29.7 | 37.4 |
| Request latch | `xbusy_pr`, `xidle_ps` | 93.1 | 91.2 |
| End inverter | `xend_sw` | 104.0 | 35.2 |
| Reset gate driver | `xgate_p` | 29.3 | 27.6 |
| Reset NOR | `xnor_pr` | 23.0 | 21.6 |
| Hold | `xhold_sw` | 20.7 | 22.1 |
| Ramp switch inverter | `xramp_en_p` | 18.4 | 16.3 |
| Ramp precharge | `xramp_pre_s` | 19.7 | 25.0 |
| Starved inverter | `xcompare.xstarve_p` | 19.2 | 20.2 |
| OTA tail | `xcompare.xtail` | -1.0 | -0.9 |
| Sum | | 834.9 | 736.6 |
| Whole supply less dark | | 820.1 | 721.8 |

- Periods 6.086 us and 6.028 us; the bench drew 0.646 uA and 0.535 uA dark, the difference being the bias cell's reference branches.
- The spike inverter's pull-up at L 0.5 um and the end inverter at L 1.5 um took 42 fC and 69 fC off, and the shorter request with six sink fingers 23 fC off the lines. The firing latch's chain drew 28 fC more, because `hold`, whose ramp sets the clear, now reaches the clear later on this drawing (the reset gate is high 158 ns against 143 ns), so the chain and `xfire_nc` conduct together for longer. In time bins of its current, the chain drew 48 fC at the set, 75 fC from 50 ns to 150 ns after the set while `hold` passed from 0.5 V to 1.35 V, and 36 fC after the request while `hold` fell and `fire_n`, lifted by the comparator's 20 nA, was still near 1 V.
- On the extracted array, pixel 5 lit alone at 1 nA and VTH 0.15 V drew 0.804 pC a spike (three spikes in 19 us, 3.0353 uA against 2.9084 uA dark with the external reset low), against 0.922 pC for 1cee028 in the first table. The single-pixel bench reads about 10% low on both trees. 2.908 uA dark and 16 pixels of 0.804 pC every 6.220 us predict 4.976 uA, against the 4.901 uA of the supply deck.
- Run: the single-pixel bench with the kit's ff files and the probes, on each tree, and copies of the deck written by `signoff sim signoff/pucsunspike.toml supply --corner fast` with one pixel lit and with none, outside the tree.

## The pixel's supply as it stands

- The circuit of 1cee028 drew 5.264 uA at fast at VTH 0.15 V. With the bias cell's reference branches at half their current (note below), the spike inverter's pull-up at L 0.5 um, the end inverter at L 1.5 um and six ramp sink fingers, the extracted array draws 4.901 uA at fast, 4.539 uA at tt and 4.249 uA at slow at VTH 0.15 V (4.299 uA, 3.966 uA and 3.715 uA at 0.25 V; 2.891 uA, 2.685 uA and 2.522 uA with the external reset high). The row (5 uA) is met at every corner. The 4.75 uA aim at fast and the 0.6 pC a spike are not: the pixel draws 0.80 pC a spike on the extracted array, and `spike_charge` stays in signoff/pending.
- The firing latch's clear is still made before it breaks: `hold` is read by the chain's cut (`xfire_pc`) and by the clear (`xfire_nc`), whose thresholds are 0.9 V apart. A clear trigger that breaks the chain first was built and is recorded below with why it was not taken.
- Delay 0.4882 us at slow (0.5 us row). Request low 567.1 ns to 654.4 ns at slow, 407.9 ns to 472.2 ns at ff, 1.62 V, 70 C, and 461.4 ns to 664.7 ns at the two passive crossings, with no pairing error.
- Run: `signoff sim signoff/pucsunspike.toml supply --corner fast` (and tt, slow), `pixel --corner slow`, and `signoff sim signoff/crossings.toml pixel`.

## Snapped clears of the firing latch, taken out

- Failed: two pixels lifted `hold` to the supply once the clear had started, through a minimum pfet from `hold_top`. Gated by `spike`, the snap drew 4.706 uA at fast on the extracted array, but it cleared a half-set latch that had tripped the request latch first, and 37 of 90 mismatch samples gave pairing errors with the 10 pA runs capped at 1 us. Gated by an inverter of its own on `hold` (weak pfet at L 4 um), it drew 4.820 uA at fast, and `pixel_mc` with the 10 pA runs capped at 200 ns gave pairing errors in 6 of the first 13 samples at tt (4 to 8 each).
- Cause, the pairing errors: in tt sample 1 of the second pixel, one accepted step of 19 ns at 1877.4 us took `busy` from 0 V to 1.57 V, `busy_n` to 0 V, `hold` from 0 V to 1.74 V and its inverter's output to 0 V, while `spike` went from 0.017 V to 0.001 V and `fired` stayed at 0 V. The solver found, within one step, the state after a whole firing and its clear: the snap gives `hold` a path from the supply that no starved device limits, so that state solves the step's equations. The same sample with the latch nodes saved gave the error again at a 200 ns cap and no error at 50 ns or 10 ns (requests at 932.9 us, 1894.9 us and 2856.9 us at 10 ns).
- Cause, the supply: on the single-pixel bench, at ff, 1.8 V, 27 C, VTH 0.15 V, the second snap drew 727.0 fC a spike against 721.8 fC with the plain ramp, because its inverter, its feedback device and their nets cost as much as the crowbar they cut. The inverter's gates load `hold`, so the reset gate stayed high 250 ns against 158 ns and `pd` was pulled to -21 mV against -9 mV. The 1 nA rate of every mismatch sample at tt fell by 2% to 5% (99.18 kHz against 104.44 kHz in sample 1), and the lower rate was most of its lower supply.
- Fix: the snap is taken out, and `hold` is a plain starved ramp, which keeps a starved device between the firing and its clear. The 10 pA runs of `pixel_mc` and `linearity` keep their 200 ns cap.
- Run: `signoff sim signoff/pucsunspike.toml pixel_mc --corner tt --samples 30` on the tree with each pixel, copies of tt sample 1 with the latch nodes saved at caps of 200 ns, 50 ns and 10 ns, and the single-pixel charge bench above, outside the tree.

## A clear trigger that breaks before it makes, not taken

- Tried: `hold` drove only a precharged node, `clr_n`, through one nfet above a foot gated by `busy`; a feedback nfet completed its fall and an inverter lifted `clr`, which cut the chain at `xfire_pc`, and two inverters later `clr_d` cleared the latch at `xfire_nc`. The precharge was gated by `ramp_en`, so at the end of the request the foot was cut before the precharge turned on. In time bins of the chain's current, the 75 fC from 50 ns to 150 ns after the set fell below 1 fC.
- Failed: the five new nets, as drawn by the layout script, carry 2.7 fF to 5.7 fF of wiring each, and the trigger's devices drew 100 fC a spike at ff, 1.8 V, 27 C, with `ramp_en` 17 fC more. The pixel drew 720 fC a spike on the single-pixel bench with the wiring of its own drawing, against 722 fC with the plain ramp; with `clr`'s pull-down cut during the request, so that the slow fall of `clr_n` meets no crowbar, 708 fC with the wiring of the former drawing. The reset was also shorter (the gate high 124 ns against 158 ns at ff).
- With the trigger, the chain still conducted after the request, while `fire_n` was near 1 V: `spike` rose to 0.6 V at each re-arm, and the spike inverter drew 84 fC.
- The trigger is not in the pixel. The crowbar it would cut is smaller than the wiring of the nets it needs in the present drawing, and the square redraw, with fixed tracks, is where it can be weighed again.
- Run: the single-pixel charge bench above on copies of the tree with the trigger, drawn with `make layout` and extracted with `signoff extract signoff/pixel_array.toml pixel_array`, outside the tree.

## Lifting fire_n at the reset, not taken

- Tried: `xfire_lift`, a minimum pfet from the supply to `fire_n` gated by `reset_n`, so that the comparator's output is back at the supply once the reset starts instead of rising through the 20 nA pull-up for some 300 ns. The chain's charge after the request fell from 36 fC to 11 fC.
- Failed: fed from the NOR's pull-up node, it pulled `fire_n` low through `xnor_ps` and `xnor_nr` while the external reset was high, and every pixel requested without a reset as the reset fell (4 pairing errors in each of 30 samples at tt). Fed from the supply, it drew 689 fC a spike on the single-pixel bench with the former drawing's wiring and 710 fC with its own, and on the extracted array 4.930 uA at fast against 4.901 uA and a delay of 0.5022 us at slow against 0.4882 us (the row is 0.5 us), because its drain and wiring load `fire_n`.
- Run: `signoff sim signoff/pucsunspike.toml supply --corner fast` (and tt, slow), `pixel --corner slow` and `pixel_mc --corner tt,slow --samples 30` on a copy of the tree with the device, and the charge bench, outside the tree.

## Attempts on the pixel's charge that did not go in

Each was metered on the schematic single pixel at ff, 1.8 V, 27 C unless stated, while the first snapped clear (gated by `spike`, note above) was being built. The request width there was 565 ns before any change.

- The end inverter at L 1 um alone: its charge fell from 104 fC to 60 fC, but the request grew to 630 ns, because its gates load `timing`. Five sink fingers at L 1 um gave 542 ns and 51 fC; six at L 1.5 um gave 523 ns and 37 fC, which went in.
- `xend_sw` at L 1 um or 2 um with a series nfet gated by the supply: 84 fC and 72 fC. The devices gated by `timing` set the crowbar, so these did little.
- `xfire_pr` at L 0.5 um with the snap: the firing latch rose from 140 fC to 151 fC.
- Seven or eight sink fingers (473 ns or 469 ns): the lines saved 18 fC, but the firing latch rose from 121 fC to 140 fC. `hold` is then released while `fire_n` is still near 1.3 V, so `xfire_ps` drives `spike` against the 170 nA path that holds it low. Net 6 fC, so it was dropped.
- A low-threshold snap device (W 0.42 um, L 0.35 um): 679 fC a spike and 4.773 uA at fast on the extracted array, but its leakage with `spike` high lifted `hold` past the nfet threshold within 1.3 ns of the request, so the latch cleared 2.2 ns after it had set. The reset gate then fell 66 ns after the set instead of 141 ns, and the period was 3.5% shorter. The reset no longer waited for the hold delay, so the standard device went back.
- A snap device of W 0.84 um, with or without a wider `xfire_nc`: within 4 fC, and an early clear again.
- The snap device on a switched node of its own, so that `hold_top` is not emptied at rest: `hold` fell by 5.5 fC and the firing latch rose by 7 fC.
- The end inverter at L 2 um with six sink fingers: the request stayed at 565 ns and the lines took 15 fC more.
- `xspike_p` at L 1 um: 1.6 fC less, within the run-to-run spread.

## Less reference current in the bias cell

The bias cell drew 545 nA at fast, of which the core took 191 nA and the reference branches the rest. Three branches now take half of what they did, and each mirrored current stays within 1.3% of its former value. Currents are from an operating-point deck of the bias cell with one probe device of each kind (tail and pull-down at a 0.9 V drain, the four ramp sink fingers behind the cascode with `timing` at 1.0 V, the two pull-ups with the line at 0 V), schematic.

| Corner | Tail (nA) | `vbp_s` device (nA) | Ramp sink, 4 fingers (nA) | Cell before (nA) | Cell after (nA) |
|---|---|---|---|---|---|
| tt | 145.2 to 145.8 | 21.88 to 21.69 | 42.80 to 42.93 | 458.5 | 353.4 |
| slow | 121.3 to 121.5 | 18.30 to 18.32 | 36.81 to 36.91 | 396.3 | 306.6 |
| fast | 178.0 to 179.5 | 26.75 to 26.45 | 51.36 to 51.51 | 545.2 | 418.9 |
| ss, 1.62 V, 0 C, passives low | 150.8 to 152.6 | 22.42 to 22.43 | 45.25 to 45.38 | 486.6 | 376.6 |
| ff, 1.98 V, 70 C, passives high | 144.2 to 144.0 | 21.95 to 21.71 | 41.96 to 42.07 | 445.9 | 342.5 |
| ff, 1.8 V, 27 C | 155.5 to 156.7 | 23.41 to 23.19 | 46.02 to 46.15 | 489.5 | 377.1 |

- `vbp` is set by a half unit into four tail devices in series, `vbp_s` by a quarter unit (two half-unit nfets in series) into one diode, and `vbn_w` by a half unit into three and a half sink fingers (three fingers and a column of two in series). The pull-downs and pull-ups keep their half units (next note). The tail does not drop at slow, and the ramp sink never falls, so the delay and the request width keep their margins.
- Two devices in series carried 0.511 to 0.562 of one, not a half, and a stack used as a diode acts shorter than its summed length (four tail devices of the former lengths left the tails 5% to 6% low). So one diode of each changed branch is trimmed in length (1.57 um, 1.95 um and 2.8 um).
- The start-up error rose from at most 0.014% to at most 0.029%, against 5%.
- On the extracted array at fast with the pixel of 1cee028, `idd_reset_ua` fell by 94 nA and `idd_ua` by 44.5 nA (5.264 uA to 5.220 uA). Averaged over 8 us of firing rather than one period, the saving was 81 nA. The tails are 0.7% stronger at this corner and `vbp` sags 0.5 mV under firing instead of 0.2 mV, which takes back part of it.
- Run: the operating-point deck above, with the headers written by `signoff sim signoff/pucsunspike.toml startup` at tt, slow and fast and `signoff sim signoff/crossings.toml startup` at both crossings, outside the tree; then `startup` at every corner and crossing, `supply --corner fast`, `pixel --corner slow` and `--corner fast`, and `signoff sim signoff/crossings.toml pixel --corner fast_hot_passives_slow`.

## Bias lines fed from a quarter unit sagged under firing

- Failed: with `vbn_s` fed by a quarter unit into seven pull-down devices in series, and `vbp_pu` by a quarter unit into four pull-up units in series, each line kept its current within 1.8% at rest and the cell drew 335 nA at ff, 1.8 V, 27 C. But with all 16 pixels at 1 nA and VTH 0.15 V, `vbn_s` sat 6.4 mV low on average (14.5 mV at most) and `vbp_pu` 10.7 mV low, against 1.3 mV and 5.2 mV with half units. `idd_ua` fell only to 5.201 uA from 5.264 uA, against 136 nA less in reset.
- Cause: the diodes rectify the kicks of the starved stages and the request lines, and the sag grows as the diode conductance falls. It made the pull-ups about 16% stronger while the lines were low, and the pull-downs about 17% weaker.
- Fix: `vbn_s` and `vbp_pu` keep their half units. A decoupling capacitor would filter the ripple but not the average sag.
- Run: copies of the deck written by `signoff sim signoff/pucsunspike.toml supply --corner fast`, with the five bias lines and the supply current saved, outside the tree.

## The request width from one firing to the next

At ff, 1.98 V, 70 C with passives high, identical 1 nA firings of one `pixel` run gave row-line low times from 655.0 ns to 670.5 ns (1cee028), while `timing` fell from 1.9 V to 0.8 V in 322 ns to 327 ns in every firing. So the top of the row's figure there moves by up to 10 ns with no change in the ramp, and a change of that size between two trees is not a change of the circuit. Run: copies of the crossing's `pixel` deck with the bias lines and `timing` saved, outside the tree.

## Truncation tolerance of the co-simulated decks

- Found: over the first 3.1 us of `array` at tt (1,776 time points, 229 rejected, 43.2 s), the first step after a clock corner was 1 ps to 7 ps after the end of an edge and 4 ps to 22 ps after its start, and it then doubled back to the 10 ns cap. Copies of the deck cut over the same window:

| Copy | Points | Rejected | Transient (s) |
|---|---|---|---|
| deck as it was | 1,776 | 229 | 43.2 |
| readout removed, clock loads kept | 1,257 | 137 | 32.9 |
| readout removed, trtol=1 | 1,770 | 231 | 39.9 |
| clock's two 5 fF loads removed | 1,251 | 67 | 31.0 |
| xtrtol=7 | 1,268 | 136 | 32.4 |
| xtrtol=7, clock loads removed | 951 | 11 | 25.7 |

- In a deck with only the clock, its 100 ohm and its loads, the step restarted at 10 ps to 130 ps. One digital gate on a grounded input took it to 1 ps to 8 ps, and the time points from 1,201 to 1,655; with xtrtol=7 it was 1,201 again. With no load at all the clock restarts at a tenth of the interval between breakpoints (0.2 ns to 1 ns), which is the 1 ns recorded in "Time steps of the array runs".
- Cause: with any event-driven instance in the circuit, ngspice judges the truncation error with `xtrtol`, whose default is 1, in place of `trtol`, whose default of 7 every other bench runs at (a `trtol` in the deck then changes nothing). The limiting devices are the clock's two 5 fF loads. Each holds less than chgtol (10 fC), so its tolerance is the fixed product of reltol and chgtol, while each corner steps its current by C dV/dt (3 uA). So the two co-simulated decks were judged seven times more tightly than every other deck, and the readout's bridges, not the clock, set that.
- Fix: `array` and `array_scan` set `xtrtol=7`, the truncation tolerance of every other bench. The configuration's `method=gear reltol=1e-4` are kept, and the clock keeps its 3 ns edges from 100 ohm into its loads.
- Check, side by side on one host at tt, copies of the decks that signoff wrote: `array` took 664 s of CPU against 907 s, with 22,596 time points against 35,035, and `array_scan` 327 s against 484 s, with 9,728 points against 16,761. Both `array` decks gave function_errors 0, four reports each of addresses 5 and 6, five each of 9 and 10, no other address and one collision; `array_scan` gave no address error. Seven of the 18 reports came one clock earlier, because the lit pixels' periods were 0.15% to 0.20% shorter (pd5 11.8146 us against 11.8321 us, pd10 8.6731 us against 8.6905 us). For scale, the step caps moved the rate by 0.1% and bypass by up to 0.7%.
- With the deck at xtrtol=7 a clock period still takes a median of 39 time points, and the array runs are about 89% clock. Corners rounded by the source impedance did worse in the small deck (1,255 to 1,705 points over 3.1 us against 1,187), so no further cut inside the bench rules was found.
- Run: copies of the decks written by `signoff sim signoff/pucsunspike.toml array --corner tt` and `array_scan --corner tt`, cut to 3.1 us and whole, with `rusage all`, outside the tree; then `signoff sim signoff/pucsunspike.toml array --corner tt` (627 s), `--corner slow` (524 s) and `--corner fast` (618 s), and `array_scan` at the three corners (314 s to 348 s), with the other work of the day beside them.

## Time reversal in the co-simulated decks

d_cosim cannot go back in time, and a run in which ngspice rejects a step after the readout has advanced is void. `array_post.py` and `array_scan_post.py`, and the spot and resolution runs, now fail on any "time reversal (...) in Icarus Shim VPI" line in the ngspice log, and on a missing or empty log (`meas.events.check_forward`, with tests). No run of the decks with `xtrtol=7` reported a reversal at tt, slow or fast.

## Progress of the array run

`make sim` printed nothing for the whole run. The co-simulated wrapper now prints its clock count and simulated time every 50 clocks, which drives no output and left the time points unchanged, and `make sim` shows the last such line once a minute.

## Mismatch samples that flipped a latch within one step

- Failed: with the first snapped clear, `signoff sim signoff/pucsunspike.toml pixel_mc --corner tt,slow,fast --samples 30` gave pairing errors in 37 of the 90 samples (up to 6 in one run), a 10 pA rate of 3.5 MHz in one fast sample, and in others a reset twice in 0.2 us. The 1 nA runs were clean. In tt sample 19 one accepted step of 18 ns took `busy_n` from 1.8 V to 0 V and `hold` from 0 V to 1.78 V with `spike` and `fired` at 0 V at both ends, while `fire_n` crossed slowly near 1.26 V.
- The 10 pA runs of `pixel_mc` and `linearity` were then capped at 200 ns instead of 1 us. The reruns that had shown a 200 ns cap clean (tt samples 1 and 19, fast sample 9) were made without the run folder's ngspice start-up file, so with other simulator settings than the deck that signoff runs, and they showed nothing. With the second snap and the 200 ns cap, tt gave pairing errors in 6 of its first 13 samples.
- Cause: the snap, which let one step hold a whole firing and its clear (note "Snapped clears of the firing latch, taken out").
- Fix: the snap is out. The 200 ns cap stays; a return to 1 us was not tried on this pixel.
- Check: `signoff sim signoff/pucsunspike.toml pixel_mc --corner tt`, `--corner slow` and `--corner fast`, 30 samples each, gave no pairing error in any of the 90 samples, sigma_1n of 0.0207, 0.0206 and 0.0207, and a worst delay of 1.182 us (slow; from `pd` crossing VTH, so it carries each sample's comparator offset at the 1 nA slope, against 0.4882 us without mismatch).
- Run: copies of the sample decks written by that command, with the latch nodes saved and the run folder's start-up file, outside the tree, then the check above.

## CI time after the array decks' truncation tolerance

`.ci/run` on a fresh clone of 882cce3 with an empty HOME passed in 15 min 23 s wall, with 5,845 s of user CPU, against 18 min 28 s and 6,892 s for 2805e3e on this host. Each time below is a run's span from its run folder's file times (each run is one single-threaded ngspice or tool process, with every core busy), least to greatest over the runs of a bench.

| Bench | Runs | 882cce3 (s) | 2805e3e (s) |
|---|---|---|---|
| `array` | 3 | 352 to 369 | 710 to 731 |
| `supply` | 3 | 283 to 320 | 418 to 461 |
| `array_scan` | 3 | 158 to 187 | 323 to 337 |
| crossings `pixel` | 2 | 259 | 311 |
| `pixel_array_rate` | 3 | 88 to 247 | |
| `pixel` | 4 | 111 to 152 | |
| `readout_flow` | 1 | 141 | 222 |
| `powerup` | 3 | 84 to 123 | |
| `pixel_mc` | 90 | 23 at most, 1,692 in all | |
| `linearity`, `startup`, `model` | 3 each | 26 at most | |

- No run took over 10 minutes, so `ci_time` is no longer in signoff/pending. The `array` runs gained most from `xtrtol=7` (note "Truncation tolerance of the co-simulated decks"). The same `array` deck took 627 s at tt earlier on this host beside other work, so the margin to the 600 s aim depends on the host's load.
- Run: the CI run above; the 2805e3e figures are those of the review of that tree.
