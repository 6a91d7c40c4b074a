v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 40 -50 40 50 {}
L 4 40 50 -40 50 {}
L 4 -40 50 -40 -50 {}
L 4 -60 -30 -40 -30 {}
L 4 -60 -10 -40 -10 {}
L 4 -60 10 -40 10 {}
L 4 -60 30 -40 30 {}
L 4 40 -30 60 -30 {}
L 4 40 -10 60 -10 {}
L 4 40 10 60 10 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=BL0 dir=in}
B 5 -62.5 -12.5 -57.5 -7.5 {name=BL1 dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=SEL dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=STRB dir=in}
B 5 57.5 -32.5 62.5 -27.5 {name=Q dir=out}
B 5 57.5 -12.5 62.5 -7.5 {name=VDD dir=inout}
B 5 57.5 7.5 62.5 12.5 {name=VSS dir=inout}
T {BL0} -35 -35 0 0 0.15 0.15 {}
T {BL1} -35 -15 0 0 0.15 0.15 {}
T {SEL} -35 5 0 0 0.15 0.15 {}
T {STRB} -35 25 0 0 0.15 0.15 {}
T {Q} 35 -35 0 1 0.15 0.15 {}
T {VDD} 35 -15 0 1 0.15 0.15 {}
T {VSS} 35 5 0 1 0.15 0.15 {}
T {@name} -40 -65 0 0 0.2 0.2 {}
T {@symname} -40 55 0 0 0.2 0.2 {}
