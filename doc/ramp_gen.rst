==============
Ramp generator
==============

ramp_gen is the shared ramp of a column-parallel single-slope ADC.
Four 8-bit DAC units on quarter-phase clocks step one common output OUT down by one LSB every 5 ns, 1020 steps from code 0 to code 1020, which the ADC reads as 10 bits at 200 MHz.
Its schematic and symbol are written by ``python3 -m ammonite_ramp.schematic xschem`` (``make schematics``) from the sizing table, with those of the DAC unit (doc/dac_unit.rst) and the bias block (doc/bias.rst).
The generator has no layout yet, and signoff holds each of its rows on the schematic, as the items ROW/schematic.

Design
======

.. list-table:: Parts of ramp_gen
   :header-rows: 1

   * - Instance
     - Part
     - Connection
   * - xunit0 to xunit3
     - dac_unit
     - CK_k and D_k[7:0] of its phase, OUT, and the biases and rails of xbias
   * - xbias
     - bias
     - VREF, and VBN, VBP, VSWN, VSWP and VCN to the four units
   * - R_TOP
     - 2 load units of res_high_po in series, W 2.85 um, L 3.66 um
     - VDD to OUT
   * - R_BOT
     - 5 load units in series
     - OUT to VSS

The load divider sets the Thevenin source of OUT at 5/7 of VDD and its resistance R_TH at 10/7 of a load unit, 800 ohm at tt.
R_REF of the bias block is 46 units of the same resistor, so the span, I_REF times R_TH times the cell ratio, is a ratio of resistor units and of unit cells (design review R7).
The rails VSWN, VSWP and VCN are decoupled inside the bias block with 80 pF, 17 pF and 14 pF.
ramp_gen adds no supply decoupling, since VDD and VSS come from the chip's supply grid.

At code 0 every unit steers its three PMOS cells into OUT and dumps its 252 NMOS cells into VDD, which puts OUT 12 cell currents above the Thevenin source, about 1.077 V at tt.
Each step turns one more NMOS cell to OUT or one PMOS cell away from it, so that OUT falls by I_LSB times R_TH, about 0.48 mV, to about 0.587 V at code 1020.

The step into total code n is made by unit n mod 4, on the rising edge of its clock CK_k, so that unit k holds the code (n + (4 - k) mod 4) div 4 and the four codes add up to n.
Each CK_k runs at 50 MHz, a quarter period after the one before.

Ports
=====

.. list-table:: Ports of ramp_gen
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD
     - supply
     - 1.425 V to 1.575 V
   * - VSS
     - supply
     - ground
   * - VREF
     - input
     - 0.5 V from the chip's bandgap, copied across R_REF by the bias block
   * - CK0 to CK3
     - input
     - clock of each unit, 50 MHz, each a quarter period after the one before
   * - D0[7:0] to D3[7:0]
     - input
     - code of each unit, captured on the rising edge of its CK_k
   * - OUT
     - output
     - the ramp, about 1.077 V at code 0 to 0.587 V at code 1020 at tt, into the column comparators and 2 pF of wiring

.. list-table:: Timing of D_k against the rising edge of CK_k
   :header-rows: 1

   * - Figure
     - Value
     - Note
   * - setup
     - 2.0 ns
     - stated limit of the DAC unit (doc/dac_unit.rst) for the carries that ``make timing`` searches, 31 to 32 and 127 to 128 of a unit. D[7:5] falling from 111 to 000 needs more at ss_hot_low and ss_cold_low, and in use D_k changes on the falling edge of CK_k
   * - hold
     - 0.5 ns
     - stated limit of the DAC unit
   * - change of D_k
     - on the falling edge of CK_k
     - second review, case 2
   * - latency
     - 1 CK period
     - the code captured on an edge drives OUT from that edge on
   * - hold at code 0 after a reset
     - 16 steps, 4 periods of each CK_k
     - second review, case 3, as the bias_rail bench of doc/bias.rst runs it

A reset takes the four units from code 255 to 0 on four successive edges.
The ramp's first step after the reset comes only after the four units have held code 0 for 4 periods of their clocks, 80 ns, and the settling row scores every step from code 1 on (second review, case 3).

Static bench
============

The static bench (``python3 -m ammonite_ramp.static``, run by signoff in place of a deck) writes its deck with the header and netlist that signoff hands it, runs it, and finds the current of each of the 48 lines, 12 lines in each of the 4 units, into OUT, with the run's mismatch.
It runs its own deck rather than leaving it to signoff so that it waits for a free core, as every ngspice run of the package does (doc/runtime.rst).
Within one ``make signoff`` it takes the table of a run of the same deck, with the same netlist and header, from ``build/store`` when another bench or fault of that sign-off run has solved it, and says so on its standard error (doc/runtime.rst).
It holds OUT with a voltage source and runs one transient through 50 states: every line off, each line alone, and every line off again.
Each state forces the set and set_bar nodes of every slave latch with B sources in its first nanosecond, like a clock edge, and holds OUT at three levels, 0.02 V above the top of the ramp, 0.02 V below its bottom and midway.
A line's current is the source's current in its state less the mean of the two states with every line off, at the same level, and the two all-off states give the load divider's Thevenin source and resistance.
The same command then builds the 1021 levels of OUT from those currents with the behavioural transfer of the sizing report, interpolating each line's current in OUT, and prints static.dnl_lsb, static.inl_lsb and static.span_v.
DNL is the largest step error and INL the largest deviation from the least-squares line, both in LSB of that line's slope, and the span is the difference of the first and last levels.
The DNL and INL code is checked against a ramp of eight levels worked by hand, with a planted step of +0.6 LSB and one of -0.6 LSB at different codes, in both orders (``tests/test_static.py``).
The bench fails when the table is missing, short or garbled, when OUT is not at the same levels in every state, or when a line carries current of the other polarity beyond a tenth of its own nominal current, which a state out of order would show.

The states are a transient because an operating point of ramp_gen needs gmin stepping, and a DC sweep of OUT failed at its second point even after gmin and source stepping.
OUT's source has a corner at every read, so that the simulator computes a point there, and the run uses Gear integration, since the trapezoidal rule rang by about 8 uA, point to point, in the current of the OUT source.
A state that switched the latches over 100 ns rather than 1 ns drew crowbar current from the rails through the flip-flops' output stages and pulled VSWN down by 90 mV.
With the fast edge VSWN dips by about 2 mV and is back within 0.1 mV at the first read, 400 ns later.
The line currents are straight in OUT within 1.5 nA of a 19.3 uA segment, so three levels are ample.
At tt the line currents of the bench's step sizes agree within 1.4 nA with a run at a largest step of 10 ns, and the figures within 0.0001 LSB of DNL and 0.004 LSB of INL.
ngspice's bypass option cut the run time by a third but moved the line currents by 13 nA, and is not used.
Each B source's pwl ends with a flat point at the end of the run, since ngspice carried the last edge's slope on past the last point, and the last state then took half of the run's Newton iterations.
A run took 86 s on a core of its own at tt by ngspice's own accounting, on the sources of commit 8b3b674, 6 s to read and expand the netlist, 7 s for the operating point and 73 s for the transient of 2,430 time points.
Runs of the same deck with states of 0.5 us rather than 1 us, with a largest step of 1 us rather than 0.1 us, or with latch edges of 10 ns, took 7,206, 19,430 and 19,181 Newton iterations against 6,885, so the time goes to the edges of the states and not to their length, and the deck stays as it is.

Results
-------

The figures below are those of ``signoff sim signoff/ramp.toml static carry noise psrr glitch --schematic`` on the sources of the third attempt of the settling repair (Settling repair), at the five CI corners and in the static bench's 20 mismatch samples.
They come from netlists of the schematic of ramp_gen in which unit_n and unit_p are their schematics, not the cells' extracted layouts, since signoff sim writes the schematic unit_n and unit_p into the generator's decks with or without ``--schematic``.
No device of these netlists has a junction area, since xschem's LVS netlists carry no ad, as, pd or ps.

.. list-table:: Static figures at the CI corners
   :header-rows: 1

   * - Corner
     - DNL (LSB)
     - at code
     - INL (LSB)
     - at code
     - Span (V)
     - R_TH (ohm)
   * - tt
     - 0.017
     - 1008
     - 0.047
     - 1008
     - 0.4916
     - 800.1
   * - ss_hot_low
     - 0.019
     - 1008
     - 0.127
     - 1008
     - 0.4913
     - 818.3
   * - ff_cold_high
     - 0.017
     - 1008
     - 0.037
     - 1008
     - 0.4919
     - 789.7
   * - sf_cold_low
     - 0.016
     - 13
     - 0.040
     - 12
     - 0.4913
     - 786.7
   * - fs_hot_high
     - 0.112
     - 13
     - 0.227
     - 12
     - 0.4913
     - 821.4
   * - limit
     - 0.5
     -
     - 1.0
     -
     - 0.45 or more
     -

In the 20 fixed-seed mismatch samples at tt, DNL is 0.171 to 0.367 LSB and INL is 0.218 to 0.570 LSB, against 0.132 to 0.215 LSB and 0.224 to 0.474 LSB with the first design's cell of W 1.5 um and L 16 um, which has twice the area.
The span of the samples is 0.481 to 0.501 V.

Without mismatch DNL and INL are largest at code 1008, the last step of the ramp's bottom segment carries, where OUT is lowest and the NMOS lines' output impedance falls, and at fs_hot_high at codes 12 and 13, where a PMOS cell carries 1.021 of an NMOS cell's current (doc/bias.rst).
The cascodes raise the NMOS lines' output impedance at the bottom of the ramp, so INL at tt fell from 0.118 LSB with the first design to 0.047 LSB.
The span is 0.6% short of the plan's 0.495 V, the 0.6% of cell current that the copy of the pass device loses to its higher drain voltage (doc/bias.rst).
The two faults of the static rows raised DNL to 1.11 LSB at code 896 (msb_double_w) and DNL to 5.0 LSB, INL to 2.6 LSB and the span to 0.371 V (tail_open) at tt on the first design, in runs of the patched copies by ``signoff sim``.

.. image:: pictures/ramp_gen_linearity_tt.svg

.. image:: pictures/ramp_gen_linearity_sample_12.svg

The pictures are written by ``python3 -m ammonite_ramp.plots`` from the tables of that run, at tt without mismatch and for sample 12, the sample with the largest INL.

Noise and supply rejection
==========================

The noise bench runs ``python3 -m ammonite_ramp.small_signal noise`` in place of a deck (second review, case 1).
A first ngspice run holds code 510 on D and CK0 to CK3 at 0 V, forces the set and set_bar nodes of every slave latch to code 510 with voltage sources, and solves the operating point, as the windows of the carry bench do (design review R13).
It writes every node voltage, and a second run, with the clocks at VDD, passes them to its operating point as .nodeset.
The bench fails unless OUT at that operating point lies within 0.25 LSB of the first run's OUT.
The .noise analysis then integrates the output noise from 1 kHz to 1 GHz with the 2 pF load on OUT.
The psrr bench does the same with an AC run from VDD to OUT, and prints the least rejection from 1 kHz to 100 MHz and its frequency.
The load divider passes 5/7 of VDD to OUT, so the rejection at low frequencies is 2.9 dB by construction, and the column comparators must take their reference from the same supply.

An operating point from .nodeset on the latches alone found the bias block with VBP near 0 V and VSWP near VDD, an equilibrium that a transient leaves within 2 us.
Holding the latches, with .ic in a transient or with sources in an operating point, gives the normal operating point.
Before commit ae9b78b the first run clocked the code in from code 0 and ran for 20 us, and the analysis then sat 0.15 to 0.19 LSB below that transient's OUT, since VBN still settled with the filter's time constant. The forced operating point gave the same noise within 0.01 uV at the five CI corners, in a signoff sim of both forms on the same netlists.
The table below holds the figures of the signoff sim of the third attempt of the settling repair (Settling repair).

.. list-table:: Noise from 1 kHz to 1 GHz at code 510 on the schematic, against the sizing report
   :header-rows: 1

   * - Corner
     - Noise bench (uV)
     - Sizing report (uV)
     - OUT at code 510 (V)
     - Operating point against the forced state (LSB)
   * - tt
     - 98.8
     - 89.3
     - 0.8314
     - +0.0008
   * - ss_hot_low
     - 108.3
     - 94.3
     - 0.7779
     - -0.0008
   * - ff_cold_high
     - 91.9
     - 85.1
     - 0.8849
     - -0.0007
   * - sf_cold_low
     - 92.1
     - 84.3
     - 0.7780
     - +0.0008
   * - fs_hot_high
     - 107.0
     - 95.1
     - 0.8850
     - +0.0006
   * - limit
     - 120
     -
     -
     - 0.25 at most

The noise bench reads 8 to 15% above the sizing report, which adds the kit's noise of one cell with its cascode and switch for each on-cell, the load and the bias chain, and leaves out the logic, the rail buffers, VCN and the switches' gate noise through the rails.
The margin to the limit is 11.7 uV at ss_hot_low.
The analysis's operating point lies within 0.001 LSB of the forced state at every corner, and the check holds.

The psrr bench at tt reads 2.91 dB at 3.2 MHz, the least rejection of the band, against 2.92 dB by hand from the divider's 5/7 at low frequencies. In the first design the gain fell to 0.47 at 100 MHz, near the pole of R_TH and the 2 pF load, which was not read again.

The noise of the load network alone, the kit's R_TOP and R_BOT with 2.6 pF, is 38.90 uV from 1 kHz to 1 GHz at tt in ngspice, against 38.92 uV by hand from 4kT R_TH over the pole, which is 0.975 of kT/C over the band (``test_load_network_noise_against_kt_over_c_by_hand``).

Transient benches
=================

The carry and glitch benches clock the schematic of ramp_gen through its CK pins at 200 MHz, as the ADC's counters would, and measure OUT against the static bench's levels of the same netlist, corner and sample.
Both run ``python3 -m ammonite_ramp.staircase`` in place of a deck (``ammonite_ramp/staircase.py``).

Stimulus
--------

Each phase clock is an XSPICE d_osc at 50 MHz with a duty cycle of one half, gated by a d_and so that it stays low until half a step before its first edge and every master latch follows the preset code through the operating point.
The four clocks rise 5 ns apart.
Each unit has its own 8-bit synchronous counter of XSPICE d_dff, d_xor and d_and primitives, clocked on the falling edge of its CK_k, with an enable and a synchronous reset.
The counters are preset to the unit codes of the window's first code through the flip-flops' initial states.
A d_source sets the clock gates and the counters' enable and reset, 10 ns before the falling edge that reads them.
dac_bridge models put the clocks and the 32 data bits on the ports with 100 ps edges.

The clock delay of the counters' flip-flops is set so that D_k changes at a stated limit of the timing table of the ports.

.. list-table:: Timing of D_k in each window
   :header-rows: 1

   * - Timing
     - Counter delay after the falling edge
     - D_k changes
   * - setup
     - 8 ns
     - 2.0 ns before the rising edge that must capture the new code
   * - hold
     - 10.5 ns
     - 0.5 ns after the rising edge that must still capture the old code

``tests/test_staircase.py`` runs the clocks and counters of every window alone in ngspice and checks that each rising edge presents its unit's code of that slot, and that every change of D lies at 2.000 ns before an edge in the setup windows and at 0.500 ns after one in the hold window, within 2 ps.

Every window starts from the DC state of its first code.
Every slave latch is held at that code by .ic through the operating point and freed after, so that no scored step follows a jump.

The operating point of a transient with its latches held by .ic fell back to dynamic gmin stepping in every window and took about 60 s of its run (design review R13).
Each bench therefore first runs a plain operating point of each window's first code, with CK0 to CK3 at 0 V, D at the code and the set and set_bar nodes of every slave latch forced to the .ic levels by voltage sources, and writes every node voltage.
The operating points of all windows of a bench are one ngspice run, which alters the sources that differ between one code and the next, so that the netlist is read once.
The three states of the carry bench take about 29 s of one core in one run against 39 s in three, and give the same node voltages to every digit that the raw file holds at tt.
ngspice's .op is used because it does not hold .ic at all.
The window then passes every node voltage but those of VDD, VREF, CK and D to its own operating point as .nodeset, which converges in about 14 Newton iterations.
The bench fails when the window's log notes gmin or source stepping, and when OUT at the window's operating point lies more than 0.001 LSB from OUT of the forced state, and it prints the largest of these differences as state_error_lsb.
The glitch windows start the same way.

Windows
-------

.. list-table:: Windows of the carry bench
   :header-rows: 1

   * - Window
     - Codes
     - D_k at
     - Scored steps
     - What it covers
   * - top
     - 1016 to 1020, the reset of the four units on four successive edges, 16 steps at code 0, then 1 to 20
     - setup limit
     - into 1017 to 1020 and into 1 to 20
     - bit-0 steps, the PMOS to NMOS steps at codes 12 to 16, the reset residue (second review, case 3), and both supply frames
   * - major
     - 505 to 516
     - hold limit
     - into 506 to 516
     - the carries 127 to 128 at codes 509 to 512 and four steps after them
   * - bottom
     - 889 to 900
     - setup limit
     - into 890 to 900
     - the carries 223 to 224 at codes 893 to 896, with 896 NMOS cells on, and four steps after them

The windows are shorter than those of the plan (1012 to 1020 and 1 to 24, 500 to 520, 884 to 904) to keep CI within its time, and each keeps its carries, four steps before them and four after.
The reset steps and the 16 steps of the hold are not scored, and code 1 is scored with whatever residue the reset left.

Figures
-------

.. list-table:: Figures of the carry bench
   :header-rows: 1

   * - Figure
     - Definition
   * - carry.t_settle_ns
     - for every scored step, the time from the half-swing crossing of its own CK_k at the port until OUT stays within 0.25 LSB of the static level of its code, the worst over all windows
   * - carry.dnl_lsb
     - the largest magnitude of (OUT at the end of the slot before less OUT at the end of the step's slot) in LSB, less 1, over the scored steps
   * - carry.idd_ma
     - the mean current from VDD over a 20 ns frame from the edge into code 1017 (the bottom of the ramp) and from the edge into code 17 (the top), the larger of the two
   * - carry.end_error_lsb
     - printed: the largest error of OUT at the end of a scored slot against its static level

The end of a slot is the half-swing crossing of the next slot's clock at the port.
The LSB is the slope of the best-fit line of the static levels.
A step still more than 0.25 LSB from its level at the end of its slot is given the slot's length plus R_TH times 2 pF times ln(error / 0.25 LSB), the time that the output pole would take to bring that error into the band, so that its figure exceeds 5 ns and grows with the error.
The bench also writes each step's settling time, slot-end error and DNL to steps.txt in its run folder.

Checks of the measures
----------------------

``tests/test_staircase.py`` holds the measures to an RC staircase of ideal current steps, one LSB at each slot's edge into R_TH of 800 ohm and 2.6 pF.
By hand such a staircase settles to 0.25 LSB in tau ln(4 / (1 - exp(-5 ns / tau))), 3.10 ns for a tau of 2.08 ns, since each step carries the residue of the ones before, and its first step from a DC state in tau ln 4.
The worst settling time of a window of 40 steps agrees with the first within 2% and its first step with the second.
Timed from the edge of the slot before, or against the level of the code above or below, the same step misses the hand figure by more than 2%, so a swapped edge or a final level one code off fails.
With the steps of unit 1 moved to the edge of unit 2, as a short of the two phases would, every slot of unit 1 ends a whole LSB off and its step scores more than 5 ns.
The supply current of a frame is checked against a current of 1 mA with 2 mA over a quarter of the frame (1.25 mA by hand), and the glitch area against a triangle of 2 mV for 1 ns (1 pV s).
The tests also give the settling band on either side of 0.25 LSB, a missing clock edge, a frame outside the run, a scored slot that is not a step of the ramp, a garbled or missing raw file and a raw file without a measured vector, each of which must fail.

Time step
---------

Every transient of the staircase uses Gear integration, KLU, a largest step of 0.1 ns and ngspice's trtol of 7 (``xtrtol``), since ngspice lowers trtol to 1 when a deck holds XSPICE models and a window then took 1.5 times as long.
``make timestep`` runs the bottom window at ss_hot_low at those settings and at a largest step of 10 ps with trtol 1, on the same netlist.
In the run of ``make timestep`` on the sources of commit 93aebea, the 11 steps of that window agree within 0.0075 ns in settling time, against the target of 0.05 ns.
Their slot-end levels agree within 0.0202 LSB, which misses the target of 0.02 LSB by 0.0002 LSB at code 893, where OUT ends its slot 4.4 LSB from its level, and every settled step agrees within 0.001 LSB.
The miss is printed as the stretch row timestep_level of that run.
The same comparison on the plan's window of codes 884 to 904, made before the windows were shortened, gave 0.007 ns and 0.018 LSB at 0.1 ns, and 0.029 ns and 0.078 LSB at the first choice of 0.25 ns, which is why the step is 0.1 ns.

Results
-------

The figures below are those of the carry bench in the CI run of commit 93aebea on a clean clone, pinned to two cores (doc/runtime.rst), on the schematic of ramp_gen, with the schematic unit cells and no junction areas, as in the static bench's results.
Since commit 8b3b674 every window starts from the nodeset of its forced DC state.
The carry bench of the CI run of commit 2542f44 and a signoff sim of the bench on the sources of commit f2f8a2f, on the same netlists at the five CI corners, agree within 0.0085 LSB in every scored step's slot-end error and DNL and within 0.018 ns in its settling time, and the figures of the rows within 0.002 LSB and 0.002 ns, so the tables below stand. The windows' operating points agree with their forced states within 1e-7 LSB. The slot ends differ by more, up to 0.0085 LSB at code 896 at fs_hot_high, since a transient that starts from another path to the same operating point takes other time steps, and that misses the 0.001 LSB that the repair of design review R13 asked of the levels.

.. list-table:: Carry bench at the CI corners
   :header-rows: 1

   * - Corner
     - Settling (ns)
     - at code
     - Carry DNL (LSB)
     - at code
     - Worst slot-end error (LSB)
     - Supply current (mA)
   * - tt
     - 10.22
     - 896
     - 2.65
     - 893
     - +6.52
     - 1.129
   * - ss_hot_low
     - 11.01
     - 896
     - 4.36
     - 893
     - +9.83
     - 1.080
   * - ff_cold_high
     - 9.81
     - 896
     - 2.09
     - 893
     - +5.27
     - 1.170
   * - sf_cold_low
     - 9.38
     - 896
     - 1.12
     - 513
     - +4.06
     - 1.114
   * - fs_hot_high
     - 10.76
     - 896
     - 3.74
     - 893
     - +8.32
     - 1.192
   * - limit
     - 5.0
     -
     - 0.5
     -
     - 0.25, for the settling row
     - 1.5

.. list-table:: Worst step of each window
   :header-rows: 1

   * - Corner
     - top: settling (ns) at code
     - major: settling (ns) at code, slot-end error (LSB)
     - bottom: settling (ns) at code, slot-end error (LSB)
   * - tt
     - 4.22 at 13
     - 9.05 at 512, +3.13
     - 10.22 at 896, +6.52
   * - ss_hot_low
     - 4.39 at 13
     - 9.27 at 512, +3.40
     - 11.01 at 896, +9.83
   * - ff_cold_high
     - 3.94 at 13
     - 8.84 at 512, +2.84
     - 9.81 at 896, +5.27
   * - sf_cold_low
     - 3.85 at 1020
     - 8.20 at 513, +1.91
     - 9.38 at 896, +4.06
   * - fs_hot_high
     - 5.50 at 17, -0.34 LSB
     - 9.63 at 512, +4.19
     - 10.76 at 896, +8.32

The supply current meets its row with 0.31 mA to spare at the worst corner, fs_hot_high, and is larger in the frame at the top of the ramp than at the bottom, since R_BOT then carries more of the current.
Settling and the carry DNL miss at every corner, and the misses come from the carries.
Each unit's carry 223 to 224 switches 6 lines and draws the gates' charge from VSWN, so each of the four carries leaves OUT further above its level, up to +9.8 LSB at code 896 at ss_hot_low, and the steps after it recover over tens of ns (design review R12).
The major carry leaves +1.9 to +4.2 LSB in the same way.
The bench saves VSWN, VSWP and VBN with OUT, and at ss_hot_low VSWN falls by 4.7 mV at each of the four carries of the bottom window, 18.5 mV in all, and has come back by only 1.1 mV four steps later, while VBN ends the window 0.64 mV low.
In the top window, which holds the reset and the PMOS to NMOS steps, every step settles within 4.4 ns at the other four corners.
At fs_hot_high the steps into codes 16 to 18 end their slots 0.29 to 0.34 LSB below their levels and score 5.23 to 5.50 ns, the only misses at the top of the ramp. They follow the steps into codes 14 to 16, where each unit goes from 3 to 4, turns its three PMOS cells back to OUT and four NMOS cells on, and which end their slots 0.22 to 0.27 LSB larger than an LSB.
The repair is the work of issue 14 and is not part of this bench.

.. image:: pictures/carry_bottom_ss_hot_low.png

.. image:: pictures/carry_major_fs_hot_high.png

.. image:: pictures/carry_top_fs_hot_high.png

The pictures are written by ``python3 -m ammonite_ramp.staircase_plots window`` from the run folders of the same CI run, each window at its worst corner.
The upper panel shows OUT against the static level of each slot's code, the lower one each scored slot's error at its end against the band of 0.25 LSB.


Settling repair
---------------

The tables of the carry bench above are those of the NMOS output stage before the settling repair, whose follower took the switch gates' charge from VSWN, and the tables below give each attempt of the repair.
The repair (issue 14) is written up in *Design review*, section *Switch drive of the settling repair*, which holds the change as first written, the findings of its review, and the change as built, which follows the findings but was not reviewed again. Each attempt of the repair is to be recorded here with the window figures at ss_hot_low and fs_hot_high.

The first attempt lifts the switch gates from VDD through a standard-threshold follower, which stops below VSWN, and turns the level PMOS on with the other output's boost node.
Its figures come from signoff sim on the schematic, on the sources of commit 0a31a8a, which made the change. At ss_hot_low and fs_hot_high the static and carry benches ran with AMMONITE_RAMP_STORE set, so that the carry bench took the static bench's table, and the noise bench ran apart with no mismatch samples. At tt, ff_cold_high and sf_cold_low only the carry bench ran, with no mismatch samples. The CI run of commit 9027470 on the whole machine gave the same settling and carry DNL figures at sf_cold_low, 9.615 ns and 4.702 LSB.
The droop of VSWN is its fall in the bottom window from the edge before the first of the four carries 223 to 224 to its lowest point in the four slots after it, and its remainder is that at the window's end, 32 ns later.

.. list-table:: Attempt 1 against the stage before it
   :header-rows: 1

   * - Figure
     - ss_hot_low, before
     - ss_hot_low, attempt 1
     - fs_hot_high, before
     - fs_hot_high, attempt 1
   * - settling (ns) at code
     - 11.01 at 896
     - 8.94 at 509
     - 10.76 at 896
     - 7.05 at 896
   * - worst slot-end error (LSB) at code
     - +9.83 at 896
     - -2.78 at 509
     - +8.32 at 896
     - +0.87 at 896
   * - slot-end error at code 900 (LSB)
     - +5.04
     - +1.17
     -
     - +0.72
   * - VSWN droop in the bottom window, and what is left at its end (mV)
     - 18.48, 17.36
     - 4.31, 4.05
     - 18.06, 16.88
     - 3.52, 3.15
   * - VBN low at the end of the bottom window (mV)
     - 0.643
     - 0.144
     - 0.575
     - 0.092
   * - noise at code 510 (uV)
     - 115.0
     - 115.0
     -
     - 110.8
   * - DNL and INL on the static bench (LSB)
     - 0.020, 0.171
     - 0.020, 0.170
     - 0.111, 0.287
     - 0.112, 0.280

.. list-table:: Attempt 1 at the five CI corners
   :header-rows: 1

   * - Corner
     - Settling (ns) at code
     - Worst slot-end error (LSB) at code
     - Carry DNL (LSB) at code
     - Supply current (mA)
   * - tt
     - 7.11 at 897
     - +0.94 at 897
     - 1.02 at 513
     - 1.129
   * - ss_hot_low
     - 8.94 at 509
     - -2.78 at 509
     - 2.92 at 513
     - 1.081
   * - ff_cold_high
     - 6.80 at 896
     - +0.78 at 896
     - 0.25 at 893
     - 1.170
   * - sf_cold_low
     - 9.62 at 510
     - -4.70 at 510
     - 4.70 at 513
     - 1.114
   * - fs_hot_high
     - 7.05 at 896
     - +0.87 at 896
     - 0.58 at 513
     - 1.195

The first attempt cuts the rail's droop four to five times and the error after the bottom carries from +5.0 to +1.2 LSB at ss_hot_low, but it does not meet the settling row at any corner.
It also uncovers the carry's own residue, which the rail's positive error had partly hidden. In the major window the four carries 127 to 128 end their slots 2.4 to 2.8 LSB below their levels at ss_hot_low and 4.4 to 4.7 LSB below at sf_cold_low, and the bottom carries 2.0 to 2.5 LSB below at sf_cold_low.
The carry DNL at sf_cold_low grows from 1.12 to 4.70 LSB. The likely cause, not yet traced in the windows, is the level PMOS, which now lifts the gates of the lines that turn on through the last 0.2 V or so, and which is slowest where the PMOS corner is slow and cold.
The second attempt must make the last part of the lift fast at the slow PMOS corners, for example with a wider level PMOS or a follower that stops closer to VSWN, and then take more decoupling on VSWN or more drain margin for the rail's remaining error.
The bias bench's rail load and the unit's swing rows were not run again with the new stage.

The second attempt puts a cascode of its own under every NMOS cell, between the cells of a line and its switch pair, with its gate on a new rail VCN, shrinks the NMOS switch to W 0.42 um and L 0.35 um, and lifts the switch gates with an lvt follower (design review, section *Cascoded lines of the second attempt*).
VCN holds the cells' drains at 0.3043 V and VSWN the pairs' common nodes at 0.4239 V.
The sizing code then chose a smaller NMOS cell, W 1 um and L 12 um.
Its figures come from ``signoff sim signoff/ramp.toml static carry noise --schematic`` on the working tree of the second attempt, with AMMONITE_RAMP_STORE set, at the five CI corners with the static bench's 20 mismatch samples.

.. list-table:: Attempt 2 against attempt 1
   :header-rows: 1

   * - Figure
     - ss_hot_low, attempt 1
     - ss_hot_low, attempt 2
     - fs_hot_high, attempt 1
     - fs_hot_high, attempt 2
   * - settling (ns) at code
     - 8.94 at 509
     - 6.03 at 896
     - 7.05 at 896
     - 5.91 at 16
   * - worst slot-end error (LSB) at code
     - -2.78 at 509
     - +0.47 at 896
     - +0.87 at 896
     - -0.43 at 16
   * - VSWN droop in the bottom window, and what is left at its end (mV)
     - 4.31, 4.05
     - 1.83, 1.70
     - 3.52, 3.15
     - 1.52, 1.32
   * - VBN low at the end of the bottom window (mV)
     - 0.144
     - 0.019
     - 0.092
     - 0.009
   * - noise at code 510 (uV)
     - 115.0
     - 108.6
     - 110.8
     - 107.1
   * - DNL and INL on the static bench (LSB)
     - 0.020, 0.170
     - 0.019, 0.138
     - 0.112, 0.280
     - 0.112, 0.228

.. list-table:: Attempt 2 at the five CI corners
   :header-rows: 1

   * - Corner
     - Settling (ns) at code
     - Worst slot-end error (LSB) at code
     - Carry DNL (LSB) at code
     - Supply current (mA)
   * - tt
     - 3.63 at 896
     - +0.13 at 896
     - 0.08 at 1017
     - 1.151
   * - ss_hot_low
     - 6.03 at 896
     - +0.47 at 896
     - 0.33 at 893
     - 1.101
   * - ff_cold_high
     - 3.49 at 894
     - +0.11 at 894
     - 0.06 at 1
     - 1.195
   * - sf_cold_low
     - 4.30 at 510
     - +0.16 at 512
     - 0.24 at 509
     - 1.133
   * - fs_hot_high
     - 5.91 at 16
     - -0.43 at 16
     - 0.27 at 16
     - 1.219

The second attempt meets the carry DNL row at every CI corner and the settling row at three of them.
Over the 20 mismatch samples at tt the static bench gives DNL of 0.17 to 0.41 LSB and INL of 0.21 to 0.57 LSB, against 0.215 and 0.474 LSB at worst with the larger cell of attempt 1.
Two corners still miss settling, each for its own rail.
At ss_hot_low the bottom carries end +0.35 to +0.47 LSB above their levels, and a hand run of the same window on variant C of the design review, with the larger cell and VSWN held by an ideal source, settled within 4.56 ns, so most of the remaining error comes from the rails.
At fs_hot_high the steps into codes 13 to 19 of the top window, where each unit steps from 3 to 4 and its PMOS cells leave OUT, end 0.26 to 0.43 LSB low, since VSWP rises by 9.5 mV at the reset and by another 17 mV over the first 20 codes on its 4.5 pF.
That error is older than the repair. A hand run of the top window at fs_hot_high on the sources of commit caf36e3 settles in 5.51 ns at code 17, where the carry bench of attempt 1 scored its worst at the bottom window.

The third attempt keeps the cascoded lines and changes four sizes of their bias (design review, section *Rails of the third attempt*).
VSWP holds 24 MOS capacitors in place of 6, VSWN 108 in place of 54, VBN another 99 beside its filter's, and the cell's drain target moves from tap 28 to tap 27 of R_REF, 0.2935 V.
Its figures come from ``signoff sim signoff/ramp.toml static carry noise psrr glitch --schematic`` on the working tree of the third attempt, with AMMONITE_RAMP_STORE set, at the five CI corners with the static bench's 20 mismatch samples.

.. list-table:: Attempt 3 against attempt 2
   :header-rows: 1

   * - Figure
     - ss_hot_low, attempt 2
     - ss_hot_low, attempt 3
     - fs_hot_high, attempt 2
     - fs_hot_high, attempt 3
   * - settling (ns) at code
     - 6.03 at 896
     - 4.91 at 896
     - 5.91 at 16
     - 3.26 at 1020
   * - worst slot-end error (LSB) at code
     - +0.47 at 896
     - +0.23 at 896
     - -0.43 at 16
     - -0.11 at 16
   * - VSWN droop in the bottom window, and what is left at its end (mV)
     - 1.83, 1.70
     - 0.92, 0.89
     - 1.52, 1.32
     - 0.77, 0.72
   * - VBN at its lowest in the bottom window, and low at its end (mV)
     - not read, 0.019
     - 0.027, 0.006
     - not read, 0.009
     - 0.012, 0.003
   * - noise at code 510 (uV)
     - 108.6
     - 108.3
     - 107.1
     - 107.0
   * - DNL and INL on the static bench (LSB)
     - 0.019, 0.138
     - 0.019, 0.127
     - 0.112, 0.228
     - 0.112, 0.227

.. list-table:: Attempt 3 at the five CI corners
   :header-rows: 1

   * - Corner
     - Settling (ns) at code
     - Worst slot-end error (LSB) at code
     - Carry DNL (LSB) at code
     - Supply current (mA)
   * - tt
     - 3.08 at 1020
     - +0.09 at 1020
     - 0.08 at 1017
     - 1.151
   * - ss_hot_low
     - 4.91 at 896
     - +0.23 at 896
     - 0.26 at 513
     - 1.100
   * - ff_cold_high
     - 3.31 at 895
     - +0.09 at 894
     - 0.07 at 1
     - 1.195
   * - sf_cold_low
     - 4.43 at 510
     - -0.18 at 512
     - 0.26 at 509
     - 1.133
   * - fs_hot_high
     - 3.26 at 1020
     - -0.11 at 16
     - 0.19 at 13
     - 1.219

On the carry bench's netlists and windows the third attempt settles within 5 ns at the five CI corners, with 0.09 ns to spare at ss_hot_low, and meets the carry DNL row and every other binding row with it.
It does not meet the settling and carry DNL rows on the schematic.
Both fail at the segment carries of the upper ramp, for example the steps into codes 125 to 128, once the unit cells are their layouts and the devices carry their junction areas (issue 31).
The carry bench's netlists hold neither the layouts nor the junction areas, and its windows hold neither of the first two segment carries (team review R17).
Over the 20 mismatch samples at tt the static bench gives DNL of 0.17 to 0.37 LSB and INL of 0.22 to 0.57 LSB.
Hand runs of variant D of the design review, with the drain target at tap 26 and without the VBN capacitors, settled in 3.82 ns at ss_cold_low and 4.05 ns at fs_cold_low, the lift's hardest corners outside CI (team review R24). The built change was not run there.
Each window starts from a DC state (R16), so on the same netlists the whole ramp (Whole ramp) is the check of the carries into the other segments and of the rails' mean droop.
The bench's margin at ss_hot_low is small. The bottom window there ends its carries 0.19 to 0.23 LSB above their levels against the band of 0.25 LSB, where the steps after them end 0.09 LSB above theirs, and the hand runs of the design review put most of the rest on the kick that VBN takes at each carry.

Whole ramp
----------

``make ramp`` runs the ramp bench (``python3 -m ammonite_ramp.staircase ramp``) at tt, outside CI, through ``signoff/ramp.extra-ramp.toml``.
It clocks the whole 200 MHz ramp from the DC state of code 0 to code 1020 with the carry bench's clocks, counters and time step, saves only the vectors that the measures read, and runs the static deck on the same netlist.
It prints the DNL and best-fit INL of the 1021 slot-end levels, the same figures of the static levels, their differences and the worst settling time, and writes ramp.txt with each code's static level, slot-end level and settling time.

The run of ``make ramp`` on the sources of commit 93aebea took 1 hour 55 minutes of one core and printed the following, on the schematic.

.. list-table:: Whole 200 MHz ramp at tt against the static bench
   :header-rows: 1

   * - Figure
     - Slot-end levels of the ramp
     - Static levels
     - Difference
   * - DNL (LSB)
     - 2.82 at code 893
     - 0.018 at code 1008
     - 2.80
   * - best-fit INL (LSB)
     - 5.36 at code 896
     - 0.118 at code 1008
     - 5.24
   * - worst settling (ns)
     - 10.83 at code 896
     -
     -
   * - steps ending beyond 0.25 LSB of their level
     - 939 of 1020, the first at code 63
     -
     -

.. image:: pictures/ramp_dynamic_inl_tt.png

The picture is written by ``python3 -m ammonite_ramp.staircase_plots ramp`` from ramp.txt of that run.

The difference lies far beyond 0.1 LSB and has the cause that the carry bench traces in its windows (design review R12).
Every carry of a unit's lines draws the switch gates' charge from VSWN, and the rail and VBN recover more slowly than the carries come, so the slot-end levels drift above the static ones as more cells are on.
The mean error at the slot ends grows from +0.18 LSB over codes 1 to 100 to +2.05 LSB over codes 400 to 600 and +4.89 LSB over codes 900 to 1020, with its largest excursions of up to +9.6 LSB after the segment carries.
The INL of the slot-end levels shows a tooth every 64 codes, where each unit's bit 4 carries, and a deep notch every 128 codes at the segment carries.
At code 896 the whole ramp ends its slot +9.56 LSB from its level, against +6.52 LSB in the carry bench's bottom window at tt, which starts from the DC state of code 889.
The window therefore leaves out about 3 LSB that the rails and VBN build up over the 889 steps before it, and its figures understate the error of a real ramp at the bottom segment carries. With the rail disturbance of the repaired design below 0.1 LSB the two must agree, and ``make ramp`` is the check of that.
The make ramp figures must come within the specification's DNL and INL after the repair of issue 14.

Glitch
------

The glitch bench (``python3 -m ammonite_ramp.staircase glitch``, stretch, tt) compares the interleaved ramp with the same ramp made by a DAC that is not interleaved, as *A Ramp-wave Generator with Interleaved DACs for Single-slope ADC*, section 3, does (design review R14).
It runs two windows, each from the DC state of its first code.
In the first, all four clocks rise on the same edge once a period, and the four units step from 127 to 128 together on one edge, from code 508 to code 512, and hold for the next period.
In the second, the clocks keep their quarter phases, and the four units step through the same carries in turn, codes 509 to 512, from code 504 on.
The glitch impulse of a step is the area of OUT outside the band between its levels at the start and the end of its slot, over the slot, which is the whole 20 ns period for the step together and 5 ns for each interleaved step.
glitch.ratio is the impulse of the step together over the largest impulse of the four interleaved carries.
The bench also prints both impulses in pV s, together_pvs and interleaved_pvs.

By superposition the step together carries the sum of the four units' glitches, so the ratio can reach 4 only when the four units' impulses are equal, and it shows how alike the units are rather than how small a glitch is.
The largest interleaved impulse is the figure that tracks the design. It is held to the settling budget of design review R15, about 0.35 LSB ns or 0.17 pV s for a carry, through the settling row.

``tests/test_staircase.py`` holds the ratio to a hand case of four interleaved glitches of 10, 20, 15 and 5 mV for 1 ns and a glitch together of their sum, 50 pV s over 20 pV s, whichever carry holds the largest, and runs the clocks and counters of both windows alone in ngspice to check that every unit presents code 128 on the one edge of the first window.

.. list-table:: Glitch bench at tt on the schematic, signoff sim of the third attempt of the settling repair
   :header-rows: 1

   * - Figure
     - Third attempt
     - First design, CI run of commit 2542f44
   * - impulse of the four units stepping together (pV s)
     - 4.08
     - 33.62
   * - largest impulse of the interleaved carries into codes 509 to 512 (pV s)
     - 1.03
     - 7.70
   * - glitch.ratio
     - 3.97
     - 4.37
   * - specification's stretch target
     - 4 at least
     - 4 at least

The cascoded lines and their lighter gates cut the largest interleaved impulse seven times, to about 2.1 LSB ns, which is still some six times the budget of design review R15, while every step of the carry bench's windows settles within 5 ns on its netlists.
The ratio now lies just below the superposition bound of 4 and misses the stretch target by 0.03.
With the first design it came out above 4, since the four carries on one edge then drew four times the switch gates' charge from VSWN at once, and the step together ended its slot only 1.72 LSB below its first level rather than 4.
Before design review R14 the bench compared one unit stepping alone with the interleaved carry, and read 0.99 in the CI run of commit 93aebea, since an interleaved step is one unit stepping alone.

Cross-check of the static levels
================================

``make crosscheck`` runs the crosscheck bench at tt, ``python3 -m ammonite_ramp.crosscheck run`` in place of a deck.
It runs the static deck and a transient of the whole generator on the same netlist.
The transient is clocked by XSPICE d_source stimulus on the four phases through codes 0 to 24, jumps to code 500 on one edge of every clock, and steps through codes 501 to 520.
Each code is held for 400 ns and the jump for 5 us, and OUT is read 2 ns before the next edge.
It prints the largest difference between the transient's OUT and the static bench's level of the same code, in LSB of the behavioural ramp.

``make crosscheck`` on the sources of commit e517324 took 20 minutes of one core and printed the following at tt.

.. list-table:: Transient against the static levels at tt
   :header-rows: 1

   * - Codes
     - Transient less static level (LSB)
   * - 0 to 24
     - -0.000 to +0.004
   * - 500 to 508
     - +0.276 to +0.277
   * - 509 to 512
     - +0.319 to +0.326
   * - 513 to 520
     - +0.282 to +0.285

The levels near the top of the ramp agree within 0.004 LSB.
From code 500 on, the transient sits about 0.28 LSB above the static levels, which misses the issue's 0.1 LSB and is explained and listed rather than met.
The jump from code 24 to 500 turns on 476 cell currents in one edge, and OUT creeps back down for tens of microseconds after it.
A run with 60 us rather than 5 us after the jump, on the same sources with only that hold changed, left 0.197 to 0.247 LSB, so the offset shrinks with the wait.
The operating point at code 510, which the noise bench solves with the transient's voltages as .nodeset, lies at 0.831146 V at tt, within 0.012 LSB of the static level of 0.831140 V, while the noise bench's transient 20 us after the same kind of jump still reads 0.16 LSB higher.
The static levels therefore agree with the generator's DC state, and the offset is the slow recovery from a jump that a ramp, stepping one code at a time, never makes.
The steps between codes 500 and 520 agree within 0.05 LSB.
The 0.04 LSB more at codes 509 to 512 follows the carry of unit 1 from 127 to 128 at code 509, which switches six lines and dips VSWN, and fades within four codes, 1.6 us.
The static bench reads its currents 400 ns after each line alone switches, where the rail has recovered to within 0.1 mV.
What recovers over tens of microseconds after the jump has not been traced.

Faults
======

.. list-table:: Faults of the generator's schematic
   :header-rows: 1

   * - Fault
     - Patch
     - Must fail
   * - msb_double_w
     - tests/faults/msb_double_w.patch: unit 0 is drawn from a copy of the unit in which one of the 32 cells of segment 7 has W 3 um
     - spec dnl/schematic
   * - tail_open_inl
     - tests/faults/tail_open.patch: unit 3 is drawn from a copy of the unit whose NMOS cells have their source strap, and with it their bodies, on a net of their own
     - spec inl/schematic
   * - tail_open_span
     - the same patch
     - spec span/schematic
   * - phase_short_settle
     - tests/faults/phase_short.patch: units 1 and 2 are drawn from a copy of the unit whose clock buffer outputs are ports, and those ports of the two units are joined
     - spec settling/schematic

Each patch changes the schematic generator in signoff's copy of the project, whose build, ``make schematics netlists``, draws the faulty unit as a copy of the unit's schematic, so that the other three units stay as they are.
``tests/test_faults.py`` applies each patch to a copy and checks that the faulty unit differs from the unit in those cells alone.
The LVS half of the phase short, which the plan also asks for, comes with the layout.

In the signoff run of the sources of commit e517324 on this machine, msb_double_w raised DNL/schematic to 1.07 to 1.15 LSB at code 896 at the five CI corners, where unit 0 turns segment 7 on.
tail_open raised DNL to 5.0 to 5.1 LSB and INL to 2.6 to 2.8 LSB and cut the span to 0.370 V at every corner.
In that run the tail_open faults missed at ss_hot_low and sf_cold_low, because the static bench refused its table there.
With the strap open the dead NMOS lines of unit 3 carried up to 454 nA of the other polarity at the bottom of the ramp, through the shared floating strap into the cells of the line that was on, and the bench's order check took that for states out of order.
The check now refuses a line only when its current of the other polarity passes a tenth of the line's own nominal current, since a state out of order shows a whole line of the wrong sign.
The post step on the same tables then gives the figures above at all five corners, and in the CI run of commit 65776dd the faults check passed all three faults at every corner.

The fault phase_short_settle cannot be caught yet, since the settling row fails without it (Transient benches), and signoff's faults check counts only a row that passes without the fault and fails with it.
A run of the carry bench at tt on a patched copy of commit 93aebea (``signoff sim`` on the schematic) shows what the fault does.
The shorted clocks make units 1 and 2 step on one edge, so one slot in four ends about 1 LSB from its level.
The worst step of the top window goes from 4.22 ns to 7.44 ns, its worst slot-end error from +0.16 to +1.15 LSB and its largest DNL from 0.10 to 0.92 LSB, while the figures of the whole bench, set by the bottom segment carries, move only from 10.22 to 10.27 ns of settling.
The fault stands in signoff/pending until the settling row is met.
