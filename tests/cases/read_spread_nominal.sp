Read spread of alike paths without mismatch
* Every path falls at 5.50 ns in read B and word 31 at 12.70 ns in read A,
* with mismatch off, as in a nominal run, so the spread is printed. Read A
* comes 7.20 ns after read B and its access 7.20 ns after, so the spread is 0.
* expect read_spread_ns 0
* expect content_shift_ns 0
* expect read_mean_ns 2.5

* each bitline falls through half of 1.8 V in read B, is precharged at 9 ns,
* and word 31's bitlines fall again in read A
.subckt row0 vss
vedge0 bl0 0 pwl(0 1.8 5.40n 1.8 5.60n 0 8.90n 0 9.10n 1.8)
vedge1 bl1 0 pwl(0 1.8 5.40n 1.8 5.60n 0 8.90n 0 9.10n 1.8)
vedge2 bl2 0 pwl(0 1.8 5.40n 1.8 5.60n 0 8.90n 0 9.10n 1.8)
vedge3 bl3 0 pwl(0 1.8 5.40n 1.8 5.60n 0 8.90n 0 9.10n 1.8)
.ends
xrow0 0 row0

.subckt row1 vss
vedge0 bl0 0 pwl(0 1.8 5.40n 1.8 5.60n 0 8.90n 0 9.10n 1.8)
vedge1 bl1 0 pwl(0 1.8 5.40n 1.8 5.60n 0 8.90n 0 9.10n 1.8 12.60n 1.8 12.80n 0)
vedge2 bl2 0 pwl(0 1.8 5.40n 1.8 5.60n 0 8.90n 0 9.10n 1.8)
vedge3 bl3 0 pwl(0 1.8 5.40n 1.8 5.60n 0 8.90n 0 9.10n 1.8 12.60n 1.8 12.80n 0)
.subckt capture0 vss
vm m 0 pwl(0 1.8 5.90n 1.8 6.10n 0 8.90n 0 9.10n 1.8 13.10n 1.8 13.30n 0)
.ends
xout0 0 capture0
.subckt capture1 vss
vm m 0 pwl(0 1.8 5.90n 1.8 6.10n 0 8.90n 0 9.10n 1.8 13.10n 1.8 13.30n 0)
.ends
xout1 0 capture1
.ends
xrow1 0 row1

* access and wordlines: an X reset pulse near 1 ns, read B, then read A
vaccess access 0 pwl(0 0 0.90n 0 1.10n 1.8 1.90n 1.8 2.10n 0 2.70n 0 2.90n 1.8 8.40n 1.8 8.60n 0 9.90n 0 10.10n 1.8)
vwl0 wl0 0 pwl(0 0 0.90n 0 1.10n 1.8 1.90n 1.8 2.10n 0 2.90n 0 3.10n 1.8 8.50n 1.8 8.70n 0)
vwl1 wl1 0 pwl(0 0 0.90n 0 1.10n 1.8 1.90n 1.8 2.10n 0 2.90n 0 3.10n 1.8 8.50n 1.8 8.70n 0)

.control
tran 0.01n 16n
let vdd_level = 1.8
let mismatch_on = 0
set read_from = 2.5n
set read_end = 8n
set word_from = 9.5n
set read_rows = ( 0 1 )
set read_paths = ( 0 1 2 3 )
set word_row = 1
set word_paths = ( 1 3 )
set word_bits = ( 0 1 )
.include ../../benches/read_spread.ctl
print read_spread_ns
print content_shift_ns
print read_mean_ns
print read_sigma_ns
let word_capture_ns = word_capture * 1e9
print word_capture_ns
.endc
.end
