.subckt comparator inp inn out vbp vbn_s vbp_s vdd vss

* OTA
xtail common vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 145 nA from vbp (tt)
* The pair and the mirror are drawn as two W 1 um fingers each, interdigitated with dummies,
* and are written as those fingers because narrow devices are binned apart. The outer
* device's sources share diffusion with the dummies, and the inner device's drains share one.
xinp1 mirror inp common common sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.285 as=0.14 pd=2.57 ps=1.28 ; 4 um2 for offset
xinp2 mirror inp common common sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.285 as=0.14 pd=2.57 ps=1.28
xinn1 ota inn common common sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.14 as=0.285 pd=1.28 ps=2.57 ; matched to xinp1 and xinp2
xinn2 ota inn common common sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.14 as=0.285 pd=1.28 ps=2.57
xdiode1 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.285 as=0.14 pd=2.57 ps=1.28 ; 6 um2 for offset
xdiode2 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.285 as=0.14 pd=2.57 ps=1.28
xmirror1 ota mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.14 as=0.285 pd=1.28 ps=2.57 ; matched to xdiode1 and xdiode2
xmirror2 ota mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.14 as=0.285 pd=1.28 ps=2.57

* The pair sits in its own n-well tied to the common source, which follows inp, so
* most of the gate capacitance of xinp is bootstrapped off the input.

* STARVED INVERTER
xstarve_p pull_up vbp_s vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 20 nA sets the trip
xinv_p out ota pull_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum load on ota
xinv_n out ota pull_down vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; sinks 20 nA near 0.3 V, little load on ota
xstarve_n pull_down vbn_s vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 170 nA, fast fall
.ends comparator
