* A 0 V source two levels below the top
* top top
* must_fail leaf: vsense is an ideal source
.subckt top a vdd vss
xmid a vdd vss mid
.ends
.subckt mid a vdd vss
xleaf a vdd vss leaf
xn a a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt leaf a vdd vss
vsense vdd vdd_leaf 0
xp a a vdd_leaf vdd_leaf sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
