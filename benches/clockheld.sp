goa5t core read of 1 with the clock held high for 10 us, then the column read back
.include $ROOT/spice/goa5t_core.spice
.csparam vdd_level={vdd}

* Half 1 (A0 = 1) holds the odd words and the far column 15. Word 1 (row 0)
* holds 0xFF and every other word 0x00, so each column of half 1 holds one
* 1 against 15 zeros.
.include $ROOT/benches/core_ic_word1.inc

* Two idle edges at 5 and 25 ns settle the input flops. The edge at 45 ns
* reads word 1, and the clock then stays high until 10275 ns. From the
* edge at 10285 ns the 16 words of half 1 are read back, row j at edge
* 10285 + 20j ns. Every source has a set number of pulses, so nothing
* forces a time step while the clock is held.
.param e=0.1n
vsupply vdd 0 {vdd}
vbeat1 beat1 0 pulse(0 {vdd} 5n {e} {e} 9.9n 20n 2)
vbeat2 beat2 0 pulse(0 {vdd} 10285n {e} {e} 9.9n 20n 16)
vheld held 0 pulse(0 {vdd} 45n {e} {e} 10230n 20u 1)
bclock clock_source 0 v=max(max(v(beat1), v(beat2)), v(held))
xclockbuffer clock_source 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4

* row counter for the read-back, each bit changing midway between edges
va1 a1_source 0 pulse(0 {vdd} 10295n {e} {e} '20n-e' 40n 8)
va2 a2_source 0 pulse(0 {vdd} 10315n {e} {e} '40n-e' 80n 4)
va3 a3_source 0 pulse(0 {vdd} 10355n {e} {e} '80n-e' 160n 2)
va4 a4_source 0 pulse(0 {vdd} 10435n {e} {e} '160n-e' 320n 1)
vce ce_source 0 pwl(0 0 35n 0 '35n+e' {vdd} 55n {vdd} '55n+e' 0
+ 10275n 0 '10275n+e' {vdd} 10595n {vdd} '10595n+e' 0)

* input buffers; the latest strobe, code 7, gives the 15 zeros the most
* time to lift BLB during a read of 1, and every calibrated code is earlier
xbce ce_source 0 0 vdd vdd ce sky130_fd_sc_hd__buf_1
xba4 a4_source 0 0 vdd vdd a4 sky130_fd_sc_hd__buf_1
xba3 a3_source 0 0 vdd vdd a3 sky130_fd_sc_hd__buf_1
xba2 a2_source 0 0 vdd vdd a2 sky130_fd_sc_hd__buf_1
xba1 a1_source 0 0 vdd vdd a1 sky130_fd_sc_hd__buf_1
xbwen 0 0 0 vdd vdd wen sky130_fd_sc_hd__buf_1

xcore clk ce wen a4 a3 a2 a1 vdd
+ 0 0 0 0 0 0 0 0 vdd vdd vdd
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

* The step may grow to 20 ns while the clock is held (50 ps for the
* convergence check). trtol=1 keeps the truncation error control tight
* enough to resolve STRB in the active cycles, where the default of 7 let
* the capture flops take runt clocks (design notes, held-clock bench).
.param maxstep=20n
.tran 0.5n 10610n 0 {maxstep}
.options klu bypass=1 trtol=1

.control
set num_threads=1
save clk ce q7 q6 q5 q4 q3 q2 q1 q0
echo "clockheld: one read of word 1 held 10 us, then 16 reads"
run
rusage totcputime
let half = 0.5*vdd_level

* word 1 just after its read and at the end of the held phase, each bit
* as a share of the supply; the lowest bit is printed
let held_read1_pct = 100
set pick_sense = -1
set pick_worst = held_read1_pct
foreach tsample 64n 10274n
  foreach bit 7 6 5 4 3 2 1 0
    meas tran qv find v(q$bit) at=$tsample
    let pick = qv/vdd_level*100
    .include worst.ctl
    unlet qv
  end
end
echo "held_read1_pct = $&held_read1_pct"

* read back: the read at edge 10285 + 20j ns is sampled 19 ns later;
* word 1 (j = 0) must read 0xFF and every other word 0x00
let bits_ok = 0
let j = 0
while j < 16
  let t = 10304e-9 + 20e-9*j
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
