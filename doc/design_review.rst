Design review
=============

The plan was reviewed before any design work by readers who had no part in it and who worked concrete cases through
it by hand. A second reading of the revised plan added five cases. Each row below gives the failing case, its
severity, the fix taken into the design (or why there is none) and the run that shows it. Rows marked open still
stand in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - tt, 3.3 V, LED off. M3's gate came from an inverter across the flying capacitor with VDD as input, so M3 turned
       off only after M2 had lifted CFN, and about 1 A flowed through M2, the capacitor and M3 on every edge.
     - blocker
     - M3's gate comes from a latch across the flying capacitor. The non-overlap generator sets it through cascoded
       NMOS while CFN is at VSS, so M3 is off before M2 turns on. Coupling capacitors, tried first, missed edges.
     - top bench ``iq`` at tt; pump bench charge through M3 per edge
   * - R2
     - ss, 3.0 V, 20 mA. CFP - VOUT in phase 2 (0.9 to 1.1 V) is under a well selector's threshold, so MT's well
       would charge through its source junction.
     - blocker
     - VWELL is a held rail on a 200 pF capacitor. A switch pulsed at each phase-2 edge ties it to the CFP peak, and
       the replica's source is on CFP. Junctions still forward-bias at edges, so the row is open.
     - top bench ``body_bias`` at every corner
   * - R3
     - Every corner, VDD ramp. Switched wells had no path until VDD passed a threshold, and MT's well charged through
       its source junction on the first phase 1.
     - blocker
     - Every switched well is pre-biased from VDD through res_high_po.
     - top bench ``body_bias`` from t = 0, ramp included
   * - R4
     - ff, 3.6 V, start from VOUT = 0. In phase 2, CFP at 6.9 V against VOUT = 0 overstresses MT's gate and the
       selectors.
     - blocker
     - A PRECHARGE state charges VOUT from VDD through M3 and a current-limited MT before the pump runs.
     - top bench ``stress_vgs`` at every corner
   * - R5
     - Every corner. The clamp current flowed only in phase 2 and the V-I converter could not command enough current
       while VOUT was low, so start-up took 116 to 540 us.
     - blocker
     - A forced soft-start current in RAMP, ICTRL full scale 700 uA, RAMP ends on PG.
     - top bench ``startup`` at every corner
   * - R6
     - ss, high R, a -2 sigma seed. Small amplifier offsets and the metal corners need a 1.84:1 LED trim span, where a
       1.47:1 ladder was planned.
     - blocker
     - Large bandgap and sink amplifier devices, a geometric TRIM_LED string, and a trim that fails when its code
       lands at an end of the range.
     - trim bench ``iled_trimmed_mismatch`` and ``iled_untrimmed_spread``; pytest of the trim procedure
   * - R7
     - ss and ff, 0 to 20 mA. A proportional loop needs 113 mV of settled error for 20 mA.
     - major
     - Type II error amplifier with at least ten times more gain at DC than at crossover, and a feed-forward from a
       VREF/R current on LED_ON.
     - top bench ``vout_low`` and ``vout_high``; model bench ``model_agreement``
   * - R8
     - tt, 0 mA. With 24 nA in the replica, its pole falls near crossover.
     - major
     - The divider loads VOUT with 200 uA, and the loop deck biases the V-I converter at the transient's ICTRL.
     - loop deck ``pm_0ma``; top bench ``pm_agreement``
   * - R9
     - tt and 85 C, 3 sigma. The VOUT error budget summed to 3.1 to 3.4 %.
     - major
     - Bandgap and error amplifier devices sized for offset, TRIM_REF range from the spread.
     - trim bench VREF and codes over 20 seeds; top bench ``vout_low`` and ``vout_high``
   * - R10
     - ss, 85 C, 4.0 V LED at the bottom of a 150 mV droop. The sink stack needed 0.564 V where 0.444 V was left.
     - major
     - MS in deep triode with its amplifier swinging to 2.5 V; the feed-forward keeps the droop small.
     - trim bench LED current at a bench VOUT of 4.4575 V
   * - R11
     - Trim at 27 C. An unbuffered VREF pin read through a 10 Mohm meter moves TRIM_REF by two steps.
     - major
     - A unity buffer drives the VREF pin.
     - trim bench reads VREF through 10 Mohm and 50 pF
   * - R12
     - Trim bench at -20 and 85 C. Switches in series with IPTAT drift with temperature.
     - minor
     - Taps are chosen by binary trees that carry no current.
     - trim bench ``iled_trimmed`` at every corner

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - ff, 0 mA. With MT's gate parked at VOUT through phase 1, CFP rising to 7.2 V turns MT on hard at each phase-2
       edge whatever ICTRL is, and VOUT climbs out of band.
     - major
     - MT's gate is held at VWELL through phase 1 and released to ICTRL only once CFP has risen.
     - top bench ``vout_high`` at fast_hot
   * - S2
     - EN low briefly, then high with VOUT at 4.7 V. PRECHARGE turns MT on backwards and drains VOUT into VDD.
     - major
     - The sequencer goes from BIAS straight to RAMP when PRE_OK is already high, and PRECHARGE drives MT only while
       PRE_OK is low.
     - logic testbench re-enable case; the pump testbench re-enable case, where MT's junction still forward-biases by
       about 0.7 V on the first edge (open, under ``body_bias``); a whole-macro re-enable run is still open
   * - S3
     - First enable at slow_cold. The flying latch wakes in a state set by mismatch, and either M3 acts as a diode or
       MT's pull-up defeats the current limit.
     - major
     - The latch is set by level during PRECHARGE (and held in phase 1 while EN is low), and MT's pull-up has its own
       control, off in PRECHARGE.
     - top bench ``startup`` at every corner; start-up with latch imbalance in both directions is still open
   * - S4
     - EN low for 100 us with VOUT charged. READY rises about 10 us after EN while VREF and IPTAT are still 10 % low.
     - major
     - READY waits for at least 64 CLK cycles (32 us) after enable, with PRECHARGE and RAMP running meanwhile.
     - logic bench; a whole-macro first pulse after a short EN low is still open
   * - S5
     - 3.0 V, EN low with VOUT at 4.75 V. While VOUT decays between about 4.0 and 3.3 V, VWELL is pulled to VDD and MT's
       VOUT junction is forward-biased for about 2 ms.
     - major
     - With EN low the stage rests in phase 1 (M1 and M3 on, MT off, VOUT disconnected), and the well pre-bias reaches
       VWELL through a PMOS gated by VOUT, so VWELL stays above both VOUT and VDD while VOUT decays.
     - pump testbench EN-low decay case (VWELL at least 0.86 V above the higher of VOUT and VDD)

Review of revision 3
--------------------

A third reading took the first circuit as built, with its waveforms, its model bench and one CI run, and worked
cases by hand. Each case has a run that shows it before the fix and the same run after it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - tt, EN rising with VOUT at 2.3 V. PRECHARGE ends 1.5 to 2 us after it starts, before the hold capacitor's
       bottom plate HB has fallen, and the first phase-2 edge finds VWELL up to 0.7 V under CFP.
     - major
     - The hold capacitor's bottom plate now sits on VDD and never moves, so the length of PRECHARGE no longer
       matters. The first phase-2 edge after every enable is slowed (M2's gate pulled down by about 100 uA), and MH
       carries VWELL up to the CFP peak during it while XPU2 holds MT's gate. BIAS ends after 24 CLK cycles
       (11 us), after the bandgap has settled. The minimum PRECHARGE dwell was not needed and not added.
     - case bench ``case_short_pre`` at tt and slow_cold; pump testbench, CFP - VWELL in each phase
   * - T2
     - fast_hot, EN falling 3.5 us into PRECHARGE from VOUT = 0. PRE falls at once, HB steps up by VDD, and VWELL and
       MT's gate rise to 6.5 V over a VOUT of 0.7 V (5.8 V gate to drain) for over 20 us.
     - blocker
     - With no HB step there is nothing to lift VWELL when EN falls early: in the pump testbench at fast_hot VWELL
       stays near 3.55 V, and MT's gate with it.
     - case bench ``case_en_abort`` at fast_hot (gate and drain figures)
   * - T3
     - Every corner, worst at slow_cold. The first phase-2 edge after a full PRECHARGE finds VWELL 0.6 to 0.8 V short
       of the CFP peak, and MH cannot catch a 1 V/ns edge.
     - blocker
     - The soft first edge above, with MH turned on only once a small comparator sees CFP about 80 mV above
       VWELL. XPU (240 um) holds MT's gate through every phase-2 edge and lets go only with the MH pulse. M3's well
       is VWELL, and the MS1/MS2 selector, which dipped 0.4 V under VDD at each phase-1 edge, is gone.
     - top bench ``body_bias`` at every corner; pump testbench, CFP - VWELL in each of 11 phases (within 0.24 V)
   * - T4
     - fast_hot, 20 mA held. The LED feed-forward alone gives 19.8 mA of the 20.2 mA that the pump must deliver, and
       the V-I converter cannot subtract, so VOUT rose to 4.915 V through a long pulse.
     - blocker
     - RFF lengthened from 40 to 56 um. The feed-forward now gives 14.7 mA at fast_hot (73 % of the need) and 8.1 to
       11.3 mA elsewhere, so the loop always adds current. A VOUT still out of band at the end of a window now prints
       as the whole window and fails its row, where the bench used to stop on a measurement error.
     - top bench ``vout_high`` and ``recovery`` at every corner; ``make hold`` (1 ms pulse and 1 ms hold at
       fast_hot and slow_cold) is built but not yet run on this circuit, and stands in ``signoff/pending``
   * - T5
     - CI took 50 to 55 minutes on 8 cores and 238 CPU minutes, so a 2-core machine could not finish in two hours.
     - blocker
     - The whole-macro decks set ngspice's trtol for XSPICE devices back to 5 (it drops to 1 with the d_cosim logic),
       which took 40 % off the transient with the same figures at tt. The top bench's copy of the loop deck starts
       its search at the VEA that its own transient settled at. The loop deck finds its first guesses from held
       operating points and runs 5 us switched transients, 2 to 3 CPU minutes a corner instead of 4 to 16. The top
       timeline was cut from 260 to 230 us.
     - one clean-clone CI run under ``time``, recorded in the README
   * - T6
     - Every corner. The 2 kHz type II zero leaves a tail of tens of microseconds, so the settled windows of the top
       bench still move (51 mV between the two 0 mA windows at fast_hot).
     - minor
     - The top bench prints the drift of the one-period average across each window (``drift_0ma_mv``,
       ``drift_20ma_mv``, ``drift_after_mv``), and ``make hold`` gives the held 0 and 20 mA levels. The compensation is
       unchanged: a zero at 6 kHz settled faster but wound VEA up through RAMP (design failures, regulation loop).
     - top bench drift figures at every corner (-6.4 to -8.7 mV across the 0 mA window, +1.1 to +4.5 mV across
       the 20 mA one); the held-level record is still to be run
   * - T7
     - slow_cold, start of PRECHARGE. HB floats while MT's gate is pulled down, and VWELL follows it down 0.8 V
       through MT's gate-to-well capacitance: the 0.75 V figure of ``body_bias``.
     - blocker
     - The hold capacitor's bottom plate is tied to VDD, so it cannot float while MT's gate moves, and the HB
       driver and XRHB are gone.
     - top bench ``body_bias`` at slow_cold; pump testbench, PRECHARGE start
   * - T8
     - Every corner. The VREF buffer is a feedback amplifier whose stability no bench showed, every run kept the
       production meter on the pin, and the loop deck's held operating point rested on ngspice's transient fallback.
     - minor
     - A metal strap in the buffer's feedback lets a loop-gain bench break it, with the pin open and with the meter.
       The loop deck takes its first guesses from held operating points instead of DC sweeps, whose points fell
       into false bandgap states, so no corner needs the transient fallback.
     - ``vref_pm_open`` and ``vref_pm_meter`` (55 to 60 and 87 degrees on the extracted core); loop deck
       ``held_op_move_0ma_mv`` and ``held_op_move_20ma_mv`` (under 5 uV over a 20 us held transient from each
       closed-loop operating point, at every corner)

Review of revision 4
--------------------

The fixes of revision 3 (the hold capacitor on VDD, the slowed first phase-2 edge, MH gated by the CFP-over-VWELL
comparator, XPU held through each edge, M3's well on VWELL, the stack-node capacitors) were read by a reviewer with
no part in them, who had the specification, the plan and the two revised netlists (gate drive and pump stage) and
ran them in a bench of its own, with ideal sources in place of the sequencer, the error amplifier and the bias. The
well pre-bias change that followed (XPB and XRWELL) was not part of what it read.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ff, -20 C, 3.6 V. PRE falls exactly on a CLKP rising edge, so RAMP opens straight into its soft phase 2, and
       CFP rises 0.335 V above VWELL before the comparator fires (0.301 V at ff, 85 C).
     - major
     - None needed: the sequencer holds CLKP low through PRECHARGE and toggles it first one CLK period after PRE falls
       (both are registered on the same CLK edge, see the RTL), so RAMP always opens with a 500 ns phase 1. In that
       order the review found 0.273 V at worst.
     - top bench ``body_bias`` at every corner with the RTL through d_cosim; case bench ``case_short_pre``
   * - R2
     - Every corner, worst at ff and 3.6 V. After PRECHARGE MT's gate is not returned to VWELL, MT keeps drawing from
       CFP through RAMP's first phase 1, and CFN falls 0.22 to 0.47 V under VSS, forward-biasing M1's drain to the
       substrate.
     - minor
     - Fixed in revision 5 (R2 of its table): MT's gate is returned to VWELL when PRECHARGE ends, and the NMOS
       junction figure is a row of the top bench and of every start-up and re-enable case.
     - case benches ``case_short_pre`` (tt, slow_cold) and ``case_en_edge`` (fast_hot), CFN minimum
   * - R3
     - ss, 85 C. With its well on VWELL, M3 is 1.86 ohm (1.94 ohm with metal), against the plan's 1.5 ohm a switch.
     - minor
     - Accepted: about 0.4 % of the input power. The model takes the whole phase-1 resistance from its block run
       (2.3 to 3.1 ohm over the corners), so its output impedance already carries it.
     - model bench ``param_r_phase1`` at every corner
   * - R4
     - The two netlists would not run in the review's deck, because the kit's model bins stop at 100 um of total
       width.
     - major
     - None needed in the project: every bench of signoff/opal_pump.toml simulates these devices at every corner
       through the models and netlist that signoff supplies. The review split the wide devices into parallel
       instances for its own runs.
     - every whole-macro bench


Review of revision 5
--------------------

A reader with no part in the design took the signed-off circuit of revision 4, its netlists, the control logic, the
top bench's measurement code and the saved waveforms of a clean-clone CI run, and worked cases by hand. The same
review measured a clean-clone CI run and ran corners inside the specification's ranges that CI does not run. The
four-channel findings (U4, U5) wait for the channels, which are not built yet. Figures below come from the top
bench on the schematic (extracted bandgap core) unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - Every corner. The ring figure of the load step read 76.35 degrees everywhere: the feed-forward answers the LED
       step, nothing crosses the final value, and damping 1 was printed. A loop-only step alone would not cure it,
       because the type II tail (RZ x CZ, 79 us) hides a 1.5 to 4.6 % overshoot.
     - major
     - The top bench adds loop-only bench load steps with 50 ns edges and no feed-forward: 2 mA on top of the 20 mA
       load, and 0.5 mA at 0 mA after the LED turns off, read over 20 and 40 us. The margin comes from a fit that
       carries the slow tail (a slow exponential plus a damped cosine, variable projection) and is a number only
       where the damped cosine stands above a 0.1 mV floor; otherwise it is printed as a lower bound. Known-answer
       tests: zeta 0.7 and 0.5 with a 79 us tail read 65.0 to 65.4 and 51.8 to 51.9 degrees, zeta 1 a bound. In
       the CI run of commit f8e2cda the 20 mA step reads 64.8 to 67.3 degrees (ring 76 to 98 kHz) against 64.2
       to 67.9 degrees of .ac; at 0 mA nothing rings above the floor, a bound of 71.6 to 72.4 degrees against 72.3
       to 75.8 degrees of .ac. pm_gap is 0.1 to 1.4 degrees. The run of commit 2567aac, the same circuit on
       ngspice's default solver, read 63 to 65 kHz at the slow corners and a gap of 5.9 degrees: the reading moves
       by several degrees with round-off alone.
     - top bench ``pm_agreement``; tests of ``measure.ring_margin``
   * - U2
     - fast_hot, 3.6 V, LED open or missing while LED_ON is high. The feed-forward followed the command, so it put
       about 14 mA into VOUT against the divider's 0.2 mA, and VOUT rose about 29 mV/us out of the band.
     - major
     - The feed-forward amplifier forces the sink's sense voltage (the top of RS, brought out as a port) across RFF,
       so it follows the LED current that flows, and 10 uA into RFF keeps it at zero with no LED current over the
       pair's offset (1.4 mV sigma). At 20 mA it gives the same ICTRL as before at fast_hot (138.5 against
       139.1 uA), and 105 to 143 uA elsewhere (38 to 57 % of the need). A comparator on a new divider tap, 2 %
       under VFB since D1, removes all of it above about 4.87 V and gives it back about 50 mV lower, about 0.2 us
       after the crossing (the delay as measured with the 1.5 % tap).
     - ``case_open_led`` (LED open through a 100 us LED_ON) at fast_hot and slow_cold; top bench at fast_hot
   * - U3
     - The CI budget cannot come from fewer time points at the edges, where body_bias and the NMOS junction events
       last tens of nanoseconds.
     - major
     - xtrtol 5 and the 20 ns largest step are kept, so edge resolution is as before. The cut comes from the loop
       bench, now gone (pm_0ma and pm_20ma read the top bench's held .ac), from the held deck's switched search,
       which the transient's own loop-only steps replace (VEA from the settled windows, the pump's gain from the
       move of VEA across each step), and from a whole-macro run of 191 instead of 230 us. The held deck fell from
       about 2.5 CPU minutes a corner to under one. The CI run of commit 0badcc7 took 560 yardsticks, the longest
       simulation 64; that of commit 2567aac took 656, the top bench's transients 73 to 105 each, over both
       limits, and CI on 2 cores stopped that of 5a2b46e at its 2 hours. The KLU solver (the same time points, a
       fifth less CPU) and a 20 us held run in the model bench followed: the run of commit f8e2cda took 535 by the
       yardstick before it (682 by the one after, the machine's speed moved), its longest transient 70.03, just
       over the limit, as the README says.
     - CI cost in the README, each bench's share
   * - U4
     - slow_hot, 4.0 V LED, full 150 mV droop. The channel compliance budget took 0.1 V for RS_i where the trimmed
       VSET is 0.137 V.
     - minor
     - Open with the four channels, which are not built yet (``signoff/pending``).
     - none yet
   * - U5
     - The kit's metal resistors carry no mismatch, so a balance bench over seeds cannot see RS_i matching.
     - minor
     - Open with the four channels, which are not built yet.
     - none yet
   * - U6
     - A clean clone of the signed-off commit took 57 minutes and 354 CPU minutes (1,100 yardsticks) on a slower
       8-core machine, about three hours on 2 such cores.
     - blocker
     - As U3. The README gives the yardstick figure of the machine that ran CI, the run's CPU seconds and
       yardsticks, and each bench's share.
     - clean-clone ``.ci/run`` under ``time``
   * - U7
     - A corner that CI does not run. The held deck's 0 mA search never bracketed its point, the bench raised an
       error, and every figure of the transient was lost.
     - major
     - The held deck no longer searches where the transient measured the pump's gain. The top bench prints every
       transient figure before the held deck runs; a deck that fails, or a loop-only step that cannot be read,
       leaves only its own figures out, so only pm_0ma, pm_20ma and pm_agreement fail.
     - tests ``test_failed_loop_deck_keeps_the_transient_figures`` and ``test_pump_gain_needs_vea_to_rise``
   * - U8
     - sf, 3.6 V, 85 C and -20 C. One mismatch seed of the trim bench converged only through ngspice's transient
       fallback, so it had no figure.
     - minor
     - The trim deck carries nodesets at the typical operating point for the bandgap and the sink loop, and after
       the first operating point at each temperature and supply it is loaded again with that solution as its
       nodeset, with the same mismatch draw (checked by repeating the operating point). 20 seeds at the four CI
       corners, twelve skewed or crossed corners and the four crossings of the ranges all converged as true
       operating points; cold corners still take gmin stepping, which the bench prints as op_stepped. The bench
       takes about half its former CPU time.
     - trim bench ``op_fallbacks`` and ``op_stepped`` at every corner
   * - U9
     - Every CI corner. body_bias reached 0.258 to 0.273 V, the worst device XI3BP, M3's gate driver, whose well was
       CFP; 0.293 V at an unseen corner.
     - major
     - The PMOS of the flying latch and of M3's driver have their wells on VWELL, which is never below CFP (M3's gate
       lags CFP at the phase-1 edge and rides up with VWELL in the VDD ramp), and the first phase-2 edge is about
       20 % slower: 0.249 V at worst in a run at slow_hot, fast_hot and slow_cold. The junction fixes that
       followed moved it back, and the CI run of commit f8e2cda reads 0.220 to 0.253 V, the worst M3 (XM3_1) at
       slow_cold: 0.047 V of margin, short of the 0.05 V asked, after two design
       changes (see the design failures). Not met, and said so in the README.
     - top bench ``body_bias`` at every corner
   * - R2
     - Review of revision 4. After PRECHARGE MT's gate was left low, MT drew from CFP through RAMP's first phase 1, and
       CFN fell 0.22 to 0.47 V under VSS. No row judged NMOS junctions.
     - minor
     - XPR returns MT's gate to VWELL from the end of PRECHARGE until the first PH2, its gate clamped by a diode to
       VWELL. The stress measurement gained the NMOS junction figure, held at 0.3 V in the top bench and in every
       start-up and re-enable case. Measuring it found larger events than R2: the bandgap's start-up node (0.64 to
       0.70 V), the level shifters' latch nodes, NMOS stack nodes, and CFN at every phase-2 edge of RUN, drawn down by
       M3's gate charge in the dead time (0.31 V). Each has its fix in the design failures.
     - top bench ``nmos_junction``; ``case_*_nmos`` rows
   * - D1
     - fast_hot, LED pulse 15 us after READY after re-enabling at VOUT 4.82 V: 212 mV droop.
     - major
     - Over-voltage trip at 2 %, settled before enable; zero capacitor floored at the converter's threshold in RUN.
     - ``case_reenable_pulse_droop``
