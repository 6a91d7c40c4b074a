goa5t column retention at standby

* The default gmin of 1e-12 S would swamp the sub-pA currents that hold the low nodes
.option gmin=1e-15

vdd vdd 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* Standby inputs through kit buffers
xbwr low 0 0 vdd vdd wr sky130_fd_sc_hd__buf_2
xbrd low 0 0 vdd vdd rd sky130_fd_sc_hd__buf_2
xbdin low 0 0 vdd vdd din sky130_fd_sc_hd__buf_2
xbpch low 0 0 vdd vdd pch_b sky130_fd_sc_hd__buf_2
xbwl0 high 0 0 vdd vdd wl0 sky130_fd_sc_hd__inv_2
xbwl1 high 0 0 vdd vdd wl1 sky130_fd_sc_hd__inv_2
xbwl2 high 0 0 vdd vdd wl2 sky130_fd_sc_hd__inv_2
xbwl3 high 0 0 vdd vdd wl3 sky130_fd_sc_hd__inv_2
xbwl4 high 0 0 vdd vdd wl4 sky130_fd_sc_hd__inv_2
xbwl5 high 0 0 vdd vdd wl5 sky130_fd_sc_hd__inv_2
xbwl6 high 0 0 vdd vdd wl6 sky130_fd_sc_hd__inv_2
xbwl7 high 0 0 vdd vdd wl7 sky130_fd_sc_hd__inv_2
xbwl8 high 0 0 vdd vdd wl8 sky130_fd_sc_hd__inv_2
xbwl9 high 0 0 vdd vdd wl9 sky130_fd_sc_hd__inv_2
xbwl10 high 0 0 vdd vdd wl10 sky130_fd_sc_hd__inv_2
xbwl11 high 0 0 vdd vdd wl11 sky130_fd_sc_hd__inv_2
xbwl12 high 0 0 vdd vdd wl12 sky130_fd_sc_hd__inv_2
xbwl13 high 0 0 vdd vdd wl13 sky130_fd_sc_hd__inv_2
xbwl14 high 0 0 vdd vdd wl14 sky130_fd_sc_hd__inv_2
xbwl15 high 0 0 vdd vdd wl15 sky130_fd_sc_hd__inv_2

xcol wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 din wr rd pch_b bl blb we web vdd 0 goa5t_column
xwire wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 blb we web bl 0 goa5t_colwire
xload bl 0 0 vdd vdd blout sky130_fd_sc_hd__inv_1

* Checkerboard down the column: even rows store 0, odd rows 1
.nodeset v(xcol.xc0.q)=0 v(xcol.xc0.qb)={vdd}
.nodeset v(xcol.xc1.q)={vdd} v(xcol.xc1.qb)=0
.nodeset v(xcol.xc2.q)=0 v(xcol.xc2.qb)={vdd}
.nodeset v(xcol.xc3.q)={vdd} v(xcol.xc3.qb)=0
.nodeset v(xcol.xc4.q)=0 v(xcol.xc4.qb)={vdd}
.nodeset v(xcol.xc5.q)={vdd} v(xcol.xc5.qb)=0
.nodeset v(xcol.xc6.q)=0 v(xcol.xc6.qb)={vdd}
.nodeset v(xcol.xc7.q)={vdd} v(xcol.xc7.qb)=0
.nodeset v(xcol.xc8.q)=0 v(xcol.xc8.qb)={vdd}
.nodeset v(xcol.xc9.q)={vdd} v(xcol.xc9.qb)=0
.nodeset v(xcol.xc10.q)=0 v(xcol.xc10.qb)={vdd}
.nodeset v(xcol.xc11.q)={vdd} v(xcol.xc11.qb)=0
.nodeset v(xcol.xc12.q)=0 v(xcol.xc12.qb)={vdd}
.nodeset v(xcol.xc13.q)={vdd} v(xcol.xc13.qb)=0
.nodeset v(xcol.xc14.q)=0 v(xcol.xc14.qb)={vdd}
.nodeset v(xcol.xc15.q)={vdd} v(xcol.xc15.qb)=0
.csparam vdd={vdd}

.control
op

* Print both nodes of every cell, so that a flipped or collapsed cell fails
* hold_low and hold_high instead of dropping out of them
let lost_cells = 0
foreach cell 0 2 4 6 8 10 12 14
  let low_pct = 100 * v(xcol.xc{$cell}.q) / vdd
  let high_pct = 100 * v(xcol.xc{$cell}.qb) / vdd
  echo cell $cell stores 0
  print low_pct high_pct
  if high_pct - low_pct <= 50
    let lost_cells = lost_cells + 1
  end
end
foreach cell 1 3 5 7 9 11 13 15
  let low_pct = 100 * v(xcol.xc{$cell}.qb) / vdd
  let high_pct = 100 * v(xcol.xc{$cell}.q) / vdd
  echo cell $cell stores 1
  print low_pct high_pct
  if high_pct - low_pct <= 50
    let lost_cells = lost_cells + 1
  end
end

* Count the cells whose high node is not half the supply above the low node
print lost_cells
.endc
.end
