==========
Cell bench
==========

The cell bench ``benches/slice.sp`` measures slice_n and slice_p on their extracted netlists at the five CI corners.
Its figures are held by stretch rows of ``signoff/ramp.toml``, which gate nothing.
Their bounds are the plan's design targets where the plan gives one, and the project's own targets where it does not, and each row's ``about`` says which.

Set-up
======

The bench feeds 600 nA into a diode-connected unit_n and a diode-connected unit_p to make VBN and VBP.
VSWN and VSWP come from a replica of a unit cell and its steering cell, closed by a controlled source that holds the NMOS cell drain at 0.35 V and the PMOS cell drain at 0.35 V below VDD.
The controlled sources and the reference currents are bench elements and stand in for the bias block, which is not built yet.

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

The figures below come from the signoff run of commit 3621461 on a clean clone, at the CI corners, on the extracted netlists.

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
     - 586.6
     - 585.5
     - 586.5
     - 586.7
     - 585.6
   * - i_p_na
     - 540 to 660
     - 578.9
     - 571.0
     - 582.7
     - 581.9
     - 568.9
   * - zout_n_530mv_gohm
     - at least 0.6
     - 0.619
     - 0.394
     - 0.740
     - 0.752
     - 0.404
   * - zout_n_1020mv_gohm
     - printed
     - 1.148
     - 0.803
     - 1.291
     - 1.317
     - 0.814
   * - zout_p_530mv_gohm
     - printed
     - 0.129
     - 0.098
     - 0.167
     - 0.202
     - 0.070
   * - zout_p_1020mv_gohm
     - printed
     - 0.034
     - 0.011
     - 0.062
     - 0.033
     - 0.025
   * - leak_n_ppm
     - at most 1000
     - 1.7
     - 3.4
     - 1.7
     - 1.7
     - 3.4
   * - leak_p_ppm
     - at most 1000
     - 1.7
     - 1.8
     - 1.8
     - 1.5
     - 224
   * - swing_n_mv
     - at most 50
     - 36.0
     - 30.6
     - 40.7
     - 40.9
     - 31.1
   * - swing_p_mv
     - at most 50
     - 84.7
     - 86.2
     - 83.8
     - 87.0
     - 78.7

Findings
========

The first sizes miss three targets, and the hand sizing has to close them.

The output impedance of slice_n at the bottom of the ramp is 0.39 Gohm at ss_hot_low, against the 0.6 Gohm that the bow of the INL budget assumes (design review R8).
With 0.35 V on the cell, the switch has only 0.18 V across it at 0.53 V, where its intrinsic gain is low, and the impedance doubles by 1.02 V, where the switch has 0.67 V.

The PMOS unit cell of W 3 um and L 9 um needs about 0.35 V across it to hold its current within 4% of the reference.
A sweep of the same deck at tt on the same extracted netlists, with the PMOS drain held 0.25 V, 0.30 V and 0.40 V below VDD, gave 532, 563 and 587 nA.
With 0.35 V on the cell, the 0.40 V of top headroom at 1.425 V leaves 0.05 V for the switch, which is then in triode at the top of the ramp, and slice_p's output impedance there is 11 to 62 Mohm.
Since only 12 of the 1,020 cells are PMOS, this matters less to INL than the NMOS impedance, but the plan's claim that the PMOS cell and a saturated switch fit in 0.40 V does not hold with these sizes.

The common node of slice_p swings 79 to 87 mV when its pair switches, against the target of 50 mV, and that of slice_n 31 to 41 mV.
Both drives cross at mid-swing in this bench, which leaves both switches partly off at the crossing.
The drive of the real switches comes with the flip-flop's low-swing output stage, whose crossing point is set there.

The off-switch leakage of slice_p reaches 224 ppm at fs_hot_high, where the kit's fast PMOS leaks most (design review R4), and stays below 2 ppm elsewhere.
