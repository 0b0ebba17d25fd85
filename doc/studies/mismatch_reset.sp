* Does reset redraw the sky130A mismatch in plain ngspice?
* Run: ngspice -b mismatch_reset.sp with PDK_ROOT set, seed 7. The drain current is printed
* twice before any reset, then after each of two resets.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.option seed=7
.param code=0
Vd d 0 0.9
Vg g 0 0.9
X1 d g 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
.control
op
print -i(Vd)
op
print -i(Vd)
alterparam code=1
reset
op
print -i(Vd)
reset
op
print -i(Vd)
.endc
.end
