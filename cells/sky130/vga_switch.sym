v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=B dir=in}
B 5 57.5 -12.5 62.5 -7.5 {name=GLOAD dir=out}
B 5 57.5 7.5 62.5 12.5 {name=GDUMP dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=VCAS dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {@symname} -45 -30 0 0 0.25 0.25 {}
T {@name} -45 20 0 0 0.2 0.2 {}
T {B} -55 -4 0 0 0.15 0.15 {}
T {GLOAD} 20 -14 0 0 0.15 0.15 {}
T {GDUMP} 20 6 0 0 0.15 0.15 {}
T {VCAS} 5 -46 0 0 0.15 0.15 {}
T {VSS} 5 36 0 0 0.15 0.15 {}
