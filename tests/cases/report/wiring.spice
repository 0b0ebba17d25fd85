* a cut-down extracted cell, written here for the wiring report's tests
.subckt cell OUTP OUTN VSS
X0 OUTP GATE VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
C0 OUTP VSS 2e-15
C1 OUTP OUTN 0.5e-15
C2 OUTN VSS 1.5e-15
C3 OUTP shield 3e-15
C4 OUTN shield 1e-15
C5 GATE VSS 9e-15
.ends
