v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 -100 {lab=CS}
N 20 0 80 0 {lab=VSS}
N 20 30 20 100 {lab=VSS}
N 20 100 20 140 {lab=VSS}
N 80 0 80 100 {lab=VSS}
N 80 100 20 100 {lab=VSS}
N -120 0 -20 0 {lab=VTAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MT
l="'tail_l*1u'"
w="'tail_w*1u'"
ng=tail_nf
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {iopin.sym} 20 -100 3 0 {name=p1 lab=CS}
C {ipin.sym} -120 0 0 0 {name=p2 lab=VTAIL}
C {iopin.sym} 20 140 1 0 {name=p3 lab=VSS}
C {code_shown.sym} -120 200 0 0 {name=SIZES only_toplevel=false value="tcleval([read_data_nonewline [file join [pwd] cells/sg13g2/vga_tail.param]])"}
