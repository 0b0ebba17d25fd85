v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=INP dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=INN dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=IBIAS dir=in}
B 5 77.5 17.5 82.5 22.5 {name=VTAIL dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=VCAS dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@symname} -50 -10 0 0 0.3 0.3 {}
T {@name} -50 10 0 0 0.2 0.2 {}
T {INP} -75 -66 0 0 0.15 0.15 {}
T {INN} -75 -46 0 0 0.15 0.15 {}
T {IBIAS} -75 34 0 0 0.15 0.15 {}
T {VTAIL} 45 14 0 0 0.15 0.15 {}
T {VCAS} 45 -26 0 0 0.15 0.15 {}
T {VDD} 5 -96 0 0 0.15 0.15 {}
T {VSS} 5 86 0 0 0.15 0.15 {}
