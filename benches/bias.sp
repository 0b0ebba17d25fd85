* vga_bias operating point: VCAS, the tail line and the replica's node
VDD vdd 0 {vdd}
VINP inp 0 {vcm}
VINN inn 0 {vcm}

* IBIAS: the reference's voltage across the kit's resistor, drawn out of the block
Vref reference 0 {vref}
Xreference reference sense vga_fine_reference
Vsense sense 0 0
Fbias ibias 0 Vsense 1

Xdut inp inn ibias vtail vcas vdd 0 vga_bias

.control
op
let vcas_v = v(vcas)
let vtail_v = v(vtail)
let replica_v = v(xdut.replica)
let ibias_ua = i(vsense) * 1e6
let bias_ma = -i(vdd) * 1000
print vcas_v vtail_v replica_v ibias_ua bias_ma
.endc
.end
