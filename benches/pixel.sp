pucsunspike pixel at 1 nA in the array, with one pixel each at 100 pA and 10 pA

.include ../cells/sunspike.spice
.include photodiode.spice

* SUPPLY AND THRESHOLD
vsupply supply 0 {vdd}
rsupply supply vdd 1
cdecouple vdd 0 10p
vthreshold vth_source 0 0.25
rthreshold vth_source vth 10k
cthreshold vth 0 1p

* EXTERNAL RESET
vreset reset_source 0 0
rreset reset_source reset 1k
creset reset 0 20f

* IP
xip vdd 0 vth reset row_n0 row_n1 row_n2 row_n3 col_n0 col_n1 col_n2 col_n3
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 sunspike

* READOUT INPUTS AND ROUTE
* The readout input and the route to it lie outside the drawn core.
crow0 row_n0 0 7f
crow1 row_n1 0 7f
crow2 row_n2 0 7f
crow3 row_n3 0 7f
ccol0 col_n0 0 7f
ccol1 col_n1 0 7f
ccol2 col_n2 0 7f
ccol3 col_n3 0 7f

* PHOTODIODES
* Pixel 5 sees 1 nA for 41 us, pixel 10 sees 100 pA and pixel 15 10 pA. None of
* them shares a request line with another.
xpd0 pd0 0 photodiode iph=10p
xpd1 pd1 0 photodiode iph=10p
xpd2 pd2 0 photodiode iph=10p
xpd3 pd3 0 photodiode iph=10p
xpd4 pd4 0 photodiode iph=10p
xpd5 pd5 0 photodiode iph=0
xpd6 pd6 0 photodiode iph=10p
xpd7 pd7 0 photodiode iph=10p
xpd8 pd8 0 photodiode iph=10p
xpd9 pd9 0 photodiode iph=10p
xpd10 pd10 0 photodiode iph=100p
xpd11 pd11 0 photodiode iph=10p
xpd12 pd12 0 photodiode iph=10p
xpd13 pd13 0 photodiode iph=10p
xpd14 pd14 0 photodiode iph=10p
xpd15 pd15 0 photodiode iph=10p
ilight5 0 pd5 pwl(0 1n 41u 1n 41.1u 0)

* START
* The external reset stays low. The lit pixels start 20 mV under VTH, so that the
* dim ones fire within the run and still cross with their real slope, and every
* latch starts cleared, as after a reset.
.ic v(pd0)=0 v(pd1)=0 v(pd2)=0 v(pd3)=0 v(pd4)=0 v(pd5)=0.23 v(pd6)=0 v(pd7)=0 v(pd8)=0 v(pd9)=0 v(pd10)=0.23 v(pd11)=0 v(pd12)=0 v(pd13)=0 v(pd14)=0 v(pd15)=0.23
.ic v(xip.xarray.xpixel0_spike)=0 v(xip.xarray.xpixel0_busy)=0 v(xip.xarray.xpixel1_spike)=0 v(xip.xarray.xpixel1_busy)=0 v(xip.xarray.xpixel2_spike)=0 v(xip.xarray.xpixel2_busy)=0 v(xip.xarray.xpixel3_spike)=0 v(xip.xarray.xpixel3_busy)=0
.ic v(xip.xarray.xpixel4_spike)=0 v(xip.xarray.xpixel4_busy)=0 v(xip.xarray.xpixel5_spike)=0 v(xip.xarray.xpixel5_busy)=0 v(xip.xarray.xpixel6_spike)=0 v(xip.xarray.xpixel6_busy)=0 v(xip.xarray.xpixel7_spike)=0 v(xip.xarray.xpixel7_busy)=0
.ic v(xip.xarray.xpixel8_spike)=0 v(xip.xarray.xpixel8_busy)=0 v(xip.xarray.xpixel9_spike)=0 v(xip.xarray.xpixel9_busy)=0 v(xip.xarray.xpixel10_spike)=0 v(xip.xarray.xpixel10_busy)=0 v(xip.xarray.xpixel11_spike)=0 v(xip.xarray.xpixel11_busy)=0
.ic v(xip.xarray.xpixel12_spike)=0 v(xip.xarray.xpixel12_busy)=0 v(xip.xarray.xpixel13_spike)=0 v(xip.xarray.xpixel13_busy)=0 v(xip.xarray.xpixel14_spike)=0 v(xip.xarray.xpixel14_busy)=0 v(xip.xarray.xpixel15_spike)=0 v(xip.xarray.xpixel15_busy)=0

* Bypass skips the model of a device whose terminals have not moved, which is most of
* the array at most steps, and KLU factors its matrix in half the time.
.option klu bypass=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(vth) v(pd5) v(row_n1) v(col_n1) v(row_n2) v(col_n2) v(row_n3) v(col_n3)
+ v(xip.xarray.xpixel5_gate) v(xip.xarray.xpixel10_gate) v(xip.xarray.xpixel15_gate)

* The 10 pA pixel takes up to about 100 us at 70 C, where the forward diode and
* leakage slow its last 20 mV.
tran 2n 140u 0 20n
wrdata pixel.dat v(vdd) v(vth) v(pd5) v(row_n1) v(col_n1) v(row_n2) v(col_n2) v(row_n3) v(col_n3)
+ v(xip.xarray.xpixel5_gate) v(xip.xarray.xpixel10_gate) v(xip.xarray.xpixel15_gate)
.endc
.end
