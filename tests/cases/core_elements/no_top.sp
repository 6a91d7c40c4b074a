* A netlist without the top block
* top top
* must_fail no definition of top
.subckt other a vss
c1 a vss 1f
.ends
