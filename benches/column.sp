goa5t drawn column alone, written and read with the core's timing

.include $ROOT/build/xschem/goa5t_delayline.spice
.csparam vdd_level={vdd}

* Cycle plan, 20 ns each from the first clock edge at 5 ns
*   0 to 15   write 1 to rows 0 to 15
*   16 to 31  read rows 0 to 15
*   32, 33    write 0 to row 15, read it against 15 ones
*   34 to 49  write 0 to rows 0 to 15
*   50 to 65  read rows 0 to 15
*   66, 67    write 1 to row 15, read it against 15 zeros
* Every cell is written before it is first read, so no .ic is needed.
.param period=20n start=5n edge=0.1n

* Edges after the clock, from the window figures of the core's timing bench
* (column 15 extracted) at ss, 1.62 V and 0 C with code 7 (`signoff sim
* signoff/goa5t.toml timing --corner ss --at code=7`). The core holds a read
* open until its strobe has fired, so the windows of the latest code let
* every code strobe inside START, and every window is as long as the core's
* or longer. The X reset of the read is used in every cycle.
* The strobe is not scheduled: the delay line makes it at each corner from
* a start pulse that, after its buffer, opens and closes with the core's.
.param rd_on=1.37n rd_off=11.86n wr_on=1.30n wr_off=6.11n
.param wl_read_on=2.72n wl_read_off=10.58n wl_write_on=2.65n wl_write_off=4.94n
.param all_on=13.76n all_off=16.19n
.param start_on=2.11n start_off=9.88n enable_on=0.93n enable_off=16.00n
.param data_on=0.62n

vsupply vdd 0 {vdd}

* Wordline of one row: row decoder drive (two inverters) fed from its own
* access windows plus the X reset of every cycle. Row 15 also holds the
* single-cell cycles 32, 33, 66 and 67.
.subckt wordline wl vdd vss row=0 extra=0
vwrite w1 vss pulse(0 {vdd} {start + row*period + wl_write_on - 0.15n} {edge} {edge}
+ {wl_write_off - wl_write_on} {34*period} 2)
vread w2 w1 pulse(0 {vdd} {start + (16 + row)*period + wl_read_on - 0.15n} {edge} {edge}
+ {wl_read_off - wl_read_on} {34*period} 2)
vwrite15 w3 w2 pulse(0 {extra*vdd} {start + 32*period + wl_write_on - 0.15n} {edge} {edge}
+ {wl_write_off - wl_write_on} {34*period} 2)
vread15 w4 w3 pulse(0 {extra*vdd} {start + 33*period + wl_read_on - 0.15n} {edge} {edge}
+ {wl_read_off - wl_read_on} {34*period} 2)
vreset w5 w4 pulse(0 {vdd} {start + all_on - 0.15n} {edge} {edge} {all_off - all_on} {period} 68)
rsource w5 select 500
xselect select vss vss vdd vdd wl_b sky130_fd_sc_hd__inv_1
xdrive wl_b vss vss vdd vdd wl sky130_fd_sc_hd__inv_2
* N3 gates of the other 15 columns and their wire estimate
xgates vss wl vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=15 ad=4.35 as=4.35 pd=38.7 ps=38.7
cwire wl vss 9f
.ends

xwl0 wl0 vdd 0 wordline row=0
xwl1 wl1 vdd 0 wordline row=1
xwl2 wl2 vdd 0 wordline row=2
xwl3 wl3 vdd 0 wordline row=3
xwl4 wl4 vdd 0 wordline row=4
xwl5 wl5 vdd 0 wordline row=5
xwl6 wl6 vdd 0 wordline row=6
xwl7 wl7 vdd 0 wordline row=7
xwl8 wl8 vdd 0 wordline row=8
xwl9 wl9 vdd 0 wordline row=9
xwl10 wl10 vdd 0 wordline row=10
xwl11 wl11 vdd 0 wordline row=11
xwl12 wl12 vdd 0 wordline row=12
xwl13 wl13 vdd 0 wordline row=13
xwl14 wl14 vdd 0 wordline row=14
xwl15 wl15 vdd 0 wordline row=15 extra=1

* RD and PCH_B: one read enable drives both, as in the control block
vread1 r1 0 pulse(0 {vdd} {start + 16*period + rd_on - 0.15n} {edge} {edge} {rd_off - rd_on} {period} 16)
vread2 r2 r1 pulse(0 {vdd} {start + 50*period + rd_on - 0.15n} {edge} {edge} {rd_off - rd_on} {period} 16)
vread3 r3 r2 pulse(0 {vdd} {start + 33*period + rd_on - 0.15n} {edge} {edge} {rd_off - rd_on} {34*period} 2)
rread r3 read_in 500
xreadb read_in 0 0 vdd vdd read_b sky130_fd_sc_hd__inv_1
xreaddrive read_b 0 0 vdd vdd rd sky130_fd_sc_hd__inv_2
xprechargedrive read_b 0 0 vdd vdd pch_b sky130_fd_sc_hd__inv_2

* WR
vwrite1 s1 0 pulse(0 {vdd} {start + wr_on - 0.15n} {edge} {edge} {wr_off - wr_on} {period} 16)
vwrite2 s2 s1 pulse(0 {vdd} {start + 34*period + wr_on - 0.15n} {edge} {edge} {wr_off - wr_on} {period} 16)
vwrite3 s3 s2 pulse(0 {vdd} {start + 32*period + wr_on - 0.15n} {edge} {edge} {wr_off - wr_on} {34*period} 2)
rwrite s3 write_in 500
xwriteb write_in 0 0 vdd vdd write_b sky130_fd_sc_hd__inv_1
xwritedrive write_b 0 0 vdd vdd wr sky130_fd_sc_hd__inv_2

* DIN: 1 for the first writes, 0 from cycle 32, 1 again from cycle 66
vdata data_source 0 pwl(0 {vdd} {start + 32*period + data_on} {vdd} {start + 32*period + data_on + edge} 0
+ {start + 66*period + data_on} 0 {start + 66*period + data_on + edge} {vdd})
rdata data_source data_in 500
xdata data_in 0 0 vdd vdd din sky130_fd_sc_hd__buf_1

* Strobes from the project's delay line at every code, started as in the
* core. The read count takes the code that the calibration would pick.
vstart1 t1 0 pulse(0 {vdd} {start + 16*period + start_on} {edge} {edge} {start_off - start_on} {period} 16)
vstart2 t2 t1 pulse(0 {vdd} {start + 50*period + start_on} {edge} {edge} {start_off - start_on} {period} 16)
vstart3 t3 t2 pulse(0 {vdd} {start + 33*period + start_on} {edge} {edge} {start_off - start_on} {34*period} 2)
rstart t3 start_source 500
xstart start_source 0 0 vdd vdd start_in sky130_fd_sc_hd__buf_2
venable1 n1 0 pulse(0 {vdd} {start + 16*period + enable_on} {edge} {edge} {enable_off - enable_on} {period} 16)
venable2 n2 n1 pulse(0 {vdd} {start + 50*period + enable_on} {edge} {edge} {enable_off - enable_on} {period} 16)
venable3 n3 n2 pulse(0 {vdd} {start + 33*period + enable_on} {edge} {edge} {enable_off - enable_on} {34*period} 2)
renable n3 enable_source 500
xenable enable_source 0 0 vdd vdd enable_in sky130_fd_sc_hd__buf_2
rcodehigh vdd code_in 500
xcodehigh code_in 0 0 vdd vdd one sky130_fd_sc_hd__buf_1
xcodelow code_in 0 0 vdd vdd zero sky130_fd_sc_hd__inv_1

.subckt strobe start_in enable_in code2 code1 code0 data q vdd vss
xdelay start_in code2 code1 code0 enable_in strobe vdd vss goa5t_delayline
xcapture strobe data vss vss vdd vdd q sky130_fd_sc_hd__dfxtp_1
.ends

xstrobe0 start_in enable_in zero zero zero mux_out q0 vdd 0 strobe
xstrobe1 start_in enable_in zero zero one mux_out q1 vdd 0 strobe
xstrobe2 start_in enable_in zero one zero mux_out q2 vdd 0 strobe
xstrobe3 start_in enable_in zero one one mux_out q3 vdd 0 strobe
xstrobe4 start_in enable_in one zero zero mux_out q4 vdd 0 strobe
xstrobe5 start_in enable_in one zero one mux_out q5 vdd 0 strobe
xstrobe6 start_in enable_in one one zero mux_out q6 vdd 0 strobe
xstrobe7 start_in enable_in one one one mux_out q7 vdd 0 strobe

* The column under test
xcol wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+ din wr rd pch_b bl blb we web vdd 0 goa5t_column

* Loads of the other seven columns of the half on RD (inverter input),
* PCH_B (precharge gate) and WR (NAND and AND inputs), as their kit devices,
* and of the column that shares DIN
xrdloadn 0 rd 0 0 sky130_fd_pr__nfet_01v8 w=4.55 l=0.15 nf=7 ad=1.18 as=1.18 pd=12.7 ps=12.7
xrdloadp vdd rd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=7 l=0.15 nf=7 ad=1.82 as=1.82 pd=17.6 ps=17.6
xpchload vdd pch_b vdd vdd sky130_fd_pr__pfet_01v8 w=5.88 l=0.15 nf=7 ad=1.705 as=1.705 pd=15.82 ps=15.82
xwrloadn 0 wr 0 0 sky130_fd_pr__nfet_01v8 w=7.49 l=0.15 nf=14 ad=1.94 as=1.94 pd=22.1 ps=22.1
xwrloadp vdd wr vdd vdd sky130_fd_pr__pfet_01v8_hvt w=9.94 l=0.15 nf=14 ad=2.58 as=2.58 pd=27.6 ps=27.6
xdinnand vdd din 0 0 vdd vdd dn sky130_fd_sc_hd__nand2_1
xdinand din vdd 0 0 vdd vdd da sky130_fd_sc_hd__and2b_1

* Readout: BL run to the mux (wire estimate) and the mux on this column.
* Its output feeds the eight capture flops above.
cbl bl 0 2f
xmux vdd bl vdd 0 0 vdd vdd mux_out sky130_fd_sc_hd__mux2_1

* Steps of at most 100 ps with trtol 1. Without a maximum step ngspice
* takes TSTEP (20 ps), which read every code at ss exactly as these do at
* four times the CPU time.
.tran 20p 1365n 0 100p
.options klu bypass=1 trtol=1
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xstrobe0.strobe) v(xstrobe1.strobe)
+ v(xstrobe2.strobe) v(xstrobe3.strobe) v(xstrobe4.strobe) v(xstrobe5.strobe) v(xstrobe6.strobe) v(xstrobe7.strobe)

.control
set num_threads=1
echo "column: 68 cycles, 34 reads"
run
echo "column reads" > column_reads.txt

* Sample the capture flops just before the clock edge after each read, and
* the peak of each strobe during the read, since a flop that was never
* clocked only holds older data.
* Cycles 16 to 31 and 67 expect 1, cycles 33 and 50 to 65 expect 0.
let cycle = 16
while cycle < 68
  let expected = -1
  if cycle < 32
    let expected = 1
  end
  if cycle = 33
    let expected = 0
  end
  if cycle >= 50
    let expected = 0
  end
  if cycle = 66
    let expected = -1
  end
  if cycle = 67
    let expected = 1
  end
  if expected >= 0
    let t = 5e-9 + (cycle + 1) * 20e-9 - 0.5e-9
    let t0 = t - 19.5e-9
    meas tran q0_read find v(q0) at=$&t
    meas tran q1_read find v(q1) at=$&t
    meas tran q2_read find v(q2) at=$&t
    meas tran q3_read find v(q3) at=$&t
    meas tran q4_read find v(q4) at=$&t
    meas tran q5_read find v(q5) at=$&t
    meas tran q6_read find v(q6) at=$&t
    meas tran q7_read find v(q7) at=$&t
    meas tran s0_peak max v(xstrobe0.strobe) from=$&t0 to=$&t
    meas tran s1_peak max v(xstrobe1.strobe) from=$&t0 to=$&t
    meas tran s2_peak max v(xstrobe2.strobe) from=$&t0 to=$&t
    meas tran s3_peak max v(xstrobe3.strobe) from=$&t0 to=$&t
    meas tran s4_peak max v(xstrobe4.strobe) from=$&t0 to=$&t
    meas tran s5_peak max v(xstrobe5.strobe) from=$&t0 to=$&t
    meas tran s6_peak max v(xstrobe6.strobe) from=$&t0 to=$&t
    meas tran s7_peak max v(xstrobe7.strobe) from=$&t0 to=$&t
    echo "read $&cycle $&expected $&q0_read $&q1_read $&q2_read $&q3_read $&q4_read $&q5_read $&q6_read $&q7_read $&s0_peak $&s1_peak $&s2_peak $&s3_peak $&s4_peak $&s5_peak $&s6_peak $&s7_peak $&vdd_level" >> column_reads.txt
  end
  let cycle = cycle + 1
end
.endc
.end
