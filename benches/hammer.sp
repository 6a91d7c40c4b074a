goa5t column hammer, one cell read 32 times against 15 opposite cells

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

* Column one with its wire load and readout input
xbwrone swr 0 0 vdd vdd wrone sky130_fd_sc_hd__buf_2
xbrdone srd 0 0 vdd vdd rdone sky130_fd_sc_hd__buf_2
xbpchone srd 0 0 vdd vdd pch_bone sky130_fd_sc_hd__buf_2
xbdinone sdin 0 0 vdd vdd dinone sky130_fd_sc_hd__buf_2
xbwl0one swl0 0 0 vdd vdd wl0one sky130_fd_sc_hd__buf_4
xbwl1one sall 0 0 vdd vdd wl1one sky130_fd_sc_hd__buf_4
xbwl2one sall 0 0 vdd vdd wl2one sky130_fd_sc_hd__buf_4
xbwl3one sall 0 0 vdd vdd wl3one sky130_fd_sc_hd__buf_4
xbwl4one sall 0 0 vdd vdd wl4one sky130_fd_sc_hd__buf_4
xbwl5one sall 0 0 vdd vdd wl5one sky130_fd_sc_hd__buf_4
xbwl6one sall 0 0 vdd vdd wl6one sky130_fd_sc_hd__buf_4
xbwl7one sall 0 0 vdd vdd wl7one sky130_fd_sc_hd__buf_4
xbwl8one sall 0 0 vdd vdd wl8one sky130_fd_sc_hd__buf_4
xbwl9one sall 0 0 vdd vdd wl9one sky130_fd_sc_hd__buf_4
xbwl10one sall 0 0 vdd vdd wl10one sky130_fd_sc_hd__buf_4
xbwl11one sall 0 0 vdd vdd wl11one sky130_fd_sc_hd__buf_4
xbwl12one sall 0 0 vdd vdd wl12one sky130_fd_sc_hd__buf_4
xbwl13one sall 0 0 vdd vdd wl13one sky130_fd_sc_hd__buf_4
xbwl14one sall 0 0 vdd vdd wl14one sky130_fd_sc_hd__buf_4
xbwl15one sall 0 0 vdd vdd wl15one sky130_fd_sc_hd__buf_4
xcolone wl15one wl14one wl13one wl12one wl11one wl10one wl9one wl8one wl7one wl6one wl5one wl4one wl3one wl2one wl1one wl0one dinone wrone rdone pch_bone blone blbone weone webone vdd 0 goa5t_column
xwireone wl15one wl14one wl13one wl12one wl11one wl10one wl9one wl8one wl7one wl6one wl5one wl4one wl3one wl2one wl1one wl0one blbone weone webone blone 0 goa5t_colwire
xloadone blone 0 0 vdd vdd bloutone sky130_fd_sc_hd__inv_1

* Access sequence at 50 MHz: RD and PCH_B, WL0, X reset on every wordline
vwr swr 0 0
vwlw swl0 wlr 0
vdin sdin 0 0
vrd srd 0 pulse(0 {vdd} 1n 0.1n 0.1n 6.4n 20n 32)
vwlr wlr sall pulse(0 {vdd} 1.6n 0.1n 0.1n 5.3n 20n 32)
vall sall 0 pulse(0 {vdd} 9n 0.1n 0.1n 1.9n 20n)

* Column zero reads a 0 against 15 ones, column one a 1 against 15 zeros
.ic v(xcol.xc0.q)=0 v(xcol.xc0.qb)={vdd} v(xcolone.xc0.q)={vdd} v(xcolone.xc0.qb)=0
+ v(xcol.xc1.q)={vdd} v(xcol.xc1.qb)=0 v(xcolone.xc1.q)=0 v(xcolone.xc1.qb)={vdd}
+ v(xcol.xc2.q)={vdd} v(xcol.xc2.qb)=0 v(xcolone.xc2.q)=0 v(xcolone.xc2.qb)={vdd}
+ v(xcol.xc3.q)={vdd} v(xcol.xc3.qb)=0 v(xcolone.xc3.q)=0 v(xcolone.xc3.qb)={vdd}
+ v(xcol.xc4.q)={vdd} v(xcol.xc4.qb)=0 v(xcolone.xc4.q)=0 v(xcolone.xc4.qb)={vdd}
+ v(xcol.xc5.q)={vdd} v(xcol.xc5.qb)=0 v(xcolone.xc5.q)=0 v(xcolone.xc5.qb)={vdd}
+ v(xcol.xc6.q)={vdd} v(xcol.xc6.qb)=0 v(xcolone.xc6.q)=0 v(xcolone.xc6.qb)={vdd}
+ v(xcol.xc7.q)={vdd} v(xcol.xc7.qb)=0 v(xcolone.xc7.q)=0 v(xcolone.xc7.qb)={vdd}
+ v(xcol.xc8.q)={vdd} v(xcol.xc8.qb)=0 v(xcolone.xc8.q)=0 v(xcolone.xc8.qb)={vdd}
+ v(xcol.xc9.q)={vdd} v(xcol.xc9.qb)=0 v(xcolone.xc9.q)=0 v(xcolone.xc9.qb)={vdd}
+ v(xcol.xc10.q)={vdd} v(xcol.xc10.qb)=0 v(xcolone.xc10.q)=0 v(xcolone.xc10.qb)={vdd}
+ v(xcol.xc11.q)={vdd} v(xcol.xc11.qb)=0 v(xcolone.xc11.q)=0 v(xcolone.xc11.qb)={vdd}
+ v(xcol.xc12.q)={vdd} v(xcol.xc12.qb)=0 v(xcolone.xc12.q)=0 v(xcolone.xc12.qb)={vdd}
+ v(xcol.xc13.q)={vdd} v(xcol.xc13.qb)=0 v(xcolone.xc13.q)=0 v(xcolone.xc13.qb)={vdd}
+ v(xcol.xc14.q)={vdd} v(xcol.xc14.qb)=0 v(xcolone.xc14.q)=0 v(xcolone.xc14.qb)={vdd}
+ v(xcol.xc15.q)={vdd} v(xcol.xc15.qb)=0 v(xcolone.xc15.q)=0 v(xcolone.xc15.qb)={vdd}
* Steps of at most 100 ps with trtol 1, KLU and bypass. Without a maximum
* step ngspice takes TSTEP (20 ps), which sampled BL at every read of ss
* and fs within 12 mV of these settings, on the same side of half the supply.
.tran 20p 640n 0 100p
.options klu bypass=1 trtol=1
.save v(bl) v(blone) v(xcol.xc0.q) v(xcolone.xc0.qb) v(xcol.xc1.qb) v(xcolone.xc1.q) v(xcol.xc2.qb) v(xcolone.xc2.q) v(xcol.xc3.qb) v(xcolone.xc3.q) v(xcol.xc4.qb) v(xcolone.xc4.q) v(xcol.xc5.qb) v(xcolone.xc5.q) v(xcol.xc6.qb) v(xcolone.xc6.q) v(xcol.xc7.qb) v(xcolone.xc7.q) v(xcol.xc8.qb) v(xcolone.xc8.q) v(xcol.xc9.qb) v(xcolone.xc9.q) v(xcol.xc10.qb) v(xcolone.xc10.q) v(xcol.xc11.qb) v(xcolone.xc11.q) v(xcol.xc12.qb) v(xcolone.xc12.q) v(xcol.xc13.qb) v(xcolone.xc13.q) v(xcol.xc14.qb) v(xcolone.xc14.q) v(xcol.xc15.qb) v(xcolone.xc15.q)

.control
run

* Strobe 3 ns after WL0 rises in each read
let reads_ok = 0
let reads1_ok = 0
let n = 0
while n < 32
  let t = (1.6 + 3.0 + 20 * n) * 1e-9
  meas tran bl_strobe find v(bl) at=$&t
  meas tran blone_strobe find v(blone) at=$&t
  if bl_strobe < vdd / 2
    let reads_ok = reads_ok + 1
  end
  if blone_strobe > vdd / 2
    let reads1_ok = reads1_ok + 1
  end
  let n = n + 1
end

* Highest low node of any cell in column zero
set pick_sense = 1
set pick_worst = low_max
let low_max = vecmax(v(xcol.xc0.q))
foreach cell 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let pick = vecmax(v(xcol.xc{$cell}.qb))
  .include worst.ctl
end
let low_max_pct = 100 * low_max / vdd

* The same in column one
set pick_worst = low1_max
let low1_max = vecmax(v(xcolone.xc0.qb))
foreach cell 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let pick = vecmax(v(xcolone.xc{$cell}.q))
  .include worst.ctl
end
let low1_max_pct = 100 * low1_max / vdd
print low_max_pct reads_ok low1_max_pct reads1_ok
.endc
.end
