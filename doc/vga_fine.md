# The fine stage, vga_fine

The fine stage is 42 unit cells on a shared pair of load resistors, in six cells of 24, 3, 3, 4,
4 and 4 units. Each unit is a core, the pair with its cascodes and compensation devices, and a
tail. The stage holds the cores of all cells in the core block `vga_core_array` and the tails in
the tail array `vga_tail_array`, and each cell's tails reach its cores on one common-source line,
CS0 to CS5. Each cell is one instance of the core and one of the tail with `m` set to its count
from cells/KIT/vga_counts.param, which both arrays include, so a patch of that file changes a
cell's cores and tails together. The schematics are cells/sky130/vga_fine.sch and
cells/sg13g2/vga_fine.sch, drawn on each kit's own symbols, and they include the committed sizes
of `vastra size`. On sky130A the core block, the tail array, the tail, the unit, the switch and
the bias are laid out and signed off alone. The whole stage is not laid out yet.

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
| vga_bias | XBIAS in vga_fine | INP INN IBIAS VTAIL VCAS VDD VSS | the IBIAS mirror, the replica unit with its follower and sink, the VCAS regulator with its Miller capacitor and nulling resistor, and the decoupling of VTAIL and VCAS | vga_bias.param |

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
replica's tail current at the copy of IBIAS, with its drain at the real tails' voltage, so every
tail mirrors it in unit counts at the five corners of the specification. On slow devices at
1.6 V and −40 °C the PMOS copy that feeds the replica leaves saturation, and every tail then
carries less than IBIAS, while the cells keep their ratios.

VCAS is referenced to ground. A copy of IBIAS through a resistor of the load's type gives the
reference voltage, an error amplifier with an NMOS input pair and a PMOS mirror load compares it
with a divided VCAS, and a PMOS pass device from VDD closes the loop. VCAS is decoupled with a
MOS capacitor. A MIM capacitor `XCC` in series with a poly nulling resistor `XRZ`, from the pass
device's gate to VCAS, splits the loop's two low poles at the amplifier's output and at VCAS.
With the pass device saturated the loop has 44 to 64 dB of gain at DC, and it keeps at least 80°
of phase margin at every corner on both kits (the schematic figures of the fine stage, section
Step error in transient and the bias loops). The pass device may work in triode, which it does
at ss, where VCAS lies within 40 mV of VDD on ihp-sg13g2. Every bias size comes from
specs/vga_fine.toml through vga_fine.param, and `vastra size` sets the reference resistor's
length so that VCAS sits at the centre of the window that every corner shares.

## Benches

`benches/op.sp` prints the operating point at code 0 (pair VGS, tail node, VCAS, output common
mode and IBIAS) and the current from VDD at each code. It and the ac bench read the tail node on
CS0, the common-source line of the 24-unit cell, which is a net of vga_fine itself. The fine configurations run it on the
schematic at every corner, so signoff judges supply_current there. Its figures at every corner
and their tables are in the DC study of the fine stage.

`benches/step_transient.sp` changes the code from 0 to 5 at 150 ns and back at 450 ns, each bit
with 100 ps edges, with a 2.5 GHz tone at the inputs. benches/step_transient_post.py reads the
gain in 4 ns windows over the last 100 ns before each change and before the end, and prints the
worst window of each code against code 0's mean before the first change and the unit ratio.
The project's row step_error_transient holds it to the step row's limit, so a bias that does
not settle after a code change fails the stage.

`benches/bias_loop.py` opens each loop of the bias at the NMOS gates on one net, the VCAS
regulator at the error amplifier's feedback gates and the replica's tail loop at the follower's
gate, and prints each loop's gain at DC, unity-gain frequency and phase margin. It combines a
voltage and a current injection (Middlebrook's method), because neither net is a low impedance
beside its gates at the loops' unity-gain frequencies. No row reads these figures.

`benches/bias.sp` runs vga_bias alone from the same IBIAS reference and prints VCAS, the tail
line, the replica's node and the bias's own supply current. `vastra verify vga-bias` runs it on
the schematic and on the extracted netlist of sky130A at tt, ss_rlow and ff_rhigh, and fails
where a voltage moves by more than the extraction tolerance of specs/vga_fine.toml.

## Layout

The cells are drawn by `vastra layout CELL --kit sky130A` with the project's own primitives, and
signoff checks each alone with DRC, LVS and extraction. The figures are from `signoff run
signoff/vga_fine_sky130.toml --only drc,lvs,pex` on commit f65f35a, at the sizes that sizing
takes from the drawn core block (the sizing results of the fine stage, section Sizing from the
drawn core block). The pictures in doc/pictures/ are drawn from the GDS by `make pictures`.

| cell | size | area | groups and rings |
|---|---|---|---|
| vga_core_array | 47.80 × 31.50 µm | 1,506 µm² | the 42 cores in unit columns on both sides of one output channel, in a substrate ring |
| vga_tail_array | 76.32 × 51.39 µm | 3,922 µm² | the 42 tails in six rows of seven, common-centroid, with dummy rows and strips, in a substrate ring |
| vga_tail | 9.73 × 5.95 µm | 58 µm² | one tail of five fingers between dummy gates, over a substrate-tap rail |
| vga_unit | 15.62 × 11.53 µm | 180 µm² | one core and one tail in columns, the tail between the tail array's edge strips, a substrate-tap rail on the far edge |
| vga_switch | 8.04 × 4.97 µm | 40 µm² | the two NMOS in a substrate ring, the two PMOS in an n-well inside an n-tap ring on VCAS |
| vga_bias | 356.92 × 80.38 µm | 28,687 µm² | the divider with the nulling resistor, the mirror with the amplifier's load, pass device and Miller capacitor, and the reference resistor with the NMOS groups and the replica, in bands, each group in a ring of its own |

The bias row is from the same command on commit 62442f9, which draws the Miller capacitor and
the nulling resistor. The tail row is from the same command on commit acab099, in which the tap
rail's implant encloses the rail's ends and so reaches past the tail's pitch on both sides. The
other cells' figures did not change in those runs.

Signoff's DRC on sky130A runs the kit's sky130A_mr.drc deck and Magic's full rules. Neither
holds diffusion and tap to their implant's enclosure away from a butted edge (n/psdm.5a and
n/psdm.5b in the kit's other KLayout deck, sky130A.lydrc, which signoff does not run). The tests
therefore hold every drawn sky130A cell to it with `readback.short_implant_enclosures`, at the
committed sizes, and the tail, the unit and the tail array also at the other sizings that the
layout tests draw. That check measures the enclosure across each edge, so an implant notched at
a diffusion's corner is not found, which is a listed miss of the tests.

The unit on ihp-sg13g2 keeps its earlier drawing in one row (29.72 × 14.21 µm), because the
column floorplan uses sky130A's local interconnect. The two arrays are drawn on sky130A only.

The stage was first drawn as one array of 42 whole units, whose outputs extracted at 50.3 fF a
side on the pole, twice the allowance that sizing then carried. That array was removed for the
split into a core block and a tail array (the design review, rows L6, W6 and W7).

### Core block

![The core block on sky130A](pictures/vga_core_array_sky130.png)

The block holds the cores of all six cells in two mirrored halves about one output channel, in
which OUTP and OUTN run side by side on first metal, 1 µm apart, each line serving the devices
of its own half. Each half-unit stands in a column of its own, its pair, dump-cascode and
load-cascode fingers one above another, and the compensation devices stand in short groups along
the line with their gates on it. Two units of a cell share one output drain, one supply drain
and one common source, so each output touches 24 drain stripes. The cells' columns are mirrored
about the row's middle, so that every cell's pair centroid lies at the centre, or within
0.16 µm of it for the two cells of three units, and a diffusion break separates the cells. The
drain straps stop at the output end and the source contacts sit at the other, so no drain metal
runs beside source metal. The gate lines run on third metal beyond the dump rows, never in the
channel, and OUTP and OUTN keep 1 µm from every other conductor along it. A tap strip lies
between the pairs and the dump row of each half. CS0 to CS5, the inputs, VDD and five gate lines
leave on the left edge, the other gate lines on the right.

The plan drew each side's load cascodes as one row of 42 fingers on shared sources. Such a row
extracted at 11.58 fF a side, but it does not match the schematic in LVS, because each core
instance with m = N keeps its own pair drains in each of its N copies (the design review, row
W7). The unit columns keep one drain node a unit, as the schematic has it.

The outputs' extracted load, from `vastra report wiring vga-core-array --kit sky130A` on the same
run, lies under the specification's 20 fF and under sizing's allowance, which also carries a
planned 20 µm trunk to the load resistors.

| output | to everything else | to the other output | load on the pole | allowance of sizing | limit |
|---|---|---|---|---|---|
| OUTP | 14.44 fF | 1.38 fF | 15.82 fF | 19.47 fF | 20 fF |
| OUTN | 14.44 fF | 1.38 fF | 15.82 fF | 19.47 fF | 20 fF |

Of each output's 14.44 fF, 6.84 fF is to the substrate and most of the rest to the load-gate
lines. The drawn figures of a side are a line run of 30.64 µm and 24 drain straps of 49.68 µm in
all, at the line's 144 aF/µm on the pole, and 0.101 fF of each unit's own wiring, the
compensation gates' poly and heads most of it (doc/studies/core_wiring.py).

### Tail array

![The tail array on sky130A](pictures/vga_tail_array_sky130.png)

The 42 tails stand in six rows of seven, each row ending in dummy strips, with a dummy row above
and below. The array chooses its rows and columns from the tail's pitch, as the most compact
arrangement near 80 µm wide that keeps every cell's centroid within half a tail pitch of the
centre. Each tail's drain drops to its cell's third-metal line in its row, the rows' lines of a
cell join on a fourth-metal spine, and the six spines end in the pins CS0 to CS5 in the middle of
the top edge, which faces the core block. VTAIL runs on second metal along each row to its own
pin, and VSS is the ring. Every finger lies within 15 µm of a contacted tap.

Each line and spine is as wide as its drop needs, at the largest unit current that sizing may
choose, (4 mA less the 0.4 mA margin) over 47 unit currents, 76.6 µA. The drops count the metal
only, not the vias.

| line | line width | spine width | drop at 76.6 µA a tail | drop at 64.9 µA (ff) |
|---|---|---|---|---|
| CS0 | 0.46 µm | 1.49 µm | 1.99 mV | 1.69 mV |
| CS1 | 0.38 µm | 0.38 µm | 1.02 mV | 0.86 mV |
| CS2 | 0.38 µm | 0.38 µm | 1.06 mV | 0.90 mV |
| CS3 | 0.38 µm | 0.38 µm | 1.19 mV | 1.01 mV |
| CS4 | 0.38 µm | 0.38 µm | 1.17 mV | 0.99 mV |
| CS5 | 0.38 µm | 0.38 µm | 1.19 mV | 1.01 mV |

### Tail and unit

![The tail on sky130A](pictures/vga_tail_sky130.png)

The tail alone is the tail array's tail with its dummy gates and a tap rail. The unit is the
replica of the bias: a core and a tail in columns, its tail between the tail array's edge
strips, so that the replica's tail sees the diffusion and poly neighbours of the array's edge
tails.

![The unit on sky130A](pictures/vga_unit_sky130.png)

### Bias

![The bias on sky130A](pictures/vga_bias_sky130.png)

The bias is long because of its resistors and its mirror. The reference resistor (262 µm) and
the two divider legs (300 and 320 µm) are straight strips, because a resistor folded into legs
simulates with one head resistance a leg, 3 to 4% above the schematic's single device, which
by estimate would raise VCAS by about 50 mV. The divider's legs lie side by side with a dummy
strip on each side. The mirror's four copies of 64 fingers share four rows in the order
ABCDDCBA, with a dummy finger at each row end, so their centroids coincide. The amplifier's
input pair and tail are drawn ABBA and its load interleaved. The replica is the unit cell as
drawn, with dummy columns beside its core rows.

The Miller capacitor is a MIM capacitor of 30 × 30 µm, drawn by the project's primitive from the
kit's capm rules. It stands right of the load, between the channel below the mirror and the
upper VDD line, where no channel needs the room. Third metal of every other net keeps the
bottom-plate spacing of rule capm.2b from it. The nulling resistor is a straight strip like the
other resistors, for the same reason, and lies on its side right of the divider with a dummy
strip on each side. ZERO, a high-impedance node, rises from the resistor's left head straight to
the top plate on fourth metal, about 6 µm in all. PASSGATE runs from the right head up beside
the capacitor to its channel line, and VCAS reaches the bottom plate from the channel below. The
resistor's length widens the bias by 5 µm.

After extraction the bias bench moved as follows (`vastra verify vga-bias --kit sky130A
--corners tt,ss_rlow,ff_rhigh` in `make verify` of a CI run on commit 111489a, at the sizes of
commit f65f35a).

| corner | VCAS | tail line | replica's node |
|---|---|---|---|
| tt | 0.00 mV | −0.33 mV | −0.44 mV |
| ss_rlow | +0.02 mV | −0.30 mV | +2.94 mV |
| ff_rhigh | +0.02 mV | −1.05 mV | −6.00 mV |

The same command printed the same figures on commit 62442f9, with the Miller capacitor and the
nulling resistor drawn, which carry no current at the operating point.

The code-change and loop benches also ran on the stage's schematic with the extracted bias in
place of its schematic (doc/studies/extracted_bias.py on commit 0da2bae). The step row holds in
transient. The VCAS loop keeps at least 84° of phase margin, up to 4° below the schematic's at
the same corner, and the tail loop's margin is 17 to 33°, against 9.8 to 29.1° on the schematic.

| corner | worst window | VCAS loop phase margin | tail loop phase margin |
|---|---|---|---|
| tt | −0.022 dB | 84.4° | 18.7° |
| ss | −0.041 dB | 90.4° | 22.7° |
| ss_rlow | +0.011 dB | 91.4° | 33.2° |
| ff | +0.017 dB | 84.3° | 17.4° |
| ff_rhigh | −0.032 dB | 89.4° | 17.3° |

The replica's current cannot be read on the schematic through signoff, because a bench that
names the unit beside the bias fails in ngspice. The pending list holds that item, and the
replica's node stands in for it, because the replica's current is the mirror copy's, which
moves only with that node.
