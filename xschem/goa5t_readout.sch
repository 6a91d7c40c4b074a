v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Readout bit} 0 -320 0 0 0.4 0.4 {}
C {ipin.sym} 0 -260 0 0 {name=p1 lab=BL0}
C {ipin.sym} 0 -240 0 0 {name=p2 lab=BL1}
C {ipin.sym} 0 -220 0 0 {name=p3 lab=SEL}
C {ipin.sym} 0 -200 0 0 {name=p4 lab=STRB}
C {opin.sym} 0 -180 0 0 {name=p5 lab=Q}
C {iopin.sym} 0 -160 0 0 {name=p6 lab=VDD}
C {iopin.sym} 0 -140 0 0 {name=p7 lab=VSS}
C {sky130_stdcells/mux2_1.sym} 200 -100 0 0 {name=xmux VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 -120 0 0 {name=l1 lab=BL0}
C {lab_pin.sym} 160 -80 0 0 {name=l2 lab=BL1}
C {lab_pin.sym} 160 -40 0 0 {name=l3 lab=SEL}
C {lab_pin.sym} 240 -100 0 1 {name=l4 lab=M}
T {Static mux, both legs always driven by their columns} 140 -20 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 460 -100 0 0 {name=xcapture VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 370 -110 0 0 {name=l5 lab=STRB}
C {lab_pin.sym} 370 -90 0 0 {name=l6 lab=M}
C {lab_pin.sym} 550 -110 0 1 {name=l7 lab=Q}
T {Capture on STRB rising, Q holds until the next strobe} 380 -60 0 0 0.2 0.2 {}
