========
DAC unit
========

The DAC unit turns an 8-bit code on D[7:0] into a current at OUT, one of the four units of the ramp generator.
It captures D on the rising edge of CK, decodes bits 5 to 7 into seven thermometer segments, and steers 255 unit cells between OUT and a dump through one switch pair per line.
Its schematic and symbol, and those of its logic cells, are written by ``python3 -m ammonite_ramp.schematic xschem`` (``make schematics``) from the sizing table and the logic rows of ``ammonite_ramp.logic``, so that the sizing model of the logic and the schematic are the same circuit.
The unit has no layout yet, and signoff runs its benches on the schematic.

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
The PMOS lines go to OUT on a 0, since PMOS cells push current into OUT and NMOS cells pull it, and so every code step moves OUT down by one cell's current.

Each switch of a pair is one unit switch per cell, written as the kit's device with m equal to the cell count.
The kit selects its model bins on the whole width, so one device of 32 fingers of 1 um is not 32 unit switches, and at W 4 um, L 0.5 um with 4 fingers its bin fails ngspice's parameter check.

The clock buffer is two inverters from CK to CLK_B and CLK, skewed for the rising edge of CK, the only edge that captures.
The flip-flop's master is a transmission gate into a latch with a weak keeper of L 4 um, transparent while CK is low.
Its slave is written through transmission gates and drives the pair with a low-swing output stage, from VSS to VSWN for an NMOS pair and from VSWP to VDD for a PMOS pair.
The decoder is static CMOS with two stages on every line, and its output inverters have a PMOS of W 1.5 um so that they overpower the master's keeper within about 1.3 ns at the slow corners.
All logic devices off the clock path have L of at least 0.5 um and, but for those output inverters, the minimum width of 0.42 um, which holds the leakage at fs_hot_high (design review R4).

The two gate signals of a pair are designed to cross where both switches conduct, so that the tail always has a path (design review R1).
An NMOS pair crosses above half of its swing from VSS, and a PMOS pair below half of its swing from VSWP.
The sizing model gives crossings at 0.55 to 0.58 of the swing for the NMOS pairs and 0.34 to 0.37 for the PMOS pairs at ss_hot_low (doc/sizing.rst).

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

The search was run by ``make timing`` on this release's logic, and its run printed the figures above.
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
No deck sets KLU: on the lines deck at tt, KLU took 45,022 Newton iterations for 45 ns where Sparse 1.3 took 7,502, and ran 2.9 times as long.

.. list-table:: Decks of the unit bench
   :header-rows: 1

   * - Deck
     - Stimulus
     - Figures
   * - dac_unit_lines
     - 13 codes of 38 ns (0, each binary bit alone, each segment on top of the ones below), OUT at the bottom of the ramp for 14 ns, then 12 ns at the middle and 12 ns at the top
     - the current of each line and the unit's DNL at each level, from ``benches/dac_unit_lines.py``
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
