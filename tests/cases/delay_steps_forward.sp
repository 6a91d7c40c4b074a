Delay step pick, smallest step early
* Delays of codes 0 to 7 are 1.00, 1.60, 2.25, 2.55, 3.20, 3.90, 4.65 and
* 5.45 ns after START crosses half the supply at 5.05 + 20 k ns. The steps are
* 0.60, 0.65, 0.30, 0.65, 0.70, 0.75 and 0.80 ns.
* expect t0 1.00e-9
* expect t1 1.60e-9
* expect t2 2.25e-9
* expect t3 2.55e-9
* expect t4 3.20e-9
* expect t5 3.90e-9
* expect t6 4.65e-9
* expect t7 5.45e-9
* expect step_min_ns 0.30

.param vdd=1.8

* one START pulse per code, as in the delay bench
vstart start 0 pulse(0 1.8 5n 0.1n 0.1n 10n 20n 8)

* one STRB pulse per code, its 0.2 ns rise centred at the delay
vstrb0 strb s1 pulse(0 1.8 5.95n 0.2n 0.2n 8n 1u)
vstrb1 s1 s2 pulse(0 1.8 26.55n 0.2n 0.2n 8n 1u)
vstrb2 s2 s3 pulse(0 1.8 47.20n 0.2n 0.2n 8n 1u)
vstrb3 s3 s4 pulse(0 1.8 67.50n 0.2n 0.2n 8n 1u)
vstrb4 s4 s5 pulse(0 1.8 88.15n 0.2n 0.2n 8n 1u)
vstrb5 s5 s6 pulse(0 1.8 108.85n 0.2n 0.2n 8n 1u)
vstrb6 s6 s7 pulse(0 1.8 129.60n 0.2n 0.2n 8n 1u)
vstrb7 s7 0 pulse(0 1.8 150.40n 0.2n 0.2n 8n 1u)

.tran 0.05n 170n
.include ../../benches/delay_steps.inc
.end
