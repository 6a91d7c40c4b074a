goa5t leakage trial
xc wl we web blb vdd 0 goa5t_bitcell
vdd vdd 0 {vdd}
vwl wl 0 0
vwe we 0 0
vweb web 0 0
vblb blb 0 0
.nodeset v(xc.q)=0 v(xc.qb)={vdd}
.op
.control
run
print v(xc.q) v(xc.qb) v(xc.x)
echo "ratio = 10"
.endc
.end
