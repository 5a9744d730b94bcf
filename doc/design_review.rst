=============
Design review
=============

The plan in *Architecture of the ammonite-ramp generator* was reviewed before any design work, and its findings are written up in *Design review of the ramp generator plan*.
The reviewers worked each case by hand or with small ngspice runs of single devices and small circuits on the kit's models.
The plan was changed for every finding, and no requirement was eased.
The table below keeps one row per finding with the case that fails, the change made to the plan, and the test or run that must cover it.
Headroom at ss, 85 C and 1.425 V, mismatch and area were checked in the same review and needed no change.

A covering test is named with the part of the build order that brings it.
The *cell bench (benches/slice.sp, this release's first step)*, the *stand-in timing (doc/runtime.rst)*, the *hand sizing (doc/sizing.rst)*, the *unit bench (doc/dac_unit.rst)*, the *bias benches (doc/bias.rst)* and the generator's *static and noise benches (doc/ramp_gen.rst)* exist now.
The unit bench runs through ``make unit`` and no longer in CI, which the generator's benches need.
The hand sizing's tests are in ``tests/test_sizing_run.py``, which checks each budget from the committed sizing table and report, and ``tests/test_sizing.py``, which checks its parts against hand calculations and second runs. ``make sizing-check`` reruns the whole sizing and fails when the committed table or report differs from the fresh run.
The cell bench prints the unit current, the output impedance at several output levels (slice_n down to 0.53 V), the off-side leakage fraction, and the common-node swing when the pair switches with OUT near the top of the ramp.
Every other test is marked as to come with its part, which is one of *hand sizing and sizing report*, *schematic benches*, *primitives and placement check*, *whole generator with carry, static, noise, supply benches*, and *corners, crossings and mc runs*.

.. list-table:: Findings of the design review
   :header-rows: 1
   :widths: 5 9 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - With full-swing PMOS switches a dumped PMOS cell drain rests one V_SG above VSS (0.30 V at fs 85 C to 0.74 V at sf -20 C) and must be charged up to OUT (1.05 to 1.16 V) when its bit turns on. At unit code 15 to 16 near the top of the ramp this draws 5.6 fC from the 2 pF load, an undershoot of 4.5 to 7.4 LSB that takes 6.3 to 7.4 ns to come within 0.25 LSB.
     - The PMOS switches swing between VSWP and VDD, so both switches of a pair stay saturated. The top headroom becomes 0.40 V and V_TH moves to 0.714 VDD. The rerun peaks at 0.1 to 0.3 LSB and settles in 2.8 ns.
     - The *cell bench (benches/slice.sp, this release's first step)* prints the common-node swing of slice_p with OUT near the top. It reads 63 to 65 mV with the sized cells and mid-swing crossing drives, against the project's target of 50 mV (doc/cell_bench.rst). The hand sizing keeps both PMOS switches saturated at the top of the ramp at every corner and crossing, ``test_r11_both_polarities_saturated_at_both_ends``. The unit bench's dac_unit_path deck (doc/dac_unit.rst) drives the pairs with the flip-flop's own output stage on the schematic. Its gates cross at 0.59 to 0.64 of the swing from VSS on the segment 4 pair and at 0.10 to 0.47 of the swing from VSWP on the bit 1 pair, so both switches conduct at the crossing at every CI corner. The common node still swings 40 to 82 mV on the segment pair and 63 to 83 mV on the bit 1 pair, which misses the project's 50 mV and stands as a stretch row that signoff prints. The *carry bench (doc/ramp_gen.rst)* runs codes 1016 to 1020, the reset, the hold at code 0 and codes 1 to 20 at the five CI corners. In the CI run of commit 93aebea every step of that window settles within 4.4 ns at four corners. At fs_hot_high the steps into codes 16 to 18 end 0.29 to 0.34 LSB low and take 5.23 to 5.50 ns, after the steps where each unit turns its PMOS cells back to OUT came out 0.22 to 0.27 LSB large.
   * - R2
     - serious
     - A step held alone for 20 ns misses the residue of earlier steps (4.72 ns alone against 5.07 ns inside the 200 MHz ramp at ss_hot_low). In it the major carry settles early (0.34 to 2.85 ns) while bit-0 steps do not, and a short between two phase outputs goes unseen when the step measured belongs to another unit.
     - Settling is measured in one 200 MHz staircase clocked through the CK pins, each step timed from its own CK_k edge at the port against the static level of its code. Windows cover the top of the ramp after a reset, a segment carry and the major carries, and the worst step is the figure.
     - The *carry bench (doc/ramp_gen.rst)* clocks the schematic of ramp_gen through its CK pins with XSPICE phase clocks and counters in three windows, each from the DC state of its first code, and scores every step from its own CK_k edge at the port against its code's static level. In the CI run of commit 93aebea its settling figure is 9.4 to 11.0 ns at the five CI corners, against 5 ns, from the segment carries (R12). The fault phase_short_settle joins the clock buffer outputs of units 1 and 2. A run of the patched copy at tt lengthens the top window's worst step from 4.2 to 7.4 ns, but the faults check cannot count it while the row fails without the fault, so it stands in signoff/pending.
   * - R3
     - serious
     - The plan allowed 0.4 ns from clock to switch, but stand-in paths at L 0.35 um take 0.88 to 1.34 ns at tt and 1.18 to 1.88 ns at ss_hot_low. With about 0.7 pF on OUT beyond the 2 pF load and an R_TH of 1 kohm, settling at ss_hot_low is 5.3 to 5.5 ns, and 5.8 ns with the resistors high.
     - R_TH is lowered to 0.8 kohm (I_LSB 600 nA), the low-swing output stage is merged into the flip-flop, the clock path is held to 1.0 ns at ss_hot_low by simulation in the sizing code, and 0.6 pF is budgeted for OUT parasitics. The staircase estimate becomes 4.2 ns at ss_hot_low and 4.7 ns with the resistors high.
     - The settling and clock path rows of doc/sizing.rst, ``test_r3_settling_within_the_staircase_at_every_corner`` and ``test_r3_clock_path_at_ss_hot_low``. The unit bench measures the clock path from the CK port to the latest pair on the schematic, 0.78 ns at ss_hot_low without wire capacitance, against the sizing model's 0.90 ns with it (doc/dac_unit.rst). The *carry bench (doc/ramp_gen.rst)* at the five CI corners, where the top of the ramp settles within 4.4 ns at four corners and the segment carries miss (R12). The remaining corners are to come with *corners, crossings and mc runs*.
   * - R4
     - serious
     - In the fs section pfet_01v8_lvt at L 0.35 um leaks 1 uA per device at 85 C and 1.575 V. The 76 flip-flops, their clock wires and the gate leakage take 0.77 mA where the plan allowed 80 uA, which makes 1.61 mA in all against a limit of 1.5 mA.
     - Seven segments of 32 replace fifteen of 16, so a unit has 12 flip-flops instead of 19. The logic uses L of at least 0.5 um and minimum width off the clock path, within 200 uA at fs_hot_high taken from the kit's leakage. The estimate becomes about 1.35 mA at fs_hot_high.
     - The supply and logic current rows of doc/sizing.rst, over the CI corners and the crossings, ``test_r4_supply_current`` and ``test_r4_logic_current_at_fs_hot_high``. The unit bench measures one unit's logic with its cells off at fs_hot_high: 27 uA over a quiet clock period and 75 uA over the period of the carry 127 to 128, which misses the budget of 50 uA per unit for that period and stands as a stretch row that signoff prints (doc/dac_unit.rst). The *carry bench (doc/ramp_gen.rst)* averages the VDD current over 20 ns frames at the top and the bottom of the ramp, 1.08 to 1.19 mA at the five CI corners in the CI run of commit 93aebea, 1.19 mA at fs_hot_high. The crossing with the resistors low at 1.575 V on the generator, to come with *corners, crossings and mc runs*.
   * - R5
     - serious
     - A flat netlist of 3,060 devices takes 13 s to load, 28 ms per Newton iteration and 44 iterations per simulated ns at reltol 1e-4. The planned runs then need about 100 single-thread minutes (140 at reltol 1e-5) for 3,000 devices, while CI has 60 minutes on 2 cores and the design is nearer 5,000 devices.
     - Carry and settle share one run, supply is averaged over two 20 ns frames, glitch and PSRR run at tt only, the static bench uses fewer points, reltol is set in every bench, and CI runs 20 mismatch samples (300 with ``make mc``). A stand-in netlist of 1,000 cells is timed first, and the sizing report keeps a run-time budget.
     - The *stand-in timing (doc/runtime.rst)* and the run-time budget of doc/sizing.rst, ``test_runtime_budget``. The time CI takes is recorded in the closing note of every part.
   * - R6
     - serious
     - The switch gates draw about 0.7 uA on average while ramping and about 1 pC when the ramp resets from 1020 to 0, while a replica carries 0.49 uA. With 20 pF on the rail VSWN sags 50 to 200 mV during a ramp and needs about 2 us to recover after a reset, which takes the NMOS cells out of saturation at ss 85 C.
     - VSWN and VSWP are set by replicas and driven by buffers of some tens of uA, with decoupling sized for the reset burst.
     - The *bias benches (doc/bias.rst)*. bias_rail loads the rails with the switch gates' charge of four units through a ramp, the reset from 1020 to 0 and the next ramp's start, at the CI corners and, by ``make corners``, at every corner and crossing. The unit's schematic draws about six times the plan's charge (4.3 uA over a ramp, 2.5 pC at the reset), and with the 22 uA symmetrical buffer and 40 pF the rail misses both targets. The NMOS cell at the bottom of the ramp falls to about 0.30 V at the reset (drain_n_min_v, against 0.35 V), and the error at the end of a step reaches 1.3 to 3.3 LSB at the segment carries near the top of the ramp (rail_out_lsb, against 0.1 LSB). Both are stretch rows that signoff prints. The *carry bench (doc/ramp_gen.rst)* runs the reset from 1020 to 0, the hold of 16 steps and codes 1 to 20 on the schematic, where code 1 settles within 2.7 ns at every CI corner. Its other windows show the rail's disturbance within a step at the segment carries (R12).
   * - R7
     - moderate
     - An NMOS pass device at 20 uA with its source at VREF = 0.5 V needs 1.05 to 1.19 V on its gate, and a five-transistor OTA with a PMOS input pair reaches only 0.91 to 0.97 V, so at fs_hot_high the loop saturates and the span collapses. A folded cascode has no margin at fs, -20 C and 1.425 V.
     - A PMOS pass device feeds R_REF and is the master of the PMOS mirrors. It is regulated by a folded-cascode OTA with a PMOS input pair, whose gate range is 0.56 to 1.12 V.
     - The *bias benches (doc/bias.rst)*. bias_dc holds I_REF within 1% of VREF / R_REF (iref_error_pct) and the loop's phase margin at 60 degrees or more (pm_deg) at the CI corners and, by ``make corners``, at every corner of the range, fs at -20 C and 1.425 V among them, and at the crossings. bias_start ramps the supply from 0 V and holds I_REF within 1% of its final value 20 us later (start_error_pct).
   * - R8
     - moderate
     - The plan's INL budget carried 0.12 LSB of bow where its own formula gives 0.35 LSB at 0.5 Gohm. A cell with a W 2 um, L 0.35 um cascode switch bows 0.48 LSB at ss_hot_low and fs_hot_high and 0.73 LSB at the resistors-low crossing at 85 C, where mismatch samples reach 1.27 LSB, and a two-point conductance model reads 0.40 LSB for a bow of 0.48 LSB.
     - The cell must reach 0.6 Gohm at the bottom of the ramp at ss_hot_low with at least 0.35 V across it. The bow is part of the INL budget, the behavioural Monte Carlo uses the cell-and-switch I(V) table, and the static bench measures the current of each line at several levels of OUT.
     - The *cell bench (benches/slice.sp, this release's first step)* prints the output impedance of slice_n at several output levels down to 0.53 V (doc/cell_bench.rst). The hand sizing chooses the NMOS cell and switch for 0.6 Gohm at the bottom at ss_hot_low and feeds the I(V) tables into the behavioural Monte Carlo, ``test_r8_output_impedance_at_the_bottom``, ``test_r8_inl_yield_with_the_bow`` and ``test_impedance_just_short_of_the_target_refuses_the_cell``. The static bench of ramp_gen (doc/ramp_gen.rst) measures the current of each of its 48 lines at three levels of OUT on the generator's schematic, so that the cells' output impedance at the bottom of the ramp enters DNL, INL and span as measured, at the five CI corners and in 20 mismatch samples. INL is largest at code 1008 at the bottom of the ramp, 0.17 LSB at ss_hot_low without mismatch.
   * - R9
     - moderate
     - The kit gives each on-cell with its switch 1.1 to 1.2e-25 A²/Hz, 2.8 times 4kT(2/3)gm, so 504 on-cells give 89 to 98 uV over the output pole. The load's kT/C and a 40 uV flicker allowance bring this to about 119 uV against the 120 uV limit before the OTA, R_REF and mirrors are counted, and they reach OUT with a current gain of 12 below the filter corner.
     - The noise budget uses the kit's per-cell noise and includes the OUT parasitics. The bias chain is held to 30 uV. The noise of the load network is checked by hand against kT/C and 4kTR.
     - The noise rows of doc/sizing.rst with the kit's per-cell noise and the bias chain, ``test_r9_noise_and_its_bias_share`` and ``test_r9_cell_noise_is_the_kits_not_the_textbooks``. The integration is checked against kT/C and 4kTR by hand on the load alone, ``test_load_noise_against_kt_over_c`` and ``test_load_noise_in_the_band_by_hand``. The bias share is the bias_dc deck's noise_uv, the noise of VBN through the on-cells' gm to OUT, at the CI corners and by ``make corners`` at every corner and crossing, compared once with the filter's kT/C and the amplifier's noise by hand in ``test_noise_of_the_chain_against_the_filter_by_hand`` (doc/bias.rst). The noise bench of ramp_gen (doc/ramp_gen.rst) integrates the whole generator's output noise at code 510 at the five CI corners, 94 to 115 uV against 120 uV, which is 6 to 15% above the sizing report's sum of its parts. The load network alone is compared with kT/C by hand in ``test_load_network_noise_against_kt_over_c_by_hand``.
   * - R10
     - minor
     - R_TH C was given as 2.4 ns without saying that it counted 0.4 pF of parasitics, and 1.39 x 2.4 + 0.4 was written as 3.4 ns where it is 3.7 ns. The INL row added up to more than its limit, and the PMOS cell sigma is 1.56% (1.86% at sf cold) rather than 1.3%.
     - Corrected in the plan. The sizing code recomputes every row of the budget.
     - doc/sizing.rst, which ``make sizing-check`` holds equal to a fresh run, and ``test_staircase_settling_by_hand`` for the settling arithmetic.
   * - R11
     - moderate
     - The plan's PMOS cell of W 3 um and L 9 um needs 0.31 to 0.37 V across it, so the 0.40 V of top headroom leaves its switch 0.03 to 0.09 V and in triode at the top of the ramp. The NMOS cell of W 1 um and L 12 um needs 0.26 to 0.31 V of its 0.35 V.
     - The 12 PMOS cells carry only the two lowest bits and are sized for headroom at a W/L of 4 (W 8 um, L 2 um in the review), with the PMOS switch in weak inversion. The NMOS cell keeps a low gm/Id for noise.
     - The headroom rows of doc/sizing.rst at every corner and crossing, ``test_r11_both_polarities_saturated_at_both_ends`` and ``test_headroom_just_short_fails``. The cell bench prints slice_p's current and output impedance at the top of the ramp.
   * - R12
     - serious
     - Found by the carry bench on the generator's schematic. Each unit's carry 223 to 224 draws the switch gates' charge from VSWN, and the 40 pF rail falls by 4.7 mV with each of the four carries, 18.5 mV after the last at ss_hot_low, and has come back only 1.1 mV four steps later. VBN falls by 0.64 mV with it. OUT ends the slot of code 896 4.1 (sf_cold_low) to 9.8 LSB (ss_hot_low) from its level, settling scores 9.4 to 11.0 ns against 5 ns, and the major carry leaves 1.9 to 4.2 LSB (CI run of commit 93aebea).
     - The rail's disturbance at the end of a step gets a budget of 0.1 LSB. The unit's drive and the cells' bias are to be changed so that the gates' charge comes from elsewhere or the cells stop following the rail, which is the work of issue 14.
     - The *carry bench (doc/ramp_gen.rst)* at the five CI corners, and ``make ramp`` for the whole ramp at tt, whose slot-end levels on the sources of commit 93aebea have a best-fit INL of 5.36 LSB against 0.118 LSB from the static bench, with 939 of the 1020 steps beyond 0.25 LSB at the end of their slots.
   * - R13
     - serious
     - Found by CI's own time. A submission lands only when .ci/run ends within 120 minutes on its machine, which may have 2 cores, and CI at commit 93aebea took 2 hours 5 minutes pinned to 2 cores. Each window of the carry bench spent about 60 s of its run in an operating point found by dynamic gmin stepping, about 40% of the bottom window at tt, and the faults group ran its benches one corner at a time.
     - Every window starts from a .nodeset of its own DC state, which a plain operating point with the slave latches, CK and D forced by sources solves in about 13 s of one core, and its own operating point then takes about 14 Newton iterations. The bench fails when that operating point falls back to gmin or source stepping, or when OUT there lies more than 0.001 LSB from the forced state. The noise and psrr benches take their nodeset from the same forced state in place of a 20 us transient. ngspice's bypass and a reltol of 1e-3 move the slot-end levels by 0.62 and 0.16 LSB and are not used. Within one sign-off run a deck is solved once, and a bench that meets the same deck with the same netlist and header takes its results from build/store, so the carry bench takes the static bench's table and tail_open_span that of tail_open_inl. The forced states of a bench's windows are one ngspice run. The tests run beside the sign-off, and the faults run in an order that ends the group with the carry bench's two processes. The runtime document keeps a budget of every ngspice run that CI makes, with its CPU time, so that the next bench can be priced before it is added.
     - CI's own time pinned to 2 cores, in doc/runtime.rst at each change of the benches, 1 h 24 min 37 s for the CI run of commit 8468475, against 1 h 42 min at commit 2542f44 and 2 h 5 min at commit 93aebea, which misses the 60 minutes and holds the 90 minutes that the repair allowed once 60 are out of reach, with 5 minutes 23 seconds to spare. The carry bench's state_error_lsb and its refusal of a window that fell back to stepping, with ``test_the_state_agreement_just_inside_and_just_outside_in_both_senses`` and ``test_an_operating_point_that_fell_back_to_stepping_or_a_missing_log_fails``. The carry bench of the CI run of commit 2542f44 against a signoff sim of the bench before the change on the same netlists at the five CI corners, where every scored step agrees within 0.0085 LSB in slot-end error and DNL and 0.018 ns in settling, and the row figures within 0.002 LSB and 0.002 ns, while the target of 0.001 LSB for the levels is missed (doc/ramp_gen.rst).
   * - R14
     - moderate
     - Found by the first glitch run, which read a ratio of 0.99 at tt in the CI run of commit 93aebea. The bench compared one unit stepping alone with the interleaved output, but every interleaved step is one unit stepping alone, so the ratio is 1 by superposition.
     - glitch.ratio is the impulse of the four units stepping together on one clock edge, the same ramp made by a DAC that is not interleaved, over the largest impulse of an interleaved quarter step of the same carries 127 to 128. By superposition it is at most about 4 and shows how alike the units are, so the bench also prints the largest interleaved impulse in pV s, which R15's settling budget holds through the settling row.
     - The *glitch bench (doc/ramp_gen.rst)* at tt, stretch, which reads a ratio of 4.37 and a largest interleaved impulse of 7.70 pV s in the CI run of commit 2542f44, and ``test_glitch_ratio_is_the_step_together_over_the_largest_interleaved_step_by_hand``.

Second review
=============

A second review read the plan again and found three more cases, without simulating anything.
Each case sets a rule for the part it concerns, and the status column tracks it.
The third case was rerun for this release as an RC deck of the load network with ideal current steps (doc/studies/reset_residue.sp, R_TH 820 ohm, 2.6 pF, 1 ns from clock to current).
It gives 4.0 LSB of residue at the deadline of code 1 and 0.23 LSB at code 2, so the case holds for the plan.
The DAC unit now states its setup and hold, 2.0 ns and 0.5 ns against the rising edge of CK, and its dac_unit_setup bench drives the schematic with D changing exactly at those limits on the carries 31 to 32 and 127 to 128 (doc/dac_unit.rst). The generator states the same limits, the latency and the hold at code 0 at its ports (doc/ramp_gen.rst), and its noise and psrr benches follow the rule of the first case. The carry bench of doc/ramp_gen.rst drives D at the setup limit in two of its windows and at the hold limit in the third, and scores every step from code 1 after the stated hold.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 38 14 48

   * - Case
     - Status
     - Rule
   * - The noise bench never loads code 510. ngspice .noise solves its own operating point and with static clocks the DC state of the flip-flops does not follow D, so the noise row can be read at another code (about 50 uV near code 0).
     - built: the noise and psrr benches of doc/ramp_gen.rst
     - The DC state of code 510 is solved with every slave latch forced to the code, and its node voltages are passed to .noise and .ac as .nodeset, and the psrr bench follows the same rule. Until the change of design review R13 the code was clocked in by a transient. The bench fails unless OUT at the analysis's operating point equals OUT of that state within 0.25 LSB.
   * - D has no setup or hold time, and the counter changes D on the edge that captures it. At D = 31 to 32 the binary bits can be captured new and the decoded segments old, an error of about 31 LSB for 20 ns that the 1 ns default delay of the XSPICE counters hides.
     - built: the DAC unit's dac_unit_setup bench, the ports of ramp_gen and the carry bench
     - The counter changes D_k on the falling edge of CK_k. The ports of ramp_gen state setup and hold limits and a latency of one CK period, and the carry bench drives D at those limits.
   * - Nothing holds the ramp at code 0 after a reset. The units reset on successive clocks in four steps of 255 LSB 5 ns apart, so code 1 is judged with about 4 LSB of reset residue left (255 x exp(-9 / 2.14) x 1.11), and code 2 with 0.4 LSB.
     - built: the ports of ramp_gen and the carry bench's top window
     - The port description states a minimum hold at code 0 in CK periods. The carry bench uses exactly that hold and scores every step from code 1 onward.

Switch drive of the settling repair
===================================

This part writes down the change of drive and bias that the settling repair of issue 14 makes, before it is built, so that it can be reviewed on its own.
It gives the failing case, the hand runs that divide the error between its causes, the change, and what the change must still hold.

The failing case
----------------

The settling row asks that OUT stays within 0.25 LSB of its static level from 5 ns after each CK_k edge.
On the generator's schematic it scores 9.38 to 11.01 ns at the five CI corners.
In the carry bench's bottom window at ss_hot_low, codes 893 to 896, which follow the four units' carries 223 to 224 in turn, end their slots 4.4 to 9.8 LSB above their static levels, and the next codes still end 5.0 to 5.8 LSB above them.
Each carry draws the charge of its switch gates from VSWN, whose 40 pF fall by about 4.7 mV for each carry, and every NMOS cell's drain follows VSWN, since the on-switch of each pair is a source follower from VSWN.
The drains move VBN through the cells' gate-drain capacitance, and VBN recovers with its filter's 21 us.

Division of the error
---------------------

The bottom window at ss_hot_low was run again by hand with one rail held by an ideal source at its value in the window's DC state, on the deck and netlist of the CI run of commit 1e528c1.
These are diagnostics and no part of the design.

.. list-table:: End of slot against the static level in the bottom window at ss_hot_low (LSB)
   :header-rows: 1

   * - Code
     - As designed
     - VSWN held
     - VBN held
   * - 893
     - +4.42
     - -0.62
     - +4.79
   * - 896
     - +9.83
     - -0.62
     - +7.59
   * - 897
     - +5.76
     - +0.01
     - +1.41
   * - 900
     - +5.04
     - +0.10
     - +0.79

With VSWN held, the carries' slots end 0.62 to 0.66 LSB below their levels and settle in 6.49 to 6.59 ns, which is the carry's own residue. Every later code is within 0.1 LSB.
With VBN held, the carries' slots keep most of their error, so during the four carries the rail reaches OUT mostly through the drains directly, and after them mostly through VBN.
Both paths scale with the charge that the gates take from VSWN, which the change below cuts.

Where the charge comes from
---------------------------

In the flop_n output stage today, an NMOS follower with its drain on VSWN lifts each switch gate, and a PMOS from VSWN, gated by the first inverter, sets the final level. Both take their charge from VSWN, and the PMOS is on while the park NMOS of the same output is still on.
The unit's path deck, dac_unit_path, was run by hand with VSWN from an ideal source and the charge that the source gave over each 20 ns slot integrated, on the netlists of commit bdb374a.
Each variant below adds to the one before it. VBST is an ideal source in these runs.

.. list-table:: Charge from VSWN for the code change 127 to 128 of one unit (pC)
   :header-rows: 1

   * - Output stage
     - ss_hot_low
     - ff_cold_high
   * - as designed, follower drain on VSWN
     - 0.196
     - 0.187
   * - follower drain on VDD, gate from VDD
     - 0.056
     - 0.033, with 14.4 uA flowing from VDD into VSWN at rest
   * - follower gate from VBST at 1.40 V
     -
     - 0.061, with 0.07 uA at rest
   * - level PMOS of W 0.42 um and L 0.35 um
     -
     - 0.035
   * - NMOS switches of W 0.42 um and L 0.35 um
     -
     - 0.021
   * - level PMOS gated by the other output's boost node
     - 0.012, with VBST at 1.40 V
     - 0.014

With the follower's drain on VDD and its gate on VDD, the follower lifts its output above VSWN at ff_cold_high and drives 14.4 uA into the rail at rest, so its gate needs a level of its own that stops it at VSWN.
With the level PMOS gated by the other output's boost node, the crossing of the segment pair fell to 0.49 of the swing at ss_hot_low, below the half that keeps a path for the tail. A park NMOS of W 0.8 um in place of 1.5 um raised it to 0.61 with 0.0117 pC, and a follower of W 3 um in place of 6 um gave 0.55 with 0.0123 pC.
The common-node swing of the segment pair rose from 63 mV to 67 to 70 mV at ss_hot_low in these runs, and the clock path fell from 0.78 ns to 0.69 to 0.71 ns.

The change
----------

The change below is the one written for review, with the review's findings after it and the change as it is built last.

The NMOS output stage of flop_n was to take the gates' charge from VDD and only the last tens of millivolts from VSWN.

.. list-table:: NMOS output stage, as designed and as written for review
   :header-rows: 1

   * - Device
     - As designed
     - As written for review
   * - boost follower
     - W 6 um, L 0.35 um, drain on VSWN
     - W 3 um, L 0.35 um, drain on VDD
   * - buffer inverter that drives the follower's gate
     - PMOS source on VDD
     - PMOS source on VBST, body on VDD
   * - level PMOS from VSWN
     - W 1.5 um, L 0.35 um, gate on the first inverter's output
     - W 0.42 um, L 0.35 um, gate on the other output's boost node, so that it turns on as the park NMOS of its output turns off
   * - park NMOS
     - W 1.5 um
     - W 0.8 um, to keep the crossing above half the swing

The bias block was to give the new rail VBST from an NMOS diode of 80 followers' size with its source on VSWN, fed from VDD with about 4 uA by a PMOS copy of the amplifiers' bias and decoupled by 10 pF, so that each follower carries about 50 nA once its output reaches VSWN.
The NMOS switch candidates of the sizing code were to gain W 0.42 um at L 0.35 um and 0.5 um, under the code's rule of the smallest switch by area that holds 0.6 Gohm at the bottom of the ramp at ss_hot_low.
The PMOS output stage and VSWP stay as they are, since the 12 PMOS cells that follow VSWP move OUT by about 0.001 LSB for each millivolt of VSWP.

Review
------

One reviewer was given the specification and the write-up above, and no other part of the project, and worked each case with single devices and small circuits on the kit's models.

.. list-table:: Findings of the review of the settling repair
   :header-rows: 1
   :widths: 5 9 38 28 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - serious
     - VBST recovers from the followers' gate charge only by the diode carrying less current into VSWN, so most of the charge comes back onto VSWN over 90 to 170 ns. Of 47 fC drawn from VBST in 1 ns, VSWN failed to receive 40 to 42 fC within 1 us at ff_cold_high and 10.5 to 12.4 fC at ss_hot_low, and the cut in charge falls from 13 to 3.3 to 3.9 times at ff_cold_high.
     - No VBST. The follower is a standard-threshold nfet_01v8 of W 3 um and L 0.35 um with its drain and the buffer inverter on VDD, whose higher threshold stops it below VSWN at every corner, at most 7 nA at rest at fs_hot_high.
     - The unit's path deck with the stage as built at the five CI corners, charge integrated over 300 ns, and the carry bench.
   * - S2
     - moderate
     - The PMOS copy that feeds the diode is in triode at all five corners, since the diode needs 1.47 to 1.52 V for 4 uA, so VBST is VDD less a triode drop and never sets the followers' current.
     - Removed with S1.
     - As S1.
   * - S3
     - moderate
     - The reset sags VBST by 58 mV and the diode repays 0.50 to 0.54 pC of its 0.6 pC through VSWN at ff_cold_high, about 0.76 pC or 19 mV on VSWN in all against the 4 mV implied.
     - Removed with S1. The first codes after the reset are judged in the carry bench's top window.
     - The carry bench's top window.
   * - S4
     - moderate
     - A switch of W 0.42 um and L 0.35 um needs its drain at 0.627 V or more for 0.6 Gohm at ss_hot_low, so the sizing rule may refuse it, and a level PMOS of W 0.42 um leaves a line of the present switch 60 mV short of VSWN 4 ns after the edge at ss_hot_low.
     - The sizing rule chooses the switch, and the level PMOS keeps W 1.5 um where the switch of W 1 um stays.
     - The sizing run and the unit's path deck.
   * - S5
     - moderate
     - With VSWN held ideal the carries still end 0.62 to 0.66 LSB below their levels and settle in 6.5 ns, and more decoupling or drain margin act on the rail alone. The rail's error is positive and the residue negative, so their magnitudes do not add.
     - The segment pair's crossing and common-node swing are a lever of their own, in an attempt of their own, with the expected effect by corner and sign.
     - The carry bench with VSWN held, as a diagnostic, at each attempt.
   * - S6
     - minor
     - The follower stands 70 to 200 mV below VSWN 1 to 2 ns after the edge, so VSWN gives 11 to 24% of a line's charge and not only the last tens of millivolts.
     - The write-up gives the stall by corner.
     - The unit's path deck.
   * - S7
     - concern
     - Until VBST passes the buffer PMOS's threshold at start-up, both level PMOS of a pair and one park NMOS are on, 0.19 to 0.82 mA from VSWN for 40 pairs.
     - Removed with S1, since the boost nodes rise with VDD.
     - The bias block's start-up bench.
   * - S8
     - concern
     - The PMOS copy in triode couples the sag of VBST onto the amplifiers' bias line.
     - Removed with S1.
     - As S1.
   * - S9
     - concern
     - The crossing of 0.61 with the park NMOS of W 0.8 um was shown at ss_hot_low alone.
     - The crossing is taken at the five CI corners.
     - The unit's path deck at the five CI corners.

The change as built
-------------------

The NMOS output stage of flop_n takes the gates' charge from VDD through a standard-threshold follower and the rest from VSWN through the level PMOS, and the bias block is unchanged.
The NMOS switch stays at W 1 um and L 0.5 um. The sizing code's own operating points give 0.32 to 0.35 Gohm at the bottom of the ramp at ss_hot_low for switches of W 0.42 um at L 0.35 um, 0.5 um and 0.7 um, against the rule's 0.6 Gohm and 0.66 Gohm for the present switch, so the rule refuses the smaller switch (S4).

.. list-table:: NMOS output stage, as designed and as built
   :header-rows: 1

   * - Device
     - As designed
     - As built
   * - boost follower
     - nfet_01v8_lvt, W 6 um, L 0.35 um, drain on VSWN
     - nfet_01v8, W 6 um, L 0.35 um, drain on VDD
   * - buffer inverter that drives the follower's gate
     - PMOS source on VDD
     - unchanged
   * - level PMOS from VSWN
     - W 1.5 um, gate on the first inverter's output
     - W 1.5 um, gate on the other output's boost node, so that it turns on as the park NMOS of its output turns off
   * - park NMOS
     - W 1.5 um
     - W 1.2 um

A follower of W 3 um and a park NMOS of W 0.8 um were tried first. The sizing model's clock path then took 1.015 ns and 1.005 ns at ss_hot_low with followers of W 3 um and W 6 um, against its budget of 1 ns, since the weaker park NMOS moved the crossing later. The park NMOS of W 1.2 um keeps the crossing at 0.57 of the swing at ss_hot_low in the unit's path deck.

.. list-table:: Unit's path deck with the present switch, by hand on the sources of commit bdb374a and the stage edited
   :header-rows: 1

   * - Figure
     - As designed
     - Follower W 3 um, park W 0.8 um
     - Follower W 6 um, park W 1.2 um
   * - charge from VSWN for 127 to 128 at ss_hot_low (pC)
     - 0.196
     - 0.0498
     - 0.0460
   * - same at ff_cold_high and fs_hot_high (pC)
     - 0.187, 0.189
     - 0.0388, 0.0438
     -
   * - crossing of the segment pair at ss_hot_low (of the swing)
     - 0.59
     - 0.58
     - 0.57
   * - clock path, rise, at ss_hot_low (ns)
     - 0.78
     - 0.84
     - 0.81
   * - common-node swing of the segment pair at ss_hot_low (mV)
     - 63
     - 75
     - 72
   * - current from VDD into VSWN at rest for one unit (uA)
     - 0
     - 0.02 to 0.34
     - 0.04 at ss_hot_low

With the present switch the change cuts the charge from VSWN about four times. The follower stops at VDD less its threshold, some 0.2 V below VSWN at ss_hot_low, and the level PMOS lifts the gates the rest of the way from VSWN.

What must still hold
--------------------

Every other row stays met: DNL, INL and span on the static bench, noise at most 120 uV at every CI corner, supply current, and the unit's clock path, setup and hold.
The change adds no device, and so does not change CI's run time. The standard-threshold follower is the one device of the generator that is not an lvt device.
The unit's crossing must stay above half the swing at every CI corner. If the carries still leave more than the budget, the next levers are the segment pair's crossing and common-node swing for the carry's own residue (S5), and more decoupling on VSWN and more drain margin on the NMOS cells for the rail, each an attempt of its own.

Team review after the first attempt
===================================

The team's review of the plan, *Design review of the ramp generator plan*, added findings R15 to R24 after the generator's first schematic and the first attempt of the settling repair.
They are summarised here with the part of this project that answers each.

.. list-table:: Findings R15 to R24 of the team's review
   :header-rows: 1
   :widths: 6 47 47

   * - ID
     - Finding
     - Status
   * - R15
     - The settling budget rows added up to more than 0.25 LSB. The output pole alone leaves 0.17 LSB at 5 ns at ss_hot_low and 0.22 LSB with resistors high, so the rails and a carry's glitch share 0.08 and 0.03 LSB.
     - The carry bench scores every step against that one band. The held-rail split of each attempt below divides a slot's error between the rails and the carry's own residue.
   * - R16
     - Windows that start from a DC state miss the rails' mean droop under a running ramp.
     - ``make ramp`` runs the whole ramp at tt. It has not been run on the second or third attempt.
   * - R17
     - The CI windows hold two of the seven segment carries.
     - Open. No CI window holds the steps into codes 125 to 128, which fail settling and carry DNL once unit cells are their layouts and devices carry junction areas.
   * - R18
     - The first attempt's level PMOS lifts the gates' last 0.2 to 0.3 V too slowly, and the carry's tails then draw their charge from OUT late in the slot. A cascode for each line was tried by hand and cut both errors two to seven times.
     - Taken up by the second attempt, which builds the cascode and makes the gates three times lighter.
   * - R19
     - The first attempt's followers were nfet_01v8, outside the plan's device set, with no row in signoff/pending.
     - The second attempt's followers are nfet_01v8_lvt, and every device of the generator's schematic netlists is nfet_01v8_lvt, pfet_01v8_lvt or res_high_po, at L of 0.35 um or more. The device check that the finding asks for is not written.
   * - R20
     - A gate within 10 mV at 1.5 ns still leaves about three times the share.
     - The smaller switch's gates lift within about 1 ns at ss_hot_low in the hand runs of the second attempt.
   * - R21
     - The droop target left 0.6 to 1.0 LSB after four carries at the bottom window.
     - The held-rail split at the bottom window is taken at each attempt.
   * - R22
     - A device check whose item stands in pending as a whole cannot fail.
     - Open with R19.
   * - R23
     - The plan, R13 and the work items disagreed on CI's time.
     - CI aims at 60 minutes on 2 cores and must stay within 90 (doc/runtime.rst).
   * - R24
     - The lift's hardest corners, ss_cold_low and fs_cold_low, are outside CI.
     - Not run for the second or third attempt's windows. The second attempt's reviewer found sf_cold_low the weakest lift for a level PMOS of pfet_01v8, which this design does not use (T6).

Cascoded lines of the second attempt
====================================

This part writes down the second attempt of the settling repair of issue 14 before it is built, so that it can be reviewed on its own.
It follows findings R18 to R24 of the team's review of the first attempt, which are summarised first.

The failing case
----------------

The first attempt's carry bench at the five CI corners (signoff sim on the schematic of commit caf36e3) settles in 6.80 to 9.62 ns against 5 ns.
Two errors remain, and they have opposite signs.
The lines that turn on at a carry are lifted through their last 0.3 to 0.4 V by the level PMOS from VSWN, which takes 3 to 4 ns at the slow PMOS corners.
While a line's gates are both low its common node, the tail, dips, and the charge that refills the tail comes from OUT late in the slot.
The major carries therefore end 2.4 to 2.8 LSB below their levels at ss_hot_low and 4.4 to 4.7 LSB below at sf_cold_low.
The level PMOS also draws the last part of each gate's charge from VSWN, which falls by about 4.3 mV over the four bottom carries, and every NMOS cell's drain follows VSWN, so the slots after the bottom carries end 1.2 LSB above their levels at ss_hot_low.
A stiffer rail alone would need 3 to 5 nF or a buffer of 1.3 to 1.6 mA (team review R18), so the lines themselves must follow the rail less.

Hand runs
---------

Each variant below is a copy of the generator's netlist of commit caf36e3 with the change edited in, run through the carry bench's own code for the major window (codes 505 to 516) and the bottom window (codes 889 to 900), with the static deck on the same copy for the levels.
They are diagnostics and no part of the design.
The cascode of each variant is one nfet_01v8_lvt of W 1 um and L 0.5 um for each cell of a line, with its gate on a new rail VCN.
VCN comes from a second buffer_vswn that holds a replica cell's drain at tap 28 of R_REF (0.3043 V), and VSWN then holds the replica's common node at tap 39 (0.4239 V).
The bias block's reference diode, its feed of the VBP diode and the VSWP target get the same cascode, so that their cells sit at the array's drain voltage.

.. list-table:: Hand runs at ss_hot_low: end of slot against the static level (LSB) and settling
   :header-rows: 1

   * - Variant
     - Settling (ns) at code
     - Major carries, 509 to 512
     - Bottom carries, 893 to 896
     - After them, 897 to 900
     - VSWN droop (mV)
   * - first attempt, as built
     - 8.94 at 509
     - -2.78 to -2.39
     - -0.19 to +0.74
     - +1.15 to +1.23
     - 4.32
   * - A: cascode, switch W 1 um L 0.5 um
     - 8.42 at 510
     - -2.02 to -1.75
     - -0.57 to -0.45
     - +0.17 to +0.34
     - 4.85
   * - B: cascode, switch W 0.42 um L 0.35 um
     - 5.95 at 896
     - -0.33 to -0.30
     - +0.29 to +0.45
     - +0.19 to +0.24
     - 2.47
   * - B with VSWN, VCN and VBN held by ideal sources
     - 6.52 at 512
     - -0.63 to -0.52
     - -0.21 to -0.11
     - -0.05 to +0.03
     - 0
   * - B with a level PMOS of W 3 um
     - 7.28 at 896
     - +0.17 to +0.23
     - +0.77 to +1.01
     - +0.21 to +0.32
     - 2.87
   * - C: B with an lvt follower and 28 pF on VCN
     - 6.24 at 896
     - -0.13 to -0.12
     - +0.43 to +0.53
     - +0.20 to +0.23
     - 1.83
   * - C with 80 pF on VSWN
     - 5.69 at 896
     - -0.20 to -0.17
     - +0.32 to +0.38
     - +0.16 to +0.17
     - 0.93
   * - C with a park NMOS of W 0.6 um
     - 6.29 at 896
     - -0.09 to -0.08
     - +0.44 to +0.55
     - +0.18 to +0.22
     - 1.78

.. list-table:: Variant C at the five CI corners
   :header-rows: 1

   * - Corner
     - Settling (ns) at code
     - Major carries (LSB)
     - Bottom carries (LSB)
     - Carry DNL (LSB)
   * - tt
     - 3.65 at 895
     - -0.01 to 0.00
     - +0.11 to +0.13
     - 0.08
   * - ss_hot_low
     - 6.24 at 896
     - -0.13 to -0.12
     - +0.43 to +0.53
     - 0.34
   * - ff_cold_high
     - 3.52 at 893
     - +0.03 to +0.06
     - +0.10 to +0.11
     - 0.06
   * - sf_cold_low
     - 4.88 at 510
     - -0.23 to -0.22
     - -0.08
     - 0.31
   * - fs_hot_high
     - 3.92 at 893
     - -0.15 to 0.00
     - +0.05 to +0.14
     - 0.11

The cascode alone (A) holds the cells' drains still, so the error after the bottom carries falls from +1.2 to +0.3 LSB, but the carry's own residue stays, since the switch of W 1 um is as slow to lift as before.
Once the cascode sets the output impedance, the switch no longer has to, and the smallest switch (B) has 0.147 um2 of gate against 0.5 um2.
Its gates lift three times faster on the same output stage, the major carries' residue falls from -2.8 to -0.3 LSB, and the charge from VSWN halves.
Single-device runs of one line at ss_hot_low with OUT at code 896 give a line current that moves by 1.9%/V of VSWN with the cascode, against 9.0%/V without it (0.73 and 7.3%/V at tt).
A standard-threshold follower is no longer needed. With VSWN about 0.09 V higher, an lvt follower of W 6 um and L 0.35 um with its gate at VDD stops close to VSWN, takes more of each gate's charge from VDD and leaves less for the level PMOS (C).
At rest it gives 111 nA into the held gate at ff_cold_high and 7 nA at ss_hot_low (single-device runs at the rail's level), and every NMOS line always has one gate high, so the rail carries a constant 4.4 uA at ff_cold_high whatever the code.
A wider level PMOS lifts faster but takes more from VSWN, and a narrower park NMOS changes little.

The change
----------

.. list-table:: NMOS lines and rails, as built in the first attempt and as written for review
   :header-rows: 1

   * - Part
     - First attempt
     - Second attempt
   * - NMOS line
     - cells, then the switch pair
     - cells, a cascode of nfet_01v8_lvt W 1 um L 0.5 um for each cell with its gate on VCN, then the switch pair
   * - NMOS switch
     - W 1 um, L 0.5 um
     - W 0.42 um, L 0.35 um, the kit's smallest lvt device
   * - NMOS cell drain target
     - tap 34 of R_REF, 0.3696 V
     - tap 28, 0.3043 V, held by VCN
   * - switch pair's common node target
     - the cell's drain
     - tap 39, 0.4239 V, held by VSWN
   * - VCN
     -
     - a second buffer_vswn from the replica cell's drain, 20 MOS capacitors of W 10 um L 10 um (14 pF) beside the cascodes' own gates
   * - bias block's NMOS cells (reference diode, VBP feed, VSWP target, replica)
     - behind their switches
     - behind a cascode of the same size, then their switches
   * - boost follower of flop_n
     - nfet_01v8, W 6 um, L 0.35 um
     - nfet_01v8_lvt, W 6 um, L 0.35 um
   * - level PMOS and park NMOS
     - W 1.5 um and W 1.2 um
     - unchanged

The sizing code keeps its rule of the smallest switch that holds 0.6 Gohm at the bottom of the ramp at ss_hot_low, now with the cascode in the line; single-line runs give 0.78 Gohm for the switch of W 0.42 um and L 0.35 um, against 0.63 Gohm for the first attempt's line.

What must still hold
--------------------

Headroom at the bottom of the ramp at ss_hot_low: at OUT of 0.533 V the line keeps 0.11 V on its cascode and 0.13 V on its switch, and must keep 0.6 Gohm.
Noise at code 510 within 120 uV at every CI corner: the cascode's own noise is degenerated by the cell, and VCN's noise reaches OUT through the cells' drain conductance, about 25%/V of the cell current at 0.30 V at ss_hot_low, about 11 uV at OUT for 100 uV on VCN.
Span, DNL and INL on the static bench, with the reference diode at the array's drain voltage.
The two loops share one replica and must both start from a dead supply and keep 60 degrees of phase margin, the VCN loop on its smaller load.
The reset burst and the first codes after it, in the carry bench's top window, which none of the hand runs above holds.
The lift at ss_cold_low and fs_cold_low, where VSWN is highest and an lvt follower stops furthest below it (team review R24).
The clock path within 1 ns at ss_hot_low, supply current, and the unit's setup and hold.
The change adds 48 cascodes to the units and four to the bias block, a buffer and 20 capacitors, and puts every device of the generator back into the plan's set.
The hand runs leave ss_hot_low at 6.24 ns. If the built change misses there too, the next levers are more decoupling on VSWN (80 pF gave 5.69 ns), and the tail's dip while a pair's gates cross, which the held run shows as the carry's own residue.

Review of the second attempt
----------------------------

One reviewer was given the specification and the write-up above, and no other part of the project, and worked each case with single devices and small circuits on the kit's models.
Where the write-up left a detail open the reviewer assumed one, and two of the findings rest on an assumption that the design does not share, as the fix column says.

.. list-table:: Findings of the review of the second attempt
   :header-rows: 1
   :widths: 5 9 38 28 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - serious
     - Variant C settles in 6.24 ns at ss_hot_low by the write-up's own table, and the bottom carries end +0.43 to +0.53 LSB from their levels. No variant meets 5 ns there, 80 pF on VSWN included.
     - The second attempt is built and recorded as an attempt, and the settling row stays open. The third attempt works on the bottom window at ss_hot_low.
     - The carry bench at ss_hot_low with the rails real and held, on the netlist that is built.
   * - T2
     - moderate
     - With all rails held, variant B's major carries end -0.63 to -0.52 LSB and it settles in 6.52 ns, later than with real rails. The corners that pass do so partly because the rails' error has the opposite sign to the carry's own residue.
     - The carry's own residue is to be removed at its source, the tail's dip while a pair's gates cross, and not left to cancel.
     - The held-rail split at each attempt, written in the generator's reference.
   * - T3
     - moderate
     - The replica's switch has VDD on its drain, so a line at the bottom of the ramp needs more gate voltage than the replica and its common node sits 13 to 25 mV below tap 39 at ss_hot_low. Its cascode then keeps 6 to 17 mV above its saturation voltage, and 2 sigma of the switch's threshold mismatch takes the line below 0.6 Gohm.
     - The cell has 36 to 42 mV to spare at ss_hot_low, so the cell's drain target moves down to give the cascode more, in the third attempt.
     - The sizing's operating points with the cascode's margin, which ``saturated`` now refuses below zero, and the static bench's 20 mismatch samples.
   * - T4
     - moderate
     - A line of two or four cells under one switch of W 0.42 um puts the cascode in triode at the bottom, 0.13 Gohm at ss_hot_low for two cells.
     - Not a fault of the design, whose write-up did not say it. Every cell has its own switch pair and its own cascode, so a line of k cells has k of each in parallel at one cell's current density.
     - ``test_unit_lines``, which checks the multiplier of every line's switches and cascodes against its cell count.
   * - T5
     - moderate
     - The lvt follower's stopping point moves one to one with VDD while VSWN moves about 0.28 to one. At sf_hot_high and ff_hot_high, corners outside CI, a held gate sits 22 to 108 mV above VSWN and each line gives 0.7 to 3.2 uA into the rail, 29 to 127 uA in all, which buffer_vswn must sink.
     - Open. A hand run of the bottom window on variant D of the third attempt at sf_hot_high confirms it: buffer_vswn cannot sink the followers' current, and the VSWN loop holds the replica's common node at 0.533 V against its target of 0.424 V, while the held gates sit 5.6 mV above VSWN and the window still settles within 4.41 ns. The buffer's sink or the follower's stopping point is to change before the corners outside CI are signed off.
     - A hand run of the bottom window at sf_hot_high. ``make corners`` runs the bias block without the units and does not see it.
   * - T6
     - moderate
     - A level PMOS of pfet_01v8 at L 0.15 um is below its threshold at sf_cold_low and takes 7.8 ns to bring a gate within 5 mV.
     - Not a fault of the design, whose level PMOS is already pfet_01v8_lvt of W 1.5 um and L 0.35 um, the reviewer's own fix.
     - The carry bench at sf_cold_low, 4.30 ns with the change as built.
   * - T7
     - moderate
     - Variant C ran with 28 pF on VCN where the change builds 14 pF, and the VCN loop's phase margin on the smaller load is not shown.
     - The carry bench runs on the change as built with 14 pF, and bias_dc prints the VCN loop's phase margin as a stretch row of its own.
     - The carry bench and bias_dc at the five CI corners.
   * - T8
     - minor
     - 11 uV at OUT for 100 uV on VCN needs about 880 cells on at code 510, where 504 are on.
     - The figure used the 896 cells on at the bottom window. At code 510 it is about 6 uV.
     - The noise bench at the five CI corners.
   * - T9
     - minor
     - The cascode's noise is degenerated by the cell only below about 10 MHz, and above 100 MHz it gives more than the cell, 3.3 of a line's 4.4 uV over the band at ss_hot_low.
     - The reasoning is corrected here. The line's total is no more than the first attempt's 4.56 uV.
     - The noise bench at the five CI corners.
   * - T10
     - minor
     - W 0.42 um at L 0.35 um is not the kit's smallest lvt device, whose bins start at L 0.15 um.
     - It is the smallest that the plan's set allows, whose devices have L of 0.35 um or more.
     - None needed.
   * - T11
     - concern
     - The reset lifts about 40 gates in one slot, 0.19 to 0.30 pC from VSWN, which no hand run held.
     - The carry bench's top window runs the reset at every CI corner.
     - The carry bench's top window.
   * - T12
     - concern
     - VCN runs to VDD during start-up when its loop is faster than the VSWN loop, and VSWN must now reach 1.10 V at fs_cold_low.
     - The bias block's start-up bench runs with both buffers.
     - bias_start at the five CI corners and by ``make corners``.
   * - T13
     - concern
     - The headroom figures depend on the replica switch's drain, which the write-up does not state.
     - It is VDD, as in the first attempt.
     - None needed.

The change as built
-------------------

The second attempt is built as variant C with 14 pF on VCN, with one difference that the write-up did not foresee.
Once the cascode sets the output impedance, the sizing code's rule picks a smaller NMOS cell, W 1 um and L 12 um in place of W 1.5 um and L 16 um, since it is the smallest of the candidates that holds 0.6 Gohm at the bottom of the ramp at ss_hot_low, stays saturated at every corner and crossing, and meets the INL target of the behavioural Monte Carlo (doc/sizing.rst).
The hand runs above used the larger cell. The cell's smaller area raises its mismatch, and the behavioural Monte Carlo's DNL at the 99.9th percentile is 0.489 LSB against 0.5 LSB.
The sizing code also picks a VBN filter of 200 kohm in place of 1 Mohm, the first of its candidates whose bias share of the noise is at most 30 uV with the new cell.

Rails of the third attempt
==========================

This part writes down the third attempt of the settling repair before it is built, so that it can be reviewed on its own.
It keeps the cascoded lines of the second attempt and changes three sizes of their bias: the decoupling of VSWP, the decoupling of VSWN, and the cell's drain target.

The failing case
----------------

The second attempt as built (commit 3944f05, signoff sim of the carry bench on the schematic at the five CI corners) settles within 5 ns at tt, ff_cold_high and sf_cold_low, in 6.03 ns at ss_hot_low and in 5.91 ns at fs_hot_high.
At ss_hot_low the bottom carries, codes 893 to 896, end 0.35 to 0.47 LSB above their levels, while VSWN falls by 1.83 mV over the four carries.
At fs_hot_high the steps into codes 13 to 19 of the top window end 0.26 to 0.43 LSB below their levels. Those are the steps at which each unit goes from 3 to 4 and its three PMOS cells leave OUT, and VSWP, which holds 4.5 pF, rises by 9.5 mV at the reset and by another 17 mV over the first 20 codes.
The same top window on the first attempt's sources settles in 5.51 ns at code 17 at fs_hot_high, so the PMOS side's error is older than the repair and was hidden by the larger errors of the bottom window.
Review finding T3 of the second attempt also stands: at ss_hot_low the cascode keeps only 12 mV above its saturation voltage at the bottom of the ramp while the cell keeps 41 mV (the sizing report's headroom table).

Hand runs
---------

Each variant below is a copy of the netlist of commit 3944f05 with the change edited in, run through the carry bench's own code for the windows named, with the static deck on the same copy for the levels.
They are diagnostics and no part of the design.

.. list-table:: Hand runs on the second attempt: settling (ns) at code, and ends of slots against the static levels (LSB)
   :header-rows: 1

   * - Variant
     - Corner, windows
     - Settling
     - Bottom carries, 893 to 896
   * - as built
     - ss_hot_low, major and bottom
     - 6.03 at 896
     - +0.35 to +0.47
   * - 80 pF on VSWN
     - ss_hot_low, bottom
     - 5.43 at 896
     - +0.27 to +0.33
   * - 17 pF on VSWP
     - fs_hot_high, top
     - 3.28 at 1020
     -
   * - 34 pF on VSWP
     - fs_hot_high, top
     - 3.27 at 1020
     -
   * - cell's drain at tap 26 and 17 pF on VSWP
     - ss_hot_low, major and bottom
     - 5.92 at 896
     - +0.33 to +0.44
   * - D: tap 26, 80 pF on VSWN and 17 pF on VSWP
     - ss_hot_low, major and bottom
     - 5.41 at 896
     - +0.26 to +0.32
   * - D
     - sf_cold_low, major and bottom
     - 4.10 at 510
     -
   * - D
     - fs_hot_high, all three
     - 3.29 at 894
     -
   * - D with VCN held by an ideal source
     - ss_hot_low, bottom
     - 5.47 at 896
     - +0.29 to +0.33
   * - D with VBN held by an ideal source
     - ss_hot_low, bottom
     - 4.49 at 893
     - +0.10 to +0.11
   * - D with VSWN, VCN and VBN held
     - ss_hot_low, bottom
     - 4.47 at 893
     - +0.12 to +0.13
   * - D with a level PMOS of W 3 um
     - ss_hot_low, major and bottom
     - 6.39 at 896
     - +0.49 to +0.59
   * - D with a level PMOS of W 3 um
     - sf_cold_low, major and bottom
     - 3.44 at 899
     -
   * - D with a level PMOS of W 2 um and of W 4.5 um
     - ss_hot_low, major and bottom
     - 5.95 and 6.69 at 896
     -
   * - D with a level PMOS of L 2 um, a weak hold
     - ss_hot_low, major and bottom
     - 9.27 at 510
     -
   * - D with each park NMOS gated by the other output
     - ss_hot_low, major and bottom
     - 6.59 at 510
     -
   * - D with each park NMOS in series with one gated by the other output, W 2 um
     - ss_hot_low, major and bottom
     - 5.37 at 896
     - +0.22 to +0.31
   * - the same
     - sf_cold_low, major and bottom
     - 5.26 at 512
     -
   * - D with cascodes of W 2 um, cell's drain at tap 26 or 28
     - ss_hot_low, major and bottom
     - 5.65 and 5.73 at 896
     -

Doubling VSWN's decoupling halves its droop and takes about a third off the bottom carries' error.
Four times the decoupling of VSWP holds that rail within a few millivolts through the reset and the first codes, and the top window settles as fast as the others.
Moving the cell's drain target from tap 28 to tap 26 (0.2826 V) gives the cascode 34 mV of margin at the bottom of the ramp at ss_hot_low and the cell 20 mV, where they had 12 and 41 mV, and its line 0.84 Gohm in place of 0.69 Gohm (single-line operating points of the sizing code), which is the fix that review finding T3 proposed.
With those three (variant D) the bottom window at ss_hot_low still misses by 0.4 ns.
The splits show where the rest comes from. Holding VBN alone brings the window within 4.5 ns, while holding VCN changes nothing, so the remaining error is the kick that VBN takes at each carry, about 40 uV for about 2 ns, which reaches all 896 cells that are on.
The kick recovers within the slot, so it is charge coupled through the gate-drain capacitance of the cells of the lines that switch, whose drains dip while their tails dip as the pair's gates cross, and not a droop of the bias.
Changes to the drive that shorten the tails' dip, a faster or a weaker finish of the lift and two ways of making one gate rise before the other falls, trade the bottom window against the major carries or sf_cold_low and do not close ss_hot_low.

The change
----------

.. list-table:: Bias of the cascoded lines, as built in the second attempt and as written for review
   :header-rows: 1

   * - Part
     - Second attempt
     - Third attempt
   * - VSWP decoupling
     - 6 MOS capacitors of W 10 um and L 10 um, 4.5 pF
     - 24, 17 pF
   * - VSWN decoupling
     - 54, 40 pF
     - 108, 80 pF
   * - NMOS cell's drain target
     - tap 28 of R_REF, 0.3043 V
     - tap 26, 0.2826 V
   * - switch pair's common node target
     - tap 39, 0.4239 V
     - unchanged

Everything else of the second attempt stays, and the sizing code reruns for the new drain target.

What must still hold
--------------------

Every row that the second attempt meets: DNL, INL and span on the static bench and in its 20 mismatch samples, carry DNL, noise within 120 uV, supply current, and the unit's clock path, setup and hold.
The cell's 20 mV of margin at the bottom of the ramp at ss_hot_low must hold at every corner and crossing, which the sizing code checks.
The rails' loops keep 60 degrees of phase margin on twice the decoupling of VSWN and four times that of VSWP.
The 72 added capacitors take about 7,200 um2. The cell of the second attempt has 12 um2 of gate where the first attempt's had 24 um2, 12,240 um2 less over the 1,020 cells of the array, so the array and its decoupling are expected to stay within the area of the first attempt.
The settling row is not expected to close at ss_hot_low. If it does not, the third attempt is recorded with the analysis above as the third of the issue's attempts, and the row stays open in signoff/pending with its best figure.

Review of the third attempt
---------------------------

One reviewer was given the specification, the write-up above and the part *Cascoded lines of the second attempt* with its review and the change as built, and no other part of the project, and worked each case with single devices and small circuits on the kit's models.

.. list-table:: Findings of the review of the third attempt
   :header-rows: 1
   :widths: 5 9 38 28 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - U1
     - moderate
     - At tap 26 and 600 nA the cell keeps 14 mV above its saturation voltage at ss_hot_low, not 20 mV, losing 1.3 mV for each 1% more unit current, and 3 sigma of cascode and cell threshold put it 9.6 mV below.
     - The drain target goes to tap 27, 0.2935 V, which the reviewer proposed. The sizing code's operating points at each corner's own unit current give the cell 31 mV, the cascode 23 mV and the switch 28 mV at the bottom of the ramp at ss_hot_low, the least of every corner and crossing. At tap 26 the sizing rule also refused the cell of W 1 um and L 12 um, whose DNL at the 99.9th percentile rose to 0.510 LSB, and took one of W 1.5 um.
     - The sizing report's headroom table and ``saturated`` over every corner and crossing.
   * - U2
     - minor
     - The rule of 0.6 Gohm for each line is missed by single-cell lines at 2 sigma of switch threshold, which hold too few cells to matter.
     - The rule stays on the one-cell line at its nominal sizes. The lines' mismatch reaches INL through the static bench's mismatch samples.
     - The static bench's 20 mismatch samples.
   * - U3
     - moderate
     - The change leaves VBN, which the split names as the remaining error, as it is. A model of one unit's bottom carry gives VBN a share of 0.18 LSB at the end of the slot for a lift that finishes in 0.3 ns, 0.09 LSB with 70 pF more on VBN and 0.06 LSB with 140 pF more. The second attempt's smaller cell halved the gate capacitance on VBN.
     - 99 MOS capacitors of W 10 um and L 10 um, about 70 pF, go on VBN beside its filter's. A hand run with them (tap 27, 80 pF on VSWN, 17 pF on VSWP) settles the major and bottom windows within 4.91 ns at ss_hot_low. With 140 pF it was 4.73 ns at tap 26.
     - The carry bench at the five CI corners and bias_start, since VBN's time constant grows.
   * - U4
     - concern
     - On and off cells hold different gate charge at their drains, so over a whole ramp VBN may shift slowly, by an estimated 51 to 86 uV at code 896, 0.27 to 0.46 LSB, which a window that starts from a DC state does not see.
     - The added decoupling halves the estimate. The whole ramp is to show it.
     - ``make ramp`` at tt and at ss_hot_low.
   * - U5
     - minor
     - The lower drain raises the cell's drain conductance from 33 to 50%/V at ss_hot_low, so VCN's noise reaches OUT about 1.5 times more.
     - Taken into the noise row, which is measured.
     - The noise bench at the five CI corners.
   * - U6
     - minor
     - Several figures do not add up. The margin of 20 mV holds at 573 nA, the cut of the bottom carries' error is 23 to 30%, 24 capacitors give 13 to 18 pF at VSWP's level over the corners rather than 17 pF, and the area argument leaves out the second attempt's VCN capacitors and cascodes.
     - The figures of the change as built are written below.
     - None needed.
   * - U7
     - concern
     - Variant D was not run at tt or ff_cold_high, and the top window only at fs_hot_high.
     - The carry bench runs all three windows at the five CI corners on the change as built.
     - The carry bench.

The change as built
-------------------

.. list-table:: Bias of the cascoded lines, as built in the second and third attempts
   :header-rows: 1

   * - Part
     - Second attempt
     - Third attempt
   * - VSWP decoupling
     - 6 MOS capacitors of W 10 um and L 10 um, 4.5 pF
     - 24, 13 to 18 pF over the corners at VSWP's level
   * - VSWN decoupling
     - 54, 40 pF
     - 108, 80 pF
   * - VBN decoupling beside the filter's capacitors
     -
     - 99, about 70 pF
   * - NMOS cell's drain target
     - tap 28 of R_REF, 0.3043 V
     - tap 27, 0.2935 V
   * - switch pair's common node target
     - tap 39, 0.4239 V
     - unchanged

The 171 added capacitors take about 17,100 um2, against the 12,240 um2 of gate that the smaller cell of the second attempt saved over the array, and the area row, a stretch row, is now more likely to be missed once the generator is laid out.

On the carry bench's netlists and windows the third attempt as built settles within 5 ns at the five CI corners, 4.91 ns at ss_hot_low, and meets the carry DNL row and every other binding row there (doc/ramp_gen.rst, section *Settling repair*).
It does not meet the settling and carry DNL rows on the schematic.
Both fail at the segment carries of the upper ramp, for example the steps into codes 125 to 128, once the unit cells are their layouts and the devices carry their junction areas.
The carry bench's netlists hold neither the layouts nor the junction areas, and its windows hold neither of the first two segment carries (R17).
The bench's margin at ss_hot_low is 0.09 ns. Its windows also start from DC states (R16), the layout's parasitics are not yet in the lines' tails (R20), and the lift's hardest corners outside CI were run only on variant D (R24).
Both rows stand in signoff/pending.
