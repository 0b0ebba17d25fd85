v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 260 70 260 120 {lab=CS}
N 260 120 400 120 {lab=CS}
N 400 120 400 160 {lab=CS}
N 400 120 540 120 {lab=CS}
N 540 120 540 70 {lab=CS}
N 540 -40 540 -90 {lab=DN}
N 540 10 540 -40 {lab=DN}
N 660 -40 540 -40 {lab=DN}
N 780 -90 780 -40 {lab=DN}
N 780 -40 660 -40 {lab=DN}
N 20 -90 20 -40 {lab=DP}
N 20 -40 140 -40 {lab=DP}
N 140 -40 260 -40 {lab=DP}
N 260 -40 260 -90 {lab=DP}
N 260 10 260 -40 {lab=DP}
N -160 240 -80 240 {lab=GDUMP}
N -80 -120 -80 240 {lab=GDUMP}
N -80 240 880 240 {lab=GDUMP}
N -20 -120 -80 -120 {lab=GDUMP}
N 880 -120 820 -120 {lab=GDUMP}
N 880 240 880 -120 {lab=GDUMP}
N -160 -240 180 -240 {lab=GLOAD}
N 180 -240 260 -240 {lab=GLOAD}
N 180 -120 180 -240 {lab=GLOAD}
N 220 -120 180 -120 {lab=GLOAD}
N 260 -350 300 -350 {lab=GLOAD}
N 260 -290 260 -240 {lab=GLOAD}
N 260 -240 300 -240 {lab=GLOAD}
N 300 -350 300 -240 {lab=GLOAD}
N 300 -240 500 -240 {lab=GLOAD}
N 500 -350 500 -240 {lab=GLOAD}
N 500 -240 540 -240 {lab=GLOAD}
N 540 -350 500 -350 {lab=GLOAD}
N 540 -290 540 -240 {lab=GLOAD}
N 540 -240 620 -240 {lab=GLOAD}
N 620 -240 620 -120 {lab=GLOAD}
N 620 -120 580 -120 {lab=GLOAD}
N 960 40 580 40 {lab=INN}
N -160 40 220 40 {lab=INP}
N 140 -320 140 -400 {lab=OUTN}
N 140 -320 220 -320 {lab=OUTN}
N 140 -200 140 -320 {lab=OUTN}
N 260 -200 140 -200 {lab=OUTN}
N 260 -150 260 -200 {lab=OUTN}
N 540 -200 660 -200 {lab=OUTP}
N 540 -150 540 -200 {lab=OUTP}
N 660 -320 580 -320 {lab=OUTP}
N 660 -320 660 -400 {lab=OUTP}
N 660 -200 660 -320 {lab=OUTP}
N -160 -460 20 -460 {lab=VDD}
N 20 -460 780 -460 {lab=VDD}
N 20 -150 20 -460 {lab=VDD}
N 780 -150 780 -460 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 240 -320 0 0 {name=MCN
L=compensation_l
W=compensation_w
nf=compensation_nf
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
C {lab_pin.sym} 260 -320 2 0 {name=l1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 -320 0 1 {name=MCP
L=compensation_l
W=compensation_w
nf=compensation_nf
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
C {lab_pin.sym} 540 -320 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -120 0 0 {name=MDP
L=cascode_l
W=cascode_w
nf=cascode_nf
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
C {lab_pin.sym} 20 -120 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 -120 0 0 {name=MLP
L=cascode_l
W=cascode_w
nf=cascode_nf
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
C {lab_pin.sym} 260 -120 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 -120 0 1 {name=MLN
L=cascode_l
W=cascode_w
nf=cascode_nf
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
C {lab_pin.sym} 540 -120 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -120 0 1 {name=MDN
L=cascode_l
W=cascode_w
nf=cascode_nf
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
C {lab_pin.sym} 780 -120 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 40 0 0 {name=MP
L=pair_l
W=pair_w
nf=pair_nf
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
C {lab_pin.sym} 260 40 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 40 0 1 {name=MN
L=pair_l
W=pair_w
nf=pair_nf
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
C {lab_pin.sym} 540 40 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {ipin.sym} -160 40 0 0 {name=p1 lab=INP}
C {ipin.sym} 960 40 2 0 {name=p2 lab=INN}
C {opin.sym} 660 -400 3 0 {name=p3 lab=OUTP}
C {opin.sym} 140 -400 3 0 {name=p4 lab=OUTN}
C {iopin.sym} -160 -460 2 0 {name=p5 lab=VDD}
C {iopin.sym} -160 280 2 0 {name=p6 lab=VSS}
C {iopin.sym} 400 160 1 0 {name=p7 lab=CS}
C {ipin.sym} -160 -240 0 0 {name=p8 lab=GLOAD}
C {ipin.sym} -160 240 0 0 {name=p9 lab=GDUMP}
C {lab_wire.sym} 140 -40 0 0 {name=l9 lab=DP}
C {lab_wire.sym} 660 -40 0 0 {name=l10 lab=DN}
C {code_shown.sym} -160 360 0 0 {name=SIZES only_toplevel=false value="tcleval([read_data_nonewline [file join [pwd] cells/sky130/vga_core.param]])"}
