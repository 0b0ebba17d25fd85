v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -40 0 -80 {lab=CS0}
N 200 -40 200 -80 {lab=CS1}
N 400 -40 400 -80 {lab=CS2}
N 600 -40 600 -80 {lab=CS3}
N 800 -40 800 -80 {lab=CS4}
N 1000 -40 1000 -80 {lab=CS5}
N -200 100 0 100 {lab=VSS}
N 0 40 0 100 {lab=VSS}
N 0 100 200 100 {lab=VSS}
N 200 40 200 100 {lab=VSS}
N 200 100 400 100 {lab=VSS}
N 400 40 400 100 {lab=VSS}
N 400 100 600 100 {lab=VSS}
N 600 40 600 100 {lab=VSS}
N 600 100 800 100 {lab=VSS}
N 800 40 800 100 {lab=VSS}
N 800 100 1000 100 {lab=VSS}
N 1000 40 1000 100 {lab=VSS}
N -200 -140 -60 -140 {lab=VTAIL}
N -60 -140 140 -140 {lab=VTAIL}
N -60 0 -60 -140 {lab=VTAIL}
N -40 0 -60 0 {lab=VTAIL}
N 140 -140 340 -140 {lab=VTAIL}
N 140 0 140 -140 {lab=VTAIL}
N 160 0 140 0 {lab=VTAIL}
N 340 -140 540 -140 {lab=VTAIL}
N 340 0 340 -140 {lab=VTAIL}
N 360 0 340 0 {lab=VTAIL}
N 540 -140 740 -140 {lab=VTAIL}
N 540 0 540 -140 {lab=VTAIL}
N 560 0 540 0 {lab=VTAIL}
N 740 -140 940 -140 {lab=VTAIL}
N 740 0 740 -140 {lab=VTAIL}
N 760 0 740 0 {lab=VTAIL}
N 940 0 940 -140 {lab=VTAIL}
N 960 0 940 0 {lab=VTAIL}
C {iopin.sym} 0 -80 3 0 {name=p1 lab=CS0}
C {iopin.sym} 200 -80 3 0 {name=p2 lab=CS1}
C {iopin.sym} 400 -80 3 0 {name=p3 lab=CS2}
C {iopin.sym} 600 -80 3 0 {name=p4 lab=CS3}
C {iopin.sym} 800 -80 3 0 {name=p5 lab=CS4}
C {iopin.sym} 1000 -80 3 0 {name=p6 lab=CS5}
C {ipin.sym} -200 -140 0 0 {name=p7 lab=VTAIL}
C {iopin.sym} -200 100 2 0 {name=p8 lab=VSS}
C {vga_tail.sym} 0 0 0 0 {name=XT0 m=cell0_units}
C {vga_tail.sym} 200 0 0 0 {name=XT1 m=cell1_units}
C {vga_tail.sym} 400 0 0 0 {name=XT2 m=cell2_units}
C {vga_tail.sym} 600 0 0 0 {name=XT3 m=cell3_units}
C {vga_tail.sym} 800 0 0 0 {name=XT4 m=cell4_units}
C {vga_tail.sym} 1000 0 0 0 {name=XT5 m=cell5_units}
C {code_shown.sym} -200 200 0 0 {name=SIZES only_toplevel=false value="tcleval([read_data_nonewline [file join [pwd] cells/sky130/vga_counts.param]])"}
