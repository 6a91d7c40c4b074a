* An ideal switch in place of a pass gate
* top top
* must_fail top: spass is an ideal switch
.model pass sw vt=0.9 ron=100 roff=1g
.subckt top a y g vss
spass a y g vss pass
.ends
