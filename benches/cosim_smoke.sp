goa5t march sequencer and calibration in d_cosim, smoke test

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8

vdd vdd 0 {vdd}

* 50 MHz clock through a kit buffer
vclk clk_src 0 pulse 0 {vdd} 5n 0.2n 0.2n 9.8n 20n
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* bench top compiled by make logic; the path is taken from the working folder
.model march d_cosim simulation="ivlng" sim_args=["build/logic/goa5t_march_top.vvp"]
* One threshold, no unknown band: a 0 to X to 1 input counts as two
* rising edges in the logic.
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n

* clock and Q into the logic
aclk [clk] [clk_d] to_digital
aq [q7 q6 q5 q4 q3 q2 q1 q0] [q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d] to_digital

* logic outputs back to real edges through kit buffers
alogic [clk_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d] [ce_d wen_d a4_d a3_d a2_d a1_d a0_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d code2_d code1_d code0_d mark1_d mark2_d finish_d] march
adac [ce_d wen_d a4_d a3_d a2_d a1_d a0_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d code2_d code1_d code0_d mark1_d mark2_d finish_d] [ce_a wen_a a4_a a3_a a2_a a1_a a0_a d7_a d6_a d5_a d4_a d3_a d2_a d1_a d0_a code2_a code1_a code0_a mark1_a mark2_a finish_a] to_analog
xbce ce_a 0 0 vdd vdd ce sky130_fd_sc_hd__buf_2
xbwen wen_a 0 0 vdd vdd wen sky130_fd_sc_hd__buf_2
xba4 a4_a 0 0 vdd vdd a4 sky130_fd_sc_hd__buf_2
xba3 a3_a 0 0 vdd vdd a3 sky130_fd_sc_hd__buf_2
xba2 a2_a 0 0 vdd vdd a2 sky130_fd_sc_hd__buf_2
xba1 a1_a 0 0 vdd vdd a1 sky130_fd_sc_hd__buf_2
xba0 a0_a 0 0 vdd vdd a0 sky130_fd_sc_hd__buf_2
xbd7 d7_a 0 0 vdd vdd d7 sky130_fd_sc_hd__buf_2
xbd6 d6_a 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
xbd5 d5_a 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
xbd4 d4_a 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
xbd3 d3_a 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
xbd2 d2_a 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
xbd1 d1_a 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
xbd0 d0_a 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
xbcode2 code2_a 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xbcode1 code1_a 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xbcode0 code0_a 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xbmark1 mark1_a 0 0 vdd vdd mark1 sky130_fd_sc_hd__buf_2
xbmark2 mark2_a 0 0 vdd vdd mark2 sky130_fd_sc_hd__buf_2
xbfinish finish_a 0 0 vdd vdd finish sky130_fd_sc_hd__buf_2

* stand-in core: one register written on every write, read back on every read
xwrite ce wen 0 0 vdd vdd write sky130_fd_sc_hd__and2_1
xhold0 q0 d0 write 0 0 vdd vdd next0 sky130_fd_sc_hd__mux2_1
xbit0 clk next0 0 0 vdd vdd q0 sky130_fd_sc_hd__dfxtp_1
xhold1 q1 d1 write 0 0 vdd vdd next1 sky130_fd_sc_hd__mux2_1
xbit1 clk next1 0 0 vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
xhold2 q2 d2 write 0 0 vdd vdd next2 sky130_fd_sc_hd__mux2_1
xbit2 clk next2 0 0 vdd vdd q2 sky130_fd_sc_hd__dfxtp_1
xhold3 q3 d3 write 0 0 vdd vdd next3 sky130_fd_sc_hd__mux2_1
xbit3 clk next3 0 0 vdd vdd q3 sky130_fd_sc_hd__dfxtp_1
xhold4 q4 d4 write 0 0 vdd vdd next4 sky130_fd_sc_hd__mux2_1
xbit4 clk next4 0 0 vdd vdd q4 sky130_fd_sc_hd__dfxtp_1
xhold5 q5 d5 write 0 0 vdd vdd next5 sky130_fd_sc_hd__mux2_1
xbit5 clk next5 0 0 vdd vdd q5 sky130_fd_sc_hd__dfxtp_1
xhold6 q6 d6 write 0 0 vdd vdd next6 sky130_fd_sc_hd__mux2_1
xbit6 clk next6 0 0 vdd vdd q6 sky130_fd_sc_hd__dfxtp_1
xhold7 q7 d7 write 0 0 vdd vdd next7 sky130_fd_sc_hd__mux2_1
xbit7 clk next7 0 0 vdd vdd q7 sky130_fd_sc_hd__dfxtp_1

* loads on the marks, CODE and FINISH
xloadcode2 code2 0 0 vdd vdd code2_b sky130_fd_sc_hd__inv_1
xloadcode1 code1 0 0 vdd vdd code1_b sky130_fd_sc_hd__inv_1
xloadcode0 code0 0 0 vdd vdd code0_b sky130_fd_sc_hd__inv_1
xloadmark1 mark1 0 0 vdd vdd mark1_b sky130_fd_sc_hd__inv_1
xloadmark2 mark2 0 0 vdd vdd mark2_b sky130_fd_sc_hd__inv_1
xloadfinish finish 0 0 vdd vdd finish_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save clk mark1 mark2 finish q0
tran 0.2n 6.6u
meas tran t_mark1 when v(mark1)=0.9 rise=1
meas tran t_mark2 when v(mark2)=0.9 rise=1
meas tran t_finish when v(finish)=0.9 rise=1
rusage totcputime
.endc
.end
