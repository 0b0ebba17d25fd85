v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname m=@m"
template="name=x1 m=1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=CS dir=inout}
B 5 -42.5 -2.5 -37.5 2.5 {name=VTAIL dir=in}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {@symname} -20 -10 0 0 0.3 0.3 {}
T {@name m=@m} -20 15 0 0 0.2 0.2 {}
T {CS} 5 -36 0 0 0.15 0.15 {}
T {VTAIL} -35 -4 0 0 0.15 0.15 {}
T {VSS} -4 35 3 0 0.15 0.15 {}
