.subckt comparator inp inn out vbp vbn_s vbp_s vdd vss

* OTA
xtail common vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 165 nA from vbp
xinp mirror inp common common sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 4 um2 for offset
xinn ota inn common common sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.28 as=0.58 pd=2.56 ps=4.58 ; matched to xinp, its two fingers share a drain
xdiode mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 6 um2 for offset
xmirror ota mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.28 as=0.58 pd=2.56 ps=4.58 ; matched to xdiode, its two fingers share a drain

* The pair sits in its own n-well tied to the common source, which follows inp, so
* most of the gate capacitance of xinp is bootstrapped off the input.

* STARVED INVERTER
xstarve_p pull_up vbp_s vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 20 nA sets the trip
xinv_p out ota pull_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum load on ota
xinv_n out ota pull_down vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; sinks 20 nA near 0.3 V, little load on ota
xstarve_n pull_down vbn_s vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 170 nA, fast fall
.ends comparator
