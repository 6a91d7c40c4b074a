goa5t standby current after a checkerboard write
.include $ROOT/spice/goa5t_core.spice
.csparam vdd_level={vdd}

* The core has its own supply, so the bench's buffers stay out of the figure.
vcore vdd 0 {vdd}
vbench vbench 0 {vdd}

* 33 clock edges from 5 ns, then the clock stops low
vclock clock_source 0 pulse(0 {vdd} 5n 0.1n 0.1n 9.9n 20n 33)
xclockbuffer clock_source 0 0 vbench vbench clk sky130_fd_sc_hd__buf_4

* Writes to words 0 to 31 in order. Word 2r + h holds 0xFF when r + h is odd,
* which is a physical checkerboard, so D follows A1 xor A0.
vce ce_source 0 pwl(0 {vdd} 627n {vdd} 627.1n 0)
vwen wen_source 0 {vdd}
va0 a0_source 0 pulse(0 {vdd} 7n 0.1n 0.1n 19.9n 40n 16)
va1 a1_source 0 pulse(0 {vdd} 27n 0.1n 0.1n 39.9n 80n 8)
va2 a2_source 0 pulse(0 {vdd} 67n 0.1n 0.1n 79.9n 160n 4)
va3 a3_source 0 pulse(0 {vdd} 147n 0.1n 0.1n 159.9n 320n 2)
va4 a4_source 0 pulse(0 {vdd} 307n 0.1n 0.1n 319.9n 640n 1)
vdata data_source 0 pulse(0 {vdd} 7n 0.1n 0.1n 39.9n 80n 8)

* input buffers
xbce ce_source 0 0 vbench vbench ce sky130_fd_sc_hd__buf_1
xbwen wen_source 0 0 vbench vbench wen sky130_fd_sc_hd__buf_1
xba4 a4_source 0 0 vbench vbench a4 sky130_fd_sc_hd__buf_1
xba3 a3_source 0 0 vbench vbench a3 sky130_fd_sc_hd__buf_1
xba2 a2_source 0 0 vbench vbench a2 sky130_fd_sc_hd__buf_1
xba1 a1_source 0 0 vbench vbench a1 sky130_fd_sc_hd__buf_1
xba0 a0_source 0 0 vbench vbench a0 sky130_fd_sc_hd__buf_1
xbdata data_source 0 0 vbench vbench data sky130_fd_sc_hd__buf_4

xcore clk ce wen a4 a3 a2 a1 a0 data data data data data data data data 0 0 0
+ q7 q6 q5 q4 q3 q2 q1 q0 vdd 0 goa5t_core

.tran 0.5n 2u

* KLU runs the whole core about 1.6 times as fast as SPARSE, with the same time steps.
* trtol=1 keeps the truncation error control tight across the write cycles;
* with the default of 7 the same deck at sf gave a smallest split of 69.2 %
* in one run and 83.1 % in another (design notes, low nodes in standby).
.options klu trtol=1

.control
set num_threads=1
save vcore#branch
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save xcore.xcol{$column}.xc{$row}.q xcore.xcol{$column}.xc{$row}.qb
  end
end
echo "standby: checkerboard write, then the clock stops"
run
rusage totcputime

* standby current, clock stopped for over 1 us
meas tran i_core avg vcore#branch from=1.5u to=2u
let i_standby_ua = -i_core*1e6
echo "i_standby_ua = $&i_standby_ua"

* split between the storage nodes of every cell
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran q_end find v(xcore.xcol{$column}.xc{$row}.q) at=2u
    meas tran qb_end find v(xcore.xcol{$column}.xc{$row}.qb) at=2u
    let split_pct = abs(q_end - qb_end)/vdd_level*100
    echo "split_pct = $&split_pct"
  end
end
.endc
.end
