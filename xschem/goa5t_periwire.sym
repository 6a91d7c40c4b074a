v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 0 60 0 {}
L 4 60 0 60 380 {}
L 4 60 380 -60 380 {}
L 4 -60 380 -60 0 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=RD1 dir=inout}
T {RD1} -55 15 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=RD0 dir=inout}
T {RD0} -55 35 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=WR1 dir=inout}
T {WR1} -55 55 0 0 0.15 0.15 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=WR0 dir=inout}
T {WR0} -55 75 0 0 0.15 0.15 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=PCH_B1 dir=inout}
T {PCH_B1} -55 95 0 0 0.15 0.15 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=PCH_B0 dir=inout}
T {PCH_B0} -55 115 0 0 0.15 0.15 {}
L 4 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=SEL dir=inout}
T {SEL} -55 135 0 0 0.15 0.15 {}
L 4 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=STRB dir=inout}
T {STRB} -55 155 0 0 0.15 0.15 {}
L 4 -80 180 -60 180 {}
B 5 -82.5 177.5 -77.5 182.5 {name=DSTART dir=inout}
T {DSTART} -55 175 0 0 0.15 0.15 {}
L 4 -80 200 -60 200 {}
B 5 -82.5 197.5 -77.5 202.5 {name=DEN dir=inout}
T {DEN} -55 195 0 0 0.15 0.15 {}
L 4 -80 220 -60 220 {}
B 5 -82.5 217.5 -77.5 222.5 {name=DIN7 dir=inout}
T {DIN7} -55 215 0 0 0.15 0.15 {}
L 4 -80 240 -60 240 {}
B 5 -82.5 237.5 -77.5 242.5 {name=DIN6 dir=inout}
T {DIN6} -55 235 0 0 0.15 0.15 {}
L 4 -80 260 -60 260 {}
B 5 -82.5 257.5 -77.5 262.5 {name=DIN5 dir=inout}
T {DIN5} -55 255 0 0 0.15 0.15 {}
L 4 -80 280 -60 280 {}
B 5 -82.5 277.5 -77.5 282.5 {name=DIN4 dir=inout}
T {DIN4} -55 275 0 0 0.15 0.15 {}
L 4 -80 300 -60 300 {}
B 5 -82.5 297.5 -77.5 302.5 {name=DIN3 dir=inout}
T {DIN3} -55 295 0 0 0.15 0.15 {}
L 4 -80 320 -60 320 {}
B 5 -82.5 317.5 -77.5 322.5 {name=DIN2 dir=inout}
T {DIN2} -55 315 0 0 0.15 0.15 {}
L 4 -80 340 -60 340 {}
B 5 -82.5 337.5 -77.5 342.5 {name=DIN1 dir=inout}
T {DIN1} -55 335 0 0 0.15 0.15 {}
L 4 -80 360 -60 360 {}
B 5 -82.5 357.5 -77.5 362.5 {name=DIN0 dir=inout}
T {DIN0} -55 355 0 0 0.15 0.15 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=VSS dir=inout}
T {VSS} 55 15 0 1 0.15 0.15 {}
T {@name} -60 -15 0 0 0.2 0.2 {}
T {@symname} -60 385 0 0 0.2 0.2 {}
