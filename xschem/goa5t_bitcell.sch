v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Loadless 5T cell} 0 -320 0 0 0.4 0.4 {}
C {ipin.sym} 0 -260 0 0 {name=p1 lab=WL}
C {ipin.sym} 0 -240 0 0 {name=p2 lab=WE}
C {ipin.sym} 0 -220 0 0 {name=p3 lab=WEB}
C {iopin.sym} 0 -200 0 0 {name=p4 lab=BLB}
C {iopin.sym} 0 -180 0 0 {name=p5 lab=VDD}
C {iopin.sym} 0 -160 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MP1 L=0.35 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l1 lab=Q}
C {lab_pin.sym} 180 -200 0 0 {name=l2 lab=QB}
C {lab_pin.sym} 220 -230 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 220 -200 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MP2 L=0.35 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -170 0 1 {name=l5 lab=QB}
C {lab_pin.sym} 380 -200 0 0 {name=l6 lab=Q}
C {lab_pin.sym} 420 -230 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 420 -200 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -60 0 0 {name=MN1 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -90 0 1 {name=l9 lab=QB}
C {lab_pin.sym} 380 -60 0 0 {name=l10 lab=WE}
C {lab_pin.sym} 420 -30 0 1 {name=l11 lab=X}
C {lab_pin.sym} 420 -60 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -60 0 0 {name=MN2 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -90 0 1 {name=l13 lab=Q}
C {lab_pin.sym} 180 -60 0 0 {name=l14 lab=WEB}
C {lab_pin.sym} 220 -30 0 1 {name=l15 lab=X}
C {lab_pin.sym} 220 -60 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 60 0 0 {name=MN3 L=0.15 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l17 lab=X}
C {lab_pin.sym} 280 60 0 0 {name=l18 lab=WL}
C {lab_pin.sym} 320 90 0 1 {name=l19 lab=BLB}
C {lab_pin.sym} 320 60 0 1 {name=l20 lab=VSS}
T {L=0.35 cuts the pfet subthreshold leakage at 70 C below the driver leakage. W=1.0 lands in a bin with less GIDL than 0.42 and gives P2 the strength to feed BLB during a read} 120 -330 0 0 0.2 0.2 {}
T {Drivers W=1.0 overpower P2 in a write with margin and set the pull-down leakage at the low node} 440 -120 0 0 0.2 0.2 {}
T {N3 twice a driver keeps X near ground in standby without loading BLB much} 340 100 0 0 0.2 0.2 {}
