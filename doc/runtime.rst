==============
Run time of CI
==============

CI must end within 60 minutes on a machine with 2 cores (design review, findings R5 and R13), and a submission lands only when ``.ci/run`` ends within 120 minutes on the machine that submits it.
Every bench run is one ngspice process of one thread, so on 2 cores the CPU time of a CI run, halved, is the least wall time it can take.
This document is the budget of CI: every ngspice run that a CI run makes, with its CPU time, measured on one run, so that a new bench or an extracted netlist can be priced before it is added.
It then gives the attempts to bring CI within 60 minutes, the earlier CI runs, and the stand-in netlist that gave the first estimate before the benches existed.

The budget
==========

Measuring it
------------

``python3 -m ammonite_ramp.budget wrap FOLDER`` writes a script named ngspice into FOLDER, which runs the real ngspice under GNU time and appends the user and system seconds, the elapsed seconds, the exit code and the working folder of every run to ``FOLDER/ngspice.times``.
With FOLDER first on PATH, a CI run logs every ngspice run it makes, those that signoff starts for its decks, those of the project's bench commands and those of the tests alike.
``python3 -m ammonite_ramp.budget table FOLDER/ngspice.times`` sums the runs by group, bench, corner and part.
ngspice of this machine reports only the elapsed time of a run in its own accounting, which another process on the same core lengthens, so the budget counts the kernel's CPU time of each process instead.

The run below was made with commands of this form, from the project's root, with other names for the folders::

   git clone -q . ../ci-budget
   python3 -m ammonite_ramp.budget wrap ../ci-budget-wrap
   cd ../ci-budget
   HOME=$(mktemp -d) CI=true PATH=$(realpath ../ci-budget-wrap):$PATH taskset -c 0,1 /usr/bin/time -v bash .ci/run

on commit 8468475, pinned to cores 0 and 1.
Nothing else ran on cores 0 and 1 during the run. The other six cores ran single decks and sizing runs of issue 14 for most of it, which share the machine's memory and cache, so the figures are more likely high than low.

.. list-table:: The CI run of commit 8468475 on two cores
   :header-rows: 1

   * - Part
     - Wall time
     - CPU time
   * - whole run, ``.ci/run``
     - 1 h 24 min 37 s
     - 9,985 s
   * - tests, ``make test``, beside the spec group
     - 16 min 16 s of pytest
     -
   * - spec group of signoff
     - 2,983 s
     -
   * - faults group of signoff
     - 2,087 s
     -
   * - ngspice runs, all groups and the tests
     -
     - 9,897 s
   * - everything else: Python, xschem, Magic, netgen, KLayout and signoff itself
     -
     - 88 s

The run exited 0 with SIGNOFF OPEN, every failing item listed in signoff/pending, and the lock passing.
The faults group caught msb_double_w, tail_open_inl and tail_open_span, and phase_short_settle stands open in signoff/pending, since the settling row fails without it.
GNU time of the whole run gives 196% of one core over its wall time, so the two cores stood idle for about 80 s of wall time each way.
The tests ran beside the spec group, whose runs took their place on the two cores, so pytest's wall time is not a cost of its own.
In the faults group tail_open_inl and msb_double_w ran side by side first, phase_short_settle followed msb_double_w, and tail_open_span took every table of tail_open_inl once that had ended.
The carry bench took its static table from the static bench at all five corners, tail_open_span took every table of tail_open_inl, and the psrr bench took the forced state of the noise bench, so none of these has an ngspice run in the table below.

Per run
-------

.. list-table:: CPU time of the ngspice runs of the CI run of commit 8468475, pinned to two cores
   :header-rows: 1

   * - Group
     - Bench
     - Run
     - Corners or samples
     - Runs
     - CPU (s)
     - Per run (s)
   * - spec
     - static
     - deck
     - 5 CI corners
     - 5
     - 487
     - 97.3
   * - tests
     - pytest
     - small decks of the tests
     - 
     - 78
     - 142
     - 1.8
   * - spec
     - carry
     - forced DC states
     - 5 CI corners
     - 5
     - 130
     - 26.0
   * - spec
     - carry
     - major window, 101 ns
     - 5 CI corners
     - 5
     - 613
     - 122.6
   * - spec
     - carry
     - bottom window, 81 ns
     - 5 CI corners
     - 5
     - 534
     - 106.8
   * - spec
     - carry
     - top window, 246 ns
     - 5 CI corners
     - 5
     - 1,447
     - 289.4
   * - spec
     - static
     - deck
     - 20 samples at tt
     - 20
     - 1,911
     - 95.6
   * - spec
     - noise
     - forced DC state
     - 5 CI corners
     - 5
     - 66
     - 13.2
   * - spec
     - noise
     - .noise run
     - 5 CI corners
     - 5
     - 140
     - 27.9
   * - spec
     - glitch
     - forced DC states
     - tt
     - 1
     - 25
     - 25.3
   * - spec
     - glitch
     - window of the step together, 66 ns
     - tt
     - 1
     - 45
     - 45.0
   * - spec
     - psrr
     - .ac run
     - tt
     - 1
     - 26
     - 26.0
   * - spec
     - slice
     - deck
     - 5 CI corners
     - 5
     - 4
     - 0.8
   * - spec
     - bias_dc
     - deck
     - 5 CI corners
     - 5
     - 5
     - 1.1
   * - spec
     - bias_start
     - deck
     - 5 CI corners
     - 5
     - 22
     - 4.4
   * - spec
     - glitch
     - interleaved window, 76 ns
     - tt
     - 1
     - 90
     - 89.8
   * - spec
     - bias_rail
     - deck
     - 5 CI corners
     - 5
     - 186
     - 37.2
   * - faults/msb_double_w
     - static
     - deck
     - 5 CI corners
     - 5
     - 451
     - 90.1
   * - faults/tail_open_inl
     - static
     - deck
     - 5 CI corners
     - 5
     - 706
     - 141.2
   * - faults/phase_short_settle
     - carry
     - forced DC states
     - 5 CI corners
     - 5
     - 149
     - 29.7
   * - faults/phase_short_settle
     - carry
     - static deck
     - 5 CI corners
     - 5
     - 476
     - 95.3
   * - faults/phase_short_settle
     - carry
     - major window, 101 ns
     - 5 CI corners
     - 5
     - 507
     - 101.4
   * - faults/phase_short_settle
     - carry
     - top window, 246 ns
     - 5 CI corners
     - 5
     - 1,249
     - 249.8
   * - faults/phase_short_settle
     - carry
     - bottom window, 81 ns
     - 5 CI corners
     - 5
     - 488
     - 97.5
   * - all
     -
     -
     -
     - 192
     - 9,897
     -

Pricing a new run
-----------------

A bench on the whole generator's schematic costs about 6 s of CPU time to read the kit's models and expand the netlist of 2,845 transistors, before any analysis.
The figures below come from the table above and from runs of single decks on a core of their own, and give the price of a new run.

.. list-table:: CPU time of the generator's runs
   :header-rows: 1

   * - Run
     - CPU time
   * - forced DC state of one code, with the netlist read
     - about 13 s
   * - forced DC states of the three windows of a carry bench, in one run
     - 27 to 37 s
   * - window of the staircase, with the netlist read and its operating point from the nodeset
     - about 14 s and 1.0 to 1.2 s per simulated ns at the largest step of 0.1 ns
   * - static deck of 50 states
     - 90 to 115 s, and about 160 s with the open tail of the tail_open faults
   * - noise or psrr analysis at code 510 after its forced state
     - 22 to 28 s
   * - carry bench at one corner, three windows, their states and the static deck
     - about 590 s in the faults group, and about 575 s in the spec group, where it takes the static bench's table

Two ngspice processes on one core each took 16% more CPU time than one alone, and the runs of this table on cores 0 and 1 took 10 to 22% more than the same decks on a core of their own elsewhere on the machine, so a price from a quiet core is low by that much.
The extraction of ramp_gen, once it is laid out, puts the parasitic capacitance of every net into every run of the generator, and its layout checks and the LVS fault come on top. Nothing of that is in the table, and on two cores there is no room left for it under 60 or 90 minutes.

Attempts to reach 60 minutes
============================

Each attempt below was measured on the generator's schematic at tt unless it says otherwise, and none drops a row, corner, sample, window, scored step or fault.
A change that saves time but moves a figure of a binding row by more than 0.01 LSB or 0.02 ns is not kept.

.. list-table:: Attempts to bring CI within 60 minutes on 2 cores
   :header-rows: 1

   * - Attempt
     - Change
     - Measured
     - Kept
   * - 1
     - Every window of the carry and glitch benches starts from a .nodeset of its own DC state, solved first by a plain operating point with the slave latches, CK and D forced by sources (doc/ramp_gen.rst)
     - The bottom window at tt took 153 s on a core of its own, 59 s of it in an operating point of 916 iterations of dynamic gmin stepping. With the nodeset its operating point took 14 iterations and the run 91 s, after 17 s for the forced state. Over the five CI corners every scored step agrees within 0.0085 LSB and 0.018 ns, and the figures of the rows within 0.002 LSB and 0.002 ns
     - yes, commit 8b3b674
   * - 2
     - The static deck with states of 0.5 us in place of 1 us, with a largest step of 1 us in place of 0.1 us, and with latch edges of 10 ns in place of 1 ns
     - 7,206, 19,430 and 19,181 transient iterations against 6,885, so each took longer. The time points gather at the edges of the states, about 43 a state, and not in their length
     - no
   * - 3
     - Newton's iteration limit at a time point (itl4) raised from 10 to 20 and to 40 in the bottom window
     - 7,994 transient iterations and 493 rejected time points in each of the three runs, so the rejected points come from the truncation error and not from Newton's method
     - no
   * - 4
     - The noise and psrr benches take their nodeset from the forced DC state of code 510 in place of a 20 us transient that clocked the code in
     - The first run falls from about 56 s to about 13 s of CPU time. The noise at the five CI corners agrees within 0.01 uV, and the operating point lies within 0.001 LSB of the forced state
     - yes, commit ae9b78b
   * - 5
     - Every ngspice run of the package waits for a core that no other of its runs holds, and the static bench runs its deck as a command so that it waits too, since signoff counts a command bench as one core while a staircase bench runs two ngspice processes
     - Two runs of the bottom window pinned to one core took 114.8 s of CPU time each against 98.6 s for one alone. A listing of the processes some minutes into the spec group of the CI run of commit 2542f44 showed two ngspice processes on its two cores, a carry window and a static deck.
     - yes, commit ae9b78b
   * - 6
     - Within one ``make signoff`` a deck is solved once. ``spice.run_kept`` keys a deck by its text with the files that it includes, less comment lines, and a bench that meets a deck already solved in the same sign-off run copies its results from ``build/store``, which ``make signoff`` empties first. The carry bench then takes the static table of the static bench at the same corner, tail_open_span takes the tables of tail_open_inl, whose patch is the same, and the psrr bench takes the forced state of the noise bench at tt
     - In a signoff sim of the static, carry, glitch, noise and psrr benches at tt on the sources of commit 49be9ba, the carry bench took the static bench's table and gave a steps table and figures equal in every digit to those of the CI run of commit ffe9633, and the glitch, noise and psrr figures equalled that run's
     - yes, commit 49be9ba
   * - 7
     - The forced DC states of all windows of a bench are one ngspice run that alters the sources between operating points, in place of one run for each window
     - The three states of the carry bench at tt took 28.7 s of CPU time in one run against about 39 s in three, with node voltages equal to every digit of the raw files
     - yes, commit 49be9ba
   * - 8
     - phase_short_settle comes first in the list of faults and tail_open_span last, so that on two cores the static decks of the other faults fill the core that the carry bench leaves idle at the end of each corner, and tail_open_span starts once the tables it takes exist
     - The order changes no result. In the CI run of commit 49be9ba the faults group took 2,256 s, and tail_open_span waited on one core for the tables of tail_open_inl for about five minutes
     - yes, commit 49be9ba, and replaced by attempt 14
   * - 9
     - The static deck as a DC sweep of a state index, with the B sources of the latches as functions of the swept source, and Newton's iteration limit of a sweep point (itl2) at 50 and at 400
     - Every point of the sweep, including those where only OUT moved, fell back to dynamic gmin stepping, so the sweep was slower than the transient and was stopped
     - no
   * - 10
     - The static deck with trtol 20 and 50 in place of ngspice's 7
     - 6,277 and 5,726 transient iterations against 6,885, 10% and 12% less CPU time, but the levels moved by up to 0.013 and 0.038 LSB
     - no
   * - 11
     - The static levels from two levels of OUT in place of three, taken from the tables of the 25 static decks of the CI run of commit ffe9633
     - INL moved by up to 0.034 LSB (0.017 at fs_hot_high, 0.034 at ss_hot_low), since the line currents are not straight in OUT to that accuracy
     - no
   * - 12
     - In the bottom window at tt, chgtol 1e-13 in place of 1e-14, abstol 1e-10 in place of 1e-12, and the XSPICE clocks and counters replaced by PWL sources of the same edges
     - chgtol took 32% less CPU time but moved a slot-end error by 0.11 LSB and a settling time by 0.034 ns. abstol took the same time. The PWL sources took the same Newton iterations and 5 to 9% less CPU time in two pairs of runs, which the plan's XSPICE counters are not given up for
     - no
   * - 13
     - The tests run beside the sign-off, once ``make install netlists layouts`` has made the netlists that a test makes too, with their report printed after the sign-off's. The slice test's signoff sim writes to a folder of its own, since signoff sim empties its folder first and would otherwise empty the sign-off run's
     - In the CI run of commit bdb374a on two cores the spec group took 3,010 s with the tests beside it, against 3,147 s in that of commit 49be9ba without them, and the whole run 1 h 30 min 2 s
     - yes, commit bdb374a
   * - 14
     - The faults in the order tail_open_inl, msb_double_w, phase_short_settle, tail_open_span, in place of phase_short_settle first (attempt 8) or tail_open_inl second
     - With phase_short_settle first and tail_open_inl second, the faults group of commit bdb374a took 2,382 s, since msb_double_w ran its last four corners alone on one core after the carry bench had ended, for about six minutes. In the order of this attempt the group took 2,087 s in the CI run of commit 8468475
     - yes, commit 8468475

ngspice's bypass option and a reltol of 1e-3 were tried before on the bottom window (design review R13) and move the slot-end levels by 0.62 and 0.16 LSB, so neither is used.
A window started without the four lead-in edges of each clock, or with the clocks high at its operating point, would save up to a third of the major window and a quarter of the others, but its first scored steps would then see a clock path that has never switched, and it was not tried.

With every kept attempt CI takes 1 h 24 min 37 s on two cores, against 1 h 42 min 9 s at commit 2542f44 and 2 h 5 min at commit 93aebea.
It misses the 60 minutes of the specification, lies within the 90 minutes that the repair asked for when 60 are out of reach by 5 minutes 23 seconds, and within CI's own limit of 120 minutes by 35 minutes.
The best figure is that of the run above, and the reason is the CPU time of the runs that no setting tried here can shorten without moving a figure.
The static deck and the windows move by 0.01 LSB or more with any change of their time steps (attempts 10 and 12), which is the size of the residue of their integration.
The ten carry benches, the five of the phase_short_settle fault with static decks of their own, and the 40 static decks of the static bench and its two other faults are about 92% of the ngspice time.
Their time goes to the edges of the clocks, the data and the latch states and to the evaluation of the kit's models of 2,845 transistors, of which the 48 retiming flip-flops are about half. Reading the kit's models and expanding the netlist takes about 8 s of every run of the generator, about 900 s of the run above.
The two cores are now idle for about 80 s of the run, so what is left to gain is CPU time, which needs fewer transistors or fewer runs. A circuit change that removes transistors belongs to the settling repair of issue 14.
The run above had 5 minutes 23 seconds to spare under 90 minutes, and the machine ran the same decks up to 15% slower on some days than on others (the run of commit 49be9ba), so a bench added to CI needs its price against this margin first.

Earlier CI runs
===============

.. list-table:: CI runs on a clean clone, pinned to two cores of this machine with an empty HOME
   :header-rows: 1

   * - Commit
     - What CI held
     - Wall time
     - Tests
     - Spec group (s)
     - Faults group (s)
   * - b73ef6e
     - cell bench and the DAC unit's four decks at the five CI corners, the sizing rerun in the tests
     - 47 min 47 s
     - 16 min 17 s
     - 1,882
     -
   * - 3e54774
     - the bias block's three decks added
     - 42 min 9 s
     - 15 min 47 s
     - 1,574
     -
   * - 65776dd
     - the generator's static, noise and psrr benches and three faults, the DAC unit's decks moved to ``make unit``
     - 49 min 21 s
     - 12 min 27 s
     - 1,324
     - 883
   * - 93aebea
     - the carry and glitch benches and the phase_short_settle fault, the sizing rerun moved to ``make sizing-check``
     - 2 h 5 min
     - 2 min 21 s
     - 3,835
     - 3,505
   * - 8b3b674
     - windows from a nodeset of their forced DC state, the glitch bench against the four units stepping together
     - stopped after 78 min in the faults group
     - 1 min 46 s
     - 3,363
     - stopped
   * - 2542f44
     - one core for each ngspice run of the package, the static bench as a command, the noise and psrr benches from the forced state
     - 1 h 42 min 9 s
     - 2 min 26 s of pytest
     - 3,354
     - 2,620
   * - 49be9ba
     - a deck solved once in a sign-off run, the forced states of a bench in one run, the faults reordered
     - 1 h 32 min 55 s
     - 2 min 42 s of pytest
     - 3,147
     - 2,256
   * - bdb374a
     - the tests beside the sign-off, tail_open_inl before msb_double_w
     - 1 h 30 min 2 s
     - 28 min 54 s of pytest, beside the spec group
     - 3,010
     - 2,382
   * - 8468475
     - the faults in the order tail_open_inl, msb_double_w, phase_short_settle, tail_open_span
     - 1 h 24 min 37 s
     - 16 min 16 s of pytest, beside the spec group
     - 2,983
     - 2,087

The run of commit 8b3b674 shared the machine for 44 of its 78 minutes with a CI run of commit ae9b78b on cores 0 and 1, and with single decks on the other cores. It was stopped in its faults group and the run of commit ae9b78b in its spec group, so that the run of commit 2542f44 could have the machine to itself.
The run of commit 93aebea ended with SIGNOFF FAIL, because signoff/pending named the rows settling and dnl_carry but not their items on the schematic, which a later commit adds, and because the kernel's out-of-memory killer ended one static run of the tail_open_span fault while a second CI run used the other six cores. The carry bench has since run at most two processes at once.
On the whole machine of 8 cores the CI run of commit f2f8a2f took 45 minutes of wall time and 251 minutes of CPU time, the floor of about 2 hours on 2 cores.
The spec and faults groups vary by some minutes from run to run on this shared machine.

Stand-in netlist
================

Before the benches were written, a flat stand-in netlist of NMOS slice cells was timed with ngspice, and its figures gave a first estimate of the CI budget (design review, finding R5). This part gives the stand-in, the figures and the estimate. The estimate is a first estimate from a stand-in and not a measurement of the benches, which the budget above now is.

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
