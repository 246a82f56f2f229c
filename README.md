# vitos

vitos is a Python 3.11 library of SKY130 layout primitives (diffpair, mirror, cappair, switch, guardring) and the block built from them, `oos_comparator`, the clocked offset-cancelled discriminator of a binary pixel. Every cell is Python that writes Magic Tcl calling the PDK's own device generators, and the same Python writes the cell's SPICE netlist apart from the layout code. Benches are Jinja2 templates that render plain ngspice decks.

## Set-up

The project runs on a machine with Magic 8.3, ngspice, KLayout, netgen and the sky130A PDK under `$PDK_ROOT`.

Build the cells and sign them off:

    pip install -e ".[test]" && make signoff

Run the tests:

    make test

The tests need Magic, ngspice and the sky130A models, and a test fails with the missing tool's name when one of them is absent.

## Sign-off

The project needs the `signoff` command. A design is signed off only when the last line of `signoff run` reads SIGNOFF PASS. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, each row with its reason. The limits in `signoff/*.limits.toml` are the specification's and are copied unchanged.

## Cells

| command | cell |
|---|---|
| `vitos cell switch --w 0.42 --half-dummy [--type n\|p]` | switch of two fingers, with a one-finger dummy on the held node between them |
| `vitos cell diffpair --w 1.0 --l 0.5 --fingers 4 --pattern ABBA --dummies 1 [--type n\|p]` | pair with one device instance per finger, dummies at both ends |
| `vitos cell guardring --around CELL --type p\|n` | closed tap ring around a switch or pair that was already generated |

Each command accepts these values and refuses any other with a one-line message and exit status 2:

| parameter | accepted |
|---|---|
| `--w` | 0.42 to 10 um, in steps of 0.01 um |
| `--l` (diffpair) | 0.15 to 4 um, in steps of 0.01 um; the switch's length is 0.15 um |
| `--fingers` | 2 to 16, a multiple of 4 for ABBA and of 2 for ABAB |
| `--dummies` | 0 to 2 at each end |
| `--type` | n or p; a p cell sits in one n-well of its own, tied to B |
| `--around` | a switch or pair under the build folder, not a cell that already has a ring |

A p ring around NMOS devices and an n ring around PMOS devices sit on the cell's own bulk and join port B. The other two pairings add a port, VSS for a p ring and VDD for an n ring. Every pair and switch has a tap strip under its whole row, so no diffusion is farther from a tap than LU.2 allows. The kit rules that the generators draw to are named once, in `src/vitos/cells/rules.py`.

Output goes to `build/cells/NAME/` (.tcl, .mag, .gds, .spice), and nothing is written when a command stops. When Magic is missing or fails, the command also stops with exit status 2, and a failed run leaves Magic's log at `build/cells/NAME.magic.log`, which the message names.

`signoff/primitives.toml` lists 30 cells: both types of pair at the smallest and largest accepted sizes and at three sizes between, both types of switch at w 0.42, 1.0 and 10 um with and without the dummy, and the four pairings of ring type and device type around a pair and a switch. `make cells` builds them, and all 30 pass DRC, LVS and extraction. The spec rows measure the NMOS switch at w 0.42 um with its dummy and the NMOS pair at w 1.0, l 0.5 um. The mirror and cappair cells are not built yet, so their rows are open items. `signoff/pending` lists each one.

## CI

`.ci/run` installs the Python packages into a virtual environment, builds the cells, runs the tests, runs `signoff run signoff/primitives.toml` and prints the open items. Measured with `.ci/run` on a clean clone, with an empty HOME and two cores (`taskset -c 0,1` on an 8-core machine): install 8 s, build 5 s, tests 27 s, primitives sign-off with its two faults 35 s, 75 s in all.
