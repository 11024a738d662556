# Crossings

The pixel's request width is a ramp current into a MOS gate capacitance. The ramp current is mirrored from `vbn_w` and so follows the bias cell's diffusion resistor, while the comparator, the latches and the request pull-downs follow the transistors. The three sign-off corners move resistors and transistors the same way, so we also run the shortest bench of each analog block at three crossings where they oppose each other or where the supply is low at the fast corner.

| Crossing | Process | Supply | Temperature | Resistors, capacitors | Where it is defined |
|---|---|---|---|---|---|
| slow, cold, passives fast | ss | 1.62 V | 0 C | low | corner `slow_cold_passives_fast` in signoff/crossings.toml |
| fast, hot, low supply | ff | 1.62 V | 70 C | low | corner `fast` of signoff/pucsunspike.toml with `--at vdd=1.62 --at temp=70` |
| fast, hot, passives slow | ff | 1.98 V | 70 C | high | corner `fast_hot_passives_slow` in signoff/crossings.toml |

The two passive crossings can't be reached with `at`, which varies only supply, temperature and parameters, so they are corners of their own configuration. It holds the `pixel` bench with two rows, request_low (`pixel.req_low_ns`, 250 ns to 1000 ns) and pairing (`pixel.pairing_errors`, at most 0), and the `startup` bench with the bias_startup row (`startup.iref_error_pct`, at most 5%). The fast, hot, low-supply crossing shares the fast corner's passives and is kept as rows of the main configuration.

The pixel figures are from the extracted array, the bias figures from the bias cell's schematic with the extracted array as its load.

## Results

Every figure here is from the CI run of commit 882cce3 on a fresh clone (`signoff run signoff/crossings.toml`, which ended SIGNOFF PASS, and the rows with `at` of `signoff run signoff/pucsunspike.toml`).

### Pixel (`pixel` bench)

Pixel 5 is lit at 1 nA, pixel 10 at 100 pA and pixel 15 at 10 pA, each starting 20 mV below VTH.

| Figure | Unit | slow, cold, passives fast | fast, hot, low supply | fast, hot, passives slow |
|---|---|---|---|---|
| pixel.rate_khz | kHz | 106.9 | 107.2 | 106.9 |
| pixel.delay_us | us | 0.426 | 0.367 | 0.391 |
| pixel.pd_reset_mv | mV | -15.0 | -10.3 | -4.6 |
| pixel.req_low_ns, least and greatest | ns | 461.4 and 531.6 | 407.9 and 472.2 | 578.9 and 664.7 |
| pixel.pairing_errors | | 0 | 0 | 0 |

Both rows are met at every crossing. The longest request, 664.7 ns at fast, hot, passives slow, is above the 600 ns that the width is sized for, as is the slow corner's 654.4 ns (see signoff/pending). The bias core's diffusion resistor carries 12% less current there than the poly did, which lengthened it from 625.6 ns.

### Bias (`startup` bench)

| Figure | Unit | slow, cold, passives fast | fast, hot, passives slow |
|---|---|---|---|
| startup.iref_error_pct | % | 0.0225 | 0.0209 |
| startup.tail_na | nA | 152.6 | 144.1 |

The bias start-up at fast, hot, low supply was last run before the bias cell's units became W 2 um fingers and before its resistor became diffusion, and gave 0.0066% (`signoff sim signoff/pucsunspike.toml startup --corner fast --at vdd=1.62 --at temp=70`). It was not rerun.

## Mended at a crossing

### Request held for 9 us at slow, cold, passives fast

The first run of this crossing missed both rows. The 1 nA pixel reset every 8.7 us, but two of its requests stayed low for 8992 ns, until after the following reset, and the resets in between had no request of their own (8 pairing errors).

With the inner nodes of pixel 5 saved, the waveforms showed the request latch left at its balance point (`busy` 0.763 V, `busy_n` 0.760 V). The clear on `end` removed itself through the latch's own output. Once `busy_n` began to rise, `ramp_en` fell, the precharge pulled `timing` up within a nanosecond and `end` fell before the latch had completed its swing. With a 1 ns step limit the same deck passed, so the fault was a race that the bench's 20 ns steps exposed.

The precharge is now starved at 20 nA from `vbp_s`, so `end` stays high for about 100 ns after the latch starts to flip, and the latch always completes. At the default reltol a 10 pA run at ff, 1.98 V, 70 C also flipped the latch within one 8 ns step with no input moving, so every configuration now runs at reltol 1e-4. The later figures above are from the pixel as it now stands.

## Runs not made

- The bias start-up at fast, hot, low supply was not rerun on the present bias cell.
- Only the shortest bench of each analog block was run. `linearity`, `pixel_mc`, `supply`, `powerup`, `array` and `array_scan` were not run at any crossing, and no mismatch sample was run there.
- The readout was not run at the crossings. Its logic simulation has no process corner, and its flow times its own slow and fast corners.
