* both outputs just under the output-load limit on the pole (19.9 fF), written here for the
* wiring report's tests
.subckt cell OUTP OUTN VSS GLOAD
C0 OUTP VSS 15.9e-15
C1 OUTP GLOAD 2.0e-15
C2 OUTP OUTN 1.0e-15
C3 OUTN VSS 15.9e-15
C4 OUTN GLOAD 2.0e-15
.ends
