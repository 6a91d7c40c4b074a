* A source in a subcircuit that the top does not reach
* top top
* expect devices 8 loads 3
.subckt top a y vdd vss
x1 a m vdd vss child
x2 m
+ y vdd vss child
c1 y vss 2f
.ends
.subckt child a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xinv y vss vss vdd vdd b sky130_fd_sc_hd__inv_1
cw b vss 1f $ wire estimate
.ends
.subckt spare a vdd vss
vsense vdd a 0
.ends
