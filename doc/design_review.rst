.. ------------------------------------------------------------------------------
.. design_review.rst  review findings of the gist-rfvga plan
.. ------------------------------------------------------------------------------

=========================
gist-rfvga design review
=========================

1. Scope
========

The plan of gist-rfvga was reviewed before the first netlist by readers who
had no part in it. Each finding below names a case that fails on the plan,
its severity, the change made, and the bench or test that covers it. A second
set of cases (C1 to C4) came from a later reading of the plan and the
specification. The auto-zeroed detector and the ss_hot corner were reviewed
in the same way (section 3, R13 to R18), and so were the detector whose
paths swap roles and the centring of the thresholds (section 4, R19, R20 and
R24 to R28), and its completion with the logic's clock edge (section 5, R29
to R32). Faults found while building are listed in section 6, and each has a
note in ``doc/notes``. Section 7 lists the planted faults with the check that
catches each.

Severity is *high* where a limit of the specification fails, *medium* where a
figure loses its margin or a bench cannot judge its row, and *low* where only
the documentation is affected.

2. Findings on the plan
=======================

The table lists every finding on the plan and where it stands.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With 0.08 V of degeneration the cell gives about 7 dB at 600 MHz and
       under 6 dB at 862 MHz at ss_cold, so the maximum-code gain fails.
     - high
     - Degeneration of 20 ohm a side (30 mV), output node budgeted, loads
       raised to 360 ohm.
     - ``gain_band`` at every corner
   * - R2
     - A bare squarer gives 3 to 12 mV at the low threshold, which offsets
       and kickback swamp.
     - high
     - Buffer, large-device squarer into a poly load and matched averaging
       in each of three paths, preamp ahead of each StrongARM. Since the
       auto-zero (R16) the swing is stated at the preamp gates, at least
       30 mV.
     - ``thresholds`` with 30 mismatch samples at four corners (missed,
       pending), ``detector_swing`` (row ``detector_gate_swing``)
   * - R3
     - A bench current through a poly ladder moves the thresholds with the
       sheet resistance, +2.7 dB at ss_cold.
     - high
     - Thresholds and the bias common mode are taps of one poly string
       across ``vref``.
     - ``thresholds`` at ss_cold and ff_hot
   * - R4
     - A gate-only shunt at tap 1 moves the 24/23 step from 0.2 to 2.5 dB
       over corners.
     - high
     - MIM is at least 80 % of every shunt at taps 1 to 3, and every tap
       capacitor is a multiple of one 11 fF unit.
     - ``gain_sweep`` at every corner; crossing runs pending
   * - R5
     - The output common-mode step at a coarse change reads as power, and
       the loop bounces between codes 23 and 24.
     - high
     - Buffer tails reject the common mode, coupling of 3 ns or less, one
       held cycle after each coarse change in the logic, step level set
       from the gain measured in the same run.
     - ``agc_step``, ``detector_swing`` (row ``detector_cm_step``)
   * - R6
     - A 4 us step bench cannot hold two settling periods of up to 40 cycles
       and the hunting count.
     - medium
     - 6.5 us with steps at 0.5 and 3.5 us, 41 printed when unsettled.
     - ``tests/test_agc_settle.py``
   * - R7
     - On the 100 us ramp the bias settles before the ramp ends, so a time
       from the ramp end is negative.
     - medium
     - ``settle_us`` is the last exit from the band after the ramp end, and
       0 when the current never leaves it.
     - ``tests/test_bias_settle.py``
   * - R8
     - At code 31 with ``det_lo`` high the literal rule raises and the code
       wraps to 0, and both flags high fire both rules.
     - high
     - Lowering has priority and the code saturates at 0 and 31.
     - ``tests/agc_ctrl_tb.sv``, falling step of ``agc_step``
   * - R9
     - The planned benches use nearly all of the 30 minute CI aim.
     - medium
     - Threshold search bracketed to +-4 dB, transistor count of
       ``agc_step`` kept low, wall time printed by every CI run.
     - CI log
   * - R10
     - At L=0.15 the main and dump drains differ enough to make the 6 to 7
       step 2.41 dB.
     - high
     - Main and dump devices at L=0.3.
     - ``gain_sweep`` at every corner
   * - R11
     - Taps designed from the operating-point gate capacitance put tap 1 at
       -13.85 dB.
     - high
     - Taps designed from the on cell's AC gate capacitance at 600 MHz
       (0.19 pF a side), and the input load is 0.43 to 0.53 pF a side over
       the three corners, under the 0.55 pF budget.
     - ``gain_sweep`` (24/23 step and ``input_load_pf``)
   * - R12
     - The output DC level moves with the code.
     - low
     - The output is specified for an AC-coupled mixer and the range is
       given in the README.
     - README port table
   * - C1
     - An RSSI flag whose trip point lies inside the window and ``det_lo``
       alternate for ever, lowering and raising one step at 10 MHz.
     - high
     - After a lowering caused by an RSSI flag the new code is a ceiling
       until a retry timer of 4096 clocks or reset releases it.
     - ``tests/agc_ctrl_tb.sv``, ``agc_rssi`` (row ``agc_rssi_cycle``)
   * - C2
     - Two carriers 5 MHz apart swing the detector across both thresholds
       every 200 ns, and the loop follows the envelope.
     - high
     - A lowering needs a lead of 4 lower decisions over raise decisions
       in the last 12, a raise 9 raise decisions of 12 and no lower one,
       or 6 while a rise is in progress, then the code steps every clock
       (section 6).
     - ``tests/agc_ctrl_tb.sv``, ``agc_two_carrier`` (row ``agc_two_carrier``),
       ``agc_two_carrier_step``
   * - C3
     - A step from -32 dBm settles at code 31 far below the window, which the
       bench scored as settled.
     - high
     - Levels from the measured code-31 gain (about -18 and +12 dBm at tt),
       so both ends settle inside the window, and no code-31 exception in
       ``settle_cycles``.
     - ``agc_step``, ``tests/test_agc_settle.py``
   * - C4
     - A beta multiplier that never starts stays inside a band centred on
       its own final current, so ``settle_us`` prints 0.
     - high
     - The band is centred on the running current solved separately at that
       corner, and a ramp that ends outside it prints a failing time.
     - ``bias_startup``, ``tests/test_bias_settle.py``, start-up fault

3. Review of the auto-zeroed detector and the ss_hot corner
============================================================

The first cut missed the threshold rows under mismatch after three recorded
attempts, and lost its gain at ss, 1.62 V and 85 C with the low-resistance
passives. The change to an auto-zeroed comparison was read by a reviewer who
had no part in it, working from the first cut's netlists and recorded figures
without running the circuit. R18 came from a corner probe outside the planned
corners. The table lists each finding and where it stands.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - The zero removes quiescent terms only, so a replica buffer offset of
       12 mV on the 58 mV low tap still gives 1.85 dB sigma.
     - high
     - Replica paths take a larger tap through a lower gain set by poly
       ratios, with larger DC-only input devices.
     - ``thresholds`` with 30 samples at every corner
   * - R14
     - A 0.19 pF preamp input needs a 0.8 pF sampling capacitor, the
       detector node then settles in 32 to 37 ns, and the reading leads the
       power by up to 1.26 dB, so settling takes 44 cycles.
     - high
     - Small preamp pair (8/0.5 um, 4 um2 a device), 80 fF sampling
       capacitors. The detector time constant is about 5 ns in the zero
       phase and 2.5 ns in the measure phase, under the planned 3.7 ns.
     - ``agc_step`` at every corner, ``detector_swing``
   * - R15
     - Squarers near threshold turn the quiescent spread between paths into
       a gain spread of 0.3 to 0.55 dB sigma that the zero leaves in place.
     - high
     - Strong-inversion squarers were tried in the second attempt and not
       adopted, because the main path's swing fell under 30 mV at three
       corners and its taps did not track. The adopted squarers stay in
       weak inversion, and the threshold rows stay pending.
     - ``thresholds`` at every corner, note on the auto-zeroed detector
   * - R16
     - The preamp offset is outside the zero and costs 0.28 to 0.5 dB sigma
       at the low threshold.
     - medium
     - A second capacitor pair between the preamp and the StrongARM, reset
       in the zero phase, and the swing stated at the preamp gates.
     - ``detector_swing``, ``thresholds``
   * - R17
     - The detector benches solve their operating point in the measure
       phase, so the zero stores the taps and every sample reads the
       bracket edge.
     - medium
     - Every detector bench starts with one zero half period and reads in
       the measure phase.
     - ``thresholds``, ``detector_swing``
   * - R18
     - At ss, 1.62 V, 85 C and low passives the constant-gm tail raises the
       load drop 1.4 times and the fixed ``vcas`` leaves the Gm pair in
       triode, so the maximum-code gain falls to 0.8 dB.
     - high
     - Gain-path currents from ``vref`` across a poly resistor, so the load
       drop is a resistor ratio, ``vcas`` a fixed 80 mV below ``vdd``, and
       the new tail loop has its own stability row.
     - every bench at ss_hot, ``tail_loop``, ``make crossings``

4. Review of the swapped paths and the centring
===============================================

With the threshold rows out of reach, the plan gained a detector whose two
RF paths swap roles every half period, and thresholds centred over corners.
A reviewer who had no part in them read the plan, the netlists and the
recorded figures without running the circuit. The detector with swapped
paths was built in three recorded attempts and not adopted, and three
recorded attempts at centring the present detector were not adopted either
(notes "Detector paths that swap roles" and "Detector thresholds centred
over corners"). The table lists each finding and where it stands.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - A MIM shunt alone at the buffer gate cuts the coupling ratio to
       0.44, the low-threshold swing to 11 to 21 mV and lengthens the
       coupling to 3.9 ns.
     - high
     - Coupling as a ratio of MIM units near 0.8 with a cut bias
       resistor. Adopted with the swapped paths (about 100 fF over 20 fF,
       54 um of poly to the common-mode node).
     - ``detector_swing`` and ``gain_band`` at four corners, CI run at
       319ca79, and ``make crossings``
   * - R20
     - The centring aimed at the coupling ratio, the smaller part of the
       move at ``ss_cold_rc_low``.
     - medium
     - Apportioned for the auto-zeroed detector by two runs with the
       passives split, and for the swapped paths with the estimator
       (note "Detector: nominal spread of the swapped paths"). The tap
       current from ``vref`` removed the largest term.
     - Rows ``th_high_nominal`` and ``th_low_nominal`` in the CI run at
       319ca79, ``make crossings``
   * - R24
     - A plain squarer reads the common-mode difference between its two
       roles at about 0.3 dB per mV.
     - high
     - Squarer less a reference device on the pair's gate midpoint, tap
       centred on that midpoint. Adopted with the fourth attempt.
     - ``thresholds`` with 30 samples at four corners, CI run at 319ca79
   * - R25
     - A degenerated buffer at the present current has about 1 GHz of
       gain-bandwidth and loses 3.1 dB from 600 to 862 MHz.
     - high
     - Buffers of 0.3 mA a side shared by both comparators, with a MIM
       across the degeneration on the load pole. Adopted with the fourth
       attempt.
     - ``make thresholds_band``, ``gain_band`` and ``supply`` in the CI
       run at 319ca79
   * - R26
     - With the code changing at the rising edge each reading of the
       swapped paths mixes two codes.
     - high
     - ``agc_ctrl`` on ``clk_logic``, made from the zero-phase generator
       3.4 ns after the falling edge of ``clk`` at tt. Adopted.
     - ``agc_step`` at four corners, ``logic_clock`` rows, CI run at
       319ca79
   * - R27
     - The buffer's output offset reaches the squarer in the RF role only.
     - medium
     - Buffer pair 24/0.15 um in four fingers, degenerated. Adopted.
     - ``thresholds`` with 30 samples at four corners, CI run at 319ca79
   * - R28
     - The shared centre tap settles the common mode in 16 ns.
     - high
     - Gate resistors returned to a common-mode node, an NMOS diode on
       poly fed from a copy of ``vtail`` and decoupled by MIM. Adopted.
     - ``detector_cm_step`` at four corners, CI run at 319ca79

5. Review of the completed swapped paths
=======================================

The swapped paths were completed and adopted in a fourth attempt, and the
logic moved to a clock edge that the macro makes after the falling edge of
``clk``. A reviewer who had no part in the change read the plan, the
netlists, the logic and the detector notes without running the circuit. The
table lists each finding and where it stands.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R29
     - A code register on the falling edge with the flags read at the
       rising edge drops the decision after each move, so the loop steps
       every second clock and the 30 dB step takes 41 to 47 cycles.
     - high
     - Not built. ``agc_ctrl`` runs on ``clk_logic``, and the logic bench
       fails on a code change outside the zero phase.
     - ``agc_step`` at four corners, ``logic_bench``, CI run at 319ca79
   * - R30
     - The delayed edge is earliest at ff, 1.98 V and -40 C, which no
       locked corner covers, and the fast library is timed there.
     - high
     - Each library is timed against the edge at its own process (4.0 ns
       slow, 2.0 ns fast). Rows ``logic_clock_lead`` and
       ``logic_clock_late`` hold the macro to those figures, and the
       crossing ``ff_cold`` measures the earliest edge (2.26 ns).
     - ``logic_flow`` and ``logic_clock`` in the CI run at 319ca79,
       ``make crossings``
   * - R31
     - The squarer-offset line assumed a 170 mV tap where the built gain
       to the squarer gates gives about 75 mV.
     - medium
     - Budget restated at 0.40 dB sigma. The cascoded squarer source and
       the tap chain from ``vref`` leave 0.18 to 0.22 dB (high) and 0.31
       to 0.36 dB (low) over 30 samples.
     - ``thresholds`` with 30 samples at four corners, CI run at 319ca79
   * - R32
     - Taps centred on the nominal spread put th_high at -2.7 dB at
       ss_cold, because the sigma differs between corners.
     - high
     - Taps set to the middle of the extremes of mean -+3 sigma over the
       four corners, which lies within 0.14 dB of the middle of the
       nominal spread after the tap chain was fixed.
     - ``thresholds`` with 30 samples and the nominal rows, CI run at
       319ca79

6. Faults found while building
==============================

The table lists the faults met while building that changed a block's
design or a bench's method, with its note in ``doc/notes`` or the run that
shows it. Smaller faults of the layout, bias, detector and logic have their
own notes there, with cause and fix.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Fault
     - Fix
     - Note or run
   * - Tap capacitors at one unit each, gain -15 dB
     - MIM arrays carry ``m`` as well as ``mult``
     - "MIM unit count ignored by the attenuator"
   * - Gm cell tail in triode with the pair sources at 0.2 V
     - Pair sources near 0.3 V, tail 10 % wider
     - "Gm cell tail out of saturation"
   * - Code pins low at the operating point under d_cosim
     - Maximum-code gain taken from a short transient in reset
     - "Code pins at the operating point under d_cosim"
   * - Plain ngspice runs give other bias currents than sign-off runs
     - Figures taken only from ``signoff sim`` and ``signoff run``
     - "Plain ngspice runs without the kit's compatibility mode"
   * - ``vdet`` falls as the power rises, so the first comparator order
       inverted both flags and the loop ran the wrong way
     - Comparator inputs swapped in ``rfvga``, a third comparator loads the
       references equally
     - ``agc_step`` at three corners
   * - Detector thresholds spread far past +-2.5 dB under mismatch, because
       each path's common-mode gain multiplies every device's offset
     - Three attempts of the direct comparison, then the auto-zeroed
       detector (R13 to R17)
     - "Detector thresholds under mismatch"
   * - Maximum-code gain of 0.8 dB at ss_hot, the Gm pair in triode
     - Tail reference from ``vref``, ``vcas`` a fixed drop below ``vdd``
     - "Gain collapse hot at low supply"
   * - Auto-zeroed detector still misses the threshold rows under mismatch
     - Three recorded attempts; the rows stay pending with their figures
     - "Auto-zeroed detector thresholds under mismatch"
   * - Loop benches out of time on the extracted core
     - ngspice's default relative tolerance in the loop decks, then the
       project's own extraction with the unit fingers merged (128 devices
       against 1,075) and each merged device's mismatch kept
     - "Loop benches out of time on the extracted core"; CI run at 67647ec,
       1402 s
   * - Model gain table unreadable at ss_cold, an ngspice note on standard
       error inside an echoed line
     - Output and error kept apart, the reader rejects such a line
     - "Model gain table broken by an ngspice note"
   * - Model bench left ``bsim4v5.out`` in the project root
     - Included project files copied into the decks, ngspice run in the run
       folder
     - "ngspice files in the project root"
   * - Ratio-rule fault in the schematic alone gave no figure, because the
       drawn core no longer matched it
     - The slip is made in the schematic and the placement table alike, and
       the core is drawn again under the fault
     - "Ratio-rule fault rejected by sign-off"
   * - Hold slack of the logic 4 ps under the flow's 0.1 ns margin
     - Margin of 0.2 ns
     - "Hold slack short of the flow's margin"
   * - Swapped detector paths meet th_low and window but leave 18 and
       25 mV of swing at ff_hot and ss_hot and th_high 0.05 dB out at
       ss_cold
     - Three recorded attempts, not adopted then; the fourth attempt
       completed and adopted them
     - "Detector paths that swap roles"
   * - Squarer gain follows the short PMOS mirror's output resistance,
       18 mV of swing at ff_hot
     - Low-voltage cascode on the reference mirror
     - "Detector: squarer output source"
   * - Both thresholds move 0.35 dB sigma with the ``vtail`` chain, and
       1.6 dB over corners with the string sink's ratio
     - Tap current from ``vref`` by an amplifier of its own, with the
       row ``tap_loop_pm``
     - "Detector: tap current"
   * - Thresholds 0.75 to 1.13 dB higher at 862 MHz than at 600 MHz
     - MIM across the buffer degeneration, a zero on the load pole
     - "Detector thresholds over the band"
   * - A 1.15 ns hold gate on ``det_hi`` left the flags' path 5.3 ns long
       against the delayed logic edge
     - Minimum input delay of the flags from the latest logic edge
     - "Hold padding on the detector flags"
   * - Centred detector loses its swing figure at ff_hot, the latch
       stalls the run on a nearly balanced input
     - Three recorded attempts, not adopted; nominal rows pending
     - "Detector thresholds centred over corners"
   * - Two carriers 5 MHz apart held above the window, because the beat's
       null ended every run of 12 lower decisions
     - Lowering on a lead of 4 over the last 12 decisions
     - "Two carriers held above the window by the run of equal decisions"
   * - Two carriers falling 30 dB stopped under the window; the beat's
       peaks ended every run of 12 raises
     - Raise on 9 of 12 decisions, none lower, or 6 in a rise
     - "Two carriers held under the window by the run of raise decisions"

7. Planted faults
=================

Each planted fault is a patch that sign-off applies to a copy of the project.
The table gives the check that must fail under it.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Patch
     - Slip
     - Check that catches it
   * - ``tests/faults/no_startup.patch``
     - Start-up devices of the beta multiplier left out
     - ``startup`` row (``bias_startup``), macro
   * - ``tests/faults/ratio_rule_dump.patch``
     - Dump devices Mb1 and Mb7 trade sizes (13 and 4 units), schematic and
       layout alike
     - ``model_step_max`` row (``model``), macro
   * - ``tests/faults/swapped_ma7_unit.patch``
     - One Ma7 unit of the drawn core placed as an Mb7 unit
     - LVS of ``vga_core``
   * - ``tests/faults/inverted_rssi.patch``
     - RSSI term of the ceiling condition inverted in ``agc_ctrl``
     - ``logic_bench`` row, macro
