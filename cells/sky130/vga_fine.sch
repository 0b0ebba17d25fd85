v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=INP}
C {ipin.sym} -600 -560 0 0 {name=p2 lab=INN}
C {opin.sym} -600 -520 0 0 {name=p3 lab=OUTP}
C {opin.sym} -600 -480 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -600 -440 0 0 {name=p5 lab=B0}
C {ipin.sym} -600 -400 0 0 {name=p6 lab=B1}
C {ipin.sym} -600 -360 0 0 {name=p7 lab=B2}
C {ipin.sym} -600 -320 0 0 {name=p8 lab=B3}
C {ipin.sym} -600 -280 0 0 {name=p9 lab=B4}
C {ipin.sym} -600 -240 0 0 {name=p10 lab=IBIAS}
C {iopin.sym} -600 -200 0 0 {name=p11 lab=VDD}
C {iopin.sym} -600 -160 0 0 {name=p12 lab=VSS}
C {vga_unit.sym} 0 -400 0 0 {name=XC0 m=cell0_units}
C {lab_pin.sym} -60 -480 0 0 {name=l1 sig_type=std_logic lab=INP}
C {lab_pin.sym} -60 -460 0 0 {name=l2 sig_type=std_logic lab=INN}
C {lab_pin.sym} 60 -480 2 0 {name=l3 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 60 -460 2 0 {name=l4 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 0 -500 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -300 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -60 -380 0 0 {name=l7 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} -60 -360 0 0 {name=l8 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} -60 -340 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {vga_unit.sym} 300 -400 0 0 {name=XC1 m=cell1_units}
C {lab_pin.sym} 240 -480 0 0 {name=l10 sig_type=std_logic lab=INP}
C {lab_pin.sym} 240 -460 0 0 {name=l11 sig_type=std_logic lab=INN}
C {lab_pin.sym} 360 -480 2 0 {name=l12 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 360 -460 2 0 {name=l13 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 300 -500 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -300 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 -380 0 0 {name=l16 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 240 -360 0 0 {name=l17 sig_type=std_logic lab=GLOAD1}
C {lab_pin.sym} 240 -340 0 0 {name=l18 sig_type=std_logic lab=GDUMP1}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MLP1
L=inverter_pmos_l
W=inverter_pmos_w
nf=inverter_pmos_nf
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -130 2 0 {name=l19 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 280 -100 0 0 {name=l20 sig_type=std_logic lab=B4}
C {lab_pin.sym} 320 -70 2 0 {name=l21 sig_type=std_logic lab=GLOAD1}
C {lab_pin.sym} 320 -100 2 0 {name=l22 sig_type=std_logic lab=VCAS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MLN1
L=inverter_nmos_l
W=inverter_nmos_w
nf=inverter_nmos_nf
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -30 2 0 {name=l23 sig_type=std_logic lab=GLOAD1}
C {lab_pin.sym} 280 0 0 0 {name=l24 sig_type=std_logic lab=B4}
C {lab_pin.sym} 320 30 2 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 2 0 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 420 -100 0 0 {name=MDP1
L=inverter_pmos_l
W=inverter_pmos_w
nf=inverter_pmos_nf
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 -130 2 0 {name=l27 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 400 -100 0 0 {name=l28 sig_type=std_logic lab=GLOAD1}
C {lab_pin.sym} 440 -70 2 0 {name=l29 sig_type=std_logic lab=GDUMP1}
C {lab_pin.sym} 440 -100 2 0 {name=l30 sig_type=std_logic lab=VCAS}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MDN1
L=inverter_nmos_l
W=inverter_nmos_w
nf=inverter_nmos_nf
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 -30 2 0 {name=l31 sig_type=std_logic lab=GDUMP1}
C {lab_pin.sym} 400 0 0 0 {name=l32 sig_type=std_logic lab=GLOAD1}
C {lab_pin.sym} 440 30 2 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 0 2 0 {name=l34 sig_type=std_logic lab=VSS}
C {vga_unit.sym} 600 -400 0 0 {name=XC2 m=cell2_units}
C {lab_pin.sym} 540 -480 0 0 {name=l35 sig_type=std_logic lab=INP}
C {lab_pin.sym} 540 -460 0 0 {name=l36 sig_type=std_logic lab=INN}
C {lab_pin.sym} 660 -480 2 0 {name=l37 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 660 -460 2 0 {name=l38 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 600 -500 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 -300 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 -380 0 0 {name=l41 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 540 -360 0 0 {name=l42 sig_type=std_logic lab=GLOAD2}
C {lab_pin.sym} 540 -340 0 0 {name=l43 sig_type=std_logic lab=GDUMP2}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MLP2
L=inverter_pmos_l
W=inverter_pmos_w
nf=inverter_pmos_nf
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -130 2 0 {name=l44 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 580 -100 0 0 {name=l45 sig_type=std_logic lab=B3}
C {lab_pin.sym} 620 -70 2 0 {name=l46 sig_type=std_logic lab=GLOAD2}
C {lab_pin.sym} 620 -100 2 0 {name=l47 sig_type=std_logic lab=VCAS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MLN2
L=inverter_nmos_l
W=inverter_nmos_w
nf=inverter_nmos_nf
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -30 2 0 {name=l48 sig_type=std_logic lab=GLOAD2}
C {lab_pin.sym} 580 0 0 0 {name=l49 sig_type=std_logic lab=B3}
C {lab_pin.sym} 620 30 2 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 2 0 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 -100 0 0 {name=MDP2
L=inverter_pmos_l
W=inverter_pmos_w
nf=inverter_pmos_nf
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 -130 2 0 {name=l52 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 700 -100 0 0 {name=l53 sig_type=std_logic lab=GLOAD2}
C {lab_pin.sym} 740 -70 2 0 {name=l54 sig_type=std_logic lab=GDUMP2}
C {lab_pin.sym} 740 -100 2 0 {name=l55 sig_type=std_logic lab=VCAS}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MDN2
L=inverter_nmos_l
W=inverter_nmos_w
nf=inverter_nmos_nf
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 -30 2 0 {name=l56 sig_type=std_logic lab=GDUMP2}
C {lab_pin.sym} 700 0 0 0 {name=l57 sig_type=std_logic lab=GLOAD2}
C {lab_pin.sym} 740 30 2 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 0 2 0 {name=l59 sig_type=std_logic lab=VSS}
C {vga_unit.sym} 900 -400 0 0 {name=XC3 m=cell3_units}
C {lab_pin.sym} 840 -480 0 0 {name=l60 sig_type=std_logic lab=INP}
C {lab_pin.sym} 840 -460 0 0 {name=l61 sig_type=std_logic lab=INN}
C {lab_pin.sym} 960 -480 2 0 {name=l62 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 960 -460 2 0 {name=l63 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 900 -500 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 -300 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 -380 0 0 {name=l66 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 840 -360 0 0 {name=l67 sig_type=std_logic lab=GLOAD3}
C {lab_pin.sym} 840 -340 0 0 {name=l68 sig_type=std_logic lab=GDUMP3}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=MLP3
L=inverter_pmos_l
W=inverter_pmos_w
nf=inverter_pmos_nf
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -130 2 0 {name=l69 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 880 -100 0 0 {name=l70 sig_type=std_logic lab=B2}
C {lab_pin.sym} 920 -70 2 0 {name=l71 sig_type=std_logic lab=GLOAD3}
C {lab_pin.sym} 920 -100 2 0 {name=l72 sig_type=std_logic lab=VCAS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MLN3
L=inverter_nmos_l
W=inverter_nmos_w
nf=inverter_nmos_nf
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -30 2 0 {name=l73 sig_type=std_logic lab=GLOAD3}
C {lab_pin.sym} 880 0 0 0 {name=l74 sig_type=std_logic lab=B2}
C {lab_pin.sym} 920 30 2 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 0 2 0 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -100 0 0 {name=MDP3
L=inverter_pmos_l
W=inverter_pmos_w
nf=inverter_pmos_nf
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1040 -130 2 0 {name=l77 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1000 -100 0 0 {name=l78 sig_type=std_logic lab=GLOAD3}
C {lab_pin.sym} 1040 -70 2 0 {name=l79 sig_type=std_logic lab=GDUMP3}
C {lab_pin.sym} 1040 -100 2 0 {name=l80 sig_type=std_logic lab=VCAS}
C {sky130_fd_pr/nfet_01v8.sym} 1020 0 0 0 {name=MDN3
L=inverter_nmos_l
W=inverter_nmos_w
nf=inverter_nmos_nf
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1040 -30 2 0 {name=l81 sig_type=std_logic lab=GDUMP3}
C {lab_pin.sym} 1000 0 0 0 {name=l82 sig_type=std_logic lab=GLOAD3}
C {lab_pin.sym} 1040 30 2 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 0 2 0 {name=l84 sig_type=std_logic lab=VSS}
C {vga_unit.sym} 1200 -400 0 0 {name=XC4 m=cell4_units}
C {lab_pin.sym} 1140 -480 0 0 {name=l85 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1140 -460 0 0 {name=l86 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1260 -480 2 0 {name=l87 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1260 -460 2 0 {name=l88 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1200 -500 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 -300 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -380 0 0 {name=l91 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 1140 -360 0 0 {name=l92 sig_type=std_logic lab=GLOAD4}
C {lab_pin.sym} 1140 -340 0 0 {name=l93 sig_type=std_logic lab=GDUMP4}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=MLP4
L=inverter_pmos_l
W=inverter_pmos_w
nf=inverter_pmos_nf
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -130 2 0 {name=l94 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1180 -100 0 0 {name=l95 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1220 -70 2 0 {name=l96 sig_type=std_logic lab=GLOAD4}
C {lab_pin.sym} 1220 -100 2 0 {name=l97 sig_type=std_logic lab=VCAS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MLN4
L=inverter_nmos_l
W=inverter_nmos_w
nf=inverter_nmos_nf
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 2 0 {name=l98 sig_type=std_logic lab=GLOAD4}
C {lab_pin.sym} 1180 0 0 0 {name=l99 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1220 30 2 0 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 2 0 {name=l101 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -100 0 0 {name=MDP4
L=inverter_pmos_l
W=inverter_pmos_w
nf=inverter_pmos_nf
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1340 -130 2 0 {name=l102 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1300 -100 0 0 {name=l103 sig_type=std_logic lab=GLOAD4}
C {lab_pin.sym} 1340 -70 2 0 {name=l104 sig_type=std_logic lab=GDUMP4}
C {lab_pin.sym} 1340 -100 2 0 {name=l105 sig_type=std_logic lab=VCAS}
C {sky130_fd_pr/nfet_01v8.sym} 1320 0 0 0 {name=MDN4
L=inverter_nmos_l
W=inverter_nmos_w
nf=inverter_nmos_nf
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1340 -30 2 0 {name=l106 sig_type=std_logic lab=GDUMP4}
C {lab_pin.sym} 1300 0 0 0 {name=l107 sig_type=std_logic lab=GLOAD4}
C {lab_pin.sym} 1340 30 2 0 {name=l108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 0 2 0 {name=l109 sig_type=std_logic lab=VSS}
C {vga_unit.sym} 1500 -400 0 0 {name=XC5 m=cell5_units}
C {lab_pin.sym} 1440 -480 0 0 {name=l110 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1440 -460 0 0 {name=l111 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1560 -480 2 0 {name=l112 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1560 -460 2 0 {name=l113 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1500 -500 0 0 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 -300 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 -380 0 0 {name=l116 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 1440 -360 0 0 {name=l117 sig_type=std_logic lab=GLOAD5}
C {lab_pin.sym} 1440 -340 0 0 {name=l118 sig_type=std_logic lab=GDUMP5}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -100 0 0 {name=MLP5
L=inverter_pmos_l
W=inverter_pmos_w
nf=inverter_pmos_nf
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 -130 2 0 {name=l119 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1480 -100 0 0 {name=l120 sig_type=std_logic lab=B0}
C {lab_pin.sym} 1520 -70 2 0 {name=l121 sig_type=std_logic lab=GLOAD5}
C {lab_pin.sym} 1520 -100 2 0 {name=l122 sig_type=std_logic lab=VCAS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MLN5
L=inverter_nmos_l
W=inverter_nmos_w
nf=inverter_nmos_nf
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 -30 2 0 {name=l123 sig_type=std_logic lab=GLOAD5}
C {lab_pin.sym} 1480 0 0 0 {name=l124 sig_type=std_logic lab=B0}
C {lab_pin.sym} 1520 30 2 0 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 0 2 0 {name=l126 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -100 0 0 {name=MDP5
L=inverter_pmos_l
W=inverter_pmos_w
nf=inverter_pmos_nf
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1640 -130 2 0 {name=l127 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1600 -100 0 0 {name=l128 sig_type=std_logic lab=GLOAD5}
C {lab_pin.sym} 1640 -70 2 0 {name=l129 sig_type=std_logic lab=GDUMP5}
C {lab_pin.sym} 1640 -100 2 0 {name=l130 sig_type=std_logic lab=VCAS}
C {sky130_fd_pr/nfet_01v8.sym} 1620 0 0 0 {name=MDN5
L=inverter_nmos_l
W=inverter_nmos_w
nf=inverter_nmos_nf
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1640 -30 2 0 {name=l131 sig_type=std_logic lab=GDUMP5}
C {lab_pin.sym} 1600 0 0 0 {name=l132 sig_type=std_logic lab=GLOAD5}
C {lab_pin.sym} 1640 30 2 0 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1640 0 2 0 {name=l134 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1900 -500 0 0 {name=RLP
W=resistor_w
L=resistor_l
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1880 -500 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 -530 2 0 {name=l136 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1900 -470 2 0 {name=l137 sig_type=std_logic lab=OUTP}
C {sky130_fd_pr/res_high_po.sym} 2000 -500 0 0 {name=RLN
W=resistor_w
L=resistor_l
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1980 -500 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2000 -530 2 0 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2000 -470 2 0 {name=l140 sig_type=std_logic lab=OUTN}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MBD
L=mirror_l
W=mirror_w
nf=mirror_nf
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 270 2 0 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l142 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 330 2 0 {name=l143 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 300 2 0 {name=l144 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 150 300 0 0 {name=MBR
L=mirror_l
W=mirror_w
nf=mirror_nf
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 170 270 2 0 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 130 300 0 0 {name=l146 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 170 330 2 0 {name=l147 sig_type=std_logic lab=REPLICA}
C {lab_pin.sym} 170 300 2 0 {name=l148 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MBV
L=mirror_l
W=mirror_w
nf=mirror_nf
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 270 2 0 {name=l149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 300 0 0 {name=l150 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 320 330 2 0 {name=l151 sig_type=std_logic lab=REFERENCE}
C {lab_pin.sym} 320 300 2 0 {name=l152 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 450 300 0 0 {name=MBT
L=mirror_l
W=mirror_w
nf=mirror_nf
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 470 270 2 0 {name=l153 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 430 300 0 0 {name=l154 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 470 330 2 0 {name=l155 sig_type=std_logic lab=AMPBIAS}
C {lab_pin.sym} 470 300 2 0 {name=l156 sig_type=std_logic lab=VDD}
C {vga_unit.sym} 0 600 0 0 {name=XREP m=replica_units}
C {lab_pin.sym} -60 520 0 0 {name=l157 sig_type=std_logic lab=INP}
C {lab_pin.sym} -60 540 0 0 {name=l158 sig_type=std_logic lab=INN}
C {lab_pin.sym} 60 520 2 0 {name=l159 sig_type=std_logic lab=REPLICA}
C {lab_pin.sym} 60 540 2 0 {name=l160 sig_type=std_logic lab=REPLICA}
C {lab_pin.sym} 0 500 0 0 {name=l161 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 700 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -60 620 0 0 {name=l163 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} -60 640 0 0 {name=l164 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} -60 660 0 0 {name=l165 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 550 0 0 {name=MF
L=follower_l
W=follower_w
nf=follower_nf
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 520 2 0 {name=l166 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 550 0 0 {name=l167 sig_type=std_logic lab=REPLICA}
C {lab_pin.sym} 320 580 2 0 {name=l168 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 320 550 2 0 {name=l169 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=MS
L=sink_l
W=sink_w
nf=sink_nf
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 670 2 0 {name=l170 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 280 700 0 0 {name=l171 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 320 730 2 0 {name=l172 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 700 2 0 {name=l173 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 700 0 0 {name=MCT
L=decoupling_l
W=decoupling_w
nf=decoupling_nf
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 470 670 2 0 {name=l174 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 430 700 0 0 {name=l175 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 470 730 2 0 {name=l176 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 470 700 2 0 {name=l177 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 300 0 0 {name=RREF
W=resistor_w
L=vcas_reference_l
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 580 300 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 270 2 0 {name=l179 sig_type=std_logic lab=REFERENCE}
C {lab_pin.sym} 600 330 2 0 {name=l180 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 650 0 0 {name=MTD
L=amplifier_tail_l
W=amplifier_tail_w
nf=amplifier_tail_nf
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 620 2 0 {name=l181 sig_type=std_logic lab=AMPBIAS}
C {lab_pin.sym} 580 650 0 0 {name=l182 sig_type=std_logic lab=AMPBIAS}
C {lab_pin.sym} 620 680 2 0 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 650 2 0 {name=l184 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 750 650 0 0 {name=MT
L=amplifier_tail_l
W=amplifier_tail_w
nf=amplifier_tail_nf
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 770 620 2 0 {name=l185 sig_type=std_logic lab=AMPTAIL}
C {lab_pin.sym} 730 650 0 0 {name=l186 sig_type=std_logic lab=AMPBIAS}
C {lab_pin.sym} 770 680 2 0 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 650 2 0 {name=l188 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 750 500 0 0 {name=MA1
L=amplifier_input_l
W=amplifier_input_w
nf=amplifier_input_nf
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 770 470 2 0 {name=l189 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 730 500 0 0 {name=l190 sig_type=std_logic lab=FEEDBACK}
C {lab_pin.sym} 770 530 2 0 {name=l191 sig_type=std_logic lab=AMPTAIL}
C {lab_pin.sym} 770 500 2 0 {name=l192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MA2
L=amplifier_input_l
W=amplifier_input_w
nf=amplifier_input_nf
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 470 2 0 {name=l193 sig_type=std_logic lab=PASSGATE}
C {lab_pin.sym} 880 500 0 0 {name=l194 sig_type=std_logic lab=REFERENCE}
C {lab_pin.sym} 920 530 2 0 {name=l195 sig_type=std_logic lab=AMPTAIL}
C {lab_pin.sym} 920 500 2 0 {name=l196 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 750 350 0 0 {name=ML1
L=amplifier_load_l
W=amplifier_load_w
nf=amplifier_load_nf
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 770 320 2 0 {name=l197 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 730 350 0 0 {name=l198 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 770 380 2 0 {name=l199 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 770 350 2 0 {name=l200 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 350 0 0 {name=ML2
L=amplifier_load_l
W=amplifier_load_w
nf=amplifier_load_nf
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 320 2 0 {name=l201 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 350 0 0 {name=l202 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 920 380 2 0 {name=l203 sig_type=std_logic lab=PASSGATE}
C {lab_pin.sym} 920 350 2 0 {name=l204 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 300 0 0 {name=MP
L=pass_l
W=pass_w
nf=pass_nf
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 270 2 0 {name=l205 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 300 0 0 {name=l206 sig_type=std_logic lab=PASSGATE}
C {lab_pin.sym} 1120 330 2 0 {name=l207 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1120 300 2 0 {name=l208 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 1250 450 0 0 {name=RTOP
W=divider_w
L=divider_top_l
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1230 450 0 0 {name=l209 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1250 420 2 0 {name=l210 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1250 480 2 0 {name=l211 sig_type=std_logic lab=FEEDBACK}
C {sky130_fd_pr/res_high_po.sym} 1250 600 0 0 {name=RBOT
W=divider_w
L=divider_bottom_l
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1230 600 0 0 {name=l212 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1250 570 2 0 {name=l213 sig_type=std_logic lab=FEEDBACK}
C {lab_pin.sym} 1250 630 2 0 {name=l214 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 450 0 0 {name=MCV
L=decoupling_l
W=decoupling_w
nf=decoupling_nf
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 420 2 0 {name=l215 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 450 0 0 {name=l216 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1420 480 2 0 {name=l217 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 450 2 0 {name=l218 sig_type=std_logic lab=VSS}
C {code_shown.sym} -600 0 0 0 {name=SIZES only_toplevel=false value="tcleval([read_data_nonewline [file join [pwd] cells/sky130/vga_fine.param]])"}
