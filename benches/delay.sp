goa5t strobe delay line, delay per code and off current

* supplies: the line has its own so that its off current can be read
vdd vdd 0 {vdd}
vline vline 0 {vdd}

* Stimulus through kit buffers: one access per code, then EN low. EN rises
* 1.1 ns before START and falls 1 ns after it, as DEN and DSTART do in the
* core at ss, because the dummy column starts its WE ramp at EN.
vstart start_src 0 pulse 0 {vdd} 5n 0.1n 0.1n 10n 20n 8
vcode0 code0_src 0 pulse 0 {vdd} 20n 0.1n 0.1n 19.9n 40n 4
vcode1 code1_src 0 pulse 0 {vdd} 40n 0.1n 0.1n 39.9n 80n 2
vcode2 code2_src 0 pulse 0 {vdd} 80n 0.1n 0.1n 79.9n 160n 1
ven en_src 0 pulse 0 {vdd} 3.9n 0.1n 0.1n 12n 20n 8
xbstart start_src 0 0 vdd vdd start sky130_fd_sc_hd__buf_2
xbcode0 code0_src 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xbcode1 code1_src 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xbcode2 code2_src 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xben en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

xdut start code2 code1 code0 en strb vline 0 goa5t_delayline

* load: eight capture flops, one control input and the wire
xload0 strb d0 0 0 vdd vdd q0 sky130_fd_sc_hd__dfxtp_1
xload1 strb d0 0 0 vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
xload2 strb d0 0 0 vdd vdd q2 sky130_fd_sc_hd__dfxtp_1
xload3 strb d0 0 0 vdd vdd q3 sky130_fd_sc_hd__dfxtp_1
xload4 strb d0 0 0 vdd vdd q4 sky130_fd_sc_hd__dfxtp_1
xload5 strb d0 0 0 vdd vdd q5 sky130_fd_sc_hd__dfxtp_1
xload6 strb d0 0 0 vdd vdd q6 sky130_fd_sc_hd__dfxtp_1
xload7 strb d0 0 0 vdd vdd q7 sky130_fd_sc_hd__dfxtp_1
xcontrol strb 0 0 vdd vdd strb_b sky130_fd_sc_hd__inv_1
vdata d0 0 0
* estimate: STRB wire across the eight readout bits
cwire strb 0 20f

* Lower gmin so that it does not swamp the off current of the line.
.option gmin=1e-15
.tran 50p 400n

* delay per code and the smallest step
.include delay_steps.inc
.meas tran tr7 trig v(start) val={vdd/2} fall=8 targ v(strb) val={vdd/2} fall=8
.meas tran i_line avg i(vline) from=300n to=400n

.meas tran delay_ns_c0 param='t0*1e9'
.meas tran delay_ns_c1 param='t1*1e9'
.meas tran delay_ns_c2 param='t2*1e9'
.meas tran delay_ns_c3 param='t3*1e9'
.meas tran delay_ns_c4 param='t4*1e9'
.meas tran delay_ns_c5 param='t5*1e9'
.meas tran delay_ns_c6 param='t6*1e9'
.meas tran delay_ns_c7 param='t7*1e9'
.meas tran reset_ns_c7 param='tr7*1e9'
.meas tran i_off_na param='-i_line*1e9'

.save v(start) v(strb) i(vline)
.end
