goa5t core read of 1 with the clock held high for 10 us, then the column read back
.include $ROOT/spice/goa5t_core.spice
.csparam vdd_level={vdd}

* Half 1 (A0 = 1) holds the odd words and the far column 15. Cycle k,
* from the edge at 5 + 20k ns, uses row k mod 16, so word 2(k mod 16) + 1.
* Cycles 0 to 15 write 0xFF to word 1 and 0x00 to words 3 to 31, so each
* column of half 1 holds one 1 against 15 zeros. Cycle 16 reads word 1,
* and the clock then stays high from 325 ns to 10555 ns. From the edge at
* 10565 ns (cycle 528, row 0 again) all 16 words are read back.
* Every source has a set number of pulses, so nothing forces a time step
* while the clock is held, and the step may grow to 5 ns there.
.param e=0.1n
vsupply vdd 0 {vdd}
vbeat1 beat1 0 pulse(0 {vdd} 5n {e} {e} 9.9n 20n 17)
vbeat2 beat2 0 pulse(0 {vdd} 10565n {e} {e} 9.9n 20n 16)
vheld held 0 pulse(0 {vdd} 326n {e} {e} 10228n 20u 1)
bclock clock_source 0 v=max(max(v(beat1), v(beat2)), v(held))
xclockbuffer clock_source 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4

* row counter, each bit changing midway between edges: rows 1 to 15 and
* then 0 for cycles 1 to 16, and rows 0 to 15 for cycles 528 to 543
va1p a1p 0 pulse(0 {vdd} 15n {e} {e} '20n-e' 40n 8)
va2p a2p 0 pulse(0 {vdd} 35n {e} {e} '40n-e' 80n 4)
va3p a3p 0 pulse(0 {vdd} 75n {e} {e} '80n-e' 160n 2)
va4p a4p 0 pulse(0 {vdd} 155n {e} {e} '160n-e' 320n 1)
va1q a1q 0 pulse(0 {vdd} 10575n {e} {e} '20n-e' 40n 8)
va2q a2q 0 pulse(0 {vdd} 10595n {e} {e} '40n-e' 80n 4)
va3q a3q 0 pulse(0 {vdd} 10635n {e} {e} '80n-e' 160n 2)
va4q a4q 0 pulse(0 {vdd} 10715n {e} {e} '160n-e' 320n 1)
ba1 a1_source 0 v=v(a1p)+v(a1q)
ba2 a2_source 0 v=v(a2p)+v(a2q)
ba3 a3_source 0 v=v(a3p)+v(a3q)
ba4 a4_source 0 v=v(a4p)+v(a4q)
vce ce_source 0 pwl(0 {vdd} 335n {vdd} '335n+e' 0 10555n 0 '10555n+e' {vdd}
+ 10875n {vdd} '10875n+e' 0)
vwen wen_source 0 pwl(0 {vdd} 315n {vdd} '315n+e' 0)
vdata data_source 0 pwl(0 {vdd} 15n {vdd} '15n+e' 0)

* input buffers; the latest strobe, code 7, gives the 15 zeros the most
* time to lift BLB during a read of 1, and every calibrated code is earlier
xbce ce_source 0 0 vdd vdd ce sky130_fd_sc_hd__buf_1
xbwen wen_source 0 0 vdd vdd wen sky130_fd_sc_hd__buf_1
xba4 a4_source 0 0 vdd vdd a4 sky130_fd_sc_hd__buf_1
xba3 a3_source 0 0 vdd vdd a3 sky130_fd_sc_hd__buf_1
xba2 a2_source 0 0 vdd vdd a2 sky130_fd_sc_hd__buf_1
xba1 a1_source 0 0 vdd vdd a1 sky130_fd_sc_hd__buf_1
xbdata data_source 0 0 vdd vdd data sky130_fd_sc_hd__buf_2

xcore clk ce wen a4 a3 a2 a1 vdd
+ data data data data data data data data vdd vdd vdd
+ q7 q6 q5 q4 q3 q2 q1 q0 vdd 0 goa5t_core

* output loads, one kit input each
xload7 q7 0 0 vdd vdd qb7 sky130_fd_sc_hd__inv_1
xload6 q6 0 0 vdd vdd qb6 sky130_fd_sc_hd__inv_1
xload5 q5 0 0 vdd vdd qb5 sky130_fd_sc_hd__inv_1
xload4 q4 0 0 vdd vdd qb4 sky130_fd_sc_hd__inv_1
xload3 q3 0 0 vdd vdd qb3 sky130_fd_sc_hd__inv_1
xload2 q2 0 0 vdd vdd qb2 sky130_fd_sc_hd__inv_1
xload1 q1 0 0 vdd vdd qb1 sky130_fd_sc_hd__inv_1
xload0 q0 0 0 vdd vdd qb0 sky130_fd_sc_hd__inv_1

* The step may grow to 5 ns while the clock is held; trtol=1 keeps the
* truncation error control tight enough to resolve STRB in the active
* cycles. With the default trtol of 7 the steps reached 0.4 ns across STRB
* and the capture flops took runt clocks (design notes, held-clock bench).
.tran 0.5n 10890n 0 5n

* SPARSE, not KLU: at sf (1.62 V, 70 C) the operating point under KLU
* failed dynamic and true gmin stepping and source stepping and fell back
* to a transient operating point that ran for over an hour; SPARSE found it
* with dynamic gmin stepping in seconds. KLU would run the transient about
* 1.6 times as fast (design notes, held-clock bench).
.options trtol=1

.control
set num_threads=1
save clk q7 q6 q5 q4 q3 q2 q1 q0
echo "clockheld: 16 writes, one read held 10 us, 16 reads"
run
let half = 0.5*vdd_level

* word 1 just after its read and at the end of the held phase, each bit
* as a share of the supply; the lowest bit is printed
let held_read1_pct = 100
set pick_sense = -1
set pick_worst = held_read1_pct
foreach tsample 344n 10554n
  foreach bit 7 6 5 4 3 2 1 0
    meas tran qv find v(q$bit) at=$tsample
    let pick = qv/vdd_level*100
    .include worst.ctl
    unlet qv
  end
end
echo "held_read1_pct = $&held_read1_pct"

* read back: the read at edge 10565 + 20j ns is sampled 19 ns later;
* word 1 (j = 0) must read 0xFF and every other word 0x00
let bits_ok = 0
let j = 0
while j < 16
  let t = 10584e-9 + 20e-9*j
  foreach bit 7 6 5 4 3 2 1 0
    meas tran qv find v(q$bit) at=$&t
    if j = 0
      if qv > half
        let bits_ok = bits_ok + 1
      end
    else
      if qv < half
        let bits_ok = bits_ok + 1
      end
    end
  end
  let j = j + 1
end
echo "bits_ok = $&bits_ok"
.endc
.end
