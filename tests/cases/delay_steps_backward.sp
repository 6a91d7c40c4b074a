Delay step pick, one step backwards
* Code 3 is 0.10 ns faster than code 2 (delays 1.00, 1.60, 2.25, 2.15, 2.80,
* 3.50, 4.25 and 5.05 ns), so the smallest step is negative.
* expect step_min_ns -0.10

.param vdd=1.8

* one START pulse per code, as in the delay bench
vstart start 0 pulse(0 1.8 5n 0.1n 0.1n 10n 20n 8)

* one STRB pulse per code, its 0.2 ns rise centred at the delay
vstrb0 strb s1 pulse(0 1.8 5.95n 0.2n 0.2n 8n 1u)
vstrb1 s1 s2 pulse(0 1.8 26.55n 0.2n 0.2n 8n 1u)
vstrb2 s2 s3 pulse(0 1.8 47.20n 0.2n 0.2n 8n 1u)
vstrb3 s3 s4 pulse(0 1.8 67.10n 0.2n 0.2n 8n 1u)
vstrb4 s4 s5 pulse(0 1.8 87.75n 0.2n 0.2n 8n 1u)
vstrb5 s5 s6 pulse(0 1.8 108.45n 0.2n 0.2n 8n 1u)
vstrb6 s6 s7 pulse(0 1.8 129.20n 0.2n 0.2n 8n 1u)
vstrb7 s7 0 pulse(0 1.8 150.00n 0.2n 0.2n 8n 1u)

.tran 0.05n 170n
.include ../../benches/delay_steps.inc
.end
