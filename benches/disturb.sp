goa5t column read disturb, one 0 read 128 times

vdd vdd 0 {vdd}
vlow low 0 0
.csparam vdd={vdd}

* Column with its wire load and readout input
xbwr swr 0 0 vdd vdd wr sky130_fd_sc_hd__buf_2
xbrd srd 0 0 vdd vdd rd sky130_fd_sc_hd__buf_2
xbpch srd 0 0 vdd vdd pch_b sky130_fd_sc_hd__buf_2
xbdin sdin 0 0 vdd vdd din sky130_fd_sc_hd__buf_2
xbwl0 swl0 0 0 vdd vdd wl0 sky130_fd_sc_hd__buf_4
xbwl1 sall 0 0 vdd vdd wl1 sky130_fd_sc_hd__buf_4
xbwl2 sall 0 0 vdd vdd wl2 sky130_fd_sc_hd__buf_4
xbwl3 sall 0 0 vdd vdd wl3 sky130_fd_sc_hd__buf_4
xbwl4 sall 0 0 vdd vdd wl4 sky130_fd_sc_hd__buf_4
xbwl5 sall 0 0 vdd vdd wl5 sky130_fd_sc_hd__buf_4
xbwl6 sall 0 0 vdd vdd wl6 sky130_fd_sc_hd__buf_4
xbwl7 sall 0 0 vdd vdd wl7 sky130_fd_sc_hd__buf_4
xbwl8 sall 0 0 vdd vdd wl8 sky130_fd_sc_hd__buf_4
xbwl9 sall 0 0 vdd vdd wl9 sky130_fd_sc_hd__buf_4
xbwl10 sall 0 0 vdd vdd wl10 sky130_fd_sc_hd__buf_4
xbwl11 sall 0 0 vdd vdd wl11 sky130_fd_sc_hd__buf_4
xbwl12 sall 0 0 vdd vdd wl12 sky130_fd_sc_hd__buf_4
xbwl13 sall 0 0 vdd vdd wl13 sky130_fd_sc_hd__buf_4
xbwl14 sall 0 0 vdd vdd wl14 sky130_fd_sc_hd__buf_4
xbwl15 sall 0 0 vdd vdd wl15 sky130_fd_sc_hd__buf_4
xcol wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 din wr rd pch_b bl blb we web vdd 0 goa5t_column
xwire wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 blb we web bl 0 goa5t_colwire
xload bl 0 0 vdd vdd blout sky130_fd_sc_hd__inv_1

* Access sequence at 50 MHz: RD and PCH_B, WL0, X reset on every wordline
vwr swr 0 pwl(0 0 1n 0 1.1n {vdd} 5.5n {vdd} 5.6n 0)
vwlw swl0 wlr pwl(0 0 2n 0 2.1n {vdd} 4.5n {vdd} 4.6n 0)
vdin sdin 0 0
vrd srd 0 pulse(0 {vdd} 21n 0.1n 0.1n 6.4n 20n 128)
vwlr wlr sall pulse(0 {vdd} 21.6n 0.1n 0.1n 5.3n 20n 128)
vall sall 0 pulse(0 {vdd} 9n 0.1n 0.1n 1.9n 20n)

* Start cell 0 at 1, so that the write must flip it
.ic v(xcol.xc0.q)={vdd} v(xcol.xc0.qb)=0 v(xcol.xc1.q)=0 v(xcol.xc1.qb)={vdd} v(xcol.xc2.q)={vdd} v(xcol.xc2.qb)=0 v(xcol.xc3.q)=0 v(xcol.xc3.qb)={vdd}
+ v(xcol.xc4.q)={vdd} v(xcol.xc4.qb)=0 v(xcol.xc5.q)=0 v(xcol.xc5.qb)={vdd} v(xcol.xc6.q)={vdd} v(xcol.xc6.qb)=0 v(xcol.xc7.q)=0 v(xcol.xc7.qb)={vdd}
+ v(xcol.xc8.q)={vdd} v(xcol.xc8.qb)=0 v(xcol.xc9.q)=0 v(xcol.xc9.qb)={vdd} v(xcol.xc10.q)={vdd} v(xcol.xc10.qb)=0 v(xcol.xc11.q)=0 v(xcol.xc11.qb)={vdd}
+ v(xcol.xc12.q)={vdd} v(xcol.xc12.qb)=0 v(xcol.xc13.q)=0 v(xcol.xc13.qb)={vdd} v(xcol.xc14.q)={vdd} v(xcol.xc14.qb)=0 v(xcol.xc15.q)=0 v(xcol.xc15.qb)={vdd}
* Cap the step at 300 ps, because the mismatch rows run this deck 80 times.
* Against 40 ps steps at ss, the lowest QB moved by 0.2 mV and the late creep
* of Q by 0.01 mV (100 ps steps had moved that creep by 1.2 mV), and 300 ps
* takes two thirds of the CPU time of 100 ps.
.param maxstep=300p
.tran 20p 2580n 0 {maxstep}
.save v(xcol.xc0.q) v(xcol.xc0.qb) v(bl)
+ v(xcol.xc1.q) v(xcol.xc2.qb) v(xcol.xc3.q) v(xcol.xc4.qb) v(xcol.xc5.q) v(xcol.xc6.qb) v(xcol.xc7.q) v(xcol.xc8.qb) v(xcol.xc9.q) v(xcol.xc10.qb) v(xcol.xc11.q) v(xcol.xc12.qb) v(xcol.xc13.q) v(xcol.xc14.qb) v(xcol.xc15.q)

.control
run

* Strobe 3 ns after WL0 rises in each read
let reads_ok = 0
let n = 0
while n < 128
  let t = (21.6 + 3.0 + 20 * n) * 1e-9
  meas tran bl_strobe find v(bl) at=$&t
  if bl_strobe < vdd / 2
    let reads_ok = reads_ok + 1
  end
  let n = n + 1
end

* Track QB and Q of the read cell
meas tran qb_min min v(xcol.xc0.qb) from=20n to=2580n
meas tran q_max max v(xcol.xc0.q) from=20n to=2580n
meas tran q_first find v(xcol.xc0.q) at=39.5n
meas tran q_late find v(xcol.xc0.q) at=2259.5n
meas tran q_last find v(xcol.xc0.q) at=2579.5n
let qb_min_pct = 100 * qb_min / vdd
let q_max_pct = 100 * q_max / vdd
let q_creep_mv = 1000 * (q_last - q_first)
let q_late_creep_mv = 1000 * (q_last - q_late)

* Track the low nodes of the idle rows over the last 16 reads
let idle_end_max = -vdd
let idle_creep_max = -vdd
set pick_sense = 1
foreach cell 2 4 6 8 10 12 14
  meas tran low_late find v(xcol.xc{$cell}.qb) at=2259.5n
  meas tran low_last find v(xcol.xc{$cell}.qb) at=2579.5n
  let pick = low_last
  set pick_worst = idle_end_max
  .include worst.ctl
  let pick = low_last - low_late
  set pick_worst = idle_creep_max
  .include worst.ctl
  unlet low_late low_last
end
foreach cell 1 3 5 7 9 11 13 15
  meas tran low_late find v(xcol.xc{$cell}.q) at=2259.5n
  meas tran low_last find v(xcol.xc{$cell}.q) at=2579.5n
  let pick = low_last
  set pick_worst = idle_end_max
  .include worst.ctl
  let pick = low_last - low_late
  set pick_worst = idle_creep_max
  .include worst.ctl
  unlet low_late low_last
end
let idle_end_pct = 100 * idle_end_max / vdd
let idle_late_creep_mv = 1000 * idle_creep_max
print qb_min_pct q_max_pct q_creep_mv q_late_creep_mv idle_end_pct idle_late_creep_mv reads_ok
.endc
.end
