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

The pixel array is the extracted layout in every bench that instantiates it (`pixel`, `supply`, `array`, `array_scan`, `startup`). The bias cell is simulated from its schematic. The single-pixel benches (`linearity`, `pixel_mc`) run the schematic pixel with the extracted wiring capacitance of its nets as bench capacitors. Every figure below is from the `signoff run` inside `.ci/run` on a fresh clone of this tree, which passed in 37 min 42 s wall (11,713 s CPU) on 8 cores.

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| spike rate at 1 nA, VTH 0.25 V (kHz, extracted) | at least 90 | 107.8 | 107.2 | 108.0 |
| threshold crossing to request edge (us, extracted) | at most 0.5 | 0.380 | 0.467 | 0.287 |
| request low time at 1 nA, 100 pA and 10 pA (ns, extracted) | 250 to 1000 | 442 to 511 | 530 to 603 | 346 to 408 |
| resets without one request, or requests without a reset (extracted) | 0 | 0 | 0 | 0 |
| `pd` after reset (mV, extracted) | budget -60 | -8.2 | -10.3 | -7.1 |
| rate per unit current at 10 pA over 100 pA | 0.8 to 1.2 | 0.984 | 0.988 | 0.867 |
| rate per unit current at 1 nA over 100 pA | 0.8 to 1.2 | 0.953 | 0.946 | 0.971 |
| relative sigma of the 1 nA rate, 30 samples | at most 0.03 | 0.0163 | 0.0160 | 0.0167 |
| relative sigma of the 10 pA rate, 30 samples (stretch) | at most 0.12 | 0.0189 | 0.0188 | 0.0344 |
| pairing errors in every mismatch sample | 0 | 0 | 0 | 0 |
| array supply at 1.8 V, 27 C, by process (uA, extracted) | at most 5 | 4.04 | 3.61 | 4.70 |
| spot run errors, 500 cycles (extracted) | 0 | 0 | 0 | 0 |
| scan run errors, every pixel in turn (extracted) | 0 | 0 | 0 | 0 |
| bias current error after a 1 ms ramp (%) | at most 5 | 0.007 | 0.016 | 0.007 |

At ff, 1.62 V, 70 C the request low time is 301.6 ns to 348.8 ns with no pairing error. The spot run reported addresses 5 and 6 four times each and 9 and 10 five times each, with no other address, at every corner; it counted 1 collision at tt, 2 at slow and none at fast. Every row of the built parts is met. The request width is sized for 300 ns to 600 ns, and at the slow corner the 10 pA pixel's row line stays low for 603.0 ns, so that aim stands in signoff/pending after three recorded attempts. The two passive crossings (signoff/crossings.toml, 394.7 ns to 545.7 ns) and the drawn array on its own (signoff/pixel_array.toml, DRC and LVS clean, 106.9 kHz to 107.5 kHz over the three corners) are recorded in doc/crossings.md and below.

## Blocks

| Block | File | Contents |
|---|---|---|
| `comparator` | cells/comparator.spice | PMOS-input five-transistor OTA in weak inversion, `pd` on the diode side, and a current-starved inverter that trips between about 0.45 V (fast) and 0.7 V (slow) |
| `pixel` | cells/pixel.spice | comparator, a firing latch that alone reads it, NOR with reset gate driver, thick-oxide reset nfet, a request latch with a switched and cascoded ramp, read by an inverter, that sets the request width, and two open-drain request nfets |
| `pixel_array` | cells/pixel_array.spice, layout/pixel_array.py | 16 pixels, pixel (r, c) on `pd{4r+c}`, and three pull-up units on each request line. This is the drawn core |
| `bias` | cells/bias.spice | beta multiplier with K of 8 and a res_high_po resistor, start-up, and one diode reference for each bias line |
| `sunspike` | cells/sunspike.spice | top level: `pixel_array` and `bias` |
| `readout` | rtl/readout.sv | two-flop synchronisers, the event rule, masking of stuck lines and a saturating collision counter |

The photodiode is a bench model (benches/photodiode.spice): a current source, 25 fF and a forward diode of 1 aA at 27 C with n of 1, EG of 1.11 eV and XTI of 3.

## Layout

`make layout` runs layout/pixel_array.py, which reads `pixel`, `comparator` and `pixel_array` from the cell files and draws them with klayout.db on the kit's layers. Each pixel has an NMOS row and a PMOS row with a routing channel between them, and every pixel is drawn the same way round. The OTA input pair is interdigitated with dummies in its own n-well tied to its common source, and the NMOS mirror is drawn the same way. In both, the inner device's two fingers share one drain. The comparator's starved inverter is drawn in the channel right above the mirror, so one straight metal 2 line joins the mirror's drain, the inverter's gate and the pair's drain (1.65 fF of wiring on the OTA output). Each row line has a ground line in the outermost free track on both sides, so that a request does not kick the bias lines beside it. The pixel is 88.1 um by 34.9 um and the array with its pull-ups is 375.2 um by 147.6 um (55,377 um2), as printed by `make layout`. The picture below was written by `$PYTHON_EXE layout/pixel_array.py --png doc/pixel_array.png`.

![pixel array](doc/pixel_array.png)

## Running

The project needs ngspice 45, Icarus Verilog, Magic, Netgen, Python 3 with numpy, pytest and the klayout module, and `signoff`, the sign-off command, installed on the machine. Only a run whose last line reads SIGNOFF PASS is signed off. Open items are listed in signoff/pending, which `make check` prints at the end.

On a fresh machine, from the project root:

```
make sim        # the whole array at the typical corner, with the reported addresses
.ci/run         # installs what it needs, then runs the tests and signoff (make check)
```

`make` builds the co-simulated readout, `make layout` draws the array into build/gds/pixel_array.gds, `make test` runs the measurement tests alone, and `make check` runs them and then `signoff run` on each configuration in signoff/: the main one (signoff/pucsunspike.toml), the drawn array on its own with DRC and LVS (signoff/pixel_array.toml) and the two passive crossings (signoff/crossings.toml).
