* A subcircuit that is cut off before its end
* top top
* must_fail top is not closed
.subckt top a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
