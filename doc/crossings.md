# Crossings

The pixel's request width is a ramp current into a MOS gate capacitance. The ramp current is mirrored from `vbn_w` and so follows the bias cell's poly resistor, while the comparator, the latches and the request pull-downs follow the transistors. The three sign-off corners move resistors and transistors the same way, so we also run the shortest bench of each analog block at three crossings where they oppose each other or where the supply is low at the fast corner.

| Crossing | Process | Supply | Temperature | Resistors, capacitors | Where it is defined |
|---|---|---|---|---|---|
| slow, cold, passives fast | ss | 1.62 V | 0 C | low | corner `slow_cold_passives_fast` in signoff/crossings.toml |
| fast, hot, low supply | ff | 1.62 V | 70 C | low | corner `fast` of signoff/pucsunspike.toml with `--at vdd=1.62 --at temp=70` |
| fast, hot, passives slow | ff | 1.98 V | 70 C | high | corner `fast_hot_passives_slow` in signoff/crossings.toml |

The two passive crossings can't be reached with `at`, which varies only supply, temperature and parameters, so they are corners of their own configuration. It holds the `pixel` bench with two rows, request_low (`pixel.req_low_ns`, 250 ns to 1000 ns) and pairing (`pixel.pairing_errors`, at most 0), and the `startup` bench for `signoff sim`. The fast, hot, low-supply crossing shares the fast corner's passives and is kept as rows of the main configuration.

All figures are from the schematic with estimated wire loads. The array is not drawn yet, so none is extracted. Each run takes under a minute on one core.

## Results

### Pixel (`pixel` bench)

Pixel 5 is lit at 1 nA, pixel 10 at 100 pA and pixel 15 at 10 pA, each starting 20 mV below VTH.

| Figure | Unit | slow, cold, passives fast | fast, hot, low supply | fast, hot, passives slow |
|---|---|---|---|---|
| pixel.rate_khz | kHz | 76.68 (see below) | 115.7 | 115.4 |
| pixel.delay_us | us | 8.939 (see below) | 0.2214 | 0.2528 |
| pixel.pd_reset_mv | mV | -29.33 | -27.5 | -25.13 |
| pixel.req_low_1n_ns | ns | 307.4 | 324.2 | 594.8 |
| pixel.req_low_100p_ns | ns | 310.8 | 326.1 | 601.7 |
| pixel.req_low_10p_ns | ns | 321 | 333.7 | 612.9 |
| pixel.req_low_ns, least and greatest | ns | 307.4 and 8992 | 324.2 and 333.7 | 594.8 and 614.8 |
| pixel.pairing_errors | | 8 | 0 | 0 |

### Bias (`startup` bench)

| Figure | Unit | slow, cold, passives fast | fast, hot, low supply | fast, hot, passives slow |
|---|---|---|---|---|
| startup.iref_error_pct | % | 0 | 0 | 0 |
| startup.tail_na | nA | 189.37 | 224.03 | 182.98 |

### Commands

Every command was run from the project root.

| Block | Crossing | Command |
|---|---|---|
| pixel, pixel_array | slow, cold, passives fast | `signoff sim -j 1 --out build/cross/pixel_scpf signoff/crossings.toml pixel --corner slow_cold_passives_fast` |
| pixel, pixel_array | fast, hot, low supply | `signoff sim -j 1 --out build/cross/pixel_ffl signoff/pucsunspike.toml pixel --corner fast --at vdd=1.62 --at temp=70` |
| pixel, pixel_array | fast, hot, passives slow | `signoff sim -j 1 --out build/cross/pixel_fhps signoff/crossings.toml pixel --corner fast_hot_passives_slow` |
| bias | slow, cold, passives fast | `signoff sim -j 1 --out build/cross/startup_scpf signoff/crossings.toml startup --corner slow_cold_passives_fast` |
| bias | fast, hot, low supply | `signoff sim -j 1 --out build/cross/startup_ffl signoff/pucsunspike.toml startup --corner fast --at vdd=1.62 --at temp=70` |
| bias | fast, hot, passives slow | `signoff sim -j 1 --out build/cross/startup_fhps signoff/crossings.toml startup --corner fast_hot_passives_slow` |

`signoff run -j 2 -v signoff/crossings.toml` gave the same pixel figures at both passive crossings and the verdict SIGNOFF FAIL, with both rows missed at `slow_cold_passives_fast` and met at `fast_hot_passives_slow`.

## Misses

### Request held for 9 us at slow, cold, passives fast

Both rows miss at this crossing. The 1 nA pixel resets every 8.66 us to 8.75 us (reset gate rising at 0.965, 9.719, 18.385, 27.045 and 35.711 us), but its request lines fall only at 0.965, 9.719 and 27.045 us. The first request is 307 ns wide. The second and the fourth stay low until about 0.33 us after the following reset, 8992 ns in all, and the resets at 18.385 us and 35.711 us have no request of their own. This gives the 8 pairing errors (four on each line). The rate and the delay are read from the falls of the request line, so they are wrong here as well. The reset gate gives about 115 kHz.

We reran the deck that signoff wrote, outside the tree, with the inner nodes of pixel 5 saved:

- At 9.966 us `timing` has fallen to 0.66 V and `end` has risen to 0.27 V, with `busy` still at 1.62 V.
- One time step of 8.8 ns later (9.975 us) the request latch sits at `busy` 0.72 V and `busy_n` 0.79 V. By 10.0 us it has settled at `busy` 0.763 V and `busy_n` 0.760 V.
- `ramp_en` rests at 0.90 V, so the ramp's precharge and sink both conduct. `timing` stays at 1.50 V, which holds `end` at 0 V, and nothing clears the latch until the next spike sets it at 18.38 us.
- The 100 pA and 10 pA pixels fire once each at this crossing and their requests end normally (310.8 ns and 321 ns).

The same deck with the largest time step cut from 20 ns to 1 ns, run to 12 us, ends the second request normally (9.793 us to 10.118 us, 325 ns). We take the fault to be a race in the request latch. The clear on `end` removes itself through the latch's own output: once `busy_n` rises, `ramp_en` falls, the ramp precharges `timing` and `end` is pulled back down within about 1 ns. A latch that has not completed its swing by then is left near its balance point, and Gear integration with 20 ns steps damps the regeneration that should take it off that point. A clear that lasts until `busy_n` has completed its swing would remove the race, and a step limit that resolves the latch would show it in the bench. The rows stay as they are.

The whole 140 us run with the 1 ns limit meets both rows at this crossing, at a cost of 21 minutes on one core against under one. It was made outside signoff, from the deck that `signoff sim` wrote with `tran 2n 140u 0 1n` in place of `tran 2n 140u 0 20n`, then read with `python3 benches/pixel_post.py` and `SIGNOFF_DIR` set to its folder.

| Figure | Unit | 20 ns limit (bench) | 1 ns limit |
|---|---|---|---|
| pixel.rate_khz | kHz | 76.68 | 113.5 |
| pixel.delay_us | us | 8.939 | 0.2876 |
| pixel.pd_reset_mv | mV | -29.33 | -30.59 |
| pixel.req_low_ns, least and greatest | ns | 307.4 and 8992 | 325.5 and 325.8 |
| pixel.pairing_errors | | 8 | 0 |

The widths also move by up to 6% with the step limit, so the 20 ns figures of the other crossings carry that much uncertainty.

### Request width above the 600 ns aim at fast, hot, passives slow

Both rows are met at this crossing, but the greatest request is 614.8 ns (10 pA), above the 300 ns to 600 ns that the request width is sized for. Between the two passive crossings the width moves by a factor of 2.0 (307.4 ns to 614.8 ns). That is about the spread expected from the resistor and a MIM capacitor together (1.8 to 2), so the MOS gate capacitance has not narrowed it at these two crossings.

## Runs not made

- The crossings were run on the schematic only. No extracted run exists, because the array is not drawn.
- Only the shortest bench of each analog block was run. `linearity`, `pixel_mc`, `supply`, `array` and `array_scan` were not run at any crossing, and no mismatch sample was run there.
- The readout was not run at the crossings. Its logic simulation has no process corner, and its flow times its own slow and fast corners.
- The bias start-up has no row in signoff/crossings.toml, so `signoff run` does not run it there. Its figures above are from `signoff sim`.
