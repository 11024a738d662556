pucsunspike array supply current with every pixel at 1 nA, lit at scattered phases

.include array_bench.spice

* PHASE STEP
* Each pixel's light opens with a 10 nA flash whose length is its phase in steps of
* 45 ns. Each step brings the first firing about 0.34 us forward, so the first firings
* spread over about 5 us of the 6.3 us period at VTH 0.15 V without waiting a period to
* light every pixel.
.param step=45n

* EXTERNAL RESET
* Held high for the first 2 us, which gives the supply in reset and clears every latch.
vreset reset_source 0 pwl(0 {vdd} 2u {vdd} 2.003u 0)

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
* Pixel k (row k/4, column k%4) is lit at 2.1 us with a flash of 4 column + 3 row
* phase steps, modulo 16. Pixels on one row are then 4 steps apart and pixels on one
* column at least 3, so no two requests on a line overlap. Pixel 0 has no flash and
* fires last, pixel 7 has the longest and fires first.
xpd pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 0 photodiodes background=0
ilight0 0 pd0 pwl(0 0 2.1u 0 2.11u 1n)
ilight1 0 pd1 pwl(0 0 2.1u 0 2.11u 10n {2.11u+4*step} 10n {2.12u+4*step} 1n)
ilight2 0 pd2 pwl(0 0 2.1u 0 2.11u 10n {2.11u+8*step} 10n {2.12u+8*step} 1n)
ilight3 0 pd3 pwl(0 0 2.1u 0 2.11u 10n {2.11u+12*step} 10n {2.12u+12*step} 1n)
ilight4 0 pd4 pwl(0 0 2.1u 0 2.11u 10n {2.11u+3*step} 10n {2.12u+3*step} 1n)
ilight5 0 pd5 pwl(0 0 2.1u 0 2.11u 10n {2.11u+7*step} 10n {2.12u+7*step} 1n)
ilight6 0 pd6 pwl(0 0 2.1u 0 2.11u 10n {2.11u+11*step} 10n {2.12u+11*step} 1n)
ilight7 0 pd7 pwl(0 0 2.1u 0 2.11u 10n {2.11u+15*step} 10n {2.12u+15*step} 1n)
ilight8 0 pd8 pwl(0 0 2.1u 0 2.11u 10n {2.11u+6*step} 10n {2.12u+6*step} 1n)
ilight9 0 pd9 pwl(0 0 2.1u 0 2.11u 10n {2.11u+10*step} 10n {2.12u+10*step} 1n)
ilight10 0 pd10 pwl(0 0 2.1u 0 2.11u 10n {2.11u+14*step} 10n {2.12u+14*step} 1n)
ilight11 0 pd11 pwl(0 0 2.1u 0 2.11u 10n {2.11u+2*step} 10n {2.12u+2*step} 1n)
ilight12 0 pd12 pwl(0 0 2.1u 0 2.11u 10n {2.11u+9*step} 10n {2.12u+9*step} 1n)
ilight13 0 pd13 pwl(0 0 2.1u 0 2.11u 10n {2.11u+13*step} 10n {2.12u+13*step} 1n)
ilight14 0 pd14 pwl(0 0 2.1u 0 2.11u 10n {2.11u+1*step} 10n {2.12u+1*step} 1n)
ilight15 0 pd15 pwl(0 0 2.1u 0 2.11u 10n {2.11u+5*step} 10n {2.12u+5*step} 1n)

* Bypass skips the model of a device whose terminals have not moved, which is most of
* the array at most steps, and KLU factors its matrix in half the time.
.option klu bypass=1

.control
set num_threads=1
save vsupply#branch v(pd0) v(xip.xarray.xpixel0_gate) v(xip.xarray.xpixel7_gate)

* THRESHOLD STEP
* VTH is 0.15 V until 16 us and 0.25 V after. The step leaves every pixel below both
* thresholds and in a cycle that began at its own reset, so each pixel's next cycle is a
* whole cycle at 0.25 V with the scattered phases kept, and no second settling is needed.
alter @vthreshold[pwl] = [ 0 0.15 16u 0.15 16.01u 0.25 ]

* The 10 ns cap moved every figure by 0.1% or less against a 2 ns cap at tt.
tran 2n 28u 0 10n

* SUPPLY IN RESET
meas tran supply_reset avg vsupply#branch from=1u to=2u
let idd_reset = -supply_reset * 1e6
echo "idd_reset_ua = $&idd_reset"

* VTH 0.15 V
* The row is judged here, where every pixel fires most often. The window is one period
* of pixel 7 that ends at the step. Resets are taken from the rise of the reset gate,
* because a neighbour's reset can kick a slowly rising pd back across a level. Pixel 0
* fires last, and its first reset must come before the window.
meas tran reset_first when v(xip.xarray.xpixel7_gate)=0.9 rise=1
meas tran reset_third when v(xip.xarray.xpixel7_gate)=0.9 rise=3
meas tran last_lit when v(xip.xarray.xpixel0_gate)=0.9 rise=1
let period_low = (reset_third - reset_first) / 2
let window_start = 16u - period_low
meas tran supply_low avg vsupply#branch from=$&window_start to=16u
let idd_low = -supply_low * 1e6
let settle_us = (window_start - last_lit) * 1e6
let period_low_us = period_low * 1e6
echo "idd_ua = $&idd_low"
echo "period_vth_150mv_us = $&period_low_us"
echo "settle_us = $&settle_us"

* VTH 0.25 V
* The period is pixel 0's first cycle after the step, reset to reset. pd rises above
* 0.22 V only under the higher threshold. The window starts once every request of the
* 0.15 V cycles is over.
meas tran high_crossing when v(pd0)=0.22 rise=1 td=16u
meas tran cycle_start when v(xip.xarray.xpixel0_gate)=0.9 rise=last to=$&high_crossing
meas tran cycle_end when v(xip.xarray.xpixel0_gate)=0.9 rise=1 td=$&high_crossing
let period = cycle_end - cycle_start
let window_end = 17.5u + period
meas tran supply_avg avg vsupply#branch from=17.5u to=$&window_end
let idd = -supply_avg * 1e6
let period_us = period * 1e6
echo "idd_vth_250mv_ua = $&idd"
echo "period_vth_250mv_us = $&period_us"
.endc
.end
