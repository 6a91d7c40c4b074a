v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Access control} -400 -1500 0 0 0.4 0.4 {}
C {ipin.sym} -400 -1400 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 -1380 0 0 {name=p2 lab=CE}
C {ipin.sym} -400 -1360 0 0 {name=p3 lab=WEN}
C {ipin.sym} -400 -1340 0 0 {name=p4 lab=A4}
C {ipin.sym} -400 -1320 0 0 {name=p5 lab=A3}
C {ipin.sym} -400 -1300 0 0 {name=p6 lab=A2}
C {ipin.sym} -400 -1280 0 0 {name=p7 lab=A1}
C {ipin.sym} -400 -1260 0 0 {name=p8 lab=A0}
C {ipin.sym} -400 -1240 0 0 {name=p9 lab=D7}
C {ipin.sym} -400 -1220 0 0 {name=p10 lab=D6}
C {ipin.sym} -400 -1200 0 0 {name=p11 lab=D5}
C {ipin.sym} -400 -1180 0 0 {name=p12 lab=D4}
C {ipin.sym} -400 -1160 0 0 {name=p13 lab=D3}
C {ipin.sym} -400 -1140 0 0 {name=p14 lab=D2}
C {ipin.sym} -400 -1120 0 0 {name=p15 lab=D1}
C {ipin.sym} -400 -1100 0 0 {name=p16 lab=D0}
C {ipin.sym} -400 -1080 0 0 {name=p17 lab=STRB}
C {opin.sym} -400 -1060 0 0 {name=p18 lab=RA4}
C {opin.sym} -400 -1040 0 0 {name=p19 lab=RA3}
C {opin.sym} -400 -1020 0 0 {name=p20 lab=RA2}
C {opin.sym} -400 -1000 0 0 {name=p21 lab=RA1}
C {opin.sym} -400 -980 0 0 {name=p22 lab=SEL}
C {opin.sym} -400 -960 0 0 {name=p23 lab=DIN7}
C {opin.sym} -400 -940 0 0 {name=p24 lab=DIN6}
C {opin.sym} -400 -920 0 0 {name=p25 lab=DIN5}
C {opin.sym} -400 -900 0 0 {name=p26 lab=DIN4}
C {opin.sym} -400 -880 0 0 {name=p27 lab=DIN3}
C {opin.sym} -400 -860 0 0 {name=p28 lab=DIN2}
C {opin.sym} -400 -840 0 0 {name=p29 lab=DIN1}
C {opin.sym} -400 -820 0 0 {name=p30 lab=DIN0}
C {opin.sym} -400 -800 0 0 {name=p31 lab=RD1}
C {opin.sym} -400 -780 0 0 {name=p32 lab=RD0}
C {opin.sym} -400 -760 0 0 {name=p33 lab=WR1}
C {opin.sym} -400 -740 0 0 {name=p34 lab=WR0}
C {opin.sym} -400 -720 0 0 {name=p35 lab=PCH_B1}
C {opin.sym} -400 -700 0 0 {name=p36 lab=PCH_B0}
C {opin.sym} -400 -680 0 0 {name=p37 lab=WLEN}
C {opin.sym} -400 -660 0 0 {name=p38 lab=ALL}
C {opin.sym} -400 -640 0 0 {name=p39 lab=DSTART}
C {opin.sym} -400 -620 0 0 {name=p40 lab=DEN}
C {iopin.sym} -400 -600 0 0 {name=p41 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=p42 lab=VSS}

T {Clock buffer} -100 -1350 0 0 0.25 0.25 {}
C {sky130_stdcells/clkbuf_2.sym} 0 -1300 0 0 {name=xclock VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 -1300 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 40 -1300 0 1 {name=l2 lab=CLOCK}

T {Access flag, cleared when the X reset ends} 200 -1260 0 0 0.25 0.25 {}
C {sky130_stdcells/dfrtp_1.sym} 300 -1200 0 0 {name=xactive VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 210 -1220 0 0 {name=l3 lab=CLOCK}
C {lab_pin.sym} 210 -1200 0 0 {name=l4 lab=CE}
C {lab_pin.sym} 210 -1180 0 0 {name=l5 lab=RESET_B}
C {lab_pin.sym} 390 -1220 0 1 {name=l6 lab=ACT}

T {Input registers} 200 -1140 0 0 0.25 0.25 {}
C {sky130_stdcells/dfxtp_1.sym} 300 -1100 0 0 {name=xwrite VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 210 -1110 0 0 {name=l7 lab=CLOCK}
C {lab_pin.sym} 210 -1090 0 0 {name=l8 lab=WEN}
C {lab_pin.sym} 390 -1110 0 1 {name=l9 lab=WRITE}
C {sky130_stdcells/dfxtp_1.sym} 300 -1020 0 0 {name=xaddress4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 210 -1030 0 0 {name=l10 lab=CLOCK}
C {lab_pin.sym} 210 -1010 0 0 {name=l11 lab=A4}
C {lab_pin.sym} 390 -1030 0 1 {name=l12 lab=RA4}
C {sky130_stdcells/dfxtp_1.sym} 300 -940 0 0 {name=xaddress3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 210 -950 0 0 {name=l13 lab=CLOCK}
C {lab_pin.sym} 210 -930 0 0 {name=l14 lab=A3}
C {lab_pin.sym} 390 -950 0 1 {name=l15 lab=RA3}
C {sky130_stdcells/dfxtp_1.sym} 300 -860 0 0 {name=xaddress2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 210 -870 0 0 {name=l16 lab=CLOCK}
C {lab_pin.sym} 210 -850 0 0 {name=l17 lab=A2}
C {lab_pin.sym} 390 -870 0 1 {name=l18 lab=RA2}
C {sky130_stdcells/dfxtp_1.sym} 300 -780 0 0 {name=xaddress1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 210 -790 0 0 {name=l19 lab=CLOCK}
C {lab_pin.sym} 210 -770 0 0 {name=l20 lab=A1}
C {lab_pin.sym} 390 -790 0 1 {name=l21 lab=RA1}
C {sky130_stdcells/dfxtp_1.sym} 300 -700 0 0 {name=xaddress0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 210 -710 0 0 {name=l22 lab=CLOCK}
C {lab_pin.sym} 210 -690 0 0 {name=l23 lab=A0}
C {lab_pin.sym} 390 -710 0 1 {name=l24 lab=HALF}
C {sky130_stdcells/dfxtp_1.sym} 300 -620 0 0 {name=xdata7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 210 -630 0 0 {name=l25 lab=CLOCK}
C {lab_pin.sym} 210 -610 0 0 {name=l26 lab=D7}
C {lab_pin.sym} 390 -630 0 1 {name=l27 lab=DIN7}
C {sky130_stdcells/dfxtp_1.sym} 300 -540 0 0 {name=xdata6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 210 -550 0 0 {name=l28 lab=CLOCK}
C {lab_pin.sym} 210 -530 0 0 {name=l29 lab=D6}
C {lab_pin.sym} 390 -550 0 1 {name=l30 lab=DIN6}
C {sky130_stdcells/dfxtp_1.sym} 300 -460 0 0 {name=xdata5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 210 -470 0 0 {name=l31 lab=CLOCK}
C {lab_pin.sym} 210 -450 0 0 {name=l32 lab=D5}
C {lab_pin.sym} 390 -470 0 1 {name=l33 lab=DIN5}
C {sky130_stdcells/dfxtp_1.sym} 300 -380 0 0 {name=xdata4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 210 -390 0 0 {name=l34 lab=CLOCK}
C {lab_pin.sym} 210 -370 0 0 {name=l35 lab=D4}
C {lab_pin.sym} 390 -390 0 1 {name=l36 lab=DIN4}
C {sky130_stdcells/dfxtp_1.sym} 300 -300 0 0 {name=xdata3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 210 -310 0 0 {name=l37 lab=CLOCK}
C {lab_pin.sym} 210 -290 0 0 {name=l38 lab=D3}
C {lab_pin.sym} 390 -310 0 1 {name=l39 lab=DIN3}
C {sky130_stdcells/dfxtp_1.sym} 300 -220 0 0 {name=xdata2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 210 -230 0 0 {name=l40 lab=CLOCK}
C {lab_pin.sym} 210 -210 0 0 {name=l41 lab=D2}
C {lab_pin.sym} 390 -230 0 1 {name=l42 lab=DIN2}
C {sky130_stdcells/dfxtp_1.sym} 300 -140 0 0 {name=xdata1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 210 -150 0 0 {name=l43 lab=CLOCK}
C {lab_pin.sym} 210 -130 0 0 {name=l44 lab=D1}
C {lab_pin.sym} 390 -150 0 1 {name=l45 lab=DIN1}
C {sky130_stdcells/dfxtp_1.sym} 300 -60 0 0 {name=xdata0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 210 -70 0 0 {name=l46 lab=CLOCK}
C {lab_pin.sym} 210 -50 0 0 {name=l47 lab=D0}
C {lab_pin.sym} 390 -70 0 1 {name=l48 lab=DIN0}

T {Operation and half} 600 -1160 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 700 -1100 0 0 {name=xread VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 660 -1100 0 0 {name=l49 lab=WRITE}
C {lab_pin.sym} 740 -1100 0 1 {name=l50 lab=READ}
C {sky130_stdcells/inv_1.sym} 700 -1000 0 0 {name=xhalf VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 660 -1000 0 0 {name=l51 lab=HALF}
C {lab_pin.sym} 740 -1000 0 1 {name=l52 lab=HALF_B}
C {sky130_stdcells/buf_2.sym} 700 -900 0 0 {name=xselect VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 660 -900 0 0 {name=l53 lab=HALF}
C {lab_pin.sym} 740 -900 0 1 {name=l54 lab=SEL}

T {Column enables, inv_2 for 8 columns and their wire} 900 -1320 0 0 0.25 0.25 {}
C {sky130_stdcells/nand4_1.sym} 1000 -1200 0 0 {name=xread1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 940 -1260 0 0 {name=l55 lab=ACT}
C {lab_pin.sym} 940 -1220 0 0 {name=l56 lab=RELEASE_B}
C {lab_pin.sym} 940 -1180 0 0 {name=l57 lab=READ}
C {lab_pin.sym} 940 -1140 0 0 {name=l58 lab=HALF}
C {lab_pin.sym} 1060 -1200 0 1 {name=l59 lab=RD1_B}
C {sky130_stdcells/nand4_1.sym} 1000 -1000 0 0 {name=xread0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 940 -1060 0 0 {name=l60 lab=ACT}
C {lab_pin.sym} 940 -1020 0 0 {name=l61 lab=RELEASE_B}
C {lab_pin.sym} 940 -980 0 0 {name=l62 lab=READ}
C {lab_pin.sym} 940 -940 0 0 {name=l63 lab=HALF_B}
C {lab_pin.sym} 1060 -1000 0 1 {name=l64 lab=RD0_B}
C {sky130_stdcells/nand4_1.sym} 1000 -800 0 0 {name=xwrite1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 940 -860 0 0 {name=l65 lab=ACT}
C {lab_pin.sym} 940 -820 0 0 {name=l66 lab=RELEASE_B}
C {lab_pin.sym} 940 -780 0 0 {name=l67 lab=WRITE}
C {lab_pin.sym} 940 -740 0 0 {name=l68 lab=HALF}
C {lab_pin.sym} 1060 -800 0 1 {name=l69 lab=WR1_B}
C {sky130_stdcells/nand4_1.sym} 1000 -600 0 0 {name=xwrite0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 940 -660 0 0 {name=l70 lab=ACT}
C {lab_pin.sym} 940 -620 0 0 {name=l71 lab=RELEASE_B}
C {lab_pin.sym} 940 -580 0 0 {name=l72 lab=WRITE}
C {lab_pin.sym} 940 -540 0 0 {name=l73 lab=HALF_B}
C {lab_pin.sym} 1060 -600 0 1 {name=l74 lab=WR0_B}
C {sky130_stdcells/inv_2.sym} 1200 -1220 0 0 {name=xread1drive VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 -1220 0 0 {name=l75 lab=RD1_B}
C {lab_pin.sym} 1240 -1220 0 1 {name=l76 lab=RD1}
C {sky130_stdcells/inv_2.sym} 1200 -1160 0 0 {name=xprecharge1drive VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 -1160 0 0 {name=l77 lab=RD1_B}
C {lab_pin.sym} 1240 -1160 0 1 {name=l78 lab=PCH_B1}
C {sky130_stdcells/inv_2.sym} 1200 -1020 0 0 {name=xread0drive VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 -1020 0 0 {name=l79 lab=RD0_B}
C {lab_pin.sym} 1240 -1020 0 1 {name=l80 lab=RD0}
C {sky130_stdcells/inv_2.sym} 1200 -960 0 0 {name=xprecharge0drive VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 -960 0 0 {name=l81 lab=RD0_B}
C {lab_pin.sym} 1240 -960 0 1 {name=l82 lab=PCH_B0}
C {sky130_stdcells/inv_2.sym} 1200 -800 0 0 {name=xwrite1drive VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 -800 0 0 {name=l83 lab=WR1_B}
C {lab_pin.sym} 1240 -800 0 1 {name=l84 lab=WR1}
C {sky130_stdcells/inv_2.sym} 1200 -600 0 0 {name=xwrite0drive VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 -600 0 0 {name=l85 lab=WR0_B}
C {lab_pin.sym} 1240 -600 0 1 {name=l86 lab=WR0}

T {Replica clamp driver} 1400 -1020 0 0 0.25 0.25 {}
T {The NOR4 pulls down through one nfet like the column's clamp inverter,
so its gate falls no sooner than the clamp gate at the far column.} 1400 -800 0 0 0.2 0.2 {}
C {sky130_stdcells/nor4_1.sym} 1500 -900 0 0 {name=xclamp VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1440 -960 0 0 {name=l87 lab=RD1}
C {lab_pin.sym} 1440 -920 0 0 {name=l88 lab=RD0}
C {lab_pin.sym} 1440 -880 0 0 {name=l89 lab=WR1}
C {lab_pin.sym} 1440 -840 0 0 {name=l90 lab=WR0}
C {lab_pin.sym} 1560 -900 0 1 {name=l91 lab=CLAMP_GATE}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -900 0 0 {name=MCLAMP L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=4 copies the column's clamp NMOS gate} 1660 -960 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 -900 0 0 {name=l92 lab=CLAMP_GATE}
C {lab_pin.sym} 1720 -930 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 1720 -870 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 1720 -900 0 1 {name=l95 lab=VSS}

T {Wordline enable and delay line start} 1800 -1160 0 0 0.25 0.25 {}
C {sky130_stdcells/nor2_1.sym} 1900 -900 0 0 {name=xopen VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1840 -920 0 0 {name=l96 lab=CLAMP_GATE}
C {lab_pin.sym} 1840 -880 0 0 {name=l97 lab=DONE}
C {lab_pin.sym} 1960 -900 0 1 {name=l98 lab=WL_ACCESS}
C {sky130_stdcells/or2_2.sym} 2200 -1000 0 0 {name=xenable VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2140 -1020 0 0 {name=l99 lab=WL_ACCESS}
C {lab_pin.sym} 2140 -980 0 0 {name=l100 lab=RESET_ALL}
C {lab_pin.sym} 2260 -1000 0 1 {name=l101 lab=WLEN}
C {sky130_stdcells/buf_2.sym} 2200 -1100 0 0 {name=xall VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2160 -1100 0 0 {name=l102 lab=RESET_ALL}
C {lab_pin.sym} 2240 -1100 0 1 {name=l103 lab=ALL}
C {sky130_stdcells/and2_1.sym} 2200 -900 0 0 {name=xstart VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2140 -920 0 0 {name=l104 lab=WL_ACCESS}
C {lab_pin.sym} 2140 -880 0 0 {name=l105 lab=READ}
C {lab_pin.sym} 2260 -900 0 1 {name=l106 lab=DSTART}
C {sky130_stdcells/and2_1.sym} 2200 -800 0 0 {name=xdelayenable VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2140 -820 0 0 {name=l107 lab=ACT}
C {lab_pin.sym} 2140 -780 0 0 {name=l108 lab=READ}
C {lab_pin.sym} 2260 -800 0 1 {name=l109 lab=DEN}

T {Access end: write pulse or strobe plus hold} 1800 -700 0 0 0.25 0.25 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1900 -600 0 0 {name=xpulse1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1860 -600 0 0 {name=l110 lab=WL_ACCESS}
C {lab_pin.sym} 1940 -600 0 1 {name=l111 lab=PULSE1}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 2050 -600 0 0 {name=xpulse2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2010 -600 0 0 {name=l112 lab=PULSE1}
C {lab_pin.sym} 2090 -600 0 1 {name=l113 lab=PULSE2}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 2200 -600 0 0 {name=xpulse3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2160 -600 0 0 {name=l114 lab=PULSE2}
C {lab_pin.sym} 2240 -600 0 1 {name=l115 lab=WRITE_END}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1900 -500 0 0 {name=xstrobe VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1860 -500 0 0 {name=l116 lab=STRB}
C {lab_pin.sym} 1940 -500 0 1 {name=l117 lab=READ_END}
C {sky130_stdcells/mux2_1.sym} 2400 -550 0 0 {name=xend VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2360 -570 0 0 {name=l118 lab=READ_END}
C {lab_pin.sym} 2360 -530 0 0 {name=l119 lab=WRITE_END}
C {lab_pin.sym} 2360 -490 0 0 {name=l120 lab=WRITE}
C {lab_pin.sym} 2440 -550 0 1 {name=l121 lab=END_SET}
T {Holds DONE until ACT clears, because STRB and the write pulse both end early} 2500 -650 0 0 0.2 0.2 {}
C {sky130_stdcells/o21a_1.sym} 2650 -550 0 0 {name=xdone VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2570 -590 0 0 {name=l122 lab=END_SET}
C {lab_pin.sym} 2570 -550 0 0 {name=l123 lab=DONE}
C {lab_pin.sym} 2570 -510 0 0 {name=l124 lab=ACT}
C {lab_pin.sym} 2730 -550 0 1 {name=l125 lab=DONE}

T {Wordline replica: the decoder's enable, row and driver cells} 1800 -400 0 0 0.25 0.25 {}
C {sky130_stdcells/or2_2.sym} 1900 -300 0 0 {name=xreplica VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1840 -320 0 0 {name=l126 lab=WL_ACCESS}
C {lab_pin.sym} 1840 -280 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 1960 -300 0 1 {name=l128 lab=REPLICA_ENABLE}
C {sky130_stdcells/inv_4.sym} 2100 -300 0 0 {name=xreplicaenable VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2060 -300 0 0 {name=l129 lab=REPLICA_ENABLE}
C {lab_pin.sym} 2140 -300 0 1 {name=l130 lab=REPLICA_ENABLE_B}
C {capa.sym} 2200 -250 0 0 {name=CROW m=1 value=45f footprint=1206 device="ceramic capacitor"}
T {Estimate: 16 NOR3 inputs and wire} 2220 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 2200 -280 0 1 {name=l131 lab=REPLICA_ENABLE_B}
C {lab_pin.sym} 2200 -220 0 1 {name=l132 lab=VSS}
C {sky130_stdcells/nor3_1.sym} 2400 -300 0 0 {name=xreplicarow VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2340 -340 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} 2340 -300 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 2340 -260 0 0 {name=l135 lab=REPLICA_ENABLE_B}
C {lab_pin.sym} 2460 -300 0 1 {name=l136 lab=REPLICA_ROW}
C {sky130_stdcells/inv_1.sym} 2600 -300 0 0 {name=xreplicadrive VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2560 -300 0 0 {name=l137 lab=REPLICA_ROW}
C {lab_pin.sym} 2640 -300 0 1 {name=l138 lab=REPLICA_WL_B}
C {sky130_stdcells/inv_2.sym} 2750 -300 0 0 {name=xreplicaword VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2710 -300 0 0 {name=l139 lab=REPLICA_WL_B}
C {lab_pin.sym} 2790 -300 0 1 {name=l140 lab=REPLICA_WL}
C {capa.sym} 2850 -250 0 0 {name=CWORD m=1 value=11f footprint=1206 device="ceramic capacitor"}
T {Estimate: wordline wire across 16 columns of 3.5 um (0.7 fF each)} 2870 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 2850 -280 0 1 {name=l141 lab=REPLICA_WL}
C {lab_pin.sym} 2850 -220 0 1 {name=l142 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 -500 0 0 {name=MWORD L=0.15 W=40 nf=16 mult=1 ad=5.8 as=6.525 pd=4.64 ps=11.8 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {Sixteen N3 gates, W=3 each} 3440 -560 0 0 0.2 0.2 {}
C {lab_pin.sym} 3480 -500 0 0 {name=l165 lab=REPLICA_WL}
C {lab_pin.sym} 3520 -530 0 1 {name=l166 lab=VSS}
C {lab_pin.sym} 3520 -470 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 3520 -500 0 1 {name=l168 lab=VSS}
T {Adds the 0.3 ns between the last wordline low and RD or WR falling} 2920 -380 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 3000 -300 0 0 {name=xreplicamargin VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2960 -300 0 0 {name=l143 lab=REPLICA_WL}
C {lab_pin.sym} 3040 -300 0 1 {name=l163 lab=REPLICA_LATE}
C {sky130_stdcells/inv_1.sym} 3100 -200 0 0 {name=xreplicasense VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3060 -200 0 0 {name=l164 lab=REPLICA_LATE}
C {lab_pin.sym} 3140 -200 0 1 {name=l144 lab=REPLICA_OFF}
C {sky130_stdcells/nand2_1.sym} 3200 -300 0 0 {name=xrelease VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3140 -320 0 0 {name=l145 lab=DONE}
C {lab_pin.sym} 3140 -280 0 0 {name=l146 lab=REPLICA_OFF}
C {lab_pin.sym} 3260 -300 0 1 {name=l147 lab=RELEASE_B}

T {X reset once the enables are low, then clear ACT} 1800 -200 0 0 0.25 0.25 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1900 -100 0 0 {name=xclampdelay VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1860 -100 0 0 {name=l148 lab=CLAMP_GATE}
C {lab_pin.sym} 1940 -100 0 1 {name=l149 lab=CLAMP_LATE}
C {sky130_stdcells/and3b_1.sym} 2100 -100 0 0 {name=xreset VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2040 -140 0 0 {name=l150 lab=RELEASE_B}
C {lab_pin.sym} 2040 -100 0 0 {name=l151 lab=ACT}
C {lab_pin.sym} 2040 -60 0 0 {name=l152 lab=CLAMP_LATE}
C {lab_pin.sym} 2160 -100 0 1 {name=l153 lab=RESET_ALL}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 2300 -100 0 0 {name=xhold1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2260 -100 0 0 {name=l154 lab=RESET_ALL}
C {lab_pin.sym} 2340 -100 0 1 {name=l155 lab=HOLD1}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 2450 -100 0 0 {name=xhold2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2410 -100 0 0 {name=l156 lab=HOLD1}
C {lab_pin.sym} 2490 -100 0 1 {name=l157 lab=HOLD2}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 2600 -100 0 0 {name=xhold3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2560 -100 0 0 {name=l158 lab=HOLD2}
C {lab_pin.sym} 2640 -100 0 1 {name=l159 lab=RESET_LATE}
T {Gating with RESET_ALL releases the flop's reset one gate after ACT falls,
so a clock edge soon after the X reset is not lost.} 2700 -40 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 2800 -100 0 0 {name=xclear VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2740 -120 0 0 {name=l160 lab=RESET_ALL}
C {lab_pin.sym} 2740 -80 0 0 {name=l161 lab=RESET_LATE}
C {lab_pin.sym} 2860 -100 0 1 {name=l162 lab=RESET_B}
