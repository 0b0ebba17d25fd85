* vga_fine input 1 dB compression point at 2.5 GHz, code 0

VDD vdd 0 {vdd}
VINP inp 0 DC {vcm} SIN({vcm} 0.005 2.5e9)
VINN inn 0 DC {vcm} SIN({vcm} -0.005 2.5e9)
VB0 b0 0 0
VB1 b1 0 0
VB2 b2 0 0
VB3 b3 0 0
VB4 b4 0 0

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
let center_v = v(inp)
set center = "$&center_v"

* gain of the fundamental over the last five periods of a 3.2 ns run at 5 ps
setplot const
let low = 0.05
let high = 0.45
let amplitude = 0.01
let reference = 0
foreach step 0 1 2 3 4 5 6 7
  setplot const
  if reference > 0
    let amplitude = (low + high) / 2
  end
  let half_v = amplitude / 2
  set half = "$&half_v"
  alter @vinp[sin] [ $center $half 2.5e9 ]
  alter @vinn[sin] [ $center -$half 2.5e9 ]
  tran 5p 3.2n 0 5p
  linearize
  let out = v(outp) - v(outn)
  let cosine = out * cos(2 * pi * 2.5e9 * time)
  let sine = out * sin(2 * pi * 2.5e9 * time)
  let fundamental = 2 * sqrt(mean(cosine[240,639]) ^ 2 + mean(sine[240,639]) ^ 2)
  let gain_v = fundamental / const.amplitude
  set gain = "$&gain_v"
  setplot const
  if reference = 0
    let reference = $gain
  else
    if $gain / reference > 0.891251
      let low = amplitude
    else
      let high = amplitude
    end
  end
end
* a stage that never compresses, or is compressed already at the bottom of the range, prints
* nothing, so the row fails rather than reading the range's end
setplot const
if high < 0.45
  if low > 0.05
    let vin_1db_mv = (low + high) / 2 * 1000
    print vin_1db_mv
  end
end
.endc
.end
