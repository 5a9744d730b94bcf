==========
Cell bench
==========

The cell bench ``benches/slice.sp`` measures slice_n and slice_p on their extracted netlists at the five CI corners.
Its figures are held by stretch rows of ``signoff/ramp.toml``, which gate nothing.
Their bounds are the plan's design targets where the plan gives one, and the project's own targets where it does not, and each row's ``about`` says which.

Set-up
======

The bench feeds the unit current of the sizing table, 606.5 nA, into a diode-connected unit_n and a diode-connected unit_p to make VBN and VBP.
VSWN and VSWP come from a replica of a unit cell and its steering cell, closed by a controlled source that holds the NMOS cell drain at 0.3696 V and the PMOS cell drain at 0.27 V below VDD, the drain targets of the sizing table and of the bias block (doc/bias.rst).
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
     - peak-to-peak voltage of TAIL from 2 ns to 20 ns while the pair switches at 5 ns and 12 ns with 100 ps edges that cross at mid-swing, OUT held at 0.714 VDD + 6 mV, the top of the ramp

Results
=======

The figures below come from the signoff run of commit 3e54774 in ``.ci/run`` on a clean clone, at the CI corners, on the extracted netlists. That commit moved the NMOS cell's drain target from 0.35 V to 0.3696 V.
The cells have the sizes of the sizing table (doc/sizing.rst): unit_n W 1.5 um, L 16 um with an NMOS switch of W 1 um, L 0.5 um, and unit_p W 16 um, L 4 um with a PMOS switch of W 1 um, L 0.35 um.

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
     - 595.4
     - 595.4
     - 594.9
     - 595.2
     - 595.3
   * - i_p_na
     - 540 to 660
     - 588.1
     - 588.1
     - 588.2
     - 577.6
     - 592.5
   * - zout_n_530mv_gohm
     - at least 0.6
     - 0.925
     - 0.637
     - 1.070
     - 1.057
     - 0.667
   * - zout_n_1020mv_gohm
     - printed
     - 2.343
     - 1.966
     - 2.365
     - 2.373
     - 1.989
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
     - 2.6
     - 1.7
     - 1.7
     - 2.6
   * - leak_p_ppm
     - at most 1000
     - 1.9
     - 3.0
     - 1.9
     - 1.5
     - 2243.6
   * - swing_n_mv
     - at most 50
     - 33.1
     - 27.2
     - 38.4
     - 38.6
     - 27.4
   * - swing_p_mv
     - at most 50
     - 64.2
     - 62.8
     - 64.9
     - 62.7
     - 62.8

Findings
========

The sized cells meet the unit current, the output impedance and the slice_n targets, and miss two targets of slice_p, which stand as stretch rows of signoff/ramp.toml, which signoff prints on every run. The locked pending list takes no new rows, so they are not in signoff/pending.

The output impedance of slice_n at the bottom of the ramp is 0.637 Gohm at ss_hot_low, against the 0.6 Gohm that the bow of the INL budget assumes (design review R8). It was 0.621 Gohm with the cell's drain at 0.35 V.
The first sizes, unit_n W 1 um, L 12 um with a switch of W 2 um, L 0.35 um, gave 0.394 Gohm there.
The sizing computation predicts 0.659 Gohm for the same point from single-device runs without the extracted wiring.

The PMOS cell of W/L 4 needs less headroom than the plan's W 3 um, L 9 um, which needed about 0.35 V and left its switch in triode at the top of the ramp.
The replica now holds it 0.27 V below VDD, and slice_p carries 578 to 593 nA into OUT at 1.02 V with an output impedance of 35 to 98 Mohm there.
Only 12 of the 1,020 cells are PMOS, so this impedance costs little INL, and the sizing's behavioural Monte Carlo counts it through the cell-and-switch I(V) table.

The common node of slice_p swings 63 to 65 mV when its pair switches, against the project's target of 50 mV, and that of slice_n 27 to 39 mV.
Both drives of this bench cross at mid-swing, which leaves both switches partly off at the crossing.
The flip-flop of ``ammonite_ramp.logic`` crosses its PMOS pair at 0.10 to 0.47 of its swing above VSWP over the CI corners in the DAC unit's bench (doc/dac_unit.rst), so both PMOS switches are on at the crossing of the real drive, and the unit's bit 1 pair still swings 63 to 83 mV.
The bench keeps its mid-swing drive until the flip-flop is drawn as a cell that it can use.

The off-switch leakage of slice_p reaches 2,244 ppm at fs_hot_high, against the project's target of 1,000 ppm, and stays below 3 ppm elsewhere.
The off switch has its gate at VDD and its source at the cell drain 0.27 V below VDD, and the fast lvt PMOS at 85 C still conducts 1.3 nA with that reverse bias.
Since a dumped PMOS cell leaks a fixed share of its own current, the leakage moves the weight of bits 0 and 1 by at most 3 cells times 0.22%, which is 0.007 LSB.
