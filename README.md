# pucsunspike

pucsunspike is a 4 by 4 array of self-resetting spiking pixels for the digital sun sensor of a spacecraft attitude system, on SKY130 1.8 V devices. Each photodiode works in the photovoltaic region: its anode (`pd`) is reset to ground and charged by the photocurrent towards its open-circuit voltage, so the diode is never reverse biased. A comparator fires when `pd` crosses VTH, the pixel resets itself, and a self-timed request pulls its row and column lines low. A clocked address-event readout samples the eight lines at 10 MHz and emits the 4-bit address of each spike that it sees alone. A lit pixel spikes at about Iph / (Cpd VTH), some 115 kHz at 1 nA and VTH 0.25 V.

```
            vth   reset                      vdd  vbp_pu
             |      |                         |     |
   +---------v------v---------------------+  8 PMOS pull-ups
   | pixel_array (4 x 4 pixel)            |--row_n[3:0]--+
   |  pd -> comparator -> spike -> NOR -> reset nfet     +--> readout (SV) --> event_valid,
   |                       \-> one-shot -> row/col pull-downs  clk 10 MHz       event_addr[3:0],
   +---------^---------------------------+--col_n[3:0]--+    rst_n             collisions[7:0]
             | vbp, vbn_s, vbp_s, vbn_w
        +----+----+
        |  bias   |  beta multiplier, start-up, reference branches
        +---------+
```

## Results

The pixel array is the extracted layout in every bench that instantiates it (`pixel`, `supply`, `powerup`, `array`, `array_scan`, `startup`). The bias cell is simulated from its schematic. The single-pixel benches (`linearity`, `pixel_mc`, `model`) run the schematic pixel, written as its drawn fingers, with the extracted wiring capacitance of every net and the couplings over 1 fF as bench capacitors. The `model` bench fits the Verilog-A pixel model from that pixel's block benches at each corner and compares the two. The readout is judged by its self-checking bench and reset test in Icarus and by the stock OpenROAD flow on sky130hd. Every figure below is from the `signoff run` inside `.ci/run` on a fresh clone of this tree at commit 882cce3, with an empty HOME, which passed in 15 min 23 s wall (5,845 s user CPU) on 8 cores. The longest runs were the three `array` runs, 352 s to 369 s each, and no run took over 10 minutes. The datasheet (doc/datasheet.md) gives the same figures with minimum, typical and maximum, the curves and a noise estimate.

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| spike rate at 1 nA, VTH 0.25 V (kHz, extracted) | at least 90 | 106.9 | 106.4 | 107.2 |
| threshold crossing to request edge (us, extracted) | at most 0.5 | 0.420 | 0.488 | 0.341 |
| request low time at 1 nA, 100 pA and 10 pA, 7 fF a line beyond the array (ns, extracted) | 250 to 1000 | 528 to 608 | 567 to 654 | 467 to 553 |
| resets without one request, or requests without a reset (extracted) | 0 | 0 | 0 | 0 |
| `pd` after reset (mV, extracted) | budget -60 | -9.2 | -12.8 | -6.3 |
| rate per unit current at 10 pA over 100 pA | 0.8 to 1.2 | 0.986 | 0.987 | 0.868 |
| rate per unit current at 1 nA over 100 pA | 0.8 to 1.2 | 0.946 | 0.941 | 0.962 |
| relative sigma of the 1 nA rate, 30 samples | at most 0.03 | 0.0207 | 0.0206 | 0.0207 |
| relative sigma of the 10 pA rate, 30 samples (stretch) | at most 0.12 | 0.0225 | 0.0222 | 0.0368 |
| pairing errors in every mismatch sample | 0 | 0 | 0 | 0 |
| array supply at 1.8 V, 27 C, pixels lit at scattered phases, VTH 0.15 V (uA, extracted) | at most 5 | 4.54 | 4.25 | 4.90 |
| the same at VTH 0.25 V (uA, extracted, printed only) | | 3.97 | 3.72 | 4.30 |
| the same with the external reset high (uA, extracted, printed only) | | 2.68 | 2.52 | 2.89 |
| dark lines active from 1 us after the bias is up, 20 us ramp, reset low (extracted) | 0 | 0 | 0 | 0 |
| spot run errors, 500 cycles (extracted) | 0 | 0 | 0 | 0 |
| scan run errors, every pixel in turn (extracted) | 0 | 0 | 0 | 0 |
| bias current error after a 1 ms ramp (%) | at most 5 | 0.017 | 0.028 | 0.017 |
| model against schematic, spike rate at 1 nA (%, model) | at most 10 | 1.86 | 1.60 | 2.29 |

The readout's figures come from runs with no process corner:

| Figure | Limit | Value |
|---|---|---|
| self-checking readout bench, failures of 14 cases | 0 | 0 |
| reset test, clocks with an unknown output | 0 | 0 |
| setup slack at 10 MHz, 5% derate (ns, flow's slow and fast corners) | at least 0 | 9.370, 9.832 |
| hold slack (ns, flow's slow and fast corners) | at least 0 | 0.114, 0.085 |
| routing, antenna and DRC violations after the flow | 0 | 0 |

The flow's slow corner is the ss library at 1.60 V and -40 C and its fast corner the ff library at 1.95 V and 100 C. The setup slack is against a 10 ns bound that the constraints put on the asynchronous request lines and reset into the synchronisers' first stage; the worst path from a register to an output has about 77 ns of slack.

The slow and fast supply figures are at their corners' process and passives, at 1.8 V and 27 C, and the row is judged at VTH 0.15 V, where every pixel fires most often. At ff, 1.62 V, 70 C the request low time is 407.9 ns to 472.2 ns with no pairing error. The spot run reported addresses 5 and 6 four times each and 9 and 10 five times each, with no other address, and counted 1 collision at every corner. In the power-up run the bias came up at 25.4 us, 31.5 us and 19.6 us after the start of a 20 us ramp, and the lit pixel then ran at 106.8 kHz, 106.4 kHz and 107.2 kHz. Every row of the specification is met. The planted faults were each caught: the start-up injector left off (bias_startup), a missing via in the drawn array (pixel_array's LVS), the `vbp_s` reference written at L 20 um (model_agreement, 18.2% at fast, because the pixel then resets more than once a firing), and a collision counter that wraps (readout_bench). Two aims are not met and stand in signoff/pending: the supply was sized for 4.75 uA at fast (5% under the row) and draws 4.90 uA, since each spike of the drawn pixel takes 0.80 pC against the 0.6 pC aimed at (`spike_charge`, with its attempts in doc/design_notes.md), and the request width is sized for 300 ns to 600 ns and reaches 664.7 ns at ff, 1.98 V, 70 C with passives high (four recorded attempts). The two passive crossings (signoff/crossings.toml, request low 461.4 ns to 664.7 ns, bias start-up error at most 0.023%) and the drawn array on its own (signoff/pixel_array.toml, DRC and LVS clean, 106.4 kHz to 107.1 kHz over the three corners) are recorded in doc/crossings.md and below.

## Blocks

| Block | File | Contents |
|---|---|---|
| `comparator` | cells/comparator.spice | PMOS-input five-transistor OTA in weak inversion, `pd` on the diode side, its pair and mirror written as their drawn W 1 um fingers, and a current-starved inverter that trips between about 0.45 V (fast) and 0.7 V (slow) |
| `pixel` | cells/pixel.spice | comparator, a firing latch that alone reads it, NOR with a reset gate driver whose starved sink is switched off while the gate is driven, thick-oxide reset nfet, a request latch with a switched and cascoded ramp, read by an inverter, that sets the request width, and two open-drain request nfets |
| `pixel_array` | cells/pixel_array.spice, layout/pixel_array.py | 16 pixels, pixel (r, c) on `pd{4r+c}`, and two pull-up units on each request line. This is the drawn core |
| `bias` | cells/bias.spice | beta multiplier with K of 8 and an n+ diffusion resistor (res_generic_nd), its units written as W 2 um fingers so that a half unit is one finger of the same bin, start-up, and one diode reference for each bias line, made of the devices that mirror it |
| `sunspike` | cells/sunspike.spice | top level: `pixel_array` and `bias` |
| `readout` | rtl/readout.sv | two-flop synchronisers, the event rule, masking of stuck lines and a saturating collision counter |
| `spiking_pixel` | models/pixel.va | Verilog-A model of one pixel with its photodiode's capacitance and forward diode: a smooth threshold, the comparator's delay as a lag, and latches that hold the reset and the request for their fitted times |

The photodiode is a bench model (benches/photodiode.spice): a current source, 25 fF and a forward diode of 1 aA at 27 C with n of 1, EG of 1.11 eV and XTI of 3.

## Layout

`make layout` runs layout/pixel_array.py, which reads `pixel`, `comparator` and `pixel_array` from the cell files and draws them with klayout.db on the kit's layers. Each pixel has an NMOS row and a PMOS row with a routing channel between them, and every pixel is drawn the same way round. The OTA input pair is interdigitated with dummies in its own n-well tied to its common source, and the NMOS mirror is drawn the same way. In both, the inner device's two fingers share one drain. The comparator's starved inverter is drawn in the channel right above the mirror, so one straight metal 2 line joins the mirror's drain, the inverter's gate and the pair's drain (1.6 fF of wiring on the OTA output). Each row line has a ground line in the outermost free track on both sides, so that a request does not kick the bias lines beside it. The pixel is 94.7 um by 37.0 um and the array with its pull-ups is 399.7 um by 156.0 um (62,354 um2), as printed by `make layout`. The picture below was written by `$PYTHON_EXE layout/pixel_array.py --png doc/pixel_array.png`.

![pixel array](doc/pixel_array.png)

## Running

The project needs ngspice 45, Icarus Verilog, OpenVAF, Magic, Netgen, Yosys, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, KLayout, the SKY130 kit in $PDK_ROOT, Python 3 with numpy, pytest, matplotlib and the klayout module, and `signoff`, the sign-off command, installed on the machine. Only a run whose last line reads SIGNOFF PASS is signed off. Open items are listed in signoff/pending, which `make check` prints at the end.

On a fresh machine, from the project root:

```
make sim        # the whole array at the typical corner, with the reported addresses
.ci/run         # installs what it needs, then runs the tests and signoff (make check)
```

`make sim` runs one bench on one core and prints, once a minute, how many readout clocks the co-simulation has reached and at what simulated time, out of 515 clocks in 51.5 us. The run took 369 s in the CI run above, with every core busy, and 627 s for the same deck earlier on this host beside other work. `make` builds the co-simulated readout and compiles the pixel model with OpenVAF, `make layout` draws the array into build/gds/pixel_array.gds, `make test` runs the measurement tests alone, and `make check` runs them and then `signoff run` on each configuration in signoff/, side by side (the main one on all cores but one, the two small ones on one core each), each into its own log under build/check, which is printed whole once all have ended: the main one (signoff/pucsunspike.toml), the drawn array on its own with DRC and LVS (signoff/pixel_array.toml) and the two passive crossings (signoff/crossings.toml).

Records too long for CI are make targets whose results are committed with their generators:

| Target | Writes | Made from |
|---|---|---|
| `make model` | build/model/pixel_tt.spice and the slow and fast cards | the `model` bench at each corner |
| `make sweeps` | doc/sweeps.md, doc/sweeps.png | the model's rate against photocurrent at VTH 0.15, 0.25 and 0.35 V, with schematic points |
| `make spot` | doc/spot.png and the table in doc/spot.md | a sun spot moved across 16 model pixels through the co-simulated readout |
| `make resolve` | a table for the datasheet | one model pixel lit from 1 nA to 50 nA through the readout |
| `make noise` | figures for the datasheet | three .noise analyses and a charging ramp, at each corner |
| `make spike` | doc/spike.png | the `pixel` bench at tt |
| `make readout-bench`, `make readout-reset`, `make readout-flow` | build/ | the readout's command benches, run alone |
