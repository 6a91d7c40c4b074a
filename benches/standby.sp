goa5t standby current with the checkerboard stored
.include $ROOT/spice/goa5t_core.spice
.csparam vdd_level={vdd}

* The checkerboard is set on every cell. Three idle edges then settle the
* input flops, and the clock stops low with every wordline low and the
* precharge on.
.include $ROOT/benches/core_ic_checker.inc

* The core has its own supply, so the bench's buffers stay out of the figure.
vcore vdd 0 {vdd}
vbench vbench 0 {vdd}

* split of the core's current, one branch per supply pin
vctrl vdd vdd_ctrl 0
vdecoder vdd vdd_decoder 0
vdelay vdd vdd_delay 0
vcolumns vdd vdd_columns 0
vreadout vdd vdd_readout 0

vclock clock_source 0 pulse(0 {vdd} 5n 0.1n 0.1n 9.9n 20n 3)
xclockbuffer clock_source 0 0 vbench vbench clk sky130_fd_sc_hd__buf_4

* idle inputs, CE low
xbce 0 0 0 vbench vbench ce sky130_fd_sc_hd__buf_1
xbwen 0 0 0 vbench vbench wen sky130_fd_sc_hd__buf_1
xbaddress 0 0 0 vbench vbench address sky130_fd_sc_hd__buf_1
xbdata 0 0 0 vbench vbench data sky130_fd_sc_hd__buf_1

xcore clk ce wen address address address address address
+ data data data data data data data data 0 0 0
+ q7 q6 q5 q4 q3 q2 q1 q0 vdd_ctrl vdd_decoder vdd_delay vdd_columns vdd_readout 0 goa5t_core

* output loads, one kit input each
xload7 q7 0 0 vbench vbench qb7 sky130_fd_sc_hd__inv_1
xload6 q6 0 0 vbench vbench qb6 sky130_fd_sc_hd__inv_1
xload5 q5 0 0 vbench vbench qb5 sky130_fd_sc_hd__inv_1
xload4 q4 0 0 vbench vbench qb4 sky130_fd_sc_hd__inv_1
xload3 q3 0 0 vbench vbench qb3 sky130_fd_sc_hd__inv_1
xload2 q2 0 0 vbench vbench qb2 sky130_fd_sc_hd__inv_1
xload1 q1 0 0 vbench vbench qb1 sky130_fd_sc_hd__inv_1
xload0 q0 0 0 vbench vbench qb0 sky130_fd_sc_hd__inv_1

* The default gmin of 1e-12 S would carry more than the cells' own leakage.
* Once the clock stops the step grows to 1 ms, and the core relaxes to its
* settled state over the 10 ms.
.param maxstep=1m settle=10m
.csparam settle={settle}
.tran 0.5n {settle} 0 {maxstep}

* Gear, because the trapezoidal rule rings on the supply current once the
* steps grow (plus and minus 0.9 uA from one step to the next at ss, around
* a mean of 0.4 nA).
.options klu gmin=1e-15 method=gear

.control
set num_threads=1
save vcore#branch vctrl#branch vdecoder#branch
save vdelay#branch vcolumns#branch vreadout#branch
* Column 15 is extracted and flat, so its cell nodes are xcN_q and xcN_qb
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    save xcore.xcol{$column}.xc{$row}.q xcore.xcol{$column}.xc{$row}.qb
  end
  save xcore.xcol15.xc{$row}_q xcore.xcol15.xc{$row}_qb
end
echo "standby: checkerboard set, three idle edges, then the clock stops for $&settle s"

* Switch to SPARSE at 1.98 V and 70 C (ff). There KLU fails the operating
* point in plain Newton and dynamic gmin stepping and spends 15 minutes in
* true gmin stepping, while SPARSE solves it directly to the same figures.
if vdd_level > 1.9
  if $temp > 50
    echo "standby: SPARSE for the operating point at $&vdd_level V and $temp C"
    option sparse
  end
end
run
rusage totcputime

* standby current over the last 45 % of the run, and its change from the
* 45 % before
let early = settle*0.1
let middle = settle*0.55
meas tran i_core avg vcore#branch from=$&middle to=$&settle
meas tran i_before avg vcore#branch from=$&early to=$&middle
let i_standby_ua = -i_core*1e6
echo "i_standby_ua = $&i_standby_ua"
let standby_drift_pct = abs(i_core - i_before)/abs(i_core)*100
echo "standby_drift_pct = $&standby_drift_pct"

* split by supply branch over the same window
meas tran i_columns avg vcolumns#branch from=$&middle to=$&settle
meas tran i_decoder avg vdecoder#branch from=$&middle to=$&settle
meas tran i_ctrl avg vctrl#branch from=$&middle to=$&settle
meas tran i_delay avg vdelay#branch from=$&middle to=$&settle
meas tran i_readout avg vreadout#branch from=$&middle to=$&settle
let standby_columns_ua = i_columns*1e6
let standby_decoder_ua = i_decoder*1e6
let standby_periphery_ua = (i_ctrl + i_delay + i_readout)*1e6
echo "standby_columns_ua = $&standby_columns_ua"
echo "standby_decoder_ua = $&standby_decoder_ua"
echo "standby_periphery_ua = $&standby_periphery_ua"

* split between the storage nodes of every cell
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    meas tran q_end find v(xcore.xcol{$column}.xc{$row}.q) at=$&settle
    meas tran qb_end find v(xcore.xcol{$column}.xc{$row}.qb) at=$&settle
    let split_pct = abs(q_end - qb_end)/vdd_level*100
    echo "split_pct = $&split_pct"
  end
  meas tran q_end find v(xcore.xcol15.xc{$row}_q) at=$&settle
  meas tran qb_end find v(xcore.xcol15.xc{$row}_qb) at=$&settle
  let split_pct = abs(q_end - qb_end)/vdd_level*100
  echo "split_pct = $&split_pct"
end
.endc
.end
