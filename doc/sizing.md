# Sizing of the fine stage

`vastra size vga-fine --kit K --spec specs/vga_fine.toml` turns the specification into the
stage's sizes and a prediction of every figure at every corner. It reads the limits and corners
from signoff/vga_fine_K.limits.toml, the design's own inputs from specs/vga_fine.toml, and the
devices from the tables of `vastra lut`. It writes these files into build/K/.

| file | holds |
|---|---|
| vga_fine.param | pair, cascode, tail and compensation W, L and fingers, the load resistor, the unit counts, the replica, the inverters, and the bias devices of specs/vga_fine.toml with the VCAS reference resistor's length |
| vga_core.param | the pair, cascode and compensation device of the unit's core, from the same run |
| vga_tail.param | the unit's tail |
| vga_counts.param | the six cells' unit counts, which the core block and the tail array both include |
| vga_switch.param | the code switch's inverter sizes |
| vga_bias.param | the unit's lines, the load resistor's width, the replica count and the bias devices |
| vga_fine.bias.sp | the reference voltage, the input common mode, VCAS, and the reference resistor that the benches put under IBIAS |
| vga_fine.prediction.json | every figure at every corner and code, the operating point, the VCAS windows, the tail's mismatch and the trials |

The files are written under temporary names and moved into place only when sizing has met
every target. The committed copies in cells/K/ must equal them, and the fine configurations'
`[[rebuilt]]` entries hold them so.

## Model

The stage is a half circuit at each corner. The tail fixes the unit current, so the conducting
cascode sets the pair's drain and the pair sets the tail node, each read from its table at its
own source-body voltage. The unit current follows the load resistor's corner, because IBIAS is
the resistor-tracking reference, and the drop across the load stays fixed.

Each device enters as the conductance and capacitance matrices of its table at its operating
point, with the source's row and column added because every row and column sums to zero. A
unit is the pair, the load cascode and the dump cascode on the pair's drain, with the tail node
as a differential ground. A unit on the load and a dumped unit are solved at their own
operating points, so the output sees each one's transconductance and output admittance. The
output node adds the load resistor, its own capacitance as measured by `vastra.resistor`, the
50 fF load, and the compensation device's gate capacitance, read with its source and drain at
VCAS or at ground.

| figure | how it is predicted |
|---|---|
| gain | the output's response at 100 MHz with all units on the load |
| bandwidth | the frequency where that response has fallen 3 dB, without wiring (the schematic pole) and with the wiring allowance (the layout pole) |
| step error | the response of each code at 2.5 GHz against code 0, less 20·log10(N/42); the resistive term is the part at 100 MHz, and the capacitive term the rest |
| phase | the response's phase at 2.5 GHz; the spread is largest less smallest over the codes (the ac bench takes it relative to code 0 across the 180° seam) |
| supply current | (42 + bias branches) unit currents, the bias branches being the reference, the replica and the VCAS branch |
| input 1 dB point | the pair's quasi-static differential current from its table with an ideal tail, the fundamental over one period, and the peak input at which it has fallen 1 dB against the small-signal gm |
| headroom | VDS less VDSAT of tail, pair and cascode, and the output less the swing at the specification's 1 dB input, the trunk's drop and 0.2 V, above the cascode's source |

The wiring allowance and the trunk's drop come from the floorplan figures of
specs/vga_fine.toml. One output's allowance is the line's run, the spine and the drops at the
line's capacitance per µm, each unit's own output wiring 42 times, and the trunk to the load
resistor at the trunk's capacitance per µm. On sky130A these are the drawn core block's figures
and a planned trunk, on ihp-sg13g2 still the plan's. The trunk carries a side's whole current
from the resistor to the line's middle, and the line, fed at its middle by units spread evenly
along it, drops I·R/8 to its far end. The headroom check takes both drops.

## Steps

Each candidate (cascode length and width against the pair, compensation length, and the tail
node at ss) is solved by fixed-point passes.

1. The input common mode puts the tail node at its target at ss, and VCAS is placed at the
   centre of the window that every corner shares.
2. The pair's current density is set so that the input 1 dB point at ff_rhigh meets its target.
3. The drop is set so that the gain at ss_rlow meets its target.
4. The unit current is set so that both poles at ss meet their targets.
5. The tail density is set so that the tail's VDSAT lies half way into its allowed triode
   margin at the corner of the lowest tail node.
6. The compensation width is set so that the worst step errors at ss_rlow and ff_rhigh are
   equal and opposite (review finding C3), or to the least width where the error is already
   negative.

The bias devices are not sized by the model. Their sizes come from specs/vga_fine.toml, and
sizing sets only the VCAS reference resistor's length, from the divider's ratio measured at tt,
so that VCAS sits at the centre of the common window at the tt unit current.

Every candidate is checked against every target at every corner, and the one with the least
worst step error, then the least current, is kept. The tail's length is then the shortest of
the kit's tail lengths whose unit current spread in a 200-sample Monte Carlo at the chosen W/L
meets the mismatch target with 5% to spare. The widths are snapped to the grid, the resistor's
length is found for its resistance at tt, its capacitance is measured at that length, and the
prediction is made again and checked again. A target that no candidate meets stops sizing with
an error naming the row and the corner, and nothing is written.
