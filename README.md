# AXMEL

AXMEL builds MOS current-mode logic (MCML) cells for IHP SG13G2 at 1.2 V, and later the PRBS7 loopback test chip that proves them in silicon. Every cell is a differential slice of one fixed height, drawn with gdsfactory from the kit's SG13_dev PCells, and comes with a hand-written CDL schematic, a Verilog model and a LEF abstract. The latches and the flip-flop also have Liberty at the typ, slow and fast corners in lib/, and specify delays in their Verilog models. The slice template is described in doc/template.rst, the circuits with their operating margins in doc/circuits.rst, and the characterisation in doc/characterisation.rst.

The library holds these cells so far.

| Cell | Function | Ports | Size |
| --- | --- | --- | --- |
| mcml_latch | D latch, transparent while CK is high | D DB CK CKB, Q QB, VBN, VDD VSS | 9.60 x 15.12 um, one slice |
| mcml_latch_split | as mcml_latch, with separate sample and hold tails | D DB CK CKB, Q QB, VBN, VDD VSS | 9.60 x 15.12 um, one slice |
| mcml_latch_fbclk | as mcml_latch, with a cross-coupled feedback pair at the clock switches | D DB CK CKB, Q QB, VBN, VDD VSS | 9.60 x 15.12 um, one slice |
| mcml_msff | flip-flop on the rising edge of CK, two mcml_latch_fbclk, master output on M MB | D DB CK CKB, Q QB, M MB, VBN, VDD VSS | 19.20 x 15.12 um, two slices |
| cml_tap | substrate and NWell ties, VDD and VSS via stacks up to Metal5 | VDD VSS | 2.40 x 15.12 um, a quarter slice |
| mcml_array | abutment array: every latch kind and mcml_msff in four rows between taps, odd rows mirrored | D0 DB0 CK0 CKB0 D1 DB1 CK1 CKB1, Q0 QB0 to Q6 QB6, M4 MB4, VBN, VDD VSS | 24.00 x 60.48 um |

mcml_block is the test-structure row of the chip: a divide-by-two of each latch kind and mcml_msff in toggle, placed by axmel in two rows between taps and routed by OpenROAD. It is signoff's routed block, so every cell it holds is judged in DRC and LVS as routed (doc/block.rst).

Everything the specification asks for that is not built yet is listed in signoff/pending.

## Tools you need

- `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.
- KLayout, Magic, Netgen, ngspice, Icarus Verilog and OpenROAD on the PATH, and the IHP SG13G2 kit under `$PDK_ROOT` (ihp-sg13g2).
- OpenROAD-flow-scripts' flow folder in `$FLOW_HOME`, for the ihp-sg13g2 platform's technology LEF and stream layer map, which the block's flow reads where they lie.
- Python 3.12. The Makefile builds the venv in .venv with uv, which it installs first into build/tools. It installs gdsfactory 9.51 with its dependencies, then ihp-gdsfactory 2.0.1 alone with --no-deps, because axmel reads only ihp-gdsfactory's layer table and never imports it.

## Set-up and use

You need two commands on a fresh machine.

    make core     # the venv, then `axmel build core`
    make block    # the venv, then `axmel build block`: every cell and the routed mcml_block
    make lib      # the cells, `axmel lib`, a copy of build/lib into lib/, then `axmel specify`
    make test     # the unit tests, a rebuild of every cell and the block, characterisation, the operating margins, the wide-metal spacing check, and `signoff run signoff/mcml.toml`

`make test` is the project's test command, and CI runs it through .ci/run. It prints signoff/pending and the wall time of each step at the end. A FAIL from signoff fails it.

The command line, once the venv exists:

| Command | Does |
| --- | --- |
| `.venv/bin/axmel build core` | every cell's GDS in build/gds, build/core.gds with all cells, and LEF in build/lef |
| `.venv/bin/axmel build CELL` | one cell, with the cells it places |
| `.venv/bin/axmel build block` | every cell, then mcml_block in build/block: placement, OpenROAD's global and detailed route, the routed DEF and ODB, and the GDS merged by KLayout; fails on any router violation |
| `.venv/bin/axmel lib [CELL ...] [--corner C] [-j N]` | characterises mcml_latch, mcml_latch_split, mcml_latch_fbclk and mcml_msff on the netlists of `signoff extract` (which it runs first) and writes build/lib/mcml_typ.lib, mcml_slow.lib and mcml_fast.lib, with the run count and time of each cell in build/lib/characterisation.txt |
| `.venv/bin/axmel specify [CELL ...]` | writes the specify block of each characterised cell's Verilog model from lib/mcml_typ.lib |
| `.venv/bin/axmel check drc FILE` | writes every library cell of FILE to build/check/gds, runs `signoff run signoff/mcml.toml --only drc` on those files, then prints their items |
| `.venv/bin/axmel check lvs CELL` | `signoff run signoff/mcml.toml --only lvs`, then prints that cell's items |
| `.venv/bin/axmel check wide FILE ...` | the project's own check of the wide-metal spacing rules M1.e, M1.f, Mn.e and Mn.f, which the kit's deck misses |
| `.venv/bin/axmel margins [CELL ...]` | the DC operating margins (saturation and off clock switch) of every cell with a CK port, on its schematic at typ, slow and fast; fails below 50 mV and 100 mV, on a CK cell it cannot bench, and when it benches nothing |
| `.venv/bin/axmel margins --swing SHARE` | a study run of the same margins with each corner's tail set for a swing of SHARE x VDD over that corner's load, and the inputs at that swing |
| `.venv/bin/axmel rate --schematic [--corner C] [-j N]` | the top clock of mcml_msff in toggle, of a two-latch divider of each latch kind and of the kit's sg13g2_dfrbpq_1 with an inverter, with supply current, clock load and clock driver current, on the schematics at typ, slow and fast; the kit's cells come from `signoff extract`, which it runs first |

`.venv/bin/python scripts/latch_sweep.py` reruns the search that sized the latches: the margin bench and the rate bench's latch divider on 90 candidate schematics, about 9 minutes on 8 cores (doc/circuits.rst, section Toggle rate).

`signoff run` runs the same rate bench, as its bench rate, on the extracted cells at each corner (`signoff sim signoff/mcml.toml rate --corner typ` runs one corner while you work).

`axmel --help`, `axmel check lvs`, `axmel margins`, `axmel rate`, `axmel lib` and `axmel specify` import no layout package. `axmel check drc` and `axmel check wide` read GDS with KLayout's module klayout.db, and only `axmel build` imports gdsfactory. Bad input (an unknown cell, a schematic that lacks a device, an unreadable kit file) gives a one-line error and exit status 2, and no GDS or LEF is left behind.

The committed LEF in lef/ must equal the LEF that the build writes, which signoff's rebuilt check compares. After a layout change, run `make lef` to copy build/lef into lef/. In the same way the committed Liberty in lib/ must agree within 1% with the Liberty that `axmel lib` writes in CI: after a change to a cell or to the characteriser, run `make lib` and commit lib/ and the Verilog models in cells/.

## Files

| Path | Holds |
| --- | --- |
| axmel/ | the package: template, kit access, CDL reader, cell generators, LEF writer, supply current, routed block, wide-metal spacing, operating margins, rate bench, characteriser, Liberty writer, Verilog timing, command line |
| cells/ | CDL schematics and Verilog models, whose specify blocks `axmel specify` writes |
| lef/ | committed LEF, each with a line naming the command that wrote it |
| lib/ | committed Liberty of the typ, slow and fast corners, written by `make lib` |
| flow/ | mcml_block's Verilog netlist, SDC and OpenROAD Tcl |
| signoff/ | the signoff configuration, the locked limits of the specification, and the pending list |
| tests/ | pytest tests, with inputs written for them in tests/cases and planted faults in tests/faults |
| scripts/ | the test command's steps (test.sh), the latch sizing sweep (latch_sweep.py) and the block's picture (render_block.py) |
| doc/ | the slice template, the circuits, the characterisation, the routed block and the design review table |

The specification's limits in signoff/mcml.limits.toml are locked and kept equal to the copy the project was given. `signoff run` compares them itself.
