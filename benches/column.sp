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
.param period=20n start=5n edge=0.1n

* Edges after the clock, from the core's timing bench at ss (1.62 V, 0 C),
* the slowest corner, so every window is as long as the core's or longer.
* The strobe is not scheduled: the delay line makes it at each corner.
.param rd_on=1.12n rd_off=8.07n wr_on=1.04n wr_off=5.56n
.param wl_read_on=2.26n wl_read_off=6.94n wl_write_on=2.18n wl_write_off=4.49n
.param all_on=10.31n all_off=12.87n
.param start_on=1.91n start_off=6.6n enable_on=0.6n enable_off=8.0n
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

* Strobe from the project's delay line at code 3, started as in the core
vstart1 t1 0 pulse(0 {vdd} {start + 16*period + start_on} {edge} {edge} {start_off - start_on} {period} 16)
vstart2 t2 t1 pulse(0 {vdd} {start + 50*period + start_on} {edge} {edge} {start_off - start_on} {period} 16)
vstart3 t3 t2 pulse(0 {vdd} {start + 33*period + start_on} {edge} {edge} {start_off - start_on} {34*period} 2)
rstart t3 start_in 500
xstart start_in 0 0 vdd vdd delay_start sky130_fd_sc_hd__buf_1
venable1 n1 0 pulse(0 {vdd} {start + 16*period + enable_on} {edge} {edge} {enable_off - enable_on} {period} 16)
venable2 n2 n1 pulse(0 {vdd} {start + 50*period + enable_on} {edge} {edge} {enable_off - enable_on} {period} 16)
venable3 n3 n2 pulse(0 {vdd} {start + 33*period + enable_on} {edge} {edge} {enable_off - enable_on} {34*period} 2)
renable n3 enable_in 500
xenable enable_in 0 0 vdd vdd delay_enable sky130_fd_sc_hd__buf_1
rcode vdd code_in 500
xcode1 code_in 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_1
xcode0 code_in 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_1
xdelay delay_start 0 code1 code0 delay_enable strobe vdd 0 goa5t_delayline

* The column under test
xcol wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+ din wr rd pch_b bl blb we web vdd 0 goa5t_column

* Loads of the other seven columns of the half on RD, PCH_B and WR, and of
* the column that shares DIN
xrdload1 rd 0 0 vdd vdd rdl1 sky130_fd_sc_hd__inv_1
xrdload2 rd 0 0 vdd vdd rdl2 sky130_fd_sc_hd__inv_1
xrdload3 rd 0 0 vdd vdd rdl3 sky130_fd_sc_hd__inv_1
xrdload4 rd 0 0 vdd vdd rdl4 sky130_fd_sc_hd__inv_1
xrdload5 rd 0 0 vdd vdd rdl5 sky130_fd_sc_hd__inv_1
xrdload6 rd 0 0 vdd vdd rdl6 sky130_fd_sc_hd__inv_1
xrdload7 rd 0 0 vdd vdd rdl7 sky130_fd_sc_hd__inv_1
xpchload vdd pch_b vdd vdd sky130_fd_pr__pfet_01v8 w=5.88 l=0.15 nf=7 ad=1.705 as=1.705 pd=15.82 ps=15.82
xwrnand1 wr vdd 0 0 vdd vdd wn1 sky130_fd_sc_hd__nand2_1
xwrnand2 wr vdd 0 0 vdd vdd wn2 sky130_fd_sc_hd__nand2_1
xwrnand3 wr vdd 0 0 vdd vdd wn3 sky130_fd_sc_hd__nand2_1
xwrnand4 wr vdd 0 0 vdd vdd wn4 sky130_fd_sc_hd__nand2_1
xwrnand5 wr vdd 0 0 vdd vdd wn5 sky130_fd_sc_hd__nand2_1
xwrnand6 wr vdd 0 0 vdd vdd wn6 sky130_fd_sc_hd__nand2_1
xwrnand7 wr vdd 0 0 vdd vdd wn7 sky130_fd_sc_hd__nand2_1
xwrand1 0 wr 0 0 vdd vdd wa1 sky130_fd_sc_hd__and2b_1
xwrand2 0 wr 0 0 vdd vdd wa2 sky130_fd_sc_hd__and2b_1
xwrand3 0 wr 0 0 vdd vdd wa3 sky130_fd_sc_hd__and2b_1
xwrand4 0 wr 0 0 vdd vdd wa4 sky130_fd_sc_hd__and2b_1
xwrand5 0 wr 0 0 vdd vdd wa5 sky130_fd_sc_hd__and2b_1
xwrand6 0 wr 0 0 vdd vdd wa6 sky130_fd_sc_hd__and2b_1
xwrand7 0 wr 0 0 vdd vdd wa7 sky130_fd_sc_hd__and2b_1
xdinnand vdd din 0 0 vdd vdd dn sky130_fd_sc_hd__nand2_1
xdinand din vdd 0 0 vdd vdd da sky130_fd_sc_hd__and2b_1

* Readout: BL run to the mux (wire estimate), mux on this column, capture flop
cbl bl 0 2f
xmux vdd bl vdd 0 0 vdd vdd mux_out sky130_fd_sc_hd__mux2_1
xcapture strobe mux_out 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
xqload q 0 0 vdd vdd q_b sky130_fd_sc_hd__inv_1

.tran 20p 1365n
.options klu
.save v(q) v(strobe) v(bl) v(blb)

.control
set num_threads=1
echo "column: 68 cycles, 34 reads"
run
echo "column reads" > column_reads.txt

* Sample the capture flop just before the clock edge after each read.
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
    meas tran q_read find v(q) at=$&t
    echo "read $&cycle $&expected $&q_read $&vdd_level" >> column_reads.txt
  end
  let cycle = cycle + 1
end
.endc
.end
