* sixteen photodiodes
.include photodiode.spice
* Every diode sees the background unless its own iph is given.
.subckt photodiodes pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7
+ pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 vss background=10p
+ iph0={background} iph1={background} iph2={background} iph3={background} iph4={background} iph5={background} iph6={background} iph7={background}
+ iph8={background} iph9={background} iph10={background} iph11={background} iph12={background} iph13={background} iph14={background} iph15={background}
xpd0 pd0 vss photodiode iph={iph0}
xpd1 pd1 vss photodiode iph={iph1}
xpd2 pd2 vss photodiode iph={iph2}
xpd3 pd3 vss photodiode iph={iph3}
xpd4 pd4 vss photodiode iph={iph4}
xpd5 pd5 vss photodiode iph={iph5}
xpd6 pd6 vss photodiode iph={iph6}
xpd7 pd7 vss photodiode iph={iph7}
xpd8 pd8 vss photodiode iph={iph8}
xpd9 pd9 vss photodiode iph={iph9}
xpd10 pd10 vss photodiode iph={iph10}
xpd11 pd11 vss photodiode iph={iph11}
xpd12 pd12 vss photodiode iph={iph12}
xpd13 pd13 vss photodiode iph={iph13}
xpd14 pd14 vss photodiode iph={iph14}
xpd15 pd15 vss photodiode iph={iph15}
.ends photodiodes
