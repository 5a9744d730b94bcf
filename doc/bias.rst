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

The pass device's gate capacitance, about 2.5 pF with its copy, is the dominant pole of the loop, and the reference node with R_REF is the second.
The loop needs no other compensation.

Mirrors and diodes
------------------

A copy of the pass device, also 8 PMOS unit cells, feeds the NMOS diode of 32 unit cells (k_ref of the sizing table).
Each diode cell sits behind the unit switch of the array, whose gate is on VSWN, and the cells' gates are tied to the switch's drain.
The diode cells therefore have the drain voltage of a cell steered to OUT, and a cell of the array copies the diode's current without the 1.9% that a plain diode loses to the cell's output conductance.
The copy's drain is 0.17 V above that of the pass device, which costs about 0.6% of cell current and so of span, and no PMOS cascode can take the copy's drain below the diode's gate voltage.

VBP does not come from the pass device's gate.
A PMOS diode of 4 unit cells behind 4 PMOS unit switches on VSWP is fed by 4 NMOS unit cells behind their switches on VSWN.
A PMOS cell of the array then carries the current of an NMOS cell, 0.995 to 1.021 of it over the corners, where the pass device's gate would have given the PMOS cells 0.95 of it, since the pass device has 1 V across it and a PMOS cell of the array 0.21 V.
Each 1% of PMOS to NMOS error is 0.04 LSB of DNL at every fourth code.

VBN filter
----------

VBN is the diode's gate voltage through a res_high_po resistor of 1 Mohm (W 0.35 um, L 1004 um) into 29 MOS capacitors of W 10 um and L 10 um, 20.6 pF at 0.67 V, the fewest that reach the 20 pF of the sizing table.
The sizing code chooses the filter as the smallest of its candidates whose bias share of the noise holds at every corner and crossing.
The filter's kT/C is most of the block's noise at OUT, and the amplifier adds about 1.6 uV.

Switch rails
------------

VSWN is set so that a unit cell behind its switch has its drain at a tap of R_REF, 34 of the 46 units from VSS, 0.3696 V.
The buffer_vswn amplifier compares the replica cell's drain with the tap and drives the rail, which 54 MOS capacitors decouple with 40 pF.
buffer_vswn is a symmetrical OTA: a PMOS pair on NMOS diode loads whose two sides are each copied eight times to the rail, so that the rail is its only slow node.
The replica's switch has VDD on its drain, so a switch with OUT at the bottom of the ramp holds its cell 8 to 12 mV lower, at 0.357 to 0.364 V.

VSWP is set so that a PMOS unit cell behind its switch has its drain 0.27 V below VDD.
The target is the drop of 100 load units carried by 8 NMOS unit cells behind their switches, 0.2717 VREF / 0.5 V less the copy's error.
The ota_vswp amplifier, a folded cascode with an NMOS input pair, compares the replica's drain with the target and drives the rail, which 6 MOS capacitors decouple with 4.5 pF.

The sizing table's rail voltages come from the same targets, so the unit benches hold their E-source rails at them.

Amplifier bias
--------------

A resistor of 476 kohm (W 0.35 um) from VDD into an NMOS diode sets 2 uA, from which PMOS and NMOS diodes give the current-source gates PB and NB and two narrow diodes give the cascode gates PC and NC.
The generator has no state without current, so the reference loop needs no start-up circuit.
Its current follows VDD and the resistor corner, from 1.7 to 2.3 uA.

.. list-table:: Amplifiers
   :header-rows: 1

   * - Amplifier
     - Topology
     - Tail
     - Supply current at tt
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
At tt the reference loop reads 77.4 degrees, 3.16 MHz and 77.2 dB this way (signoff sim of bias_dc at the head of this work), and 79.4 degrees, 3.29 MHz and 76.9 dB in a hand run of the same block that broke the loop at the amplifier's input with 1 GH in series and injected through 1 F.

The noise at OUT is the noise density of VBN times the gm of the 504 NMOS cells on at code 510, into R_TH parallel with 2.6 pF, from 1 kHz to 1 GHz (design review R9).
``tests/test_bias.py`` compares it once with the chain by hand, the filter's kT/C and the amplifier's input noise through the mirror to the filter's corner: 28.38 uV against 28.24 uV at tt, of which 28.20 uV is the filter.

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

RESULTS_PLACEHOLDER
