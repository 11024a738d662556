# Crossings

The pixel's request width is a ramp current into a MOS gate capacitance. The ramp current is mirrored from `vbn_w` and so follows the bias cell's poly resistor, while the comparator, the latches and the request pull-downs follow the transistors. The three sign-off corners move resistors and transistors the same way, so we also run the shortest bench of each analog block at three crossings where they oppose each other or where the supply is low at the fast corner.

| Crossing | Process | Supply | Temperature | Resistors, capacitors | Where it is defined |
|---|---|---|---|---|---|
| slow, cold, passives fast | ss | 1.62 V | 0 C | low | corner `slow_cold_passives_fast` in signoff/crossings.toml |
| fast, hot, low supply | ff | 1.62 V | 70 C | low | corner `fast` of signoff/pucsunspike.toml with `--at vdd=1.62 --at temp=70` |
| fast, hot, passives slow | ff | 1.98 V | 70 C | high | corner `fast_hot_passives_slow` in signoff/crossings.toml |

The two passive crossings can't be reached with `at`, which varies only supply, temperature and parameters, so they are corners of their own configuration. It holds the `pixel` bench with two rows, request_low (`pixel.req_low_ns`, 250 ns to 1000 ns) and pairing (`pixel.pairing_errors`, at most 0), and the `startup` bench for `signoff sim`. The fast, hot, low-supply crossing shares the fast corner's passives and is kept as rows of the main configuration.

All figures are from the schematic with estimated wire loads. Each pixel run takes about two minutes on one core.

## Results

### Pixel (`pixel` bench)

Pixel 5 is lit at 1 nA, pixel 10 at 100 pA and pixel 15 at 10 pA, each starting 20 mV below VTH. The figures are from the pixel with the starved ramp precharge, after the mend described below.

| Figure | Unit | slow, cold, passives fast | fast, hot, low supply | fast, hot, passives slow |
|---|---|---|---|---|
| pixel.rate_khz | kHz | 113.5 | 113.7 | 114.6 |
| pixel.delay_us | us | 0.2887 | 0.2289 | 0.2555 |
| pixel.pd_reset_mv | mV | -30.68 | -29.74 | -24.16 |
| pixel.req_low_1n_ns | ns | 343.8 | 337 | 585.6 |
| pixel.req_low_100p_ns | ns | 348.8 | 336.8 | 589.3 |
| pixel.req_low_10p_ns | ns | 353.4 | 338 | 590.7 |
| pixel.req_low_ns, least and greatest | ns | 343.8 and 356.8 | 336.8 and 343 | 585.6 and 593.3 |
| pixel.pairing_errors | | 0 | 0 | 0 |

The request width stays inside the 300 ns to 600 ns that it is sized for at every crossing. It moves by a factor of 1.73 between the two passive crossings, because the ramp current follows the poly resistor while the trip point of the end stage follows the supply.

### Bias (`startup` bench)

These were run on the pixel before the mend. The bias cell did not change, and the pixels only load its lines with the external reset held.

| Figure | Unit | slow, cold, passives fast | fast, hot, low supply | fast, hot, passives slow |
|---|---|---|---|---|
| startup.iref_error_pct | % | 0 | 0 | 0 |
| startup.tail_na | nA | 189.37 | 224.03 | 182.98 |

### Commands

Every command was run from the project root. The passive crossings of the pixel come from `signoff run signoff/crossings.toml`, which ended SIGNOFF PASS.

| Block | Crossing | Command |
|---|---|---|
| pixel, pixel_array | slow, cold, passives fast | `signoff run signoff/crossings.toml` |
| pixel, pixel_array | fast, hot, low supply | `signoff sim signoff/pucsunspike.toml pixel --corner fast --at vdd=1.62 --at temp=70` |
| pixel, pixel_array | fast, hot, passives slow | `signoff run signoff/crossings.toml` |
| bias | slow, cold, passives fast | `signoff sim signoff/crossings.toml startup --corner slow_cold_passives_fast` |
| bias | fast, hot, low supply | `signoff sim signoff/pucsunspike.toml startup --corner fast --at vdd=1.62 --at temp=70` |
| bias | fast, hot, passives slow | `signoff sim signoff/crossings.toml startup --corner fast_hot_passives_slow` |

## Mended at a crossing

### Request held for 9 us at slow, cold, passives fast

The first run of this crossing missed both rows. The 1 nA pixel reset every 8.7 us, but two of its requests stayed low for 8992 ns, until after the following reset, and the resets in between had no request of their own (8 pairing errors).

With the inner nodes of pixel 5 saved, the waveforms showed the request latch left at its balance point (`busy` 0.763 V, `busy_n` 0.760 V). The clear on `end` removed itself through the latch's own output. Once `busy_n` began to rise, `ramp_en` fell, the precharge pulled `timing` up within a nanosecond and `end` fell before the latch had completed its swing. With a 1 ns step limit the same deck passed, so the fault was a race that the bench's 20 ns steps exposed.

The precharge is now starved at 20 nA from `vbp_s`, so `end` stays high for about 100 ns after the latch starts to flip, and the latch always completes. At the default reltol a 10 pA run at ff, 1.98 V, 70 C also flipped the latch within one 8 ns step with no input moving, so every configuration now runs at reltol 1e-4. The table above is from the mended pixel at 20 ns steps.

## Runs not made

- The crossings were run on the schematic only. No extracted run exists, because the array is not drawn.
- Only the shortest bench of each analog block was run. `linearity`, `pixel_mc`, `supply`, `array` and `array_scan` were not run at any crossing, and no mismatch sample was run there.
- The readout was not run at the crossings. Its logic simulation has no process corner, and its flow times its own slow and fast corners.
- The bias start-up has no row in signoff/crossings.toml, so `signoff run` does not run it there. Its figures above are from `signoff sim`.
