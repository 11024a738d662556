pucsunspike array supply current with every pixel at 1 nA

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
* Every pixel is lit.
xpd0 pd0 0 photodiode iph=1n
xpd1 pd1 0 photodiode iph=1n
xpd2 pd2 0 photodiode iph=1n
xpd3 pd3 0 photodiode iph=1n
xpd4 pd4 0 photodiode iph=1n
xpd5 pd5 0 photodiode iph=1n
xpd6 pd6 0 photodiode iph=1n
xpd7 pd7 0 photodiode iph=1n
xpd8 pd8 0 photodiode iph=1n
xpd9 pd9 0 photodiode iph=1n
xpd10 pd10 0 photodiode iph=1n
xpd11 pd11 0 photodiode iph=1n
xpd12 pd12 0 photodiode iph=1n
xpd13 pd13 0 photodiode iph=1n
xpd14 pd14 0 photodiode iph=1n
xpd15 pd15 0 photodiode iph=1n

.control
set num_threads=1
save vsupply#branch
tran 2n 41u

* Averaged from 11 us so the first, synchronous spikes of all pixels are left out.
meas tran supply_avg avg vsupply#branch from=11u to=41u
let idd = -supply_avg * 1e6
echo "idd_ua = $&idd"
.endc
.end
