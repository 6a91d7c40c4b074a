goa5t bit cell leakage at the low node

* The default gmin of 1e-12 S would swamp the sub-pA currents at the low node
.option gmin=1e-18

xq wl we web blb vdd 0 goa5t_bitcell
xqb wl we web blb vdd 0 goa5t_bitcell
vdd vdd 0 {vdd}
vwl wl 0 0
vwe we 0 0
vweb web 0 0
vblb blb 0 0

* Hold the low node at 10% of the supply, X left free
vlowq xq.q 0 {0.1*vdd}
vlowqb xqb.qb 0 {0.1*vdd}

* Off currents of N1 and N3 at one bias: gate, source and body at ground,
* drain at the supply. No other channel of these cells reaches the measuring
* sources, because every other path into them has no drain bias.
xdriver wl we web blbdriver vdd 0 goa5t_bitcell
vdriverx xdriver.x 0 0
vdriverq xdriver.q 0 0
vdriverqb xdriver.qb 0 {vdd}
vdriverblb blbdriver 0 0
xaccess wl we web blbaccess vdd 0 goa5t_bitcell
vaccessx xaccess.x 0 {vdd}
vaccessq xaccess.q 0 {vdd}
vaccessqb xaccess.qb 0 {vdd}
vaccessblb blbaccess 0 0
.csparam vdd={vdd}

.control
op

* Pull-down is the driver channel current out of the low node plus its drain
* junction (ibd is negative in reverse bias). Pull-up is the rest of the
* current at the node: the holding source sinks pull-up minus pull-down.
echo "state Q low"
let i_pull_down = @m.xq.xmn2.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xq.xmn2.msky130_fd_pr__nfet_01v8_lvt[ibd]
let i_pull_up = i(vlowq) + i_pull_down
let ratio = i_pull_down / i_pull_up
let x_mv = 1000 * v(xq.x)
print i_pull_down i_pull_up ratio x_mv

echo "state QB low"
let i_pull_down = @m.xqb.xmn1.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xqb.xmn1.msky130_fd_pr__nfet_01v8_lvt[ibd]
let i_pull_up = i(vlowqb) + i_pull_down
let ratio = i_pull_down / i_pull_up
let x_mv = 1000 * v(xqb.x)
print i_pull_down i_pull_up ratio x_mv

echo "N3 against the driver"
let i_n1_off = i(vdriverx)
let i_n3_off = i(vaccessblb)
let n3_over_n1 = i_n3_off / i_n1_off
print i_n1_off i_n3_off n3_over_n1
.endc
.end
