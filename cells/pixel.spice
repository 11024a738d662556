.include comparator.spice

.subckt pixel pd vth reset row_n col_n vbp vbn_s vbp_s vbn_w vdd vss

* COMPARATOR
xcompare pd vth fire_n vbp vbn_s vbp_s vdd vss comparator

* FIRING LATCH
* fire_n is the only slow input and it reaches this stage alone. hold or the external
* reset clears the latch and cuts both pull-ups, so a clear always wins over a set.
xfire_pr fire_clear reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long, bounds the crowbar while hold rises
xfire_pc fire_top hold fire_clear vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xfire_ps spike fire_n fire_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; set
* A request latch that has set completes the firing too, so a half-set latch that
* trips the request latch first can't leave the reset behind.
xfire_pb spike busy_n fire_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xfire_ph spike spike_n fire_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xfire_nc spike hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; clear
xfire_nr spike reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; external clear
xfire_nh spike spike_n fire_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xfire_ns fire_mid fire_n fire_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xfire_nb fire_low vbn_s vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 170 nA while fire_n crosses slowly
xspike_p spike_n spike vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak, bounds the crowbar while spike rises
xspike_n spike_n spike vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum

* SPIKE BUFFER
* Nothing else reads the latch nodes. Read directly, a half-set latch started the
* reset through the NOR's lower threshold, pd fell and the set was lost before the
* latch had flipped (ff, 1.62 V, 70 C, 10 pA).
xfired_p fired spike_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xfired_n fired spike_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum

* RESET NOR
xnor_pr nor_mid reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xnor_ps reset_n fired nor_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xnor_nr reset_n reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xnor_ns reset_n fired vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum

* RESET GATE DRIVER
* The starved sink pulls the gate alone. A series switch above it shared its charge with
* the gate and dropped it to 0.5 V within 30 ns, which turned the reset device off fast.
* The switch below the sink cuts the sink while xgate_p holds the gate high, and the
* sink's drain stays on the gate, so the fall is unchanged.
xgate_p gate reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; fast rise
xgate_s gate vbn_s gate_tail vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 170 nA, falls 90% to 10% over 113 ns (tt), 133 ns (slow), 89 ns (fast)
xgate_sw gate_tail reset_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; off with xgate_p on, 170 nA less per pixel in reset

* RESET SWITCH
xreset pd gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.25 as=0.25 pd=2.04 ps=2.04 ; L 0.5 leaks 10 pA at ff and 70 C

* REQUEST LATCH
* Two NORs, set by fired and cleared by end or the external reset. A NOR cuts its own
* pull-up, so the slowly rising end never fights a latch device.
xbusy_pr busy_clear reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long, bounds the crowbar while end rises, 95 fC a spike at L 4 against 103 fC at L 2 (ff)
xbusy_pc busy_top end busy_clear vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xbusy_ph busy busy_n busy_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xbusy_nc busy end vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xbusy_nr busy reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; external clear
xbusy_nh busy busy_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xidle_ps idle_top fired vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xidle_ph busy_n busy idle_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xidle_ns busy_n fired vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xidle_nh busy_n busy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum

* LATCH CLEAR DELAY
xhold_sw hold_top busy_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; on during the request
xhold_p hold vbp hold_top vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 145 nA into the drawn hold net (tt)
* hold stays a plain starved ramp. A snap that lifted it to the supply at the clear's
* threshold saved no charge once its nets were drawn, held the reset some 100 ns longer
* and let one 200 ns time step take a whole firing and its clear (design notes).
* hold is emptied through a starved sink. Emptied in a nanosecond, it kicked the
* firing latch, held low by 170 nA alone, into a false set (ff, 10 pA, one sample of 30).
xhold_dis hold busy_n hold_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; empty at rest
xhold_dis_s hold_tail vbn_s vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 170 nA, empties hold from 90% to 10% in about 105 ns (ff, 1.8 V)

* RAMP
* The ramp rests precharged and its sink is switched, so it draws nothing between spikes.
* Its switches follow busy_n through an inverter, and the precharge is starved, so
* end stays high for about 100 ns after the request latch starts to flip. A fast
* precharge removed end within a nanosecond and left the latch at its balance point
* (ss, 1.62 V, 0 C, passives low).
* timing reaches the switch and the sink through a cascode, which holds the nodes below it
* near 0.12 V, so timing starts its ramp from the supply and shares no charge with them when
* the switch closes. With the switch straight on timing, timing fell from 1.98 V to 1.17 V at
* once with the sink's drain, or to 1.66 V with a cascode below the switch, and the width
* followed the drawn capacitance of those nodes. Below the sink, the switch let the sink's
* gate charge kick the shared vbn_w line at every start.
xramp_en_p ramp_en busy_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xramp_en_n ramp_en busy_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xramp_pre timing ramp_en ramp_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; precharge at rest
xramp_pre_s ramp_top vbp_s vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 20 nA, keeps end high until the latch flips
xramp_casc timing vbn_s ramp_mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cascode, low threshold so the sink keeps over 0.1 V
xramp_sw ramp_mid ramp_en ramp_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; sink on during the request
* The sink is written as its six drawn fingers. Narrow devices are binned apart, and one
* device of W 6.56 um carried 16% to 37% more than the four fingers of the drawn array.
xramp_sink1 ramp_tail vbn_w vss vss sky130_fd_pr__nfet_01v8 w=1.64 l=2 ad=0.48 as=0.48 pd=3.9 ps=3.9 ; six sized for 300 ns to 600 ns over the corners
xramp_sink2 ramp_tail vbn_w vss vss sky130_fd_pr__nfet_01v8 w=1.64 l=2 ad=0.48 as=0.48 pd=3.9 ps=3.9 ; as xramp_sink1
xramp_sink3 ramp_tail vbn_w vss vss sky130_fd_pr__nfet_01v8 w=1.64 l=2 ad=0.48 as=0.48 pd=3.9 ps=3.9 ; as xramp_sink1
xramp_sink4 ramp_tail vbn_w vss vss sky130_fd_pr__nfet_01v8 w=1.64 l=2 ad=0.48 as=0.48 pd=3.9 ps=3.9 ; as xramp_sink1
xramp_sink5 ramp_tail vbn_w vss vss sky130_fd_pr__nfet_01v8 w=1.64 l=2 ad=0.48 as=0.48 pd=3.9 ps=3.9 ; as xramp_sink1
xramp_sink6 ramp_tail vbn_w vss vss sky130_fd_pr__nfet_01v8 w=1.64 l=2 ad=0.48 as=0.48 pd=3.9 ps=3.9 ; as xramp_sink1
xramp_cap vss timing vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; gate capacitance beside the drawn timing net

* END OF REQUEST
* An inverter on the ramp trips between the two thresholds, so its trip rises with the
* supply and the ramp's swing grows less than with a trip at the nfet threshold. Its
* crowbar lasts only while the ramp passes the trip. Both devices are long, which cuts
* the crowbar to about a third of that at L 0.5 um, and their gates are part of the ramp's
* capacitance.
xend_sw end_top busy_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; on during the request
xend_p end timing end_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xend_n, trip below mid-supply
xend_n end timing vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long for the crowbar

* REQUEST
xrow row_n busy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xcol col_n busy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; matched to xrow
.ends pixel
