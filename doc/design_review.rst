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
