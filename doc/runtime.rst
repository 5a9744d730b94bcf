Run time of a stand-in netlist
==============================

The benches of the ramp generator must fit in 60 minutes of CI on a machine with 2 cores (design review, finding R5). Before the benches are written, a flat stand-in netlist of NMOS slice cells is timed with ngspice, and the figures give a first estimate of the CI budget. This document gives the stand-in, the figures and the estimate. The estimate is a first estimate from a stand-in and not a measurement of the benches.

The stand-in
------------

``ammonite_ramp.standin`` writes a flat ngspice deck of N slice_n cells. Every transistor is written as an X line of the kit's model subcircuit, with sizes read from ``ammonite_ramp.sizing``.

.. list-table::
   :header-rows: 1

   * - element
     - count
     - connection
   * - unit nfet (unit_n of the sizing table)
     - N
     - drain on the cell's own tail node, gate VBN, source and body VSS
   * - OUT switch (switch_n of the sizing table)
     - N
     - drain OUT, gate from the group's OUT pulse source, source on the tail
   * - dump switch (switch_n)
     - N
     - drain VDD, gate from the group's dump pulse source, source on the tail
   * - bias diode (unit_n)
     - 1
     - drain and gate VBN, fed by the unit current of the sizing table from VDD
   * - load
     - 3
     - 1.12 kohm from VDD to OUT, 2.8 kohm from OUT to VSS, 2 pF from OUT to VSS
   * - switch drive
     - 8
     - four groups of cells, each with a pulse source from 0 to VSWN on its OUT switches and the complement on its dump switches

The deck includes the kit's models with ``.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt``, with the path resolved when the deck is written, because ngspice does not expand environment variables in ``.lib``. It sets ``.options reltol=1e-4`` and ``set num_threads=1``, and runs one ``.op`` and one ``tran 10p 20n``. A ``.spiceinit`` beside the deck sets the kit's ``ngbehavior=hsa`` and ``ng_nomodcheck``.

At the operating point all cells are steered to the dump and OUT sits at V_TH = 1.071 V. The four groups steer their cells to OUT at 2, 6, 10 and 14 ns with 100 ps edges, so OUT steps down four times.

The figures below were taken with the plan's first sizes (unit W 1 um, L 12 um, switch W 2 um, L 0.35 um) and a VSWN of 0.91 V, the lowest 10 mV step that kept the cell drain at 0.35 V or more at tt in a DC sweep of one cell with its bias diode.
The stand-in now reads its sizes, its unit current and VSWN at tt from the sizing table (doc/sizing.rst), so a rerun uses the hand-sized cells (unit W 1.5 um, L 16 um, switch W 1 um, L 0.5 um). It has the same count of devices and nodes, and it was not rerun for this document.

Running it
----------

From the project root, with ``PDK_ROOT`` set::

   python3 -m ammonite_ramp.standin --cells 1000 --folder build/runtime

The command writes ``standin_N_STEP.spice`` and the ngspice log ``standin_N_STEP.log`` into the folder, runs ngspice in batch mode and prints the figures as ``name = number`` lines. The run is bounded by its time points, which the step and the stop time fix, so it has no time limit. The command fails with a message when ngspice is missing, exits with an error, reports an error line, uses a solver other than the one asked for, or leaves out any figure, and when OUT does not step by at least half of N times 600 nA times R_TH. ``--klu`` adds ``klu`` to the options line, and ``--step`` sets the transient step in seconds.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - load_total_s
     - time to load and parse the deck, the sum of ngspice's netlist loading (load_s), subcircuit and parameter expansion (expand_s) and netlist parsing (parse_s)
   * - op_s
     - analysis time of the ``.op``
   * - tran_iterations
     - Newton iterations of the transient
   * - tran_s
     - analysis time of the transient, without its initial operating point
   * - ms_per_iteration
     - tran_s divided by tran_iterations
   * - iterations_per_ns
     - tran_iterations per simulated ns
   * - wall_s, cpu_s
     - wall-clock time and CPU time of the whole ngspice process

Figures
-------

The runs were made on a machine with 8 cores (``nproc``), AMD EPYC, shared with other work. ngspice reports ``ngspice-45 : Circuit level simulation program`` and ``Compiled with KLU Direct Linear Solver``, but uses Sparse 1.3 unless the deck asks for KLU. Every run used one thread, and its CPU time equals its wall-clock time within 0.3%.

The four runs below used the ngspice default solver (Sparse 1.3) and the 10 ps step. They were made one after the other with::

   python3 -m ammonite_ramp.standin --cells 250 --folder build/runtime
   python3 -m ammonite_ramp.standin --cells 500 --folder build/runtime
   python3 -m ammonite_ramp.standin --cells 1000 --folder build/runtime
   python3 -m ammonite_ramp.standin --cells 1667 --folder build/runtime

The 1,667-cell run stands for the whole generator at about 5,000 devices. Its 1 mA of cell current pulls OUT to 0.38 V, where the last cells leave saturation, which the real generator never does.

.. list-table::
   :header-rows: 1

   * - cells
     - devices
     - equations
     - load and parse (s)
     - .op (s)
     - transient iterations
     - transient (s)
     - ms per iteration
     - iterations per ns
     - run (s)
   * - 250
     - 751
     - 4,028
     - 5.0
     - 0.16
     - 4,506
     - 8.4
     - 1.86
     - 225
     - 13.3
   * - 500
     - 1,501
     - 8,028
     - 6.7
     - 1.23
     - 4,518
     - 24.3
     - 5.38
     - 226
     - 32.7
   * - 1,000
     - 3,001
     - 16,028
     - 11.1
     - 6.81
     - 4,709
     - 64.8
     - 13.8
     - 235
     - 87.5
   * - 1,667
     - 5,002
     - 26,700
     - 19.2
     - 22.6
     - 5,449
     - 157.1
     - 28.8
     - 272
     - 217.5

An earlier run of the same 1,000-cell deck took 109.4 s, with 84.5 s of transient and 17.9 ms per iteration, so figures on this shared machine vary by about 25% from run to run.

The next runs repeat 1,000 and 1,667 cells with KLU and with a 100 ps step, made with the same command and ``--klu``, ``--step 1e-10`` or both.

.. list-table::
   :header-rows: 1

   * - cells
     - solver
     - step
     - load and parse (s)
     - .op (s)
     - transient iterations
     - transient (s)
     - ms per iteration
     - iterations per ns
     - run (s)
   * - 1,000
     - KLU
     - 10 ps
     - 11.9
     - 0.18
     - 4,710
     - 48.1
     - 10.2
     - 236
     - 58.3
   * - 1,000
     - Sparse 1.3
     - 100 ps
     - 10.9
     - 6.49
     - 757
     - 14.7
     - 19.4
     - 38
     - 37.1
   * - 1,667
     - KLU
     - 10 ps
     - 19.2
     - 0.35
     - 5,450
     - 97.1
     - 17.8
     - 273
     - 114.5
   * - 1,667
     - Sparse 1.3
     - 100 ps
     - 20.1
     - 22.9
     - 758
     - 25.2
     - 33.3
     - 38
     - 90.0
   * - 1,667
     - KLU
     - 100 ps
     - 21.0
     - 0.36
     - 758
     - 12.8
     - 16.9
     - 38
     - 31.5

Three things follow from the figures.

Sparse 1.3 reorders the whole matrix at the start of every analysis, and the reordering grows much faster than the circuit. It took 0.86 s at 500 cells, 5.6 s at 1,000 cells and 18.9 s at 1,667 cells, and a second ``.op`` or a ``.dc`` in the same session pays it again. KLU orders the matrix in under 0.02 s and also cuts the time per transient iteration at 5,002 devices from 28.8 ms to 17.8 ms.

The transient step also caps ngspice's largest internal step. With 10 ps the stand-in needs about 2,000 time points for 20 ns and 225 to 272 iterations per ns, set by the step and not by the circuit. With 100 ps it needs about 250 time points and 38 iterations per ns, and OUT at 20 ns agrees with the 10 ps run within 2 uV.

Loading and parsing take about 4 s for the kit's models alone (3.4 to 4.3 s at 3 cells) and grow to 19 to 21 s at 5,002 devices, most of it in subcircuit and parameter expansion. Every run of a 5,000-device bench pays this once.

Estimate for the CI benches
---------------------------

CI runs the benches at tt and four extreme corners, and 20 fixed-seed mismatch samples of the static bench (plan, section Testbenches and sign-off, with the changes of finding R5). The estimate below counts single-thread minutes for these benches with the per-run figures of the 1,667-cell stand-in.

.. list-table::
   :header-rows: 1

   * - per run at 5,002 devices
     - Sparse 1.3, 10 ps
     - KLU, 10 ps
     - KLU, 100 ps
   * - load and parse (s)
     - 19.2
     - 19.2
     - 19.2
   * - one analysis set-up with its operating point (s)
     - 22.6
     - 0.35
     - 0.36
   * - Newton iteration (ms)
     - 28.8
     - 17.8
     - 17.8
   * - transient per simulated ns (s)
     - 7.86
     - 4.86
     - 0.64

A transient run costs its load, one operating point and its simulated time. The assumptions are these.

- The generator has about 5,000 devices and runs like the stand-in of 5,002 devices. Extracted parasitics, the transistor-level flip-flops and the XSPICE counters are not in the stand-in. They add nodes and Newton iterations, so the real runs can only be longer.
- Every run loads the netlist anew, each mismatch sample included.
- The carry staircase is about 40 quarter steps, 200 ns. Code 1016 through the reset to code 16 is 21 steps, and the segment carry and the codes 509 to 512 need a few lead-in steps each so that the residue of earlier steps is present.
- The supply bench runs its two 20 ns frames as two runs per corner. The carry run covers both ends of the ramp, so the frames could be taken from it instead, which removes this row.
- The noise bench at each corner and the PSRR bench at tt each cost a load, two analysis set-ups and 61 frequency points (10 per decade from 1 kHz to 1 GHz) at the time of two iterations each.
- The static bench runs 25 times (5 corners and 20 samples at tt). Each run sets each of the 48 lines (12 lines of 4 units) in its own analysis and takes OUT through 3 levels at 10 Newton iterations a level, which is what a point of a ``.dc`` sweep took on the stand-in. No transient clocks the lines in. One 10 ns transient per line would add 39 minutes per run with KLU at 10 ps and could not fit.
- The glitch bench runs two 20 ns transients at tt.
- The bias block and the VSWN and VSWP buffers run at the 5 CI corners and 3 supplies, 45 runs of 4.5 s, which is mostly the load of the kit's models. At all 31 corners of the range the same benches take about 21 minutes.
- Of the six faults, two rerun the static bench and two the carry bench at tt. The others need only DRC, LVS or the layout check.
- DRC, LVS, extraction, the layout check and pytest were not timed and are not in the totals.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - Sparse 1.3, 10 ps (min)
     - KLU, 10 ps (min)
     - KLU, 100 ps (min)
   * - carry and settle
     - 5
     - 134.4
     - 82.5
     - 12.3
   * - supply
     - 10
     - 33.1
     - 19.4
     - 5.4
   * - noise
     - 5
     - 5.7
     - 1.8
     - 1.8
   * - static
     - 25
     - 471.5
     - 22.1
     - 22.3
   * - glitch
     - 2
     - 6.6
     - 3.9
     - 1.1
   * - PSRR
     - 1
     - 1.1
     - 0.4
     - 0.4
   * - bias and buffer benches
     - 45
     - 3.4
     - 3.4
     - 3.4
   * - faults
     - 4
     - 91.5
     - 34.8
     - 6.7
   * - total
     - 97
     - 747
     - 168
     - 53

Sixty minutes on 2 cores give at most 120 single-thread minutes, and only if the runs keep both cores busy. Each bench run is one thread, so parallel runs are the way to use the second core. A 5,000-device run takes about 2 GB, so two fit in memory.

With ngspice's default solver and a 10 ps step the benches need about 750 single-thread minutes, more than six times the budget, and the static bench alone needs 470 because of the reordering at every analysis. With KLU and a 10 ps step they need about 170 minutes, still over the budget. With KLU and a largest step of 100 ps they need about 53 minutes, about 27 minutes on 2 cores, which leaves about 66 single-thread minutes for DRC, LVS, extraction and the checks. The longest single run is then a carry run of 2.5 minutes, against 16.5 minutes with KLU at 10 ps.

The estimate therefore says that the CI benches fit only if they set ``.options klu`` and a largest step near 100 ps. Whether 100 ps is fine enough for the settling figure at 0.25 LSB is not shown by the stand-in and must be checked on the carry bench against a run at 10 ps. The iterations per ns of the stand-in at 100 ps are a lower bound for the staircase, whose clock edges and flip-flops add time points. The design review measured 44 iterations per ns on its own netlist of 3,060 devices. The estimate should be replaced by CI's own times once the benches exist.

CI with the DAC unit bench
--------------------------

``.ci/run`` on a clean clone of commit b73ef6e, pinned to two cores of this machine with ``taskset -c 0,1`` and an empty HOME, exited 0 after 47 minutes 47 seconds, with 72 minutes of CPU time.
The tests took 16 minutes 17 seconds, most of it the rerun of the sizing, and the spec group of signoff took 1,882 seconds.
The spec group holds the cell bench and four decks of the DAC unit at the five CI corners, each on one thread, and signoff ran two decks at a time.
The unit's 256-code transfer took 32 minutes on one core by itself, so CI leaves it out and ``make transfer`` runs it.

The unit's decks hold about 700 transistors, close to the stand-in of 250 cells, and took 0.2 to 0.4 s per simulated ns with Sparse 1.3 and a 10 or 20 ps step, the transfer 0.37 s.
KLU did not help them, as doc/dac_unit.rst says, so the stand-in's finding about KLU holds for its own netlist and not for the unit's decks.
The 13 minutes left under the hour are less than the generator's benches will need, so their budget has to come from shorter decks or from fewer runs of the unit bench.

CI with the bias benches
------------------------

``.ci/run`` on a clean clone of commit 3e54774, pinned to two cores with ``taskset -c 0,1`` and an empty HOME, exited 0 after 42 minutes 9 seconds.
The tests took 15 minutes 47 seconds and the spec group of signoff 1,574 seconds.
The three bias decks add 15 runs, of which bias_rail takes about 37 s on one core and the other two about 4 s each, so about 4 single-thread minutes, close to the sizing report's 3.4 minutes for the bias and buffer benches.
The spec group took less time than in the run of commit b73ef6e, although it holds more decks, so the time of a run on this shared machine varies by some minutes.
``make corners`` runs the same decks at the 31 corners of the full set and the 11 of the crossings outside CI, which took about 8 minutes on six cores of this machine while CI ran on the other two.


CI with the generator's benches
-------------------------------

``.ci/run`` on a clean clone of commit 65776dd, pinned to two cores with ``taskset -c 0,1`` and an empty HOME, exited 0 after 49 minutes 21 seconds.
The tests took 12 minutes 27 seconds, the spec group of signoff 1,324 seconds and the faults group 883 seconds.
The DAC unit's four decks left CI for ``make unit`` with this commit, about 28 single-thread minutes by their length at 0.2 to 0.4 s per simulated ns, since the generator's static bench now runs 25 times for the rows and 15 times for the three faults, each of which reruns its row at the five CI corners.

.. list-table:: Single-thread time of the generator's benches at tt on this machine
   :header-rows: 1

   * - Bench
     - Runs in CI
     - Time of one run
   * - static
     - 25, and 15 in the faults
     - about 80 s: 7 s to read and expand the netlist, 5 s for the operating point, 67 s for the transient
   * - noise
     - 5
     - about 67 s, the 20 us transient and the .noise run
   * - psrr
     - 1
     - about 67 s
   * - crosscheck
     - none, ``make crosscheck``
     - about 20 minutes, with ngspice's trtol lowered to 1 by the XSPICE stimulus

The static times come from ngspice's own accounting of a run on one otherwise idle core.
Before commit 65776dd the last state of the static bench took half of its 13,729 Newton iterations, because a B source's pwl carried its last edge on past the run, and a run took 135 s. That commit closes each pwl with a flat point.
A killed CI run of commit e517324 had reached the static runs of the spec group after its tests took 15 minutes, and its time was not measured.


CI with the staircase benches
-----------------------------

``.ci/run`` on a clean clone of commit 93aebea, pinned to two cores with ``taskset -c 0,1`` and an empty HOME, ran its tests in 2 minutes 21 seconds and the spec group of signoff in 3,835 seconds.
The tests no longer rerun the sizing, which moved to ``make sizing-check`` and took about 10 of the 12 minutes of the tests before.
The spec group holds five runs of the carry bench, of about 14 minutes on one core each, the glitch bench at tt, and the benches it held before.
The faults group took 3,505 seconds, most of it the phase_short_settle fault, whose build reruns the carry bench at the five CI corners, and the whole run 2 hours 5 minutes.
In that run the carry bench ran up to four ngspice processes of its own, and a second CI run on the other six cores of the machine ran at the same time. Together they ran the machine out of memory, and the kernel ended one static run of the tail_open_span fault, which the faults check then failed. The carry bench now runs at most two processes at once, each of about 1.2 GB.
That run ended with SIGNOFF FAIL, since signoff/pending named the rows settling and dnl_carry but not their items on the schematic, which a later commit adds.

CI on two cores therefore takes about two hours, which misses the 60 minutes of design review R5 by a factor of two and lies close to CI's own limit of 120 minutes, so that a submission from a machine of two cores may not land.
No row, corner, sample or fault was dropped to save time, and the windows of the carry bench are already cut to their carries and four steps on either side.

.. list-table:: Single-thread time of the runs of one carry bench, from 1.4 s per simulated ns
   :header-rows: 1

   * - Run
     - Simulated time
     - Estimated time
   * - static deck
     - 50 states
     - about 80 s
   * - top window
     - 246 ns
     - about 6 minutes
   * - major window
     - 101 ns
     - about 3 minutes
   * - bottom window
     - 81 ns
     - about 2.5 minutes

The rate of 1.4 s per simulated ns is that of the plan's bottom window of 125 ns at ss_hot_low on one otherwise idle core, 174 s with its operating point, in a run of the time-step study. Each window's operating point takes about 45 s of dynamic gmin stepping, and ngspice's matrix load, the evaluation of the models of the 2,845 transistors, took 182 of the 224 s of analysis in a run of the same window at a largest step of 0.25 ns.
The largest step of 0.1 ns costs about 15% over one of 0.25 ns, and is needed for the levels to agree with a run at 10 ps (doc/ramp_gen.rst).
The faults check runs the phase_short_settle fault's carry bench at the five corners although the settling row fails without the fault, so that fault catches nothing yet and costs as much as the spec group's carry runs.
The CI time falls back only with a faster simulation of the windows or with fewer runs, which the rules of the project rule out, and the miss is written down here rather than hidden.
