# vitos

vitos is a Python 3.11 library of SKY130 layout primitives (diffpair, mirror, cappair, switch, guardring) and the block built from them, `oos_comparator`, the clocked offset-cancelled discriminator of a binary pixel. Every cell is Python that writes Magic Tcl calling the PDK's own device generators, and the same Python writes the cell's SPICE netlist apart from the layout code. Benches are Jinja2 templates that render plain ngspice decks.

The signed-off comparator is a one-stage design with its schematic, layout and benches on the extracted netlist, and it misses its decision-time and offset rows. Its two-stage successor, with two low-gain stages and gated tails ahead of the latch, is sized on the schematic with the wiring budget added. `doc/comparator_study.rst` gives that study, its five attempts and the chosen point. Its two stages and its latch are drawn as the preamp, preamp2 and latch cells. The study shows that the whole block, in the row style of the one-stage layout, needs at least 431 um2 against the 300 um2 of the area row, and that even the smallest attempt's drawn parts carry half as much diffusion again as the whole one-stage block. The specification lets decision time and offset stay open during the redesign but not area, so the one-stage block stays the signed-off one until a two-stage layout fits 300 um2.

## Set-up

The project runs on a machine with Magic 8.3, ngspice, KLayout, netgen and the sky130A PDK under `$PDK_ROOT`.

Build the cells and the comparator's schematic and layout, and sign both off:

    pip install -e ".[test]" && make signoff

`make signoff-comparator` runs the comparator's sign-off alone. `vitos signoff oos_comparator` only names these commands and exits with status 2, since vitos does not wrap the sign-off. It takes about 4.5 minutes on 8 cores, most of it in the 40 offset samples at each corner.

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
| `vitos cell mirror --ratio 1:4 --l 1.0 --centroid [--type n\|p]` | mirror of whole units in one row, a dummy at each end, inside a p guard ring |
| `vitos cell cappair --c 50f --centroid --shield` | two cap_mim_m3_1 capacitors in square units, optionally under a VSS metal5 shield |
| `vitos cell preamp [--ibias 8u]` | A1 of the two-stage comparator: tail units, bias gate, PMOS input pair and NMOS loads |
| `vitos cell preamp --stage 2 [--ibias 8u]` | A2 of the two-stage comparator in the same floorplan, written as preamp2 |
| `vitos cell latch` | the two-stage comparator's StrongARM latch with its output inverters and the reset switches S5 and S6 |
| `vitos cell guardring --around CELL --type p\|n` | closed tap ring around a switch, pair, preamp or latch that was already generated |

Each command accepts these values and refuses any other with a one-line message and exit status 2:

| parameter | accepted |
|---|---|
| `--w` | 0.42 to 10 um, in steps of 0.01 um |
| `--l` (diffpair) | 0.15 to 4 um, in steps of 0.01 um; the switch's length is 0.15 um |
| `--fingers` | 2 to 16, a multiple of 4 for ABBA and of 2 for ABAB |
| `--dummies` | 0 to 2 at each end |
| `--ratio` (mirror) | reference to output units such as 1:4 or 2:3, at most 16 units in the row |
| `--c` (cappair) | 20f to 400f on each side, in whole fF |
| `--ibias` (preamp) | 1u to 16u in steps of 1u, A1's tail current with one tail unit (w 1.0, l 0.5 um) for each 1 uA |
| `--stage` (preamp) | 1 for A1 (the default) or 2 for A2 |
| `--type` | n or p; a p cell sits in one n-well of its own, tied to B |
| `--around` | a switch, pair, preamp or latch under the build folder, not a cell that already has a ring; a preamp or latch takes only a p ring |

A centroid mirror spreads its reference units evenly about the middle of the row (1:4 is drawn OOROO), and when both counts are odd it doubles them, so 1:1 is drawn ORRO. Each reference unit joins its drain to its own gate contact. The p ring around a PMOS mirror sits on the substrate and adds port VSS. The capacitor pair's unit is square and sized from the kit's capacitance model, 2.0 fF/um2 on the drawn side grown by 0.15 um. Each side is split into 2 to 8 units in columns (ABBA with `--centroid`, AABB without), and the top plate comes first in the netlist. `--shield` covers the capacitors with a metal5 plane at least 1 um past every capm edge.

A p ring around NMOS devices and an n ring around PMOS devices sit on the cell's own bulk and join port B. The other two pairings add a port, VSS for a p ring and VDD for an n ring. A cell with both device types and ports VDD and VSS, such as the preamp, takes a p ring on the substrate, which joins its VSS; an n ring around it is refused. Every pair and switch has a tap strip under its whole row, so no diffusion is farther from a tap than LU.2 allows. The kit rules that the generators draw to are named once, in `src/vitos/cells/rules.py`.

The preamp is A1 of the two-stage comparator exactly as `src/vitos/blocks/two_stage.py` writes it at the sizes that the current floorplan draws (`two_stage_layout.SIZES`), with ports VDD VSS VBP BIAS_EN_B CN REF PO NO, and other tail currents write a variant such as `preamp_i4p0u`. Its lower row holds the tail units, with a dummy unit at each end, and the bias gate in an n ring on VDD, and the input pair in an n ring and n-well of its own on TAIL1. The upper row holds the diode and cross-coupled loads in a p ring on VSS, mirrored about the pair's axis. PO and NO run on metal2 in the channels between and above the rows with a VSS track between them where they run side by side, and rise on metal3 from one channel to the other. The VSS track reaches equally far on both sides of the axis, and the output below in the upper channel carries the same uprights as the one above it. The pair's output drains face each other across the gaps between its islands, so their metal1 stops 0.4 um in from the channel and li carries the rest of each column. In the extracted netlist of `signoff run signoff/primitives.toml` at 8 uA, PO and NO carry 7.01 and 6.96 fF (P2 and N2 in preamp2 5.86 and 5.78 fF), within the wiring budget's 0.1 fF between A and B, while 1.65 fF between PO and NO (1.24 fF between P2 and N2) is over its 0.5 fF. At 8 uA the cell measures 29.50 by 6.95 um (204.9 um2). All 16 accepted values of `--ibias` passed signoff's drc and lvs in a one-off run outside CI, and CI checks the 8 uA cell.

With `--stage 2` the same generator draws A2 as the cell preamp2, with ports VDD VSS VBP BIAS_EN_B X Y P2 N2 and TAIL2 in place of TAIL1. `--ibias` is still A1's tail current, and A2 takes three quarters of its units, rounded and at least one, so a block built at one value uses both cells (preamp2 at 8 uA has 6 units, `preamp2_i1p0u` has 1). Its pair is w 2.0, l 0.3 um with four fingers, ABBA with a dummy at each end. P2 and N2 keep a VSS track between them and rise as mirror images about the axis, as PO and NO do. At 8 uA preamp2 measures 25.80 by 6.95 um, and `signoff run signoff/primitives.toml --only drc,lvs` gives its area as 179.18 um2. All 16 values of `--ibias` for preamp2, and the p rings around both stages at 1 uA and 16 uA, passed drc and lvs in a one-off run of signoff on a scratch configuration outside CI.

The latch cell holds the two-stage comparator's output part at its default sizes, with ports VDD VSS LP LN VCML AZ2 AZ2_B LATCH OUT OUT_B: the StrongARM latch with its pair of w 1.0, l 1.0 um and four fingers a side, the output inverters, and S5 and S6 on LP and LN. Its NMOS and PMOS rows are mirror images about the latch's tail switch, with LP and LN, A and B, P and Q, and OUT and OUT_B on mirrored tracks. It measures 23.74 by 7.55 um, 179.1 um2 in a one-off run of signoff's drc and lvs on a scratch configuration.

Output goes to `build/cells/NAME/` (.tcl, .mag, .gds, .spice), and nothing is written when a command stops. When Magic is missing or fails, the command also stops with exit status 2, and a failed run leaves Magic's log at `build/cells/NAME.magic.log`, which the message names.

`signoff/primitives.toml` lists 56 cells. These are both types of pair at the smallest and largest accepted sizes and at three sizes between, and both types of switch at w 0.42, 1.0 and 10 um with and without the dummy. It also lists both types of mirror at 1:4 (w 1.0, l 1.0), 1:1 (w 0.42, l 0.15), 2:3 and 1:15 (w 10, l 4, not centroid), and capacitor pairs of 20, 50 and 400 fF as well as 50 fF without the centroid or the shield. Eight more are the four pairings of ring type and device type around a pair and a switch, and the last six are the comparator's own sizes that the others leave out: its input pair, loads and latch pair, which its schematic uses, the switch of w 2.0 um that its latch tail was before the layout split it into two switches of w 1.0, and the 25 fF shielded pair that the design study used for storage. Both stages of the two-stage comparator at 8 uA, preamp and preamp2, and its latch, each with its p ring, close the list. Its PMOS cross-coupled pair, w 1.0, l 0.5 um with two fingers a side, is the PMOS pair among the sizes between. `make cells` builds them, and all 56 pass DRC, LVS and extraction. The spec rows measure the NMOS switch at w 0.42 um with its dummy, the NMOS pair at w 1.0, l 0.5 um, the NMOS 1:4 mirror and the shielded 50 fF pair.

## Comparator

    vitos block oos_comparator [--ibias 3u] [--cos 25f]

writes `build/blocks/oos_comparator/` with the schematic (`oos_comparator.spice`, the primitives' subcircuits and the comparator's own) and the layout (`.tcl`, `.mag` and `.gds`), with pins VDD VSS IN VREF1 VREF2 VCML VBP CLAMP CLAMP_B AZ AZ_B SELREF SELREF_B LATCH OUT OUT_B.

In each row cycle the block compares the change of IN after AZ falls with VREF2 - VREF1. A change of IN while CLAMP or AZ is high is cleared by S0 or stored with the offset, so the pixel's signal must reach IN after AZ falls, and every figure here assumes that it arrives at the comparison edge (155 ns into the row cycle).

OUT and OUT_B are read as levels once the latch has resolved, from the strobe-to-output delay after LATCH rises until LATCH falls at the pixel's next row cycle. Near the trip point both can rise above VDD/2 before the latch resolves, so neither may clock a register.

`--ibias` is the tail current, 1u to 4u in steps of 0.5u, one tail unit for each 0.5 uA that the column feeds into its own reference unit. `--cos` is each storage capacitor, 20f to 30f in whole fF. The defaults, 3.0 uA and 25 fF, are the values the design study chose. Other values write a variant such as `oos_comparator_i1p0u_c25f`. A refused value stops with a one-line message and exit status 2 and writes nothing. `make block` builds the signed-off block and the four variants at 1 uA and 4 uA with 20 fF and 30 fF, which the sign-off checks for DRC, LVS and extraction. `doc/comparator_layout.rst` describes the floorplan and its parasitics; `python3 -m vitos.bench.parasitics` prints the wiring on X, Y, CN, PO and NO from the last sign-off's extracted netlist.

The benches (offset, supply, decision, function, recovery) are rendered into `benches/` by `make benches` from `src/vitos/bench/templates` and the cycle table `src/vitos/bench/comparator.toml`. `doc/benches.rst` describes them.

The three noise benches are signoff commands, `python3 -m vitos.bench.noise noise`, `scurve` and `scurve_static`, which render their decks from the same templates into signoff's run folder at run time. `noise` runs `.noise` on a copy of the extracted netlist with CN, X and Y held at their transient values and prints the integrated input noise. The two S-curve benches size seeded `trrandom` sources from it, run 400 clocked cycles and fit the decisions with the maximum-likelihood erf of `src/vitos/bench/scurve.py`, which `python3 -m vitos.bench.scurve decisions.txt` also runs on its own. `doc/noise.rst` is the noise report. `python3 -m vitos.bench.noise_study` repeats the static S-curve at tt over five seeds and three cycle counts, and `--node-noise` compares X - Y at the strobe with `.noise`; both read the run files that the last sign-off left in `build/signoff/oos_comparator/`. `python3 -m vitos.bench.study` prints the one-stage study's tables of operating points, gain and switches at the corners and crossings; `--tradeoff`, `--step-check` and `--local-gain` print its other tables in `doc/`.

## Two-stage study

    python3 -m vitos.bench.study --two-stage [--ibias 8u] [--cos 40f] [--samples 40]

writes the two-stage schematic with `src/vitos/blocks/two_stage.py`, renders the same bench templates from `src/vitos/bench/two_stage.toml`, and runs five design attempts on the budget deck (the schematic with the wiring budget of every probed node) at tt, ss_1v62_85C and ff_1v98_m40C. It then prints the chosen attempt's operating points, saturation margins, gains and time constants, storage, switches, the terms of the offset budget and the halved-tail margin, and an area estimate per row from `src/vitos/blocks/two_stage_area.py`, with the least area of that row style for each attempt. `--skew-check`, `--latch-check`, `--other-rows` and `--density` print the four smaller tables that `doc/comparator_study.rst` includes. `--density` builds each attempt's A1, A2 and latch with Magic under `build/study/density/` and reads their diffusion and cell area from the GDS. `--extracted [PATH]` runs the chosen attempt's decision (with the strobe-to-output delay at ts), supply and offset benches on an extracted netlist of the two-stage block, beside the budget deck. Without PATH it reads `build/extracted/oos_comparator_two_stage.spice`, which `make two-stage-extract` writes, and it stops with status 2 when the file is missing, has other pins or carries no wiring. With two stages, `--ibias` is A1's tail current while BIAS_EN is high (1u to 16u in units of 1 uA, A2's tail three quarters of it) and `--cos` is each of C1 to C4 (20f to 50f). The whole study took 31 minutes with `--workers 7` on an 8-core machine, at 8844e61. The primitives' sign-off draws and checks its two stages and its latch as cells.

## Two-stage floorplan

    make two-stage            # vitos block oos_comparator_two_stage
    make two-stage-extract    # signoff extract, into build/extracted/

`make two-stage` writes the current floorplan attempt of the two-stage block to `build/blocks/oos_comparator_two_stage/`, drawn by `src/vitos/blocks/two_stage_layout.py` at the study's chosen values (8 uA in A1, 40 fF in C1 to C4), with the pins of `two_stage.PORTS` and CN, PO, NO, X, Y, P2, N2, LP and LN labelled in the top cell. It is attempt 5 of five: A1, A2 and the latch stacked 0.3 um apart, the switches in the stages' rows, C1 to C4 over the stages with each bottom plate joined to its stage's output riser, C0 left of the latch, and the nets between the parts on a grid of metal3 and metal4. `--attempt N` draws an earlier one again. `signoff run signoff/oos_comparator_two_stage.toml --only drc,lvs,pex` passes drc, lvs and pex on it and gives its area, 697.5 um2, so it is not the signed-off block, and at the chosen sizes the area row is out of reach. `python3 -m vitos.bench.parasitics --two-stage` prints the extracted wiring of every probed node and of the latch's own nodes beside the wiring budget, `python3 -m vitos.bench.study --two-stage --extracted [--floorplan N]` runs the benches on the extracted netlist, and `doc/comparator_layout.rst`, section Floorplan attempts, keeps each attempt's area, what sets its box, its wiring and its benches. The layout check fails on the floorplan, whose latch has no closed ring, so `make check-layout` leaves it out and `make check-layout-two-stage` runs it.

    vitos block oos_comparator_two_stage [--ibias 8u] [--cos 40f] [--attempt N]

The command takes the study's ranges, `--ibias` from 1u to 16u in A1 in whole uA and `--cos` from 20f to 50f for each of C1 to C4, and other values write a variant such as `oos_comparator_two_stage_i1p0u_c50f`. A value outside them, or any but the defaults with an earlier `--attempt`, stops with a one-line message and exit status 2 and writes nothing. `make two-stage` also draws the four corners, 1 uA and 16 uA with 20 fF and 50 fF, and `signoff/oos_comparator_two_stage.toml` lists them beside the default. Its drawn checks pass on all five, at 697.5 um2 for the default and from 661.3 um2 (1 uA, 20 fF) to 868.8 um2 (16 uA, 50 fF) for the corners, 714.9 um2 at 1 uA and 50 fF. The signed-off block is still the one-stage one, so `vitos block oos_comparator --ibias 1u --cos 50f` is refused with exit status 2 until the two-stage block replaces it.

The block also writes its A1 as a cell of its own, `preamp` or a variant such as `preamp_i1p0u`, under `build/cells/` (or under `--build` when one is given), so that `vitos cell guardring --around preamp --type p` can ring it. It is the cell that `vitos cell preamp` writes, at the floorplan's sizes and without the switches that the floorplan puts into A1's rows. An earlier `--attempt` writes no stage cell, since its A1 has other sizes. When the cells folder already holds the same cell, the block leaves it alone. `make` draws the stage cell first for that reason, because two blocks at one tail current would otherwise write it at the same time.

| row | extracted, worst corner | limit |
|---|---|---|
| offset_sigma | 2.75 mV (tt, 40 samples) | 2 mV, missed |
| offset_every_sample | 9.41 mV (ff_1v98_m40C) | 6 mV, missed |
| supply_current | 3.60 uA (ff_1v98_m40C) | 4 uA |
| decision_time | 31.3 ns (ss_1v62_85C) | 10 ns, missed |
| temporal_noise | 1.08 mV (ss_1v62_85C, 400 cycles) | 1 mV, missed |
| function | 0 errors | 0 |
| recovery | 0.047 mV (ff_1v98_m40C) | 0.5 mV |
| area | 297.2 um2 | 300 um2 |

These come from `signoff run signoff/oos_comparator.toml`, which runs every bench on the extracted netlist. The static S-curve and `.noise` agree within the goal (0.957, worst corners of each), and the stretch rows static_noise and integrated_noise print 0.73 to 1.14 mV and 0.79 to 1.20 mV. The one-stage block fails the kickback stretch row, since the strobe kicks CN by far more than 0.5 mV (design review R21). No kickback bench is built yet. Every open item is in `signoff/pending`.

## Layout check

`make check-layout` reads every built GDS with KLayout (`python -m vitos.layoutcheck GDS...`) and applies the rules that a cell's name selects:

| cells | rule |
|---|---|
| `guardring_*`, `mirror_*` | one closed tap ring with every gate of the cell inside it |
| `diffpair_*_dN` with N of 1 or more, `mirror_*` | every row of gates has N dummies (one for a mirror) at each end, each with its gate and both diffusions on a net that reaches a tap |
| `cappair_*_sh` | metal5 covers every capm grown by 1 um on each side |
| `oos_comparator_two_stage` and its `_iNpNu_cNf` variants | every gate of both stages' input pairs, loads and tail units and of the latch pair and the latch's PMOS pair inside a closed tap ring; both ends of both input pairs, both tail rows, the latch pair and the latch's PMOS pair are dummies tied to a tap; C1 to C4 under metal5 with the 1 um margin, equal in their pairs, and C0, the largest, clear of it, with the sizes taken from `two_stage_layout.SIZES` |
| other `oos_comparator*` | every gate of the input pair, the loads and the tail inside a closed tap ring; both ends of the input pair, both loads, the latch pair and the latch's PMOS pair are dummies tied to a tap; exactly two equal capacitors under metal5, each with the 1 um margin |
| `preamp`, `preamp2` and their `_iNpNu` variants, bare or in a `guardring_*` | every gate of the input pair, the diode load, the cross-coupled load and the tail units inside a closed tap ring; both ends of the input pair and of both loads are dummies tied to a tap, with the sizes taken from `two_stage_layout.SIZES` |
| `latch`, bare or in a `guardring_*` | both ends of the latch pair and of the latch's PMOS pair are dummies tied to a tap |

It prints one line for each finding with its place in the cell's own um, and exits 1 when there is any. A missing, unreadable or garbled GDS exits 2. The fault `removed_guard_ring` in `signoff/primitives.toml` leaves the ring out of every mirror, and the one in `signoff/oos_comparator.toml` leaves the input pair's ring out of the comparator (`make check-layout-block`); this check must report both.

## CI

`.ci/run` installs the Python packages into a virtual environment, builds the cells, the comparator's schematic and layout and the two-stage floorplan with its four corner variants, runs the layout check and the tests, runs `signoff run` on `signoff/primitives.toml`, the drawn checks of `signoff/oos_comparator_two_stage.toml` and `signoff run` on `signoff/oos_comparator.toml`, and prints `signoff/pending` with its list of parts not built yet. Measured with `.ci/run` on a clean clone at 21afc4f, with `shared/` beside it, an empty HOME, `env -i` with PATH, PDK_ROOT and PDK only, and two cores (`taskset -c 2,3` on an 8-core machine at 2.0 GHz, while the other cores were idle):

| step | time |
|---|---|
| install | 26 s |
| build (56 cells, the comparator, four variants, the two-stage floorplan and its four variants) | 34 s |
| layout check | 1 s |
| tests (673 passed, 11 listed misses) | 13 min 50 s |
| primitives sign-off with its three faults | 2 min 41 s |
| two-stage floorplan: drc, lvs and pex on five cells | 14 s |
| comparator sign-off: drawn checks | about 20 s |
| comparator sign-off: spec on the extracted netlist, with the three noise benches | 33 min 15 s |
| comparator sign-off: its four faults | 40 min 56 s |
| all | 91 min 59 s |

That is over the 60 minutes that CI is meant to take on two cores, on this host. The run at f6d01f0 took 88 min 13 s here, and CI passed that landing's successor in 3049 s, so this host runs about 1.7 times slower than CI, and the same ratio puts this landing near 53 minutes there. The noise benches add about 9 minutes to the spec here: each S-curve of 400 cycles takes about 3 minutes at each corner, and `.noise` about 10 s. Signoff runs each fault's samples one at a time, so the opened-storage fault's 120 offset samples are the longest step. If CI passes 60 minutes, the S-curve cycle count and then the bisection steps are the first to trim; at 8 steps the bisection resolves 0.16 mV, so a trip point 0.1 mV inside the window edge would be reported as the edge, which `test_bisection_finds_a_trip_point_inside_the_window[19.9]` checks.

The two-stage tests (`tests/test_two_stage.py`) take about 4.5 minutes of the test step, most of it the offset bench and the latch alone on 12 seeds.
