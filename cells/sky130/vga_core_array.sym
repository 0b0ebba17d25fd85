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
L 4 420 -100 420 160 {}
L 4 420 160 -420 160 {}
L 4 -420 160 -420 -100 {}
B 5 -422.5 -62.5 -417.5 -57.5 {name=INP dir=in}
B 5 -422.5 -42.5 -417.5 -37.5 {name=INN dir=in}
B 5 417.5 -62.5 422.5 -57.5 {name=OUTP dir=out}
B 5 417.5 -42.5 422.5 -37.5 {name=OUTN dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 377.5 157.5 382.5 162.5 {name=VSS dir=inout}
B 5 -422.5 -2.5 -417.5 2.5 {name=VCAS dir=in}
B 5 -342.5 157.5 -337.5 162.5 {name=GLOAD1 dir=in}
B 5 -322.5 157.5 -317.5 162.5 {name=GDUMP1 dir=in}
B 5 -182.5 157.5 -177.5 162.5 {name=GLOAD2 dir=in}
B 5 -162.5 157.5 -157.5 162.5 {name=GDUMP2 dir=in}
B 5 -22.5 157.5 -17.5 162.5 {name=GLOAD3 dir=in}
B 5 -2.5 157.5 2.5 162.5 {name=GDUMP3 dir=in}
B 5 137.5 157.5 142.5 162.5 {name=GLOAD4 dir=in}
B 5 157.5 157.5 162.5 162.5 {name=GDUMP4 dir=in}
B 5 297.5 157.5 302.5 162.5 {name=GLOAD5 dir=in}
B 5 317.5 157.5 322.5 162.5 {name=GDUMP5 dir=in}
B 5 -422.5 37.5 -417.5 42.5 {name=CS0 dir=inout}
B 5 -422.5 57.5 -417.5 62.5 {name=CS1 dir=inout}
B 5 -422.5 77.5 -417.5 82.5 {name=CS2 dir=inout}
B 5 -422.5 97.5 -417.5 102.5 {name=CS3 dir=inout}
B 5 -422.5 117.5 -417.5 122.5 {name=CS4 dir=inout}
B 5 -422.5 137.5 -417.5 142.5 {name=CS5 dir=inout}
T {@symname} -400 -10 0 0 0.3 0.3 {}
T {@name} -400 15 0 0 0.2 0.2 {}
T {INP} -415 -64 0 0 0.15 0.15 {}
T {INN} -415 -44 0 0 0.15 0.15 {}
T {OUTP} 415 -64 0 1 0.15 0.15 {}
T {OUTN} 415 -44 0 1 0.15 0.15 {}
T {VDD} 5 -96 0 0 0.15 0.15 {}
T {VSS} 376 155 3 0 0.15 0.15 {}
T {VCAS} -415 -4 0 0 0.15 0.15 {}
T {GLOAD1} -344 155 3 0 0.15 0.15 {}
T {GDUMP1} -324 155 3 0 0.15 0.15 {}
T {GLOAD2} -184 155 3 0 0.15 0.15 {}
T {GDUMP2} -164 155 3 0 0.15 0.15 {}
T {GLOAD3} -24 155 3 0 0.15 0.15 {}
T {GDUMP3} -4 155 3 0 0.15 0.15 {}
T {GLOAD4} 136 155 3 0 0.15 0.15 {}
T {GDUMP4} 156 155 3 0 0.15 0.15 {}
T {GLOAD5} 296 155 3 0 0.15 0.15 {}
T {GDUMP5} 316 155 3 0 0.15 0.15 {}
T {CS0} -415 36 0 0 0.15 0.15 {}
T {CS1} -415 56 0 0 0.15 0.15 {}
T {CS2} -415 76 0 0 0.15 0.15 {}
T {CS3} -415 96 0 0 0.15 0.15 {}
T {CS4} -415 116 0 0 0.15 0.15 {}
T {CS5} -415 136 0 0 0.15 0.15 {}
