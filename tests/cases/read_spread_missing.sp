Read spread with a bitline that never falls
* The forward case with path 2 of row 0 held high. The slowest and the mean
* must then be missing, not taken over the seven paths that fell.
* expect read_spread_ns 0.20
* expect read_mean_ns 2.45
* must_fail meas tran bitline_off when v\(xrow0\.bl2\).* failed
* must_fail read_spread_ns has 0 values, expected 1
* must_fail read_mean_ns has 0 values, expected 1

* one node falling or rising through half of 1.8 V at t
.subckt falling node t=1n
vedge node 0 pwl(0 1.8 {t-0.1n} 1.8 {t+0.1n} 0)
.ends
.subckt capture t=1n
vedge m 0 pwl(0 1.8 {t-0.1n} 1.8 {t+0.1n} 0)
.ends

.subckt row0 vss
xedge0 bl0 falling t=5.3n
xedge1 bl1 falling t=5.9n
vhigh2 bl2 vss 1.8
xedge3 bl3 falling t=5.4n
.ends
xrow0 0 row0

.subckt row1 vss
xedge0 bl0 falling t=5.6n
xedge1 bl1 falling t=5.7n
xedge2 bl2 falling t=5.2n
xedge3 bl3 falling t=5.45n
xout0 capture t=6.1n
xout1 capture t=6.25n
.ends
xrow1 0 row1

* wordlines: an X reset pulse near 1 ns, then the read
vwl0 wl0 0 pwl(0 0 0.9n 0 1.1n 1.8 1.9n 1.8 2.1n 0 2.90n 0 3.10n 1.8)
vwl1 wl1 0 pwl(0 0 0.9n 0 1.1n 1.8 1.9n 1.8 2.1n 0 3.00n 0 3.20n 1.8)

.control
tran 0.01n 8n
let vdd_level = 1.8
let mismatch_on = 1
set read_from = 2.5n
set read_rows = ( 0 1 )
set read_paths = ( 0 1 2 3 )
set word_row = 1
set word_paths = ( 1 3 )
set word_bits = ( 0 1 )
.include ../../benches/read_spread.ctl
print read_spread_ns
print read_mean_ns
print read_sigma_ns
let word_capture_ns = word_capture * 1e9
print word_capture_ns
.endc
.end
