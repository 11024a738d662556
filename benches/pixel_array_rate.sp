pucsunspike drawn array, one pixel at 1 nA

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

* ARRAY AND BIAS
xarray pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ vth reset row_n0 row_n1 row_n2 row_n3 col_n0 col_n1 col_n2 col_n3
+ vbp vbn_s vbp_s vbn_w vbp_pu vdd 0 pixel_array
xbias vbp vbn_s vbp_s vbn_w vbp_pu vdd 0 bias

* READOUT INPUTS AND ROUTE
* Wire to the readout lies outside the drawn core.
crow0 row_n0 0 7f
crow1 row_n1 0 7f
crow2 row_n2 0 7f
crow3 row_n3 0 7f
ccol0 col_n0 0 7f
ccol1 col_n1 0 7f
ccol2 col_n2 0 7f
ccol3 col_n3 0 7f

* PHOTODIODES
* Pixel 5 (row 1, column 1) is lit, the others see the background.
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

* Bypass skips the model of a device whose terminals have not moved, which is most of
* the array at most steps, and KLU factors its matrix in half the time.
.option klu bypass=1

.control
set num_threads=1
save v(vdd) v(pd5) v(row_n1) v(col_n1)
tran 2n 40u 0 10n

* The first period starts from the external reset, so the rate is taken over the two
* periods from the first to the third request on the row line.
let half = v(vdd)[0] / 2
meas tran first when v(row_n1)=half fall=1
meas tran last when v(row_n1)=half fall=3
meas tran low_start when v(row_n1)=half fall=2
meas tran low_end when v(row_n1)=half rise=2
let rate = 2e-3 / (last - first)
let low = (low_end - low_start) * 1e9
echo "rate_khz = $&rate"
echo "req_low_ns = $&low"
.endc
.end
