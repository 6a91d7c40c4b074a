* Strobe delay steps

* delay per code, START rising to STRB rising
.meas tran t0 trig v(start) val={vdd/2} rise=1 targ v(strb) val={vdd/2} rise=1
.meas tran t1 trig v(start) val={vdd/2} rise=2 targ v(strb) val={vdd/2} rise=2
.meas tran t2 trig v(start) val={vdd/2} rise=3 targ v(strb) val={vdd/2} rise=3
.meas tran t3 trig v(start) val={vdd/2} rise=4 targ v(strb) val={vdd/2} rise=4
.meas tran t4 trig v(start) val={vdd/2} rise=5 targ v(strb) val={vdd/2} rise=5
.meas tran t5 trig v(start) val={vdd/2} rise=6 targ v(strb) val={vdd/2} rise=6
.meas tran t6 trig v(start) val={vdd/2} rise=7 targ v(strb) val={vdd/2} rise=7
.meas tran t7 trig v(start) val={vdd/2} rise=8 targ v(strb) val={vdd/2} rise=8

* smallest step between neighbouring codes
.meas tran step_min_ns param='1e9*min(min(min(t1-t0,t2-t1),min(t3-t2,t4-t3)),min(min(t5-t4,t6-t5),t7-t6))'
