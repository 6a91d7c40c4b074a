* A behavioural source for a logic gate
* top top
* must_fail gate: bnand is a behavioural or controlled source
.subckt top a b y vdd vss
xgate a b y vdd vss gate
.ends
.subckt gate a b y vdd vss
bnand y vss v=v(vdd)*(1-(v(a)>0.9)*(v(b)>0.9))
.ends
