v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -20 100 -20 130 {lab=CS}
N -20 130 -20 160 {lab=CS}
N -240 60 -60 60 {lab=GDUMP}
N -240 40 -60 40 {lab=GLOAD}
N -240 -60 -60 -60 {lab=INN}
N -240 -80 -60 -80 {lab=INP}
N 60 -60 240 -60 {lab=OUTN}
N 60 -80 240 -80 {lab=OUTP}
N -240 -160 0 -160 {lab=VDD}
N 0 -160 0 -100 {lab=VDD}
N -240 280 -20 280 {lab=VSS}
N -20 240 -20 280 {lab=VSS}
N -20 280 40 280 {lab=VSS}
N 40 280 40 100 {lab=VSS}
N -240 200 -60 200 {lab=VTAIL}
C {vga_core.sym} 0 0 0 0 {name=XCORE}
C {vga_tail.sym} -20 200 0 0 {name=XTAIL}
C {ipin.sym} -240 -80 0 0 {name=p1 lab=INP}
C {ipin.sym} -240 -60 0 0 {name=p2 lab=INN}
C {opin.sym} 240 -80 0 0 {name=p3 lab=OUTP}
C {opin.sym} 240 -60 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -240 -160 2 0 {name=p5 lab=VDD}
C {iopin.sym} -240 280 2 0 {name=p6 lab=VSS}
C {ipin.sym} -240 200 0 0 {name=p7 lab=VTAIL}
C {ipin.sym} -240 40 0 0 {name=p8 lab=GLOAD}
C {ipin.sym} -240 60 0 0 {name=p9 lab=GDUMP}
C {lab_wire.sym} -20 130 0 0 {name=l1 lab=CS}
