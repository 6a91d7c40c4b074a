* goa5t control and decoder timing

.csparam vdd_level={vdd}

vsupply vdd 0 {vdd}

* clock, first rising edge at 5 ns
vclock clock_source 0 pulse(0 {vdd} 5n 0.1n 0.1n 9.9n 20n)
xclockbuffer clock_source 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* inputs change 10 ns before each edge
* edge 5 ns: write row 15 half 1, data 0x55
* edge 25 ns: read row 15 half 1
* edge 45 ns: write row 2 half 0, data 0xAA
* edge 65 ns: read row 2 half 0
* edge 85 ns: CE low
* edge 105 ns: read row 15 half 1 with the long strobe
.param e=0.1n
vce ce_source 0 pwl(0 {vdd} 75n {vdd} '75n+e' 0 95n 0 '95n+e' {vdd})
vwen wen_source 0 pwl(0 {vdd} 15n {vdd} '15n+e' 0 35n 0 '35n+e' {vdd} 55n {vdd} '55n+e' 0 95n 0)
vhigh high_source 0 pwl(0 {vdd} 35n {vdd} '35n+e' 0 95n 0 '95n+e' {vdd})
vlow low_source 0 pwl(0 {vdd} 35n {vdd} '35n+e' 0 75n 0 '75n+e' {vdd})
vrow2 row2_source 0 pwl(0 {vdd})
vodd odd_source 0 pwl(0 {vdd} 35n {vdd} '35n+e' 0 55n 0 '55n+e' {vdd})
veven even_source 0 pwl(0 0 35n 0 '35n+e' {vdd} 55n {vdd} '55n+e' 0)
vlong long_source 0 pwl(0 0 95n 0 '95n+e' {vdd})

xbce ce_source 0 0 vdd vdd ce sky130_fd_sc_hd__buf_1
xbwen wen_source 0 0 vdd vdd wen sky130_fd_sc_hd__buf_1
xba4 high_source 0 0 vdd vdd a4 sky130_fd_sc_hd__buf_1
xba3 high_source 0 0 vdd vdd a3 sky130_fd_sc_hd__buf_1
xba2 row2_source 0 0 vdd vdd a2 sky130_fd_sc_hd__buf_1
xba1 high_source 0 0 vdd vdd a1 sky130_fd_sc_hd__buf_1
xba0 low_source 0 0 vdd vdd a0 sky130_fd_sc_hd__buf_1
xbd7 even_source 0 0 vdd vdd d7 sky130_fd_sc_hd__buf_1
xbd6 odd_source 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_1
xbd5 even_source 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_1
xbd4 odd_source 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_1
xbd3 even_source 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_1
xbd2 odd_source 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_1
xbd1 even_source 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_1
xbd0 odd_source 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_1
xblong long_source 0 0 vdd vdd long sky130_fd_sc_hd__buf_1

* blocks under test
xctrl clk ce wen a4 a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0 strb
+ ra4 ra3 ra2 ra1 sel din7 din6 din5 din4 din3 din2 din1 din0
+ rd1 rd0 wr1 wr0 pch_b1 pch_b0 wlen allrows dstart den vdd 0 goa5t_ctrl
xdecoder ra4 ra3 ra2 ra1 allrows wlen
+ wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 vdd 0 goa5t_decoder

* wordline load: 16 N3 gates and an estimated 11 fF of wire
.subckt wordline wl
xn1 0 wl 0 0 sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn2 0 wl 0 0 sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn3 0 wl 0 0 sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn4 0 wl 0 0 sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn5 0 wl 0 0 sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn6 0 wl 0 0 sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn7 0 wl 0 0 sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn8 0 wl 0 0 sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn9 0 wl 0 0 sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn10 0 wl 0 0 sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn11 0 wl 0 0 sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn12 0 wl 0 0 sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn13 0 wl 0 0 sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn14 0 wl 0 0 sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn15 0 wl 0 0 sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn16 0 wl 0 0 sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cwire wl 0 11f
.ends
xrow15 wl15 wordline
xrow14 wl14 wordline
xrow13 wl13 wordline
xrow12 wl12 wordline
xrow11 wl11 wordline
xrow10 wl10 wordline
xrow9 wl9 wordline
xrow8 wl8 wordline
xrow7 wl7 wordline
xrow6 wl6 wordline
xrow5 wl5 wordline
xrow4 wl4 wordline
xrow3 wl3 wordline
xrow2 wl2 wordline
xrow1 wl1 wordline
xrow0 wl0 wordline

* column enables: estimated 40 fF of wire and 8 column gates each
crd1 rd1 0 61f
crd0 rd0 0 61f
cwr1 wr1 0 61f
cwr0 wr0 0 61f
cpch1 pch_b1 0 64f
cpch0 pch_b0 0 64f

* estimated clamp drivers and write drivers of columns 15 (half 1) and 14 (half 0)
xclampdrive15 rd1 0 0 vdd vdd clamp15 sky130_fd_sc_hd__inv_1
xclamp15 0 clamp15 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclampdrive14 rd0 0 0 vdd vdd clamp14 sky130_fd_sc_hd__inv_1
xclamp14 0 clamp14 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwe15 wr1 din7 rd1 0 0 vdd vdd we15 sky130_fd_sc_hd__a21o_1
xweb15 din7 wr1 0 0 vdd vdd web15 sky130_fd_sc_hd__and2b_1
xwe14 wr0 din7 rd0 0 0 vdd vdd we14 sky130_fd_sc_hd__a21o_1
xweb14 din7 wr0 0 0 vdd vdd web14 sky130_fd_sc_hd__and2b_1
cwe15 we15 0 20f
cweb15 web15 0 20f
cwe14 we14 0 20f
cweb14 web14 0 20f

* data, mux select and delay line loads
cdin7 din7 0 14f
cdin6 din6 0 16f
cdin5 din5 0 16f
cdin4 din4 0 16f
cdin3 din3 0 16f
cdin2 din2 0 16f
cdin1 din1 0 16f
cdin0 din0 0 16f
csel sel 0 46f
cden den 0 5f
cdstart dstart 0 5f

* strobe: six or nine delay buffers from DSTART, chosen by LONG
xs1 dstart 0 0 vdd vdd s1 sky130_fd_sc_hd__clkdlybuf4s50_1
xs2 s1 0 0 vdd vdd s2 sky130_fd_sc_hd__clkdlybuf4s50_1
xs3 s2 0 0 vdd vdd s3 sky130_fd_sc_hd__clkdlybuf4s50_1
xs4 s3 0 0 vdd vdd s4 sky130_fd_sc_hd__clkdlybuf4s50_1
xs5 s4 0 0 vdd vdd s5 sky130_fd_sc_hd__clkdlybuf4s50_1
xs6 s5 0 0 vdd vdd s6 sky130_fd_sc_hd__clkdlybuf4s50_1
xs7 s6 0 0 vdd vdd s7 sky130_fd_sc_hd__clkdlybuf4s50_1
xs8 s7 0 0 vdd vdd s8 sky130_fd_sc_hd__clkdlybuf4s50_1
xs9 s8 0 0 vdd vdd s9 sky130_fd_sc_hd__clkdlybuf4s50_1
xsmux s6 s9 long 0 0 vdd vdd strb sky130_fd_sc_hd__mux2_1
cstrb strb 0 20f

.tran 50p 125n

.control
set num_threads=1
save clk wlen allrows rd1 rd0 wr1 wr0 wl15 wl2 clamp15 clamp14 we15 web15 we14 web14 strb dstart den
+ wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl1 wl0
echo "ctrl: transient of six cycles"
run

let low = 0.1*vdd_level
let high = 0.9*vdd_level
let half = 0.5*vdd_level

* clock edges
meas tran edge1 when v(clk)=half rise=1
meas tran edge2 when v(clk)=half rise=2
meas tran edge3 when v(clk)=half rise=3
meas tran edge4 when v(clk)=half rise=4
meas tran edge6 when v(clk)=half rise=6

* cycle 1, write row 15 half 1 (WEB pulses)
meas tran wl_up1 when v(wl15)=low rise=1 td=5n
meas tran wl_down1 when v(wl15)=low fall=1 td=5n
meas tran wr_down1 when v(wr1)=high fall=1 td=5n
meas tran we_low1 when v(web15)=low fall=1 td=5n
meas tran all_up1 when v(allrows)=low rise=1 td=5n
meas tran all_down1 when v(allrows)=low fall=1 td=5n
meas tran pulse1 trig v(wl15) val=half rise=1 td=5n targ v(wl15) val=half fall=1 td=5n
meas tran wl_rise_time trig v(wl15) val=low rise=1 td=5n targ v(wl15) val=high rise=1 td=5n
meas tran wl_fall_time trig v(wl15) val=high fall=1 td=5n targ v(wl15) val=low fall=1 td=5n

* cycle 2, read row 15 half 1
meas tran rd_up2 when v(rd1)=low rise=1 td=25n
meas tran clamp_down2 when v(clamp15)=low fall=1 td=25n
meas tran wl_up2 when v(wl15)=low rise=1 td=25n
meas tran wl_down2 when v(wl15)=low fall=1 td=25n
meas tran rd_down2 when v(rd1)=high fall=1 td=25n
meas tran we_low2 when v(we15)=low fall=1 td=25n
meas tran all_up2 when v(allrows)=low rise=1 td=25n
meas tran all_down2 when v(allrows)=low fall=1 td=25n
meas tran wlen_up2 when v(wlen)=half rise=1 td=25n
meas tran strb_up2 when v(strb)=half rise=1 td=25n

* cycle 3, write row 2 half 0 (WE pulses)
meas tran wr_up3 when v(wr0)=low rise=1 td=45n
meas tran wl_down3 when v(wl2)=low fall=1 td=45n
meas tran wr_down3 when v(wr0)=high fall=1 td=45n
meas tran we_low3 when v(we14)=low fall=1 td=45n
meas tran all_up3 when v(allrows)=low rise=1 td=45n
meas tran all_down3 when v(allrows)=low fall=1 td=45n
meas tran pulse3 trig v(wl2) val=half rise=1 td=45n targ v(wl2) val=half fall=1 td=45n

* cycle 4, read row 2 half 0
meas tran rd_up4 when v(rd0)=low rise=1 td=65n
meas tran clamp_down4 when v(clamp14)=low fall=1 td=65n
meas tran wl_up4 when v(wl2)=low rise=1 td=65n
meas tran wl_down4 when v(wl2)=low fall=1 td=65n
meas tran rd_down4 when v(rd0)=high fall=1 td=65n
meas tran we_low4 when v(we14)=low fall=1 td=65n
meas tran all_up4 when v(allrows)=low rise=1 td=65n
meas tran all_down4 when v(allrows)=low fall=1 td=65n

* cycle 5, CE low: nothing may move
meas tran idle_wlen max v(wlen) from=85n to=104n
meas tran idle_all max v(allrows) from=85n to=104n
meas tran idle_rd max v(rd1) from=85n to=104n
meas tran idle_wr max v(wr1) from=85n to=104n
meas tran idle_wl max v(wl15) from=85n to=104n

* cycle 6, read row 15 half 1 with the long strobe
meas tran rd_up6 when v(rd1)=low rise=1 td=105n
meas tran clamp_down6 when v(clamp15)=low fall=1 td=105n
meas tran wl_up6 when v(wl15)=low rise=1 td=105n
meas tran wl_down6 when v(wl15)=low fall=1 td=105n
meas tran rd_down6 when v(rd1)=high fall=1 td=105n
meas tran we_low6 when v(we15)=low fall=1 td=105n
meas tran all_up6 when v(allrows)=low rise=1 td=105n
meas tran all_down6 when v(allrows)=low fall=1 td=105n
meas tran wlen_up6 when v(wlen)=half rise=1 td=105n
meas tran strb_up6 when v(strb)=half rise=1 td=105n

* worst of the cycles
let clamp_a = wl_up2 - clamp_down2
let clamp_b = wl_up4 - clamp_down4
let clamp_c = wl_up6 - clamp_down6
let clamp_ab = (clamp_a + clamp_b - abs(clamp_a - clamp_b))/2
let clamp_margin = (clamp_ab + clamp_c - abs(clamp_ab - clamp_c))/2

let off_a = wr_down1 - wl_down1
let off_b = rd_down2 - wl_down2
let off_c = wr_down3 - wl_down3
let off_d = rd_down4 - wl_down4
let off_ab = (off_a + off_b - abs(off_a - off_b))/2
let off_cd = (off_c + off_d - abs(off_c - off_d))/2
let wl_off_margin = (off_ab + off_cd - abs(off_ab - off_cd))/2

let after_a = all_up1 - we_low1
let after_b = all_up2 - we_low2
let after_c = all_up3 - we_low3
let after_d = all_up4 - we_low4
let after_ab = (after_a + after_b - abs(after_a - after_b))/2
let after_cd = (after_c + after_d - abs(after_c - after_d))/2
let all_after_we = (after_ab + after_cd - abs(after_ab - after_cd))/2

let before_a = rd_up2 - all_down1
let before_b = wr_up3 - all_down2
let before_c = rd_up4 - all_down3
let before_d = rd_up6 - all_down4
let before_ab = (before_a + before_b - abs(before_a - before_b))/2
let before_cd = (before_c + before_d - abs(before_c - before_d))/2
let all_before_next = (before_ab + before_cd - abs(before_ab - before_cd))/2

let wl_pulse = (pulse1 + pulse3 - abs(pulse1 - pulse3))/2

let end_a = all_down1 - edge1
let end_b = all_down2 - edge2
let end_c = all_down3 - edge3
let end_d = all_down4 - edge4
let end_ab = (end_a + end_b + abs(end_a - end_b))/2
let end_cd = (end_c + end_d + abs(end_c - end_d))/2
let cycle_end = (end_ab + end_cd + abs(end_ab - end_cd))/2
let cycle_end_long = all_down6 - edge6
let strobe_delay = strb_up2 - wlen_up2
let strobe_delay_long = strb_up6 - wlen_up6
let idle_peak = idle_wlen
if idle_all > idle_peak
  let idle_peak = idle_all
end
if idle_rd > idle_peak
  let idle_peak = idle_rd
end
if idle_wr > idle_peak
  let idle_peak = idle_wr
end
if idle_wl > idle_peak
  let idle_peak = idle_wl
end

let clamp_margin_ns = clamp_margin*1e9
let wl_off_margin_ns = wl_off_margin*1e9
let all_after_we_ns = all_after_we*1e9
let all_before_next_ns = all_before_next*1e9
let wl_pulse_ns = wl_pulse*1e9
let cycle_end_ns = cycle_end*1e9
let cycle_end_long_ns = cycle_end_long*1e9
let strobe_delay_ns = strobe_delay*1e9
let strobe_delay_long_ns = strobe_delay_long*1e9
let wl_rise_ns = wl_rise_time*1e9
let wl_fall_ns = wl_fall_time*1e9
let idle_peak_v = idle_peak
echo "clamp_margin_ns = $&clamp_margin_ns"
echo "wl_off_margin_ns = $&wl_off_margin_ns"
echo "all_after_we_ns = $&all_after_we_ns"
echo "all_before_next_ns = $&all_before_next_ns"
echo "wl_pulse_ns = $&wl_pulse_ns"
echo "cycle_end_ns = $&cycle_end_ns"
echo "cycle_end_long_ns = $&cycle_end_long_ns"
echo "strobe_delay_ns = $&strobe_delay_ns"
echo "strobe_delay_long_ns = $&strobe_delay_long_ns"
echo "wl_rise_ns = $&wl_rise_ns"
echo "wl_fall_ns = $&wl_fall_ns"
echo "idle_peak_v = $&idle_peak_v"
.endc

.end
