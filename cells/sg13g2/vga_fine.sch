v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -720 280 1700 280 {lab=B0}
N 1700 50 1720 50 {lab=B0}
N 1700 280 1700 50 {lab=B0}
N -720 260 1300 260 {lab=B1}
N 1300 50 1320 50 {lab=B1}
N 1300 260 1300 50 {lab=B1}
N -720 240 900 240 {lab=B2}
N 900 50 920 50 {lab=B2}
N 900 240 900 50 {lab=B2}
N -720 220 500 220 {lab=B3}
N 500 50 520 50 {lab=B3}
N 500 220 500 50 {lab=B3}
N -720 200 100 200 {lab=B4}
N 100 50 120 50 {lab=B4}
N 100 200 100 50 {lab=B4}
N 240 60 310 60 {lab=GDUMP1}
N 310 60 340 60 {lab=GDUMP1}
N 640 60 710 60 {lab=GDUMP2}
N 710 60 740 60 {lab=GDUMP2}
N 1040 60 1110 60 {lab=GDUMP3}
N 1110 60 1140 60 {lab=GDUMP3}
N 1440 60 1510 60 {lab=GDUMP4}
N 1510 60 1540 60 {lab=GDUMP4}
N 1840 60 1910 60 {lab=GDUMP5}
N 1910 60 1940 60 {lab=GDUMP5}
N 240 40 290 40 {lab=GLOAD1}
N 290 40 340 40 {lab=GLOAD1}
N 640 40 690 40 {lab=GLOAD2}
N 690 40 740 40 {lab=GLOAD2}
N 1040 40 1090 40 {lab=GLOAD3}
N 1090 40 1140 40 {lab=GLOAD3}
N 1440 40 1490 40 {lab=GLOAD4}
N 1490 40 1540 40 {lab=GLOAD4}
N 1840 40 1890 40 {lab=GLOAD5}
N 1890 40 1940 40 {lab=GLOAD5}
N -720 40 -580 40 {lab=IBIAS}
N -720 -40 -580 -40 {lab=INN}
N -720 -60 -580 -60 {lab=INP}
N 2600 -70 2600 -20 {lab=OUTN}
N 2600 -20 2760 -20 {lab=OUTN}
N 2200 -70 2200 20 {lab=OUTP}
N 2200 20 2760 20 {lab=OUTP}
N -420 -20 -380 -20 {lab=VCAS}
N -380 -150 -300 -150 {lab=VCAS}
N -380 -20 -380 -150 {lab=VCAS}
N -300 -150 -160 -150 {lab=VCAS}
N -160 -150 180 -150 {lab=VCAS}
N -160 40 -160 -150 {lab=VCAS}
N -60 40 -160 40 {lab=VCAS}
N 180 -150 580 -150 {lab=VCAS}
N 180 0 180 -150 {lab=VCAS}
N 580 -150 980 -150 {lab=VCAS}
N 580 0 580 -150 {lab=VCAS}
N 980 -150 1380 -150 {lab=VCAS}
N 980 0 980 -150 {lab=VCAS}
N 1380 -150 1780 -150 {lab=VCAS}
N 1380 0 1380 -150 {lab=VCAS}
N 1780 0 1780 -150 {lab=VCAS}
N -720 -170 -500 -170 {lab=VDD}
N -500 -170 0 -170 {lab=VDD}
N -500 -100 -500 -170 {lab=VDD}
N 0 -170 400 -170 {lab=VDD}
N 0 -100 0 -170 {lab=VDD}
N 400 -170 800 -170 {lab=VDD}
N 400 -100 400 -170 {lab=VDD}
N 800 -170 1200 -170 {lab=VDD}
N 800 -100 800 -170 {lab=VDD}
N 1200 -170 1600 -170 {lab=VDD}
N 1200 -100 1200 -170 {lab=VDD}
N 1600 -170 2000 -170 {lab=VDD}
N 1600 -100 1600 -170 {lab=VDD}
N 2000 -170 2200 -170 {lab=VDD}
N 2000 -100 2000 -170 {lab=VDD}
N 2200 -170 2600 -170 {lab=VDD}
N 2200 -130 2200 -170 {lab=VDD}
N 2600 -130 2600 -170 {lab=VDD}
N -720 140 -500 140 {lab=VSS}
N -500 100 -500 140 {lab=VSS}
N -500 140 -80 140 {lab=VSS}
N -80 60 -80 140 {lab=VSS}
N -80 140 0 140 {lab=VSS}
N -60 60 -80 60 {lab=VSS}
N 0 100 0 140 {lab=VSS}
N 0 140 180 140 {lab=VSS}
N 180 100 180 140 {lab=VSS}
N 180 140 400 140 {lab=VSS}
N 400 100 400 140 {lab=VSS}
N 400 140 580 140 {lab=VSS}
N 580 100 580 140 {lab=VSS}
N 580 140 800 140 {lab=VSS}
N 800 100 800 140 {lab=VSS}
N 800 140 980 140 {lab=VSS}
N 980 100 980 140 {lab=VSS}
N 980 140 1200 140 {lab=VSS}
N 1200 100 1200 140 {lab=VSS}
N 1200 140 1380 140 {lab=VSS}
N 1380 100 1380 140 {lab=VSS}
N 1380 140 1600 140 {lab=VSS}
N 1600 100 1600 140 {lab=VSS}
N 1600 140 1780 140 {lab=VSS}
N 1780 100 1780 140 {lab=VSS}
N 1780 140 2000 140 {lab=VSS}
N 2000 100 2000 140 {lab=VSS}
N -420 20 -360 20 {lab=VTAIL}
N -360 -130 -300 -130 {lab=VTAIL}
N -360 20 -360 -130 {lab=VTAIL}
N -300 -130 -120 -130 {lab=VTAIL}
N -120 -130 280 -130 {lab=VTAIL}
N -120 20 -120 -130 {lab=VTAIL}
N -60 20 -120 20 {lab=VTAIL}
N 280 -130 680 -130 {lab=VTAIL}
N 280 20 280 -130 {lab=VTAIL}
N 340 20 280 20 {lab=VTAIL}
N 680 -130 1080 -130 {lab=VTAIL}
N 680 20 680 -130 {lab=VTAIL}
N 740 20 680 20 {lab=VTAIL}
N 1080 -130 1480 -130 {lab=VTAIL}
N 1080 20 1080 -130 {lab=VTAIL}
N 1140 20 1080 20 {lab=VTAIL}
N 1480 -130 1880 -130 {lab=VTAIL}
N 1480 20 1480 -130 {lab=VTAIL}
N 1540 20 1480 20 {lab=VTAIL}
N 1880 20 1880 -130 {lab=VTAIL}
N 1940 20 1880 20 {lab=VTAIL}
C {ipin.sym} -720 -60 0 0 {name=p1 lab=INP}
C {ipin.sym} -720 -40 0 0 {name=p2 lab=INN}
C {opin.sym} 2760 20 0 0 {name=p3 lab=OUTP}
C {opin.sym} 2760 -20 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -720 280 0 0 {name=p5 lab=B0}
C {ipin.sym} -720 260 0 0 {name=p6 lab=B1}
C {ipin.sym} -720 240 0 0 {name=p7 lab=B2}
C {ipin.sym} -720 220 0 0 {name=p8 lab=B3}
C {ipin.sym} -720 200 0 0 {name=p9 lab=B4}
C {ipin.sym} -720 40 0 0 {name=p10 lab=IBIAS}
C {iopin.sym} -720 -170 2 0 {name=p11 lab=VDD}
C {iopin.sym} -720 140 2 0 {name=p12 lab=VSS}
C {vga_bias.sym} -500 0 0 0 {name=XBIAS}
C {lab_wire.sym} -300 -150 0 0 {name=l1 lab=VCAS}
C {lab_wire.sym} -300 -130 0 0 {name=l2 lab=VTAIL}
C {vga_unit.sym} 0 0 0 0 {name=XC0 m=cell0_units}
C {lab_pin.sym} -60 -80 0 0 {name=l3 sig_type=std_logic lab=INP}
C {lab_pin.sym} -60 -60 0 0 {name=l4 sig_type=std_logic lab=INN}
C {lab_pin.sym} 60 -80 2 0 {name=l5 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 60 -60 2 0 {name=l6 sig_type=std_logic lab=OUTN}
C {vga_unit.sym} 400 0 0 0 {name=XC1 m=cell1_units}
C {lab_pin.sym} 340 -80 0 0 {name=l7 sig_type=std_logic lab=INP}
C {lab_pin.sym} 340 -60 0 0 {name=l8 sig_type=std_logic lab=INN}
C {lab_pin.sym} 460 -80 2 0 {name=l9 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 460 -60 2 0 {name=l10 sig_type=std_logic lab=OUTN}
C {vga_switch.sym} 180 50 0 0 {name=XS1}
C {lab_wire.sym} 290 40 0 0 {name=l11 lab=GLOAD1}
C {lab_wire.sym} 310 60 0 0 {name=l12 lab=GDUMP1}
C {vga_unit.sym} 800 0 0 0 {name=XC2 m=cell2_units}
C {lab_pin.sym} 740 -80 0 0 {name=l13 sig_type=std_logic lab=INP}
C {lab_pin.sym} 740 -60 0 0 {name=l14 sig_type=std_logic lab=INN}
C {lab_pin.sym} 860 -80 2 0 {name=l15 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 860 -60 2 0 {name=l16 sig_type=std_logic lab=OUTN}
C {vga_switch.sym} 580 50 0 0 {name=XS2}
C {lab_wire.sym} 690 40 0 0 {name=l17 lab=GLOAD2}
C {lab_wire.sym} 710 60 0 0 {name=l18 lab=GDUMP2}
C {vga_unit.sym} 1200 0 0 0 {name=XC3 m=cell3_units}
C {lab_pin.sym} 1140 -80 0 0 {name=l19 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1140 -60 0 0 {name=l20 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1260 -80 2 0 {name=l21 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1260 -60 2 0 {name=l22 sig_type=std_logic lab=OUTN}
C {vga_switch.sym} 980 50 0 0 {name=XS3}
C {lab_wire.sym} 1090 40 0 0 {name=l23 lab=GLOAD3}
C {lab_wire.sym} 1110 60 0 0 {name=l24 lab=GDUMP3}
C {vga_unit.sym} 1600 0 0 0 {name=XC4 m=cell4_units}
C {lab_pin.sym} 1540 -80 0 0 {name=l25 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1540 -60 0 0 {name=l26 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1660 -80 2 0 {name=l27 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1660 -60 2 0 {name=l28 sig_type=std_logic lab=OUTN}
C {vga_switch.sym} 1380 50 0 0 {name=XS4}
C {lab_wire.sym} 1490 40 0 0 {name=l29 lab=GLOAD4}
C {lab_wire.sym} 1510 60 0 0 {name=l30 lab=GDUMP4}
C {vga_unit.sym} 2000 0 0 0 {name=XC5 m=cell5_units}
C {lab_pin.sym} 1940 -80 0 0 {name=l31 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1940 -60 0 0 {name=l32 sig_type=std_logic lab=INN}
C {lab_pin.sym} 2060 -80 2 0 {name=l33 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2060 -60 2 0 {name=l34 sig_type=std_logic lab=OUTN}
C {vga_switch.sym} 1780 50 0 0 {name=XS5}
C {lab_wire.sym} 1890 40 0 0 {name=l35 lab=GLOAD5}
C {lab_wire.sym} 1910 60 0 0 {name=l36 lab=GDUMP5}
C {sg13g2_pr/rppd.sym} 2200 -100 0 0 {name=RLP
w="'resistor_w*1u'"
l="'resistor_l*1u'"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 2600 -100 0 0 {name=RLN
w="'resistor_w*1u'"
l="'resistor_l*1u'"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {code_shown.sym} -720 360 0 0 {name=SIZES only_toplevel=false value="tcleval([read_data_nonewline [file join [pwd] cells/sg13g2/vga_fine.param]])"}
