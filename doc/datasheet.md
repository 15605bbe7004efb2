# opal-pump datasheet

opal-pump drives an external green or IR LED at 20 mA from a 3.0 to 3.6 V supply. A single 100 nF flying capacitor
doubles VDD, and the transfer switch MT passes charge from the capacitor's top plate (CFP) to VOUT, which is regulated
at 4.75 V on a 470 nF capacitor. The LED's anode sits on VOUT and its cathode on the LED pin, where a cascoded NMOS
sink holds the current. The reference and the LED current are trimmed once, at 27 C.

We regulate by running MT as the output of a 1:200 current mirror. Its diode-connected replica shares MT's source on
CFP, and the error amplifier sets the replica's current through a V-I converter, so every phase 2 delivers a
commanded charge. During phase 1 and the first part of phase 2, MT's gate is held at its well (VWELL), which is kept
at or above both CFP and VOUT. When LED_ON rises, a current derived from VREF is added to the command, so the pump
carries most of the new load before the loop has moved.

The LED current is VSET / RS. VSET is a PTAT current from the bandgap on a res_high_po string, and RS is about
5 ohm of met1, whose temperature coefficient tracks the PTAT slope, so the current stays flat from -20 to 85 C before
any trim.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| VDD, VSS | supply | | 3.0 to 3.6 V and ground |
| VCCD | supply | 1.8 V | control logic and digital pins (1.62 to 1.98 V) |
| CLK | input | VCCD | 2 MHz clock; the pump runs at CLK/2 |
| EN | input | VCCD | enable, asynchronous |
| LED_ON | input | VCCD | LED pulse command, passed while READY is high |
| TRIM_REF0..3 | input | VCCD | reference trim code |
| TRIM_LED0..3 | input | VCCD | LED current trim code |
| READY | output | VCCD | VOUT in regulation and LED pulses pass |
| CFP, CFN | analog | | flying capacitor, 100 nF |
| VOUT | analog | | 4.75 V output and LED anode, 470 nF |
| LED | analog | | LED cathode |
| VREF | analog output | | buffered reference, read by the production trim |

## Start-up

| state | what happens | ends when |
|---|---|---|
| OFF | every switch off, VOUT disconnected | EN synchronised |
| BIAS | bandgap, error amplifier, comparators and sink bias on | 24 CLK cycles (12 us), after the bandgap has settled |
| PRECHARGE | M3 and a current-limited MT (about 80 mA) charge VOUT from VDD; skipped if VOUT is already above 2.4 V | PRE_OK (VOUT above 2.4 V) |
| RAMP | the pump runs with a forced soft-start current | PG (VOUT above 97 % of 4.75 V) |
| RUN | loop closed; READY rises after 20 more cycles, and no earlier than 64 cycles after enable | EN low |

## Trim

The production trim reads the VREF pin at 27 C and 3.3 V through a 10 Mohm, 50 pF meter, starting from the middle
code (8), and picks the TRIM_REF code whose reading is closest to 1.222 V. It then reads the LED current at 4.75 V
and picks the TRIM_LED code closest to 20 mA. TRIM_REF moves VREF by about 7.3 mV a code (0.6 %), and TRIM_LED moves
the LED current by 3.5 % a code (1.67:1 over the range). A best code of 0 or 15 is reported as a failure of the range.

## Results

All figures come from the schematics with junction areas and estimated wire loads, with the bandgap core
simulated from its extracted layout. Each names the bench and corner that made it.

Typical values are from the top bench at tt in the same run; the README holds the worst corner of each row.

| quantity | typical (tt) | unit |
|---|---|---|
| LED current, trimmed, during the pulse | 19.90 | mA |
| VOUT at 0 mA / 20 mA (mean) | 4.813 / 4.742 | V |
| VOUT droop on the 20 mA pulse | 89 | mV |
| LED current rise, 10 to 90 % | 0.11 | us |
| enable to VOUT in band | 54 | us |
| VDD current, pump running, LED off | 0.72 | mA |
| efficiency at 20 mA | 69.5 | % |
| loop phase margin, 0 / 20 mA (.ac) | 76.8 / 65.6 | deg |
| VREF, trimmed (code 8) | 1.2228 | V |

![Whole macro at typical](plots/top_tt.png)

The plot is the top bench at tt (`make main`): VDD ramps in 10 us, EN rises at 12 us, the LED pulse runs from 120 to
180 us, and the bottom panel shows five pump periods of CFP in RUN.
