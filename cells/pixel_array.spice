.include pixel.spice

.subckt pixel_array pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ vth reset row_n0 row_n1 row_n2 row_n3 col_n0 col_n1 col_n2 col_n3
+ vbp vbn_s vbp_s vbn_w vbp_pu vdd vss

* PIXELS
xpixel0 pd0 vth reset row_n0 col_n0 vbp vbn_s vbp_s vbn_w vdd vss pixel
xpixel1 pd1 vth reset row_n0 col_n1 vbp vbn_s vbp_s vbn_w vdd vss pixel
xpixel2 pd2 vth reset row_n0 col_n2 vbp vbn_s vbp_s vbn_w vdd vss pixel
xpixel3 pd3 vth reset row_n0 col_n3 vbp vbn_s vbp_s vbn_w vdd vss pixel
xpixel4 pd4 vth reset row_n1 col_n0 vbp vbn_s vbp_s vbn_w vdd vss pixel
xpixel5 pd5 vth reset row_n1 col_n1 vbp vbn_s vbp_s vbn_w vdd vss pixel
xpixel6 pd6 vth reset row_n1 col_n2 vbp vbn_s vbp_s vbn_w vdd vss pixel
xpixel7 pd7 vth reset row_n1 col_n3 vbp vbn_s vbp_s vbn_w vdd vss pixel
xpixel8 pd8 vth reset row_n2 col_n0 vbp vbn_s vbp_s vbn_w vdd vss pixel
xpixel9 pd9 vth reset row_n2 col_n1 vbp vbn_s vbp_s vbn_w vdd vss pixel
xpixel10 pd10 vth reset row_n2 col_n2 vbp vbn_s vbp_s vbn_w vdd vss pixel
xpixel11 pd11 vth reset row_n2 col_n3 vbp vbn_s vbp_s vbn_w vdd vss pixel
xpixel12 pd12 vth reset row_n3 col_n0 vbp vbn_s vbp_s vbn_w vdd vss pixel
xpixel13 pd13 vth reset row_n3 col_n1 vbp vbn_s vbp_s vbn_w vdd vss pixel
xpixel14 pd14 vth reset row_n3 col_n2 vbp vbn_s vbp_s vbn_w vdd vss pixel
xpixel15 pd15 vth reset row_n3 col_n3 vbp vbn_s vbp_s vbn_w vdd vss pixel

* LINE PULL-UPS
xpull_row0a row_n0 vbp_pu vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; half of 0.17 uA, two units so a request holds less current
xpull_row0b row_n0 vbp_pu vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; half of 0.17 uA, two units so a request holds less current
xpull_row1a row_n1 vbp_pu vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; half of 0.17 uA, two units so a request holds less current
xpull_row1b row_n1 vbp_pu vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; half of 0.17 uA, two units so a request holds less current
xpull_row2a row_n2 vbp_pu vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; half of 0.17 uA, two units so a request holds less current
xpull_row2b row_n2 vbp_pu vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; half of 0.17 uA, two units so a request holds less current
xpull_row3a row_n3 vbp_pu vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; half of 0.17 uA, two units so a request holds less current
xpull_row3b row_n3 vbp_pu vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; half of 0.17 uA, two units so a request holds less current
xpull_col0a col_n0 vbp_pu vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; half of 0.17 uA, two units so a request holds less current
xpull_col0b col_n0 vbp_pu vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; half of 0.17 uA, two units so a request holds less current
xpull_col1a col_n1 vbp_pu vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; half of 0.17 uA, two units so a request holds less current
xpull_col1b col_n1 vbp_pu vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; half of 0.17 uA, two units so a request holds less current
xpull_col2a col_n2 vbp_pu vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; half of 0.17 uA, two units so a request holds less current
xpull_col2b col_n2 vbp_pu vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; half of 0.17 uA, two units so a request holds less current
xpull_col3a col_n3 vbp_pu vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; half of 0.17 uA, two units so a request holds less current
xpull_col3b col_n3 vbp_pu vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; half of 0.17 uA, two units so a request holds less current

.ends pixel_array
