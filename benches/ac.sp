* vga_fine differential gain at each code
.param code=0

VDD vdd 0 {vdd}
VINP inp 0 DC {vcm} AC 0.5
VINN inn 0 DC {vcm} AC 0.5 180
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
* the operating point that the op bench prints, so that a run of this bench alone compares it
op
let pair_vgs_v = v(inp) - v(xdut.cs0)
let tail_v = v(xdut.cs0)
let vcas_v = v(xdut.vcas)
let output_cm_v = (v(outp) + v(outn)) / 2
print pair_vgs_v tail_v vcas_v output_cm_v

* code 0: gain at 100 MHz, input capacitance at 2.5 GHz, bandwidth
ac lin 1 100e6 100e6
let gain_db = db(v(outp) - v(outn))
print gain_db
let edge_db = gain_db - 3.0103
set edge = "$&edge_db"
ac lin 1 2.5e9 2.5e9
let cin_ff = imag(-i(vinp)) / 0.5 / (2 * pi * 2.5e9) * 1e15
print cin_ff
ac dec 100 1e9 30e9
let response_db = db(v(outp) - v(outn))
meas ac bw_hz when response_db=$edge fall=1
let bw_ghz = bw_hz / 1e9
print bw_ghz

* every code at 2.5 GHz, code 0 twice, for benches/ac_post.py
foreach setting 0 0 1 2 3 4 5
  alterparam code = $setting
  reset
  ac lin 1 2.5e9 2.5e9
  let code_gain_db = db(v(outp) - v(outn))
  let code_phase_deg = 180 / pi * cph(v(outp) - v(outn))
  print code_gain_db code_phase_deg
end
.endc
.end
