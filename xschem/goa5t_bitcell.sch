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
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MP1 L=0.29 W=3.0 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l1 lab=Q}
C {lab_pin.sym} 180 -200 0 0 {name=l2 lab=QB}
C {lab_pin.sym} 220 -230 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 220 -200 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MP2 L=0.29 W=3.0 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -170 0 1 {name=l5 lab=QB}
C {lab_pin.sym} 380 -200 0 0 {name=l6 lab=Q}
C {lab_pin.sym} 420 -230 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 420 -200 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -60 0 0 {name=MN1 L=0.2 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -90 0 1 {name=l9 lab=QB}
C {lab_pin.sym} 380 -60 0 0 {name=l10 lab=WE}
C {lab_pin.sym} 420 -30 0 1 {name=l11 lab=X}
C {lab_pin.sym} 420 -60 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -60 0 0 {name=MN2 L=0.2 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -90 0 1 {name=l13 lab=Q}
C {lab_pin.sym} 180 -60 0 0 {name=l14 lab=WEB}
C {lab_pin.sym} 220 -30 0 1 {name=l15 lab=X}
C {lab_pin.sym} 220 -60 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 60 0 0 {name=MN3 L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l17 lab=X}
C {lab_pin.sym} 280 60 0 0 {name=l18 lab=WL}
C {lab_pin.sym} 320 90 0 1 {name=l19 lab=BLB}
C {lab_pin.sym} 320 60 0 1 {name=l20 lab=VSS}
T {W=3.0 and L=0.29 sit at the low point of the model's GIDL when cold, and the length still holds subthreshold leakage down at 70 C. A strong P2 also holds QB while a read charges BLB} 120 -330 0 0 0.2 0.2 {}
T {L=0.2 cuts the drain-induced leakage of the high-side driver into X, while the pull-down at the low node, with little drain bias, barely falls. The gate stays small because 16 of them load WE, whose weak read pull-up sets the read time} 440 -120 0 0 0.2 0.2 {}
T {N3 drains X to BLB faster than the high-side driver fills it. Its gate is kept small because the X reset pulses all 256 wordline gates every cycle} 340 100 0 0 0.2 0.2 {}
