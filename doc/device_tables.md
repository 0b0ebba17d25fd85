# Device tables

A device table holds one kit device at one channel length and one corner of the kit's limits
file, over a grid of VGS, VDS and VBS. Sizing reads the fine stage's devices from these tables.

    vastra lut --kit ihp-sg13g2 --device sg13_lv_nmos --l 0.13

builds the table at every corner of the kit's limits file, `signoff/vga_fine_sg13g2.limits.toml`,
and prints one `wrote build/lut/sg13g2/sg13_lv_nmos_l0.13_CORNER.npz` line for each table as it
is done. The tables run at once, one ngspice a core: a pool of as many workers as the machine has
cores, or `--jobs N`. `--corner tt` builds the one corner, which is how `make tables` calls it for
every table that the fine stage uses, with make's own jobs.

`--device` takes the kit's full name or the short name of the kit's xschem symbol: on sky130A
`nfet_01v8` and `pfet_01v8` stand for `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8`, and
the table is written under the full name. The short names are listed with the kit's devices in
`src/vastra/kits.py`.

The command checks the kit, device, length and corner before it builds anything, so a name that
the kit lacks stops it with `vastra: ...` on stderr and status 2, and writes nothing. A table is
written under a temporary name and moved into place when whole, so a table that fails leaves no
new `.npz`; one built by an earlier run stays as it was. The other tables still finish; the
command then names each failed table on stderr and exits with status 2.

## How a table is made

One batch ngspice with one thread runs in `build/lut/KIT/run/TABLE/`. The deck holds three
copies of the device at every VGS of the grid. One copy is driven in AC at the gate, one at the
drain and one at the bulk. The sweep steps VDS and VBS with `alter` and runs one AC analysis at
10 MHz at each step, so every bias point gets the terminal admittances of all three copies.

The device is drawn as the project's schematics draw it. On sky130A the instance carries the
drain and source area, perimeter and squares of the kit's xschem symbol, as expressions in W and
nf. On ihp-sg13g2 the kit's subcircuit computes them from w and ng.

On sky130A the deck loads only the corner's parameter files and the FET models of the kit's
library, because the whole library takes about 7 s to load. The tests compare the table with the
full library at three bias points.

## Contents

Capacitances and conductances come from the AC currents at the terminals, not from the model's
operating-point listing. That listing leaves out the overlap capacitance, and on sky130A it gives
gm and gds behind the series resistance. The drain current and VDSAT are the model's own
operating-point values, read from the same analysis.

| column | unit | meaning |
|---|---|---|
| id | A | drain current, positive for either polarity |
| gm, gds, gmb | S | real part of the drain current's response to gate, drain and bulk |
| vdsat | V | saturation voltage (vdsat on sky130A, vdss of PSP on ihp-sg13g2) |
| cgg | F | gate capacitance with the other three terminals at AC ground |
| cgd, cgb | F | the gate charge's response to the drain and to the bulk |
| cgs | F | cgg less cgd and cgb |
| cdd | F | drain capacitance with the other three terminals at AC ground |
| cdg, cdb | F | the drain charge's response to the gate and to the bulk |
| cbb | F | bulk capacitance with the other three terminals at AC ground |
| cbg, cbd | F | the bulk charge's response to the gate and to the drain |
| gm_id | 1/V | gm/ID, empty where ID is not positive |
| id_w | A/um | ID per um of width |
| ft | Hz | gm/(2π·cgg) |
| gain | 1 | gm/gds |

The conductances and capacitances are the admittance matrix of gate, drain and bulk with the
source as reference, so a circuit with the source off ground, such as a cascode, can be solved
from the table. A transcapacitance cxy is minus the imaginary part of the current into x per
volt on y, divided by the angular frequency.

Each column is an array over (VGS, VDS, VBS). `cdd_off` is the drain capacitance with the gate
at the source, over (VDS, VBS), which the step-error model uses for a load cascode that is
switched off.

Voltages are magnitudes in the device's own sense, so a PMOS table at VGS = 0.9 V holds the
device at a gate 0.9 V below its source. VBS is zero or negative (reverse bias).

| axis | sky130A | ihp-sg13g2 |
|---|---|---|
| VGS | −0.7 to 1.95 V in 50 mV steps | −0.7 to 1.35 V in 50 mV steps |
| VDS | 0 to 0.2 V in 50 mV steps, 0.3, 0.45, 0.6 and 0.8 V, 0.2 V steps to 1.8 V, and 1.95 V | the same steps to 1.2 V, and 1.35 V |
| VBS | 0 to −1.95 V in 7 steps | 0 to −1.35 V in 6 steps |
| points | 5,670 | 3,024 |

The grid reaches the highest supply of the kit's corners in VGS, VDS and VBS, so that the
compensation device, with its gate on the output and its source and drain on a line at VCAS,
can be read from the same table. It reaches −0.7 V in VGS because a load cascode that is switched
off has its gate at ground and its source at the pair's drain, up to about 0.65 V higher.

## Header and reader

The header names the kit, device, polarity, length, width and fingers, corner, process,
temperature, supply, the model statements and the ngspice version. Tables are built at a width
of 1 µm in one finger unless `--w` and `--nf` say otherwise.

`vastra.lut.read_table` refuses a table of another kit, device, length or corner, a table of
another format, and a file that is cut short or lacks a column. `Table.at` interpolates a column
linearly between grid points and refuses a bias point outside the grid.
