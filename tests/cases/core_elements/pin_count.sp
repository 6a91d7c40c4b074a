* A kit cell given one node too few
* top top
* must_fail top: xinv gives 5 nodes to sky130_fd_sc_hd__inv_1, which has 6 pins
.subckt top a y vdd vss
xinv a vss vdd vdd y sky130_fd_sc_hd__inv_1
.ends
