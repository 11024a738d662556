pucsunspike pixel at 1 nA in the array

.include ../cells/sunspike.spice
.include ../cells/pixel_array.spice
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

* IP
xip vdd 0 vth reset row_n0 row_n1 row_n2 row_n3 col_n0 col_n1 col_n2 col_n3
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 sunspike

* READOUT INPUTS
crow0 row_n0 0 2f
crow1 row_n1 0 2f
crow2 row_n2 0 2f
crow3 row_n3 0 2f
ccol0 col_n0 0 2f
ccol1 col_n1 0 2f
ccol2 col_n2 0 2f
ccol3 col_n3 0 2f

* PHOTODIODES
* Pixel 5 is lit, the others see the background.
xpd0 pd0 0 photodiode iph=10p
xpd1 pd1 0 photodiode iph=10p
xpd2 pd2 0 photodiode iph=10p
xpd3 pd3 0 photodiode iph=10p
xpd4 pd4 0 photodiode iph=10p
xpd5 pd5 0 photodiode iph=1n
xpd6 pd6 0 photodiode iph=10p
xpd7 pd7 0 photodiode iph=10p
xpd8 pd8 0 photodiode iph=10p
xpd9 pd9 0 photodiode iph=10p
xpd10 pd10 0 photodiode iph=10p
xpd11 pd11 0 photodiode iph=10p
xpd12 pd12 0 photodiode iph=10p
xpd13 pd13 0 photodiode iph=10p
xpd14 pd14 0 photodiode iph=10p
xpd15 pd15 0 photodiode iph=10p

.control
set num_threads=1
save v(vdd) v(vth) v(pd5) v(row_n1) v(col_n1) v(xip.xarray.xpixel5.gate)
tran 2n 41u
set wr_singlescale
set wr_vecnames
wrdata pixel.dat v(vdd) v(vth) v(pd5) v(row_n1) v(col_n1) v(xip.xarray.xpixel5.gate)
.endc
.end
