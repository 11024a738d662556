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
* Pull-ups and wire as in the array, with the other three pixels' drains taken into the wire estimate.
xpull_row1 row_n vbp_pu vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xpull_row2 row_n vbp_pu vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xpull_row3 row_n vbp_pu vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xpull_col1 col_n vbp_pu vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xpull_col2 col_n vbp_pu vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xpull_col3 col_n vbp_pu vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
crow row_n 0 17f
ccol col_n 0 17f
