v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
generator="xschem/gen_column.tcl, edit the script, not this file"
}
V {}
S {}
E {}
L 4 -60 0 60 0 {}
L 4 60 0 60 820 {}
L 4 60 820 -60 820 {}
L 4 -60 820 -60 0 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=WL15 dir=in}
T {WL15} -55 15 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=WL14 dir=in}
T {WL14} -55 35 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=WL13 dir=in}
T {WL13} -55 55 0 0 0.15 0.15 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=WL12 dir=in}
T {WL12} -55 75 0 0 0.15 0.15 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=WL11 dir=in}
T {WL11} -55 95 0 0 0.15 0.15 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=WL10 dir=in}
T {WL10} -55 115 0 0 0.15 0.15 {}
L 4 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=WL9 dir=in}
T {WL9} -55 135 0 0 0.15 0.15 {}
L 4 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=WL8 dir=in}
T {WL8} -55 155 0 0 0.15 0.15 {}
L 4 -80 180 -60 180 {}
B 5 -82.5 177.5 -77.5 182.5 {name=WL7 dir=in}
T {WL7} -55 175 0 0 0.15 0.15 {}
L 4 -80 200 -60 200 {}
B 5 -82.5 197.5 -77.5 202.5 {name=WL6 dir=in}
T {WL6} -55 195 0 0 0.15 0.15 {}
L 4 -80 220 -60 220 {}
B 5 -82.5 217.5 -77.5 222.5 {name=WL5 dir=in}
T {WL5} -55 215 0 0 0.15 0.15 {}
L 4 -80 240 -60 240 {}
B 5 -82.5 237.5 -77.5 242.5 {name=WL4 dir=in}
T {WL4} -55 235 0 0 0.15 0.15 {}
L 4 -80 260 -60 260 {}
B 5 -82.5 257.5 -77.5 262.5 {name=WL3 dir=in}
T {WL3} -55 255 0 0 0.15 0.15 {}
L 4 -80 280 -60 280 {}
B 5 -82.5 277.5 -77.5 282.5 {name=WL2 dir=in}
T {WL2} -55 275 0 0 0.15 0.15 {}
L 4 -80 300 -60 300 {}
B 5 -82.5 297.5 -77.5 302.5 {name=WL1 dir=in}
T {WL1} -55 295 0 0 0.15 0.15 {}
L 4 -80 320 -60 320 {}
B 5 -82.5 317.5 -77.5 322.5 {name=WL0 dir=in}
T {WL0} -55 315 0 0 0.15 0.15 {}
L 4 -80 340 -60 340 {}
B 5 -82.5 337.5 -77.5 342.5 {name=DIN dir=in}
T {DIN} -55 335 0 0 0.15 0.15 {}
L 4 -80 360 -60 360 {}
B 5 -82.5 357.5 -77.5 362.5 {name=WR dir=in}
T {WR} -55 355 0 0 0.15 0.15 {}
L 4 -80 380 -60 380 {}
B 5 -82.5 377.5 -77.5 382.5 {name=RD dir=in}
T {RD} -55 375 0 0 0.15 0.15 {}
L 4 -80 400 -60 400 {}
B 5 -82.5 397.5 -77.5 402.5 {name=PCH_B dir=in}
T {PCH_B} -55 395 0 0 0.15 0.15 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=BL dir=out}
T {BL} 55 15 0 1 0.15 0.15 {}
L 4 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=BLB dir=inout}
T {BLB} 55 35 0 1 0.15 0.15 {}
L 4 60 60 80 60 {}
B 5 77.5 57.5 82.5 62.5 {name=WE dir=inout}
T {WE} 55 55 0 1 0.15 0.15 {}
L 4 60 80 80 80 {}
B 5 77.5 77.5 82.5 82.5 {name=WEB dir=inout}
T {WEB} 55 75 0 1 0.15 0.15 {}
L 4 60 100 80 100 {}
B 5 77.5 97.5 82.5 102.5 {name=VDD dir=inout}
T {VDD} 55 95 0 1 0.15 0.15 {}
L 4 60 120 80 120 {}
B 5 77.5 117.5 82.5 122.5 {name=VSS dir=inout}
T {VSS} 55 115 0 1 0.15 0.15 {}
T {@name} -60 -15 0 0 0.2 0.2 {}
T {@symname} -60 825 0 0 0.2 0.2 {}
