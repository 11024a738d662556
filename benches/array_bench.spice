* array testbench: supply, threshold, reset network and photodiodes
.include ../cells/sunspike.spice
.include photodiodes.spice

* SUPPLY AND THRESHOLD
vsupply supply 0 {vdd}
rsupply supply vdd 1
cdecouple vdd 0 10p
vthreshold vth_source 0 0.25
rthreshold vth_source vth 10k
cthreshold vth 0 1p

* EXTERNAL RESET
* Each deck drives reset_source with its own timing.
rreset reset_source reset 1k
creset reset 0 20f
