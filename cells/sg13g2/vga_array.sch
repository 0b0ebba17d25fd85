v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 200 60 340 60 {lab=GDUMP1}
N 600 60 740 60 {lab=GDUMP2}
N 1000 60 1140 60 {lab=GDUMP3}
N 1400 60 1540 60 {lab=GDUMP4}
N 1800 60 1940 60 {lab=GDUMP5}
N 200 40 340 40 {lab=GLOAD1}
N 600 40 740 40 {lab=GLOAD2}
N 1000 40 1140 40 {lab=GLOAD3}
N 1400 40 1540 40 {lab=GLOAD4}
N 1800 40 1940 40 {lab=GLOAD5}
N -100 -60 -60 -60 {lab=INN}
N -100 -80 -60 -80 {lab=INP}
N 2060 -60 2100 -60 {lab=OUTN}
N 2060 -80 2100 -80 {lab=OUTP}
N -440 -130 -240 -130 {lab=VCAS}
N -240 -130 -240 40 {lab=VCAS}
N -240 40 -60 40 {lab=VCAS}
N -440 -190 0 -190 {lab=VDD}
N 0 -190 0 -100 {lab=VDD}
N 0 -190 400 -190 {lab=VDD}
N 400 -190 400 -100 {lab=VDD}
N 400 -190 800 -190 {lab=VDD}
N 800 -190 800 -100 {lab=VDD}
N 800 -190 1200 -190 {lab=VDD}
N 1200 -190 1200 -100 {lab=VDD}
N 1200 -190 1600 -190 {lab=VDD}
N 1600 -190 1600 -100 {lab=VDD}
N 1600 -190 2000 -190 {lab=VDD}
N 2000 -190 2000 -100 {lab=VDD}
N -440 140 -80 140 {lab=VSS}
N -80 60 -80 140 {lab=VSS}
N -80 140 0 140 {lab=VSS}
N -60 60 -80 60 {lab=VSS}
N 0 100 0 140 {lab=VSS}
N 0 140 400 140 {lab=VSS}
N 400 100 400 140 {lab=VSS}
N 400 140 800 140 {lab=VSS}
N 800 100 800 140 {lab=VSS}
N 800 140 1200 140 {lab=VSS}
N 1200 100 1200 140 {lab=VSS}
N 1200 140 1600 140 {lab=VSS}
N 1600 100 1600 140 {lab=VSS}
N 1600 140 2000 140 {lab=VSS}
N 2000 100 2000 140 {lab=VSS}
N -440 -150 -200 -150 {lab=VTAIL}
N -200 -150 -200 20 {lab=VTAIL}
N -200 -150 280 -150 {lab=VTAIL}
N -200 20 -60 20 {lab=VTAIL}
N 280 -150 280 20 {lab=VTAIL}
N 280 -150 680 -150 {lab=VTAIL}
N 280 20 340 20 {lab=VTAIL}
N 680 -150 680 20 {lab=VTAIL}
N 680 -150 1080 -150 {lab=VTAIL}
N 680 20 740 20 {lab=VTAIL}
N 1080 -150 1080 20 {lab=VTAIL}
N 1080 -150 1480 -150 {lab=VTAIL}
N 1080 20 1140 20 {lab=VTAIL}
N 1480 -150 1480 20 {lab=VTAIL}
N 1480 -150 1880 -150 {lab=VTAIL}
N 1480 20 1540 20 {lab=VTAIL}
N 1880 -150 1880 20 {lab=VTAIL}
N 1880 20 1940 20 {lab=VTAIL}
C {ipin.sym} -100 -80 0 0 {name=p1 lab=INP}
C {ipin.sym} -100 -60 0 0 {name=p2 lab=INN}
C {opin.sym} 2100 -80 0 0 {name=p3 lab=OUTP}
C {opin.sym} 2100 -60 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -440 -190 2 0 {name=p5 lab=VDD}
C {iopin.sym} -440 140 2 0 {name=p6 lab=VSS}
C {ipin.sym} -440 -150 0 0 {name=p7 lab=VTAIL}
C {ipin.sym} -440 -130 0 0 {name=p8 lab=VCAS}
C {ipin.sym} 200 40 0 0 {name=p9 lab=GLOAD1}
C {ipin.sym} 200 60 0 0 {name=p10 lab=GDUMP1}
C {ipin.sym} 600 40 0 0 {name=p11 lab=GLOAD2}
C {ipin.sym} 600 60 0 0 {name=p12 lab=GDUMP2}
C {ipin.sym} 1000 40 0 0 {name=p13 lab=GLOAD3}
C {ipin.sym} 1000 60 0 0 {name=p14 lab=GDUMP3}
C {ipin.sym} 1400 40 0 0 {name=p15 lab=GLOAD4}
C {ipin.sym} 1400 60 0 0 {name=p16 lab=GDUMP4}
C {ipin.sym} 1800 40 0 0 {name=p17 lab=GLOAD5}
C {ipin.sym} 1800 60 0 0 {name=p18 lab=GDUMP5}
C {vga_unit.sym} 0 0 0 0 {name=XC0 m=cell0_units}
C {lab_pin.sym} 60 -80 2 0 {name=l1 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 60 -60 2 0 {name=l2 sig_type=std_logic lab=OUTN}
C {vga_unit.sym} 400 0 0 0 {name=XC1 m=cell1_units}
C {lab_pin.sym} 340 -80 0 0 {name=l3 sig_type=std_logic lab=INP}
C {lab_pin.sym} 340 -60 0 0 {name=l4 sig_type=std_logic lab=INN}
C {lab_pin.sym} 460 -80 2 0 {name=l5 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 460 -60 2 0 {name=l6 sig_type=std_logic lab=OUTN}
C {vga_unit.sym} 800 0 0 0 {name=XC2 m=cell2_units}
C {lab_pin.sym} 740 -80 0 0 {name=l7 sig_type=std_logic lab=INP}
C {lab_pin.sym} 740 -60 0 0 {name=l8 sig_type=std_logic lab=INN}
C {lab_pin.sym} 860 -80 2 0 {name=l9 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 860 -60 2 0 {name=l10 sig_type=std_logic lab=OUTN}
C {vga_unit.sym} 1200 0 0 0 {name=XC3 m=cell3_units}
C {lab_pin.sym} 1140 -80 0 0 {name=l11 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1140 -60 0 0 {name=l12 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1260 -80 2 0 {name=l13 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1260 -60 2 0 {name=l14 sig_type=std_logic lab=OUTN}
C {vga_unit.sym} 1600 0 0 0 {name=XC4 m=cell4_units}
C {lab_pin.sym} 1540 -80 0 0 {name=l15 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1540 -60 0 0 {name=l16 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1660 -80 2 0 {name=l17 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1660 -60 2 0 {name=l18 sig_type=std_logic lab=OUTN}
C {vga_unit.sym} 2000 0 0 0 {name=XC5 m=cell5_units}
C {lab_pin.sym} 1940 -80 0 0 {name=l19 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1940 -60 0 0 {name=l20 sig_type=std_logic lab=INN}
C {code_shown.sym} -440 240 0 0 {name=SIZES only_toplevel=false value="tcleval([read_data_nonewline [file join [pwd] cells/sg13g2/vga_array.param]])"}
