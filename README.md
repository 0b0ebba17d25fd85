# Vastra

Vastra sizes, draws and signs off the RF variable-gain stages of a direct-conversion transmitter
on two open kits, sky130A and ihp-sg13g2. The first block is the fine stage of the RF VGA, a bank
of six current-steering cells built from one unit cell. The unit cell `vga_unit` is drawn and
signed off on both kits at present, and the project checks that its two netlists are one
topology. The rest of the stage and the later blocks are listed in `signoff/pending`.

## Use

Install the package, build every device table, netlist and layout, and run the sign-off of
every configuration:

    make install all signoff

Build the device tables alone, one ngspice a core (doc/device_tables.md describes them):

    make tables

Run the tests:

    make test

Check that the two kits' netlists of each cell are one topology (devices by role, their
connections and the ports):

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
| `src/vastra/` | the command, the kit table, the device tables, the layout generators and the topology check |
| `cells/KIT/` | xschem schematics and the committed `.param` files of sizes |
| `signoff/` | sign-off configurations, copies of the locked limits, and the pending list |
| `doc/` | the design review table, CI timing and studies |
| `tests/` | unit tests, with their inputs in `tests/cases/` |

`build/` holds every table, netlist, GDS and report and is never committed.
