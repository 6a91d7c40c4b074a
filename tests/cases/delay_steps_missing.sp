Delay step pick with a missing strobe
* The early case with no STRB for code 5, so only seven strobes rise and the
* last delay cannot be measured. The smallest step must then be missing.
* expect step_min_ns 0.30
* must_fail \.meas tran t7 trig v\(start\) .* failed
* must_fail step_min_ns has 0 values, expected 1

.param vdd=1.8

* one START pulse per code, as in the delay bench
vstart start 0 pulse(0 1.8 5n 0.1n 0.1n 10n 20n 8)

* one STRB pulse per code, its 0.2 ns rise centred at the delay
vstrb0 strb s1 pulse(0 1.8 5.95n 0.2n 0.2n 8n 1u)
vstrb1 s1 s2 pulse(0 1.8 26.55n 0.2n 0.2n 8n 1u)
vstrb2 s2 s3 pulse(0 1.8 47.20n 0.2n 0.2n 8n 1u)
vstrb3 s3 s4 pulse(0 1.8 67.50n 0.2n 0.2n 8n 1u)
vstrb4 s4 s5 pulse(0 1.8 88.15n 0.2n 0.2n 8n 1u)
vstrb5 s5 s6 0
vstrb6 s6 s7 pulse(0 1.8 129.60n 0.2n 0.2n 8n 1u)
vstrb7 s7 0 pulse(0 1.8 150.40n 0.2n 0.2n 8n 1u)

.tran 0.05n 170n
.include ../../benches/delay_steps.inc
.end
