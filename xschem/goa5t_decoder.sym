v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
generator="xschem/gen_decoder.tcl, edit the script, not this file"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 340 {}
L 4 60 340 -60 340 {}
L 4 -60 340 -60 -20 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=A4 dir=in}
T {A4} -55 -5 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=A3 dir=in}
T {A3} -55 15 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=A2 dir=in}
T {A2} -55 35 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=A1 dir=in}
T {A1} -55 55 0 0 0.15 0.15 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=ALL dir=in}
T {ALL} -55 75 0 0 0.15 0.15 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=WLEN dir=in}
T {WLEN} -55 95 0 0 0.15 0.15 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=WL15 dir=out}
T {WL15} 55 -5 0 1 0.15 0.15 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=WL14 dir=out}
T {WL14} 55 15 0 1 0.15 0.15 {}
L 4 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=WL13 dir=out}
T {WL13} 55 35 0 1 0.15 0.15 {}
L 4 60 60 80 60 {}
B 5 77.5 57.5 82.5 62.5 {name=WL12 dir=out}
T {WL12} 55 55 0 1 0.15 0.15 {}
L 4 60 80 80 80 {}
B 5 77.5 77.5 82.5 82.5 {name=WL11 dir=out}
T {WL11} 55 75 0 1 0.15 0.15 {}
L 4 60 100 80 100 {}
B 5 77.5 97.5 82.5 102.5 {name=WL10 dir=out}
T {WL10} 55 95 0 1 0.15 0.15 {}
L 4 60 120 80 120 {}
B 5 77.5 117.5 82.5 122.5 {name=WL9 dir=out}
T {WL9} 55 115 0 1 0.15 0.15 {}
L 4 60 140 80 140 {}
B 5 77.5 137.5 82.5 142.5 {name=WL8 dir=out}
T {WL8} 55 135 0 1 0.15 0.15 {}
L 4 60 160 80 160 {}
B 5 77.5 157.5 82.5 162.5 {name=WL7 dir=out}
T {WL7} 55 155 0 1 0.15 0.15 {}
L 4 60 180 80 180 {}
B 5 77.5 177.5 82.5 182.5 {name=WL6 dir=out}
T {WL6} 55 175 0 1 0.15 0.15 {}
L 4 60 200 80 200 {}
B 5 77.5 197.5 82.5 202.5 {name=WL5 dir=out}
T {WL5} 55 195 0 1 0.15 0.15 {}
L 4 60 220 80 220 {}
B 5 77.5 217.5 82.5 222.5 {name=WL4 dir=out}
T {WL4} 55 215 0 1 0.15 0.15 {}
L 4 60 240 80 240 {}
B 5 77.5 237.5 82.5 242.5 {name=WL3 dir=out}
T {WL3} 55 235 0 1 0.15 0.15 {}
L 4 60 260 80 260 {}
B 5 77.5 257.5 82.5 262.5 {name=WL2 dir=out}
T {WL2} 55 255 0 1 0.15 0.15 {}
L 4 60 280 80 280 {}
B 5 77.5 277.5 82.5 282.5 {name=WL1 dir=out}
T {WL1} 55 275 0 1 0.15 0.15 {}
L 4 60 300 80 300 {}
B 5 77.5 297.5 82.5 302.5 {name=WL0 dir=out}
T {WL0} 55 295 0 1 0.15 0.15 {}
L 4 -20 340 -20 360 {}
B 5 -22.5 357.5 -17.5 362.5 {name=VDD dir=inout}
T {VDD} -15 325 0 0 0.15 0.15 {}
L 4 20 340 20 360 {}
B 5 17.5 357.5 22.5 362.5 {name=VSS dir=inout}
T {VSS} 25 325 0 0 0.15 0.15 {}
T {@name} -60 -45 0 0 0.2 0.2 {}
T {@symname} -60 365 0 0 0.2 0.2 {}
