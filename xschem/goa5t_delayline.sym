v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 40 -60 40 60 {}
L 4 40 60 -40 60 {}
L 4 -40 60 -40 -60 {}
L 4 -60 -40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 -60 40 -40 40 {}
L 4 40 -40 60 -40 {}
L 4 40 -20 60 -20 {}
L 4 40 0 60 0 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=START dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=CODE2 dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=CODE1 dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=CODE0 dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=EN dir=in}
B 5 57.5 -42.5 62.5 -37.5 {name=STRB dir=out}
B 5 57.5 -22.5 62.5 -17.5 {name=VDD dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=VSS dir=inout}
T {START} -35 -45 0 0 0.15 0.15 {}
T {CODE2} -35 -25 0 0 0.15 0.15 {}
T {CODE1} -35 -5 0 0 0.15 0.15 {}
T {CODE0} -35 15 0 0 0.15 0.15 {}
T {EN} -35 35 0 0 0.15 0.15 {}
T {STRB} 35 -45 0 1 0.15 0.15 {}
T {VDD} 35 -25 0 1 0.15 0.15 {}
T {VSS} 35 -5 0 1 0.15 0.15 {}
T {@name} -40 -75 0 0 0.2 0.2 {}
T {@symname} -40 65 0 0 0.2 0.2 {}
