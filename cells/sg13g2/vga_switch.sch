v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -160 0 -60 0 {lab=B}
N -60 -80 -60 0 {lab=B}
N -60 0 -60 80 {lab=B}
N -60 80 -20 80 {lab=B}
N -20 -80 -60 -80 {lab=B}
N 340 -50 340 0 {lab=GDUMP}
N 340 0 340 50 {lab=GDUMP}
N 340 0 460 0 {lab=GDUMP}
N 20 -50 20 0 {lab=GLOAD}
N 20 0 20 50 {lab=GLOAD}
N 20 0 160 0 {lab=GLOAD}
N 160 0 160 40 {lab=GLOAD}
N 160 0 260 0 {lab=GLOAD}
N 260 -80 260 0 {lab=GLOAD}
N 260 0 260 80 {lab=GLOAD}
N 260 80 300 80 {lab=GLOAD}
N 300 -80 260 -80 {lab=GLOAD}
N -160 -160 20 -160 {lab=VCAS}
N 20 -160 60 -160 {lab=VCAS}
N 20 -110 20 -160 {lab=VCAS}
N 20 -80 60 -80 {lab=VCAS}
N 60 -160 340 -160 {lab=VCAS}
N 60 -80 60 -160 {lab=VCAS}
N 340 -160 380 -160 {lab=VCAS}
N 340 -110 340 -160 {lab=VCAS}
N 340 -80 380 -80 {lab=VCAS}
N 380 -80 380 -160 {lab=VCAS}
N -160 160 20 160 {lab=VSS}
N 20 80 60 80 {lab=VSS}
N 20 110 20 160 {lab=VSS}
N 20 160 60 160 {lab=VSS}
N 60 80 60 160 {lab=VSS}
N 60 160 340 160 {lab=VSS}
N 340 80 380 80 {lab=VSS}
N 340 110 340 160 {lab=VSS}
N 340 160 380 160 {lab=VSS}
N 380 80 380 160 {lab=VSS}
C {ipin.sym} -160 0 0 0 {name=p1 lab=B}
C {opin.sym} 160 40 0 0 {name=p2 lab=GLOAD}
C {opin.sym} 460 0 0 0 {name=p3 lab=GDUMP}
C {iopin.sym} -160 -160 2 0 {name=p4 lab=VCAS}
C {iopin.sym} -160 160 2 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MLP
l="'inverter_pmos_l*1u'"
w="'inverter_pmos_w*1u'"
ng=inverter_pmos_nf
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MLN
l="'inverter_nmos_l*1u'"
w="'inverter_nmos_w*1u'"
ng=inverter_nmos_nf
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -80 0 0 {name=MDP
l="'inverter_pmos_l*1u'"
w="'inverter_pmos_w*1u'"
ng=inverter_pmos_nf
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 80 0 0 {name=MDN
l="'inverter_nmos_l*1u'"
w="'inverter_nmos_w*1u'"
ng=inverter_nmos_nf
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {code_shown.sym} -160 260 0 0 {name=SIZES only_toplevel=false value="tcleval([read_data_nonewline [file join [pwd] cells/sg13g2/vga_switch.param]])"}
