goa5t strobe code calibrated at one supply and temperature, read at another

* Two columns share the wordlines and one delay line per code, each line
* with its own DSTART and DEN gates as in the core. Cycle 0 is
* a dummy read of row 14, because the first read after the operating point
* runs faster than the later ones. Cycle 1 reads row 15, which in the first
* column is the calibration read (a 0 against 15 ones), and cycle n reads
* row n - 2.
.param period=20n start=5n edge=0.1n

* Edges after the clock, from the core's timing bench at ss with code 7, as
* in the column bench, so every code strobes inside START at every
* condition. The wordlines follow WLEN through decoder gates, so that they
* move with the supply as the core's do.
.param rd_on=1.37n rd_off=11.76n
.param all_on=13.40n all_off=15.84n
.param start_on=2.05n start_off=9.83n enable_on=0.93n enable_off=15.65n

vsupply vdd 0 {vdd}

* Wordline: row select for its read cycles and every X reset, then the
* decoder's row gate and two-inverter driver
.subckt wordline wlen_b wl vdd vss cycle=0 reads=1
vsel s0 vss pulse(0 {vdd} {start + cycle*period + 0.5n} {edge} {edge} {period - 1n} {16*period} {reads})
vall a0 vss pulse(0 {vdd} {start + all_on - 0.5n} {edge} {edge} {all_off - all_on + 1n} {period} 17)
rsel s0 s1 500
rall a0 a1 500
xselect s1 a1 vss vss vdd vdd sel_b sky130_fd_sc_hd__nor2_1
xrow sel_b wlen_b vss vss vss vdd vdd row sky130_fd_sc_hd__nor3_1
xrowdrive row vss vss vdd vdd wl_b sky130_fd_sc_hd__inv_1
xdrive wl_b vss vss vdd vdd wl sky130_fd_sc_hd__inv_2
* N3 gates of the other 14 columns and their wire estimate
xgates vss wl vss vss sky130_fd_pr__nfet_01v8_lvt w=35 l=0.15 nf=14 ad=10.2 as=10.2 pd=78.1 ps=78.1
cwire wl vss 9f
.ends

* WLEN for the access and the X reset, from the same edge as DSTART, and the
* decoder's enable inverter
vwlreset wa0 0 pulse(0 {vdd} {start + all_on - 0.1n} {edge} {edge} {all_off - all_on} {period} 17)
rwlreset wa0 wa1 500
xwlen t1 wa1 0 0 vdd vdd wlen sky130_fd_sc_hd__or2_1
xwlenb wlen 0 0 vdd vdd wlen_b sky130_fd_sc_hd__inv_4

xwl0 wlen_b wl0 vdd 0 wordline cycle=2
xwl1 wlen_b wl1 vdd 0 wordline cycle=3
xwl2 wlen_b wl2 vdd 0 wordline cycle=4
xwl3 wlen_b wl3 vdd 0 wordline cycle=5
xwl4 wlen_b wl4 vdd 0 wordline cycle=6
xwl5 wlen_b wl5 vdd 0 wordline cycle=7
xwl6 wlen_b wl6 vdd 0 wordline cycle=8
xwl7 wlen_b wl7 vdd 0 wordline cycle=9
xwl8 wlen_b wl8 vdd 0 wordline cycle=10
xwl9 wlen_b wl9 vdd 0 wordline cycle=11
xwl10 wlen_b wl10 vdd 0 wordline cycle=12
xwl11 wlen_b wl11 vdd 0 wordline cycle=13
xwl12 wlen_b wl12 vdd 0 wordline cycle=14
xwl13 wlen_b wl13 vdd 0 wordline cycle=15
xwl14 wlen_b wl14 vdd 0 wordline cycle=0 reads=2
xwl15 wlen_b wl15 vdd 0 wordline cycle=1

* RD and PCH_B from one read enable, WR held low
vread r1 0 pulse(0 {vdd} {start + rd_on - 0.15n} {edge} {edge} {rd_off - rd_on} {period} 17)
rread r1 read_in 500
xreadb read_in 0 0 vdd vdd read_b sky130_fd_sc_hd__inv_1
xreaddrive read_b 0 0 vdd vdd rd sky130_fd_sc_hd__inv_2
xprechargedrive read_b 0 0 vdd vdd pch_b sky130_fd_sc_hd__inv_2
xwritedrive vdd 0 0 vdd vdd wr sky130_fd_sc_hd__inv_2
xdata vdd 0 0 vdd vdd din sky130_fd_sc_hd__inv_1

* Columns with their wire estimates, BL runs and muxes
xcol wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+ din wr rd pch_b bl blb we web vdd 0 goa5t_column
xwire wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+ blb we web bl 0 goa5t_colwire
xmux vdd bl vdd 0 0 vdd vdd mux_out sky130_fd_sc_hd__mux2_1
xcolb wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+ din wr rd pch_b inverse_bl inverse_blb inverse_we inverse_web vdd 0 goa5t_column
xwireb wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+ inverse_blb inverse_we inverse_web inverse_bl 0 goa5t_colwire
xmuxb vdd inverse_bl vdd 0 0 vdd vdd inverse_out sky130_fd_sc_hd__mux2_1

* DSTART and DEN sources, gated in each line as the control block gates them
vstart t1 0 pulse(0 {vdd} {start + start_on - 0.1n} {edge} {edge} {start_off - start_on} {period} 17)
venable n1 0 pulse(0 {vdd} {start + enable_on - 0.1n} {edge} {edge} {enable_off - enable_on} {period} 17)
xcodehigh 0 0 0 vdd vdd one sky130_fd_sc_hd__inv_1
xcodelow vdd 0 0 vdd vdd zero sky130_fd_sc_hd__inv_1

* Each line drives a capture flop in each column, with 31 fF standing for
* the clock pins of the core's other six flops (1.8 fF each) and its 20 fF
* STRB wire
.subckt strobe t1 n1 code2 code1 code0 data inverse ones zeros vdd vss
xstart t1 vdd vss vss vdd vdd start_in sky130_fd_sc_hd__and2_1
xenable n1 vdd vss vss vdd vdd enable_in sky130_fd_sc_hd__and2_1
cstart start_in vss 5f
cenable enable_in vss 5f
xdelay start_in code2 code1 code0 enable_in strobe vdd vss goa5t_delayline
xcapture strobe data vss vss vdd vdd ones sky130_fd_sc_hd__dfxtp_1
xcaptureb strobe inverse vss vss vdd vdd zeros sky130_fd_sc_hd__dfxtp_1
cload strobe vss 31f
.ends

xstrobe0 t1 n1 zero zero zero mux_out inverse_out ones0 zeros0 vdd 0 strobe
xstrobe1 t1 n1 zero zero one mux_out inverse_out ones1 zeros1 vdd 0 strobe
xstrobe2 t1 n1 zero one zero mux_out inverse_out ones2 zeros2 vdd 0 strobe
xstrobe3 t1 n1 zero one one mux_out inverse_out ones3 zeros3 vdd 0 strobe
xstrobe4 t1 n1 one zero zero mux_out inverse_out ones4 zeros4 vdd 0 strobe
xstrobe5 t1 n1 one zero one mux_out inverse_out ones5 zeros5 vdd 0 strobe
xstrobe6 t1 n1 one one zero mux_out inverse_out ones6 zeros6 vdd 0 strobe
xstrobe7 t1 n1 one one one mux_out inverse_out ones7 zeros7 vdd 0 strobe

* Content: row 15 holds the opposite of the other rows
.ic v(xcol.xc0.q)={vdd} v(xcol.xc0.qb)=0 v(xcolb.xc0.q)=0 v(xcolb.xc0.qb)={vdd}
.ic v(xcol.xc1.q)={vdd} v(xcol.xc1.qb)=0 v(xcolb.xc1.q)=0 v(xcolb.xc1.qb)={vdd}
.ic v(xcol.xc2.q)={vdd} v(xcol.xc2.qb)=0 v(xcolb.xc2.q)=0 v(xcolb.xc2.qb)={vdd}
.ic v(xcol.xc3.q)={vdd} v(xcol.xc3.qb)=0 v(xcolb.xc3.q)=0 v(xcolb.xc3.qb)={vdd}
.ic v(xcol.xc4.q)={vdd} v(xcol.xc4.qb)=0 v(xcolb.xc4.q)=0 v(xcolb.xc4.qb)={vdd}
.ic v(xcol.xc5.q)={vdd} v(xcol.xc5.qb)=0 v(xcolb.xc5.q)=0 v(xcolb.xc5.qb)={vdd}
.ic v(xcol.xc6.q)={vdd} v(xcol.xc6.qb)=0 v(xcolb.xc6.q)=0 v(xcolb.xc6.qb)={vdd}
.ic v(xcol.xc7.q)={vdd} v(xcol.xc7.qb)=0 v(xcolb.xc7.q)=0 v(xcolb.xc7.qb)={vdd}
.ic v(xcol.xc8.q)={vdd} v(xcol.xc8.qb)=0 v(xcolb.xc8.q)=0 v(xcolb.xc8.qb)={vdd}
.ic v(xcol.xc9.q)={vdd} v(xcol.xc9.qb)=0 v(xcolb.xc9.q)=0 v(xcolb.xc9.qb)={vdd}
.ic v(xcol.xc10.q)={vdd} v(xcol.xc10.qb)=0 v(xcolb.xc10.q)=0 v(xcolb.xc10.qb)={vdd}
.ic v(xcol.xc11.q)={vdd} v(xcol.xc11.qb)=0 v(xcolb.xc11.q)=0 v(xcolb.xc11.qb)={vdd}
.ic v(xcol.xc12.q)={vdd} v(xcol.xc12.qb)=0 v(xcolb.xc12.q)=0 v(xcolb.xc12.qb)={vdd}
.ic v(xcol.xc13.q)={vdd} v(xcol.xc13.qb)=0 v(xcolb.xc13.q)=0 v(xcolb.xc13.qb)={vdd}
.ic v(xcol.xc14.q)={vdd} v(xcol.xc14.qb)=0 v(xcolb.xc14.q)=0 v(xcolb.xc14.qb)={vdd}
.ic v(xcol.xc15.q)=0 v(xcol.xc15.qb)={vdd} v(xcolb.xc15.q)={vdd} v(xcolb.xc15.qb)=0

* KLU and bypass, and trtol 1 with steps of at most 100 ps: the strobe and
* data edges then fall within 10 ps of a run with 20 ps steps
.options klu bypass=1 trtol=1
.tran 20p 345n 0 100p

.control
echo "drift: 17 cycles of two columns at each supply and temperature"
echo "drift reads" > drift_reads.txt
foreach temperature 0 70
  foreach supply 1.98 1.62
    alterparam vdd=$supply
    reset
    option temp=$temperature
    echo "drift: $supply V, $temperature C"
    save v(ones0) v(ones1) v(ones2) v(ones3) v(ones4) v(ones5) v(ones6) v(ones7)
    + v(zeros0) v(zeros1) v(zeros2) v(zeros3) v(zeros4) v(zeros5) v(zeros6) v(zeros7)
    + v(xstrobe0.strobe) v(xstrobe1.strobe) v(xstrobe2.strobe) v(xstrobe3.strobe)
    + v(xstrobe4.strobe) v(xstrobe5.strobe) v(xstrobe6.strobe) v(xstrobe7.strobe)
    run

    * Sample the flops before the next clock edge and each strobe's peak
    * in the read. Every sample starts out of range, so that a failed
    * meas is refused by the count instead of repeating a value.
    let cycle = 1
    while cycle < 17
      let t = 5e-9 + (cycle + 1) * 20e-9 - 0.5e-9
      let t0 = t - 19.5e-9
      let s0_peak = -99
      let s1_peak = -99
      let s2_peak = -99
      let s3_peak = -99
      let s4_peak = -99
      let s5_peak = -99
      let s6_peak = -99
      let s7_peak = -99
      meas tran s0_peak max v(xstrobe0.strobe) from=$&t0 to=$&t
      meas tran s1_peak max v(xstrobe1.strobe) from=$&t0 to=$&t
      meas tran s2_peak max v(xstrobe2.strobe) from=$&t0 to=$&t
      meas tran s3_peak max v(xstrobe3.strobe) from=$&t0 to=$&t
      meas tran s4_peak max v(xstrobe4.strobe) from=$&t0 to=$&t
      meas tran s5_peak max v(xstrobe5.strobe) from=$&t0 to=$&t
      meas tran s6_peak max v(xstrobe6.strobe) from=$&t0 to=$&t
      meas tran s7_peak max v(xstrobe7.strobe) from=$&t0 to=$&t
      let expected = 1
      if cycle = 1
        let expected = 0
      end
      foreach column ones zeros
        let q0_read = -99
        let q1_read = -99
        let q2_read = -99
        let q3_read = -99
        let q4_read = -99
        let q5_read = -99
        let q6_read = -99
        let q7_read = -99
        meas tran q0_read find v({$column}0) at=$&t
        meas tran q1_read find v({$column}1) at=$&t
        meas tran q2_read find v({$column}2) at=$&t
        meas tran q3_read find v({$column}3) at=$&t
        meas tran q4_read find v({$column}4) at=$&t
        meas tran q5_read find v({$column}5) at=$&t
        meas tran q6_read find v({$column}6) at=$&t
        meas tran q7_read find v({$column}7) at=$&t
        echo "read $supply $temperature $column $&cycle $&expected $&q0_read $&q1_read $&q2_read $&q3_read $&q4_read $&q5_read $&q6_read $&q7_read $&s0_peak $&s1_peak $&s2_peak $&s3_peak $&s4_peak $&s5_peak $&s6_peak $&s7_peak" >> drift_reads.txt
        let expected = 1 - expected
      end
      let cycle = cycle + 1
    end
    destroy all
  end
end
.endc
.end
