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

The recorded run used the line that the `model` bench fitted at tt (`make build/model/pixel_tt.spice`, the schematic single pixel with the drawn array's wire loads):

`.model pixel_fit spiking_pixel cpd=3.06838e-14 v_reset=-0.0206119 offset=0.0137901 t_delay=4.19869e-07 t_dead=1.50152e-07 t_width=5.78093e-07`

Each of the 16 model pixels gets its own copy of that line with cpd scaled by 1 + 0.0142 z, where z is drawn from a normal distribution with seed 1 and 0.0142 is the relative sigma of the 1 nA rate on the schematic at tt (`pixel_mc` in the CI run of 7804f06). No other corner was run.

## Results

Run: `make spot`, 11 positions of 180 us (1.981 ms), 136.2 s of ngspice CPU time.

| Step | True centre (row, column) | Centroid (row, column) | Error (px) | Reports | Brightest pixel reports | Unlit pixel reports | Requests | Collisions | Error of requests (px) | Error of currents (px) | Readout shift (px) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 0.25, 0.50 | 0.366, 0.561 | 0.131 | 41 | 13 (address 0) | 0 | 46 | 17 | 0.136 | 0.256 | 0.006 |
| 1 | 0.50, 0.70 | 0.569, 0.745 | 0.082 | 51 | 13 (address 1) | 0 | 52 | 6 | 0.083 | 0.154 | 0.017 |
| 2 | 0.75, 0.90 | 0.827, 0.942 | 0.088 | 52 | 17 (address 5) | 0 | 54 | 9 | 0.065 | 0.089 | 0.037 |
| 3 | 1.00, 1.10 | 0.980, 1.120 | 0.028 | 50 | 17 (address 5) | 1 | 56 | 13 | 0.046 | 0.049 | 0.023 |
| 4 | 1.25, 1.30 | 1.352, 1.315 | 0.103 | 54 | 16 (address 5) | 2 | 58 | 14 | 0.066 | 0.021 | 0.043 |
| 5 | 1.50, 1.50 | 1.537, 1.519 | 0.041 | 54 | 11 (address 5) | 0 | 54 | 4 | 0.041 | 0.000 | 0.000 |
| 6 | 1.75, 1.70 | 1.673, 1.709 | 0.078 | 55 | 16 (address 10) | 1 | 60 | 19 | 0.101 | 0.021 | 0.034 |
| 7 | 2.00, 1.90 | 1.982, 1.818 | 0.084 | 55 | 19 (address 10) | 1 | 59 | 9 | 0.055 | 0.049 | 0.029 |
| 8 | 2.25, 2.10 | 2.154, 2.019 | 0.126 | 52 | 17 (address 10) | 2 | 56 | 9 | 0.110 | 0.089 | 0.018 |
| 9 | 2.50, 2.30 | 2.375, 2.250 | 0.135 | 48 | 13 (address 10) | 0 | 53 | 10 | 0.112 | 0.154 | 0.047 |
| 10 | 2.75, 2.50 | 2.532, 2.426 | 0.230 | 47 | 14 (address 14) | 1 | 47 | 4 | 0.230 | 0.256 | 0.000 |

- Largest error: 0.230 px at step 10, the end of the path.
- rms error over the 11 positions: 0.115 px.
- All 579 reports came from a pixel that had requested in the 1.5 us before. The readout counted 4 to 19 collisions in each window.

The columns are read as follows. Requests are the model pixels' own request pulses in the window, and the error of requests is that of their centroid, which a readout without losses would give. The readout shift is the distance between the centroids of the reports and of the requests. The error of currents is the centroid of the 16 photocurrents, which an ideal counter with unlimited time would give. An unlit pixel is one to which the spot adds less than the 10 pA background. Its reports are real background spikes, since every pixel fires about once in 0.8 ms at 10 pA.

## Why the error is what it is

- Truncation. Near the corners part of the spot falls outside the 4 by 4 array, and the background lights all 16 pixels equally, so the centroid is pulled towards the middle of the array. The error of currents shows this alone: 0.256 px at both ends of the path, 0.154 px one step in, and none at the centre.
- Count quantisation. The window is 170 us. Pixels on the rim of the spot carry 30 pA to 150 pA and fire at most three times in it, and each background pixel fires once or not at all. One report more or less on a pixel two pixels away moves the centroid by about 0.04 px. This takes the error of requests to 0.110 px at step 8, where the currents alone give 0.089 px, and to 0.101 px at step 6, where they give 0.021 px.
- Collisions. The readout counted 4 to 19 collisions in each window, and the reports fell 0 to 5 short of the requests. The readout recovers the later of two overlapping requests, so the loss falls on whichever bright pixel fired first. It moved the centroid by 0.047 px at most.
- Dead time. At 1 nA the 0.5 us of delay and reset is about 6% of the period, so the brightest pixel is weighted slightly below its current. This is small against the terms above.

## Pixels in lock-step without mismatch

The first run gave every model pixel the same card, with stand-in parameters. At step 0 the spot sits at column 0.5, exactly between columns 0 and 1, so pixels 0 and 1 carried 719 pA each and pixels 4 and 5 418 pA each. All 16 pixels leave the external reset at one instant, so each pair fired together in every period, each request pulled two column lines low at once and counted as a collision, and the readout reported two events in the window. The centroid was 1.52 px from the spot. The saved waveforms (`python3 benches/spot.py --inner`) showed `col_n0` and `col_n1` falling together at 12.38 us, 23.92 us, 35.44 us and 46.97 us. The model and the readout behaved as designed, and the bench was the fault: identical pixels stay in step for ever, where silicon's mismatch pulls them apart within a few periods. Each pixel now has its own Cpd, drawn as above, and step 0 gives 41 reports and a 0.131 px error.

## Step cap

The first run, with identical pixels and stand-in parameters, was repeated once with a 2 ns step cap in place of 10 ns (185.7 s of CPU time). Ten positions gave the same table, and at one position one more report came through (50 against 49). The largest and rms errors were unchanged. The recorded run was not repeated with a 2 ns cap.

## Not run

- The slow and fast corners.
- The spot on the transistor array. The `array` bench covers a fixed 2 by 2 spot on the transistors instead.
