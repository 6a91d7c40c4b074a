* A capacitor whose value follows a node
* top top
* must_fail top: cvar is a behavioural element
.subckt top a vss
cvar a vss c='1f*(1+v(a))'
.ends
