pucsunspike array with a 2 by 2 spot and the co-simulated readout

.include ../cells/sunspike.spice
.include ../cells/pixel_array.spice
.include ../cells/bias.spice
.include photodiode.spice
.include readout_cosim.spice

* SUPPLY AND THRESHOLD
vsupply supply 0 {vdd}
rsupply supply vdd 1
cdecouple vdd 0 10p
vthreshold vth_source 0 0.25
rthreshold vth_source vth 10k
cthreshold vth 0 1p

* CLOCK AND RESETS
* The readout leaves reset at 1 us and the pixels at 1.5 us, then 500 clocks follow.
vclock clk_source 0 pulse(0 {vdd} 25n 3n 3n 47n 100n)
rclock clk_source clk 1k
cclock clk 0 20f
vrst rst_source 0 pwl(0 0 1u 0 1.003u {vdd})
rrst rst_source rst_n 1k
crst rst_n 0 10f
vreset reset_source 0 pwl(0 {vdd} 1.5u {vdd} 1.503u 0)
rreset reset_source reset 1k
creset reset 0 20f

* IP
xip vdd 0 vth reset row_n0 row_n1 row_n2 row_n3 col_n0 col_n1 col_n2 col_n3
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 sunspike

* PHOTODIODES
* Spot on addresses 5, 6, 9 and 10, background elsewhere
xpd0 pd0 0 photodiode iph=10p
xpd1 pd1 0 photodiode iph=10p
xpd2 pd2 0 photodiode iph=10p
xpd3 pd3 0 photodiode iph=10p
xpd4 pd4 0 photodiode iph=10p
xpd5 pd5 0 photodiode iph=0.8n
xpd6 pd6 0 photodiode iph=0.9n
xpd7 pd7 0 photodiode iph=10p
xpd8 pd8 0 photodiode iph=10p
xpd9 pd9 0 photodiode iph=1.0n
xpd10 pd10 0 photodiode iph=1.1n
xpd11 pd11 0 photodiode iph=10p
xpd12 pd12 0 photodiode iph=10p
xpd13 pd13 0 photodiode iph=10p
xpd14 pd14 0 photodiode iph=10p
xpd15 pd15 0 photodiode iph=10p

* READOUT
xreadout clk rst_n row_n0 row_n1 row_n2 row_n3 col_n0 col_n1 col_n2 col_n3
+ valid addr3 addr2 addr1 addr0 count7 count6 count5 count4 count3 count2 count1 count0 0 readout_cosim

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
