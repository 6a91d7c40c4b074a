goa5t read time over mismatch against the strobe's guard step

* What stands for what. Each of the 256 read paths is one bit of the macro,
* with its own BLB, WE and BL as if it were alone in its column. The devices
* that carry the read of a 0 or act between reads are kit devices with their
* own mismatch: the cell's P2, N1 and N3, the column's pull-up MPW, WE
* pull-down MNA and MNB (MNA's gate at the supply, as WRITE1B is in a read),
* clamp MCLAMP, precharge MPCH and evaluate device MEVAL, and one N1 of
* fifteen times the cell's width for the fifteen column-mates on WE, whose
* gate load follows their content and whose mismatch is that of the mean of
* fifteen devices. The other devices that are off in a read of 0 are
* capacitors with their charge over the read's 0.8 V swing at ss: P1's gate on
* QB, N2 on X, the mates' N3 on BLB, MPS on WE, and in rows 0 to 14 a mux2_1
* input on BL. The cell's low node Q is at ground. One inverter of 256 times
* the width of inv_1 drives RDB for every path, and one of 32 times that of
* inv_2 each drives RD and PCH_B, with the wire of 32 half rows.
*
* Read B times all 256 paths against mates at 1 (the slow content) with ALL
* high, so that every row follows WLEN. Read A then reads row 15 alone with
* its mates still at 1, as the calibration reads word 31 after filling its
* column-mates with ones, and the strobe walk follows it. Row 15's odd paths, through goa5t_readout,
* are the eight bits of word 31. WLEN and START come through the cells of
* goa5t_ctrl's read path, so the reads and the strobe keep the core's timing.

* one bit: the read cell's on devices, its column-mates and its column's periphery
.subckt read_path wl rdb pch_b mates_qb bl vdd
XMP2 qb 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.29 W=3.0 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN1 qb we x 0 sky130_fd_pr__nfet_01v8_lvt L=0.2 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN3 x wl blb 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
.ic v(qb)={vdd}
XMATES1 mates_qb we mates_x 0 sky130_fd_pr__nfet_01v8_lvt L=0.2 W=22.5 nf=1 ad=6.525 as=6.525 pd=53.7 ps=53.7
XMPW we rdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1.8 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMNA we vdd pulldown 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB pulldown rdb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCLAMP blb rdb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4.0 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPCH bl pch_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMEVAL bl blb 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwire wl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 blb we 0 bl 0 goa5t_colwire

* off devices as their charge over the read's swing at ss
cp1 qb 0 2.66f
cn2 x 0 1.16f
cmates mates_x 0 46.7f
cblb blb 0 29.2f
cwe we 0 0.94f
.ends

* sixteen bits on one wordline
.subckt path_row wl rdb pch_b mates_qb bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 vdd
xp0 wl rdb pch_b mates_qb bl0 vdd read_path
xp1 wl rdb pch_b mates_qb bl1 vdd read_path
xp2 wl rdb pch_b mates_qb bl2 vdd read_path
xp3 wl rdb pch_b mates_qb bl3 vdd read_path
xp4 wl rdb pch_b mates_qb bl4 vdd read_path
xp5 wl rdb pch_b mates_qb bl5 vdd read_path
xp6 wl rdb pch_b mates_qb bl6 vdd read_path
xp7 wl rdb pch_b mates_qb bl7 vdd read_path
xp8 wl rdb pch_b mates_qb bl8 vdd read_path
xp9 wl rdb pch_b mates_qb bl9 vdd read_path
xp10 wl rdb pch_b mates_qb bl10 vdd read_path
xp11 wl rdb pch_b mates_qb bl11 vdd read_path
xp12 wl rdb pch_b mates_qb bl12 vdd read_path
xp13 wl rdb pch_b mates_qb bl13 vdd read_path
xp14 wl rdb pch_b mates_qb bl14 vdd read_path
xp15 wl rdb pch_b mates_qb bl15 vdd read_path
.ends

* a row whose bitlines each carry a mux2_1 input
.subckt read_row wl rdb pch_b mates_qb vdd
xpaths wl rdb pch_b mates_qb bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 vdd path_row
cmux0 bl0 0 0.85f
cmux1 bl1 0 0.85f
cmux2 bl2 0 0.85f
cmux3 bl3 0 0.85f
cmux4 bl4 0 0.85f
cmux5 bl5 0 0.85f
cmux6 bl6 0 0.85f
cmux7 bl7 0 0.85f
cmux8 bl8 0 0.85f
cmux9 bl9 0 0.85f
cmux10 bl10 0 0.85f
cmux11 bl11 0 0.85f
cmux12 bl12 0 0.85f
cmux13 bl13 0 0.85f
cmux14 bl14 0 0.85f
cmux15 bl15 0 0.85f
.ends

* word 31's row, read through goa5t_readout
.subckt word_row wl rdb pch_b mates_qb strb vdd
xpaths wl rdb pch_b mates_qb bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 vdd path_row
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
* read B with RD rising at 2.5 ns, a second X reset, then read A at 12.5 ns
.param e=0.1n
vreset reset_source 0 pwl(0 0 0.2n 0 '0.2n+e' {vdd} 0.8n {vdd} '0.8n+e' 0
+ 10.0n 0 '10.0n+e' {vdd} 10.6n {vdd} '10.6n+e' 0)
vread rd_b_source 0 pwl(0 {vdd} 2.5n {vdd} '2.5n+e' 0 9.5n 0 '9.5n+e' {vdd} 12.5n {vdd} '12.5n+e' 0)
vall all_source 0 pwl(0 {vdd} 11.2n {vdd} '11.2n+e' 0)
vmates mates_source 0 0

* Strobe sweep in read A: its START runs code 0, and READ then pulses START
* once for each further code while the wordline stays up. Each window is
* about 1.3 times the code's delay at ss. READ stays low through read B, so
* that read B starts no strobe. EN rises 0.45 ns before RD in read A, as DEN
* does in the core, and 1.1 ns before each later START, the core's lead at
* ss, and falls 2.5 ns before the next rise, so that the dummy column of the
* delay line starts each code from rest.
vwrite write_source 0 pwl(0 {vdd} 12n {vdd} '12n+e' 0 17.6n 0 '17.6n+e' {vdd} 21.5n {vdd} '21.5n+e' 0
+ 25.88n 0 '25.88n+e' {vdd} 29.78n {vdd} '29.78n+e' 0 35.08n 0 '35.08n+e' {vdd} 38.98n {vdd} '38.98n+e' 0
+ 45.16n 0 '45.16n+e' {vdd} 49.06n {vdd} '49.06n+e' 0 56.08n 0 '56.08n+e' {vdd} 59.98n {vdd} '59.98n+e' 0
+ 67.83n 0 '67.83n+e' {vdd} 71.73n {vdd} '71.73n+e' 0 80.37n 0 '80.37n+e' {vdd} 84.27n {vdd} '84.27n+e' 0
+ 93.72n 0 '93.72n+e' {vdd})
venable enable_source 0 pwl(0 0 12.05n 0 '12.05n+e' {vdd} 17.9n {vdd} '17.9n+e' 0 20.4n 0 '20.4n+e' {vdd}
+ 26.18n {vdd} '26.18n+e' 0 28.68n 0 '28.68n+e' {vdd} 35.38n {vdd} '35.38n+e' 0 37.88n 0 '37.88n+e' {vdd}
+ 45.46n {vdd} '45.46n+e' 0 47.96n 0 '47.96n+e' {vdd} 56.38n {vdd} '56.38n+e' 0 58.88n 0 '58.88n+e' {vdd}
+ 68.13n {vdd} '68.13n+e' 0 70.63n 0 '70.63n+e' {vdd} 80.67n {vdd} '80.67n+e' 0 83.17n 0 '83.17n+e' {vdd}
+ 94.02n {vdd} '94.02n+e' 0)
vcode0 code0_source 0 pwl(0 0 18.9n 0 '18.9n+e' {vdd} 27.18n {vdd} '27.18n+e' 0 36.38n 0 '36.38n+e'
+ {vdd} 46.46n {vdd} '46.46n+e' 0 57.38n 0 '57.38n+e' {vdd} 69.13n {vdd} '69.13n+e' 0 81.67n 0
+ '81.67n+e' {vdd})
vcode1 code1_source 0 pwl(0 0 27.18n 0 '27.18n+e' {vdd} 46.46n {vdd} '46.46n+e' 0 69.13n 0
+ '69.13n+e' {vdd})
vcode2 code2_source 0 pwl(0 0 46.46n 0 '46.46n+e' {vdd})

* sources through kit cells
xbreset reset_source 0 0 vdd vdd reset sky130_fd_sc_hd__buf_2
xbrd rd_b_source 0 0 vdd vdd rd_b sky130_fd_sc_hd__buf_8
xball all_source 0 0 vdd vdd all sky130_fd_sc_hd__buf_2
xbmates mates_source 0 0 vdd vdd mates15 sky130_fd_sc_hd__buf_8
xbread write_source 0 0 vdd vdd read sky130_fd_sc_hd__inv_1
xbcode0 code0_source 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_1
xbcode1 code1_source 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_1
xbcode2 code2_source 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_1
xbenable enable_source 0 0 vdd vdd enable sky130_fd_sc_hd__buf_1

* RD and PCH_B drivers of 32 half rows, and the RDB inverters of 256 columns
XMRDN rd rd_b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=41.6 nf=1
XMRDP rd rd_b vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=64 nf=1
XMPCHN pch_b rd_b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=41.6 nf=1
XMPCHP pch_b rd_b vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=64 nf=1
XMRDBN rdb rd 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=166.4 nf=1
XMRDBP rdb rd vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=256 nf=1
crd rd 0 1280f
cpchwire pch_b 0 1280f

* read path of goa5t_ctrl from the clamp gate to WLEN and START, with its loads
xclamp rd rd 0 reset 0 0 vdd vdd clamp_gate sky130_fd_sc_hd__nor4_1
XMCLAMP 0 clamp_gate 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xopen clamp_gate 0 0 0 vdd vdd access sky130_fd_sc_hd__nor2_1
xenable access 0 0 0 vdd vdd wlen sky130_fd_sc_hd__or2_2
xstart access read 0 0 vdd vdd start sky130_fd_sc_hd__and2_1
xreplica access 0 0 0 vdd vdd replica_enable sky130_fd_sc_hd__or2_2
xpulse access 0 0 vdd vdd pulse sky130_fd_sc_hd__clkdlybuf4s50_1
xstrobe strb 0 0 vdd vdd read_end sky130_fd_sc_hd__clkdlybuf4s50_1
cstart start 0 5f
cenable enable 0 5f
cstrb strb 0 20f

* decoder on row 15 when ALL is low, and the delay line
xdecoder vdd vdd vdd vdd all wlen wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+ vdd 0 goa5t_decoder
xdelay start code2 code1 code0 enable strb vdd 0 goa5t_delayline

* 256 paths, word 31 on row 15
xrow0 wl0 rdb pch_b 0 vdd read_row
xrow1 wl1 rdb pch_b 0 vdd read_row
xrow2 wl2 rdb pch_b 0 vdd read_row
xrow3 wl3 rdb pch_b 0 vdd read_row
xrow4 wl4 rdb pch_b 0 vdd read_row
xrow5 wl5 rdb pch_b 0 vdd read_row
xrow6 wl6 rdb pch_b 0 vdd read_row
xrow7 wl7 rdb pch_b 0 vdd read_row
xrow8 wl8 rdb pch_b 0 vdd read_row
xrow9 wl9 rdb pch_b 0 vdd read_row
xrow10 wl10 rdb pch_b 0 vdd read_row
xrow11 wl11 rdb pch_b 0 vdd read_row
xrow12 wl12 rdb pch_b 0 vdd read_row
xrow13 wl13 rdb pch_b 0 vdd read_row
xrow14 wl14 rdb pch_b 0 vdd read_row
xrow15 wl15 rdb pch_b mates15 strb vdd word_row

* Start from the set cells without an operating point, because the .ic of 256
* cells costs about a minute of CPU in it. The X reset clears what the start
* leaves on X. trtol 1 with steps of at most 0.25 ns keeps the delays and read
* times within 11 ps of a run with 25 ps steps, where the default trtol of 7
* moved the guard step by 90 ps.
.options klu bypass=1 trtol=1
.tran 50p 94.2n 0 0.25n uic

.control
set num_threads=1
save start strb access
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save wl{$row}
  foreach path 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save xrow{$row}.bl{$path}
  end
end
foreach bit 0 1 2 3 4 5 6 7
  save xrow15.xout{$bit}.m
end
echo "mismatch_read: read B of 256 paths, read A of word 31, then the strobe code by code"

* pause once word 31 has read in read A, and let guard_step.ctl resume it code by code
stop when time > 21n
run

* slowest of 256 in read B against the slowest of word 31 in read A, and the guard step
set read_from = 2.3n
set read_end = 9.5n
set word_from = 12.3n
set read_rows = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
set read_paths = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
set word_row = 15
set word_paths = ( 1 3 5 7 9 11 13 15 )
set word_bits = ( 0 1 2 3 4 5 6 7 )
.include read_spread.ctl
set pulse_ends = ( 17.7n 25.98n 35.18n 45.26n 56.18n 67.93n 80.47n 93.82n )
.include guard_step.ctl
let guard_margin_ns = guard_step_ns - read_spread_ns
print read_mean_ns
print read_sigma_ns
print content_shift_ns
print first_code
print code_in_use
print read_spread_ns
print guard_step_ns
print guard_margin_ns
.endc
.end
