# Vastra

Vastra sizes, draws and signs off the RF variable-gain stages of a direct-conversion transmitter
on two open kits, sky130A and ihp-sg13g2. The first block is the fine stage of the RF VGA, a bank
of six current-steering cells built from one unit cell. The unit cell `vga_unit` is drawn and
signed off on both kits at present. The whole stage `vga_fine` is drawn in xschem on both kits
(doc/vga_fine.md) and judged on its schematic by the op bench. The project checks that the two
kits' netlists of each cell are one topology. The rest of the stage and the later blocks are
listed in `signoff/pending`.

## Use

Install the package, build every device table, size the fine stage, build every netlist and
layout, and run the sign-off of every configuration:

    make install all signoff

Build the device tables alone, one ngspice a core (doc/device_tables.md describes them):

    make tables

Size the fine stage on both kits from the tables (doc/sizing.md describes the model):

    make size

Sizing writes into build/KIT/. The copies in cells/KIT/ are what the schematics, layouts and
benches include, and sign-off fails while they differ from the fresh build, so copy the new
files there after a change that moves the sizes.

Run the fine stage's op and ac benches on the schematic at tt and ss through signoff, and compare
them with sizing's prediction within the tolerances of specs/vga_fine.toml:

    make verify

Run more mismatch samples than CI does, for one kit and seed:

    make mc KIT=sg13g2 SEED=7 RUNS=300

Run the tests:

    make test

Check that no cell holds an ideal or controlled source, and that the two kits' netlists of each
cell are one topology (devices by role, their connections, multipliers and the ports):

    make check

## Tools

The project needs these tools on the PATH, with the kits under `$PDK_ROOT`:

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification's benches |
| xschem | schematics and their netlists |
| Magic, Netgen, KLayout | run by `signoff` for DRC, LVS and extraction |
| ngspice | simulation |
| Python 3.11 with the `klayout` module | the `vastra` package and its layouts |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
every failing item is on the pending list, which CI prints at the end of each run.

## Layout of the repository

| folder | holds |
|---|---|
| `src/vastra/` | the command, the kit table, the device tables, sizing, the layout generators and the topology check |
| `cells/KIT/` | xschem schematics and the committed copies of the sizes and the bias include |
| `specs/` | what each block's design adds to its specification |
| `signoff/` | sign-off configurations, copies of the locked limits, and the pending list |
| `doc/` | the stage's description, the design review, sizing, device tables, CI timing and studies |
| `benches/` | the ngspice benches that signoff runs on each configuration |
| `tests/` | unit tests, with their inputs in `tests/cases/` |

`build/` holds every table, netlist, GDS and report and is never committed.
