v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -60 -30 -40 -30 {}
L 4 -60 -10 -40 -10 {}
L 4 -60 10 -40 10 {}
L 4 40 -30 60 -30 {}
L 4 40 10 60 10 {}
L 4 40 30 60 30 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=WL dir=in}
B 5 -62.5 -12.5 -57.5 -7.5 {name=WE dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=WEB dir=in}
B 5 57.5 -32.5 62.5 -27.5 {name=BLB dir=inout}
B 5 57.5 7.5 62.5 12.5 {name=VDD dir=inout}
B 5 57.5 27.5 62.5 32.5 {name=VSS dir=inout}
T {WL} -35 -35 0 0 0.15 0.15 {}
T {WE} -35 -15 0 0 0.15 0.15 {}
T {WEB} -35 5 0 0 0.15 0.15 {}
T {BLB} 35 -35 0 1 0.15 0.15 {}
T {VDD} 35 5 0 1 0.15 0.15 {}
T {VSS} 35 25 0 1 0.15 0.15 {}
T {@name} -40 -55 0 0 0.2 0.2 {}
T {@symname} -40 45 0 0 0.2 0.2 {}
