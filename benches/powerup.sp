pucsunspike power-up with the external reset low, a dark array and one lit pixel

.include ../cells/sunspike.spice
.include photodiodes.spice

* SUPPLY RAMP
* No initial conditions: every node starts from the operating point at 0 V.
vsupply supply 0 pwl(0 0 20u {vdd})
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
xpd pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 0 photodiodes
+ iph5=1n

* Bypass skips the model of a device whose terminals have not moved, which is most of
* the array at most steps, and KLU factors its matrix in half the time.
.option klu bypass=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(row_n0) v(row_n1) v(row_n2) v(row_n3) v(col_n0) v(col_n1) v(col_n2) v(col_n3)
tran 10n 62u 0 10n
wrdata powerup.dat v(vdd) v(row_n0) v(row_n1) v(row_n2) v(row_n3) v(col_n0) v(col_n1) v(col_n2) v(col_n3)
.endc
.end
