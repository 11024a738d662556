* co-simulated readout with its bridges and input loads
.subckt readout_cosim clk rst_n row_n0 row_n1 row_n2 row_n3 col_n0 col_n1 col_n2 col_n3
+ valid addr3 addr2 addr1 addr0 count7 count6 count5 count4 count3 count2 count1 count0 vss

* INPUT LOADS
cclk clk vss 5f
crst rst_n vss 2f
crow0 row_n0 vss 2f
crow1 row_n1 vss 2f
crow2 row_n2 vss 2f
crow3 row_n3 vss 2f
ccol0 col_n0 vss 2f
ccol1 col_n1 vss 2f
ccol2 col_n2 vss 2f
ccol3 col_n3 vss 2f

* BRIDGES IN
* A single threshold keeps unknown values and double clock edges out of the flops.
ain [clk rst_n row_n3 row_n2 row_n1 row_n0 col_n3 col_n2 col_n1 col_n0]
+ [dclk drst drow3 drow2 drow1 drow0 dcol3 dcol2 dcol1 dcol0] readout_in
.model readout_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* RTL
artl [dclk drst drow3 drow2 drow1 drow0 dcol3 dcol2 dcol1 dcol0]
+ [dvalid daddr3 daddr2 daddr1 daddr0 dcount7 dcount6 dcount5 dcount4 dcount3 dcount2 dcount1 dcount0] readout_rtl
.model readout_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/readout_cosim.vvp"]

* BRIDGES OUT
aout [dvalid daddr3 daddr2 daddr1 daddr0 dcount7 dcount6 dcount5 dcount4 dcount3 dcount2 dcount1 dcount0]
+ [valid addr3 addr2 addr1 addr0 count7 count6 count5 count4 count3 count2 count1 count0] readout_out
.model readout_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
.ends readout_cosim
