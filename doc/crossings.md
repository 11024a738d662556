# Crossings

The pixel's request width is a ramp current into a MOS gate capacitance. The ramp current is mirrored from `vbn_w` and so follows the bias cell's poly resistor, while the comparator, the latches and the request pull-downs follow the transistors. The three sign-off corners move resistors and transistors the same way, so we also run the shortest bench of each analog block at three crossings where they oppose each other or where the supply is low at the fast corner.

| Crossing | Process | Supply | Temperature | Resistors, capacitors | Where it is defined |
|---|---|---|---|---|---|
| slow, cold, passives fast | ss | 1.62 V | 0 C | low | corner `slow_cold_passives_fast` in signoff/crossings.toml |
| fast, hot, low supply | ff | 1.62 V | 70 C | low | corner `fast` of signoff/pucsunspike.toml with `--at vdd=1.62 --at temp=70` |
| fast, hot, passives slow | ff | 1.98 V | 70 C | high | corner `fast_hot_passives_slow` in signoff/crossings.toml |

The two passive crossings can't be reached with `at`, which varies only supply, temperature and parameters, so they are corners of their own configuration. It holds the `pixel` bench with two rows, request_low (`pixel.req_low_ns`, 250 ns to 1000 ns) and pairing (`pixel.pairing_errors`, at most 0), and the `startup` bench for `signoff sim`. The fast, hot, low-supply crossing shares the fast corner's passives and is kept as rows of the main configuration.

The pixel figures are from the extracted array, the bias figures from the schematic. Each pixel run takes about three minutes on one core.

## Results

### Pixel (`pixel` bench)

Pixel 5 is lit at 1 nA, pixel 10 at 100 pA and pixel 15 at 10 pA, each starting 20 mV below VTH. The pixel array is the extracted layout. The two passive crossings come from `signoff run signoff/crossings.toml`, which ended SIGNOFF PASS. The fast, hot, low-supply figures come from the rows request_low_hot_low_supply and pairing_hot_low_supply of the main `signoff run`, listed in the README.

| Figure | Unit | slow, cold, passives fast | fast, hot, passives slow |
|---|---|---|---|
| pixel.rate_khz | kHz | 107.9 | 107.7 |
| pixel.delay_us | us | 0.385 | 0.3493 |
| pixel.pd_reset_mv | mV | -13.28 | -4.569 |
| pixel.req_low_1n_ns | ns | 394.7 | 464.4 |
| pixel.req_low_100p_ns | ns | 398.5 | 478.5 |
| pixel.req_low_10p_ns | ns | 399.9 | 478.5 |
| pixel.req_low_ns, least and greatest | ns | 394.7 and 445.6 | 464.4 and 545.7 |
| pixel.pairing_errors | | 0 | 0 |

Both rows are met at both crossings, and every request there is within the 300 ns to 600 ns that the width is sized for. At the fast, hot, low-supply crossing the widths are 301.6 ns to 348.8 ns. The top of that range is missed at the slow corner itself, by 3 ns on the row line (see signoff/pending). Before the ramp cascode, the shielded row lines and the `vbp_pu` capacitor (see doc/design_notes.md) they were 281 ns at the fast, hot, low-supply crossing, and at fast, hot, passives slow a 100 pA request that started 0.2 us after the 10 pA pixel's was 622.5 ns. The delay meets 0.5 us at both crossings.

### Bias (`startup` bench)

These were run with the bias cell and pixel as they now stand, with `signoff sim` (commands below).

| Figure | Unit | slow, cold, passives fast | fast, hot, low supply | fast, hot, passives slow |
|---|---|---|---|---|
| startup.iref_error_pct | % | 0.012 | 0.0066 | 0.0093 |
| startup.tail_na | nA | 174.18 | 203.75 | 164.02 |

### Commands

Every command was run from the project root.

| Block | Crossing | Command |
|---|---|---|
| pixel, pixel_array | both passive crossings | `signoff run signoff/crossings.toml` |
| pixel, pixel_array | fast, hot, low supply | `signoff run signoff/pucsunspike.toml` (rows with `at`) |
| bias | slow, cold, passives fast | `signoff sim signoff/crossings.toml startup --corner slow_cold_passives_fast` |
| bias | fast, hot, low supply | `signoff sim signoff/pucsunspike.toml startup --corner fast --at vdd=1.62 --at temp=70` |
| bias | fast, hot, passives slow | `signoff sim signoff/crossings.toml startup --corner fast_hot_passives_slow` |

## Mended at a crossing

### Request held for 9 us at slow, cold, passives fast

The first run of this crossing missed both rows. The 1 nA pixel reset every 8.7 us, but two of its requests stayed low for 8992 ns, until after the following reset, and the resets in between had no request of their own (8 pairing errors).

With the inner nodes of pixel 5 saved, the waveforms showed the request latch left at its balance point (`busy` 0.763 V, `busy_n` 0.760 V). The clear on `end` removed itself through the latch's own output. Once `busy_n` began to rise, `ramp_en` fell, the precharge pulled `timing` up within a nanosecond and `end` fell before the latch had completed its swing. With a 1 ns step limit the same deck passed, so the fault was a race that the bench's 20 ns steps exposed.

The precharge is now starved at 20 nA from `vbp_s`, so `end` stays high for about 100 ns after the latch starts to flip, and the latch always completes. At the default reltol a 10 pA run at ff, 1.98 V, 70 C also flipped the latch within one 8 ns step with no input moving, so every configuration now runs at reltol 1e-4. The later figures above are from the pixel as it now stands.

## Runs not made

- The bias start-up was run on the bias schematic with `signoff sim`, because it has no row in signoff/crossings.toml.
- Only the shortest bench of each analog block was run. `linearity`, `pixel_mc`, `supply`, `array` and `array_scan` were not run at any crossing, and no mismatch sample was run there.
- The readout was not run at the crossings. Its logic simulation has no process corner, and its flow times its own slow and fast corners.
