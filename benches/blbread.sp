goa5t column read of 0, BLB and BL timing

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
vrd srd 0 pulse(0 {vdd} 21n 0.1n 0.1n 6.4n 20n 1)
vwlr wlr sall pulse(0 {vdd} 21.6n 0.1n 0.1n 5.3n 20n 1)
vall sall 0 pulse(0 {vdd} 9n 0.1n 0.1n 1.9n 20n)

.ic v(xcol.xc0.q)={vdd} v(xcol.xc0.qb)=0
.tran 10p 40n
.save v(wl0) v(blb) v(bl) v(xcol.xc0.q) v(xcol.xc0.qb)

.control
run

* Time the write of 0, from WL0 up to Q crossing QB
let half = vdd / 2
meas tran t_wl_write when v(wl0)=$&half rise=1
meas tran t_flip when v(xcol.xc0.q)=v(xcol.xc0.qb) fall=1
let t_write_ns = (t_flip - t_wl_write) * 1e9

* Time BLB to the evaluate threshold and BL to half the supply
meas tran t_wl when v(wl0)=$&half rise=1 td=20n
meas tran t_blb when v(blb)=0.45 rise=1 td=20n
meas tran t_bl when v(bl)=$&half fall=1 td=20n
meas tran blb_peak max v(blb) from=20n to=28n
let t_blb_ns = (t_blb - t_wl) * 1e9
let t_bl_ns = (t_bl - t_wl) * 1e9
print t_write_ns blb_peak t_blb_ns t_bl_ns
.endc
.end
