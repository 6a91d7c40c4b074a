* A bias current source in the top
* top top
* must_fail top: ibias is an ideal source
.subckt top a vdd vss
ibias vdd a 1u
xn a a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
