pucsunspike bias start-up from a slow supply ramp

.include array_bench.spice

* RAMPED COPY
* The ramped copy sees 0 V to vdd in 1 ms, the forced copy the full supply from its operating point.
* Reset is held in both, so the pixels load the bias lines without firing.
vramp ramp_source 0 pwl(0 0 1m {vdd})
rramp ramp_source vdd_ramp 1
cramp vdd_ramp 0 10p
rreset_ramp vdd_ramp reset_ramp 1k
xramp vdd_ramp 0 vth reset_ramp rr0 rr1 rr2 rr3 rc0 rc1 rc2 rc3
+ rpd0 rpd1 rpd2 rpd3 rpd4 rpd5 rpd6 rpd7 rpd8 rpd9 rpd10 rpd11 rpd12 rpd13 rpd14 rpd15 sunspike
xrpd rpd0 rpd1 rpd2 rpd3 rpd4 rpd5 rpd6 rpd7 rpd8 rpd9 rpd10 rpd11 rpd12 rpd13 rpd14 rpd15 0 photodiodes

* FORCED COPY
vreset reset_source 0 {vdd}
xforced vdd 0 vth reset fr0 fr1 fr2 fr3 fc0 fc1 fc2 fc3
+ fpd0 fpd1 fpd2 fpd3 fpd4 fpd5 fpd6 fpd7 fpd8 fpd9 fpd10 fpd11 fpd12 fpd13 fpd14 fpd15 sunspike
xfpd fpd0 fpd1 fpd2 fpd3 fpd4 fpd5 fpd6 fpd7 fpd8 fpd9 fpd10 fpd11 fpd12 fpd13 fpd14 fpd15 0 photodiodes
.nodeset v(xforced.xbias.vnc)=0.5 v(xforced.xbias.vpc)={vdd - 0.8} v(xforced.xbias.start)={vdd}

* TAIL CURRENT PROBES
* One OTA tail device on each copy's vbp, its drain held at half supply.
xprobe_ramp probe_ramp xramp.vbp vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vprobe_ramp probe_ramp 0 0.9
xprobe_forced probe_forced xforced.vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vprobe_forced probe_forced 0 0.9

* Bypass skips the model of a device whose terminals have not moved, which is most of
* the array at most steps, and KLU factors its matrix in half the time.
.option klu bypass=1

.control
set num_threads=1
save vprobe_ramp#branch vprobe_forced#branch
tran 1u 1.5m 0 5u
meas tran ramp_tail avg vprobe_ramp#branch from=1.4m to=1.5m
meas tran forced_tail avg vprobe_forced#branch from=1.4m to=1.5m
let error = 100 * abs(ramp_tail - forced_tail) / abs(forced_tail)
let tail = abs(forced_tail) * 1e9
echo "iref_error_pct = $&error"
echo "tail_na = $&tail"
.endc
.end
