pucsunspike array with a 2 by 2 spot and the co-simulated readout

.include array_bench.spice
.include readout_cosim.spice

* CLOCK AND RESETS
* The readout leaves reset at 1 us and the pixels at 1.5 us, then 500 clocks follow.
vclock clk_source 0 pulse(0 {vdd} 25n 3n 3n 47n 100n)
* A clock buffer of 100 ohm into 5 fF of route. The edges stay at 3 ns because slower
* ones let a rejected step run the co-simulated readout backwards in time.
rclock clk_source clk 100
cclock clk 0 5f
vrst rst_source 0 pwl(0 0 1u 0 1.003u {vdd})
rrst rst_source rst_n 1k
crst rst_n 0 10f
vreset reset_source 0 pwl(0 {vdd} 1.5u {vdd} 1.503u 0)

* IP
xip vdd 0 vth reset row_n0 row_n1 row_n2 row_n3 col_n0 col_n1 col_n2 col_n3
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 sunspike

* PHOTODIODES
* Spot on addresses 5, 6, 9 and 10, background elsewhere
xpd pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 0 photodiodes
+ iph5=0.8n iph6=0.9n iph9=1.0n iph10=1.1n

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
+ v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
tran 10n 51.5u
set wr_singlescale
set wr_vecnames
wrdata array.dat v(clk) v(valid) v(addr3) v(addr2) v(addr1) v(addr0)
+ v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
.endc
.end
