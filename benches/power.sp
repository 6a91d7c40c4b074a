goa5t supply current with alternating writes and reads
.include $ROOT/spice/goa5t_core.spice
.csparam vdd_level={vdd}
.include $ROOT/benches/core_ic_zero.inc

* maximum time step, 50 ps for the convergence check
.param maxstep=2n

* The core has its own supply, so the bench's buffers stay out of the figure.
vcore vdd 0 {vdd}
vbench vbench 0 {vdd}

* split of the core's current, one branch per supply pin
vctrl vdd vdd_ctrl 0
vdecoder vdd vdd_decoder 0
vdelay vdd vdd_delay 0
vcolumns vdd vdd_columns 0
vreadout vdd vdd_readout 0

vclock clock_source 0 pulse(0 {vdd} 5n 0.1n 0.1n 9.9n 20n)
xclockbuffer clock_source 0 0 vbench vbench clk sky130_fd_sc_hd__buf_4

* Each word is written and then read in the next cycle, stepping through
* the words in order. The data alternates 0x55 and 0xAA from one word to the
* next, so every column's write driver and bitline switch.
vce ce_source 0 {vdd}
vwen wen_source 0 pulse({vdd} 0 7n 0.1n 0.1n 19.9n 40n)
va0 a0_source 0 pulse(0 {vdd} 47n 0.1n 0.1n 39.9n 80n)
va1 a1_source 0 pulse(0 {vdd} 87n 0.1n 0.1n 79.9n 160n)
va2 a2_source 0 pulse(0 {vdd} 167n 0.1n 0.1n 159.9n 320n)
va3 a3_source 0 pulse(0 {vdd} 327n 0.1n 0.1n 319.9n 640n)
va4 a4_source 0 0
vdata data_source 0 pulse(0 {vdd} 47n 0.1n 0.1n 39.9n 80n)

* input buffers
xbce ce_source 0 0 vbench vbench ce sky130_fd_sc_hd__buf_1
xbwen wen_source 0 0 vbench vbench wen sky130_fd_sc_hd__buf_1
xba4 a4_source 0 0 vbench vbench a4 sky130_fd_sc_hd__buf_1
xba3 a3_source 0 0 vbench vbench a3 sky130_fd_sc_hd__buf_1
xba2 a2_source 0 0 vbench vbench a2 sky130_fd_sc_hd__buf_1
xba1 a1_source 0 0 vbench vbench a1 sky130_fd_sc_hd__buf_1
xba0 a0_source 0 0 vbench vbench a0 sky130_fd_sc_hd__buf_1
xbdata data_source 0 0 vbench vbench data sky130_fd_sc_hd__buf_4
xbinverse data_source 0 0 vbench vbench inverse sky130_fd_sc_hd__inv_4

xcore clk ce wen a4 a3 a2 a1 a0 inverse data inverse data inverse data inverse data 0 vbench vbench
+ q7 q6 q5 q4 q3 q2 q1 q0 vdd_ctrl vdd_decoder vdd_delay vdd_columns vdd_readout 0 goa5t_core

* output loads, one kit input each
xload7 q7 0 0 vbench vbench qb7 sky130_fd_sc_hd__inv_1
xload6 q6 0 0 vbench vbench qb6 sky130_fd_sc_hd__inv_1
xload5 q5 0 0 vbench vbench qb5 sky130_fd_sc_hd__inv_1
xload4 q4 0 0 vbench vbench qb4 sky130_fd_sc_hd__inv_1
xload3 q3 0 0 vbench vbench qb3 sky130_fd_sc_hd__inv_1
xload2 q2 0 0 vbench vbench qb2 sky130_fd_sc_hd__inv_1
xload1 q1 0 0 vbench vbench qb1 sky130_fd_sc_hd__inv_1
xload0 q0 0 0 vbench vbench qb0 sky130_fd_sc_hd__inv_1

.tran 0.5n 405n 0 {maxstep}

* KLU runs the whole core about 1.6 times as fast as SPARSE, with the same time
* steps. Bypass skips the idle cells' evaluation.
.options klu bypass=1

.control
set num_threads=1
save vcore#branch v(xcore.all)
save vctrl#branch vdecoder#branch vdelay#branch
save vcolumns#branch vreadout#branch
echo "power: alternating writes and reads at 50 MHz"
run
rusage totcputime

* average over 16 cycles, after the first two pairs
meas tran i_core avg vcore#branch from=85n to=405n
let i_active_ua = -i_core*1e6
echo "i_active_ua = $&i_active_ua"

* split by supply branch, with the decoder's current while ALL is high
* taken as the X reset
let all_high = v(xcore.all) gt vdd_level/2
let i_reset = vdecoder#branch * all_high
meas tran i_ctrl avg vctrl#branch from=85n to=405n
meas tran i_decoder avg vdecoder#branch from=85n to=405n
meas tran i_xreset avg i_reset from=85n to=405n
meas tran i_delay avg vdelay#branch from=85n to=405n
meas tran i_columns avg vcolumns#branch from=85n to=405n
meas tran i_readout avg vreadout#branch from=85n to=405n
let i_control_ua = i_ctrl*1e6
let i_decoder_ua = (i_decoder - i_xreset)*1e6
let i_xreset_ua = i_xreset*1e6
let i_columns_ua = i_columns*1e6
let i_delay_readout_ua = (i_delay + i_readout)*1e6
let i_split_sum_ua = i_control_ua + i_decoder_ua + i_xreset_ua + i_columns_ua + i_delay_readout_ua
echo "i_control_ua = $&i_control_ua"
echo "i_decoder_ua = $&i_decoder_ua"
echo "i_xreset_ua = $&i_xreset_ua"
echo "i_columns_ua = $&i_columns_ua"
echo "i_delay_readout_ua = $&i_delay_readout_ua"
echo "i_split_sum_ua = $&i_split_sum_ua"
.endc
.end
