# The fine stage, vga_fine

The fine stage is 42 unit cells `vga_unit` on a shared pair of load resistors, in six cells of
24, 3, 3, 4, 4 and 4 units. Each cell is one instance of the unit with `m` set to its count from
cells/KIT/vga_fine.param, so a patch of that file changes the counts. The schematics are
cells/sky130/vga_fine.sch and cells/sg13g2/vga_fine.sch, drawn on each kit's own symbols, and
they include the committed sizes of `vastra size`. The stage is not laid out yet.

## Ports

| port | direction | description |
|---|---|---|
| INP, INN | in | RF input, DC coupled at the input common mode of vga_fine.bias.sp |
| OUTP, OUTN | out | RF output on the load resistors |
| B0 to B4 | in | thermometer gain code, 0 or VDD |
| IBIAS | in | reference current, which the reference draws out of this pin |
| VDD, VSS | supply | 1.8 V on sky130A, 1.2 V on ihp-sg13g2 |

IBIAS is the current that the chip's resistor-tracking reference sinks. Inside the block it
flows from VDD through a diode-connected PMOS, whose copies feed the replica, the VCAS reference
and the error amplifier. The benches model it as the reference voltage of the bias include
across the kit's resistor, with a current-controlled source that draws that current out of the
pin.

## Codes

A high code bit steers one cell to the dump rail. Each switched cell has two inverters supplied
from VCAS: the first drives the load cascodes' gate line from its bit, and the second drives the
dump line from the first. A gate therefore sees exactly VCAS or ground, and the inverters draw no
static current. The 24-unit cell keeps its load gates on VCAS and its dump gates on ground.

| bit | cell it dumps | units left on the load when it and every lower bit are high |
|---|---|---|
| B0 | XC5 (4 units) | 38 |
| B1 | XC4 (4 units) | 34 |
| B2 | XC3 (4 units) | 30 |
| B3 | XC2 (3 units) | 27 |
| B4 | XC1 (3 units) | 24 |

## Bias

The replica `XREP` is one unit whose cascodes lead to a node that a copy of IBIAS feeds. A
source follower from that node drives the tail-gate line VTAIL, which one diode-connected tail
finger loads and a MOS capacitor decouples. The loop holds the replica's tail current at the
copy of IBIAS with its drain at the real tails' voltage, so every tail mirrors it in unit counts.

VCAS is referenced to ground. A copy of IBIAS through a resistor of the load's type gives the
reference voltage, an error amplifier with an NMOS input pair and a PMOS mirror load compares it
with a divided VCAS, and a PMOS pass device from VDD closes the loop. VCAS is decoupled with a
MOS capacitor. The pass device may work in triode, which it does at ss, where VCAS lies within
40 mV of VDD on ihp-sg13g2. Every bias size comes from specs/vga_fine.toml through
vga_fine.param, and `vastra size` sets the reference resistor's length so that VCAS sits at the
centre of the window that every corner shares.

## Benches

`benches/op.sp` prints the operating point at code 0 (pair VGS, tail node, VCAS, output common
mode and IBIAS) and the current from VDD at each code. The fine configurations run it on the
schematic at every corner, so signoff judges supply_current there. Its figures at every corner
and their tables are in the DC study of the fine stage.
