Known answer of the march access measurement
* The read of word 1 is marked at 107.2 ns, so its clock edge is the one at
* 105.05 ns, and the read of word 3 is marked at 207.2 ns, after the edge at
* 205.05 ns. Q of bit b rises 3.00 + 0.25 b ns after the first edge and falls
* 4.10 + 0.30 b ns after the second, each edge a 0.4 ns ramp centred on that
* time. Bits 7 and 0 also pulse before the first read, which a measure
* without its start time would find.
* expect t_access_ns 4.75 6.20 4.50 5.90 4.25 5.60 4.00 5.30 3.75 5.00 3.50 4.70 3.25 4.40 3.00 4.10

.csparam vdd_level=1.8

* clock and read marks
vclock clk 0 pulse(0 1.8 5n 0.1n 0.1n 9.9n 20n)
vmark1 mark1 0 pwl(0 0 107.0n 0 107.4n 1.8)
vmark2 mark2 0 pwl(0 0 207.0n 0 207.4n 1.8)

* read data
vq7 q7 0 pwl(0 0 40.0n 0 40.4n 1.8 60.0n 1.8 60.4n 0 109.60n 0 110.00n 1.8 211.05n 1.8 211.45n 0)
vq6 q6 0 pwl(0 0 109.35n 0 109.75n 1.8 210.75n 1.8 211.15n 0)
vq5 q5 0 pwl(0 0 109.10n 0 109.50n 1.8 210.45n 1.8 210.85n 0)
vq4 q4 0 pwl(0 0 108.85n 0 109.25n 1.8 210.15n 1.8 210.55n 0)
vq3 q3 0 pwl(0 0 108.60n 0 109.00n 1.8 209.85n 1.8 210.25n 0)
vq2 q2 0 pwl(0 0 108.35n 0 108.75n 1.8 209.55n 1.8 209.95n 0)
vq1 q1 0 pwl(0 0 108.10n 0 108.50n 1.8 209.25n 1.8 209.65n 0)
vq0 q0 0 pwl(0 0 25.0n 0 25.4n 1.8 45.0n 1.8 45.4n 0 107.85n 0 108.25n 1.8 208.95n 1.8 209.35n 0)

.control
let half = 0.5*vdd_level
tran 0.05n 250n
.include ../../benches/march_access.ctl
.endc
.end
