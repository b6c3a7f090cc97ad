v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 40 -40 40 40 {}
L 4 -60 -20 -40 -20 {}
L 4 40 -20 60 -20 {}
L 4 40 0 60 0 {}
L 4 -60 0 -40 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=IN dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=OUT dir=out}
B 5 57.5 -2.5 62.5 2.5 {name=BL dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=WL dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} -30 -10 0 0 0.2 0.2 {}
T {@name} -30 45 0 0 0.2 0.2 {}
T {IN} -35 -27 0 0 0.15 0.15 {}
T {OUT} 10 -27 0 0 0.15 0.15 {}
T {BL} 15 -7 0 0 0.15 0.15 {}
T {WL} -35 -7 0 0 0.15 0.15 {}
