pucsunspike noise on pd and at the comparator, for a period jitter estimate

.include ../cells/comparator.spice
.include ../cells/bias.spice

.param iph=1n

vsupply vdd 0 {vdd}
vthreshold vth 0 0.25
xbias vbp vbn_s vbp_s vbn_w vbp_pu vdd 0 bias
.nodeset v(xbias.vnc)=0.5 v(xbias.vpc)={vdd - 0.8} v(xbias.start)={vdd}

* CURRENT NOISE ON PD
* pd near VTH with the reset off. The photocurrent comes from a reverse-biased junction
* with a saturation current of iph at every temperature, because a current source makes
* no shot noise. A noiseless source takes the same current out again, and 1 Tohm holds
* pd near VTH for the operating point, which leaves it an integrator above about 5 Hz.
cjunction pd 0 25f
cwire pd 0 3.9f
dforward pd 0 dpv
dphoto pd vdd dshot
.model dpv d is=1e-18 n=1 eg=1.11 xti=3 tnom=27
.model dshot d is={iph} n=1 eg=0 xti=0
xreset pd 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.25 as=0.25 pd=2.04 ps=2.04
xcompare pd vth out vbp vbn_s vbp_s vdd 0 comparator
isink pd 0 {iph}
rhold pd pd_hold 1e12
vhold pd_hold 0 0.25
iprobe 0 pd dc 0 ac 1

* RESET OPENING
* The same node as the reset opens, its gate in weak inversion. A fully-on
* thick-oxide device gives negative thermal noise in the kit's model.
cjunction_open pd_open 0 25f
cwire_open pd_open 0 3.9f
dforward_open pd_open 0 dpv
xreset_open pd_open gate_open 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.25 as=0.25 pd=2.04 ps=2.04
vgate_open gate_open 0 dc 0.5 ac 1
xcompare_open pd_open vth out_open vbp vbn_s vbp_s vdd 0 comparator

* RAMP
* The same node charged from ground by 1 nA, for the capacitance that the ramp sees on
* its way up and as it crosses VTH.
cjunction_ramp pd_ramp 0 25f
cwire_ramp pd_ramp 0 3.9f
dforward_ramp pd_ramp 0 dpv
iramp 0 pd_ramp 1n
xreset_ramp pd_ramp 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.25 as=0.25 pd=2.04 ps=2.04
xcompare_ramp pd_ramp vth out_ramp vbp vbn_s vbp_s vdd 0 comparator
.ic v(pd_ramp)=0

* BALANCED COMPARATOR
* Both inputs at VTH, so the OTA output sits in its high-gain region.
vinput input 0 dc 0.25 ac 1
xcompare_bal input vth out_bal vbp vbn_s vbp_s vdd 0 comparator

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

noise v(pd) iprobe dec 10 10 10meg
setplot noise1
wrdata noise_pd.dat inoise_spectrum onoise_spectrum

noise v(pd_open) vgate_open dec 10 1 100g
setplot noise3
wrdata noise_reset.dat onoise_spectrum

noise v(xcompare_bal.ota) vinput dec 10 1 1g
setplot noise5
wrdata noise_comparator.dat inoise_spectrum

tran 10n 10u 0 10n
wrdata noise_ramp.dat v(pd_ramp)

alterparam iph=10p
reset
noise v(pd) iprobe dec 10 10 10meg
setplot noise7
wrdata noise_pd_10p.dat inoise_spectrum onoise_spectrum
.endc
.end
