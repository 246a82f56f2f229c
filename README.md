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
| `vitos cell switch --w 0.42 --half-dummy [--type n\|p]` | switch of two fingers with a one-finger dummy on the held node |
| `vitos cell diffpair --w 1.0 --l 0.5 --fingers 4 --pattern ABBA --dummies 1 [--type n\|p]` | pair with one device instance per finger, dummies at both ends |
| `vitos cell guardring --around CELL --type p\|n` | closed tap ring around a cell that was already generated |

Output goes to `build/cells/NAME/` (.tcl, .mag, .gds, .spice). Bad parameters stop with a one-line message and exit status 2, and nothing is written. When Magic is missing or fails, the command also stops with exit status 2, and a failed run leaves Magic's log at `build/cells/NAME.magic.log`, which the message names.

The three cells are drawn, wired and labelled, are clean in DRC, LVS and extraction, and meet their rows after extraction. The mirror and cappair cells are not built yet, so their rows are open items. `signoff/pending` lists each one.

## CI

`.ci/run` installs the Python packages into a virtual environment, builds the cells, runs the tests, runs `signoff run signoff/primitives.toml` and prints the open items. Measured with `.ci/run` on a clean clone, with an empty HOME and two cores (`taskset -c 0,1` on an 8-core machine): install 8 s, build 2 s, tests 22 s, primitives sign-off with its two faults 14 s, 46 s in all.
