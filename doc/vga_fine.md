# The fine stage, vga_fine

The fine stage is 42 unit cells on a shared pair of load resistors, in six cells of 24, 3, 3, 4,
4 and 4 units. Each unit is a core, the pair with its cascodes and compensation devices, and a
tail. The stage holds the cores of all cells in the core block `vga_core_array` and the tails in
the tail array `vga_tail_array`, and each cell's tails reach its cores on one common-source line,
CS0 to CS5. Each cell is one instance of the core and one of the tail with `m` set to its count
from cells/KIT/vga_counts.param, which both arrays include, so a patch of that file changes a
cell's cores and tails together. The schematics are cells/sky130/vga_fine.sch and
cells/sg13g2/vga_fine.sch, drawn on each kit's own symbols, and they include the committed sizes
of `vastra size`. On sky130A the unit, the switch and the bias are laid out and signed off alone.
The two arrays, the tail and the whole stage are not laid out yet.

## Cells

The stage is drawn from the two arrays, the switch and the bias besides its two load resistors.
The arrays are drawn from the core and the tail, and the unit, which the bias holds as its
replica, is one core and one tail. Each cell has a schematic and a symbol in cells/KIT/ and
includes the sizes files that `vastra size` writes together with vga_fine.param, so each cell
can be netlisted and checked alone.

| cell | instances | ports, in order | contents | sizes |
|---|---|---|---|---|
| vga_core_array | XCORE in vga_fine | INP INN OUTP OUTN VDD VSS VCAS GLOAD1 GDUMP1 GLOAD2 GDUMP2 GLOAD3 GDUMP3 GLOAD4 GDUMP4 GLOAD5 GDUMP5 CS0 CS1 CS2 CS3 CS4 CS5 | the cores of the six cells XC0 to XC5, with the load gates of XC0 on VCAS and its dump gates on VSS, those of cell k on GLOADk and GDUMPk, and the common source of cell k on CSk | vga_counts.param |
| vga_tail_array | XTAILS in vga_fine | CS0 CS1 CS2 CS3 CS4 CS5 VTAIL VSS | the tails of the six cells XT0 to XT5, the drains of cell k on CSk | vga_counts.param |
| vga_core | XC0 to XC5 in vga_core_array, `m` = cell0_units to cell5_units, and XCORE in vga_unit | INP INN OUTP OUTN VDD VSS CS GLOAD GDUMP | the differential pair on CS, the load and dump cascodes and the two compensation devices | vga_core.param |
| vga_tail | XT0 to XT5 in vga_tail_array, `m` = cell0_units to cell5_units, and XTAIL in vga_unit | CS VTAIL VSS | the tail device | vga_tail.param |
| vga_unit | XREP in vga_bias | INP INN OUTP OUTN VDD VSS VTAIL GLOAD GDUMP | one core and one tail joined on the internal net CS | none of its own |
| vga_switch | XS1 to XS5 in vga_fine, one for each switched cell | B GLOAD GDUMP VCAS VSS | the two inverters on the VCAS supply that drive one cell's cascode gates | vga_switch.param |
| vga_bias | XBIAS in vga_fine | INP INN IBIAS VTAIL VCAS VDD VSS | the IBIAS mirror, the replica unit with its follower and sink, the VCAS regulator and the decoupling of VTAIL and VCAS | vga_bias.param |

The common-source lines carry no differential signal, so the split does not change the circuit.
The op, ac and compression benches gave the same figures at every corner on the split schematics
as on the whole units (`signoff sim signoff/vga_fine_KIT.toml op ac p1db --schematic --samples
0`, commit 84b0738 against commit 4d48ae0): none moved on sky130A, and none by more than 1 kHz of
bandwidth, 1e-6 dB of step error or 0.4 nA of supply current on ihp-sg13g2.

The cell counts also stand in vga_fine.param, which sizing's prediction reads. Note that the
netlist takes the multipliers of the cores and tails from each array's own copy, because a
parameter defined inside a subcircuit shadows the one of the circuit that calls it. A change of
the counts must therefore be made in vga_counts.param.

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

A high code bit steers one cell to the dump rail. Each switched cell has a vga_switch, whose two
inverters are supplied from VCAS. The first drives the load cascodes' gate line from its bit, and
the second drives the dump line from the first. A gate therefore sees exactly VCAS or ground, and
the inverters draw no static current. The 24-unit cell keeps its load gates on VCAS and its dump
gates on ground.

| bit | cores it dumps | units left on the load when it and every lower bit are high |
|---|---|---|
| B0 | XC5 (4 units) | 38 |
| B1 | XC4 (4 units) | 34 |
| B2 | XC3 (4 units) | 30 |
| B3 | XC2 (3 units) | 27 |
| B4 | XC1 (3 units) | 24 |

## Bias

The bias is the cell vga_bias. Its replica `XREP` is one unit whose cascodes lead to a node that
a copy of IBIAS feeds. A source follower from that node drives the tail-gate line VTAIL, which
one diode-connected tail finger loads and a MOS capacitor decouples. The loop holds the
replica's tail current at the copy of IBIAS with its drain at the real tails' voltage, so every
tail mirrors it in unit counts.

VCAS is referenced to ground. A copy of IBIAS through a resistor of the load's type gives the
reference voltage, an error amplifier with an NMOS input pair and a PMOS mirror load compares it
with a divided VCAS, and a PMOS pass device from VDD closes the loop. VCAS is decoupled with a
MOS capacitor. The pass device may work in triode, which it does at ss, where VCAS lies within
40 mV of VDD on ihp-sg13g2. Every bias size comes from specs/vga_fine.toml through
vga_fine.param, and `vastra size` sets the reference resistor's length so that VCAS sits at the
centre of the window that every corner shares.

## Benches

`benches/op.sp` prints the operating point at code 0 (pair VGS, tail node, VCAS, output common
mode and IBIAS) and the current from VDD at each code. It and the ac bench read the tail node on
CS0, the common-source line of the 24-unit cell, which is a net of vga_fine itself. The fine configurations run it on the
schematic at every corner, so signoff judges supply_current there. Its figures at every corner
and their tables are in the DC study of the fine stage.

`benches/bias.sp` runs vga_bias alone from the same IBIAS reference and prints VCAS, the tail
line, the replica's node and the bias's own supply current. `vastra verify vga-bias` runs it on
the schematic and on the extracted netlist of sky130A at tt, ss_rlow and ff_rhigh, and fails
where a voltage moves by more than the extraction tolerance of specs/vga_fine.toml.

## Layout

The cells are drawn by `vastra layout CELL --kit sky130A` with the project's own primitives, and
signoff checks each alone with DRC, LVS and extraction. The figures are from `signoff run
signoff/vga_fine_sky130.toml --only drc,lvs,pex` on commit b9e77fc, and the pictures in
doc/pictures/ are drawn from the GDS by `make pictures`.

| cell | size | area | groups and rings |
|---|---|---|---|
| vga_unit | 6.62 × 11.21 µm | 74 µm² | the devices in columns, cascode drains and compensation gates on the channel edge, a substrate-tap rail on the far edge |
| vga_array | 69.56 × 94.07 µm | 6,544 µm² | 42 whole units in three row pairs about shared output channels, dummy strips on the edges, a substrate ring; no longer a cell of the stage |
| vga_switch | 8.04 × 4.97 µm | 40 µm² | the two NMOS in a substrate ring, the two PMOS in an n-well inside an n-tap ring on VCAS |
| vga_bias | 334.21 × 80.38 µm | 26,862 µm² | the divider, the mirror with the amplifier's load and pass device, and the reference resistor with the NMOS groups and the replica, in bands, each group in a ring of its own |

The unit on ihp-sg13g2 keeps its earlier drawing in one row (29.72 × 14.21 µm), because the new
floorplan uses sky130A's local interconnect.

### Unit and array

![The unit cell on sky130A](pictures/vga_unit_sky130.png)

The unit's pitch along the output channel is 6.62 µm. Its devices stand in columns, with the
load cascodes' drains and the compensation devices' gates at the edge that faces the channel,
so each output leaves the unit after a short strap. The pair's and the tail's rows end in dummy
gates on shared diffusion. The cascode row does not, because a dummy at its output end would tie
to the output and add about 0.8 fF a unit side. The output drain columns keep two contacts at
the channel end, and the compensation gate's contact stands as close to its diffusion as the
rules allow. Each output's own wiring extracts at 0.36 fF, above the 0.3 fF that the plan allows
a unit.

![The array on sky130A](pictures/vga_array_sky130.png)

The array of whole units was the stage's first floorplan and is no longer one of its cells,
because its outputs extract at about twice the wiring that sizing allows. The figures below
record it as drawn at commit b9e77fc. The 42 units stand in six rows of seven, mirrored in pairs about three channels. The units of
each cell are spread so that every cell's centroid lies within half a pitch of the array's
centre. In each channel the two outputs run two metal levels apart (met2 and met4, swapped from
one channel to the next), each unit's drops stay on their own output's metal, and a grounded
met3 shield in pieces over a contacted tap strip lies between them, at least 1 µm from every
drop and line. The spines rise on met5 over their own output's drops. The cells' gate lines,
VTAIL and VCAS run in bundles at the array's sides, never in a channel.

The outputs' extracted wiring, from `vastra report wiring vga-array --kit sky130A` on the same
run, lies far above the allowance that sizing carries.

| output | to everything else | to the other output | load on the pole | allowance of sizing |
|---|---|---|---|---|
| OUTP | 46.21 fF | 4.11 fF | 50.32 fF | 25.27 fF |
| OUTN | 45.87 fF | 4.11 fF | 49.98 fF | 25.27 fF |

The drawn figures of a side are a channel run of 120.06 µm, a spine of 55.04 µm and 42 drops of
116.97 µm in all, at 121 aF/µm with the mutual part counted twice, and 0.36 fF a unit
(doc/studies/array_wiring.py). Sizing with those figures finds no design within its supply
current target, so specs/vga_fine.toml keeps the plan's figures and the design review's row L6
gives the trials.

### Bias

![The bias on sky130A](pictures/vga_bias_sky130.png)

The bias is long because of its resistors and its mirror. The reference resistor (242 µm) and
the two divider legs (300 and 320 µm) are straight strips, because a resistor folded into legs
simulates with one head resistance a leg, 3 to 4% above the schematic's single device, which
by estimate would raise VCAS by about 50 mV. The divider's legs lie side by side with a dummy
strip on each side. The mirror's four copies of 64 fingers share four rows in the order
ABCDDCBA, with a dummy finger at each row end, so their centroids coincide. The amplifier's
input pair and tail are drawn ABBA and its load interleaved. The replica is the unit cell as
drawn, with the array's dummy strips on its sides.

After extraction the bias bench moved as follows (`vastra verify vga-bias --kit sky130A
--corners tt,ss_rlow,ff_rhigh` on commit b9e77fc, the same figures as on commit d8f5e1d with
the first unit).

| corner | VCAS | tail line | replica's node |
|---|---|---|---|
| tt | 0.00 mV | −0.58 mV | −0.75 mV |
| ss_rlow | +0.02 mV | −1.19 mV | +1.91 mV |
| ff_rhigh | +0.02 mV | −0.61 mV | −5.65 mV |

The replica's current cannot be read on the schematic through signoff, because a bench that
names the unit beside the bias fails in ngspice. The pending list holds that item, and the
replica's node stands in for it, because the replica's current is the mirror copy's, which
moves only with that node.
