Sizing report
=============

This report is written by ``python3 -m ammonite_ramp.sizing`` together with the sizing table ``ammonite_ramp/sizing.toml``. Both are generated files and are not edited by hand. Every figure below comes from that command's own ngspice runs of single devices and small circuits with the kit's models, one thread each, or from the behavioural model of ``ammonite_ramp.transfer``. ``make sizing-check`` reruns the command and fails when the committed table or report differs.

The corners are the five sign-off corners of the specification and, where a row depends on the resistors, the six crossings of ``signoff/ramp.corners-crossings.toml``. The limits are the specification's. The targets are the plan's design targets, which the computation keeps or changes with the reason given.

Budgets
=======

Each budget is its worst over the corners named in its own section. The limits of span, DNL, settling, noise and supply current are the specification's, and the others are the design targets of the plan and its design review. The margin is the share of the bound that is left, and a negative margin is a budget that does not close.

.. list-table:: Budgets against the specification and the design targets
   :header-rows: 1

   * - Budget
     - Estimate
     - Bound
     - Margin
   * - span
     - 0.4778 V at ss_hot_low
     - at least 0.45 V
     - +6%
   * - INL at the 99.9th percentile
     - 0.7404 LSB at fs_hot_high
     - at most 0.8 LSB
     - +7%
   * - DNL at the 99.9th percentile
     - 0.4981 LSB at fs_hot_high
     - at most 0.5 LSB
     - +0%
   * - settling
     - 4.556 ns at sf_hot_low_rchigh
     - at most 5 ns
     - +9%
   * - clock path
     - 0.8959 ns at ss_hot_low
     - at most 1 ns
     - +10%
   * - noise at code 510
     - 95.1 uV at fs_hot_high
     - at most 120 uV
     - +21%
   * - bias share of the noise
     - 28.37 uV at ff_cold_high
     - at most 30 uV
     - +5%
   * - supply current
     - 1.449 mA at fs_cold_high_rclow
     - at most 1.5 mA
     - +3%
   * - logic current
     - 182.8 uA at fs_hot_high
     - at most 200 uA
     - +9%
   * - NMOS output impedance at the bottom
     - 0.7053 Gohm at ss_hot_low
     - at least 0.6 Gohm
     - +18%
   * - CI run time of the benches
     - 57.22 single-thread minutes at the stand-in's costs
     - at most 120 single-thread minutes
     - +52%

Load and reference
==================

The load divider and the reference resistor are strings of one unit res_high_po resistor, so that the span is set by a count of units, the count of cells in the reference diode, and VREF. The unit is 2.85 um wide and its length is solved for 560 ohm at tt from two runs of the kit's model.

.. list-table:: Load and reference
   :header-rows: 1

   * - Quantity
     - Value
     - Reason
   * - unit resistor
     - W 2.85 um, L 3.66 um, 560.1 ohm at tt
     - R_TOP and R_BOT in whole units
   * - R_TOP
     - 2 units, 1120 ohm
     - R_TH of 0.8 kohm for settling (design review R3)
   * - R_BOT
     - 5 units, 2801 ohm
     - V_TH = 0.714 VDD for the top headroom (design review R1)
   * - R_TH
     - 800.1 ohm at tt
     - plan target 800 ohm
   * - k_ref
     - 32 unit cells
     - I_REF near 20 uA
   * - R_REF
     - 46 units, 25.76 kohm
     - the fewest units whose span is at least the target of 0.49 V
   * - I_REF
     - 19.41 uA at tt
     - VREF / R_REF
   * - I_LSB
     - 606.5 nA at tt
     - I_REF / k_ref
   * - span of ideal cells
     - 0.4950 V at every corner
     - 1020 VREF R_TH / (R_REF k_ref), a ratio of units

.. list-table:: Unit resistor and unit current at each corner
   :header-rows: 1

   * - Corner
     - R unit (ohm)
     - R_TH (ohm)
     - I_LSB (nA)
   * - tt
     - 560.1
     - 800.1
     - 606.5
   * - ss_hot_low
     - 572.8
     - 818.3
     - 593.0
   * - ff_cold_high
     - 552.8
     - 789.7
     - 614.5
   * - sf_cold_low
     - 550.7
     - 786.7
     - 616.8
   * - fs_hot_high
     - 575.0
     - 821.5
     - 590.7
   * - ss_cold_low
     - 548.6
     - 783.7
     - 619.2
   * - ff_hot_low
     - 577.2
     - 824.6
     - 588.5
   * - ss_cold_low_rclow
     - 470.2
     - 671.7
     - 722.4
   * - ff_hot_low_rchigh
     - 655.6
     - 936.6
     - 518.1
   * - sf_hot_low_rchigh
     - 653.1
     - 933.0
     - 520.1
   * - fs_cold_high_rclow
     - 472.0
     - 674.2
     - 719.7

Unit cells and switches
=======================

The NMOS cell is the smallest of the candidates that, with the smallest switch that gives it 0.6 Gohm at the bottom of the ramp at ss_hot_low (design review R8), stays saturated at every corner and crossing and meets the INL target in the behavioural Monte Carlo. The PMOS cell keeps the W/L of 4 of design review R11, which sets its headroom, and is the smallest scaling of it whose sigma(I)/I is at most 2.5% at every corner, since its three cells enter every segment carry. Each NMOS cell has a cascode of its own between it and its switch, and the cascode sets the output impedance, so that the switch can be the smallest that keeps the rule. The NMOS cell drain is held at 0.2935 V by VCN, the cascodes' gate, the NMOS switch pair's common node at 0.4239 V by VSWN, and the PMOS cell drain 0.27 V below VDD by VSWP, each from a replica. sigma(I)/I is gm/Id times the kit's threshold matching constant over the square root of the area.

.. list-table:: Chosen sizes
   :header-rows: 1

   * - Device
     - Model
     - W (um)
     - L (um)
   * - unit_n
     - sky130_fd_pr__nfet_01v8_lvt
     - 1
     - 12
   * - cascode_n
     - sky130_fd_pr__nfet_01v8_lvt
     - 1
     - 0.5
   * - switch_n
     - sky130_fd_pr__nfet_01v8_lvt
     - 0.42
     - 0.35
   * - unit_p
     - sky130_fd_pr__pfet_01v8_lvt
     - 16
     - 4
   * - switch_p
     - sky130_fd_pr__pfet_01v8_lvt
     - 1
     - 0.35

.. list-table:: Matching of the unit cells
   :header-rows: 1

   * - Corner
     - NMOS gm/Id (1/V)
     - NMOS sigma(I)/I
     - PMOS gm/Id (1/V)
     - PMOS sigma(I)/I
   * - tt
     - 7.13
     - 1.12%
     - 14.32
     - 1.95%
   * - ss_hot_low
     - 6.05
     - 0.95%
     - 13.38
     - 1.82%
   * - ff_cold_high
     - 8.30
     - 1.31%
     - 15.51
     - 2.11%
   * - sf_cold_low
     - 8.07
     - 1.27%
     - 16.47
     - 2.24%
   * - fs_hot_high
     - 6.25
     - 0.99%
     - 12.62
     - 1.72%

Headroom and switch rails
=========================

Each cell is steered to OUT with OUT on a source at the bottom of the ramp (NMOS) or the top (PMOS), at each corner's supply. A margin is V_DS less the model's V_DSsat and must be positive for the device to stay saturated. The output impedance is the inverse of the small-signal OUT current.

.. list-table:: Headroom at the end of the ramp where each polarity has the least
   :header-rows: 1

   * - Corner
     - VSWN (V)
     - VCN (V)
     - NMOS cell V_DS (V)
     - NMOS cell margin (V)
     - NMOS cascode margin (V)
     - NMOS switch margin (V)
     - NMOS Z (Gohm)
     - VSWP (V)
     - PMOS cell V_SD (V)
     - PMOS cell margin (V)
     - PMOS switch margin (V)
     - PMOS Z (Gohm)
   * - tt
     - 1.033
     - 0.874
     - 0.292
     - 0.071
     - 0.044
     - 0.093
     - 5.442
     - 0.892
     - 0.212
     - 0.124
     - 0.095
     - 0.058
   * - ss_hot_low
     - 1.038
     - 0.868
     - 0.291
     - 0.031
     - 0.023
     - 0.028
     - 0.705
     - 0.803
     - 0.213
     - 0.118
     - 0.056
     - 0.046
   * - ff_cold_high
     - 1.020
     - 0.876
     - 0.292
     - 0.104
     - 0.056
     - 0.160
     - 14.584
     - 0.998
     - 0.212
     - 0.130
     - 0.128
     - 0.067
   * - sf_cold_low
     - 1.003
     - 0.867
     - 0.292
     - 0.100
     - 0.053
     - 0.051
     - 5.264
     - 0.554
     - 0.214
     - 0.144
     - 0.096
     - 0.066
   * - fs_hot_high
     - 1.058
     - 0.877
     - 0.292
     - 0.038
     - 0.032
     - 0.133
     - 3.436
     - 1.251
     - 0.211
     - 0.101
     - 0.086
     - 0.046
   * - ss_cold_low
     - 1.104
     - 0.939
     - 0.292
     - 0.094
     - 0.047
     - 0.053
     - 4.173
     - 0.606
     - 0.216
     - 0.143
     - 0.086
     - 0.066
   * - ff_hot_low
     - 0.954
     - 0.805
     - 0.292
     - 0.045
     - 0.032
     - 0.029
     - 1.206
     - 1.040
     - 0.209
     - 0.104
     - 0.053
     - 0.037
   * - ss_cold_low_rclow
     - 1.112
     - 0.946
     - 0.292
     - 0.079
     - 0.044
     - 0.049
     - 2.648
     - 0.596
     - 0.216
     - 0.138
     - 0.079
     - 0.053
   * - ff_hot_low_rchigh
     - 0.947
     - 0.798
     - 0.292
     - 0.059
     - 0.034
     - 0.032
     - 1.908
     - 1.050
     - 0.210
     - 0.110
     - 0.059
     - 0.046
   * - sf_hot_low_rchigh
     - 0.929
     - 0.789
     - 0.292
     - 0.053
     - 0.032
     - 0.030
     - 1.563
     - 0.762
     - 0.212
     - 0.124
     - 0.073
     - 0.059
   * - fs_cold_high_rclow
     - 1.133
     - 0.956
     - 0.292
     - 0.085
     - 0.052
     - 0.155
     - 9.003
     - 1.043
     - 0.213
     - 0.121
     - 0.108
     - 0.052

Static transfer
===============

The ramp is built by ``ammonite_ramp.transfer`` from the cell-and-switch I(V) table of each corner, a DC sweep of one steered cell over the whole ramp, normalised to its current at code 510. The step into code n is made by unit n mod 4. The bow is the best-fit INL of ideal cells with these tables and each polarity's own current, and the DNL is the largest of that ramp, which holds the systematic step between PMOS and NMOS cells.

.. list-table:: Deterministic ramp at each corner
   :header-rows: 1

   * - Corner
     - Span (V)
     - Bow INL (LSB)
     - Largest DNL (LSB)
     - PMOS to NMOS current
   * - tt
     - 0.4807
     - 0.039
     - 0.013
     - 1.0015
   * - ss_hot_low
     - 0.4778
     - 0.148
     - 0.038
     - 1.0097
   * - ff_cold_high
     - 0.4814
     - 0.033
     - 0.015
     - 0.9991
   * - sf_cold_low
     - 0.4813
     - 0.131
     - 0.063
     - 0.9831
   * - fs_hot_high
     - 0.4786
     - 0.209
     - 0.091
     - 1.0270

The Monte Carlo draws every unit cell of 10,000 dies (seed 20260) with the worst sigma(I)/I of each polarity over the corners (1.31% NMOS at ff_cold_high, 2.24% PMOS at sf_cold_low) and applies the I(V) tables and the PMOS to NMOS current ratio (1.0270) of the corner with the largest bow, fs_hot_high.

.. list-table:: Behavioural Monte Carlo
   :header-rows: 1

   * - Figure
     - Median
     - 99.9th percentile
   * - largest DNL (LSB)
     - 0.276
     - 0.498
   * - largest best-fit INL (LSB)
     - 0.430
     - 0.740
   * - largest sigma of one step's DNL (LSB)
     - 0.110
     - 

Clock path and logic current
============================

The clock path and the logic current come from ``ammonite_ramp.logic``, which draws the clock buffer and the flip-flop with its low-swing output stage from the kit's devices and simulates them at each corner with the switch rails of the table above.

.. list-table:: Clock path and logic current
   :header-rows: 1

   * - Corner
     - Clock path (ns)
     - Logic current (uA)
     - Leakage (uA)
   * - tt
     - 0.651
     - 102.1
     - 1.1
   * - ss_hot_low
     - 0.896
     - 97.4
     - 0.7
   * - ff_cold_high
     - 0.480
     - 114.9
     - 7.7
   * - sf_cold_low
     - 0.962
     - 92.5
     - 0.1
   * - fs_hot_high
     - 0.654
     - 182.8
     - 60.8
   * - ss_cold_low
     - 0.971
     - 93.0
     - 0.0
   * - ff_hot_low
     - 0.676
     - 138.9
     - 33.4
   * - ss_cold_low_rclow
     - 0.977
     - 93.2
     - 0.0
   * - ff_hot_low_rchigh
     - 0.675
     - 141.0
     - 35.5
   * - sf_hot_low_rchigh
     - 0.863
     - 120.8
     - 25.2
   * - fs_cold_high_rclow
     - 0.543
     - 110.1
     - 0.7

Noise at code 510
=================

At code 510 each unit is at code 127 or 128, so 504 NMOS and 6 PMOS cells are steered to OUT. Each on-cell's drain current noise comes from the kit's .noise of one cell with its switch, with its bias and rail from noiseless sources. The cells' own noise adds in power. The bias chain reaches all on-cells at once through VBN, so its share is the noise at VBN times the sum of their gm. The load is the thermal noise of R_TOP and R_BOT. Every density is integrated over R_TH parallel with 2.6 pF (the 2 pF load and 0.6 pF of OUT parasitics) from 1 kHz to 1 GHz.

The bias share comes from a .noise run of the reference resistor, a PMOS master and its copy of 32 PMOS unit cells each, the NMOS diode of 32 unit cells and the VBN filter, with the amplifier's input noise taken as the thermal noise of 50 kohm in series with VREF, which is the allowance that the bias block must hold. The filter is the first of the candidates, smallest capacitance first, whose bias share is at most 30 uV at every corner and crossing: 200 kohm of res_high_po (W 0.35 um, L 200.05 um) and 20 pF.

.. list-table:: Output noise at code 510 in uV
   :header-rows: 1

   * - Corner
     - Load
     - NMOS cells
     - PMOS cells
     - Bias
     - Total
     - Cell density at 1 MHz (A2/Hz)
     - Cell density over 4kT(2/3)gm
   * - tt
     - 38.9
     - 75.4
     - 6.5
     - 26.9
     - 89.3
     - 1.2e-25
     - 2.51
   * - ss_hot_low
     - 42.6
     - 79.9
     - 7.0
     - 25.4
     - 94.3
     - 1.2e-25
     - 2.54
   * - ff_cold_high
     - 35.8
     - 71.5
     - 6.2
     - 28.4
     - 85.1
     - 1.18e-25
     - 2.49
   * - sf_cold_low
     - 35.7
     - 70.9
     - 6.2
     - 27.7
     - 84.3
     - 1.15e-25
     - 2.48
   * - fs_hot_high
     - 42.6
     - 80.6
     - 7.0
     - 26.1
     - 95.1
     - 1.25e-25
     - 2.56

Settling in the staircase
=========================

Each step of the 200 MHz staircase must come within 0.25 LSB of its level 5 ns after its clock edge. The estimate is the clock path plus tau ln(4 / (1 - exp(-5 ns / tau))), which counts the residue of the earlier steps, with tau = R_TH times 2.6 pF (design review R2 and R3).

.. list-table:: Settling
   :header-rows: 1

   * - Corner
     - R_TH (ohm)
     - tau (ns)
     - Clock path (ns)
     - Settling (ns)
   * - tt
     - 800.1
     - 2.080
     - 0.651
     - 3.732
   * - ss_hot_low
     - 818.3
     - 2.128
     - 0.896
     - 4.059
   * - ff_cold_high
     - 789.7
     - 2.053
     - 0.480
     - 3.515
   * - sf_cold_low
     - 786.7
     - 2.045
     - 0.962
     - 3.984
   * - fs_hot_high
     - 821.5
     - 2.136
     - 0.654
     - 3.831
   * - ss_cold_low
     - 783.7
     - 2.038
     - 0.971
     - 3.979
   * - ff_hot_low
     - 824.6
     - 2.144
     - 0.676
     - 3.867
   * - ss_cold_low_rclow
     - 671.7
     - 1.746
     - 0.977
     - 3.500
   * - ff_hot_low_rchigh
     - 936.6
     - 2.435
     - 0.675
     - 4.385
   * - sf_hot_low_rchigh
     - 933.0
     - 2.426
     - 0.863
     - 4.556
   * - fs_cold_high_rclow
     - 674.2
     - 1.753
     - 0.543
     - 3.077

Supply current
==============

Every cell draws its current from VDD whether it is steered to OUT or dumped, so the VDD current is the cells, the current of R_BOT at the top of the ramp (the larger end), the bias and the logic. The bias is twice I_REF (the master and its copy) and an allowance of 80 uA for the amplifier and the VSWN and VSWP buffers.

.. list-table:: Supply current
   :header-rows: 1

   * - Corner
     - Cells (uA)
     - R_BOT (uA)
     - Bias (uA)
     - Logic (uA)
     - Total (mA)
   * - tt
     - 619
     - 385
     - 119
     - 102
     - 1.224
   * - ss_hot_low
     - 605
     - 357
     - 118
     - 97
     - 1.178
   * - ff_cold_high
     - 627
     - 409
     - 119
     - 115
     - 1.270
   * - sf_cold_low
     - 629
     - 372
     - 119
     - 93
     - 1.213
   * - fs_hot_high
     - 603
     - 393
     - 118
     - 183
     - 1.296
   * - ss_cold_low
     - 632
     - 373
     - 120
     - 93
     - 1.217
   * - ff_hot_low
     - 600
     - 355
     - 118
     - 139
     - 1.211
   * - ss_cold_low_rclow
     - 737
     - 435
     - 126
     - 93
     - 1.392
   * - ff_hot_low_rchigh
     - 528
     - 312
     - 113
     - 141
     - 1.095
   * - sf_hot_low_rchigh
     - 530
     - 313
     - 113
     - 121
     - 1.078
   * - fs_cold_high_rclow
     - 734
     - 479
     - 126
     - 110
     - 1.449

Run-time budget
===============

The CI benches are costed with the per-run figures of the 1,667-cell stand-in with KLU and a 100 ps step in doc/runtime.rst: 19.2 s to load, 0.36 s per operating point, 17.8 ms per Newton iteration and 0.64 s per simulated ns. Extracted parasitics, the flip-flops and the counters are not in the stand-in, so the real runs can only be longer. DRC, LVS, extraction and pytest are not counted.

.. list-table:: Run-time budget
   :header-rows: 1

   * - Bench
     - Single-thread minutes
   * - carry and settle
     - 12.3
   * - supply
     - 5.4
   * - noise
     - 1.8
   * - static
     - 25.9
   * - glitch
     - 1.1
   * - psrr
     - 0.4
   * - faults, static at tt
     - 2.1
   * - faults, carry at tt
     - 4.9
   * - bias and buffer benches
     - 3.4
   * - total
     - 57.2
   * - CI, 60 minutes on 2 cores
     - 120
