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
     - 0.4855 V at ff_cold_high
     - at least 0.45 V
     - +8%
   * - INL at the 99.9th percentile
     - 0.6406 LSB at sf_cold_low
     - at most 0.8 LSB
     - +20%
   * - DNL at the 99.9th percentile
     - 0.4238 LSB at sf_cold_low
     - at most 0.5 LSB
     - +15%
   * - settling
     - 4.556 ns at sf_hot_low_rchigh
     - at most 5 ns
     - +9%
   * - clock path
     - 0.9472 ns at ss_hot_low
     - at most 1 ns
     - +5%
   * - noise at code 510
     - 100.3 uV at fs_hot_high
     - at most 120 uV
     - +16%
   * - bias share of the noise
     - 28.5 uV at ff_cold_high
     - at most 30 uV
     - +5%
   * - supply current
     - 1.43 mA at fs_cold_high_rclow
     - at most 1.5 mA
     - +5%
   * - logic current
     - 181.4 uA at fs_hot_high
     - at most 200 uA
     - +9%
   * - NMOS output impedance at the bottom
     - 0.6589 Gohm at ss_hot_low
     - at least 0.6 Gohm
     - +10%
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

The NMOS cell is the smallest of the candidates that, with the smallest switch that gives it 0.6 Gohm at the bottom of the ramp at ss_hot_low (design review R8), stays saturated at every corner and crossing and meets the INL target in the behavioural Monte Carlo. The PMOS cell keeps the W/L of 4 of design review R11, which sets its headroom, and is the smallest scaling of it whose sigma(I)/I is at most 2.5% at every corner, since its three cells enter every segment carry. The NMOS cell drain is held at 0.3696 V and the PMOS cell drain 0.27 V below VDD by the replicas that set VSWN and VSWP. sigma(I)/I is gm/Id times the kit's threshold matching constant over the square root of the area.

.. list-table:: Chosen sizes
   :header-rows: 1

   * - Device
     - Model
     - W (um)
     - L (um)
   * - unit_n
     - sky130_fd_pr__nfet_01v8_lvt
     - 1.5
     - 16
   * - switch_n
     - sky130_fd_pr__nfet_01v8_lvt
     - 1
     - 0.5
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
     - 7.92
     - 0.88%
     - 14.32
     - 1.95%
   * - ss_hot_low
     - 6.93
     - 0.77%
     - 13.38
     - 1.82%
   * - ff_cold_high
     - 9.07
     - 1.01%
     - 15.51
     - 2.11%
   * - sf_cold_low
     - 8.92
     - 0.99%
     - 16.47
     - 2.24%
   * - fs_hot_high
     - 7.06
     - 0.79%
     - 12.62
     - 1.72%

Smaller NMOS cells that reached the impedance were tried first and refused:

- W 1 um, L 12 um with a switch of W 2 um, L 0.5 um: INL 0.768 LSB and DNL 0.506 LSB at the 99.9th percentile.
- W 1.5 um, L 12 um with a switch of W 1 um, L 0.35 um: INL 0.786 LSB and DNL 0.513 LSB at the 99.9th percentile.

Headroom and switch rails
=========================

Each cell is steered to OUT with OUT on a source at the bottom of the ramp (NMOS) or the top (PMOS), at each corner's supply. A margin is V_DS less the model's V_DSsat and must be positive for the device to stay saturated. The output impedance is the inverse of the small-signal OUT current.

.. list-table:: Headroom at the end of the ramp where each polarity has the least
   :header-rows: 1

   * - Corner
     - VSWN (V)
     - NMOS cell V_DS (V)
     - NMOS cell margin (V)
     - NMOS switch margin (V)
     - NMOS Z (Gohm)
     - VSWP (V)
     - PMOS cell V_SD (V)
     - PMOS cell margin (V)
     - PMOS switch margin (V)
     - PMOS Z (Gohm)
   * - tt
     - 0.951
     - 0.360
     - 0.154
     - 0.150
     - 1.288
     - 0.892
     - 0.212
     - 0.124
     - 0.095
     - 0.058
   * - ss_hot_low
     - 0.945
     - 0.360
     - 0.117
     - 0.082
     - 0.659
     - 0.803
     - 0.213
     - 0.118
     - 0.056
     - 0.046
   * - ff_cold_high
     - 0.952
     - 0.360
     - 0.184
     - 0.215
     - 1.620
     - 0.998
     - 0.212
     - 0.130
     - 0.128
     - 0.067
   * - sf_cold_low
     - 0.943
     - 0.360
     - 0.180
     - 0.107
     - 1.026
     - 0.554
     - 0.214
     - 0.144
     - 0.096
     - 0.066
   * - fs_hot_high
     - 0.953
     - 0.360
     - 0.122
     - 0.192
     - 1.293
     - 1.251
     - 0.211
     - 0.101
     - 0.086
     - 0.046
   * - ss_cold_low
     - 1.016
     - 0.360
     - 0.177
     - 0.106
     - 1.015
     - 0.606
     - 0.216
     - 0.143
     - 0.086
     - 0.066
   * - ff_hot_low
     - 0.881
     - 0.360
     - 0.126
     - 0.086
     - 0.726
     - 1.040
     - 0.209
     - 0.104
     - 0.053
     - 0.037
   * - ss_cold_low_rclow
     - 1.023
     - 0.360
     - 0.163
     - 0.103
     - 0.831
     - 0.596
     - 0.216
     - 0.138
     - 0.079
     - 0.053
   * - ff_hot_low_rchigh
     - 0.875
     - 0.360
     - 0.139
     - 0.089
     - 0.913
     - 1.050
     - 0.210
     - 0.110
     - 0.059
     - 0.046
   * - sf_hot_low_rchigh
     - 0.865
     - 0.360
     - 0.136
     - 0.087
     - 0.882
     - 0.762
     - 0.212
     - 0.124
     - 0.073
     - 0.059
   * - fs_cold_high_rclow
     - 1.031
     - 0.360
     - 0.167
     - 0.212
     - 1.365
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
     - 0.4859
     - 0.149
     - 0.043
     - 0.9905
   * - ss_hot_low
     - 0.4859
     - 0.163
     - 0.039
     - 0.9925
   * - ff_cold_high
     - 0.4855
     - 0.143
     - 0.042
     - 0.9904
   * - sf_cold_low
     - 0.4856
     - 0.248
     - 0.090
     - 0.9742
   * - fs_hot_high
     - 0.4860
     - 0.172
     - 0.044
     - 1.0110

The Monte Carlo draws every unit cell of 10,000 dies (seed 20260) with the worst sigma(I)/I of each polarity over the corners (1.01% NMOS at ff_cold_high, 2.24% PMOS at sf_cold_low) and applies the I(V) tables and the PMOS to NMOS current ratio (0.9742) of the corner with the largest bow, sf_cold_low.

.. list-table:: Behavioural Monte Carlo
   :header-rows: 1

   * - Figure
     - Median
     - 99.9th percentile
   * - largest DNL (LSB)
     - 0.233
     - 0.424
   * - largest best-fit INL (LSB)
     - 0.377
     - 0.641
   * - largest sigma of one step's DNL (LSB)
     - 0.088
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
     - 0.697
     - 102.6
     - 0.4
   * - ss_hot_low
     - 0.947
     - 97.8
     - 0.6
   * - ff_cold_high
     - 0.522
     - 108.5
     - 0.7
   * - sf_cold_low
     - 0.962
     - 92.9
     - 0.0
   * - fs_hot_high
     - 0.712
     - 181.4
     - 59.3
   * - ss_cold_low
     - 0.971
     - 93.4
     - 0.0
   * - ff_hot_low
     - 0.744
     - 130.0
     - 24.6
   * - ss_cold_low_rclow
     - 0.977
     - 93.5
     - 0.0
   * - ff_hot_low_rchigh
     - 0.742
     - 130.5
     - 25.1
   * - sf_hot_low_rchigh
     - 0.863
     - 101.2
     - 5.6
   * - fs_cold_high_rclow
     - 0.593
     - 110.5
     - 0.7

Noise at code 510
=================

At code 510 each unit is at code 127 or 128, so 504 NMOS and 6 PMOS cells are steered to OUT. Each on-cell's drain current noise comes from the kit's .noise of one cell with its switch, with its bias and rail from noiseless sources. The cells' own noise adds in power. The bias chain reaches all on-cells at once through VBN, so its share is the noise at VBN times the sum of their gm. The load is the thermal noise of R_TOP and R_BOT. Every density is integrated over R_TH parallel with 2.6 pF (the 2 pF load and 0.6 pF of OUT parasitics) from 1 kHz to 1 GHz.

The bias share comes from a .noise run of the reference resistor, a PMOS master and its copy of 32 PMOS unit cells each, the NMOS diode of 32 unit cells and the VBN filter, with the amplifier's input noise taken as the thermal noise of 50 kohm in series with VREF, which is the allowance that the bias block must hold. The filter is the first of the candidates, smallest capacitance first, whose bias share is at most 30 uV at every corner and crossing: 1000 kohm of res_high_po (W 0.35 um, L 1004.12 um) and 20 pF.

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
     - 79.9
     - 6.5
     - 27.2
     - 93.2
     - 1.4e-25
     - 2.64
   * - ss_hot_low
     - 42.6
     - 86.5
     - 7.0
     - 26.1
     - 100.1
     - 1.47e-25
     - 2.71
   * - ff_cold_high
     - 35.8
     - 75.2
     - 6.2
     - 28.5
     - 88.3
     - 1.35e-25
     - 2.59
   * - sf_cold_low
     - 35.7
     - 74.9
     - 6.2
     - 28.1
     - 87.8
     - 1.33e-25
     - 2.59
   * - fs_hot_high
     - 42.6
     - 86.6
     - 7.0
     - 26.5
     - 100.3
     - 1.5e-25
     - 2.72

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
     - 0.697
     - 3.778
   * - ss_hot_low
     - 818.3
     - 2.128
     - 0.947
     - 4.110
   * - ff_cold_high
     - 789.7
     - 2.053
     - 0.522
     - 3.557
   * - sf_cold_low
     - 786.7
     - 2.045
     - 0.962
     - 3.984
   * - fs_hot_high
     - 821.5
     - 2.136
     - 0.712
     - 3.889
   * - ss_cold_low
     - 783.7
     - 2.038
     - 0.971
     - 3.979
   * - ff_hot_low
     - 824.6
     - 2.144
     - 0.744
     - 3.935
   * - ss_cold_low_rclow
     - 671.7
     - 1.746
     - 0.977
     - 3.500
   * - ff_hot_low_rchigh
     - 936.6
     - 2.435
     - 0.742
     - 4.452
   * - sf_hot_low_rchigh
     - 933.0
     - 2.426
     - 0.863
     - 4.556
   * - fs_cold_high_rclow
     - 674.2
     - 1.753
     - 0.593
     - 3.127

Supply current
==============

Every cell draws its current from VDD whether it is steered to OUT or dumped, so the VDD current is the cells, the current of R_BOT at the top of the ramp (the larger end), the bias and the logic. The bias is twice I_REF (the master and its copy) and an allowance of 60 uA for the amplifier and the VSWN and VSWP buffers.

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
     - 99
     - 103
     - 1.205
   * - ss_hot_low
     - 605
     - 357
     - 98
     - 98
     - 1.158
   * - ff_cold_high
     - 627
     - 409
     - 99
     - 108
     - 1.244
   * - sf_cold_low
     - 629
     - 372
     - 99
     - 93
     - 1.193
   * - fs_hot_high
     - 603
     - 393
     - 98
     - 181
     - 1.275
   * - ss_cold_low
     - 632
     - 373
     - 100
     - 93
     - 1.198
   * - ff_hot_low
     - 600
     - 355
     - 98
     - 130
     - 1.183
   * - ss_cold_low_rclow
     - 737
     - 435
     - 106
     - 94
     - 1.372
   * - ff_hot_low_rchigh
     - 528
     - 312
     - 93
     - 131
     - 1.064
   * - sf_hot_low_rchigh
     - 530
     - 313
     - 93
     - 101
     - 1.038
   * - fs_cold_high_rclow
     - 734
     - 479
     - 106
     - 111
     - 1.430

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
