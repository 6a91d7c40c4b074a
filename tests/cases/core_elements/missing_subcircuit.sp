* An instance of a block that is not in the netlists
* top top
* must_fail top: xsense calls sense, which has no definition
.subckt top a y vdd vss
xsense a y vdd vss sense
.ends
