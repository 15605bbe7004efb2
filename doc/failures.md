# Design failures

Each entry is a failure met while a block was designed, with its cause and its fix. Within a block the entries
stand in the order they were met, so a later fix can replace an earlier one.
Figures are from the schematic at the typical corner unless a corner is named.

## Bandgap

- **Mirror mismatch multiplied by the loop.** Separate mirrored branch currents with an NMOS pair sensing near 1.35 V
  multiply mirror and R2 mismatch by about 1 + R2/R1, so VREF had a sigma of 2.4 % and IPTAT 5.7 % over five seeds.
  Fix: one current source feeds two equal R2 strings, and a PMOS pair senses at VBE level. Over 20 seeds the sigma is
  now 0.56 % on VREF and 1.3 % on IPTAT. The core therefore departs from the NMOS pair of the architecture.
- **OTA output too low for the mirror gate.** A PMOS-input OTA reaches only about 1.5 V at fast_hot, while the mirror
  gate needs 2.25 V. Fix: the OTA drives an NMOS into a diode PMOS, which sets the mirror gate.
- **Level-shifting NMOS too weak.** At W=2 L=10 it could not sink 10 uA, the loop railed and VREF sat at 1.11 V.
  Fix: W=24 L=4, which also cuts the systematic offset from 1.35 to 0.44 mV.
- **Phase margin of 28 degrees.** The OTA mirror pole near 0.8 MHz ate the margin with 6 pF of compensation.
  Fix: 16 pF, for 64 to 67 degrees.
- **Slow, cycling start-up.** A start-up that pulled the mirror gate down left the OTA output slewing 16 pF on
  under 1 uA, and VREF reached only 0.95 V at slow_cold by the end of the window. Fix: an NMOS follower charges the
  OTA output instead. Settling now takes 7.6 to 9.0 us.
- **VREF buffer offset.** A W=20 L=10 input pair gave 5.5 mV of offset under the 10 Mohm meter with 0.5 V of tail
  headroom. Fix: a W=100 L=4 pair. A 1.6 mV drop across the buffer's output impedance remains.

## Error amplifier

- **Transconductance too low.** The W=28 L=5 pair gave 28 uA/V, which needs RZ of about 360 kohm and puts the
  upper pole near crossover. Fix: W=56 L=2.5 on a 10 uA tail (about 65 uA/V), so RZ is 157 kohm.

## Power stage and gate drive

- **Flying latch flipped the wrong way at the phase-2 edge.** Weak pull-ups let the high node lag when CFP jumped,
  so M3 and M2 conducted together (1 A). Fix: full-size latch pull-ups, a separate strong set in precharge and a
  weak level hold from the kick signal.
- **Coupling capacitors too small.** With 50 fF the latch missed flips, 43 nC went through M3 per edge and the VDD
  current was 106 mA. Fix: about 100 fF (7 x 7 um MIM).
- **Cross-coupled VWELL keeper conducting backwards.** Once VWELL was held above CFP and VOUT, the keeper dumped the
  hold charge into VOUT every cycle, and VOUT sat at 5.2 V with ICTRL at zero. Fix: the CFP-side keeper was dropped
  and the VOUT keeper made weak.
- **VWELL charger idle at 0 mA.** A charger gated by MT's gate does nothing at light load, because that gate sits
  near CFP less a threshold. Fix: its gate comes from its own 20 uA replica stage.
- **No model bin above about 1010 um.** ngspice bins the g5v0d10v5 devices on total width and finds no model for
  wider devices. Fix: repeated instances of at most 1000 um each.
- **A control-language keyword as a net name.** `gt` is an operator in ngspice's control language and broke
  `v(gt)`, so MT's gate net is named MTG.

- **Flying latch flipped only by coupling capacitors.** Some edges did not flip it, so M3 stayed on through phase 2
  (0.5 A spikes) and the kicks pushed latch nodes 0.8 to 1.4 V past CFP. Fix: cascoded sets to VSS, timed while CFN
  is at VSS, with the coupling capacitors removed.
- **Two latch states in a static phase 2.** The level set was weaker than the latch PMOS, so the held operating point
  of the loop deck was not unique. Fix: a weak pull-up on one side, so the set dominates.
- **Pre-bias resistor pulling VWELL below VOUT with EN low.** Fix: the pre-bias feeds VWELL through a PMOS gated by
  VOUT, so it is cut off while VOUT is the higher.
- **VWELL at VDD on the first phase-2 edge.** MT's well junction was forward-biased by 2.3 V. Fix: the hold
  capacitor's bottom plate is held low in PRECHARGE and stepped to VDD at its end, which lifts VWELL to about 2 VDD.
- **Flying nodes floating with EN low.** With the capacitor empty, CFP fell under M3's gate when M1 turned on (1.37 V
  forward on the M3 gate driver). Fix: with EN low the stage rests in phase 1 with M1 and M3 on and MT off, so the
  flying capacitor stays charged to VDD and VOUT stays disconnected.
- **VWELL following CFP's sag.** A continuous 20 uA sink on MH's gate let VWELL sag with CFP during phase 2, and no
  device catches the next edge's 1 V/ns rise. Fix: MH is pulsed on for about 40 ns at the phase-2 edge and otherwise
  held off by a pull-up, so VWELL holds the CFP peak. A stronger MH pull-down alone, tried first, broke start-up
  (PG was never reached) because MH's gate could not be pulled back up at the phase-1 edge.
- **VWELL below CFP in the static hold.** With no edges there is no MH pulse, and VWELL settled 0.6 V below CFP in the
  loop deck. Fix: MH is held on once PH2 has been high for about 3 us.
- **Diode-biased gate of a wide PMOS.** The switching edge coupled the bias node of M3's well selector 1.5 V above VDD.
  Fix: 20 pF of decoupling and 20 uA of bias.
- **Open after three passes.** MT's and the replica's source junctions are still forward-biased by about 0.7 V
  (0.9 V at fast_hot) at the first phase-2 edge after EN rises again with VOUT charged, and smaller events remain at
  the phase-1 edges. The best figure is 0.74 V at tt in the pump testbench.

## Regulation loop

- **Held phase 2 fell into M2 and M3 both on.** The operating point of the held loop deck lost its nodesets in gmin
  stepping and found about 1 A through the stiff source. Fix: a bench resistor that holds the flying latch in phase 2
  and carries no current in the right state.
- **The pump gives no current below about 15 uA of ICTRL at 0 mA.** MT's gate slews for the whole of phase 2 at a few
  microamps, so a deck biased at I/(N D) = 2 uA showed 6 kHz and 31 degrees. Fix: the loop deck calibrates VEA and
  the current slope against the switched pump at each load and corner, and scales the held plant to match.
- **First compensation.** A 15 kHz zero with 65 uA/V gave 31 degrees at 0 mA in the calibrated deck. Fix: about
  18 uA/V, RZ 1.2 Mohm and CZ 66 pF, for a 2 kHz zero at the same MIM area.

## Behavioural model

- **Latch states in the block runs.** A DC sweep of VEA and an operating point of phase 1 found the flying latch in
  the wrong or a metastable state (negative currents, 1.1 A shoot-through). Fix: slow transient ramps from a defined
  start, with a check that M3's gate is low.
- **Feed-forward missing from the parameters.** The first block runs had LEDFF low while the macro runs at 20 mA with
  it high, so the model's VEA was 0.18 V off. Fix: LEDFF high in the block runs at 20 mA.

## LED sink

- **Tap names clashed with the trim ports.** Taps t0 to t14 were the same nodes as ports T0 to T3 because SPICE
  ignores case, so VSET came out at 0.97 V. Fix: the taps are named tap0 to tap14.
- **Turn-on overshoot from a saturated amplifier.** With EN low the first stage sat at 0 V, which gave 27 % overshoot
  and 7 % error at 2 us. Fix: the first stage is held at its operating level and the second stage is cut while EN
  is low.
- **Cascode gate pulled down at turn-on.** MC's gate charge pulled its bias down by 0.2 V for about 1 us (15 %
  overshoot). Fix: a 20 uA bias replica and 10 pF on the cascode gate. The error at 2 us is now 0.005 %.
- **Slow tail at slow_cold.** The sink's bias comes from the bandgap and is PTAT, so at -20 C the cascode replica ran
  at a lower density than MC, MS had only 55 mV across it, and the loop crossed over at 200 kHz. MC's gate charge then
  pulled its bias down for about 2 us and the current was 2.1 % off its final value 2 us after LED_ON. Fix: a 60 uA
  replica, three times denser than before. The error at 2 us is now 0.08 % in the sink testbench with a PTAT bias and
  a rippled VOUT.
- **LED current with EN low.** A 0.43 V pre-bias on MS's gate let 14 uA through the LED at slow_hot. Fix: a
  pre-bias of about 0.15 V, for at most 0.19 uA at fast_hot.
- **Loop-gain injection sign.** A wrong sign on the return current in the sink loop bench moved the phase margin by
  about 5 degrees. It was found by checking the method against an analytic loop.

- **TRIM_LED range too narrow.** With 2.7 % steps (1.49:1) the production trim picked code 0 for one fast_hot seed,
  which counts as a failure of the range, because met1's sheet resistance moves against res_high_po's by about
  +/-18 % over the corners. Fix: 3.5 % steps (1.67:1), so every corner and seed lands between codes 1 and 14.

## Whole macro

- **Two nets of one name.** The top cell named the level-shifted LED_ON signal `led`, which SPICE takes as the same
  net as the LED cathode port `LED`, so the sink's enable sat on the cathode and the LED current ran at 24.8 mA with
  the sink amplifier railed. Fix: the internal net is `led_enable`.

- **Old level read as ringing.** The first reading of the phase margin from the load-step transient took the VOUT
  level before the step as the first excursion, so a droop that recovered with no overshoot read as 33 to 43
  degrees at slow_cold. Fix: excursions are counted from the first one on the side of the disturbance, and the final
  value is the end of the settled window, so a slow tail is no excursion.

## Control logic

- **Hold race at transistor level.** The synthesised netlist, with no clock tree, miscounted at transistor level
  (2, 1, 2, 3, ...) because the 5 ns bench clock edge reached the flip-flops' thresholds at different times. The
  routed netlist, with its clock buffers, counts correctly. The whole-macro runs use the RTL through d_cosim, and the
  routed netlist stays available at transistor level.
- **`soft` is a SystemVerilog keyword.** The soft-start output is named soft_start.
