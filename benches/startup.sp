pucsunspike bias start-up from a slow supply ramp

.include ../cells/sunspike.spice
.include ../cells/pixel_array.spice
.include ../cells/bias.spice
.include photodiode.spice

* SUPPLIES
* The ramped copy sees 0 V to vdd in 1 ms, the forced copy the full supply from its operating point.
vramp ramp_source 0 pwl(0 0 1m {vdd})
rramp ramp_source vdd_ramp 1
cramp vdd_ramp 0 10p
vforced forced_source 0 {vdd}
rforced forced_source vdd_forced 1
cforced vdd_forced 0 10p

* THRESHOLD AND RESET
* Reset is held, so the pixels load the bias lines without firing.
vthreshold vth_source 0 0.25
rthreshold vth_source vth 10k
cthreshold vth 0 1p
rreset_ramp vdd_ramp reset_ramp 1k
rreset_forced vdd_forced reset_forced 1k

* RAMPED COPY
xramp vdd_ramp 0 vth reset_ramp rr0 rr1 rr2 rr3 rc0 rc1 rc2 rc3
+ rpd0 rpd1 rpd2 rpd3 rpd4 rpd5 rpd6 rpd7 rpd8 rpd9 rpd10 rpd11 rpd12 rpd13 rpd14 rpd15 sunspike
xrpd0 rpd0 0 photodiode iph=10p
xrpd1 rpd1 0 photodiode iph=10p
xrpd2 rpd2 0 photodiode iph=10p
xrpd3 rpd3 0 photodiode iph=10p
xrpd4 rpd4 0 photodiode iph=10p
xrpd5 rpd5 0 photodiode iph=10p
xrpd6 rpd6 0 photodiode iph=10p
xrpd7 rpd7 0 photodiode iph=10p
xrpd8 rpd8 0 photodiode iph=10p
xrpd9 rpd9 0 photodiode iph=10p
xrpd10 rpd10 0 photodiode iph=10p
xrpd11 rpd11 0 photodiode iph=10p
xrpd12 rpd12 0 photodiode iph=10p
xrpd13 rpd13 0 photodiode iph=10p
xrpd14 rpd14 0 photodiode iph=10p
xrpd15 rpd15 0 photodiode iph=10p

* FORCED COPY
xforced vdd_forced 0 vth reset_forced fr0 fr1 fr2 fr3 fc0 fc1 fc2 fc3
+ fpd0 fpd1 fpd2 fpd3 fpd4 fpd5 fpd6 fpd7 fpd8 fpd9 fpd10 fpd11 fpd12 fpd13 fpd14 fpd15 sunspike
xfpd0 fpd0 0 photodiode iph=10p
xfpd1 fpd1 0 photodiode iph=10p
xfpd2 fpd2 0 photodiode iph=10p
xfpd3 fpd3 0 photodiode iph=10p
xfpd4 fpd4 0 photodiode iph=10p
xfpd5 fpd5 0 photodiode iph=10p
xfpd6 fpd6 0 photodiode iph=10p
xfpd7 fpd7 0 photodiode iph=10p
xfpd8 fpd8 0 photodiode iph=10p
xfpd9 fpd9 0 photodiode iph=10p
xfpd10 fpd10 0 photodiode iph=10p
xfpd11 fpd11 0 photodiode iph=10p
xfpd12 fpd12 0 photodiode iph=10p
xfpd13 fpd13 0 photodiode iph=10p
xfpd14 fpd14 0 photodiode iph=10p
xfpd15 fpd15 0 photodiode iph=10p
.nodeset v(xforced.xbias.vnc)=0.5 v(xforced.xbias.vpc)={vdd - 0.8} v(xforced.xbias.start)={vdd}

* TAIL CURRENT PROBES
* One OTA tail device on each copy's vbp, its drain held at half supply.
xprobe_ramp probe_ramp xramp.vbp vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vprobe_ramp probe_ramp 0 0.9
xprobe_forced probe_forced xforced.vbp vdd_forced vdd_forced sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vprobe_forced probe_forced 0 0.9

.control
set num_threads=1
save vprobe_ramp#branch vprobe_forced#branch
tran 1u 1.5m
meas tran ramp_tail avg vprobe_ramp#branch from=1.4m to=1.5m
meas tran forced_tail avg vprobe_forced#branch from=1.4m to=1.5m
let error = 100 * abs(ramp_tail - forced_tail) / abs(forced_tail)
let tail = abs(forced_tail) * 1e9
echo "iref_error_pct = $&error"
echo "tail_na = $&tail"
.endc
.end
