v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 460 {}
L 4 80 460 -80 460 {}
L 4 -80 460 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 -100 120 -80 120 {}
L 4 -100 140 -80 140 {}
L 4 -100 160 -80 160 {}
L 4 -100 180 -80 180 {}
L 4 -100 200 -80 200 {}
L 4 -100 220 -80 220 {}
L 4 -100 240 -80 240 {}
L 4 -100 260 -80 260 {}
L 4 -100 280 -80 280 {}
L 4 -100 300 -80 300 {}
L 4 -100 320 -80 320 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
L 4 80 80 100 80 {}
L 4 80 100 100 100 {}
L 4 80 120 100 120 {}
L 4 80 140 100 140 {}
L 4 80 160 100 160 {}
L 4 80 180 100 180 {}
L 4 80 200 100 200 {}
L 4 80 220 100 220 {}
L 4 80 240 100 240 {}
L 4 80 260 100 260 {}
L 4 80 280 100 280 {}
L 4 80 300 100 300 {}
L 4 80 320 100 320 {}
L 4 80 340 100 340 {}
L 4 80 360 100 360 {}
L 4 80 380 100 380 {}
L 4 80 400 100 400 {}
L 4 80 420 100 420 {}
L 4 80 440 100 440 {}
L 4 -20 460 -20 480 {}
L 4 20 460 20 480 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=CLK dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=CE dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=WEN dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=A4 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=A3 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=A2 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=A1 dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=A0 dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=D7 dir=in}
B 5 -102.5 177.5 -97.5 182.5 {name=D6 dir=in}
B 5 -102.5 197.5 -97.5 202.5 {name=D5 dir=in}
B 5 -102.5 217.5 -97.5 222.5 {name=D4 dir=in}
B 5 -102.5 237.5 -97.5 242.5 {name=D3 dir=in}
B 5 -102.5 257.5 -97.5 262.5 {name=D2 dir=in}
B 5 -102.5 277.5 -97.5 282.5 {name=D1 dir=in}
B 5 -102.5 297.5 -97.5 302.5 {name=D0 dir=in}
B 5 -102.5 317.5 -97.5 322.5 {name=STRB dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=RA4 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=RA3 dir=out}
B 5 97.5 37.5 102.5 42.5 {name=RA2 dir=out}
B 5 97.5 57.5 102.5 62.5 {name=RA1 dir=out}
B 5 97.5 77.5 102.5 82.5 {name=SEL dir=out}
B 5 97.5 97.5 102.5 102.5 {name=DIN7 dir=out}
B 5 97.5 117.5 102.5 122.5 {name=DIN6 dir=out}
B 5 97.5 137.5 102.5 142.5 {name=DIN5 dir=out}
B 5 97.5 157.5 102.5 162.5 {name=DIN4 dir=out}
B 5 97.5 177.5 102.5 182.5 {name=DIN3 dir=out}
B 5 97.5 197.5 102.5 202.5 {name=DIN2 dir=out}
B 5 97.5 217.5 102.5 222.5 {name=DIN1 dir=out}
B 5 97.5 237.5 102.5 242.5 {name=DIN0 dir=out}
B 5 97.5 257.5 102.5 262.5 {name=RD1 dir=out}
B 5 97.5 277.5 102.5 282.5 {name=RD0 dir=out}
B 5 97.5 297.5 102.5 302.5 {name=WR1 dir=out}
B 5 97.5 317.5 102.5 322.5 {name=WR0 dir=out}
B 5 97.5 337.5 102.5 342.5 {name=PCH_B1 dir=out}
B 5 97.5 357.5 102.5 362.5 {name=PCH_B0 dir=out}
B 5 97.5 377.5 102.5 382.5 {name=WLEN dir=out}
B 5 97.5 397.5 102.5 402.5 {name=ALL dir=out}
B 5 97.5 417.5 102.5 422.5 {name=DSTART dir=out}
B 5 97.5 437.5 102.5 442.5 {name=DEN dir=out}
B 5 -22.5 477.5 -17.5 482.5 {name=VDD dir=inout}
B 5 17.5 477.5 22.5 482.5 {name=VSS dir=inout}
T {CLK} -75 -5 0 0 0.15 0.15 {}
T {CE} -75 15 0 0 0.15 0.15 {}
T {WEN} -75 35 0 0 0.15 0.15 {}
T {A4} -75 55 0 0 0.15 0.15 {}
T {A3} -75 75 0 0 0.15 0.15 {}
T {A2} -75 95 0 0 0.15 0.15 {}
T {A1} -75 115 0 0 0.15 0.15 {}
T {A0} -75 135 0 0 0.15 0.15 {}
T {D7} -75 155 0 0 0.15 0.15 {}
T {D6} -75 175 0 0 0.15 0.15 {}
T {D5} -75 195 0 0 0.15 0.15 {}
T {D4} -75 215 0 0 0.15 0.15 {}
T {D3} -75 235 0 0 0.15 0.15 {}
T {D2} -75 255 0 0 0.15 0.15 {}
T {D1} -75 275 0 0 0.15 0.15 {}
T {D0} -75 295 0 0 0.15 0.15 {}
T {STRB} -75 315 0 0 0.15 0.15 {}
T {RA4} 75 -5 0 1 0.15 0.15 {}
T {RA3} 75 15 0 1 0.15 0.15 {}
T {RA2} 75 35 0 1 0.15 0.15 {}
T {RA1} 75 55 0 1 0.15 0.15 {}
T {SEL} 75 75 0 1 0.15 0.15 {}
T {DIN7} 75 95 0 1 0.15 0.15 {}
T {DIN6} 75 115 0 1 0.15 0.15 {}
T {DIN5} 75 135 0 1 0.15 0.15 {}
T {DIN4} 75 155 0 1 0.15 0.15 {}
T {DIN3} 75 175 0 1 0.15 0.15 {}
T {DIN2} 75 195 0 1 0.15 0.15 {}
T {DIN1} 75 215 0 1 0.15 0.15 {}
T {DIN0} 75 235 0 1 0.15 0.15 {}
T {RD1} 75 255 0 1 0.15 0.15 {}
T {RD0} 75 275 0 1 0.15 0.15 {}
T {WR1} 75 295 0 1 0.15 0.15 {}
T {WR0} 75 315 0 1 0.15 0.15 {}
T {PCH_B1} 75 335 0 1 0.15 0.15 {}
T {PCH_B0} 75 355 0 1 0.15 0.15 {}
T {WLEN} 75 375 0 1 0.15 0.15 {}
T {ALL} 75 395 0 1 0.15 0.15 {}
T {DSTART} 75 415 0 1 0.15 0.15 {}
T {DEN} 75 435 0 1 0.15 0.15 {}
T {VDD} -15 440 0 1 0.15 0.15 {}
T {VSS} 15 440 0 0 0.15 0.15 {}
T {@name} -80 -45 0 0 0.2 0.2 {}
T {@symname} -80 485 0 0 0.2 0.2 {}
