# Design notes

Each note gives what failed, its cause, its fix and the run that showed it. Every figure is from the schematic with estimated wire loads, at the corner named.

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
