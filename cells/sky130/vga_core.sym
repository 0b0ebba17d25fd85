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
B 5 37.5 97.5 42.5 102.5 {name=VSS dir=inout}
B 5 -22.5 97.5 -17.5 102.5 {name=CS dir=inout}
B 5 -62.5 37.5 -57.5 42.5 {name=GLOAD dir=in}
B 5 -62.5 57.5 -57.5 62.5 {name=GDUMP dir=in}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name m=@m} -40 15 0 0 0.2 0.2 {}
T {INP} -55 -84 0 0 0.15 0.15 {}
T {INN} -55 -64 0 0 0.15 0.15 {}
T {OUTP} 55 -84 0 1 0.15 0.15 {}
T {OUTN} 55 -64 0 1 0.15 0.15 {}
T {VDD} 5 -96 0 0 0.15 0.15 {}
T {VSS} 36 95 3 0 0.15 0.15 {}
T {CS} -24 95 3 0 0.15 0.15 {}
T {GLOAD} -55 36 0 0 0.15 0.15 {}
T {GDUMP} -55 56 0 0 0.15 0.15 {}
