==========
Bias block
==========

The bias block gives the four DAC units their cell biases VBN and VBP, their switch rails VSWN and VSWP, and VCN, the gate of the cascodes under the NMOS cells.
It converts the reference voltage VREF into I_REF = VREF / R_REF, copies I_REF into a diode of unit cells, and sets each rail with a replica of a unit cell, its cascode and its switch.
Its schematic and symbol, and those of its three amplifiers, are written by ``python3 -m ammonite_ramp.schematic xschem`` (``make schematics``) from the sizing table and the rows of ``ammonite_ramp.bias``.
The block has no layout yet, and signoff runs its benches on the schematic.

Design
======

Reference loop
--------------

A PMOS pass device of 8 PMOS unit cells feeds R_REF, a string of 46 load units of res_high_po (W 2.85 um, L 3.66 um), the unit of R_TOP and R_BOT.
The amplifier ota_reference holds the top of R_REF at VREF, so I_REF is VREF / R_REF, 19.4 uA at tt, and the span is a ratio of resistor units (design review R7).
It is a folded cascode with a PMOS input pair, whose output range reaches the pass device's gate at every corner, from 0.61 V at sf_cold_low to 1.19 V at fs_hot_high.
The pass device is the only device between VDD and the reference node.

The gates of the pass device and its copy, 16 PMOS unit cells, are the dominant pole of the loop, and the reference node with R_REF is the second.
The loop needs no other compensation.

Mirrors and diodes
------------------

A copy of the pass device, also 8 PMOS unit cells, feeds the NMOS diode of 32 unit cells (k_ref of the sizing table).
Each diode cell sits under the cascode and behind the unit switch of the array, whose gates are on VCN and VSWN, and the cells' gates are tied to the switch's drain.
The diode cells therefore have the drain voltage of a cell of the array, and a cell of the array copies the diode's current without what a plain diode would lose to the cell's output conductance.
The copy's drain is 0.17 V above that of the pass device, which costs about 0.6% of cell current and so of span, and no PMOS cascode can take the copy's drain below the diode's gate voltage.

VBP does not come from the pass device's gate.
A PMOS diode of 4 unit cells behind 4 PMOS unit switches on VSWP is fed by 4 NMOS unit cells under their cascodes and behind their switches.
A PMOS cell of the array then carries the current of an NMOS cell, 0.995 to 1.021 of it over the corners, where the pass device's gate would have given the PMOS cells about 0.96 of it, since the pass device has 1 V across it and a PMOS cell of the array 0.21 V.
Each 1% of PMOS to NMOS error is 0.04 LSB of DNL at every fourth code.

VBN filter
----------

VBN is the diode's gate voltage through a res_high_po resistor of 200 kohm (W 0.35 um, L 200.1 um) into 29 MOS capacitors of W 10 um and L 10 um, 20.6 pF at 0.67 V, the fewest that reach the 20 pF of the sizing table.
The sizing code chooses the filter as the smallest of its candidates whose bias share of the noise holds at every corner and crossing.
Another 99 such capacitors, about 70 pF, hold VBN against the kick that a carry's switching lines give it through the cells' gate-drain capacitance, which reaches every cell that is on (design review, section *Rails of the third attempt*).
The filter's kT/C is most of the block's noise at OUT, and the amplifier adds about 1.1 uV.

Switch rails
------------

The NMOS replica is a unit cell under its cascode and behind its switch, with VDD on the switch's drain.
VCN is set so that the replica cell's drain sits at a tap of R_REF, 27 of the 46 units from VSS, 0.2935 V, and VSWN so that the replica's common node, the switch's source, sits at tap 39, 0.4239 V (design review, sections *Cascoded lines of the second attempt* and *Rails of the third attempt*).
Two buffer_vswn amplifiers compare the two nodes with their taps. VSWN is decoupled by 108 MOS capacitors, 80 pF, and VCN by 20, 14 pF, beside the cascodes' own gates.
buffer_vswn is a symmetrical OTA, a PMOS pair on NMOS diode loads whose two sides are each copied eight times to the rail, so that the rail is its only slow node.
The replica's switch has VDD on its drain, so a switch with OUT at the bottom of the ramp needs more gate voltage and holds its common node 13 to 25 mV lower at ss_hot_low (design review, finding T3). The cascode keeps the cell's drain at the target all the same.

VSWP is set so that a PMOS unit cell behind its switch has its drain 0.27 V below VDD.
The target is the drop of 100 load units carried by 8 NMOS unit cells behind their switches, VREF times 800 / 1472 or 0.2717 V, less the 0.6% by which the cells fall short.
The ota_vswp amplifier, a folded cascode with an NMOS input pair, compares the replica's drain with the target and drives the rail, which 24 MOS capacitors decouple with 13 to 18 pF over the corners.

The sizing table's rail voltages come from the same targets, so the unit benches hold their E-source rails at them.

Amplifier bias
--------------

A resistor of 476 kohm (W 0.35 um) from VDD into an NMOS diode sets 2 uA, from which PMOS and NMOS diodes give the current-source gates PB and NB and two narrow diodes give the cascode gates PC and NC.
The generator has no state without current, so the reference loop needs no start-up circuit.
Its current follows VDD and the resistor's corner.

.. list-table:: Amplifiers
   :header-rows: 1

   * - Amplifier
     - Topology
     - Tail
     - Design current
     - Load
   * - ota_reference
     - folded cascode, PMOS input, W 20 um, L 1 um
     - 2 uA
     - 4 uA
     - pass device and copy gates
   * - buffer_vswn
     - symmetrical OTA, PMOS input, W 40 um, L 0.5 um, mirror gain 8
     - 4 uA
     - 22 uA
     - VSWN, 80 pF, and VCN, 14 pF, one amplifier each
   * - ota_vswp
     - folded cascode, NMOS input, W 10 um, L 1 um
     - 2 uA
     - 4 uA
     - VSWP, 17 pF

Ports
=====

.. list-table:: Ports of bias
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.5 V +/-5%
   * - VREF
     - input
     - 0.5 V reference voltage, a MOS gate
   * - VBN
     - output
     - gate voltage of the NMOS unit cells, through the 200 kohm filter
   * - VBP
     - output
     - gate voltage of the PMOS unit cells
   * - VSWN
     - output
     - high level of the NMOS switch gates, decoupled with 80 pF
   * - VSWP
     - output
     - low level of the PMOS switch gates, decoupled with 17 pF
   * - VCN
     - output
     - gate voltage of the NMOS cascodes, decoupled with 14 pF

Bias benches
============

Three decks in ``benches/`` run the schematic, each with bench elements only around the block.

.. list-table:: Bias benches
   :header-rows: 1

   * - Deck
     - What it runs
     - Figures
   * - bias_dc
     - The operating point with one cell of each polarity steered by its switch, the NMOS one at the bottom of the ramp and the PMOS one at its top. The loop gains in AC. The noise of VBN, referred to OUT by ``python3 -m ammonite_ramp.bias noise``.
     - iref_error_pct, unit_n_error_pct, unit_p_error_pct, pmos_nmos, drain_n_v (the NMOS cell and cascode together), cell_n_v, vcn_v, drain_p_v, supply_ua, supply_margin_ua, pm_deg, ugf_mhz, loop_gain_db, vswn_pm_deg, vcn_pm_deg, vswp_pm_deg, noise_uv
   * - bias_start
     - VDD ramped from 0 V in 10 us with every node at 0 V, to 60 us. Then an operating point begun with the pass device off and the generator, VBN and the rails at 0 V.
     - start_error_pct, vbn_start_mv, vswn_start_mv, start_op_error_pct
   * - bias_rail
     - The rails loaded with the switch gates' charge of the four units through a ramp, the reset from 1020 to 0, a hold of 16 steps and the first 128 steps of the next ramp. ``python3 -m ammonite_ramp.bias rail`` takes each step's OUT error.
     - drain_n_min_v, vswn_droop_mv, rail_out_lsb, rail_out_code

I_REF is the current of R_REF, and its error is that of the reference node against VREF, since R_REF carries the pass current alone.
The cell currents are compared with VREF / (46 R_unit 32), R_unit measured on one load unit at VREF.

The loop gains are taken from the closed loops, whose inverting inputs are wired to the nodes they regulate, as T = H / (1 - H) with H the response of the regulated node to its target.
The loads that the plan gives, the pass device and its copy and the rails' decoupling, stay in place.
At tt the reference loop reads 77.4 degrees, 3.16 MHz and 77.2 dB this way in the CI run of commit 3e54774, and 79.4 degrees, 3.29 MHz and 76.9 dB in a hand run of the same block that broke the loop at the amplifier's input with 1 GH in series and injected through 1 F.

The noise at OUT is the noise density of VBN times the gm of the 504 NMOS cells on at code 510, into R_TH parallel with 2.6 pF, from 1 kHz to 1 GHz (design review R9).
``tests/test_bias.py`` compares it once with the chain by hand, the filter's kT/C and the amplifier's input noise through the mirror to the filter's corner. It reads 27.25 uV against 27.73 uV by hand at tt, of which 27.71 uV is the filter's kT/C.

The rail load draws 4 fC from VSWN for each NMOS line that changes and 0.05 fC for each of its cells, and gives 5 fC to VSWP for each PMOS line, in a pulse of 0.6 ns starting 0.5 ns after the step's clock edge.
The NMOS figures are rounded up from the droop of VSWN on its 40 pF in the generator's carry windows with the cascoded lines of the second attempt, 1.45 mV over the four carries 223 to 224 at tt, about 15 fC for each unit's carry of four lines and 60 cells, and 3.4 mV over the reset of the four units at fs_hot_high, about 34 fC for each unit's reset of ten lines.
The load model gives 19 fC for such a carry and 53 fC for such a reset, and over a ramp 0.40 uA from VSWN and 1.5 uA into VSWP.
The first drive drew 0.19 pC at a carry and 2.5 pC at the reset, ten times as much, since its follower took the gates' charge from VSWN and its switches had three times the gate.
The error at the end of each step is taken against the cells' currents under the mean load, held as DC in an operating point before the transient, so that the rails' steady droop counts as a gain error and not as a disturbance.
The error is the NMOS cells on at that code times the relative change of the NMOS cell's current, less the same for the PMOS cells.
The droop under the mean load is printed as vswn_droop_mv.

Results
=======

The figures at the five CI corners come from ``signoff sim signoff/ramp.toml bias_dc bias_start bias_rail --schematic`` on the sources of the third attempt of the settling repair, whose bias block this document describes.
The block is its schematic.
The ranges over every corner of the specification come from ``make corners`` on the same sources, which runs the three decks at the 31 corners of the full set and the 11 of the crossings.

.. list-table:: Reference, cells and supply at the CI corners
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - ss_hot_low
     - ff_cold_high
     - sf_cold_low
     - fs_hot_high
   * - I_REF against VREF / R_REF (%)
     - within 1
     - -0.006
     - -0.006
     - -0.005
     - -0.006
     - -0.085
   * - NMOS cell against VREF / (R_REF 32) (%)
     - printed
     - -0.67
     - -0.74
     - -0.62
     - -0.74
     - -0.69
   * - PMOS cell against VREF / (R_REF 32) (%)
     - printed
     - -0.87
     - -0.93
     - -0.77
     - -1.24
     - +1.38
   * - PMOS cell over NMOS cell
     - printed
     - 0.998
     - 0.998
     - 0.999
     - 0.995
     - 1.021
   * - NMOS cell and cascode at the bottom of the ramp (V)
     - at least 0.35
     - 0.407
     - 0.399
     - 0.410
     - 0.403
     - 0.410
   * - NMOS cell's drain at the bottom of the ramp (V)
     - printed
     - 0.292
     - 0.291
     - 0.293
     - 0.290
     - 0.297
   * - PMOS cell drain below VDD at the top (V)
     - printed
     - 0.212
     - 0.213
     - 0.211
     - 0.214
     - 0.213
   * - VBN, VBP (V)
     - printed
     - 0.694, 0.994
     - 0.714, 0.943
     - 0.675, 1.062
     - 0.673, 0.698
     - 0.713, 1.311
   * - VSWN, VSWP, VCN (V)
     - printed
     - 1.032, 0.891, 0.876
     - 1.037, 0.803, 0.870
     - 1.021, 0.997, 0.879
     - 0.999, 0.552, 0.865
     - 1.062, 1.245, 0.885
   * - supply current (uA)
     - printed
     - 108.8
     - 102.6
     - 114.6
     - 102.7
     - 113.5
   * - budget less supply current (uA)
     - at least 0
     - 10.0
     - 15.4
     - 4.7
     - 16.8
     - 4.3

.. list-table:: Loops and noise at the CI corners
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - ss_hot_low
     - ff_cold_high
     - sf_cold_low
     - fs_hot_high
   * - reference loop, phase margin (degrees)
     - at least 60
     - 78.0
     - 79.2
     - 76.2
     - 77.8
     - 77.4
   * - reference loop, unity gain (MHz)
     - printed
     - 3.28
     - 2.71
     - 4.01
     - 4.00
     - 2.60
   * - reference loop, gain at 100 Hz (dB)
     - printed
     - 77.2
     - 76.2
     - 78.1
     - 77.2
     - 55.4
   * - VSWN loop, phase margin (degrees) and unity gain (MHz)
     - at least 60
     - 87.2, 0.48
     - 87.3, 0.41
     - 87.1, 0.55
     - 87.7, 0.47
     - 87.0, 0.45
   * - VCN loop, phase margin (degrees) and unity gain (MHz)
     - at least 60
     - 74.4, 2.45
     - 74.7, 2.09
     - 74.1, 2.82
     - 76.2, 2.44
     - 80.7, 1.60
   * - VSWP loop, phase margin (degrees) and unity gain (MHz)
     - at least 60
     - 100.1, 0.20
     - 100.8, 0.17
     - 99.5, 0.23
     - 100.0, 0.22
     - 100.5, 0.19
   * - noise at OUT, 1 kHz to 1 GHz (uV)
     - at most 30
     - 15.4
     - 15.1
     - 15.4
     - 16.0
     - 14.9

.. list-table:: Start-up and rails at the CI corners
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - ss_hot_low
     - ff_cold_high
     - sf_cold_low
     - fs_hot_high
   * - I_REF at 20 us against its operating point (%)
     - within 1
     - 0.0000
     - 0.0001
     - 0.0001
     - 0.0001
     - 0.0001
   * - operating point begun at 0, I_REF error (%)
     - printed
     - 0.006
     - 0.006
     - 0.005
     - 0.006
     - 0.085
   * - VBN short of its operating point at 20 us and 60 us (mV)
     - printed
     - 80.6, 9.7
     - 100.9, 11.7
     - 65.0, 8.1
     - 72.5, 8.5
     - 86.0, 10.7
   * - VSWN short of its operating point at 20 us (mV)
     - printed
     - 35.0
     - 43.9
     - 28.8
     - 32.5
     - 36.8
   * - VSWN droop under the mean load (mV)
     - printed
     - 1.59
     - 1.86
     - 1.39
     - 1.63
     - 1.70
   * - least voltage across an NMOS cell and its cascode under the load (V)
     - at least 0.35
     - 0.404
     - 0.396
     - 0.407
     - 0.400
     - 0.407
   * - largest OUT error at a step's end (LSB), at code 16
     - at most 0.1
     - 0.052
     - 0.114
     - 0.025
     - 0.121
     - 0.174

.. list-table:: Worst figures of make corners over the full set and the crossings
   :header-rows: 1

   * - Figure
     - Target
     - Full set, 31 corners
     - Crossings, 11 corners
   * - I_REF against VREF / R_REF (%)
     - within 1
     - -0.111 at fs_hot_low
     - -0.085 at fs_hot_high
   * - reference loop, phase margin (degrees)
     - at least 60
     - 75.6 at sf_cold_high
     - 76.2 at ff_cold_high
   * - VSWN, VCN and VSWP loops, phase margin (degrees)
     - at least 60
     - 86.5 at sf_hot_high, 73.2 at sf_hot_high, 99.4 at ff_cold_low
     - 87.0 at fs_hot_high, 73.5 at fs_cold_high_rclow, 99.4 at fs_cold_high_rclow
   * - NMOS cell and cascode at the bottom of the ramp (V)
     - at least 0.35
     - 0.398 at ss_cold_low
     - 0.397 at ss_cold_low_rclow
   * - noise at OUT (uV)
     - at most 30
     - 16.0 at sf_cold_low
     - 16.1 at sf_hot_low_rchigh
   * - budget less supply current (uA)
     - at least 0
     - 3.5 at ff_hot_high
     - -5.6 at fs_cold_high_rclow
   * - PMOS cell over NMOS cell
     - printed
     - 0.995 to 1.021
     - 0.995 to 1.021
   * - I_REF at 20 us against its operating point (%)
     - within 1
     - 0.0001
     - 0.0001
   * - VBN short of its operating point at 60 us (mV)
     - printed
     - 7.0 to 12.9
     - 5.4 to 16.3
   * - least voltage across an NMOS cell and its cascode under the load (V)
     - at least 0.35
     - 0.394 at ss_cold_low
     - 0.394 at ss_cold_low_rclow
   * - largest OUT error at a step's end (LSB)
     - at most 0.1
     - 0.201 at fs_hot_low
     - 0.325 at sf_hot_low_rchigh

Findings
========

The reference loop meets its targets at every corner of the range and at the crossings, fs at -20 C and 1.425 V among them.
I_REF stays within 0.11% of VREF / R_REF, the phase margin is 75.6 degrees or more, and I_REF is within 0.0001% of its operating point 20 us after the supply starts to ramp.
The operating point begun with no current in the block reaches the same point, so the loop has no second state at 0.
The VBP diode and the VSWP loop have another equilibrium, with VBP near 0 V and VSWP near VDD, where the PMOS diode's switch is off and its replica asks for a rail that keeps it off.
An operating point of the whole generator with .nodeset on its latches alone found it (doc/ramp_gen.rst), and a transient from there left it within 2 us, so it is not a state that the block rests in, but an operating point can stop on it.
The generator's benches hold the latches with .ic or with sources through the operating point, which finds the normal state, and check OUT against a transient where the state matters.

The three rail loops keep 73 degrees of phase margin or more everywhere. The VCN loop, on its 14 pF and the cascodes' gates, has the least, and VSWN's unity gain fell to about 0.45 MHz on its 80 pF.
The noise at OUT is about half the bias share of 30 uV, since the 99 capacitors that hold VBN against the carries' kick also filter it.
They also slow VBN, which is 5 to 16 mV short of its operating point 60 us after the supply starts, 3 to 10% of the cell current at a gm/I of about 6 per V, so the ramp generator needs some hundreds of us after power-up before its span settles within 0.1%.
The supply current holds the sizing report's budget, whose allowance for the amplifiers rose from 60 to 80 uA with the VCN buffer, everywhere but at the crossing fs_cold_high_rclow, where the generator's resistor and the high supply raise the amplifiers' currents and the block takes 5.6 uA more. The generator's own supply row, measured by its carry bench, holds (doc/ramp_gen.rst).

The rail load's error at the end of a step, which models the rails' disturbance with a sensing cell, is 0.03 to 0.17 LSB at the CI corners and 0.33 LSB at worst at the crossings, against the target of 0.1 LSB, a stretch row that signoff prints.
With the first drive it was 1.3 to 3.3 LSB. The figure comes from a pulse load on an ideal sensing cell, and the generator's carry bench, which holds the lines, the rails and VBN together, is the binding measure and meets 5 ns at the CI corners (doc/ramp_gen.rst).
The least voltage across an NMOS cell and its cascode under the load, 0.394 V, keeps 40 mV above the plan's 0.35 V.

A PMOS cell carries 0.995 to 1.021 of an NMOS cell's current.
The 2.1% at fs_hot_high comes from the PMOS diode's switch, which has 0.05 V across it there, since a fast PMOS cell at 85 C needs only 0.27 V of gate drive and leaves its switch's drain close to its source.
It makes 0.08 LSB of DNL at every fourth code at that corner.

The rail targets moved from 0.35 V to 0.3696 V for the NMOS cell drain with this block, and with the cascoded lines to 0.2935 V for the cell's drain and 0.4239 V for the switch pair's common node, and the unit and cell benches hold their rails at the targets of the sizing table.
``make timing`` ran again on the sources of commit 3944f05, and its setup and hold are those of doc/dac_unit.rst.
