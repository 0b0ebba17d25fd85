v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MDP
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
C {lab_pin.sym} 20 -330 2 0 {name=lMDPVDD20-30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=lMDPGDUMP-200 sig_type=std_logic lab=GDUMP}
C {lab_pin.sym} 20 -270 2 0 {name=lMDPDP2030 sig_type=std_logic lab=DP}
C {lab_pin.sym} 20 -300 2 0 {name=lMDPVSS200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=MLP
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
C {lab_pin.sym} 220 -330 2 0 {name=lMLPOUTN20-30 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 180 -300 0 0 {name=lMLPGLOAD-200 sig_type=std_logic lab=GLOAD}
C {lab_pin.sym} 220 -270 2 0 {name=lMLPDP2030 sig_type=std_logic lab=DP}
C {lab_pin.sym} 220 -300 2 0 {name=lMLPVSS200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MP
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
C {lab_pin.sym} 220 -130 2 0 {name=lMPDP20-30 sig_type=std_logic lab=DP}
C {lab_pin.sym} 180 -100 0 0 {name=lMPINP-200 sig_type=std_logic lab=INP}
C {lab_pin.sym} 220 -70 2 0 {name=lMPTAIL2030 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 -100 2 0 {name=lMPVSS200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MT
L=tail_l
W=tail_w
nf=tail_nf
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
C {lab_pin.sym} 420 70 2 0 {name=lMTTAIL20-30 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 380 100 0 0 {name=lMTVTAIL-200 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 420 130 2 0 {name=lMTVSS2030 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 100 2 0 {name=lMTVSS200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MN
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
C {lab_pin.sym} 620 -130 2 0 {name=lMNDN20-30 sig_type=std_logic lab=DN}
C {lab_pin.sym} 580 -100 0 0 {name=lMNINN-200 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 -70 2 0 {name=lMNTAIL2030 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 620 -100 2 0 {name=lMNVSS200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MLN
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
C {lab_pin.sym} 620 -330 2 0 {name=lMLNOUTP20-30 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 580 -300 0 0 {name=lMLNGLOAD-200 sig_type=std_logic lab=GLOAD}
C {lab_pin.sym} 620 -270 2 0 {name=lMLNDN2030 sig_type=std_logic lab=DN}
C {lab_pin.sym} 620 -300 2 0 {name=lMLNVSS200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=MDN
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
C {lab_pin.sym} 820 -330 2 0 {name=lMDNVDD20-30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -300 0 0 {name=lMDNGDUMP-200 sig_type=std_logic lab=GDUMP}
C {lab_pin.sym} 820 -270 2 0 {name=lMDNDN2030 sig_type=std_logic lab=DN}
C {lab_pin.sym} 820 -300 2 0 {name=lMDNVSS200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -500 0 0 {name=MCN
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
C {lab_pin.sym} 220 -530 2 0 {name=lMCNGLOAD20-30 sig_type=std_logic lab=GLOAD}
C {lab_pin.sym} 180 -500 0 0 {name=lMCNOUTN-200 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 220 -470 2 0 {name=lMCNGLOAD2030 sig_type=std_logic lab=GLOAD}
C {lab_pin.sym} 220 -500 2 0 {name=lMCNVSS200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -500 0 0 {name=MCP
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
C {lab_pin.sym} 620 -530 2 0 {name=lMCPGLOAD20-30 sig_type=std_logic lab=GLOAD}
C {lab_pin.sym} 580 -500 0 0 {name=lMCPOUTP-200 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 620 -470 2 0 {name=lMCPGLOAD2030 sig_type=std_logic lab=GLOAD}
C {lab_pin.sym} 620 -500 2 0 {name=lMCPVSS200 sig_type=std_logic lab=VSS}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -360 0 0 {name=p2 lab=INN}
C {opin.sym} -300 -320 0 0 {name=p3 lab=OUTP}
C {opin.sym} -300 -280 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -300 -240 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=VSS}
C {ipin.sym} -300 -160 0 0 {name=p7 lab=VTAIL}
C {ipin.sym} -300 -120 0 0 {name=p8 lab=GLOAD}
C {ipin.sym} -300 -80 0 0 {name=p9 lab=GDUMP}
C {code_shown.sym} -300 100 0 0 {name=SIZES only_toplevel=false value="tcleval([read_data_nonewline [file join [pwd] cells/sky130/vga_unit.param]])"}
