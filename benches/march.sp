goa5t march with start-up calibration
.include $ROOT/spice/goa5t_core.spice
.csparam vdd_level={vdd}

* Every cell starts at 0, so that the run starts from a defined state. The
* calibration fills word 31's column-mates with ones itself.
.include $ROOT/benches/core_ic_zero.inc

* Maximum time step (50 ps for the convergence check), clock period and
* run length. ngspice lowers trtol to 1 for a deck with XSPICE devices, and
* xtrtol can raise it again (0 keeps 1). trtol 2 alone stopped on a time
* step too small at a clock edge at ss. With the trapezoidal rule damped to
* xmu 0.45 it took a third less CPU at tt and ss with the same reads, but
* only on the delay line before the dummy column, so the march keeps 1.
.param maxstep=100p period=20n cycles=825 xtrtol=0
.csparam maxstep={maxstep}
.csparam period={period}
.csparam tstop={cycles*period}
.csparam xtrtol={xtrtol}

* supply and clock
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 5n 0.1n 0.1n {period/2-0.1n} {period})
xclockbuffer clock_source 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4

* sequencer and calibration logic in Icarus
.model march d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/goa5t_march_top.vvp"]
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n

aclock [clk] [clk_d] to_digital
aq [q7 q6 q5 q4 q3 q2 q1 q0] [q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d] to_digital
alogic [clk_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d]
+ [ce_d wen_d a4_d a3_d a2_d a1_d a0_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d
+ code2_d code1_d code0_d mark1_d mark2_d finish_d] march
adac [ce_d wen_d a4_d a3_d a2_d a1_d a0_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d
+ code2_d code1_d code0_d mark1_d mark2_d finish_d]
+ [ce_a wen_a a4_a a3_a a2_a a1_a a0_a d7_a d6_a d5_a d4_a d3_a d2_a d1_a d0_a
+ code2_a code1_a code0_a mark1_a mark2_a finish_a] to_analog

* input buffers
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
xbmark1 mark1_a 0 0 vdd vdd mark1 sky130_fd_sc_hd__buf_1
xbmark2 mark2_a 0 0 vdd vdd mark2 sky130_fd_sc_hd__buf_1
xbfinish finish_a 0 0 vdd vdd finish sky130_fd_sc_hd__buf_1

xcore clk ce wen a4 a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0 code2 code1 code0
+ q7 q6 q5 q4 q3 q2 q1 q0 vdd vdd vdd vdd vdd 0 goa5t_core

* output loads, one kit input each
xload7 q7 0 0 vdd vdd qb7 sky130_fd_sc_hd__inv_1
xload6 q6 0 0 vdd vdd qb6 sky130_fd_sc_hd__inv_1
xload5 q5 0 0 vdd vdd qb5 sky130_fd_sc_hd__inv_1
xload4 q4 0 0 vdd vdd qb4 sky130_fd_sc_hd__inv_1
xload3 q3 0 0 vdd vdd qb3 sky130_fd_sc_hd__inv_1
xload2 q2 0 0 vdd vdd qb2 sky130_fd_sc_hd__inv_1
xload1 q1 0 0 vdd vdd qb1 sky130_fd_sc_hd__inv_1
xload0 q0 0 0 vdd vdd qb0 sky130_fd_sc_hd__inv_1
xloadfinish finish 0 0 vdd vdd finish_b sky130_fd_sc_hd__inv_1

* KLU runs the whole core about 1.6 times as fast as SPARSE, with the same time
* steps. Bypass skips the idle cells' evaluation.
.options klu bypass=1

.control
set num_threads=1
if xtrtol > 0
  set xtrtol = $&xtrtol
end
save clk mark1 mark2 finish q7 q6 q5 q4 q3 q2 q1 q0 ce wen xcore.strb
let half = 0.5*vdd_level

* Stop once the sequencer has printed its counts. The longest sweep is
* about 750 cycles, so 825 cycles are never the end of a complete run.
stop when v(finish) > 0.9
echo "march: whole core, calibration, checkerboard and sweep"
tran 0.5n $&tstop 0 $&maxstep
rusage totcputime

* read access of word 1 and word 3
.include march_access.ctl

* smallest STRB peak over every read
let strobe_in = v(xcore.strb)
let strobe_ce = v(ce)
let strobe_wen = v(wen)
let strobe_first_edge = 5e-9
let strobe_period = period
.include strobe_peak.ctl
.endc
.end
