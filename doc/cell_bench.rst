==========
Cell bench
==========

The cell bench ``benches/slice.sp`` measures slice_n and slice_p on their extracted netlists at the five CI corners.
Its figures are held by stretch rows of ``signoff/ramp.toml``, which gate nothing.
Their bounds are the plan's design targets where the plan gives one, and the project's own targets where it does not, and each row's ``about`` says which.

Set-up
======

The bench feeds the unit current of the sizing table, 606.5 nA, into a diode-connected unit_n and a diode-connected unit_p to make VBN and VBP.
VCN and VSWN come from a replica of the NMOS line, a unit_n, a cascode of the kit's nfet_01v8_lvt of W 1 um and L 0.5 um, and a steer_n with OUT and DUMP on VDD.
One controlled source drives VCN so that the replica cell's drain sits at 0.2935 V, and another drives VSWN so that the replica's common node sits at 0.4239 V.
VSWP comes from a replica of a unit_p and a steer_p, closed by a controlled source that holds the PMOS cell's drain 0.27 V below VDD.
These are the drain and common-node targets of the sizing table and of the bias block (doc/bias.rst).
The controlled sources and the reference currents are bench elements and stand in for the bias block, so that the cells are measured on their own.

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is measured
   * - i_n_na, i_p_na
     - current into OUT with the pair steered to OUT, OUT held at 0.53 V (slice_n) or 1.02 V (slice_p), at the operating point
   * - zout_n_*_gohm, zout_p_*_gohm
     - inverse of the small-signal OUT current at 1 Hz, with OUT at 0.53, 0.70, 0.85 and 1.02 V
   * - leak_n_ppm, leak_p_ppm
     - current into OUT with the pair steered to the dump, as a share of the unit current, OUT at 1.02 V (slice_n) or 0.53 V (slice_p)
   * - swing_n_mv, swing_p_mv
     - peak-to-peak voltage of TAIL, the pair's common node, from 2 ns to 20 ns while the pair switches at 5 ns and 12 ns with 100 ps edges that cross at mid-swing, OUT held at 0.714 VDD + 6 mV, the top of the ramp
   * - drain_swing_n_mv
     - peak-to-peak voltage of DRAIN, the NMOS cell's drain below the cascode, in the same run as swing_n_mv
   * - vbn_v, vcn_v, vswn_v, vswp_v
     - the bench's rails at the operating point
   * - drain_n_v, tail_n_v
     - DRAIN and TAIL of slice_n steered to OUT at 0.53 V, at the operating point

Results
=======

The figures below come from ``signoff sim signoff/ramp.toml slice`` at the five CI corners, after ``make layouts``, on the extracted netlists of the sources of the third attempt of the settling repair, whose bench holds the NMOS cell's drain at 0.2935 V.
The cells have the sizes of the sizing table (doc/sizing.rst): unit_n W 1 um, L 12 um with a cascode of W 1 um, L 0.5 um and an NMOS switch of W 0.42 um, L 0.35 um, and unit_p W 16 um, L 4 um with a PMOS switch of W 1 um, L 0.35 um.

.. list-table::
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - ss_hot_low
     - ff_cold_high
     - sf_cold_low
     - fs_hot_high
   * - i_n_na
     - 540 to 660
     - 589.0
     - 585.0
     - 589.9
     - 590.0
     - 585.8
   * - i_p_na
     - 540 to 660
     - 588.1
     - 588.1
     - 588.2
     - 577.6
     - 592.5
   * - zout_n_530mv_gohm
     - at least 0.6
     - 2.660
     - 0.662
     - 6.301
     - 5.619
     - 0.882
   * - zout_n_1020mv_gohm
     - printed
     - 14.758
     - 4.288
     - 26.607
     - 24.175
     - 6.717
   * - zout_p_530mv_gohm
     - printed
     - 0.186
     - 0.171
     - 0.204
     - 0.197
     - 0.090
   * - zout_p_1020mv_gohm
     - printed
     - 0.077
     - 0.046
     - 0.098
     - 0.069
     - 0.035
   * - leak_n_ppm
     - at most 1000
     - 1.7
     - 2.2
     - 1.7
     - 1.7
     - 2.2
   * - leak_p_ppm
     - at most 1000
     - 1.9
     - 3.0
     - 1.9
     - 1.5
     - 2243.6
   * - swing_n_mv
     - at most 50
     - 49.5
     - 48.0
     - 52.3
     - 53.4
     - 45.9
   * - swing_p_mv
     - at most 50
     - 64.2
     - 62.8
     - 64.9
     - 62.7
     - 62.8
   * - drain_swing_n_mv
     - printed
     - 0.82
     - 0.97
     - 0.81
     - 0.87
     - 0.83
   * - drain_n_v
     - printed
     - 0.2919
     - 0.2914
     - 0.2921
     - 0.2921
     - 0.2916
   * - tail_n_v
     - printed
     - 0.4061
     - 0.4014
     - 0.4065
     - 0.4074
     - 0.4043

Findings
========

The cascoded slice_n meets the unit current, the leakage and the output impedance targets at every CI corner, and its output impedance is 0.66 to 6.3 Gohm at the bottom of the ramp and 4.3 to 26.6 Gohm at its top, against 2.0 to 2.4 Gohm at the top without the cascode in the CI run of commit 3e54774.
With the drain target of the second attempt, 0.3043 V, the same bench gave 0.588 Gohm at the bottom at ss_hot_low, where the cascode kept only 11 mV above saturation. Moving the target to 0.2935 V gives the cascode the margin (design review, finding U1).

The common node of slice_n swings 45.9 to 53.4 mV when its pair switches, against the project's target of 50 mV, and misses it at ff_cold_high and sf_cold_low, a stretch row that signoff prints.
In the run of commit 3e54774 it swung 27 to 39 mV, when the node also carried the drain of the unit cell, W 1.5 um and L 16 um, and the switches were W 1 um, L 0.5 um.
The cell's own drain below the cascode moves only 0.81 to 0.97 mV in the same runs.
Both drives of this bench cross at mid-swing, which leaves both switches partly off at the crossing.

The common node of slice_n sits at 0.401 to 0.407 V with OUT at 0.53 V, below the replica's 0.4239 V, because the replica's switch has its drain on VDD and the slice's has it on OUT, and the threshold of a switch of L 0.35 um rises as its drain falls (drain-induced barrier lowering).
The cell's drain sits within 2.2 mV of its 0.2935 V target.

The PMOS cell of W/L 4 needs less headroom than the plan's W 3 um, L 9 um, which needed about 0.35 V and left its switch in triode at the top of the ramp.
The replica now holds it 0.27 V below VDD, and slice_p carries 578 to 593 nA into OUT at 1.02 V with an output impedance of 35 to 98 Mohm there.
Only 12 of the 1,020 cells are PMOS, so this impedance costs little INL, and the sizing's behavioural Monte Carlo counts it through the cell-and-switch I(V) table.

The common node of slice_p swings 63 to 65 mV when its pair switches, against the project's target of 50 mV.
The flip-flop of ``ammonite_ramp.logic`` crosses its PMOS pair at 0.10 to 0.47 of its swing above VSWP over the CI corners in the DAC unit's bench (doc/dac_unit.rst), so both PMOS switches are on at the crossing of the real drive, and the unit's bit 1 pair still swings 63 to 83 mV.
The bench keeps its mid-swing drive until the flip-flop is drawn as a cell that it can use.

The off-switch leakage of slice_p reaches 2,244 ppm at fs_hot_high, against the project's target of 1,000 ppm, and stays below 3 ppm elsewhere.
The off switch has its gate at VDD and its source at the cell drain 0.27 V below VDD, and the fast lvt PMOS at 85 C still conducts 1.3 nA with that reverse bias.
Since a dumped PMOS cell leaks a fixed share of its own current, the leakage moves the weight of bits 0 and 1 by at most 3 cells times 0.22%, which is 0.007 LSB.
