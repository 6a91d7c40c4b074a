Delay step pick, smallest step late
* The steps of the early case in reverse order (0.80, 0.75, 0.70, 0.65, 0.30,
* 0.65 and 0.60 ns), so delays of 1.00, 1.80, 2.55, 3.25, 3.90, 4.20, 4.85 and
* 5.45 ns.
* expect step_min_ns 0.30

.param vdd=1.8

* one START pulse per code, as in the delay bench
vstart start 0 pulse(0 1.8 5n 0.1n 0.1n 10n 20n 8)

* one STRB pulse per code, its 0.2 ns rise centred at the delay
vstrb0 strb s1 pulse(0 1.8 5.95n 0.2n 0.2n 8n 1u)
vstrb1 s1 s2 pulse(0 1.8 26.75n 0.2n 0.2n 8n 1u)
vstrb2 s2 s3 pulse(0 1.8 47.50n 0.2n 0.2n 8n 1u)
vstrb3 s3 s4 pulse(0 1.8 68.20n 0.2n 0.2n 8n 1u)
vstrb4 s4 s5 pulse(0 1.8 88.85n 0.2n 0.2n 8n 1u)
vstrb5 s5 s6 pulse(0 1.8 109.15n 0.2n 0.2n 8n 1u)
vstrb6 s6 s7 pulse(0 1.8 129.80n 0.2n 0.2n 8n 1u)
vstrb7 s7 0 pulse(0 1.8 150.40n 0.2n 0.2n 8n 1u)

.tran 0.05n 170n
.include ../../benches/delay_steps.inc
.end
