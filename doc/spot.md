# Sun spot through the readout

The sun-spot record moves a Gaussian spot across the 4 by 4 array and reads the spikes through the readout, as the sun sensor would. All 16 pixels are the Verilog-A pixel model, and the readout is the RTL co-simulated in ngspice. The centroid of each spot position is taken from the addresses that the readout reports, so it carries the array's truncation, the pixels' count quantisation and the readout's collisions together. Every figure here is from the model, not from the transistors.

![True path and measured centroids](spot.png)

## Bench

`make spot` runs `benches/spot.py`, which writes and runs a plain ngspice deck in build/spot and measures its output. The run is outside CI. It writes build/spot/spot_table.md and doc/spot.png, and the table below is copied from that file.

- Pixel (r, c) sits on `pd{4r+c}` and reports address {r, c}. Pixel centres lie at integer (row, column), so the array spans -0.5 to 3.5 on each axis.
- The spot is a Gaussian of sigma 0.6 pixel, integrated over each pixel's square. It is scaled so that a spot centred on a pixel puts 1 nA on it, the top of the specified photocurrent range, and every pixel also gets a 10 pA background.
- The spot moves in 11 equal steps from (0.25, 0.5) to (2.75, 2.5), 180 us at each position. The photocurrents step in 100 ns between positions.
- Each of the eight request lines has 50 fF and a 10.6 Mohm pull-up to 1.8 V. The resistor passes the real pull-up's 0.17 uA into a line held low and stands in for the PMOS current source. It brings a line to half supply in about 370 ns against 265 ns for the current source, so the lines read low about 0.1 us longer than in the array.
- VTH is 0.25 V through 1 kohm. The external reset holds the pixels until 1 us through 1 kohm, and the readout's rst_n rises at 1.5 us. The pixels then fire at phases of their own wherever their currents differ.
- The 10 MHz clock has 3 ns edges through 100 ohm into 5 fF.
- ngspice runs on one thread with method gear, reltol 1e-4 and a 10 ns step cap. The output is interpolated onto a 10 ns grid, and the reports are read at the falling clock edge, where the readout's outputs are settled.

The centroid of a position is the report-weighted mean of the row and column indices of the reports in its window, which skips the first 10 us after the step. The error is the distance from the true spot centre in pixels.

## Parameters

The recorded run used the model line

`.model pixel_fit spiking_pixel cpd=30f v_reset=-0.01 offset=0.005 t_delay=0.35u t_dead=0.15u t_width=0.5u`

These are stand-in values at tt. The model's fits at tt had not yet been written when this was run, so the run is from no fit, and it must be repeated once `make build/model/pixel_tt.spice` gives the fitted line. No other corner was run.

## Results

Run: `make spot`, 11 positions of 180 us (1.981 ms), 139.5 s of ngspice CPU time (156.8 s for the same tree earlier on the same host).

| Step | True centre (row, column) | Centroid (row, column) | Error (px) | Reports | Brightest pixel reports | Unlit pixel reports | Requests | Collisions | Error of requests (px) | Error of currents (px) | Readout shift (px) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 0.25, 0.50 | 0.500, 2.000 | 1.521 | 2 | 0 (address 0) | 0 | 50 | 23 | 0.143 | 0.256 | 1.445 |
| 1 | 0.50, 0.70 | 0.615, 0.692 | 0.116 | 52 | 13 (address 1) | 0 | 55 | 11 | 0.119 | 0.154 | 0.003 |
| 2 | 0.75, 0.90 | 0.754, 0.930 | 0.030 | 57 | 18 (address 5) | 0 | 59 | 14 | 0.057 | 0.089 | 0.032 |
| 3 | 1.00, 1.10 | 1.138, 1.138 | 0.143 | 58 | 19 (address 5) | 3 | 64 | 14 | 0.123 | 0.049 | 0.034 |
| 4 | 1.25, 1.30 | 1.255, 1.345 | 0.046 | 55 | 16 (address 5) | 1 | 61 | 13 | 0.045 | 0.021 | 0.065 |
| 5 | 1.50, 1.50 | 1.426, 1.525 | 0.078 | 61 | 12 (address 5) | 1 | 63 | 7 | 0.060 | 0.000 | 0.018 |
| 6 | 1.75, 1.70 | 1.696, 1.661 | 0.066 | 56 | 15 (address 10) | 2 | 65 | 12 | 0.040 | 0.021 | 0.042 |
| 7 | 2.00, 1.90 | 1.981, 1.849 | 0.054 | 53 | 19 (address 10) | 0 | 60 | 14 | 0.033 | 0.049 | 0.026 |
| 8 | 2.25, 2.10 | 2.245, 2.061 | 0.039 | 49 | 14 (address 10) | 1 | 59 | 12 | 0.071 | 0.089 | 0.059 |
| 9 | 2.50, 2.30 | 2.327, 2.200 | 0.200 | 55 | 15 (address 10) | 2 | 59 | 8 | 0.165 | 0.154 | 0.035 |
| 10 | 2.75, 2.50 | 2.588, 2.392 | 0.194 | 51 | 14 (address 14) | 1 | 54 | 7 | 0.259 | 0.256 | 0.065 |

- Largest error: 1.521 px at step 0, a failed position (see below).
- rms error over the 11 positions: 0.471 px.
- Over the other ten positions the largest error is 0.200 px (step 9) and the rms 0.114 px.
- All 577 reports came from a pixel that had requested in the 1.5 us before. The readout's collision counter ended at 142, below its saturation at 255.

The columns are read as follows. Requests are the model pixels' own request pulses in the window, and the error of requests is that of their centroid, which a readout without losses would give. The readout shift is the distance between the centroids of the reports and of the requests. The error of currents is the centroid of the 16 photocurrents, which an ideal counter with unlimited time would give. An unlit pixel is one to which the spot adds less than the 10 pA background. Its reports are real background spikes, since every pixel fires about once in 0.8 ms at 10 pA.

## Why the error is what it is

- Truncation. Near the corners part of the spot falls outside the 4 by 4 array, and the background lights all 16 pixels equally, so the centroid is pulled towards the middle of the array. The error of currents shows this alone: 0.256 px at both ends of the path, 0.154 px one step in, and none at the centre.
- Count quantisation. The window is 170 us. Pixels on the rim of the spot carry 30 pA to 150 pA and fire at most three times in it, and each background pixel fires once or not at all. One report more or less on a pixel two pixels away moves the centroid by about 0.04 px. This takes the error of requests to 0.123 px at step 3, where the currents alone give 0.049 px.
- Collisions. The readout counted 7 to 14 collisions in each window, and the reports fell 2 to 10 short of the requests. The readout recovers the later of two overlapping requests, so the loss falls on whichever bright pixel fired first. It moved the centroid by 0.003 px to 0.065 px at every position but step 0.
- Dead time. At 1 nA the 0.5 us of delay and reset is about 6% of the period, so the brightest pixel is weighted slightly below its current. This is small against the terms above.

## Step 0, pixels in lock-step

At step 0 the spot sits at column 0.5, exactly between columns 0 and 1, so pixels 0 and 1 carry 719 pA each and pixels 4 and 5 carry 418 pA each. All 16 pixels leave the external reset at one instant and the model pixels are identical, so each pair fired together in every period. Each of their requests pulled two column lines low at once and counted as a collision, and the readout reported two events in the window (addresses 2 and 6, once each). The centroid, at (0.5, 2.0), is 1.52 px from the spot.

We reran the deck with the request states, `pd` and the eight lines saved (`python3 benches/spot.py --inner`) and read the waveforms. Pixels 0 and 1 requested at 12.38 us, 23.92 us, 35.44 us and 46.97 us, and `col_n0` and `col_n1` fell together at each of those times, both low for 0.88 us. Pixels 4 and 5 did the same every 19.5 us. The model and the readout behaved as designed.

In silicon the mismatch between two pixels would pull such a pair apart. A rate difference of 2% between them, about one sigma of the mismatch at 1 nA, moves the pair apart by about 0.25 us a period, and the readout resolves two requests about 0.3 us apart. The model has no mismatch, so this record can't show that. Later positions with equal currents (steps 1, 5, 9 and 10) were reported normally, because their pixels carried different phases from the position before. The position stays in the path and in the largest and rms error as recorded.

## Step cap

We ran the same deck once with a 2 ns step cap in place of 10 ns (185.7 s of CPU time). Ten positions gave the same table. At step 8 one more report came through (50 against 49), and the centroid moved to (2.220, 2.040), an error of 0.067 px against 0.039 px. The largest and rms errors were unchanged.

## Not run

- The fitted model parameters at tt, and the slow and fast corners.
- Any mismatch between the model pixels.
- The spot on the transistor array. The `array` bench covers a fixed 2 by 2 spot on the transistors instead.
