* one pixel with its bias and request line loads
.include ../cells/pixel.spice
.include ../cells/bias.spice
.include photodiode.spice

* SUPPLY AND THRESHOLD
vsupply supply 0 {vdd}
rsupply supply vdd 1
cdecouple vdd 0 10p
vthreshold vth_source 0 0.25
rthreshold vth_source vth 10k
cthreshold vth 0 1p

* EXTERNAL RESET
vreset reset_source 0 pwl(0 {vdd} 1u {vdd} 1.003u 0)
rreset reset_source reset 1k
creset reset 0 20f

* BIAS AND PIXEL
xbias vbp vbn_s vbp_s vbn_w vbp_pu vdd 0 bias
xpixel pd vth reset row_n col_n vbp vbn_s vbp_s vbn_w vdd 0 pixel
xpd pd 0 photodiode iph={iph}

* LINE LOADS
* Pull-ups as in the array. The line capacitances are those of the drawn array's row 1
* and column 1 plus 7 fF for the readout input and its route.
xpull_row1 row_n vbp_pu vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xpull_row2 row_n vbp_pu vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xpull_col1 col_n vbp_pu vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xpull_col2 col_n vbp_pu vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
crow row_n 0 49f
ccol col_n 0 33f

* WIRE LOADS
* Total wiring capacitance of pixel 5's nets in the drawn array, from
* `signoff extract signoff/pixel_array.toml pixel_array`, each taken to ground, except
* that timing keeps its two largest couplings to nets that move during the ramp: ramp_en
* lifts timing as the ramp starts, and end as it ends.
cwire_pd pd 0 5.4f
cwire_ota xpixel.xcompare.ota 0 1.7f
cwire_fire_n xpixel.fire_n 0 6.5f
cwire_spike xpixel.spike 0 13.1f
cwire_gate xpixel.gate 0 10.2f
cwire_hold xpixel.hold 0 5.6f
cwire_busy xpixel.busy 0 10.6f
cwire_end xpixel.end 0 4f
cwire_timing xpixel.timing 0 4.3f
ccouple_timing_ramp_en xpixel.timing xpixel.ramp_en 1.3f
ccouple_timing_end xpixel.timing xpixel.end 1.2f
cwire_ramp_mid xpixel.ramp_mid 0 2.8f
cwire_ramp_tail xpixel.ramp_tail 0 10.1f
