.subckt bias vbp vbn_s vbp_s vbn_w vbp_pu vdd vss

* CORE
* Every unit is two W 2 um fingers, so that a half unit is one finger of the same bin. One
* W 4 um pfet unit against a W 2 um half unit gave the half unit 0.75 of its current (tt).
xcore_p1a vnc vpc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long for mirror accuracy
xcore_p1b vnc vpc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcore_p2a vpc vpc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to xcore_p1a
xcore_p2b vpc vpc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcore_n1a vnc vnc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit of K, weak inversion at 81 nA (tt)
xcore_n1b vnc vnc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* K of 8, as eight separate units
xcore_n2a1 vpc vnc vr vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcore_n2a2 vpc vnc vr vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcore_n2b1 vpc vnc vr vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcore_n2b2 vpc vnc vr vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcore_n2c1 vpc vnc vr vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcore_n2c2 vpc vnc vr vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcore_n2d1 vpc vnc vr vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcore_n2d2 vpc vnc vr vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcore_n2e1 vpc vnc vr vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcore_n2e2 vpc vnc vr vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcore_n2f1 vpc vnc vr vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcore_n2f2 vpc vnc vr vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcore_n2g1 vpc vnc vr vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcore_n2g2 vpc vnc vr vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcore_n2h1 vpc vnc vr vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcore_n2h2 vpc vnc vr vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* n UT ln(K) across about 0.85 Mohm of n+ diffusion. Its sheet resistance spreads by 10%
* over the corners against 14% for high-resistance poly, and its temperature coefficient
* offsets part of UT at 0 C, so the slow corner keeps its tail current while the fast one
* draws 10% less. Sixteen segments keep the junction capacitance on vr small.
xres1 vr r1 vss sky130_fd_pr__res_generic_nd w=1 l=450
xres2 r1 r2 vss sky130_fd_pr__res_generic_nd w=1 l=450
xres3 r2 r3 vss sky130_fd_pr__res_generic_nd w=1 l=450
xres4 r3 r4 vss sky130_fd_pr__res_generic_nd w=1 l=450
xres5 r4 r5 vss sky130_fd_pr__res_generic_nd w=1 l=450
xres6 r5 r6 vss sky130_fd_pr__res_generic_nd w=1 l=450
xres7 r6 r7 vss sky130_fd_pr__res_generic_nd w=1 l=450
xres8 r7 r8 vss sky130_fd_pr__res_generic_nd w=1 l=450
xres9 r8 r9 vss sky130_fd_pr__res_generic_nd w=1 l=450
xres10 r9 r10 vss sky130_fd_pr__res_generic_nd w=1 l=450
xres11 r10 r11 vss sky130_fd_pr__res_generic_nd w=1 l=450
xres12 r11 r12 vss sky130_fd_pr__res_generic_nd w=1 l=450
xres13 r12 r13 vss sky130_fd_pr__res_generic_nd w=1 l=450
xres14 r13 r14 vss sky130_fd_pr__res_generic_nd w=1 l=450
xres15 r14 r15 vss sky130_fd_pr__res_generic_nd w=1 l=450
xres16 r15 vss vss sky130_fd_pr__res_generic_nd w=1 l=450

* START-UP
* start is low after power-up, so xstart_inject feeds vnc until the core pulls vpc down
* and xstart_charge lifts start to vdd, which leaves the start-up drawing no current.
xstart_inject vnc start vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak kick
xstart_charge start vpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; a tenth of the core current
xstart_hold start vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; holds start low through a 1 ms ramp

* REFERENCE BRANCHES
* Each line ends in diodes of the same width as the devices that mirror it, because narrow
* sky130 devices are binned apart and a W ratio would not hold. Ratios come from counting
* units, or from longer diodes or diodes in series where a line needs less reference current.
* A quarter unit is two half-unit fingers in series. Two devices in series carry 2% to 12%
* more than half of one, so one diode of each such branch below is trimmed in length, which
* holds every mirrored current within about 1.3% of what the whole and half units gave.
* vbn_s and vbp_pu keep their half units. Fed from a quarter unit, they sagged by 6.4 mV and
* 10.7 mV on average with all 16 pixels firing at VTH 0.15 V (ff, 1.8 V, 27 C), against
* 1.3 mV and 5.2 mV, because their diodes rectify the kicks of the starved stages and the
* request lines, and the sag grows as the diode conductance falls.
* The tails carry two core units, because 90 nA tails missed the 0.5 us delay at the slow
* corner. A half unit into four tail devices in series sets them.
xref_vbp_n vbp vnc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half unit, a whole one took 43 nA more
xref_vbp_p1 vbp vbp vbp_mid1 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as the OTA tail
xref_vbp_p2 vbp_mid1 vbp vbp_mid2 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as the OTA tail
xref_vbp_p3 vbp_mid2 vbp vbp_mid3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as the OTA tail
xref_vbp_p4 vbp_mid3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1.57 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; shorter, holds the tails within 0.2% at slow and 1.3% elsewhere

* The starved pull-downs need no precise ratio. A half unit into four devices in series, each
* as a pull-down, sets them near four times the line current.
xref_vbn_s_p vbn_s vpc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half unit
xref_vbn_s_n1 vbn_s vbn_s vbn_s_mid1 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as a pull-down
xref_vbn_s_n2 vbn_s_mid1 vbn_s vbn_s_mid2 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as a pull-down
xref_vbn_s_n3 vbn_s_mid2 vbn_s vbn_s_mid3 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as a pull-down
xref_vbn_s_n4 vbn_s_mid3 vbn_s vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as a pull-down

xref_vbp_s_n1 vbp_s vnc vbp_s_low vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; quarter unit with xref_vbp_s_n2, 22 nA
xref_vbp_s_n2 vbp_s_low vnc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xref_vbp_s_n1
xref_vbp_s_p vbp_s vbp_s vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1.95 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one unit, slightly short for the quarter unit's excess

* The ramp sink is made of W 1.64 um fingers. Its diodes, fed by a half unit, are three such
* fingers and a column of two in series, which counts as three and a half fingers.
xref_vbn_w_p vbn_w vpc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half unit, a whole one into seven fingers took 41 nA more
xref_vbn_w_n1 vbn_w vbn_w vss vss sky130_fd_pr__nfet_01v8 w=1.64 l=2 ad=0.48 as=0.48 pd=3.9 ps=3.9 ; as a ramp sink finger
xref_vbn_w_n2 vbn_w vbn_w vss vss sky130_fd_pr__nfet_01v8 w=1.64 l=2 ad=0.48 as=0.48 pd=3.9 ps=3.9
xref_vbn_w_n3 vbn_w vbn_w vss vss sky130_fd_pr__nfet_01v8 w=1.64 l=2 ad=0.48 as=0.48 pd=3.9 ps=3.9
xref_vbn_w_n4 vbn_w vbn_w vbn_w_mid vss sky130_fd_pr__nfet_01v8 w=1.64 l=2 ad=0.48 as=0.48 pd=3.9 ps=3.9 ; half a finger with xref_vbn_w_n5
xref_vbn_w_n5 vbn_w_mid vbn_w vss vss sky130_fd_pr__nfet_01v8 w=1.64 l=2.8 ad=0.48 as=0.48 pd=3.9 ps=3.9 ; longer, so the sink never falls below its former current

xref_vbp_pu_n vbp_pu vnc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half unit, 43 nA
xref_vbp_pu_p1 vbp_pu vbp_pu vbp_pu_mid vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; two pull-up units in series
xref_vbp_pu_p2 vbp_pu_mid vbp_pu vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; as one pull-up unit
* Each request pulls a row and a column line down through the pull-ups' gate overlap, which
* kicked vbp_pu by about 28 mV for microseconds and slowed the rise of any other line then
* released. The pull-ups' own gates hold about 0.2 pF; 2.8 pF of pfet gate to vdd held the
* line within 12 mV, and it keeps the line steady against vdd.
xdecap_pu1 vdd vbp_pu vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 0.7 pF
xdecap_pu2 vdd vbp_pu vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 0.7 pF
xdecap_pu3 vdd vbp_pu vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 0.7 pF
xdecap_pu4 vdd vbp_pu vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 0.7 pF
.ends bias
