# AXMEL

AXMEL builds MOS current-mode logic (MCML) cells for IHP SG13G2 at 1.2 V, and later the PRBS7 loopback test chip that proves them in silicon. Every cell is a differential slice of one fixed height, drawn with gdsfactory from the kit's SG13_dev PCells, and comes with a hand-written CDL schematic, a Verilog model and a LEF abstract. The latches and the flip-flop also have Liberty at the typ, slow and fast corners in lib/ (for example lib/mcml_typ_1p20V_25C.lib), and specify delays in their Verilog models. The documents in doc/ describe the slice template (Slice template), the circuits with their operating margins (Circuits), the characterisation (Characterisation), the routed block (The routed block) and the time of each CI step (CI time).

The library holds these cells so far.

| Cell | Function | Ports | Size |
| --- | --- | --- | --- |
| mcml_latch | D latch, transparent while CK is high | D DB CK CKB, Q QB, VBN, VDD VSS | 9.60 x 15.12 um, one slice |
| mcml_latch_split | as mcml_latch, with separate sample and hold tails | D DB CK CKB, Q QB, VBN, VDD VSS | 9.60 x 15.12 um, one slice |
| mcml_latch_fbclk | as mcml_latch, with a cross-coupled feedback pair at the clock switches | D DB CK CKB, Q QB, VBN, VDD VSS | 9.60 x 15.12 um, one slice |
| mcml_msff | flip-flop on the rising edge of CK, two mcml_latch_fbclk, master output on M MB | D DB CK CKB, Q QB, M MB, VBN, VDD VSS | 19.20 x 15.12 um, two slices |
| cml_tap | substrate and NWell ties, VDD and VSS via stacks up to Metal5 | VDD VSS | 2.40 x 15.12 um, a quarter slice |
| cml_bias | replica bias: drives VBN so that a replica half-circuit swings down to VRB, with VRB from an rppd divider at 0.68 VDD | IREF, VBN VRB, VDD VSS | 19.20 x 15.12 um, two slices |
| mcml_array | abutment array: every latch kind and mcml_msff in four rows between taps, odd rows mirrored, and cml_bias between taps in a fifth row | D0 DB0 CK0 CKB0 D1 DB1 CK1 CKB1, Q0 QB0 to Q6 QB6, M4 MB4, IREF, VBN VRB, VDD VSS | 24.00 x 75.60 um |

The latches and mcml_msff take their tail bias VBN from cml_bias, which needs only 2 uA into IREF. mcml_array places its own cml_bias, so VBN is an output of the array, and every bench places one cml_bias beside the cells it simulates, fed from a supply of its own. The CML inputs of the benches swing from VRB to VDD, that is by 0.32 VDD (384 mV at typ, 346 mV at slow and 422 mV at fast).

mcml_block is the test-structure row of the chip: a divide-by-two of each latch kind and mcml_msff in toggle, placed by axmel in two rows between taps and routed by OpenROAD. It is signoff's routed block, so every cell it holds is judged in DRC and LVS as routed (The routed block). It holds no cml_bias yet, which signoff/pending lists.

Everything the specification asks for that is not built yet is listed in signoff/pending.

## Tools you need

- `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.
- KLayout, Magic, Netgen, ngspice, Icarus Verilog and OpenROAD on the PATH, and the IHP SG13G2 kit under `$PDK_ROOT` (ihp-sg13g2).
- OpenROAD-flow-scripts' flow folder in `$FLOW_HOME`, for the ihp-sg13g2 platform's technology LEF and stream layer map, which the block's flow reads where they lie.
- Python 3.12. The Makefile builds the venv in .venv with uv, which it installs first into build/tools. It installs gdsfactory 9.51 with its dependencies, then ihp-gdsfactory 2.0.1 alone with --no-deps, because axmel reads only ihp-gdsfactory's layer table and never imports it.

## Set-up and use

On a fresh machine, one command sets up the venv and another runs the whole test. `make venv` needs the package registry (PyPI), because it installs uv, gdsfactory and their dependencies; nothing else reaches the network.

    make venv     # build/tools with uv, then the venv in .venv
    make test     # the project's test command, as CI runs it

The other targets each build the venv first if it is missing:

    make core     # `axmel build core`
    make block    # `axmel build block`: every cell and the routed mcml_block
    make lib      # the cells, `axmel lib`, a copy of build/lib into lib/, then `axmel specify`
    make lef      # the cells, then a copy of build/lef into lef/

`make test` runs scripts/test.sh: a rebuild of every cell and the block, the unit tests, characterisation, the operating margins, the wide-metal spacing check, and `signoff run signoff/mcml.toml`. It stops at once when the build or the characterisation fails, because later steps read what they write, and otherwise runs every step. It prints signoff/pending and the wall time of each step at the end. A FAIL from signoff fails it. CI runs it through .ci/run.

The venv is not on your PATH. Run the command line as `.venv/bin/axmel`, or put it on the PATH for your shell with `source .venv/bin/activate` and type `axmel`. The table gives the wall time of each command on this project's 8-core machine, from the runs named below it.

| Command | Does | Time |
| --- | --- | --- |
| `axmel build core` | every cell's GDS in build/gds, build/core.gds with all cells, and LEF in build/lef | 10 s |
| `axmel build CELL` | one cell, with the cells it places | under 10 s |
| `axmel build block` | checks flow/mcml_block.v, draws every cell, then mcml_block in build/block: placement, OpenROAD's global and detailed route, the routed DEF and ODB, and the GDS merged by KLayout; fails on an open pin or any router violation | 14 s |
| `axmel lib [CELL ...] [--corner C] [-j N]` | characterises mcml_latch, mcml_latch_split, mcml_latch_fbclk and mcml_msff on the netlists of `signoff extract` (which it runs first), each with VBN from the extracted cml_bias, and writes build/lib/mcml_typ_1p20V_25C.lib, mcml_slow_1p08V_125C.lib and mcml_fast_1p32V_m40C.lib, with the run and session counts and the time of each cell in build/lib/characterisation.txt | 711 s |
| `axmel specify [CELL ...]` | writes the specify block of each characterised cell's Verilog model from the typical Liberty in lib/ | under 1 s |
| `axmel sim CELL [--corner C] [--schematic]` | the benches of signoff/mcml.toml that hold the cell, on its extracted netlist, through `signoff sim`, into build/sim/CELL | 73 s (mcml_msff, typ and slow) |
| `axmel check drc FILE` | writes every library cell of FILE to build/check/gds, runs `signoff run signoff/mcml.toml --only drc` on those files, then prints their items | 7 s (build/core.gds) |
| `axmel check lvs CELL` | `signoff run signoff/mcml.toml --only lvs`, then prints that cell's items | 2 s |
| `axmel check wide FILE ...` | the project's own check of the wide-metal spacing rules M1.e, M1.f, Mn.e and Mn.f, which the kit's deck misses | 1 s |
| `axmel margins [CELL ...]` | the DC operating margins (saturation and off clock switch) of every cell with a CK port, on its schematic at typ, slow and fast, with VBN from cml_bias and the inputs swinging from VRB to VDD; fails below 50 mV and 100 mV unless signoff/pending lists the cell as axmel:margins:CELL (then the cell is OPEN), and fails on a CK cell it cannot bench and when it benches nothing | 1 s |
| `axmel margins --swing SHARE` | a study run of the same margins with a mirror in place of cml_bias, each corner's tail set for a swing of SHARE x VDD over that corner's load, and the inputs at that swing | about the same |
| `axmel rate --schematic [--corner C] [-j N]` | the top clock of mcml_msff in toggle, of a two-latch divider of each latch kind and of the kit's sg13g2_dfrbpq_1 with an inverter, with supply current, clock load and clock driver current, on the schematics at typ, slow and fast, with VBN from cml_bias; the kit's cells come from `signoff extract`, which it runs first | 87 s |
| `axmel bias dc\|startup\|loop [--schematic] [--corner C]` | a bench of cml_bias, on the schematics at typ, slow and fast with `--schematic`, otherwise on the extracted netlists under `signoff run` or `signoff sim`. dc: mcml_array with its own cml_bias and its inputs driven by transparent mcml_latch cells, giving the least and greatest swing of every output, the greatest error against VDD - VRB and the current per um on the Metal1 rails. startup: VBN after VDD ramps of 10 ns and 10 us, with one latch and with 2 pF on VBN. loop: the phase margin of the replica loop, opened at the replica tail's gate, with one latch and with 2 pF on VBN | dc 18 s, startup 7 s, loop 4 s (`--schematic`, three corners) |
| `axmel mc`, `axmel chip`, `axmel sheet` | not built yet: each says so with its row of signoff/pending and exits 2 | |
| `make test` | the whole test, as above | 31.4 min |

The times of `axmel build block`, `axmel lib`, `axmel margins`, `axmel check wide` and `make test` are those of .ci/run on a clean clone of afeeda1 on 2026-12-21 (1,903 s in all, 22 s of it the venv). Each deck of the characteriser also simulates the extracted cml_bias, and each constraint is searched at two loads, so `axmel lib` makes 4,119 runs. `axmel lib` runs as many tasks at a time as the CPUs it may use (Characterisation, section Count budget). The dc bench was timed on 2026-12-21 in a built tree, each command on a core of its own while CI ran on two others. The other bias benches and the other commands were timed on 2026-12-20, one by one in a built tree on an otherwise idle machine about twice as fast as the one of the CI run above (the sign-off step of the same design took 283 s there and 531 s here). `axmel sim` exits as `signoff sim` does: with 1 while a row it prints is unmet or not measured, as mux2_select is until cml_mux2 exists.

`.venv/bin/python scripts/latch_sweep.py` reruns the search that sized the latches: the margin bench and the rate bench's latch divider on 90 candidate schematics, about 9 minutes on 8 cores (Circuits, section Toggle rate).

Every bench reaches ngspice through axmel/spice.py, which fills the deck templates in benches/ and runs each deck in a folder of its own with one thread. The folder keeps the deck and a .spiceinit that loads the kit's OSDI models, so you can run a deck again by hand there with `ngspice -b`, for example `cd build/lib/work/typ/mcml_latch/constraints/session3 && ngspice -b session.sp`. The margins write build/margins/CELL/CORNER/margins.sp, the rate bench build/rate/UNIT/CORNER/CLOCK/rate.sp, `axmel bias --schematic` build/bias/schematic/CORNER/dc, startup/rampNns and loop/LOAD (latch or core2p), and the characteriser build/lib/work/CORNER/CELL/TASK/sessionN/session.sp.

`signoff run` runs the same rate bench, as its bench rate, on the extracted cells at each corner. `axmel sim mcml_msff --corner typ` runs it at one corner while you work. In the same way `signoff run` runs cml_bias's benches on the extracted netlists as its benches dc, startup and loop. On 2026-12-21 `signoff sim signoff/mcml.toml dc --corner typ` took 36 s. On 2026-12-20 `signoff sim signoff/mcml.toml startup` took 10 s for the three corners at once, and `signoff sim signoff/mcml.toml loop --corner slow` took 7 s.

`axmel --help`, `axmel check lvs`, `axmel sim`, `axmel margins`, `axmel rate`, `axmel bias`, `axmel lib` and `axmel specify` import no layout package. `axmel bias` reads mcml_array's rows from axmel.cells.rows, which is a plain list. `axmel check drc` and `axmel check wide` read GDS with KLayout's module klayout.db, and only `axmel build` imports gdsfactory. Bad input (an unknown cell, a schematic that lacks a device, an unreadable kit file, an open pin of the block) gives a one-line error and exit status 2. A command that fails leaves no GDS, LEF, Liberty, Verilog model or routed block that a later step could take as good.

The committed LEF in lef/ must equal the LEF that the build writes, which signoff's rebuilt check compares. After a layout change, run `make lef`. In the same way the committed Liberty in lib/ must agree within 1% with the Liberty that `axmel lib` writes in CI: after a change to a cell or to the characteriser, run `make lib` and commit lib/ and the Verilog models in cells/. The Liberty files are named as the kit names its own, with corner, supply and temperature, so lib/mcml_slow_1p08V_125C.lib goes with sg13g2_stdcell_slow_1p08V_125C.lib.

## Files

| Path | Holds |
| --- | --- |
| axmel/ | the package: template, kit access, CDL reader with the schematic lookup, cell generators, LEF writer, supply current, routed block, wide-metal spacing, the ngspice layer (spice.py), operating margins, rate bench, cml_bias's dc, start-up and loop benches (bias.py), characteriser, Liberty writer, Verilog timing, bench runs through signoff, command line |
| benches/ | the SPICE deck templates of the operating margins, the rate bench, the characteriser and cml_bias's benches (dc.sp, startup.sp and loop.sp), each with its title line, filled by its bench module |
| cells/ | CDL schematics and Verilog models, whose specify blocks `axmel specify` writes |
| lef/ | committed LEF, each with a line naming the command that wrote it |
| lib/ | committed Liberty of the typ, slow and fast corners, written by `make lib` |
| flow/ | mcml_block's Verilog netlist, SDC and OpenROAD Tcl |
| signoff/ | the signoff configuration, the locked limits of the specification, and the pending list |
| tests/ | pytest tests, with inputs written for them in tests/cases (among them the second simulation's deck of mcml_msff's setup) and planted faults in tests/faults |
| scripts/ | the test command's steps (test.sh), the latch sizing sweep (latch_sweep.py) and the block's picture (render_block.py) |
| doc/ | the slice template, the circuits, the characterisation, the routed block, the design review table and CI time |

The specification's limits in signoff/mcml.limits.toml are locked and kept equal to the copy the project was given. `signoff run` compares them itself.
