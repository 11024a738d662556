pucsunspike rate per unit photocurrent at 1 nA, 100 pA and 10 pA

.param iph=1n
.include single_pixel.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(row_n) v(col_n) v(xpixel.gate)

tran 2n 41u 0 10n
wrdata linearity_1n.dat v(vdd) v(row_n) v(col_n) v(xpixel.gate)

alterparam iph=100p
reset
tran 20n 420u 0 100n
wrdata linearity_100p.dat v(vdd) v(row_n) v(col_n) v(xpixel.gate)

* Three requests at the fast corner, with the drawn pd load and hot leakage, need 3.8 ms at 10 pA.
* Steps of 1 us flipped the request latch within one step in mismatch samples of an
* earlier pixel, while fire_n crossed slowly, so the cap is 200 ns.
alterparam iph=10p
reset
tran 200n 3.8m 0 200n
wrdata linearity_10p.dat v(vdd) v(row_n) v(col_n) v(xpixel.gate)
.endc
.end
