.include comparator.spice

.subckt pixel pd vth reset row_n col_n vbp vbn_s vbp_s vbn_w vdd vss

* COMPARATOR
xcompare pd vth fire_n vbp vbn_s vbp_s vdd vss comparator
cpd pd vss 1.5f ; estimated wire

* SPIKE INVERTER
xspike_p spike fire_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; fast rising spike
xspike_n spike fire_n spike_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xspike_s spike_tail vbn_s vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 180 nA crowbar bound

* RESET NOR
xnor_s nor_top vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 180 nA crowbar bound
xnor_pr nor_mid reset nor_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xnor_ps reset_n spike nor_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xnor_nr reset_n reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xnor_ns reset_n spike vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum

* RESET GATE DRIVER
xgate_p gate reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; fast rise
xgate_n gate reset_n gate_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xgate_s gate_tail vbn_s vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 170 nA, fall over 10 ns

* RESET SWITCH
xreset pd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.25 as=0.25 pd=2.04 ps=2.04 ; L 0.5 leaks 10 pA at ff and 70 C

* ONE-SHOT
* The request gates hang directly on the timing node, whose ramp ends each request
* once it can no longer sink the line pull-up, so no stage sees the slow edge.
xshot_p timing fire_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; precharge while firing
xshot_n timing vbn_w vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 40 nA ramp
xshot_c timing vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; sets the request width

* REQUEST
xrow row_n timing vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xcol col_n timing vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; matched to xrow
.ends pixel
