v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -720 420 720 420 {lab=B0}
N 720 200 740 200 {lab=B0}
N 720 420 720 200 {lab=B0}
N -720 400 560 400 {lab=B1}
N 560 200 580 200 {lab=B1}
N 560 400 560 200 {lab=B1}
N -720 380 400 380 {lab=B2}
N 400 200 420 200 {lab=B2}
N 400 380 400 200 {lab=B2}
N -720 360 240 360 {lab=B3}
N 240 200 260 200 {lab=B3}
N 240 360 240 200 {lab=B3}
N -720 340 80 340 {lab=B4}
N 80 200 100 200 {lab=B4}
N 80 340 80 200 {lab=B4}
N 220 210 280 210 {lab=GDUMP1}
N 280 60 280 0 {lab=GDUMP1}
N 280 210 280 60 {lab=GDUMP1}
N 380 210 440 210 {lab=GDUMP2}
N 440 60 440 0 {lab=GDUMP2}
N 440 210 440 60 {lab=GDUMP2}
N 540 210 600 210 {lab=GDUMP3}
N 600 60 600 0 {lab=GDUMP3}
N 600 210 600 60 {lab=GDUMP3}
N 700 210 760 210 {lab=GDUMP4}
N 760 60 760 0 {lab=GDUMP4}
N 760 210 760 60 {lab=GDUMP4}
N 860 210 920 210 {lab=GDUMP5}
N 920 60 920 0 {lab=GDUMP5}
N 920 210 920 60 {lab=GDUMP5}
N 220 190 260 190 {lab=GLOAD1}
N 260 80 260 0 {lab=GLOAD1}
N 260 190 260 80 {lab=GLOAD1}
N 380 190 420 190 {lab=GLOAD2}
N 420 80 420 0 {lab=GLOAD2}
N 420 190 420 80 {lab=GLOAD2}
N 540 190 580 190 {lab=GLOAD3}
N 580 80 580 0 {lab=GLOAD3}
N 580 190 580 80 {lab=GLOAD3}
N 700 190 740 190 {lab=GLOAD4}
N 740 80 740 0 {lab=GLOAD4}
N 740 190 740 80 {lab=GLOAD4}
N 860 190 900 190 {lab=GLOAD5}
N 900 80 900 0 {lab=GLOAD5}
N 900 190 900 80 {lab=GLOAD5}
N -720 40 -580 40 {lab=IBIAS}
N -720 -40 -580 -40 {lab=INN}
N -720 -60 -580 -60 {lab=INP}
N 1300 -200 1300 -160 {lab=OUTN}
N 1300 -160 1400 -160 {lab=OUTN}
N 1200 -200 1200 -120 {lab=OUTP}
N 1200 -120 1400 -120 {lab=OUTP}
N -420 -20 -400 -20 {lab=VCAS}
N -400 -80 -200 -80 {lab=VCAS}
N -400 -20 -400 -80 {lab=VCAS}
N -200 -80 140 -80 {lab=VCAS}
N 140 -80 140 100 {lab=VCAS}
N 140 -80 180 -80 {lab=VCAS}
N 140 100 160 100 {lab=VCAS}
N 160 100 160 150 {lab=VCAS}
N 160 100 320 100 {lab=VCAS}
N 320 100 320 150 {lab=VCAS}
N 320 100 480 100 {lab=VCAS}
N 480 100 480 150 {lab=VCAS}
N 480 100 640 100 {lab=VCAS}
N 640 100 640 150 {lab=VCAS}
N 640 100 800 100 {lab=VCAS}
N 800 100 800 150 {lab=VCAS}
N -720 -300 -500 -300 {lab=VDD}
N -500 -300 -500 -100 {lab=VDD}
N -500 -300 600 -300 {lab=VDD}
N 600 -300 600 -200 {lab=VDD}
N 600 -300 1200 -300 {lab=VDD}
N 1200 -300 1200 -260 {lab=VDD}
N 1200 -300 1300 -300 {lab=VDD}
N 1300 -300 1300 -260 {lab=VDD}
N -720 300 -500 300 {lab=VSS}
N -500 100 -500 300 {lab=VSS}
N -500 300 160 300 {lab=VSS}
N 160 250 160 300 {lab=VSS}
N 160 300 320 300 {lab=VSS}
N 320 250 320 300 {lab=VSS}
N 320 300 480 300 {lab=VSS}
N 480 250 480 300 {lab=VSS}
N 480 300 640 300 {lab=VSS}
N 640 250 640 300 {lab=VSS}
N 640 300 800 300 {lab=VSS}
N 800 250 800 300 {lab=VSS}
N 800 300 980 300 {lab=VSS}
N 980 0 980 300 {lab=VSS}
N -420 20 -380 20 {lab=VTAIL}
N -380 -60 -200 -60 {lab=VTAIL}
N -380 20 -380 -60 {lab=VTAIL}
N -200 -60 180 -60 {lab=VTAIL}
C {ipin.sym} -720 -60 0 0 {name=p1 lab=INP}
C {ipin.sym} -720 -40 0 0 {name=p2 lab=INN}
C {opin.sym} 1400 -120 0 0 {name=p3 lab=OUTP}
C {opin.sym} 1400 -160 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -720 420 0 0 {name=p5 lab=B0}
C {ipin.sym} -720 400 0 0 {name=p6 lab=B1}
C {ipin.sym} -720 380 0 0 {name=p7 lab=B2}
C {ipin.sym} -720 360 0 0 {name=p8 lab=B3}
C {ipin.sym} -720 340 0 0 {name=p9 lab=B4}
C {ipin.sym} -720 40 0 0 {name=p10 lab=IBIAS}
C {iopin.sym} -720 -300 2 0 {name=p11 lab=VDD}
C {iopin.sym} -720 300 2 0 {name=p12 lab=VSS}
C {vga_bias.sym} -500 0 0 0 {name=XBIAS}
C {vga_array.sym} 600 -100 0 0 {name=XARRAY}
C {lab_pin.sym} 180 -160 0 0 {name=l1 sig_type=std_logic lab=INP}
C {lab_pin.sym} 180 -140 0 0 {name=l2 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1020 -160 2 0 {name=l3 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1020 -140 2 0 {name=l4 sig_type=std_logic lab=OUTN}
C {lab_wire.sym} -200 -80 0 0 {name=l5 lab=VCAS}
C {lab_wire.sym} -200 -60 0 0 {name=l6 lab=VTAIL}
C {vga_switch.sym} 160 200 0 0 {name=XS1}
C {lab_wire.sym} 260 80 0 0 {name=l7 lab=GLOAD1}
C {lab_wire.sym} 280 60 0 0 {name=l8 lab=GDUMP1}
C {vga_switch.sym} 320 200 0 0 {name=XS2}
C {lab_wire.sym} 420 80 0 0 {name=l9 lab=GLOAD2}
C {lab_wire.sym} 440 60 0 0 {name=l10 lab=GDUMP2}
C {vga_switch.sym} 480 200 0 0 {name=XS3}
C {lab_wire.sym} 580 80 0 0 {name=l11 lab=GLOAD3}
C {lab_wire.sym} 600 60 0 0 {name=l12 lab=GDUMP3}
C {vga_switch.sym} 640 200 0 0 {name=XS4}
C {lab_wire.sym} 740 80 0 0 {name=l13 lab=GLOAD4}
C {lab_wire.sym} 760 60 0 0 {name=l14 lab=GDUMP4}
C {vga_switch.sym} 800 200 0 0 {name=XS5}
C {lab_wire.sym} 900 80 0 0 {name=l15 lab=GLOAD5}
C {lab_wire.sym} 920 60 0 0 {name=l16 lab=GDUMP5}
C {sky130_fd_pr/res_high_po.sym} 1200 -230 0 0 {name=RLP
W=resistor_w
L=resistor_l
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1180 -230 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 -230 0 0 {name=RLN
W=resistor_w
L=resistor_l
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1280 -230 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {code_shown.sym} -720 480 0 0 {name=SIZES only_toplevel=false value="tcleval([read_data_nonewline [file join [pwd] cells/sky130/vga_fine.param]])"}
