v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname m=@m"
template="name=x1 m=1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=INP dir=in}
B 5 -62.5 -62.5 -57.5 -57.5 {name=INN dir=in}
B 5 57.5 -82.5 62.5 -77.5 {name=OUTP dir=out}
B 5 57.5 -62.5 62.5 -57.5 {name=OUTN dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=VTAIL dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=GLOAD dir=in}
B 5 -62.5 57.5 -57.5 62.5 {name=GDUMP dir=in}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name m=@m} -40 10 0 0 0.2 0.2 {}
T {INP} -55 -86 0 0 0.15 0.15 {}
T {INN} -55 -66 0 0 0.15 0.15 {}
T {OUTP} 30 -86 0 0 0.15 0.15 {}
T {OUTN} 30 -66 0 0 0.15 0.15 {}
T {VDD} 5 -96 0 0 0.15 0.15 {}
T {VSS} 5 86 0 0 0.15 0.15 {}
T {VTAIL} -55 14 0 0 0.15 0.15 {}
T {GLOAD} -55 34 0 0 0.15 0.15 {}
T {GDUMP} -55 54 0 0 0.15 0.15 {}
