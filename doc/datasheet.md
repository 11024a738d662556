# pucsunspike datasheet

pucsunspike is a 4 by 4 array of self-resetting spiking pixels on SKY130 1.8 V devices, with its bias cell and a clocked address-event readout, for the digital sun sensor of a spacecraft attitude system. Each photodiode works in the photovoltaic region. Its anode `pd` is reset to ground, and the photocurrent charges it towards the open-circuit voltage, so the diode is never reverse biased and needs no supply of its own. When `pd` crosses VTH the pixel fires once, resets itself and pulls its row and column request lines low for about half a microsecond. The readout samples the eight lines at 10 MHz and emits the address of each request that it sees alone. A lit pixel at 1 nA spikes at about 107 kHz, so a lit region reports within tens of microseconds.

These are engineering notes. Every figure says where it comes from:

- extracted: the drawn `pixel_array` extracted by Magic (capacitance only), with the bias cell as its schematic;
- schematic: the single-pixel schematic, written as its drawn fingers, with the extracted wire capacitance of every net of the drawn pixel as bench capacitors;
- model: the Verilog-A pixel (models/pixel.va) with parameters fitted at the same corner;
- flow: the readout through the stock OpenROAD flow on sky130hd.

Unless a line says otherwise, a figure is from the `signoff run` of CI on a fresh clone at commit 882cce3. The curves, the spike and the records of make targets outside CI say where they come from.

## Ports

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 V to 1.98 V |
| `vth` | analog in | firing threshold on `pd`, 0.15 V to 0.35 V, from a source of about 10 kohm |
| `reset` | in | external reset, active high, holds every `pd` at ground and the pixels silent |
| `pd0` to `pd15` | analog | photodiode anodes, pixel (r, c) on `pd{4r+c}` |
| `row_n0` to `row_n3`, `col_n0` to `col_n3` | out, open drain with on-chip pull-ups | request lines, low while a pixel of that row or column requests. The request low time below holds with 7 fF on each line beyond the array (the readout's input and its route) and grows with that load, because the pull-ups charge the line at a constant current |

The readout (rtl/readout.sv) is synthesised logic beside the array:

| Port | Direction | Description |
|---|---|---|
| `clk` | in | 10 MHz |
| `rst_n` | in | asynchronous reset, released through a two-flop synchroniser. Every request line is low from power-up until the bias is up (up to 11.5 us after the end of a 20 us ramp at slow, extracted, in the `powerup` run), so `rst_n` must be held low until then. A readout released earlier counts those lines as collisions |
| `row_n[3:0]`, `col_n[3:0]` | in | the request lines |
| `event_valid` | out | high for one clock with each address |
| `event_addr[3:0]` | out | `{row[1:0], col[1:0]}` of the pixel that requested alone |
| `collisions[7:0]` | out | saturating count of overlapping requests and masked stuck lines |

## Operating conditions

| Condition | Range |
|---|---|
| supply | 1.62 V to 1.98 V |
| temperature | 0 C to 70 C |
| photocurrent | 10 pA to 1 nA per pixel |
| VTH | 0.15 V to 0.35 V |
| photodiode | 25 fF, forward junction of 1 aA at 27 C (N 1, EG 1.11 eV, XTI 3) |
| clock | 10 MHz |

The corners are tt (1.8 V, 27 C, nominal passives), slow (ss, 1.62 V, 0 C, passives high) and fast (ff, 1.98 V, 70 C, passives low). The supply row is judged at 1.8 V and 27 C at each process corner.

## Operation

After a reset `pd` sits about 10 mV below ground and the photocurrent charges it at Iph / Cpd. A PMOS-input five-transistor OTA in weak inversion compares `pd` with VTH and drives a current-starved inverter. The inverter sets a firing latch, which is the only stage that reads the comparator, so the reset and the request always follow one decision. The latch raises the reset gate through a NOR with the external reset, and `pd` is discharged within nanoseconds by one thick-oxide nfet. The firing also sets a request latch, whose ramp, mirrored from the bias cell, clears the firing latch early and ends the request about half a microsecond later. Two open-drain nfets hold the row and column lines low meanwhile, against two PMOS current-source pull-ups on each line.

The period at 1 nA and VTH 0.25 V is about 9.3 us: about 8.8 us of ramp, 0.4 us from the crossing to the request edge, and 0.15 us of reset. The readout emits an address when two consecutive samples show the same single row and single column low, counts each change into a pattern with two or more rows or columns low as a collision, and masks a line that stays low for more than 20 samples.

## Key parameters

| Parameter | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|
| spike rate at 1 nA, VTH 0.25 V | 106.4 | 106.9 | 107.2 | kHz | extracted |
| threshold crossing to request edge at 1 nA | 0.341 | 0.420 | 0.488 | us | extracted |
| request low time at 1 nA, 100 pA and 10 pA, 7 fF a line beyond the array | 467 | 528 to 608 | 654 | ns | extracted |
| `pd` after reset | -12.8 | -9.2 | -6.3 | mV | extracted |
| rate per unit current at 10 pA over 100 pA | 0.868 | 0.986 | 0.987 | | schematic |
| rate per unit current at 1 nA over 100 pA | 0.941 | 0.946 | 0.962 | | schematic |
| relative sigma of the 1 nA rate, 30 samples | 0.0206 | 0.0207 | 0.0207 | | schematic |
| relative sigma of the 10 pA rate, 30 samples | 0.0222 | 0.0225 | 0.0368 | | schematic |
| array supply, 16 pixels at 1 nA at scattered phases, 1.8 V, 27 C, VTH 0.15 V | 4.25 | 4.54 | 4.90 | uA | extracted |
| the same at VTH 0.25 V | 3.72 | 3.97 | 4.30 | uA | extracted |
| the same with the external reset high | 2.52 | 2.68 | 2.89 | uA | extracted |
| bias current error after a 1 ms supply ramp | | 0.017 | 0.028 | % | schematic bias, extracted array |
| model rate against transistors at 1 nA | 1.60 | 1.86 | 2.29 | % | model and schematic |
| period jitter at 1 nA, estimate | 0.50 | 0.50 | 0.50 | % rms | schematic, .noise |
| period jitter at 10 pA, estimate | 0.65 | 0.66 | 0.66 | % rms | schematic, .noise |
| readout setup slack at 10 MHz, 5% derate | 9.370 | | 9.832 | ns | flow |
| readout hold slack, 5% derate | 0.085 | | 0.114 | ns | flow |
| sun spot centroid error over an 11-step path, largest and rms | | 0.230, 0.115 | | pixel | model, `make spot` |
| highest photocurrent whose events are all reported | | 10 | | nA | model, `make resolve` |
| pixel | | 94.7 x 37.0 | | um | layout |
| array with its pull-ups | | 399.7 x 156.0 | | um | layout |

The min and max columns are over tt, slow and fast. The flow's two columns are its own corners, the ss library at 1.60 V and -40 C and the ff library at 1.95 V and 100 C, both outside the operating range. The jitter, spot and resolution rows are from make targets outside CI (below). They and the rate sweeps were made at fda0b09, before the bias core's resistor became n+ diffusion, and were not rerun since. The spike rate misses the specification's 120 kHz stretch aim at every corner.

The supply row is judged at VTH 0.15 V, where every pixel fires most often. It was sized for 4.75 uA at fast and draws 4.90 uA, since each spike of the drawn pixel takes 0.80 pC against the 0.6 pC aimed at; the aim stands in signoff/pending (`spike_charge`). The request low time is sized for 300 ns to 600 ns and reaches 654 ns at the slow corner. It meets the specification's 250 ns to 1 us and stands as an open aim in signoff/pending after four recorded attempts. At ff, 1.62 V and 70 C the request low time is 407.9 ns to 472.2 ns (extracted), and at the two passive crossings it is 461.4 ns to 664.7 ns (doc/crossings.md, extracted).

## Curves

Rate against photocurrent at the three thresholds, from the model at tt, with schematic points. The table and the command that made it are in doc/sweeps.md.

![rate against photocurrent](sweeps.png)

One spike of pixel 5 in the extracted array at tt, 1 nA and VTH 0.25 V: `pd` (scaled by 4), the reset gate and the row line. The reset gate rises with the request edge, holds `pd` at ground, and falls from 90% to 10% of the supply over about 107 ns through its starved sink, so that the reset channel's charge drains to ground. The row line rises at the pull-ups' constant current. Made by `make spike` (a `signoff sim` of the pixel bench at tt and plots/spike.py) at 882cce3.

![one spike](spike.png)

The drawn array, written by `$PYTHON_EXE layout/pixel_array.py --png doc/pixel_array.png`. Each pixel has an NMOS row and a PMOS row with a routing channel between them. The photodiode is a bench model, so each pixel has a `pd` pin on metal where the diode would join.

![pixel array](pixel_array.png)

## Sun spot through the readout

All 16 pixels are the Verilog-A model with the card fitted at tt, each with its own Cpd drawn at the 1 nA rate's mismatch, and the readout is the RTL co-simulated in ngspice. A Gaussian spot of sigma 0.6 pixel, 1 nA on the pixel under its centre, on a 10 pA background, moves in 11 steps of 180 us across the array (`make spot`, doc/spot.md). The centroid of the reported addresses is 0.230 pixel from the spot at most and 0.115 pixel rms. Most of the error is the array's truncation of the spot at the ends of the path, where the background pulls the centroid inwards. The readout's collisions moved the centroid by 0.047 pixel at most.

![sun spot](spot.png)

With one pixel lit on the dark array, the readout reported every request up to 10 nA, 18 of 51 at 20 nA and none at 50 nA, where the request line no longer goes idle between requests and the readout masks it as stuck (`make resolve`, model at tt, 60 us at each current). Within the specified 1 nA the array has a factor of ten in hand.

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the period jitter below is an estimate from three .noise analyses of the schematic (benches/noise.sp, `make noise`), combined in benches/noise_post.py:

- the current noise into `pd` while it ramps, with the photocurrent made by a reverse-biased junction of the same saturation current so that it carries its shot noise (a current source carries none);
- the reset noise left on `pd` as the reset opens, with the reset nfet's gate in weak inversion, integrated over 1 Hz to 100 GHz;
- the comparator's input-referred noise with both inputs at VTH, integrated from the inverse of the ramp time to 1.25 MHz, since the crossing is decided within about 0.4 us.

A fourth part of the deck charges the same node from ground at 1 nA in a transient, which gives the capacitance that the ramp sees (from 50 mV to 150 mV) and that the crossing sees (from 230 mV to 270 mV). The charge noise over the ramp and the two voltage errors at the crossing add in quadrature. `pd` swings 0.26 V in each period.

| Figure | tt | slow | fast |
|---|---|---|---|
| capacitance on `pd` during the ramp (fF) | 31.0 | 30.8 | 31.4 |
| capacitance on `pd` as it crosses VTH (fF) | 34.1 | 34.3 | 34.2 |
| current noise into `pd` at 1 nA (fA/rtHz) | 17.98 | 17.98 | 17.98 |
| current noise into `pd` at 10 pA (fA/rtHz) | 2.47 | 2.44 | 2.44 |
| reset noise (uV rms) | 436 | 411 | 459 |
| comparator noise in its band at 1 nA (uV rms) | 282 | 287 | 280 |
| comparator noise in its band at 10 pA (uV rms) | 304 | 309 | 302 |
| period jitter at 1 nA, shot noise alone (% rms) | 0.448 | 0.449 | 0.445 |
| period jitter at 1 nA (% rms, ns rms) | 0.50, 40.2 | 0.50, 39.9 | 0.50, 40.7 |
| period jitter at 10 pA (% rms, us rms) | 0.66, 5.3 | 0.65, 5.2 | 0.65, 5.3 |

At 1 nA the shot noise of the photocurrent sets the jitter: a ramp of about 8 fC holds some 50,000 electrons, whose count varies by 0.45%. The reset noise is about a fifth above kT/C on 31 fF (0.37 mV at 27 C), and we did not trace the excess. The comparator adds 0.28 mV to 0.31 mV. At 10 pA the current noise is 1.4 times the photocurrent's own shot noise, from the other devices on `pd`. The ramp capacitance agrees with the `model` bench's fit from the same slope (30.7 fF at tt). Either way the jitter is far below the 3% mismatch row, so mismatch, not noise, sets the spread of rates between pixels.

## Changes from the published pixel

The pixel follows the octopus pixel of Design of a hybrid pixel for a digital sun sensor (section 3.2.3), carried from a 0.18 um process to SKY130 1.8 V devices. That work gives about 123 kHz at 1 nA and VTH 0.25 V, and 114 kHz to 127.5 kHz over its corners, which are context here and not limits. Each change below was forced by a simulation of this design.

- Reset sizing against hot leakage at the dark end. The published pixel resets `pd` through a thin-oxide nfet with a NOR of external reset and spike. Here the reset is one thick-oxide nfet_g5v0d10v5 of W 0.42 um and L 2 um. At its minimum L of 0.5 um it leaks about 10 pA at ff and 70 C in the kit's model, and a 10 pA pixel never fired there (linearity bench at the fast corner, design notes "A 10 pA pixel never fired at the fast corner"). The longer channel holds more charge, and with a fast gate fall `pd` restarted 45 mV to 49 mV below ground (pixel bench, design notes "A 10 pA pixel never fired at the fast corner"). The reset gate now falls through a starved sink over about 110 ns, so the charge drains to ground and `pd` restarts 9.9 mV below ground at tt.
- Comparator bias at the fast end. The published pixel sets the comparator's bias voltage by hand between 0.35 V and 0.55 V, higher light needing more current so that the comparator's delay does not limit the rate. Here a beta multiplier mirrors a fixed tail of about 145 nA at tt into each OTA, sized for the 1 nA delay at the slow corner, where the delay was 0.554 us with a 90 nA tail (pixel bench at slow, design notes "Delay over 0.5 us at the slow corner"). The tails are two thirds of the array supply, so they are trimmed to the delay row and no further (design notes "Supply current with scattered phases"). The core's resistor is n+ diffusion rather than high-resistance poly. The poly's corner spread of 14% moved the tails with it, so the fast corner carried 17% more tail current than tt and drew 4.96 uA against the 4.75 uA that the supply is sized for. The diffusion spreads by 10% and its temperature coefficient offsets part of UT at 0 C, so the slow corner keeps its tails and the fast corner draws 4.61 uA (supply bench, design notes "The tail current followed the bias resistor's corner").
- SKY130 junction and wire loads. The first drawing put 18.5 fF on the OTA output and 7.2 fF on `pd`, and the extracted array gave 87.5 kHz and 0.83 us of delay at tt (design notes "The drawn array's wiring loads"). The starved inverter is now drawn right above the mirror on one straight metal 2 line (1.65 fF of wiring on the OTA output), and the pair and mirror share their inner drains. Every device carries its junction areas, and the single-pixel benches carry the drawn wiring of every net (design notes "Comparator delay on the drawn array", "The single-pixel bench against the drawn pixel").
- The regenerative firing stage. In the first cut the one-shot and the reset inverter each read the slowly moving output of the starved inverter through their own thresholds. At 10 pA, where `pd` crosses VTH at about 0.37 mV/us, the two paths split: at slow the reset fired while the request was 225 ns or none, and at ff, 1.62 V and 70 C one reset came with two requests (pixel_mc at slow, design notes "The firing decision split at 10 pA"). One firing latch now takes the decision, and the reset and the request follow it. Every mismatch sample at every corner pairs one request with each reset.
- Pull-ups as current sources mirrored from the bias cell, two on each line, where the published array uses pull-ups on its request lines (Experimental characterisation of sun sensor prototypes for space navigation, section 3.2.1). Their current sets how fast a line rises after a request, and it is a quarter of the array's charge per spike (design notes "Charge drawn per spike").

## Not covered

- The photodiode is a bench model. No photodiode window is drawn, so the pitch is 2.5 times the published 18 um cluster's (design review R25).
- The layout script places and routes by fixed tables; a size change still moves wiring that the single-pixel bench's loads must follow (design review R24).
- The noise figures are estimates from .noise, not from a transient with noise sources.
- Latch-up distance of the channel inverter's nfet is not checked by sign-off.
