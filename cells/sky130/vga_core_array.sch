v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -20 100 -20 130 {lab=CS0}
N 380 100 380 130 {lab=CS1}
N 780 100 780 130 {lab=CS2}
N 1180 100 1180 130 {lab=CS3}
N 1580 100 1580 130 {lab=CS4}
N 1980 100 1980 130 {lab=CS5}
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
N -440 200 -80 200 {lab=VSS}
N -80 60 -80 200 {lab=VSS}
N -80 200 40 200 {lab=VSS}
N -60 60 -80 60 {lab=VSS}
N 40 100 40 200 {lab=VSS}
N 40 200 320 200 {lab=VSS}
N 320 200 440 200 {lab=VSS}
N 440 100 440 200 {lab=VSS}
N 440 200 720 200 {lab=VSS}
N 720 200 840 200 {lab=VSS}
N 840 100 840 200 {lab=VSS}
N 840 200 1120 200 {lab=VSS}
N 1120 200 1240 200 {lab=VSS}
N 1240 100 1240 200 {lab=VSS}
N 1240 200 1520 200 {lab=VSS}
N 1520 200 1640 200 {lab=VSS}
N 1640 100 1640 200 {lab=VSS}
N 1640 200 1920 200 {lab=VSS}
N 1920 200 2040 200 {lab=VSS}
N 2040 100 2040 200 {lab=VSS}
C {ipin.sym} -100 -80 0 0 {name=p1 lab=INP}
C {ipin.sym} -100 -60 0 0 {name=p2 lab=INN}
C {opin.sym} 2100 -80 0 0 {name=p3 lab=OUTP}
C {opin.sym} 2100 -60 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -440 -190 2 0 {name=p5 lab=VDD}
C {iopin.sym} -440 200 2 0 {name=p6 lab=VSS}
C {ipin.sym} -440 -130 0 0 {name=p7 lab=VCAS}
C {ipin.sym} 200 40 0 0 {name=p8 lab=GLOAD1}
C {ipin.sym} 200 60 0 0 {name=p9 lab=GDUMP1}
C {ipin.sym} 600 40 0 0 {name=p10 lab=GLOAD2}
C {ipin.sym} 600 60 0 0 {name=p11 lab=GDUMP2}
C {ipin.sym} 1000 40 0 0 {name=p12 lab=GLOAD3}
C {ipin.sym} 1000 60 0 0 {name=p13 lab=GDUMP3}
C {ipin.sym} 1400 40 0 0 {name=p14 lab=GLOAD4}
C {ipin.sym} 1400 60 0 0 {name=p15 lab=GDUMP4}
C {ipin.sym} 1800 40 0 0 {name=p16 lab=GLOAD5}
C {ipin.sym} 1800 60 0 0 {name=p17 lab=GDUMP5}
C {iopin.sym} -20 130 1 0 {name=p18 lab=CS0}
C {iopin.sym} 380 130 1 0 {name=p19 lab=CS1}
C {iopin.sym} 780 130 1 0 {name=p20 lab=CS2}
C {iopin.sym} 1180 130 1 0 {name=p21 lab=CS3}
C {iopin.sym} 1580 130 1 0 {name=p22 lab=CS4}
C {iopin.sym} 1980 130 1 0 {name=p23 lab=CS5}
C {vga_core.sym} 0 0 0 0 {name=XC0 m=cell0_units}
C {lab_pin.sym} 60 -80 2 0 {name=l1 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 60 -60 2 0 {name=l2 sig_type=std_logic lab=OUTN}
C {vga_core.sym} 400 0 0 0 {name=XC1 m=cell1_units}
C {lab_pin.sym} 340 -80 0 0 {name=l3 sig_type=std_logic lab=INP}
C {lab_pin.sym} 340 -60 0 0 {name=l4 sig_type=std_logic lab=INN}
C {lab_pin.sym} 460 -80 2 0 {name=l5 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 460 -60 2 0 {name=l6 sig_type=std_logic lab=OUTN}
C {vga_core.sym} 800 0 0 0 {name=XC2 m=cell2_units}
C {lab_pin.sym} 740 -80 0 0 {name=l7 sig_type=std_logic lab=INP}
C {lab_pin.sym} 740 -60 0 0 {name=l8 sig_type=std_logic lab=INN}
C {lab_pin.sym} 860 -80 2 0 {name=l9 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 860 -60 2 0 {name=l10 sig_type=std_logic lab=OUTN}
C {vga_core.sym} 1200 0 0 0 {name=XC3 m=cell3_units}
C {lab_pin.sym} 1140 -80 0 0 {name=l11 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1140 -60 0 0 {name=l12 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1260 -80 2 0 {name=l13 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1260 -60 2 0 {name=l14 sig_type=std_logic lab=OUTN}
C {vga_core.sym} 1600 0 0 0 {name=XC4 m=cell4_units}
C {lab_pin.sym} 1540 -80 0 0 {name=l15 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1540 -60 0 0 {name=l16 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1660 -80 2 0 {name=l17 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1660 -60 2 0 {name=l18 sig_type=std_logic lab=OUTN}
C {vga_core.sym} 2000 0 0 0 {name=XC5 m=cell5_units}
C {lab_pin.sym} 1940 -80 0 0 {name=l19 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1940 -60 0 0 {name=l20 sig_type=std_logic lab=INN}
C {code_shown.sym} -440 300 0 0 {name=SIZES only_toplevel=false value="tcleval([read_data_nonewline [file join [pwd] cells/sky130/vga_counts.param]])"}
