# opal-pump datasheet

opal-pump drives an external green or IR LED at 20 mA from a 3.0 to 3.6 V supply. A single 100 nF flying capacitor
doubles VDD, and the transfer switch MT passes charge from the capacitor's top plate (CFP) to VOUT, which is regulated
at 4.75 V on a 470 nF capacitor. The LED's anode sits on VOUT and its cathode on the LED pin, where a cascoded NMOS
sink holds the current. The reference and the LED current are trimmed once, at 27 C.

We regulate by running MT as the output of a 1:200 current mirror. Its diode-connected replica shares MT's source on
CFP, and the error amplifier sets the replica's current through a V-I converter, so every phase 2 delivers a
commanded charge. During phase 1 and the first part of phase 2, MT's gate is held at its well (VWELL), which is kept
at or above both CFP and VOUT. While the LED conducts, a current that follows the sink's own sense voltage is added to the command, so the pump
carries most of the new load before the loop has moved. An open or missing LED adds nothing, and a comparator on the
VOUT divider removes the whole of this feed-forward above about 4.87 V and gives it back about 50 mV lower. The
V-I converter can only add current, so at 0 mA with VOUT above target the error amplifier would wind its zero
capacitor down to VSS. While the loop runs, that capacitor is held at about the converter's threshold, so the next
LED pulse does not wait for the amplifier to climb back to it.

The LED current is VSET / RS. VSET is a PTAT current from the bandgap on a res_high_po string, and RS is about
5 ohm of met1, whose temperature coefficient tracks the PTAT slope, so the current stays flat from -20 to 85 C before
any trim.

The well VWELL of MT, of the flying latch and of the other PMOS devices on CFP is held on a 200 pF capacitor to VDD. The switch MH tops it
up to the CFP peak at the start of every phase 2, once a small comparator sees CFP above VWELL, and the first phase 2
after every enable is slowed so that VWELL can follow CFP up. When PRECHARGE ends, MT's gate is returned to VWELL
until the first phase 2, so MT draws nothing from the flying capacitor in the first phase 1. With EN low the pump rests in phase 1 with VOUT
disconnected, and a weak pre-bias keeps VWELL near VDD or VOUT, whichever is higher.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| VDD, VSS | supply | | 3.0 to 3.6 V and ground |
| VCCD | supply | 1.8 V | control logic and digital pins (1.62 to 1.98 V) |
| CLK | input | VCCD | 2 MHz clock; the pump runs at CLK/2 |
| EN | input | VCCD | enable, asynchronous; raised once VDD is 3.0 V or more (see Start-up) |
| LED_ON | input | VCCD | LED pulse command, passed while READY is high |
| TRIM_REF0..3 | input | VCCD | reference trim code |
| TRIM_LED0..3 | input | VCCD | LED current trim code |
| READY | output | VCCD | VOUT in regulation and LED pulses pass |
| CFP, CFN | analog | | flying capacitor, 100 nF |
| VOUT | analog | | 4.75 V output and LED anode, 470 nF |
| LED | analog | | LED cathode |
| VREF | analog output | | buffered reference, read by the production trim |

## Application circuit

| part | value | between | note |
|---|---|---|---|
| flying capacitor | 100 nF, ESR 50 mohm or less | CFP and CFN | CFP swings between VDD and 2 VDD (7.2 V at 3.6 V) |
| output capacitor | 470 nF, ESR 20 mohm or less | VOUT and VSS | it is the loop's plant, so its value sets the crossover |
| LED | green or IR, 3.1 to 4.0 V at 20 mA | anode on VOUT, cathode on LED | |
| VREF pin | open in use | VREF | the production trim reads it through a 10 Mohm, 50 pF meter |
| supply decoupling | as the chip needs | VDD and VSS | every run feeds VDD through 50 mohm |

The benches model the two capacitors as ideal parts with their ESR and the LED as a diode with a 5 ohm series
resistance and a source that sets its forward drop. Nothing else is needed outside the macro, and every bias comes
from the bandgap.

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 3.0 | 3.3 | 3.6 | V |
| VCCD | 1.62 | 1.8 | 1.98 | V |
| ambient temperature | -20 | 27 | 85 | C |
| CLK | | 2 | | MHz |
| LED current | | 20 | | mA |
| LED forward drop at 20 mA | 3.1 | | 4.0 | V |
| LED pulse | | 60 | | us, as simulated; 1 ms in the held-level record |

## Absolute maximum voltages

No run went outside the operating conditions, so the absolute maximum ratings are those conditions themselves: VDD
3.6 V, VCCD 1.98 V, and -20 to 85 C. Inside them, the largest voltages that any device of the macro saw over the
whole top bench, start-up, LED pulse and the start-up and re-enable cases of the CI run of commit f8e2cda are 4.75 V
gate to source or drain (against the 5.5 V of the g5v0d10v5 devices) and 5.87 V drain to source (against 10.5 V),
both at fast_hot. CFP reaches 2 VDD, about 7.2 V, and VOUT stays under 5 V. The pins take no voltage from outside
beyond their own rail.

## Start-up

| state | what happens | ends when |
|---|---|---|
| OFF | every switch off, VOUT disconnected | EN synchronised |
| BIAS | bandgap, error amplifier, comparators and sink bias on | 24 CLK cycles (12 us), after the bandgap has settled |
| PRECHARGE | M3 and a current-limited MT (about 80 mA) charge VOUT from VDD; skipped if VOUT is already above 2.4 V | PRE_OK (VOUT above 2.4 V) |
| RAMP | the pump runs with a forced soft-start current | PG (VOUT above 97 % of 4.75 V) |
| RUN | loop closed; READY rises after 20 more cycles, and no earlier than 64 cycles after enable | EN low |

EN is raised once VDD is inside its operating range, 3.0 V or more, because the sequencer does not watch VDD. PRE_OK
and PG come from comparators on VDD whose output inverters sit on VCCD, and while VDD is low both read high. With EN
already high while VDD ramps slowly, PRECHARGE can be skipped and READY can rise before VOUT is in regulation; the
pump then charges VOUT without PRECHARGE's current limit or RAMP's soft start, and CFP rises above VWELL, so the
PMOS wells on CFP are forward-biased. Every run of the project raises EN after VDD has reached its level.

## Trim

The production trim reads the VREF pin at 27 C and 3.3 V through a 10 Mohm, 50 pF meter, starting from the middle
code (8), and picks the TRIM_REF code whose reading is closest to 1.222 V. It then reads the LED current at 4.75 V
and picks the TRIM_LED code closest to 20 mA. TRIM_REF moves VREF by about 7.3 mV a code (0.6 %), and TRIM_LED moves
the LED current by 3.5 % a code (1.67:1 over the range). A best code of 0 or 15 is reported as a failure of the range.

## Results

The table comes from the clean-clone CI run of commit f8e2cda (`signoff run`, both configurations). The model rows that the top-level CI run does not print (impedance, ripple, TRIM_REF residue, noise) come from the run of commit 3a8928c, before the changes of revision 5, and were not run again. The typical column is the
tt corner of that run, and the worst column the worst of tt, slow_cold, slow_hot and fast_hot, with the corner that
set it. Schematic means the schematics with junction areas and estimated wire loads and the bandgap core from its
extracted layout. Extracted means the drawn core alone. Model figures come from the Python model with its
parameters from block runs at the same corner. The README gives the limit of every row.

| quantity | typical (tt) | unit | worst | from |
|---|---|---|---|---|
| LED current, trimmed, during the pulse | 19.90 | mA | 2.30 % off 20 mA (slow_cold) | schematic |
| LED current after trim, DC bench, over 20 mismatch seeds | 0.48 % off | | 2.51 % (fast_hot, sample 14) | schematic |
| VOUT at 0 mA / 20 mA (mean) | 4.821 / 4.753 | V | 4.709 to 4.831 over the settled windows | schematic |
| VOUT droop on the 20 mA pulse | 81 | mV | 96 (fast_hot) | schematic |
| VOUT droop on a 20 mA pulse 15 us after READY, after a re-enable with VOUT at 4.82 V | 136 | mV | 136 (tt), 121 at fast_hot; over 150 at slow_hot and slow_cold, see below | schematic |
| VOUT back inside 4.75 V +/-3 % after the pulse command | 0 | us | 0, never left | schematic |
| LED current rise, 10 to 90 % | 0.11 | us | 0.18 (slow_cold) | schematic |
| LED current error 2 us after LED_ON | 0.03 | % | 0.06 (slow_cold) | schematic |
| enable to VOUT in band, 10 us VDD ramp | 54 | us | 70 (slow_cold) | schematic |
| VDD current, pump running, LED off | 0.76 | mA | tt only | schematic |
| efficiency at 20 mA | 69.7 | % | tt only | schematic |
| loop phase margin, 0 / 20 mA (held .ac at the transient's point) | 74.7 / 64.2 | deg | 72.3 (fast_hot) / 64.2 (tt) | schematic |
| .ac margin against the loop-only steps' ringing | 1.4 | deg | 1.4 (tt) | schematic |
| bandgap loop phase margin | 64.9 | deg | 63.6 (fast_hot) | extracted |
| VREF buffer phase margin, pin open / meter | 57.6 / 87.3 | deg | 55.2 / 87.0 (fast_hot) | schematic |
| LED sink loop phase margin | 62.0 | deg | 55.4 (slow_cold) | schematic |
| bandgap start-up to 1 % | 8.4 | us | 9.0 (slow_hot) | schematic |
| largest gate voltage of any device | 4.49 | V | 4.75 (fast_hot) | schematic |
| largest drain-source voltage | 5.47 | V | 5.87 (fast_hot) | schematic |
| largest PMOS junction forward bias | 0.230 | V | 0.253 (slow_cold) | schematic |
| largest NMOS junction forward bias | 0.230 | V | 0.242 (fast_hot) | schematic |
| VOUT with the LED open through a 100 us LED_ON | | V | 4.747 to 4.779 (slow_cold) | schematic |
| VREF, trimmed (code 8) | 1.2228 | V | | schematic |
| model mean VOUT at 20 mA against the transistors | | mV | 3.25 apart (slow_cold) | model / schematic |
| model pump output impedance | 15.6 | ohm | 19.7 (slow_hot) | model |
| model VOUT ripple at 20 mA | 25.5 | mV pp | 26.2 (slow_hot) | model |
| model VOUT trim residue (TRIM_REF) | 14.2 | mV | 14.3 (fast_hot) | model |
| model LED trim residue (TRIM_LED) | 1.73 | % | 1.74 (slow_cold) | model |
| model reference noise at VOUT, 10 Hz to 100 kHz | 917 | uV rms | 981 (slow_hot) | model, an estimate from .noise |
| bandgap core area | 25,873 | um2 | | extracted |

An LED pulse that comes 15 us after READY, after EN has fallen and risen again with VOUT still at 4.82 V, droops
more than the top bench's pulse: the error amplifier meets it with its zero capacitor on the floor and VOUT above
target, further from the 20 mA point than after a start. The specification's 150 mV holds at tt and fast_hot, where
CI runs it. At 3.0 V it does not: run alone on the schematic, the same case droops 157 mV at slow_hot and 159 mV at
slow_cold, and that figure stands open in signoff/pending. A pulse that follows a normal start, as in the top bench,
droops 77 to 96 mV at every corner.

The noise figure is an estimate from .noise: ngspice has no periodic noise analysis, and its devices are silent in
transient. The control logic meets its self-checking bench, its reset test and the stock flow's timing (0.10 ns of
hold slack at the fast corner is the smallest margin).

## Curves

Each curve names its run in the plot's title. The runs are recorded in doc/curves.md (`make curves`) and in
doc/model_records.md (`make model-records`), with their times and any failures. The curves were made on the
circuit before the last change to the well pre-bias (XPB and XRWELL in the pump stage), which acts only with EN low
and adds about 4 uA of well bleed in RUN. The CI figures above are on the final circuit.

### Start-up and LED pulse

The whole macro at tt (`make main`): VDD ramps in 10 us, EN rises at 12 us, the LED pulse runs from 120 to 180 us, and
the bottom panel shows five pump periods of CFP in RUN. Schematic, bandgap core from its extracted layout.

![Whole macro at typical](plots/top_tt.png)

### Load step and loop gain

VOUT at the LED pulse edge in the same top bench run, next to the loop gain and phase of the loop deck with MT held
at the two operating points that the transient settled at. The droop is mostly the proportional part of the type II
network (gm x RZ of about 22); the slow rise after it is the tail of the 2 kHz zero. The step shows no second
excursion above the bench's 1 mV floor, so the margin read from the ringing is a lower bound (76.3 degrees), next to
the .ac margins of 76.8 and 65.6 degrees.

![Load step and loop gain](plots/curve_load_step_tt.png)

### LED current against temperature

The DC trim bench at tt, ss and ff, before trim (mid codes) and after the one trim at 27 C, from -20 to 85 C.
Untrimmed, the process moves the current from 17.0 to 23.8 mA; trimmed, it stays within 19.54 to 20.11 mA.

![LED current against temperature](plots/curve_iled_temperature.png)

### VOUT against load

The model's mean VOUT against a stepped resistive load on the whole macro at tt, with the LED off. The LED_ON
feed-forward is off in this run, while the model is linearised with it on, as in an LED pulse, so the two agree
best near 20 mA. The model's agreement row is judged at 20 mA with the LED on, where the gap is 1 to 3 mV at every
corner. The 0 mA point of the stepped run still carries the start-up tail (4.81 V, drifting down).

![VOUT against load](plots/curve_vout_load_tt.png)

### Efficiency against supply

Power at VOUT over power from VDD during the 20 mA pulse, from the top bench at tt and 3.0, 3.3 and 3.6 V: 76.3, 69.5
and 63.6 %. A doubler's ideal is VOUT / 2 VDD, so the loss grows with the supply.

![Efficiency against supply](plots/curve_efficiency_vdd_tt.png)

### Pulse train on the model

A PPG-like train of LED pulses on the dynamic model (doc/model_records.md). Model figures.

![Pulse train](plots/model_pulse_train.png)

### Bandgap core layout

The drawn core (`make layout-plot`): 3 x 3 common-centroid pnp array with a dummy ring, the interleaved R2 strings
around R1, the TRIM_REF tree, the amplifier's pair and mirror and the guard rings.

![Bandgap core layout](plots/bandgap_core_layout.png)

## What was not simulated

- No periodic analysis: loop margins come from .ac with MT held in its linear state, checked against the ringing of
  the load step. The reference noise is an estimate from .noise, because ngspice has no periodic noise analysis and
  its devices are silent in transient.
- The blocks other than the bandgap core are schematics with junction areas and estimated wire loads; the 20 mA
  paths carry hand-computed metal resistances. Only the bandgap core is drawn and extracted.
- The corners are tt, ss at 3.0 V and -20 or 85 C, and ff at 3.6 V and 85 C, plus the crossings of doc/crossings.md
  (block benches only). No whole-macro run was made at the other corners, and nothing beyond the operating
  conditions.
- Mismatch is run on the DC trim bench (20 seeds a corner). The whole macro runs without mismatch.
- The longest whole-macro runs are 2.2 ms (`make hold`, 1 ms at 20 mA and 1 ms at 0 mA, fast_hot and slow_cold). Trains
  of many pulses were run on the model only.
- The four parallel LED channels with current balancing are not built.
- ESD, latch-up, substrate coupling and package parasitics are outside these benches.

