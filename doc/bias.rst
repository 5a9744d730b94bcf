==========
Bias block
==========

The bias block gives the four DAC units their cell biases VBN and VBP and their switch rails VSWN and VSWP.
It converts the reference voltage VREF into I_REF = VREF / R_REF, copies I_REF into a diode of unit cells, and sets each rail with a replica of a unit cell and its switch.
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
Each diode cell sits behind the unit switch of the array, whose gate is on VSWN, and the cells' gates are tied to the switch's drain.
The diode cells therefore have the drain voltage of a cell steered to OUT, and a cell of the array copies the diode's current without the 1.9% that a plain diode loses to the cell's output conductance.
The copy's drain is 0.17 V above that of the pass device, which costs about 0.6% of cell current and so of span, and no PMOS cascode can take the copy's drain below the diode's gate voltage.

VBP does not come from the pass device's gate.
A PMOS diode of 4 unit cells behind 4 PMOS unit switches on VSWP is fed by 4 NMOS unit cells behind their switches on VSWN.
A PMOS cell of the array then carries the current of an NMOS cell, 0.995 to 1.021 of it over the corners, where the pass device's gate would have given the PMOS cells about 0.96 of it, since the pass device has 1 V across it and a PMOS cell of the array 0.21 V.
Each 1% of PMOS to NMOS error is 0.04 LSB of DNL at every fourth code.

VBN filter
----------

VBN is the diode's gate voltage through a res_high_po resistor of 1 Mohm (W 0.35 um, L 1004 um) into 29 MOS capacitors of W 10 um and L 10 um, 20.6 pF at 0.67 V, the fewest that reach the 20 pF of the sizing table.
The sizing code chooses the filter as the smallest of its candidates whose bias share of the noise holds at every corner and crossing.
The filter's kT/C is most of the block's noise at OUT, and the amplifier adds about 1.1 uV.

Switch rails
------------

VSWN is set so that a unit cell behind its switch has its drain at a tap of R_REF, 34 of the 46 units from VSS, 0.3696 V.
The buffer_vswn amplifier compares the replica cell's drain with the tap and drives the rail, which 54 MOS capacitors decouple with 40 pF.
buffer_vswn is a symmetrical OTA, a PMOS pair on NMOS diode loads whose two sides are each copied eight times to the rail, so that the rail is its only slow node.
The replica's switch has VDD on its drain, so a switch with OUT at the bottom of the ramp holds its cell 6 to 14 mV lower, at 0.356 to 0.364 V over the corners.

VSWP is set so that a PMOS unit cell behind its switch has its drain 0.27 V below VDD.
The target is the drop of 100 load units carried by 8 NMOS unit cells behind their switches, VREF times 800 / 1472 or 0.2717 V, less the 0.6% by which the cells fall short.
The ota_vswp amplifier, a folded cascode with an NMOS input pair, compares the replica's drain with the target and drives the rail, which 6 MOS capacitors decouple with 4.5 pF.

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
     - VSWN, 40 pF
   * - ota_vswp
     - folded cascode, NMOS input, W 10 um, L 1 um
     - 2 uA
     - 4 uA
     - VSWP, 4.5 pF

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
     - gate voltage of the NMOS unit cells, through the 1 Mohm filter
   * - VBP
     - output
     - gate voltage of the PMOS unit cells
   * - VSWN
     - output
     - high level of the NMOS switch gates, decoupled with 40 pF
   * - VSWP
     - output
     - low level of the PMOS switch gates, decoupled with 4.5 pF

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
     - iref_error_pct, unit_n_error_pct, unit_p_error_pct, pmos_nmos, drain_n_v, drain_p_v, supply_ua, supply_margin_ua, pm_deg, ugf_mhz, loop_gain_db, vswn_pm_deg, vswp_pm_deg, noise_uv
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

The rail load draws 40 fC from VSWN for each NMOS line that changes and 0.9 fC for each of its cells, and gives 5 fC to VSWP for each PMOS line, in a pulse of 0.6 ns starting 0.5 ns after the step's clock edge.
These are rounded up from what the dac_unit schematic drew from its VSWN and VSWP sources at tt in a hand run of the dac_unit_path deck.

.. list-table:: Charge drawn by one unit at tt, hand run of dac_unit_path
   :header-rows: 1

   * - Code change
     - From VSWN (pC)
     - Load model (pC)
     - To VSWP (fC)
   * - 0 to 255
     - 0.519
     - 0.627
     - 8.4
   * - 255 to 0
     - 0.610
     - 0.627
     - 8.5
   * - 127 to 128
     - 0.189
     - 0.214
     - 8.5

Over a ramp this is 4.3 uA from VSWN and 1.5 uA into VSWP, six times the plan's 0.7 uA, and the reset from 1020 to 0 draws 2.5 pC where the plan has 1 pC.
The error at the end of each step is taken against the cells' currents under the mean load, held as DC in an operating point before the transient, so that the rails' steady droop counts as a gain error and not as a disturbance.
The error is the NMOS cells on at that code times the relative change of the NMOS cell's current, less the same for the PMOS cells.
The droop under the mean load is printed as vswn_droop_mv.

Results
=======

The bias_dc and bias_rail figures at the five CI corners come from the signoff run of commit 3e54774 in ``.ci/run`` on a clean clone, and the bias_start figures from ``signoff sim`` of the deck as commit 385871e changed it.
The block is its schematic.
The ranges over every corner of the specification come from ``make corners``, which runs the three decks at the 31 corners of the full set and the 11 of the crossings, on the sources of commit 3e54774 for bias_dc and bias_rail and of commit 385871e for bias_start.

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
     - -0.59
     - -0.62
     - -0.55
     - -0.65
     - -0.61
   * - PMOS cell against VREF / (R_REF 32) (%)
     - printed
     - -0.75
     - -0.80
     - -0.67
     - -1.14
     - +1.51
   * - PMOS cell over NMOS cell
     - printed
     - 0.998
     - 0.998
     - 0.999
     - 0.995
     - 1.021
   * - NMOS cell drain at the bottom of the ramp (V)
     - at least 0.35
     - 0.360
     - 0.359
     - 0.361
     - 0.357
     - 0.363
   * - PMOS cell drain below VDD at the top (V)
     - printed
     - 0.212
     - 0.213
     - 0.212
     - 0.214
     - 0.213
   * - VBN, VBP (V)
     - printed
     - 0.668, 0.994
     - 0.679, 0.943
     - 0.655, 1.062
     - 0.651, 0.698
     - 0.683, 1.311
   * - VSWN, VSWP (V)
     - printed
     - 0.951, 0.891
     - 0.944, 0.802
     - 0.953, 0.997
     - 0.940, 0.552
     - 0.957, 1.245
   * - supply current (uA)
     - printed
     - 85.8
     - 81.6
     - 89.5
     - 82.5
     - 88.0
   * - budget less supply current (uA)
     - at least 0
     - 13.0
     - 16.4
     - 9.8
     - 17.0
     - 9.8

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
     - 77.4
     - 78.7
     - 75.5
     - 77.1
     - 77.0
   * - reference loop, unity gain (MHz)
     - printed
     - 3.16
     - 2.62
     - 3.88
     - 3.85
     - 2.52
   * - reference loop, gain at 100 Hz (dB)
     - printed
     - 77.2
     - 76.2
     - 78.1
     - 77.2
     - 55.4
   * - VSWN loop, phase margin (degrees) and unity gain (MHz)
     - at least 60
     - 84.5, 0.96
     - 84.8, 0.83
     - 84.3, 1.10
     - 85.4, 0.94
     - 85.1, 0.84
   * - VSWP loop, phase margin (degrees) and unity gain (MHz)
     - at least 60
     - 100.9, 0.77
     - 101.5, 0.65
     - 100.3, 0.89
     - 100.6, 0.87
     - 102.3, 0.73
   * - noise at OUT, 1 kHz to 1 GHz (uV)
     - at most 30
     - 27.1
     - 26.5
     - 27.9
     - 27.9
     - 26.6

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
     - 113, 18.3
     - 134, 21.0
     - 97, 16.4
     - 105, 16.7
     - 120, 20.0
   * - VSWN droop under the mean load (mV)
     - printed
     - 17.3
     - 20.2
     - 15.0
     - 17.7
     - 20.1
   * - least NMOS cell drain under the load (V)
     - at least 0.35
     - 0.300
     - 0.297
     - 0.303
     - 0.296
     - 0.301
   * - largest OUT error at a step's end (LSB), at code 896
     - at most 0.1
     - 1.50
     - 3.01
     - 1.26
     - 1.48
     - 2.56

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
     - 74.7 at sf_cold_high
     - 75.5 at ff_cold_high
   * - VSWN and VSWP loops, phase margin (degrees)
     - at least 60
     - 83.9 at ff_hot_high, 100.1 at ff_cold_low
     - 84.0 at fs_cold_high_rclow, 100.3 at ff_cold_high
   * - NMOS cell drain at the bottom of the ramp (V)
     - at least 0.35
     - 0.356 at ss_cold_low
     - 0.356 at ss_cold_low_rclow
   * - noise at OUT (uV)
     - at most 30
     - 28.0 at ff_cold_low
     - 28.7 at ff_hot_low_rchigh
   * - budget less supply current (uA)
     - at least 0
     - 9.3 at ff_hot_high
     - 2.8 at fs_cold_high_rclow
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
     - 14.6 to 22.8
     - 11.4 to 28.1
   * - least NMOS cell drain under the load (V)
     - at least 0.35
     - 0.295 at fs_hot_low
     - 0.296 at ss_cold_low
   * - largest OUT error at a step's end (LSB)
     - at most 0.1
     - 3.30 at fs_hot_low
     - 3.01 at ss_hot_low

Findings
========

The reference loop meets its targets at every corner of the range and at the crossings, fs at -20 C and 1.425 V among them.
I_REF stays within 0.11% of VREF / R_REF, the phase margin is 74.7 degrees or more, and I_REF is within 0.0001% of its operating point 20 us after the supply starts to ramp.
The operating point begun with no current in the block reaches the same point, so the loop has no second state at 0.
The VBP diode and the VSWP loop have another equilibrium, with VBP near 0 V and VSWP near VDD, where the PMOS diode's switch is off and its replica asks for a rail that keeps it off.
An operating point of the whole generator with .nodeset on its latches alone found it (doc/ramp_gen.rst), and a transient from there left it within 2 us, so it is not a state that the block rests in, but an operating point can stop on it.
The generator's benches hold the latches with .ic or with sources through the operating point, which finds the normal state, and check OUT against a transient where the state matters.
The noise at OUT holds the bias share of 30 uV with 1.3 uV to spare at the worst crossing, and the supply current holds the sizing report's budget with 2.8 uA to spare at fs_cold_high_rclow, where the generator's resistor and the high supply raise the amplifiers' currents by about 17%.

VBN settles with the filter's time constant of about 21 us, and 60 us after the supply starts it is still 11 to 28 mV short, which is 9 to 22% of the cell current.
The ramp generator therefore needs about 200 us after power-up before its span settles within 0.1%.

The switch rails miss both of their targets at every corner, and both stand as stretch rows that signoff prints.
The locked pending list takes no new rows, so they are not in signoff/pending.
The unit's schematic draws six times the plan's charge from VSWN, 4.3 uA over a ramp, 0.21 pC at a segment carry and 2.5 pC at the reset of the four units.
At the reset the 40 pF rail falls by about 60 mV and the NMOS cell at the bottom of the ramp falls to 0.295 to 0.303 V, against 0.35 V.
At the segment carries the four units draw 0.86 pC within 4 steps, the rail falls by about 20 mV, and an NMOS cell steered to OUT changes its current by 7 to 19% per volt of rail.
With 896 cells on, the error at the end of the step reaches 1.3 to 3.3 LSB, against 0.1 LSB.
Three buffers were tried in hand runs at tt, all with 40 pF.
A folded cascode of 16 uA let the rail sag 120 mV over the ramp.
A pair on diode loads driving an NMOS and a fixed PMOS source of 20 uA left 1.1 LSB at code 896 against the rail's median.
The symmetrical buffer of 22 uA that the block uses left 1.3 LSB at code 896 by the bench's own measure while the VSWP amplifier still had twice its present current, and leaves 1.5 LSB in the table above.
The per-step error is the carry's charge over the decoupling, which no buffer within the budget recovers in 5 ns, so the target needs about ten times the decoupling or less charge from the rail.
In a hand run of the dac_unit_path deck with the boost followers of the NMOS output stages on a second ideal rail, VSWN gave 0.124, 0.126 and 0.039 pC for the three code changes of the table above, a quarter of the present draw.
The output stage keeps its boost follower on once the transition is over, so a second rail for it would draw a static current through the follower and the level PMOS, and the change belongs to the unit's output stage rather than to the bias block.
The carry and settling benches of the generator will show how much of this error reaches the ramp.

A PMOS cell carries 0.995 to 1.021 of an NMOS cell's current.
The 2.1% at fs_hot_high comes from the PMOS diode's switch, which has 0.05 V across it there, since a fast PMOS cell at 85 C needs only 0.27 V of gate drive and leaves its switch's drain close to its source.
It makes 0.08 LSB of DNL at every fourth code at that corner.

The rail targets moved from 0.35 V to 0.3696 V for the NMOS cell drain with this block, so the sizing table's VSWN values rose by 23 mV and the unit and cell benches now hold their rails at the new target.
``make timing`` was not run again after the move.
