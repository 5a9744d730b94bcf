========
DAC unit
========

The DAC unit turns an 8-bit code on D[7:0] into a current at OUT, one of the four units of the ramp generator.
It captures D on the rising edge of CK, decodes bits 5 to 7 into seven thermometer segments, and steers 255 unit cells between OUT and a dump through one switch pair per line, each NMOS cell under a cascode of its own.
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
     - Cascode
     - Switch pair
     - To OUT when
   * - bit0
     - 1
     - unit_p
     - flop_p
     -
     - PMOS, W 1 um, L 0.35 um, m 1
     - D[0] is 0
   * - bit1
     - 2
     - unit_p
     - flop_p
     -
     - PMOS, W 1 um, L 0.35 um, m 2
     - D[1] is 0
   * - bit2 to bit4
     - 4, 8, 16
     - unit_n
     - flop_n
     - NMOS, W 1 um, L 0.5 um, m 4, 8, 16
     - NMOS, W 0.42 um, L 0.35 um, m 4, 8, 16
     - the bit is 1
   * - segment1 to segment7
     - 32 each
     - unit_n
     - flop_n
     - NMOS, W 1 um, L 0.5 um, m 32
     - NMOS, W 0.42 um, L 0.35 um, m 32
     - D[7:5] is at least the segment's number

The sources of a line's switch pair share one common node, the tail. A PMOS line's cells sit on the tail. An NMOS line's cells share a drain node, and one cascode for each cell, with its gate on VCN, joins that node to the tail, so that the cells' drains stay at VCN's target however the tail moves (design review, section *Cascoded lines of the second attempt*).
NMOS lines dump into VDD and PMOS lines into VSS.
The PMOS lines go to OUT on a 0, since PMOS cells push current into OUT and NMOS cells pull it, and so every code step moves OUT down by one cell's current times R_TH.

Each switch of a pair and each cascode is one unit device per cell, written as the kit's device with m equal to the cell count.
The kit selects its model bins on the whole width, so one device of 32 fingers of 1 um is not 32 unit switches, and at W 4 um, L 0.5 um with 4 fingers its bin fails ngspice's parameter check.

The clock buffer is two inverters from CK to CLK_B and CLK, skewed for the rising edge of CK, the only edge that captures.
The flip-flop's master is a transmission gate into a latch with a weak keeper of L 4 um, transparent while CK is low.
Its slave is written through transmission gates and drives the pair with a low-swing output stage, from VSS to VSWN for an NMOS pair and from VSWP to VDD for a PMOS pair.
In the NMOS output stage an lvt follower from VDD lifts each switch gate to near VSWN, and a PMOS from VSWN, turned on as the output's park NMOS turns off, sets the final level, so that most of the gates' charge comes from VDD (design review, sections *Switch drive of the settling repair* and *Cascoded lines of the second attempt*). At the fast corners the follower stops above VSWN and gives the held gate about 0.1 uA at ff_cold_high, which the PMOS returns to the rail whatever the code. At the hot corners of 1.575 V outside CI it gives some uA, more than the VSWN buffer sinks (design review, finding T5).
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
   * - VCN
     - input
     - gate bias of the NMOS cascodes, from the bias block's replica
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
     - 2.0 ns for the carries searched, 31 to 32 and 127 to 128. D[7:5] falling from 111 to 000 needs more at ss_hot_low and ss_cold_low, and in use D changes on the falling edge of CK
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

The figures above are those that ``make timing`` printed on the sources of commit 3944f05, with the lvt follower, the switch of W 0.42 um and the cascoded lines, the same to the picosecond as those of commit 6ecf191 with the first drive.
The setup is set by the decoder's lines, which pass two gates before their flip-flops, and is the same on both transitions searched, in neither of which a segment turns off.
A negative hold means that D may change slightly before the edge and still not be taken.
The search covers the CI corners only, and the crossings of the sizing report were not searched.

Unit bench
==========

Five decks in ``benches/`` drive the unit's schematic through signoff, each with one purpose.
Each biases the unit from a diode-connected unit_n and unit_p at the sizing table's unit current, buffered by a controlled source because the gates of 255 cells hold a charge that the first edges would otherwise move by about 14 mV.
VSWN, VCN and VSWP come from replicas held at the targets of the sizing table. The NMOS replica is a cell, its cascode and its switch, with one controlled source driving VCN until the cell's drain sits at its target and another driving VSWN until the tail does.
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

The figures below come from ``make unit`` on the sources of the third attempt of the settling repair, at the five CI corners.
The netlists hold the unit and its cells unit_n and unit_p as schematics, not as the cells' extracted layouts, and no device in them has a junction area, since xschem's LVS netlists carry no ad, as, pd or ps. The benches hold the NMOS cell's drain at 0.2935 V and the switch pairs' common node at 0.4239 V.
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
     - 0.539
     - 0.722
     - 0.409
     - 0.581
     - 0.555
   * - clock path, falling codes (ns)
     - at most 1.0
     - 0.519
     - 0.693
     - 0.395
     - 0.561
     - 0.533
   * - skew of 12 lines (ps)
     - printed
     - 100
     - 134
     - 77
     - 98
     - 137
   * - skew at 127 to 128 (ps)
     - printed
     - 127
     - 170
     - 96
     - 124
     - 163
   * - crossing, segment 4 pair
     - above 0.5
     - 0.54
     - 0.52
     - 0.56
     - 0.51
     - 0.58
   * - crossing, bit 1 pair
     - below 0.5
     - 0.20
     - 0.19
     - 0.20
     - 0.47
     - 0.10
   * - common-node swing, segment 4 (mV)
     - at most 50
     - 129.0
     - 136.9
     - 121.1
     - 133.6
     - 120.2
   * - common-node swing, bit 1 (mV)
     - at most 50
     - 63.7
     - 63.2
     - 63.1
     - 83.4
     - 69.2
   * - mean cell current, bottom (nA)
     - printed
     - 589.1
     - 585.0
     - 589.9
     - 589.9
     - 586.0
   * - mean cell current, middle (nA)
     - printed
     - 589.1
     - 585.2
     - 589.9
     - 589.9
     - 586.0
   * - mean cell current, top (nA)
     - printed
     - 589.0
     - 585.2
     - 589.9
     - 589.9
     - 586.0
   * - unit DNL, bottom (LSB)
     - at most 0.5
     - 0.015
     - 0.041
     - 0.006
     - 0.044
     - 0.066
   * - unit DNL, middle (LSB)
     - at most 0.5
     - 0.004
     - 0.032
     - 0.004
     - 0.052
     - 0.045
   * - unit DNL, top (LSB)
     - at most 0.5
     - 0.010
     - 0.015
     - 0.016
     - 0.065
     - 0.009
   * - logic current, carry period (uA)
     - at most 50
     - 42.9
     - 40.5
     - 47.6
     - 36.5
     - 70.6
   * - logic current, quiet period (uA)
     - at most 50
     - 11.7
     - 10.9
     - 14.2
     - 9.8
     - 28.6
   * - glitch at 127 to 128 (pV s)
     - printed
     - 1.44
     - 2.48
     - 0.82
     - 2.74
     - 1.50
   * - setup error, 31 to 32
     - at most 0.05
     - 0.0001
     - 0.0002
     - 0.0000
     - 0.0000
     - 0.0000
   * - setup error, 127 to 128
     - at most 0.05
     - 0.0000
     - 0.0002
     - 0.0000
     - 0.0000
     - 0.0000
   * - hold error, 31 to 32
     - at most 0.05
     - 0.0000
     - 0.0000
     - 0.0000
     - 0.0000
     - 0.0000
   * - hold error, 127 to 128
     - at most 0.05
     - 0.0000
     - 0.0000
     - 0.0000
     - 0.0000
     - 0.0000

The transfer deck was run once by ``make transfer`` on the sources of commit 6ecf191, with the NMOS cell's drain at 0.35 V, at tt, and has not been run since the target moved.
Its 256 codes have a worst DNL of 0.024 LSB, at code 236, and differ from the DNL of the same run's line currents by at most 0.0016 LSB, at code 235, against the bound of 0.05 LSB.

Findings
========

The clock path on the schematic is 0.72 ns at ss_hot_low, within the sizing target of 1.0 ns.
The schematic has no wire capacitance, and the sizing model, which puts 25 fF on each clock wire and 30 fF on each pair's gates, gives 0.896 ns at the same corner (doc/sizing.rst).

The pairs cross where both switches conduct at every CI corner, the NMOS pairs at 0.51 to 0.58 of their swing and the PMOS pairs at 0.10 to 0.47.
The NMOS crossing comes closest to half at sf_cold_low, and the PMOS crossing at the same corner, where the slow PMOS of the output stage lifts the rising gate late.

The common node of the segment 4 pair swings 120 to 137 mV and that of the bit 1 pair 63 to 83 mV, beyond the project's 50 mV at every corner.
The cascode leaves the NMOS pair's common node only its own drain, the switches' sources and their overlap, so the same gap between the falling and the rising gate moves it further than before, 40 to 82 mV with the first drive, while the charge that it takes through OUT is smaller. The cell's drain below the cascode moves by about 1.2 to 1.4 mV (doc/cell_bench.rst).
While the gates cross, the tail follows the gate that is further on, so it moves by about the crossing's distance from the on rail, less the drop of V_GS at half the current.
Meeting 50 mV needs a drive whose on-going gate reaches its rail before the other gate leaves it, which this output stage does not give.
Both misses stand as stretch rows of signoff/ramp.extra-unit.toml, which ``make unit`` prints.

The unit's DNL from its line currents stays within 0.066 LSB at every level of OUT and every corner.
The mean cell current is 585 to 590 nA against the bench's reference of 606.5 nA, since a cell has 0.2935 V across it while the bench's reference diode has its gate voltage. The bias block puts its own diode under a cascode and behind a switch for this reason (doc/bias.rst).

The logic of one unit with its cells off draws 10 to 29 uA over a quiet clock period and 36 to 71 uA over the period of the carry 127 to 128, when six lines and the decoder switch.
The carry period misses the budget of 50 uA per unit at fs_hot_high.
The budget is an average over the ramp, which toggles about two lines per clock, and the generator's carry bench measures the whole generator's supply current within its row (doc/ramp_gen.rst).
The miss stands as a stretch row of signoff/ramp.extra-unit.toml, which ``make unit`` prints.

The glitch of the carry 127 to 128 into the load network is 0.8 to 2.7 pV s, the most at sf_cold_low, against 2.5 to 12.6 pV s with the first drive.

At the stated setup and hold the captured share of each step is within 0.0002 of 1 and of 0, so on the carries 31 to 32 and 127 to 128 the unit takes the new code at the setup limit and keeps the old one at the hold limit.
