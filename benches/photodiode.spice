* photodiode bench model
.subckt photodiode pd vss iph=1n
* photocurrent into the anode
iphoto vss pd dc {iph}
cjunction pd vss 25f
* forward junction, anode pd
dforward pd vss dpv
.model dpv d is=1e-18 n=1 eg=1.11 xti=3 tnom=27
.ends photodiode
