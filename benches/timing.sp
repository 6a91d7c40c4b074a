goa5t core timing of the hard orderings
.include $ROOT/spice/goa5t_core.spice
.csparam vdd_level={vdd}
.include $ROOT/benches/core_ic_zero.inc

* supply and clock
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 5n 0.1n 0.1n 9.9n 20n)
xclockbuffer clock_source 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4

* Cycles from the edges at 5, 25 ... 125 ns: write 0x00 to word 31, read it,
* write 0xFF to word 31, read it, write 0xFF to word 0, read it, then idle.
.param e=0.1n
vce ce_source 0 pwl(0 {vdd} 107n {vdd} '107n+e' 0)
vwen wen_source 0 pwl(0 {vdd} 7n {vdd} '7n+e' 0 27n 0 '27n+e' {vdd} 47n {vdd} '47n+e' 0
+ 67n 0 '67n+e' {vdd} 87n {vdd} '87n+e' 0)
vaddress address_source 0 pwl(0 {vdd} 67n {vdd} '67n+e' 0)
vdata data_source 0 pwl(0 0 27n 0 '27n+e' {vdd})
* strobe code, 3 unless set; the column bench takes its windows from code 7 at ss
.param code=3
vcode2 code2_source 0 {vdd*floor(code/4)}
vcode1 code1_source 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode0 code0_source 0 {vdd*(code - 2*floor(code/2))}

* input buffers
xbce ce_source 0 0 vdd vdd ce sky130_fd_sc_hd__buf_1
xbwen wen_source 0 0 vdd vdd wen sky130_fd_sc_hd__buf_1
xbaddress address_source 0 0 vdd vdd address sky130_fd_sc_hd__buf_2
xbdata data_source 0 0 vdd vdd data sky130_fd_sc_hd__buf_2
xbcode2 code2_source 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_1
xbcode1 code1_source 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_1
xbcode0 code0_source 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_1

xcore clk ce wen address address address address address
+ data data data data data data data data code2 code1 code0
+ q7 q6 q5 q4 q3 q2 q1 q0 vdd vdd vdd vdd vdd 0 goa5t_core

* output loads
xload7 q7 0 0 vdd vdd qb7 sky130_fd_sc_hd__inv_1
xload0 q0 0 0 vdd vdd qb0 sky130_fd_sc_hd__inv_1

.tran 50p 145n

* KLU runs the whole core about 1.6 times as fast as SPARSE, with the same time steps
.options klu

.control
set num_threads=1
save xcore.dstart xcore.den clk q7 q0 xcore.wl15 xcore.wl0 xcore.wl7 xcore.rd1 xcore.wr1 xcore.rd0 xcore.wr0
+ xcore.xcol15.rdb xcore.xcol0.rdb xcore.we15 xcore.web15 xcore.we0 xcore.web0 xcore.strb xcore.all
echo "timing: seven cycles of the core"
run
let low = 0.1*vdd_level
let high = 0.9*vdd_level
let half = 0.5*vdd_level

* clamp off before the read wordline, column 15 and column 0
meas tran clamp_c1 when v(xcore.xcol15.rdb)=low fall=1 td=25n
meas tran word_c1 when v(xcore.wl15)=low rise=1 td=25n
meas tran clamp_c3 when v(xcore.xcol15.rdb)=low fall=1 td=65n
meas tran word_c3 when v(xcore.wl15)=low rise=1 td=65n
meas tran clamp_c5 when v(xcore.xcol0.rdb)=low fall=1 td=105n
meas tran word_c5 when v(xcore.wl0)=low rise=1 td=105n
let clamp_margin_ns = (word_c1 - clamp_c1)*1e9
echo "clamp_margin_ns = $&clamp_margin_ns"
let clamp_margin_ns = (word_c3 - clamp_c3)*1e9
echo "clamp_margin_ns = $&clamp_margin_ns"
let clamp_margin_ns = (word_c5 - clamp_c5)*1e9
echo "clamp_margin_ns = $&clamp_margin_ns"

* wordline off before RD or WR falls
meas tran wl_off_c0 when v(xcore.wl15)=low fall=1 td=5n
meas tran en_off_c0 when v(xcore.wr1)=high fall=1 td=5n
meas tran wl_off_c1 when v(xcore.wl15)=low fall=1 td=25n
meas tran en_off_c1 when v(xcore.rd1)=high fall=1 td=25n
meas tran wl_off_c2 when v(xcore.wl15)=low fall=1 td=45n
meas tran en_off_c2 when v(xcore.wr1)=high fall=1 td=45n
meas tran wl_off_c4 when v(xcore.wl0)=low fall=1 td=85n
meas tran en_off_c4 when v(xcore.wr0)=high fall=1 td=85n
meas tran wl_off_c5 when v(xcore.wl0)=low fall=1 td=105n
meas tran en_off_c5 when v(xcore.rd0)=high fall=1 td=105n
let wl_off_margin_ns = (en_off_c0 - wl_off_c0)*1e9
echo "wl_off_margin_ns = $&wl_off_margin_ns"
let wl_off_margin_ns = (en_off_c1 - wl_off_c1)*1e9
echo "wl_off_margin_ns = $&wl_off_margin_ns"
let wl_off_margin_ns = (en_off_c2 - wl_off_c2)*1e9
echo "wl_off_margin_ns = $&wl_off_margin_ns"
let wl_off_margin_ns = (en_off_c4 - wl_off_c4)*1e9
echo "wl_off_margin_ns = $&wl_off_margin_ns"
let wl_off_margin_ns = (en_off_c5 - wl_off_c5)*1e9
echo "wl_off_margin_ns = $&wl_off_margin_ns"

* WE and WEB low before the X reset raises every wordline
meas tran drive_c0 when v(xcore.web15)=low fall=1 td=5n
meas tran reset_c0 when v(xcore.wl7)=low rise=1 td=5n
meas tran drive_c1 when v(xcore.we15)=low fall=1 td=25n
meas tran reset_c1 when v(xcore.wl7)=low rise=1 td=25n
meas tran drive_c2 when v(xcore.we15)=low fall=1 td=45n
meas tran reset_c2 when v(xcore.wl7)=low rise=1 td=45n
meas tran drive_c4 when v(xcore.we0)=low fall=1 td=85n
meas tran reset_c4 when v(xcore.wl7)=low rise=1 td=85n
meas tran drive_c5 when v(xcore.we0)=low fall=1 td=105n
meas tran reset_c5 when v(xcore.wl7)=low rise=1 td=105n
let all_after_we_ns = (reset_c0 - drive_c0)*1e9
echo "all_after_we_ns = $&all_after_we_ns"
let all_after_we_ns = (reset_c1 - drive_c1)*1e9
echo "all_after_we_ns = $&all_after_we_ns"
let all_after_we_ns = (reset_c2 - drive_c2)*1e9
echo "all_after_we_ns = $&all_after_we_ns"
let all_after_we_ns = (reset_c4 - drive_c4)*1e9
echo "all_after_we_ns = $&all_after_we_ns"
let all_after_we_ns = (reset_c5 - drive_c5)*1e9
echo "all_after_we_ns = $&all_after_we_ns"

* ALL low before the next RD or WR rises
meas tran all_down_c0 when v(xcore.all)=low fall=1 td=5n
meas tran next_up_c0 when v(xcore.rd1)=low rise=1 td=25n
meas tran all_down_c1 when v(xcore.all)=low fall=1 td=25n
meas tran next_up_c1 when v(xcore.wr1)=low rise=1 td=45n
meas tran all_down_c2 when v(xcore.all)=low fall=1 td=45n
meas tran next_up_c2 when v(xcore.rd1)=low rise=1 td=65n
meas tran all_down_c3 when v(xcore.all)=low fall=1 td=65n
meas tran next_up_c3 when v(xcore.wr0)=low rise=1 td=85n
meas tran all_down_c4 when v(xcore.all)=low fall=1 td=85n
meas tran next_up_c4 when v(xcore.rd0)=low rise=1 td=105n
* drop each margin after its echo, so that a failed measure prints nothing
foreach cycle 0 1 2 3 4
  let all_before_next_ns = (next_up_c{$cycle} - all_down_c{$cycle})*1e9
  echo "all_before_next_ns = $&all_before_next_ns"
  unlet all_before_next_ns
end

* X reset over before the next cycle, and the cycle's length
meas tran edge_c5 when v(clk)=half rise=6
meas tran reset_end_c5 when v(xcore.wl7)=low fall=1 td=105n
let cycle_end_ns = (reset_end_c5 - edge_c5)*1e9
echo "cycle_end_ns = $&cycle_end_ns"

* read data one cycle later
meas tran q7_c1 find v(q7) at=44n
meas tran q7_c3 find v(q7) at=84n
meas tran q0_c5 find v(q0) at=124n
let read0_pct = q7_c1/vdd_level*100
echo "read0_pct = $&read0_pct"
let read1_pct = q7_c3/vdd_level*100
echo "read1_pct = $&read1_pct"
let read1_pct = q0_c5/vdd_level*100
echo "read1_pct = $&read1_pct"
* windows of the write in cycle 0 and the read in cycle 1, after their
* edges, as the column bench takes them
meas tran edge_c0 when v(clk)=half rise=1
meas tran edge_c1 when v(clk)=half rise=2
meas tran write_wr_on when v(xcore.wr1)=half rise=1 td=5n
meas tran write_wr_off when v(xcore.wr1)=half fall=1 td=5n
meas tran write_wl_on when v(xcore.wl15)=half rise=1 td=5n
meas tran write_wl_off when v(xcore.wl15)=half fall=1 td=5n
meas tran read_rd_on when v(xcore.rd1)=half rise=1 td=25n
meas tran read_rd_off when v(xcore.rd1)=half fall=1 td=25n
meas tran read_wl_on when v(xcore.wl15)=half rise=1 td=25n
meas tran read_wl_off when v(xcore.wl15)=half fall=1 td=25n
meas tran read_start_on when v(xcore.dstart)=half rise=1 td=25n
meas tran read_start_off when v(xcore.dstart)=half fall=1 td=25n
meas tran read_enable_on when v(xcore.den)=half rise=1 td=25n
meas tran read_enable_off when v(xcore.den)=half fall=1 td=25n
meas tran read_all_on when v(xcore.all)=half rise=1 td=25n
meas tran read_all_off when v(xcore.all)=half fall=1 td=25n
meas tran read_strobe when v(xcore.strb)=half rise=1 td=25n
foreach name write_wr_on write_wr_off write_wl_on write_wl_off
  let window_ns = ($name - edge_c0)*1e9
  echo "window_$name = $&window_ns"
end
foreach name read_rd_on read_rd_off read_wl_on read_wl_off read_start_on read_start_off read_enable_on read_enable_off read_all_on read_all_off read_strobe
  let window_ns = ($name - edge_c1)*1e9
  echo "window_$name = $&window_ns"
end
.endc
.end
