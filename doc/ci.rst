CI time
=======

The table gives the wall time of each step of ``.ci/run`` on clean clones
of main on 2026-12-20. The first two columns are the runs at 477e0ac, before
cml_bias, on all 8 cores and (at f114866, which changes only documents after
it) under ``taskset -c 0,1``. The third and fourth are the runs with
cml_bias in every bench, at 0a304ac on all 8 cores and at a5e86fa, which
changes only documents after it, under ``taskset -c 0,1``.

.. list-table::
   :header-rows: 1

   * - Step
     - 8 cores, mirror
     - 2 cores, mirror
     - 8 cores, cml_bias
     - 2 cores, cml_bias
   * - Set-up (uv and the venv)
     - 13 s
     - 12 s
     - 16 s
     - 10 s
   * - ``axmel build block``
     - 12 s
     - 14 s
     - 14 s
     - 10 s
   * - Unit tests
     - 64 s
     - 85 s
     - 97 s
     - 74 s
   * - ``axmel lib``
     - 112 s
     - 472 s
     - 252 s
     - 770 s
   * - ``axmel margins``
     - 2 s
     - 3 s
     - 1 s
     - 6 s
   * - ``axmel check wide``
     - 1 s
     - 0 s
     - 1 s
     - 0 s
   * - ``signoff run signoff/mcml.toml``
     - 262 s
     - 574 s
     - 283 s
     - 967 s
   * - Whole run
     - 466 s
     - 1,160 s
     - 664 s
     - 1,837 s

The 2-core run fits the 60 minutes with about half to spare.
Characterisation grew most, because every deck now simulates the extracted
cml_bias (35 devices) beside the cell (30 for a latch, 64 for mcml_msff).
It made 2,397 runs in 315 sessions, 1,910 task seconds in CI against 934
before. The unit tests grew by tests/test_bias.py, whose ngspice runs (the
loop on the schematic at typ, three times) take about 5 s. In the sign-off
step arcs took 234 s, logic 236 s and spec 221 s, all at once, and faults
46 s, of which the new fault is one rebuild and one dc run at each corner.

Count budget of cml_bias
------------------------

The counts are schematic MOSFETs times simulated nanoseconds, as the
architecture's budget counts them. cml_bias holds 12 MOSFETs. The times of
one run are those of the extracted decks at slow, rerun alone with
``ngspice -b`` in the CI run's folders.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs at each corner
     - MOSFET-ns at each corner
     - One run
   * - dc
     - 1 transient of 30 ns on mcml_array (79 MOSFETs)
     - 2,400
     - 10.4 s
   * - startup, 10 ns ramp
     - 1 transient of 3,010 ns, two copies (32 MOSFETs)
     - 96,000
     - 3.5 s
   * - startup, 10 us ramp
     - 1 transient of 13,000 ns, two copies
     - 416,000
     - 3.2 s
   * - loop, one latch
     - 2 ac sweeps of 281 points and a 300 ns transient (20 MOSFETs)
     - 6,000
     - 2.6 s
   * - loop, 2 pF
     - the same with cml_bias alone (12 MOSFETs)
     - 3,600
     - 1.6 s

The MOSFET-ns of the start-up runs overstate their cost, because the supply
settles and ngspice then takes steps of up to 1 ns (10 ns ramp) or 5 ns
(10 us ramp). The three benches take about 21 s of ngspice a corner, 64 s in
all. The logic check's fixtures each gained cml_bias's 12 MOSFETs:
mcml_latch is 20 over 384 ns (7,700 MOSFET-ns), mcml_latch_split 21 (8,100),
mcml_latch_fbclk 22 (8,400), mcml_msff 31 (11,900) and mcml_array, which
holds its own cml_bias, 79 over 1,536 ns (121,300), so about 472,000
MOSFET-ns for the fifteen runs against 362,000 with the mirror. Each rate
unit of the MCML cells also gained 12 MOSFETs, 28 in a two-latch divider
instead of 16.
