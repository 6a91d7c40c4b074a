Guard step with word 31 before every strobe
* Delays of codes 0 to 7 are 1.00, 1.60, 2.25, 2.55, 3.20, 3.90, 4.65, 5.45 ns after START.
* Word 31 at 0.50 ns passes at code 0, so code 1 is in use with a step of
* 0.60 ns.
* expect first_code 0
* expect code_in_use 1
* expect guard_step_ns 0.6
* expect stopped_ns 35

* one START pulse per code, crossing half the supply at 5.05 + 20 k ns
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

.tran 0.01n 170n

.control
stop when time > 15.5n
run
let vdd_level = 1.8
let word_capture = 5.55e-9
set pulse_ends = ( 15.5n 35.5n 55.5n 75.5n 95.5n 115.5n 135.5n 155.5n )
.include ../../benches/guard_step.ctl
let stopped_ns = floor(time[length(time) - 1] * 1e9)
print first_code
print code_in_use
print guard_step_ns
print stopped_ns
.endc
.end
