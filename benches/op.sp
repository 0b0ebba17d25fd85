* vga_fine operating point at each code
.param code=0

VDD vdd 0 {vdd}
VINP inp 0 {vcm}
VINN inn 0 {vcm}
VB0 b0 0 {vdd*(code>=1)}
VB1 b1 0 {vdd*(code>=2)}
VB2 b2 0 {vdd*(code>=3)}
VB3 b3 0 {vdd*(code>=4)}
VB4 b4 0 {vdd*(code>=5)}

* IBIAS: the reference's voltage across the kit's resistor, drawn out of the block
Vref reference 0 {vref}
Xreference reference sense vga_fine_reference
Vsense sense 0 0
Fbias ibias 0 Vsense 1

Xdut inp inn outp outn b0 b1 b2 b3 b4 ibias vdd 0 vga_fine
Cloadp outp 0 50f
Cloadn outn 0 50f

.control
op
let pair_vgs_v = v(inp) - v(xdut.cs0)
let tail_v = v(xdut.cs0)
let vcas_v = v(xdut.vcas)
let output_cm_v = (v(outp) + v(outn)) / 2
let ibias_ua = i(vsense) * 1e6
print pair_vgs_v tail_v vcas_v output_cm_v ibias_ua
let idd_ma = -i(vdd) * 1000
print idd_ma
alterparam code=1
reset
op
let idd_ma = -i(vdd) * 1000
print idd_ma
alterparam code=2
reset
op
let idd_ma = -i(vdd) * 1000
print idd_ma
alterparam code=3
reset
op
let idd_ma = -i(vdd) * 1000
print idd_ma
alterparam code=4
reset
op
let idd_ma = -i(vdd) * 1000
print idd_ma
alterparam code=5
reset
op
let idd_ma = -i(vdd) * 1000
print idd_ma
.endc
.end
