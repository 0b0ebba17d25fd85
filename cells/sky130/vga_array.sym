v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -420 -100 420 -100 {}
L 4 420 -100 420 100 {}
L 4 420 100 -420 100 {}
L 4 -420 100 -420 -100 {}
B 5 -422.5 -62.5 -417.5 -57.5 {name=INP dir=in}
B 5 -422.5 -42.5 -417.5 -37.5 {name=INN dir=in}
B 5 417.5 -62.5 422.5 -57.5 {name=OUTP dir=out}
B 5 417.5 -42.5 422.5 -37.5 {name=OUTN dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 377.5 97.5 382.5 102.5 {name=VSS dir=inout}
B 5 -422.5 37.5 -417.5 42.5 {name=VTAIL dir=in}
B 5 -422.5 17.5 -417.5 22.5 {name=VCAS dir=in}
B 5 -342.5 97.5 -337.5 102.5 {name=GLOAD1 dir=in}
B 5 -322.5 97.5 -317.5 102.5 {name=GDUMP1 dir=in}
B 5 -182.5 97.5 -177.5 102.5 {name=GLOAD2 dir=in}
B 5 -162.5 97.5 -157.5 102.5 {name=GDUMP2 dir=in}
B 5 -22.5 97.5 -17.5 102.5 {name=GLOAD3 dir=in}
B 5 -2.5 97.5 2.5 102.5 {name=GDUMP3 dir=in}
B 5 137.5 97.5 142.5 102.5 {name=GLOAD4 dir=in}
B 5 157.5 97.5 162.5 102.5 {name=GDUMP4 dir=in}
B 5 297.5 97.5 302.5 102.5 {name=GLOAD5 dir=in}
B 5 317.5 97.5 322.5 102.5 {name=GDUMP5 dir=in}
T {@symname} -60 -30 0 0 0.3 0.3 {}
T {@name} -60 -5 0 0 0.2 0.2 {}
T {INP} -415 -64 0 0 0.15 0.15 {}
T {INN} -415 -44 0 0 0.15 0.15 {}
T {OUTP} 380 -64 0 0 0.15 0.15 {}
T {OUTN} 380 -44 0 0 0.15 0.15 {}
T {VDD} 5 -96 0 0 0.15 0.15 {}
T {VSS} 375 86 0 1 0.15 0.15 {}
T {VTAIL} -415 36 0 0 0.15 0.15 {}
T {VCAS} -415 16 0 0 0.15 0.15 {}
T {GLOAD1} -346 95 3 0 0.15 0.15 {}
T {GDUMP1} -326 95 3 0 0.15 0.15 {}
T {GLOAD2} -186 95 3 0 0.15 0.15 {}
T {GDUMP2} -166 95 3 0 0.15 0.15 {}
T {GLOAD3} -26 95 3 0 0.15 0.15 {}
T {GDUMP3} -6 95 3 0 0.15 0.15 {}
T {GLOAD4} 134 95 3 0 0.15 0.15 {}
T {GDUMP4} 154 95 3 0 0.15 0.15 {}
T {GLOAD5} 294 95 3 0 0.15 0.15 {}
T {GDUMP5} 314 95 3 0 0.15 0.15 {}
