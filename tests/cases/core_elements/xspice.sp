* An XSPICE gate in place of a kit cell
* top top
* must_fail top: ainv is an XSPICE model
.subckt top a y
ainv a y inverter
.model inverter d_inverter
.ends
