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
- **Resistor widths that the layout generator cannot draw.** Magic draws res_high_po only at 0.35, 0.69, 1.41, 2.85
  and 5.73 um, so R1 at 4 um and the R2 strings at 2 um could not pass LVS. Fix: every bar at 2.85 um, with lengths
  that keep each resistance at 27 C (R1 47.39 um, tap segments 5.30 um, the rest of each string as eight bars of
  46.21 um). The trim still picks code 8 at every corner, and the loop margin moved by less than 0.3 degrees.
- **Two rows of ring contacts on one ring.** R1's group shares its side rings with the groups beside it, and both
  cells drew contacts there at different pitches (570 mcon spacing errors). Fix: R1's group draws no ring contacts.
- **N-tip implants of neighbouring mirror units.** With shared rings the HVNTM of two mirror units came closer than
  0.7 um. Fix: the mirror row is spread by 1 um a unit, so every unit keeps its own ring.
- **Pair drain forward-biased at start-up.** The start-up follower charges VO to about 1 V before XMN3 pulls the
  mirror gate down, while TAIL, the pair's source and well, waits at about 0.45 V because XMP9 is still off. XMP12's
  drain junction reached 0.48 to 0.56 V of forward bias 0.9 to 2.5 us after EN. Fix: a second follower (XMN11) on
  the same start-up node lifts TAIL with VO, and TAIL now stays at least 0.3 V above VO. The largest PMOS forward
  bias in the bandgap is now under 7 mV at every corner in the start-up testbench (body_fwd_max_v, printed with
  its device), and settling takes 7.2 to 8.9 us. XMN11 is off in operation, so the loop margin, offset and trim
  codes did not move.
- **Start-up node under VSS at enable.** ENB falls from VDD in about 1 ns when EN rises, and XMP13's 8.4 um2 gate
  pulls its channel charge out of SU while XMN7 lets go, so SU fell 0.45 V under VSS in the start-up testbench
  (0.64 to 0.70 V in whole-macro runs) and forward-biased the drains of XMN4 and XMN7. Fix: about 100 fF of MIM
  (XC3) from SU to VSS, and XMP13 at L=10 instead of 20, which halves that charge and lets SU rise as fast as
  before. SU now stays within 0.08 V of VSS at the four corners (su_min_v), 0.10 V with a 0.3 ns ENB edge.
  Settling is unchanged at 7.2 to 9.0 us, and XMP13 draws about 2 uA more in operation.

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
- **Hold capacitor on a floating bottom plate (T7).** When PRE rose, the HB driver handed over to its 150 uA
  pull-down just as the precharge current pulled MT's gate down 1.5 V, and VWELL followed through MT's gate-to-well
  capacitance (0.76 V forward on MT and its replica at slow_cold in the pump testbench). The HB step behind it also
  caused T1, T2 and T3: it needed a full PRECHARGE, lifted VWELL when EN fell early, and still left VWELL 0.25 V
  under the first CFP peak. Fix: the hold capacitor's bottom plate sits on VDD and never moves. VWELL reaches the CFP
  peak on a soft first phase-2 edge instead, after every EN or PRE: until PH2 is seen, M2's gate is pulled down by
  about 100 uA only, so CFN rises in about 50 ns, MH is held on and carries VWELL up with CFP, and XPU2 holds MT's
  gate at VWELL so that MT stays off. A 50 uA pull-down was too slow: at slow_hot M2's gate never reached PH2's
  threshold within the phase, and the pump stayed in its first-edge mode. The precharge sink on MH's gate went with
  the HB driver.
- **MT's gate kicked above VWELL at every phase-2 edge.** XPU let go as soon as CFP came within a threshold of VWELL,
  and MT's gate-source capacitance then lifted MTG 0.53 V above VWELL (slow_cold). An RC delay on XPU's gate cut
  this to 0.34 V, but XPU then followed CFP's sag under load and drained VWELL into the control current (0.39 V at
  the next edge, fast_hot, re-enable ramp). Fix: XPU's gate PUG is pulled to CFP only during the MH pulse (XPC) and
  otherwise holds, XPD brings it down at the phase-1 edge, and XPU is 240 um. The kick is now 0.21 to 0.27 V.
- **M3's well selector dipping under VDD.** At each phase-1 edge the falling CFP coupled M3's well down through its
  drain junction while neither MS1 nor MS2 conducted (0.36 to 0.41 V at slow_cold). 10 pF from the well to VDD
  made the next phase-2 edge worse (0.9 V, the well could not follow CFP up). Fix: M3's body is VWELL, which is never
  below VDD or CFP, and the selector is gone. The body effect takes M3 from 1.2 to 1.7 ohm at slow_hot.
- **Flying nodes during the VDD ramp.** With the logic still dead, leakage floated CFN and CFP up together until M1
  dragged them down, and M3's gate, coupled to its well, sat 0.62 V above CFP on the M3 gate driver (slow_cold).
  Fix: 195 kohm from CFN to VSS and 50 kohm from M3's gate to CFN.
- **CFN lifted past VDD when M2 turns off.** With no load current the flying pair floats in the dead time, and M2's
  gate-drain capacitance lifted it 0.4 V, past VDD on M2's drain and past VWELL on CFP. Fix: 20 pF from CFN to VSS.
- **M3's gate lagging the flying pair at the phase-1 edge.** 0.31 to 0.45 V on the M3 gate driver (fast_hot). Fix:
  the driver's PMOS is doubled to 1200 um, and M1 turns on over a few ns (its last driver stage is 128 um).
- **Logic nodes pushed past VDD.** The inner node of a NOR stack in the first-edge latch rose 0.58 V above VDD when
  PH2 rose, so the latch is built from NAND gates. SSEN, VIEN and F2B overshot VDD by 0.27 to 0.33 V from the edges
  coupled back through their loads. Fix: stronger drivers, and 50 fF on F2B.
- **MH's gate with a 1 mA pulse.** NHD at 2 um let NH fall 5.3 V under CFP. Fix: 8 um. The stronger pulse also raised
  the VDD current, so the pulse was shortened from about 60 ns to about 20 ns.
- **Floating node in the testbench.** The pump testbench's trapezoidal integration put a 10.7 V spike on the inner
  node of a NAND stack, so it now uses the whole-macro deck's gear integration.
- **MH dragging VWELL under VOUT on the first edge after a re-enable.** The first-edge sink pulled MH's gate down
  while CFP was still under VWELL, so with VWELL near VOUT (a long EN low) MH took the well down to CFP, 0.77 V
  under VOUT at fast_hot in the pump testbench. The sink current itself also drained VWELL through NHU2 while the
  flying pair floated before M2 conducted. A comparator on NHU (its gate one diode drop under CFP) made it worse,
  because holding MH off then drew the sink current from VWELL (0.8 to 1.0 V at the first edge). Fix: the
  first-edge sink waits for CS, a comparator of CFP against VWELL (XCS matched to the diode XWD) that runs only
  during the first phase 2, so MH turns on once CFP has passed VWELL by about 80 mV and nothing loads VWELL
  before that.
- **Where the body row stands.** In the whole-macro run the largest PMOS forward bias is now 0.264 V at slow_cold,
  0.274 V at fast_hot, 0.271 V at slow_hot and 0.265 V at tt, set by MT's gate kick on the replica, M3's gate driver
  during the VDD ramp and the NOR stack of the feed-forward enable. The pump testbench, which also re-enables the
  pump, stays under 0.28 V at every corner, and CFP stays within 0.26 V of VWELL in every phase of it, with VWELL
  bled down to VOUT before the re-enable in the hardest case.

- **Well floating under VDD in the EN-low rest (T1 at slow_cold).** With EN low and VOUT at 2.3 V, XPB (0.42/20,
  gate on VOUT) sat 0.44 V under its threshold at 3.0 V and -20 C, so junction leakage floated VWELL 0.30 V under
  VDD, and the short-PRECHARGE case read 0.320 V of forward bias on XPC at the end of PRECHARGE. A 2/2 device gave
  0.285 V. Fix: XPB is 10/1, which holds VWELL 0.17 V under VDD in that rest, and XRWELL is three times longer
  (about 1 Mohm), so the bleed of the held well in RUN stays near 4 uA. The case now reads 0.267 V at slow_cold and
  0.238 V at tt, and the top bench's body figure is unchanged at fast_hot (0.273 V) and lower at slow_cold
  (0.258 V).

- **Floating stack nodes kicked over VDD.** In the series PMOS of the phase-request NORs (AN0, AN1, P2N1, P2N2)
  and of the feed-forward enable (L6P), a node isolated by an off device was kicked above VDD by the edge of the
  next input, so the drain junction forward-biased by 0.43 V at fast_hot and 0.51 V at slow_cold when EN fell.
  Fix: about 70 fF of MIM on each such node, which took the EN-abort case to 0.14 V and the EN-low decay to 0.27 V.

- **MT left on after PRECHARGE (review of revision 4, R2).** PRECHARGE ends with MT's gate about 1.5 V under VWELL,
  and with CFP near VWELL XPU cannot lift it, so MT kept drawing from the flying pair through RAMP's first phase 1.
  Fix: XPR ties MTG to VWELL while the first-phase latch says that PRE or EN has been released and no PH2 has come
  yet. Its first form drove XPR's gate from a 20 uA sink across 150 kohm alone, and at the first phase-2 edge VWELL
  stepped up under the held gate: 5.62 V gate to source at fast_hot. A diode-connected PMOS (XRGD) now clamps the
  gate to VWELL, and the figure fell to 4.82 V (XCSP, as before the change).
- **MTG's return kicked PUG above VWELL.** XPU's gate-drain capacitance lifted PUG 0.27 V above VWELL as XPR raised
  MTG at fast_hot, forward-biasing XPC's and XPD's sources. Fix: 0.4 pF from PUG to VWELL (XCPU).
- **M3's gate charge drawn from the floating pair.** In the dead time before phase 2, with M1 off and M2 not yet on,
  the latch charges M3's 7,520 um gate from CFP, so the floating pair fell and CFN sat 0.28 to 0.32 V under VSS for
  about 8 ns at every phase-2 edge (M1's drain junction and every flying-latch NMOS with it). Fix: the CFN capacitor
  went from 20 to 60 pF (XCFN 173 x 173 um), which costs about 0.13 mA of switching current, and CFN now stays
  within 0.22 V of VSS.
- **M3's gate driver forward-biased on a well at CFP (review of revision 5, U9).** XI3BP's drain (M3's gate) lags
  CFP at the phase-1 edge and is dragged up with VWELL through M3's gate during the VDD ramp: 0.26 to 0.27 V on
  XI3BP at every corner. Its well on VWELL cured that, and then LAI and LA rose above CFP in the ramp instead, through
  XI3BP's gate-drain capacitance (0.41 to 0.59 V on XI3AP, then 0.33 V on XLA1 at slow_cold). Fix: every PMOS of
  the flying latch and the M3 driver has its well on VWELL, which is never below CFP. With the slower first edge
  below, body_bias went from 0.273 to 0.249 V at worst (slow_cold).
- **First phase-2 edge after RAMP starts.** With MT off through the first phase 1, CFP overshot VWELL by 0.275 V at
  slow_cold before the CFP-over-VWELL comparator turned MH on. Fix: XD2W 1/2.5 instead of 1/2, so CFN rises about
  20 % more slowly on that edge alone; 0.249 V after it.
- **NMOS stack nodes under VSS.** Floating nodes between series NMOS were coupled 0.3 to 0.44 V under VSS by their
  gates' falling edges (the first-phase latches, the phase-request NAND, the enable NANDs, the precharge hold of M3's
  gate). Fix: 50 fF on each, as on the PMOS stack nodes before, and stronger pull-downs on PHEN and F2.

## Regulation loop

- **Held phase 2 fell into M2 and M3 both on.** The operating point of the held loop deck lost its nodesets in gmin
  stepping and found about 1 A through the stiff source. Fix: a bench resistor that holds the flying latch in phase 2
  and carries no current in the right state.
- **The pump gives no current below about 15 uA of ICTRL at 0 mA.** MT's gate slews for the whole of phase 2 at a few
  microamps, so a deck biased at I/(N D) = 2 uA showed 6 kHz and 31 degrees. Fix: the loop deck calibrates VEA and
  the current slope against the switched pump at each load and corner, and scales the held plant to match.
- **First compensation.** A 15 kHz zero with 65 uA/V gave 31 degrees at 0 mA in the calibrated deck. Fix: about
  18 uA/V, RZ 1.2 Mohm and CZ 66 pF, for a 2 kHz zero at the same MIM area.

- **A faster type II zero winds up in soft start.** To settle the top bench's windows sooner, CZ was cut from 66 to
  22 pF (zero from 2 to 6 kHz). The loop deck still gave 69 and 64 degrees at tt, but in the whole macro at tt VEA
  sat at its 2.5 V top through all of RAMP, and when RUN closed the loop at 61.5 us VOUT overshot to 4.99 V and was
  still at 4.97 V in the 0 mA window, out of band. The 2.5 uA tail slewing 66 pF is what limits VEA's windup
  today, so CZ stays at 66 pF until the error amplifier has a clamp for RAMP, and the top bench prints the drift of
  each window instead.
- **Feed-forward larger than the load at fast_hot.** VREF across a 40 um RFF gave 19.8 mA of average pump current
  at fast_hot on its own, where the pump must deliver 20.2 mA, and the V-I converter can only add current. VOUT
  then rose through a long LED pulse with VEA at its floor. A switched-pump run with VEA at 0 V gave 15.5 mA at tt,
  12.0 mA at slow_cold and 11.1 mA at slow_hot. Fix: RFF lengthened to 56 um, for 14.7 mA at fast_hot (73 % of the
  need), 11.3 mA at tt and 8.1 to 8.7 mA at the slow corners, so the loop always adds the rest.
- **A held sweep run after a transient found a false bandgap state.** The 20 mA first guess came from a held DC
  sweep that the loop deck ran after the 0 mA transients. The sign-off run at tt showed the symptom: its first 20 mA
  switched run gave 12.0 mA and the search spent seven runs stepping up. In scratch runs the same sweep settled the
  bandgap at VBG 1.47 V instead of 1.281 V (VREF 1.39 V), and repeats after other transients gave anything from 0.85
  to 1.87 V, with nodesets or without. Every .op, and the sweep run before any transient, found 1.281 V, and a
  transient started from the false state returned to 1.281 V within 10 us. The sweeps were also slow: with the
  HSPICE compatibility that sign-off sets, most points needed gmin stepping, for 2.5 CPU minutes a corner. Fix: the
  first guesses come from held .op points found by bisection, and the deck prints the largest difference between
  VREF at any operating point or transient start and VREF at the first operating point (vref_spread_mv).
- **The held closed loop settled at VOUT 3.92 V.** In a seeded scratch run at tt, ngspice fell back to transient
  operating points for a held .op and for the first 20 mA transient, and the closed-loop .op converged with VOUT at
  3.92 V and VEA at 2.49 V. The .ac then found no crossover and the deck printed an empty margin. Fix: itl1 and itl2
  at 500, so that Newton gets 500 iterations directly and at each gmin or source step (the same run then had no
  fallback), and a 20 us transient of the held loop from its operating point. Its largest excursion of VOUT, VEA and
  VREF is printed as held_op_move_0ma_mv and held_op_move_20ma_mv, and a true equilibrium moves by microvolts.
- **The 20 mA slope scattered by 10 %.** The switched average wanders by about 0.3 % from run to run at the default
  reltol, and the 20 mV span of the slope turned that into 10 % of gsw and up to 2 degrees of margin. Windows that
  ended inside phase 1 were worse, at 1.5 % with 20 ns steps, because they cut the output's integration ringing. A
  reltol of 1e-4 reduced the scatter but stopped one slope run on a too-small time step at slow_hot. Fix: the slope at
  20 mA is taken over 20 mV either side, where the current is nearly linear in VEA, and every window ends on a clock
  edge.
- **A negative slope passed as 218 degrees.** At fast_hot and 0 mA, one period of a switched run near the crossing
  averaged -11 mA, because MT passed a reverse pulse as CFP fell at the end of phase 2. Two such runs gave a 3-period
  average of -3.6 mA, gsw came out at -174 mA/V and the scale at -0.19, and pm_0ma read 218 degrees, which the row
  accepted. Fix: the deck prints no margin unless the search converged and both gsw and the scale are positive. The
  reverse pulse itself is a gate-drive matter and is still open.
- **Over-voltage tap at 2 %.** The first VOV tap sat 2 % under VFB, which puts the comparator's centre at 4.845 V.
  opal_comparator's hysteresis is centred on its threshold (43 to 68 mV at VOUT over the corners), so it tripped
  only at 4.866 to 4.877 V, 15 mV from the band's edge. Fix: the tap sits 1.5 % under VFB, so the feed-forward is
  removed from 4.845 to 4.855 V and comes back under 4.787 to 4.802 V.

- **A 2 mA loop-only step at 0 mA slewed.** The first top run with a loop-only step put 2 mA on VOUT from 0 mA ahead
  of the LED pulse. The pump's gain there is low, so VOUT fell 75 mV over 20 us with no ring to read, and the LED
  pulse then started from a disturbed VOUT, which read a 42 mV droop where the settled run gives 96 mV. Fix: the LED
  pulse follows the settled 0 mA window as before, a 2 mA step is added on top of the 20 mA load, and the 0 mA step
  (0.5 mA) comes 10 us after the LED turns off.
- **A 20 us window is too short at 0 mA.** The 0 mA loop crosses over near 25 kHz, and 20 us after a 0.5 mA step VOUT
  was still falling, so the ring fit had no tail to carry. Fix: a 40 us window for that step.
- **Shorter step windows to save CPU.** A run with 16 us after the 20 mA step and 30 us after the 0 mA step (173 us
  in all) left the ring fit too little after the first drop at both loads, so neither step gave a margin or a pump
  gain and the held deck fell back to its switched search. Fix: back to 20 and 40 us (191 us in all).

- **Droop after a re-enable with VOUT charged.** An LED pulse 15 us after READY, after EN rose again with VOUT at
  4.82 V, drooped far more than the top bench's pulse. Two things added up. The over-voltage comparator read high
  after the enable and, inside its hysteresis, held the feed-forward off until VOUT fell under about 4.79 V, which at
  0 mA takes the divider about 100 us. And with VOUT above target and no load the type II amplifier integrated its
  zero capacitor down to VSS, so the pulse waited for VEA to climb about 0.65 V back through the V-I converter's
  threshold. The case bench `case_reenable_pulse` (VOUT charged to 4.82 V at the corner's temperature) read 212 mV
  at fast_hot and 249 mV at tt on that circuit, against 150 mV.
- **Zero capacitor's floor held from enable.** A follower in the error amplifier held NZ at the converter's
  threshold (a replica of one XVI finger) whenever the amplifier was biased. The re-enable case fell to 106 mV
  at fast_hot, but the floor also held NZ up through BIAS and RAMP, when the amplifier winds VEA up. In the top
  bench at fast_hot the start-up overshoot reached 4.881 V, VOUT in the 0 mA window 4.865 V (4.832 V in the CI run
  of commit 0badcc7), and the droop 118 mV (97 mV). Fix: the gate drive makes the floor's gate voltage (VFL) next
  to XVI and grounds it unless the converter is enabled, so the floor acts only in RUN. The top bench then read a
  4.846 V overshoot, 4.832 V in the window and 96 mV of droop at fast_hot, and 81 mV at tt.
- **Over-voltage comparator enabled with the LED.** Running the comparator only while the LED was enabled cleared
  its state before each pulse, but its start-up took the output high for about 1 us at every LED_ON (the tail came
  on before the mirror), and the feed-forward went with it. The same start-up, at the pump's enable, was the false
  trip of the re-enable: at slow_hot it latched with VOUT at 4.824 V, under the trip level. Fix: opal_comparator
  keeps its pair biased while IB flows and its enable only holds the output low, so an enable finds it settled.
  PRE_OK and PG get their IB with their enable, so they are unchanged.
- **Over-voltage trip under the 0 mA overshoot.** With the tap 1.5 % under VFB the comparator trips at 4.845 to
  4.855 V, which VOUT reaches at 0 mA after a start-up at fast_hot (4.846 V in the top bench) or a re-enable from
  4.82 V (4.847 V in the case bench).
  Fix: the tap sits 2 % under VFB, so it trips near 4.87 V and releases about 50 mV lower, 15 mV inside the band's
  top. The re-enable case then read 121 mV at fast_hot and 136 mV at tt. It still reads 157 mV at slow_hot and
  159 mV at slow_cold, where the feed-forward is a smaller share of the load and the converter must climb further
  from the floor; those corners are not in the row and stand in signoff/pending.

## Behavioural model

- **Latch states in the block runs.** A DC sweep of VEA and an operating point of phase 1 found the flying latch in
  the wrong or a metastable state (negative currents, 1.1 A shoot-through). Fix: slow transient ramps from a defined
  start, with a check that M3's gate is low.
- **Feed-forward missing from the parameters.** The first block runs had LEDFF low while the macro runs at 20 mA with
  it high, so the model's VEA was 0.18 V off. Fix: LEDFF high in the block runs at 20 mA.
- **Flat foot of the V-I ramp.** At slow_cold the feed-forward alone gives MT 21 mA, so MT's current stays flat
  until VEA passes about 0.5 V, and the check that the current rises at every step stopped the bench. Fix: the
  ramp is read from its last flat or falling step on, and the load's point must lie on that rising part.
- **Duty run read too early.** At fast_hot the clocked-pump run's first 5 us differed from the next 5 us by 2.2 %,
  because the flying capacitor and the well were still settling from their start. The run is now 17 us long and
  compares 6.5 to 11.5 us with 11.5 to 16.5 us (equal to 0.01 % at fast_hot).
- **Window not settled (slow_hot, 27.9 mV).** The transistor side of the comparison was a 150 us whole-macro run
  with the LED on from 100 us. The type II zero (RZ x CZ, 79 us) leaves tails from the start-up and from the LED
  step, so the window held VOUT 20 to 30 mV under its settled level (VFB 7.3 mV under VREF where DC gives 0.7 mV).
  At tt the two tails cancelled by chance. The check on the window's halves allowed 2.5 mV, which with a 79 us tail
  still leaves about 20 mV to come. Fix: the comparison runs the macro held in RUN (the sequencer's outputs at
  their RUN levels), started at the model's VEA on the zero capacitor and the pump in phase 1, for 40 us, and the
  halves may differ by 0.6 mV at most. The gap fell to 2.0 mV at slow_hot and the run from 8 to 5 CPU minutes.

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

## Level shifter

- **Latch node under VSS at a falling input.** A falling IN turns xmnl off before the input inverter turns xmnr
  on, so xb floats low for that delay. The IN edge through xmnl's gate and then x falling through the keepers
  coupled it 0.26 V (fast_hot) to 0.31 V (slow_cold) under VSS in the delay testbench with the logic's 1 ns edges
  through 2 kohm, and by as much in whole-macro runs. Fix: about 35 fF of MIM on xb and on x. The cap on x is
  needed because a slower xb leaves x floating in the same way at a rising IN (0.15 V with the cap on xb alone).
  Both nodes now stay within 0.12 V of VSS (ls_latch_min_v), and the delay at VCCD 1.62 V against VDD 3.6 V went
  from 3.0 to 4.5 ns at slow_cold.

## Whole macro

- **Two nets of one name.** The top cell named the level-shifted LED_ON signal `led`, which SPICE takes as the same
  net as the LED cathode port `LED`, so the sink's enable sat on the cathode and the LED current ran at 24.8 mA with
  the sink amplifier railed. Fix: the internal net is `led_enable`.

- **Old level read as ringing.** The first reading of the phase margin from the load-step transient took the VOUT
  level before the step as the first excursion, so a droop that recovered with no overshoot read as 33 to 43
  degrees at slow_cold. Fix: excursions are counted from the first one on the side of the disturbance, and the final
  value is the end of the settled window, so a slow tail is no excursion.

- **VOUT's .ic lost in the case benches.** An .ic of 4.75 V on VOUT left the operating point at fast_hot to
  ngspice's transient fallback, which drops every .ic, so the re-enable case started with VOUT near 0 V. Fix: the
  case bench charges VOUT through a bench diode whose source falls at 100 ns, and a run whose operating point needed
  the fallback fails.

- **EN falling on a pump clock edge.** The first EN-low decay run dropped EN exactly on a CLK edge, so the pump's
  NOR stack node p2n1 was coupled 1.0 V above VDD at slow_cold while ENB and the phase request rose together. The
  re-enable case now drops EN in the middle of a phase 2, clear of the clock edges. The stack-node capacitors of
  the phase-request NORs mended the coincidence itself: the case bench `case_en_edge` drops EN exactly on a CLK
  rising edge at slow_cold and fast_hot, with 0.270 V of forward bias at most.

- **Open-LED case cut short.** The first open-LED runs kept the other cases' 5-minute cut, then a 15-minute one,
  then signoff's 20-minute bench limit, and slow_cold was stopped each time, because the case switches for about
  130 us (READY comes 64 CLK cycles after enable, then the 100 us pulse and 10 us after it) at 6 to 9 CPU seconds a
  microsecond on a loaded machine. Each case now carries its own cut, 40 minutes for this one, and the bench 45.
  At slow_cold the run still did not finish in 40 CPU minutes, where fast_hot took 14.8, so something in the open
  state (the LED node held only by 1e12 ohm and a diode with no capacitance is the first suspect) slows the
  steps there. Not fixed yet: an open LED made by shifting the bench model's source 10 V down, so that the diode is
  reverse-biased and no node floats, is the next attempt.

- **Open LED held in reverse, first with the wrong sign.** The open bench LED was first made by lowering the LED
  model's source by 20 V, which forward-biases it: VOUT fell to -4.3 V and 550 mA flowed. Fix: the source is raised
  by 20 V, so the bench diode sits in reverse and none of its nodes floats.
- **Open-LED case on the macro held in RUN.** To drop the 32 us that READY takes after enable, the case was moved onto
  the held-RUN body of the model bench with the LED enable pulsed. At fast_hot its start (VOUT at 4.75 V, VEA at
  0.6 V on the zero capacitor) did not converge as an operating point, with the LED open or not and with VEA at
  0.8 V, and ngspice fell back to a transient operating point, which the case refuses. The case stays on the
  sequencer, about 16 CPU minutes a corner.

- **CI past its two hours.** With the re-enable pulse case added, the CI run on 2 cores was stopped at 7,200 s in
  the specification check. The whole-macro runs spend their time at the pump's phase edges: about 450 of the 550
  time points a microsecond fall in the 30 ns after the two rising CLK edges of each period, where the VDD-domain
  delay chains of the gate drive and the pump stage switch at 10 to 30 V/ns, at about five Newton iterations a
  point. Tried on a 6 us piece of the held-RUN deck at tt, against its node extremes and stress figures:
  trapezoidal integration (39 % fewer points, but the floating stack node q4n of a gate-drive NAND moved its
  extremes by 4.4 V and read 6.9 V of gate stress), chgtol 1e-13 (32 % fewer points, q4n's extreme moved 0.54 V), a
  50 ns largest step (3 % fewer) and looser Newton tolerances (no change); none was kept, since each coarsens the
  edges or saves nothing. Fix: the KLU solver, which halves the factor and solve time with the same points (a fifth
  less CPU, and the same figures within 0.1 mV on the re-enable pulse case at tt), and the model bench's held run
  cut from 40 to 20 us, since VOUT is settled by 10 us. In the CI run that followed, the ring reading of the top
  bench's loop-only steps moved by several degrees and the EN-low decay's PMOS junction at slow_cold by 7 mV
  against the run on the default solver, which shows how much those two readings hang on round-off.

## DC trim bench

- **A seed reached only by the transient fallback.** ngspice starts every .op from its own device guesses and
  forgets the previous solution, and from there Newton never converged directly on the trim deck: every op of the
  bench went through gmin stepping, some through source stepping. At sf, 3.6 V and 85 C one mismatch seed (sample
  9) failed both and took the transient fallback at its very first op (27 C, mid codes), and at sf, 3.6 V and
  -20 C samples 9 and 18 did the same, at the first op and at the droop-bottom read. The session refuses a
  transient operating point, so those seeds had no figure. Fix: the trim deck carries nodesets at the typical
  operating point for the bandgap and the sink loop (the two groups that Newton missed, found by leaving groups
  out), and after the first op at each temperature and supply the circuit is loaded again with that solution as
  the nodeset of every block node. The mismatch is drawn again from the run's seed on loading, and the bench checks
  that the same op reads the same VREF and LED current. Every figure at the four CI corners moved by less than
  0.00022 mA, and the codes did not move. At 27 C and 85 C every op converged directly in 221 of 225 runs. At
  -20 C the first op at the corner, started from the 27 C solution, still takes gmin stepping in most seeds, which
  ends in a true operating point. The bench prints op_count, op_stepped and op_fallbacks, and a run takes about half its former
  CPU time.

## Control logic

- **Hold race at transistor level.** The synthesised netlist, with no clock tree, miscounted at transistor level
  (2, 1, 2, 3, ...) because the 5 ns bench clock edge reached the flip-flops' thresholds at different times. The
  routed netlist, with its clock buffers, counts correctly. The whole-macro runs use the RTL through d_cosim, and the
  routed netlist stays available at transistor level.
- **`soft` is a SystemVerilog keyword.** The soft-start output is named soft_start.
- **PRE_OK read before the bandgap settled (T1).** BIAS lasted 16 cycles, so through its synchroniser PRE_OK was
  read 7 us after enable, ahead of the bandgap's 7.6 to 9.0 us settling. A low VREF lowers PRE_OK's threshold, so
  PRECHARGE could end or be skipped with VOUT well under 2.4 V, and MT's gate then sits up to 2 VDD above VOUT.
  Fix: BIAS lasts 24 cycles, so PRE_OK is read 11 us after enable. The minimum PRECHARGE dwell that the design
  review proposed for T1 is not needed, because the well no longer depends on how long PRECHARGE lasts (see the
  power stage).
