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

All figures are from the schematic with estimated wire loads, made by the `signoff run` inside `.ci/run` on a fresh clone of this tree. The array is not drawn yet, so no figure is extracted.

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| spike rate at 1 nA, VTH 0.25 V (kHz) | at least 90 | 112.8 | 110.9 | 113.7 |
| threshold crossing to request edge (us) | at most 0.5 | 0.29 | 0.35 | 0.21 |
| request low time (ns) | 250 to 1000 | 547 to 552 | 555 to 559 | 450 to 454 |
| rate per unit current at 10 pA over 100 pA | 0.8 to 1.2 | 0.991 | 1.006 | 0.869 |
| rate per unit current at 1 nA over 100 pA | 0.8 to 1.2 | 0.957 | 0.953 | 0.951 |
| array supply at 1.8 V, 27 C, by process (uA) | at most 5 | 3.87 | 3.49 | 4.40 |
| spot run errors, 500 cycles | 0 | 0 | 0 | 0 |
| scan run errors (every pixel in turn) | 0 | 0 | 0 | 0 |
| bias current error after a 1 ms ramp (%) | at most 5 | 0 | 0 | 0 |
| `pd` after reset (mV) | budget -15 | -45 | -38 | -49 |
| relative sigma of the 1 nA rate, 30 samples | at most 0.03 | no figure | | |

The spot run reported addresses 5, 6, 9 and 10 four to six times each at every corner and no other address, with one or two collisions. Rows that are not met, and parts not built yet, are listed in signoff/pending.

## Blocks

| Block | File | Contents |
|---|---|---|
| `comparator` | cells/comparator.spice | PMOS-input five-transistor OTA in weak inversion, `pd` on the diode side, and a current-starved inverter that trips near 0.35 V |
| `pixel` | cells/pixel.spice | comparator, a firing latch that alone reads it, NOR with reset gate driver, thick-oxide reset nfet, a request latch with a switched ramp that sets the request width, and two open-drain request nfets |
| `pixel_array` | cells/pixel_array.spice, layout/pixel_array.py | 16 pixels, pixel (r, c) on `pd{4r+c}`, and three pull-up units on each request line. This is the drawn core |
| `bias` | cells/bias.spice | beta multiplier with K of 8 and a res_high_po resistor, start-up, and one diode reference for each bias line |
| `sunspike` | cells/sunspike.spice | top level: `pixel_array` and `bias` |
| `readout` | rtl/readout.sv | two-flop synchronisers, the event rule, masking of stuck lines and a saturating collision counter |

The photodiode is a bench model (benches/photodiode.spice): a current source, 25 fF and a forward diode of 1 aA at 27 C with n of 1, EG of 1.11 eV and XTI of 3.

## Running

The project needs ngspice 45, Icarus Verilog, Magic, Netgen, Python 3 with numpy, pytest and the klayout module, and `signoff`, the sign-off command, installed on the machine. Only a run whose last line reads SIGNOFF PASS is signed off. Open items are listed in signoff/pending, which `make check` prints at the end.

On a fresh machine, from the project root:

```
make sim        # the whole array at the typical corner, with the reported addresses
.ci/run         # installs what it needs, then runs the tests and signoff (make check)
```

`make` builds the co-simulated readout, `make layout` draws the array into build/gds/pixel_array.gds, `make test` runs the measurement tests alone, and `make check` runs them and then `signoff run` on each configuration in signoff/: the main one (signoff/pucsunspike.toml), the drawn array on its own with DRC and LVS (signoff/pixel_array.toml) and the two passive crossings (signoff/crossings.toml).
