goa5t read time over mismatch against the strobe's guard step

* What stands for what. Each of the 256 read paths is one bit of the macro: a
* goa5t_bitcell holding 0, with the periphery of goa5t_column (WE drivers, BLB
* clamp, precharge, evaluate device and RDB inverter) and goa5t_colwire. Its
* fifteen column-mates hold 1, the slow case for a read of 0, and are lumped
* into one N1 and one N3 of fifteen times the cell's width, whose mismatch is
* that of the mean of fifteen devices. Every path has its own periphery, so
* the 16 bits of a column do not share a draw as they do in the macro, which
* makes the slowest of 256 later and the spread pessimistic. The paths hang
* in sixteen rows on the wordlines of goa5t_decoder, with ALL high so that
* every row follows WLEN, and each half row is driven like eight columns of
* the core. Row 15's odd paths, through goa5t_readout, are the eight bits of
* word 31. Every other pair of paths feeds a mux2_1 alone, as BL0 and BL1 of
* a readout. WLEN and START come through the cells of goa5t_ctrl's read path,
* so the read and the strobe keep the core's timing.

* one bit: the read cell, its column-mates and its column's periphery
.subckt read_path wl rd pch_b bl vdd
xcell wl we 0 blb vdd 0 goa5t_bitcell
.ic v(xcell.q)=0 v(xcell.qb)={vdd}
XMATES1 0 we mates_x 0 sky130_fd_pr__nfet_01v8_lvt L=0.2 W=22.5 nf=1 ad=6.525 as=6.525 pd=53.7 ps=53.7
XMATES3 mates_x 0 blb 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=37.5 nf=1 ad=10.875 as=10.875 pd=83.7 ps=83.7
xrdb rd 0 0 vdd vdd rdb sky130_fd_sc_hd__inv_1
XMPS we vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPW we rdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1.8 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMNA we vdd pulldown 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB pulldown rdb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCLAMP blb rdb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4.0 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPCH bl pch_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMEVAL bl blb 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwire wl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 blb we 0 bl 0 goa5t_colwire
.ends

* sixteen bits on one wordline, with the RD drivers and clamp gate of two halves
.subckt path_row wl rd_b reset clamp_gate bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 vdd
xrd0 rd_b 0 0 vdd vdd rd0 sky130_fd_sc_hd__inv_2
xrd1 rd_b 0 0 vdd vdd rd1 sky130_fd_sc_hd__inv_2
xpch0 rd_b 0 0 vdd vdd pch_b0 sky130_fd_sc_hd__inv_2
xpch1 rd_b 0 0 vdd vdd pch_b1 sky130_fd_sc_hd__inv_2
crd0 rd0 0 40f
crd1 rd1 0 40f
cpch0 pch_b0 0 40f
cpch1 pch_b1 0 40f
xclamp rd1 rd0 0 reset 0 0 vdd vdd clamp_gate sky130_fd_sc_hd__nor4_1
xp0 wl rd0 pch_b0 bl0 vdd read_path
xp1 wl rd1 pch_b1 bl1 vdd read_path
xp2 wl rd0 pch_b0 bl2 vdd read_path
xp3 wl rd1 pch_b1 bl3 vdd read_path
xp4 wl rd0 pch_b0 bl4 vdd read_path
xp5 wl rd1 pch_b1 bl5 vdd read_path
xp6 wl rd0 pch_b0 bl6 vdd read_path
xp7 wl rd1 pch_b1 bl7 vdd read_path
xp8 wl rd0 pch_b0 bl8 vdd read_path
xp9 wl rd1 pch_b1 bl9 vdd read_path
xp10 wl rd0 pch_b0 bl10 vdd read_path
xp11 wl rd1 pch_b1 bl11 vdd read_path
xp12 wl rd0 pch_b0 bl12 vdd read_path
xp13 wl rd1 pch_b1 bl13 vdd read_path
xp14 wl rd0 pch_b0 bl14 vdd read_path
xp15 wl rd1 pch_b1 bl15 vdd read_path
.ends

* a row whose bitline pairs each feed a mux like goa5t_readout's
.subckt read_row wl rd_b reset clamp_gate vdd
xpaths wl rd_b reset clamp_gate bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 vdd path_row
xmux0 bl0 bl1 vdd 0 0 vdd vdd m0 sky130_fd_sc_hd__mux2_1
xmux1 bl2 bl3 vdd 0 0 vdd vdd m1 sky130_fd_sc_hd__mux2_1
xmux2 bl4 bl5 vdd 0 0 vdd vdd m2 sky130_fd_sc_hd__mux2_1
xmux3 bl6 bl7 vdd 0 0 vdd vdd m3 sky130_fd_sc_hd__mux2_1
xmux4 bl8 bl9 vdd 0 0 vdd vdd m4 sky130_fd_sc_hd__mux2_1
xmux5 bl10 bl11 vdd 0 0 vdd vdd m5 sky130_fd_sc_hd__mux2_1
xmux6 bl12 bl13 vdd 0 0 vdd vdd m6 sky130_fd_sc_hd__mux2_1
xmux7 bl14 bl15 vdd 0 0 vdd vdd m7 sky130_fd_sc_hd__mux2_1
.ends

* word 31's row, read through goa5t_readout
.subckt word_row wl rd_b reset clamp_gate strb vdd
xpaths wl rd_b reset clamp_gate bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 vdd path_row
xout0 bl0 bl1 vdd strb q0 vdd 0 goa5t_readout
xout1 bl2 bl3 vdd strb q1 vdd 0 goa5t_readout
xout2 bl4 bl5 vdd strb q2 vdd 0 goa5t_readout
xout3 bl6 bl7 vdd strb q3 vdd 0 goa5t_readout
xout4 bl8 bl9 vdd strb q4 vdd 0 goa5t_readout
xout5 bl10 bl11 vdd strb q5 vdd 0 goa5t_readout
xout6 bl12 bl13 vdd strb q6 vdd 0 goa5t_readout
xout7 bl14 bl15 vdd strb q7 vdd 0 goa5t_readout
.ends

vdd vdd 0 {vdd}
.csparam vdd_level={vdd}
.csparam mismatch_on={MC_MM_SWITCH}

* X reset through RESET, which stands in for a write's WR at the clamp gate,
* then the read of every path with RD rising at 3.5 ns
.param e=0.1n
vreset reset_source 0 pwl(0 0 0.2n 0 '0.2n+e' {vdd} 0.8n {vdd} '0.8n+e' 0)
vread rd_b_source 0 pwl(0 {vdd} 3.5n {vdd} '3.5n+e' 0)

* Strobe sweep: the read's START runs code 0, and READ then pulses START once
* for each further code while the wordlines stay up. Each window is about
* 1.25 times the code's delay at ss.
vwrite write_source 0 pwl(0 {vdd} 3n {vdd} '3n+e' 0 7.0n 0 '7.0n+e' {vdd} 8.5n {vdd} '8.5n+e' 0
+ 11.9n 0 '11.9n+e' {vdd} 13.4n {vdd} '13.4n+e' 0 17.7n 0 '17.7n+e' {vdd} 19.2n {vdd} '19.2n+e' 0
+ 24.4n 0 '24.4n+e' {vdd} 25.9n {vdd} '25.9n+e' 0 32.0n 0 '32.0n+e' {vdd} 33.5n {vdd} '33.5n+e' 0
+ 40.5n 0 '40.5n+e' {vdd} 42.0n {vdd} '42.0n+e' 0 49.9n 0 '49.9n+e' {vdd} 51.4n {vdd} '51.4n+e' 0
+ 60.2n 0 '60.2n+e' {vdd})
vcode0 code0_source 0 pwl(0 0 7.75n 0 '7.75n+e' {vdd} 12.65n {vdd} '12.65n+e' 0 18.45n 0 '18.45n+e'
+ {vdd} 25.15n {vdd} '25.15n+e' 0 32.75n 0 '32.75n+e' {vdd} 41.25n {vdd} '41.25n+e' 0 50.65n 0
+ '50.65n+e' {vdd})
vcode1 code1_source 0 pwl(0 0 12.65n 0 '12.65n+e' {vdd} 25.15n {vdd} '25.15n+e' 0 41.25n 0
+ '41.25n+e' {vdd})
vcode2 code2_source 0 pwl(0 0 25.15n 0 '25.15n+e' {vdd})

* sources through kit cells
xbreset reset_source 0 0 vdd vdd reset sky130_fd_sc_hd__buf_2
xbrd rd_b_source 0 0 vdd vdd rd_b sky130_fd_sc_hd__buf_8
xbread write_source 0 0 vdd vdd read sky130_fd_sc_hd__inv_1
xbcode0 code0_source 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_1
xbcode1 code1_source 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_1
xbcode2 code2_source 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_1
xbenable vdd 0 0 vdd vdd enable sky130_fd_sc_hd__buf_1

* read path of goa5t_ctrl from the clamp gate to WLEN and START, with its loads
XMCLAMP 0 clamp_gate 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xopen clamp_gate 0 0 0 vdd vdd wl_access sky130_fd_sc_hd__nor2_1
xenable wl_access 0 0 0 vdd vdd wlen sky130_fd_sc_hd__or2_2
xstart wl_access read 0 0 vdd vdd start sky130_fd_sc_hd__and2_1
xreplica wl_access 0 0 0 vdd vdd replica_enable sky130_fd_sc_hd__or2_2
xpulse wl_access 0 0 vdd vdd pulse sky130_fd_sc_hd__clkdlybuf4s50_1
xstrobe strb 0 0 vdd vdd read_end sky130_fd_sc_hd__clkdlybuf4s50_1
cstart start 0 5f
cenable enable 0 5f
cstrb strb 0 20f

* decoder and delay line
xdecoder 0 0 0 0 vdd wlen wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+ vdd 0 goa5t_decoder
xdelay start code2 code1 code0 enable strb vdd 0 goa5t_delayline

* 256 paths, word 31 on row 15
xrow0 wl0 rd_b reset clamp0 vdd read_row
xrow1 wl1 rd_b reset clamp1 vdd read_row
xrow2 wl2 rd_b reset clamp2 vdd read_row
xrow3 wl3 rd_b reset clamp3 vdd read_row
xrow4 wl4 rd_b reset clamp4 vdd read_row
xrow5 wl5 rd_b reset clamp5 vdd read_row
xrow6 wl6 rd_b reset clamp6 vdd read_row
xrow7 wl7 rd_b reset clamp7 vdd read_row
xrow8 wl8 rd_b reset clamp8 vdd read_row
xrow9 wl9 rd_b reset clamp9 vdd read_row
xrow10 wl10 rd_b reset clamp10 vdd read_row
xrow11 wl11 rd_b reset clamp11 vdd read_row
xrow12 wl12 rd_b reset clamp12 vdd read_row
xrow13 wl13 rd_b reset clamp13 vdd read_row
xrow14 wl14 rd_b reset clamp14 vdd read_row
xrow15 wl15 rd_b reset clamp_gate strb vdd word_row

* Start from the set cells without an operating point, because the .ic of 256
* cells costs about a minute of CPU in it. The X reset clears what the start
* leaves on X. trtol 1 with steps of at most 0.25 ns keeps the delays and read
* times within 11 ps of a run with 25 ps steps, where the default trtol of 7
* moved the guard step by 90 ps.
.options klu bypass=1 trtol=1
.tran 50p 60.5n 0 0.25n uic

.control
set num_threads=1
save start strb
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save wl{$row}
  foreach path 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save xrow{$row}.bl{$path}
  end
end
foreach bit 0 1 2 3 4 5 6 7
  save xrow15.xout{$bit}.m
end
echo "mismatch_read: one read of 256 paths, then the strobe code by code"

* pause once every path has read, and let guard_step.ctl resume it code by code
stop when time > 12n
run

* slowest of 256 against the slowest of word 31, and the guard step
set read_from = 3.3n
set read_rows = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
set read_paths = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
set word_row = 15
set word_paths = ( 1 3 5 7 9 11 13 15 )
set word_bits = ( 0 1 2 3 4 5 6 7 )
.include read_spread.ctl
set pulse_ends = ( 7.1n 12n 17.8n 24.5n 32.1n 40.6n 50n 60.3n )
.include guard_step.ctl
let guard_margin_ns = guard_step_ns - read_spread_ns
print read_mean_ns
print read_sigma_ns
print first_code
print code_in_use
print read_spread_ns
print guard_step_ns
print guard_margin_ns
.endc
.end
