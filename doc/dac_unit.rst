========
DAC unit
========

The DAC unit turns an 8-bit code on D[7:0] into a current at OUT, one of the four units of the ramp generator.
It captures D on the rising edge of CK, decodes bits 5 to 7 into seven thermometer segments, and steers 255 unit cells between OUT and a dump through one switch pair per line.
Its schematic and symbol, and those of its logic cells, are written by ``python3 -m ammonite_ramp.schematic xschem`` (``make schematics``) from the sizing table and the logic rows of ``ammonite_ramp.logic``, so that the sizing model of the logic and the schematic are the same circuit.
The unit has no layout yet, and signoff runs its benches on the schematic through ``make unit``, which CI leaves out since the generator's benches (doc/ramp_gen.rst) need its time.

Design
======

.. list-table:: Lines of the unit
   :header-rows: 1

   * - Line
     - Cells
     - Cell
     - Flip-flop
     - Switch pair
     - To OUT when
   * - bit0
     - 1
     - unit_p
     - flop_p
     - PMOS, W 1 um, L 0.35 um, m 1
     - D[0] is 0
   * - bit1
     - 2
     - unit_p
     - flop_p
     - PMOS, W 1 um, L 0.35 um, m 2
     - D[1] is 0
   * - bit2 to bit4
     - 4, 8, 16
     - unit_n
     - flop_n
     - NMOS, W 1 um, L 0.5 um, m 4, 8, 16
     - the bit is 1
   * - segment1 to segment7
     - 32 each
     - unit_n
     - flop_n
     - NMOS, W 1 um, L 0.5 um, m 32
     - D[7:5] is at least the segment's number

The cells of a line share one common node, the tail, with the sources of its switch pair.
NMOS lines dump into VDD and PMOS lines into VSS.
The PMOS lines go to OUT on a 0, since PMOS cells push current into OUT and NMOS cells pull it, and so every code step moves OUT down by one cell's current times R_TH.

Each switch of a pair is one unit switch per cell, written as the kit's device with m equal to the cell count.
The kit selects its model bins on the whole width, so one device of 32 fingers of 1 um is not 32 unit switches, and at W 4 um, L 0.5 um with 4 fingers its bin fails ngspice's parameter check.

The clock buffer is two inverters from CK to CLK_B and CLK, skewed for the rising edge of CK, the only edge that captures.
The flip-flop's master is a transmission gate into a latch with a weak keeper of L 4 um, transparent while CK is low.
Its slave is written through transmission gates and drives the pair with a low-swing output stage, from VSS to VSWN for an NMOS pair and from VSWP to VDD for a PMOS pair.
In the NMOS output stage a standard-threshold follower from VDD lifts each switch gate to below VSWN, and a PMOS from VSWN, turned on as the output's park NMOS turns off, sets the final level, so that most of the gates' charge comes from VDD (design review, section *Switch drive of the settling repair*). The follower is the unit's one device that is not an lvt device.
The decoder is static CMOS with two stages on every line, and its output inverters have a PMOS of W 1.5 um so that they overpower the master's keeper within about 1.3 ns at the slow corners.
All logic devices off the clock path have L of at least 0.5 um and, but for those output inverters, the minimum width of 0.42 um, which holds the leakage at fs_hot_high (design review R4).

The two gate signals of a pair are designed to cross where both switches conduct, so that the tail always has a path (design review R1).
An NMOS pair crosses above half of its swing from VSS, and a PMOS pair below half of its swing from VSWP.
The clock-path run of the sizing model at ss_hot_low, from the latest ``make sizing``, crosses the segment pair at 0.56 to 0.58 of its swing and the bit 1 pair at 0.25 to 0.27.

Ports
=====

.. list-table:: Ports of dac_unit
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 1.425 to 1.575 V, the logic, the PMOS cells and the NMOS dumps
   * - VSS
     - supply
     - ground, the NMOS cells and the PMOS dumps
   * - VBN
     - input
     - gate bias of the NMOS unit cells
   * - VBP
     - input
     - gate bias of the PMOS unit cells
   * - VSWN
     - input
     - high level of the NMOS switch gates, from the bias block's replica
   * - VSWP
     - input
     - low level of the PMOS switch gates, from the bias block's replica
   * - CK
     - input
     - the unit's clock, 50 MHz, captures D on its rising edge
   * - D[7:0]
     - input
     - the code, changed on the falling edge of CK
   * - OUT
     - output
     - the summing node, held by the load between 0.53 and 1.13 V

Timing at the ports
===================

D is captured on the rising edge of CK and must change on its falling edge (second review, case 2).
The latency is one CK period, since the code captured on edge k drives OUT from edge k on, one clock path later.
The limits below are stated in ``ammonite_ramp.timing``, which searches the unit's own setup and hold at the five CI corners by bisection to 20 ps on the sizing model of its logic (``make timing``).
The dac_unit_setup bench then drives the schematic with D changing exactly at the stated limits.

.. list-table:: Timing of D against the rising edge of CK
   :header-rows: 1

   * - Figure
     - Stated limit
     - Found, worst of the CI corners
     - Worst corner
   * - setup
     - 2.0 ns
     - 1.354 ns
     - sf_cold_low, 31 to 32
   * - hold
     - 0.5 ns
     - -0.116 ns
     - ff_cold_high, 31 to 32
   * - latency
     - 1 CK period
     - 1 CK period
     - every corner

The figures above are those that ``make timing`` printed on the sources of commit 6ecf191, whose logic is this release's, with the NMOS cell's drain at 0.35 V. The search has not been run since the target moved to 0.3696 V, and the setup deck at the stated limits still passes (Results).
The setup is set by the decoder's lines, which pass two gates before their flip-flops, and is the same on both transitions searched.
A negative hold means that D may change slightly before the edge and still not be taken.
The search covers the CI corners only, and the crossings of the sizing report were not searched.

Unit bench
==========

Five decks in ``benches/`` drive the unit's schematic through signoff, each with one purpose.
Each biases the unit from a diode-connected unit_n and unit_p at the sizing table's unit current, buffered by a controlled source because the gates of 255 cells hold a charge that the first edges would otherwise move by about 14 mV.
VSWN and VSWP come from replicas of a cell and its switch, held at the drain targets of the sizing table.
The clock and the codes come from XSPICE d_source files written by ``python3 -m ammonite_ramp.stimulus benches`` (``make stimulus``), or from a counter of XSPICE toggle flip-flops, through dac_bridge with 100 ps edges.
A nodeset starts every slave at 0, since a latch alone has a balanced operating point.
The path, step and setup decks integrate with Gear, since the trapezoidal rule stalled on a flip-flop's edge at tt in one run.
Every run has reltol 1e-4 from the [spice] section of signoff/ramp.toml. No deck sets KLU. On the first 45 ns of an early version of the lines deck at tt, KLU took 45,022 Newton iterations where Sparse 1.3 took 7,502, and ran 2.9 times as long.

.. list-table:: Decks of the unit bench
   :header-rows: 1

   * - Deck
     - Stimulus
     - Figures
   * - dac_unit_lines
     - 13 codes of 38 ns (0, each binary bit alone, each segment on top of the ones below), OUT at the bottom of the ramp for 14 ns, then 12 ns at the middle and 12 ns at the top
     - the current of each line and the unit's DNL at each level, from ``python3 -m ammonite_ramp.unit_dnl lines``
   * - dac_unit_path
     - codes 0, 255, 0, 127, 128, 127 at 50 MHz, OUT held at the top of the ramp
     - clock path on rising and falling codes, line skew, crossing levels, common-node swing of the segment 4 and bit 1 pairs
   * - dac_unit_step
     - codes 127, 127, 128, 128 at 50 MHz into two copies of the unit
     - glitch at OUT into R_TOP, R_BOT and 2.6 pF, and the logic current of a copy with its cells off and its supplies measured apart
   * - dac_unit_setup
     - the carries 31 to 32 and 127 to 128 with D changing at the stated setup before an edge and at the stated hold after one
     - the share of each step taken 12 to 19 ns after the edge, against 1 and 0
   * - dac_unit_transfer
     - codes 0 to 255 from the counter at 50 MHz, OUT held at the middle of the ramp, at tt only
     - the DNL of the 256 codes and its largest difference from the DNL of the same run's line currents

The unit's DNL is computed by ``ammonite_ramp.unit_dnl`` in units of the unit's mean cell current, the endpoint slope of its 256 levels.
A line's current is the difference of the currents into OUT's source at two codes, so the PMOS lines, which go to OUT on a 0, count with the same sign as the NMOS ones.
The tests check it against a DNL worked by hand for one planted NMOS line and one planted PMOS line.

The transfer deck takes about 32 minutes of one core, so CI leaves it out, and ``make transfer`` runs it through the extra configuration ``signoff/ramp.extra-transfer.toml``.
The other four decks ran in CI until the generator's benches came, and now run through ``make unit`` and the extra configuration ``signoff/ramp.extra-unit.toml``, at the five CI corners.
On this machine the setup deck stopped at the clock edge of 125 ns at tt with a time step too small, where the CI run of commit 3e54774 had passed, and it now sets rshunt to 1 Tohm. Run through that configuration at the five CI corners, it then gives setup and hold errors of at most 0.00012 of the step.

Results
=======

The figures below come from the signoff run of commit 3e54774 on a clean clone, in ``.ci/run`` on two cores, at the five CI corners. That commit moved the NMOS cell's drain target, at which the benches hold VSWN, from 0.35 V to 0.3696 V (doc/bias.rst).
The unit is its schematic, but for its unit cells, which are the extracted layouts of unit_n and unit_p, since signoff supplies the library's cells ahead of the copies in the unit's netlist.
Crossings are shares of each pair's swing from its low rail, and setup and hold errors are shares of the step.

.. list-table:: Figures of the unit bench at the CI corners
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - ss_hot_low
     - ff_cold_high
     - sf_cold_low
     - fs_hot_high
   * - clock path, rising codes (ns)
     - at most 1.0
     - 0.584
     - 0.784
     - 0.442
     - 0.630
     - 0.600
   * - clock path, falling codes (ns)
     - at most 1.0
     - 0.553
     - 0.742
     - 0.421
     - 0.594
     - 0.577
   * - skew of 12 lines (ps)
     - printed
     - 144
     - 196
     - 110
     - 146
     - 184
   * - skew at 127 to 128 (ps)
     - printed
     - 172
     - 232
     - 129
     - 172
     - 208
   * - crossing, segment 4 pair
     - above 0.5
     - 0.61
     - 0.59
     - 0.62
     - 0.59
     - 0.64
   * - crossing, bit 1 pair
     - below 0.5
     - 0.20
     - 0.19
     - 0.20
     - 0.47
     - 0.10
   * - common-node swing, segment 4 (mV)
     - at most 50
     - 56.5
     - 59.6
     - 47.9
     - 82.0
     - 39.7
   * - common-node swing, bit 1 (mV)
     - at most 50
     - 63.7
     - 63.2
     - 63.1
     - 83.4
     - 69.2
   * - mean cell current, bottom (nA)
     - printed
     - 595.4
     - 595.4
     - 594.9
     - 595.0
     - 595.4
   * - mean cell current, middle (nA)
     - printed
     - 595.5
     - 595.6
     - 595.0
     - 595.2
     - 595.5
   * - mean cell current, top (nA)
     - printed
     - 595.6
     - 595.7
     - 595.1
     - 595.3
     - 595.6
   * - unit DNL, bottom (LSB)
     - at most 0.5
     - 0.019
     - 0.013
     - 0.020
     - 0.070
     - 0.016
   * - unit DNL, middle (LSB)
     - at most 0.5
     - 0.029
     - 0.024
     - 0.030
     - 0.079
     - 0.005
   * - unit DNL, top (LSB)
     - at most 0.5
     - 0.044
     - 0.040
     - 0.043
     - 0.091
     - 0.042
   * - logic current, carry period (uA)
     - at most 50
     - 47.8
     - 45.4
     - 51.0
     - 40.5
     - 75.0
   * - logic current, quiet period (uA)
     - at most 50
     - 11.5
     - 10.8
     - 12.3
     - 9.7
     - 27.3
   * - glitch at 127 to 128 (pV s)
     - printed
     - 6.32
     - 12.56
     - 2.46
     - 11.50
     - 4.79
   * - setup error, 31 to 32
     - at most 0.05
     - 0.0000
     - 0.0000
     - 0.0000
     - 0.0000
     - 0.0001
   * - setup error, 127 to 128
     - at most 0.05
     - 0.0000
     - 0.0000
     - 0.0000
     - 0.0000
     - 0.0001
   * - hold error, 31 to 32
     - at most 0.05
     - 0.0000
     - 0.0000
     - 0.0000
     - 0.0000
     - 0.0001
   * - hold error, 127 to 128
     - at most 0.05
     - 0.0000
     - 0.0000
     - 0.0000
     - 0.0000
     - 0.0001

The transfer deck was run once by ``make transfer`` on the sources of commit 6ecf191, with the NMOS cell's drain at 0.35 V, at tt, and has not been run since the target moved.
Its 256 codes have a worst DNL of 0.024 LSB, at code 236, and differ from the DNL of the same run's line currents by at most 0.0016 LSB, at code 235, against the bound of 0.05 LSB.

Findings
========

The clock path on the schematic is 0.78 ns at ss_hot_low, within the sizing target of 1.0 ns.
The schematic has no wire capacitance, and the sizing model, which puts 25 fF on each clock wire and 30 fF on each pair's gates, gives 0.90 ns at the same corner.
These figures are of the output stage before the settling repair. With the stage of its first attempt the sizing model gives 0.947 ns at ss_hot_low, and a hand run of the unit's path deck with the stage gave 0.81 ns for the rise and a crossing of the segment pair at 0.57 of its swing at the same corner. ``make unit`` has not been run with the new stage.

The pairs cross where both switches conduct at every CI corner, the NMOS pairs at 0.59 to 0.64 of their swing and the PMOS pairs at 0.10 to 0.47.
The PMOS crossing comes closest to half at sf_cold_low, where the slow PMOS of the output stage lifts the rising gate late.
The common node still swings 40 to 82 mV on the segment 4 pair, beyond the project's 50 mV at tt, ss_hot_low and sf_cold_low, and 63 to 83 mV on the bit 1 pair at every corner. With the cell's drain at 0.35 V the segment pair swung 32 to 71 mV.
While the gates cross, the tail follows the gate that is further on, so it moves by about the crossing's distance from the on rail, less the drop of V_GS at half the current.
Meeting 50 mV needs a drive whose on-going gate reaches its rail before the other gate leaves it, which this output stage does not give.
Both misses stand as stretch rows of signoff/ramp.extra-unit.toml, which ``make unit`` prints. The locked pending list takes no new rows, so they are not in signoff/pending.

The unit's DNL from its line currents stays within 0.092 LSB at every level of OUT and every corner.
It is largest at sf_cold_low, where a PMOS cell carries about 2.5% less than an NMOS cell and the steps between the PMOS and the NMOS bits show it.
The mean cell current is 595 to 596 nA against the reference of 606.5 nA, since a cell has 0.3696 V across it while the bench's reference diode has its gate voltage. The bias block puts its own diode behind a switch for this reason (doc/bias.rst).

The logic of one unit with its cells off draws 10 to 27 uA over a quiet clock period and 40 to 75 uA over the period of the carry 127 to 128, when six lines and the decoder switch.
The carry period misses the budget of 50 uA per unit at fs_hot_high and ff_cold_high.
The budget is an average over the ramp, which toggles about two lines per clock, and the sizing model's average at fs_hot_high is 45 uA per unit (doc/sizing.rst).
The miss stands as a stretch row of signoff/ramp.extra-unit.toml, which ``make unit`` prints, until the generator's supply bench measures the average. The locked pending list takes no new rows, so it is not in signoff/pending.

The glitch of the carry 127 to 128 into the load network is 2.5 to 12.6 pV s, the most at ss_hot_low.
A line that turns on pulls its tail down by about 30 mV and recharges it over several ns.
In a copy of the setup deck run by hand at ss_hot_low with the current into a held OUT written out, the carry 31 to 32 was about 1 LSB short of its final current 5 ns after the edge, 0.26 LSB short after 7 ns and 0.03 LSB after 10 ns.
That run had the trapezoidal rule and an earlier PMOS output stage, which does not drive the segment lines.
The generator's settle bench will show what this costs against the settling row with the load's own time constant.

At the stated setup and hold the captured share of each step is within 0.0001 of 1 and 0.0002 of 0, so the unit takes the new code at the setup limit and keeps the old one at the hold limit.
