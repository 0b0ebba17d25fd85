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
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MT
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
C {iopin.sym} 20 -100 3 0 {name=p1 lab=CS}
C {ipin.sym} -120 0 0 0 {name=p2 lab=VTAIL}
C {iopin.sym} 20 140 1 0 {name=p3 lab=VSS}
C {code_shown.sym} -120 200 0 0 {name=SIZES only_toplevel=false value="tcleval([read_data_nonewline [file join [pwd] cells/sky130/vga_tail.param]])"}
