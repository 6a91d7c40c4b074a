v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Estimated periphery wires} 0 -560 0 0 0.4 0.4 {}
T {Enables span one half, SEL and STRB the whole width, DIN two columns} 0 -530 0 0 0.2 0.2 {}
C {iopin.sym} 0 -480 0 0 {name=p1 lab=RD1}
C {iopin.sym} 0 -460 0 0 {name=p2 lab=RD0}
C {iopin.sym} 0 -440 0 0 {name=p3 lab=WR1}
C {iopin.sym} 0 -420 0 0 {name=p4 lab=WR0}
C {iopin.sym} 0 -400 0 0 {name=p5 lab=PCH_B1}
C {iopin.sym} 0 -380 0 0 {name=p6 lab=PCH_B0}
C {iopin.sym} 0 -360 0 0 {name=p7 lab=SEL}
C {iopin.sym} 0 -340 0 0 {name=p8 lab=STRB}
C {iopin.sym} 0 -320 0 0 {name=p9 lab=DSTART}
C {iopin.sym} 0 -300 0 0 {name=p10 lab=DEN}
C {iopin.sym} 0 -280 0 0 {name=p11 lab=DIN7}
C {iopin.sym} 0 -260 0 0 {name=p12 lab=DIN6}
C {iopin.sym} 0 -240 0 0 {name=p13 lab=DIN5}
C {iopin.sym} 0 -220 0 0 {name=p14 lab=DIN4}
C {iopin.sym} 0 -200 0 0 {name=p15 lab=DIN3}
C {iopin.sym} 0 -180 0 0 {name=p16 lab=DIN2}
C {iopin.sym} 0 -160 0 0 {name=p17 lab=DIN1}
C {iopin.sym} 0 -140 0 0 {name=p18 lab=DIN0}
C {iopin.sym} 0 -120 0 0 {name=p19 lab=VSS}
C {devices/capa.sym} 200 -60 0 0 {name=CRD1 m=1 value=40f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 -90 0 1 {name=l1 lab=RD1}
C {lab_pin.sym} 200 -30 0 1 {name=l2 lab=VSS}
C {devices/capa.sym} 320 -60 0 0 {name=CRD0 m=1 value=40f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 -90 0 1 {name=l3 lab=RD0}
C {lab_pin.sym} 320 -30 0 1 {name=l4 lab=VSS}
C {devices/capa.sym} 440 -60 0 0 {name=CWR1 m=1 value=40f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 440 -90 0 1 {name=l5 lab=WR1}
C {lab_pin.sym} 440 -30 0 1 {name=l6 lab=VSS}
C {devices/capa.sym} 560 -60 0 0 {name=CWR0 m=1 value=40f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 560 -90 0 1 {name=l7 lab=WR0}
C {lab_pin.sym} 560 -30 0 1 {name=l8 lab=VSS}
C {devices/capa.sym} 680 -60 0 0 {name=CPCH_B1 m=1 value=40f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 680 -90 0 1 {name=l9 lab=PCH_B1}
C {lab_pin.sym} 680 -30 0 1 {name=l10 lab=VSS}
C {devices/capa.sym} 800 -60 0 0 {name=CPCH_B0 m=1 value=40f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 -90 0 1 {name=l11 lab=PCH_B0}
C {lab_pin.sym} 800 -30 0 1 {name=l12 lab=VSS}
C {devices/capa.sym} 920 -60 0 0 {name=CSEL m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 920 -90 0 1 {name=l13 lab=SEL}
C {lab_pin.sym} 920 -30 0 1 {name=l14 lab=VSS}
C {devices/capa.sym} 1040 -60 0 0 {name=CSTRB m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 -90 0 1 {name=l15 lab=STRB}
C {lab_pin.sym} 1040 -30 0 1 {name=l16 lab=VSS}
C {devices/capa.sym} 1160 -60 0 0 {name=CDSTART m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1160 -90 0 1 {name=l17 lab=DSTART}
C {lab_pin.sym} 1160 -30 0 1 {name=l18 lab=VSS}
C {devices/capa.sym} 1280 -60 0 0 {name=CDEN m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1280 -90 0 1 {name=l19 lab=DEN}
C {lab_pin.sym} 1280 -30 0 1 {name=l20 lab=VSS}
C {devices/capa.sym} 200 80 0 0 {name=CDIN7 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 50 0 1 {name=l21 lab=DIN7}
C {lab_pin.sym} 200 110 0 1 {name=l22 lab=VSS}
C {devices/capa.sym} 320 80 0 0 {name=CDIN6 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 50 0 1 {name=l23 lab=DIN6}
C {lab_pin.sym} 320 110 0 1 {name=l24 lab=VSS}
C {devices/capa.sym} 440 80 0 0 {name=CDIN5 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 440 50 0 1 {name=l25 lab=DIN5}
C {lab_pin.sym} 440 110 0 1 {name=l26 lab=VSS}
C {devices/capa.sym} 560 80 0 0 {name=CDIN4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 560 50 0 1 {name=l27 lab=DIN4}
C {lab_pin.sym} 560 110 0 1 {name=l28 lab=VSS}
C {devices/capa.sym} 680 80 0 0 {name=CDIN3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 680 50 0 1 {name=l29 lab=DIN3}
C {lab_pin.sym} 680 110 0 1 {name=l30 lab=VSS}
C {devices/capa.sym} 800 80 0 0 {name=CDIN2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 50 0 1 {name=l31 lab=DIN2}
C {lab_pin.sym} 800 110 0 1 {name=l32 lab=VSS}
C {devices/capa.sym} 920 80 0 0 {name=CDIN1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 920 50 0 1 {name=l33 lab=DIN1}
C {lab_pin.sym} 920 110 0 1 {name=l34 lab=VSS}
C {devices/capa.sym} 1040 80 0 0 {name=CDIN0 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 50 0 1 {name=l35 lab=DIN0}
C {lab_pin.sym} 1040 110 0 1 {name=l36 lab=VSS}
