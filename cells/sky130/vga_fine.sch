v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -720 420 720 420 {lab=B0}
N 720 220 740 220 {lab=B0}
N 720 420 720 220 {lab=B0}
N -720 400 560 400 {lab=B1}
N 560 220 580 220 {lab=B1}
N 560 400 560 220 {lab=B1}
N -720 380 400 380 {lab=B2}
N 400 220 420 220 {lab=B2}
N 400 380 400 220 {lab=B2}
N -720 360 240 360 {lab=B3}
N 240 220 260 220 {lab=B3}
N 240 360 240 220 {lab=B3}
N -720 340 80 340 {lab=B4}
N 80 220 100 220 {lab=B4}
N 80 340 80 220 {lab=B4}
N 0 -60 90 -60 {lab=CS0}
N 90 -60 180 -60 {lab=CS0}
N 0 -40 90 -40 {lab=CS1}
N 90 -40 180 -40 {lab=CS1}
N 0 -20 90 -20 {lab=CS2}
N 90 -20 180 -20 {lab=CS2}
N 0 0 90 0 {lab=CS3}
N 90 0 180 0 {lab=CS3}
N 0 20 90 20 {lab=CS4}
N 90 20 180 20 {lab=CS4}
N 0 40 90 40 {lab=CS5}
N 90 40 180 40 {lab=CS5}
N 220 230 280 230 {lab=GDUMP1}
N 280 120 280 60 {lab=GDUMP1}
N 280 230 280 120 {lab=GDUMP1}
N 380 230 440 230 {lab=GDUMP2}
N 440 120 440 60 {lab=GDUMP2}
N 440 230 440 120 {lab=GDUMP2}
N 540 230 600 230 {lab=GDUMP3}
N 600 120 600 60 {lab=GDUMP3}
N 600 230 600 120 {lab=GDUMP3}
N 700 230 760 230 {lab=GDUMP4}
N 760 120 760 60 {lab=GDUMP4}
N 760 230 760 120 {lab=GDUMP4}
N 860 230 920 230 {lab=GDUMP5}
N 920 120 920 60 {lab=GDUMP5}
N 920 230 920 120 {lab=GDUMP5}
N 220 210 260 210 {lab=GLOAD1}
N 260 140 260 60 {lab=GLOAD1}
N 260 210 260 140 {lab=GLOAD1}
N 380 210 420 210 {lab=GLOAD2}
N 420 140 420 60 {lab=GLOAD2}
N 420 210 420 140 {lab=GLOAD2}
N 540 210 580 210 {lab=GLOAD3}
N 580 140 580 60 {lab=GLOAD3}
N 580 210 580 140 {lab=GLOAD3}
N 700 210 740 210 {lab=GLOAD4}
N 740 140 740 60 {lab=GLOAD4}
N 740 210 740 140 {lab=GLOAD4}
N 860 210 900 210 {lab=GLOAD5}
N 900 140 900 60 {lab=GLOAD5}
N 900 210 900 140 {lab=GLOAD5}
N -720 40 -580 40 {lab=IBIAS}
N -720 -140 180 -140 {lab=INN}
N -720 -160 180 -160 {lab=INP}
N 1020 -140 1300 -140 {lab=OUTN}
N 1300 -200 1300 -160 {lab=OUTN}
N 1300 -160 1300 -140 {lab=OUTN}
N 1300 -160 1400 -160 {lab=OUTN}
N 1020 -160 1200 -160 {lab=OUTP}
N 1200 -200 1200 -160 {lab=OUTP}
N 1200 -160 1200 -120 {lab=OUTP}
N 1200 -120 1400 -120 {lab=OUTP}
N -420 -20 -400 -20 {lab=VCAS}
N -400 -100 -260 -100 {lab=VCAS}
N -400 -20 -400 -100 {lab=VCAS}
N -260 -100 -160 -100 {lab=VCAS}
N -160 -100 -160 100 {lab=VCAS}
N -160 -100 180 -100 {lab=VCAS}
N -160 100 160 100 {lab=VCAS}
N 160 100 160 170 {lab=VCAS}
N 160 100 320 100 {lab=VCAS}
N 320 100 320 170 {lab=VCAS}
N 320 100 480 100 {lab=VCAS}
N 480 100 480 170 {lab=VCAS}
N 480 100 640 100 {lab=VCAS}
N 640 100 640 170 {lab=VCAS}
N 640 100 800 100 {lab=VCAS}
N 800 100 800 170 {lab=VCAS}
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
N -500 300 -60 300 {lab=VSS}
N -60 60 -60 300 {lab=VSS}
N -60 300 160 300 {lab=VSS}
N 160 270 160 300 {lab=VSS}
N 160 300 320 300 {lab=VSS}
N 320 270 320 300 {lab=VSS}
N 320 300 480 300 {lab=VSS}
N 480 270 480 300 {lab=VSS}
N 480 300 640 300 {lab=VSS}
N 640 270 640 300 {lab=VSS}
N 640 300 800 300 {lab=VSS}
N 800 270 800 300 {lab=VSS}
N 800 300 980 300 {lab=VSS}
N 980 60 980 300 {lab=VSS}
N -420 20 -380 20 {lab=VTAIL}
N -380 -20 -260 -20 {lab=VTAIL}
N -380 20 -380 -20 {lab=VTAIL}
N -260 -20 -120 -20 {lab=VTAIL}
C {ipin.sym} -720 -160 0 0 {name=p1 lab=INP}
C {ipin.sym} -720 -140 0 0 {name=p2 lab=INN}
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
C {vga_core_array.sym} 600 -100 0 0 {name=XCORE}
C {vga_tail_array.sym} -60 -20 0 0 {name=XTAILS}
C {lab_pin.sym} -580 -60 0 0 {name=l1 sig_type=std_logic lab=INP}
C {lab_pin.sym} -580 -40 0 0 {name=l2 sig_type=std_logic lab=INN}
C {lab_wire.sym} -260 -100 0 0 {name=l3 lab=VCAS}
C {lab_wire.sym} -260 -20 0 0 {name=l4 lab=VTAIL}
C {lab_wire.sym} 90 -60 0 0 {name=l5 lab=CS0}
C {lab_wire.sym} 90 -40 0 0 {name=l6 lab=CS1}
C {lab_wire.sym} 90 -20 0 0 {name=l7 lab=CS2}
C {lab_wire.sym} 90 0 0 0 {name=l8 lab=CS3}
C {lab_wire.sym} 90 20 0 0 {name=l9 lab=CS4}
C {lab_wire.sym} 90 40 0 0 {name=l10 lab=CS5}
C {sky130_fd_pr/res_high_po.sym} 1200 -230 0 0 {name=RLP
W=resistor_w
L=resistor_l
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po.sym} 1300 -230 0 0 {name=RLN
W=resistor_w
L=resistor_l
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1180 -230 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 -230 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {vga_switch.sym} 160 220 0 0 {name=XS1}
C {lab_wire.sym} 260 140 0 0 {name=l13 lab=GLOAD1}
C {lab_wire.sym} 280 120 0 0 {name=l14 lab=GDUMP1}
C {vga_switch.sym} 320 220 0 0 {name=XS2}
C {lab_wire.sym} 420 140 0 0 {name=l15 lab=GLOAD2}
C {lab_wire.sym} 440 120 0 0 {name=l16 lab=GDUMP2}
C {vga_switch.sym} 480 220 0 0 {name=XS3}
C {lab_wire.sym} 580 140 0 0 {name=l17 lab=GLOAD3}
C {lab_wire.sym} 600 120 0 0 {name=l18 lab=GDUMP3}
C {vga_switch.sym} 640 220 0 0 {name=XS4}
C {lab_wire.sym} 740 140 0 0 {name=l19 lab=GLOAD4}
C {lab_wire.sym} 760 120 0 0 {name=l20 lab=GDUMP4}
C {vga_switch.sym} 800 220 0 0 {name=XS5}
C {lab_wire.sym} 900 140 0 0 {name=l21 lab=GLOAD5}
C {lab_wire.sym} 920 120 0 0 {name=l22 lab=GDUMP5}
C {code_shown.sym} -720 480 0 0 {name=SIZES only_toplevel=false value="tcleval([read_data_nonewline [file join [pwd] cells/sky130/vga_fine.param]])"}
