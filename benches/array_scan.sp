pucsunspike array scan, every pixel fires in turn through the co-simulated readout

.include array_bench.spice
.include readout_cosim.spice

* CLOCK AND RESETS
vclock clk_source 0 pulse(0 {vdd} 25n 3n 3n 47n 100n)
* A clock buffer of 100 ohm into 5 fF of route. The edges stay at 3 ns because slower
* ones let a rejected step run the co-simulated readout backwards in time.
rclock clk_source clk 100
cclock clk 0 5f
vrst rst_source 0 pwl(0 0 0.3u 0 0.303u {vdd})
rrst rst_source rst_n 1k
crst rst_n 0 10f
vreset reset_source 0 0

* IP
xip vdd 0 vth reset row_n0 row_n1 row_n2 row_n3 col_n0 col_n1 col_n2 col_n3
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 sunspike

* PHOTODIODES
xpd pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 0 photodiodes background=0.5n

* STAGGERED START
* Pixel k starts (k + 1) / 16 of a period short of VTH, so the pixels fire in
* address order about 1 us apart and pixel 0 fires again only after pixel 15.
.ic v(pd0)={0.25 * 15 / 16}
.ic v(pd1)={0.25 * 14 / 16}
.ic v(pd2)={0.25 * 13 / 16}
.ic v(pd3)={0.25 * 12 / 16}
.ic v(pd4)={0.25 * 11 / 16}
.ic v(pd5)={0.25 * 10 / 16}
.ic v(pd6)={0.25 * 9 / 16}
.ic v(pd7)={0.25 * 8 / 16}
.ic v(pd8)={0.25 * 7 / 16}
.ic v(pd9)={0.25 * 6 / 16}
.ic v(pd10)={0.25 * 5 / 16}
.ic v(pd11)={0.25 * 4 / 16}
.ic v(pd12)={0.25 * 3 / 16}
.ic v(pd13)={0.25 * 2 / 16}
.ic v(pd14)={0.25 * 1 / 16}
.ic v(pd15)={0.25 * 0 / 16}
* Every latch starts cleared, as after a reset. Left to the operating point, one
* pixel's latches came up half set and reset it at once (tt).
.ic v(xip.xarray.xpixel0_spike)=0 v(xip.xarray.xpixel0_busy)=0 v(xip.xarray.xpixel1_spike)=0 v(xip.xarray.xpixel1_busy)=0 v(xip.xarray.xpixel2_spike)=0 v(xip.xarray.xpixel2_busy)=0 v(xip.xarray.xpixel3_spike)=0 v(xip.xarray.xpixel3_busy)=0
.ic v(xip.xarray.xpixel4_spike)=0 v(xip.xarray.xpixel4_busy)=0 v(xip.xarray.xpixel5_spike)=0 v(xip.xarray.xpixel5_busy)=0 v(xip.xarray.xpixel6_spike)=0 v(xip.xarray.xpixel6_busy)=0 v(xip.xarray.xpixel7_spike)=0 v(xip.xarray.xpixel7_busy)=0
.ic v(xip.xarray.xpixel8_spike)=0 v(xip.xarray.xpixel8_busy)=0 v(xip.xarray.xpixel9_spike)=0 v(xip.xarray.xpixel9_busy)=0 v(xip.xarray.xpixel10_spike)=0 v(xip.xarray.xpixel10_busy)=0 v(xip.xarray.xpixel11_spike)=0 v(xip.xarray.xpixel11_busy)=0
.ic v(xip.xarray.xpixel12_spike)=0 v(xip.xarray.xpixel12_busy)=0 v(xip.xarray.xpixel13_spike)=0 v(xip.xarray.xpixel13_busy)=0 v(xip.xarray.xpixel14_spike)=0 v(xip.xarray.xpixel14_busy)=0 v(xip.xarray.xpixel15_spike)=0 v(xip.xarray.xpixel15_busy)=0

* READOUT
xreadout clk rst_n row_n0 row_n1 row_n2 row_n3 col_n0 col_n1 col_n2 col_n3
+ valid addr3 addr2 addr1 addr0 count7 count6 count5 count4 count3 count2 count1 count0 0 readout_cosim

* READOUT ROUTE
* The route to the readout lies outside the drawn core. The co-simulated readout
* adds its own input load.
croute_row0 row_n0 0 5f
croute_row1 row_n1 0 5f
croute_row2 row_n2 0 5f
croute_row3 row_n3 0 5f
croute_col0 col_n0 0 5f
croute_col1 col_n1 0 5f
croute_col2 col_n2 0 5f
croute_col3 col_n3 0 5f

* The clock's corners cost most of the steps. KLU factors the array's matrix in half
* the time of the default solver, and bypass skips the model of a device whose
* terminals have not moved. Any event-driven instance makes ngspice judge truncation
* error with xtrtol (default 1) in place of trtol (default 7), which cut the first step
* after each clock corner to a few ps. xtrtol=7 gives this deck the trtol of every other
* bench.
.option klu bypass=1 xtrtol=7

.control
set num_threads=1
save v(clk) v(valid) v(addr3) v(addr2) v(addr1) v(addr0)
+ v(pd0) v(pd1) v(pd2) v(pd3) v(pd4) v(pd5) v(pd6) v(pd7) v(pd8) v(pd9) v(pd10) v(pd11) v(pd12) v(pd13) v(pd14) v(pd15)
tran 10n 19u
set wr_singlescale
set wr_vecnames
wrdata array_scan.dat v(clk) v(valid) v(addr3) v(addr2) v(addr1) v(addr0)
+ v(pd0) v(pd1) v(pd2) v(pd3) v(pd4) v(pd5) v(pd6) v(pd7) v(pd8) v(pd9) v(pd10) v(pd11) v(pd12) v(pd13) v(pd14) v(pd15)
.endc
.end
