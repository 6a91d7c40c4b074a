* An ideal amplifier in place of a sense stage
* top top
* must_fail top: esense is a behavioural or controlled source
.subckt top a y vss
esense y vss a vss 100
.ends
