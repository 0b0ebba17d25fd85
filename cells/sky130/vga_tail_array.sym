v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -60 {}
B 5 57.5 -42.5 62.5 -37.5 {name=CS0 dir=inout}
B 5 57.5 -22.5 62.5 -17.5 {name=CS1 dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=CS2 dir=inout}
B 5 57.5 17.5 62.5 22.5 {name=CS3 dir=inout}
B 5 57.5 37.5 62.5 42.5 {name=CS4 dir=inout}
B 5 57.5 57.5 62.5 62.5 {name=CS5 dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=VTAIL dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} -40 15 0 0 0.2 0.2 {}
T {CS0} 55 -44 0 1 0.15 0.15 {}
T {CS1} 55 -24 0 1 0.15 0.15 {}
T {CS2} 55 -4 0 1 0.15 0.15 {}
T {CS3} 55 16 0 1 0.15 0.15 {}
T {CS4} 55 36 0 1 0.15 0.15 {}
T {CS5} 55 56 0 1 0.15 0.15 {}
T {VTAIL} -55 -4 0 0 0.15 0.15 {}
T {VSS} -4 75 3 0 0.15 0.15 {}
