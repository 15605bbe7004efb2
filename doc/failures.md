# Design failures

Each entry is a failure met while the first cut of a block was designed, with its cause and the fix that was kept.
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

## LED sink

- **Tap names clashed with the trim ports.** Taps t0 to t14 were the same nodes as ports T0 to T3 because SPICE
  ignores case, so VSET came out at 0.97 V. Fix: the taps are named tap0 to tap14.
- **Turn-on overshoot from a saturated amplifier.** With EN low the first stage sat at 0 V, which gave 27 % overshoot
  and 7 % error at 2 us. Fix: the first stage is held at its operating level and the second stage is cut while EN
  is low.
- **Cascode gate pulled down at turn-on.** MC's gate charge pulled its bias down by 0.2 V for about 1 us (15 %
  overshoot). Fix: a 20 uA bias replica and 10 pF on the cascode gate. The error at 2 us is now 0.005 %.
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
