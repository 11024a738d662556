pucsunspike array supply current with every pixel at 1 nA

.include array_bench.spice

* EXTERNAL RESET
vreset reset_source 0 pwl(0 {vdd} 1u {vdd} 1.003u 0)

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
* Every pixel is lit.
xpd pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 0 photodiodes background=1n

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
