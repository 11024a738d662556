pucsunspike pixel rate under mismatch at 1 nA and 10 pA

.param iph=1n
.include single_pixel.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(vth) v(pd) v(row_n) v(col_n) v(xpixel.gate)

tran 2n 41u 0 10n
wrdata pixel_mc_1n.dat v(vdd) v(vth) v(pd) v(row_n) v(col_n) v(xpixel.gate)

* Three requests at the fast corner, with the drawn pd load and hot leakage, need 3.8 ms at 10 pA.
* Steps of 1 us flipped the request latch within one step in mismatch samples of an
* earlier pixel, while fire_n crossed slowly, so the cap is 200 ns.
alterparam iph=10p
reset
tran 200n 3.8m 0 200n
wrdata pixel_mc_10p.dat v(vdd) v(row_n) v(col_n) v(xpixel.gate)
.endc
.end
