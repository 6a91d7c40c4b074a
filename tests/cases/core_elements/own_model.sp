* A transistor on a model of its own
* top top
* must_fail top: mn is neither a kit device nor a wire load
.subckt top a y vss
mn y a vss vss ideal_nmos w=1u l=1u
.model ideal_nmos nmos level=1
.ends
