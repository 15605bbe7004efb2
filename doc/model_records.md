# Records on the behavioural model

The behavioural model of opal-pump (`opal_pump/model.py`) gives the mean VOUT from the loop and the
current-mode pump, the pump's output impedance, the ripple and the trim residue. These records run it where a
transistor run would be too long for CI. Its parameters at each corner come from the block runs of the model
bench, which simulate the schematics with the bandgap core from its extracted layout. The dynamic model adds
the error amplifier's transconductance, slew currents and type II network, and the LED feed-forward current,
from two block decks of its own at the same corner. The yields, droops, ripple and pulse
trains below come from the model. The fitted spreads, the block parameters and the transistor columns come
from the schematics, with the bandgap core from its extracted layout, and say so.

The record is written by `make model-records`, which ran these commands, two simulations at a time, and then
`python3 -m opal_pump.model_records build/records doc/model_records.md`. The simulations took 18 minutes of wall time.

    signoff sim signoff/opal_pump.toml model --corner tt,slow_cold,slow_hot,fast_hot -j 2 --out build/records/model
    signoff sim signoff/opal_pump.toml trim --corner tt,slow_cold,slow_hot,fast_hot --samples 20 -j 2 --out build/records/model_trim
    signoff sim benches/model_records.toml dyn_ea dyn_ff --corner tt,slow_cold,slow_hot,fast_hot -j 2 --out build/records/model_blocks

## Model against the transistors

The model bench compares the model's mean VOUT at 20 mA with a trimmed run of the macro held in RUN, 40 us
from the model's operating point, on the schematics (extracted bandgap core) at the same corner. The
specification allows 25 mV.

| corner | model (V) | transistors, schematic (V) | gap (mV) | status |
|---|---|---|---|---|
| tt | 4.7517 | 4.7535 | 1.77 | met |
| slow_cold | 4.7471 | 4.7497 | 2.59 | met |
| slow_hot | 4.7414 | 4.7434 | 2.02 | met |
| fast_hot | 4.7480 | 4.7493 | 1.32 | met |

## Trim yield

The trim bench (`signoff sim signoff/opal_pump.toml trim --samples 20`) ran at each corner over its 20 fixed
mismatch seeds, on the schematics with the extracted bandgap core. Each seed gives its trim codes, VREF at
mid code and after trim at 27 C, its LED current after trim at 27 C, and its LED current after trim at
the corner's four VOUT and LED forward-drop extremes. The TRIM_REF step is the mean over the seeds that
left mid code of the VREF change a code. The TRIM_LED ratio comes from the tt seeds that left mid code,
whose current at mid codes the bench reads at 27 C, and brings every seed's current after trim back to
mid codes. A bivariate normal fitted to VREF and the LED current at mid codes of the 20 seeds gives
10000 model parts at each corner (seed 1), which read linear TRIM_REF and geometric TRIM_LED
ladders, and `trim.trim` picks their codes exactly as in production. A part whose best code lies at an
end of a range fails every test after trim.

VOUT at 27 C is VREF through the design divider (4.75 / 1.222). At the corner it is the model's mean VOUT at
0 and 20 mA with the corner's parameters, with the part's VREF moved by the nominal part's change from 27 C
to the corner (the model bench's VREF over the nominal trim run's). The LED current at the corner is the
part's current at 27 C times the four ratios of a seed drawn at random, and the worst of the four is judged.
The limits are the specification's: VOUT within 4.75 V +/-3 %, the LED current within 20 mA +/-5 %, and
+/-3 % as the stretch. The seeds' spreads below come from the schematics (extracted bandgap core).

| corner | seeds | VREF, mid code (V) | sigma (mV) | LED current, mid codes (mA) | sigma (mA) | correlation | TRIM_REF step, seeds (mV) | widest TRIM_REF step, model bench (mV) | TRIM_LED step (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 20 | 1.2224 | 6.92 | 19.94 | 0.363 | +0.87 | 7.34 | 7.31 | 3.50 |
| slow_cold | 20 | 1.2226 | 6.86 | 17.17 | 0.301 | +0.89 | 7.33 | 7.29 | 3.50 |
| slow_hot | 20 | 1.2226 | 6.86 | 17.17 | 0.301 | +0.89 | 7.33 | 7.29 | 3.50 |
| fast_hot | 20 | 1.2226 | 7.00 | 23.76 | 0.458 | +0.83 | 7.37 | 7.35 | 3.50 |

Yield over the model parts, in percent:

| corner | stage | VOUT +/-3 % | LED +/-5 % | LED +/-3 % (stretch) | VOUT and LED +/-5 % |
|---|---|---|---|---|---|
| tt | before trim, 27 C | 100.00 | 99.28 | 89.93 | 99.28 |
| tt | after trim, 27 C | 100.00 | 100.00 | 100.00 | 100.00 |
| tt | before trim, corner | 100.00 | 99.28 | 89.93 | 99.28 |
| tt | after trim, corner | 100.00 | 100.00 | 100.00 | 100.00 |
| slow_cold | before trim, 27 C | 100.00 | 0.00 | 0.00 | 0.00 |
| slow_cold | after trim, 27 C | 99.99 | 99.99 | 99.99 | 99.99 |
| slow_cold | before trim, corner | 100.00 | 0.00 | 0.00 | 0.00 |
| slow_cold | after trim, corner | 99.99 | 99.99 | 99.99 | 99.99 |
| slow_hot | before trim, 27 C | 100.00 | 0.00 | 0.00 | 0.00 |
| slow_hot | after trim, 27 C | 99.99 | 99.99 | 99.99 | 99.99 |
| slow_hot | before trim, corner | 100.00 | 0.00 | 0.00 | 0.00 |
| slow_hot | after trim, corner | 99.99 | 99.99 | 99.99 | 99.99 |
| fast_hot | before trim, 27 C | 100.00 | 0.00 | 0.00 | 0.00 |
| fast_hot | after trim, 27 C | 100.00 | 100.00 | 100.00 | 100.00 |
| fast_hot | before trim, corner | 100.00 | 0.00 | 0.00 | 0.00 |
| fast_hot | after trim, corner | 100.00 | 100.00 | 100.00 | 100.00 |

| corner | parts at a range end | worst LED error after trim at the corner (%) | VOUT after trim at the corner (V) |
|---|---|---|---|
| tt | 0 | 1.72 | 4.7343 to 4.7674 |
| slow_cold | 1 | 2.84 | 4.7287 to 4.7617 |
| slow_hot | 1 | 2.66 | 4.7231 to 4.7572 |
| fast_hot | 0 | 2.89 | 4.7296 to 4.7671 |

The slow_cold and slow_hot seeds are the same ss parts, so they agree at 27 C and part only at the corner.

The TRIM_LED ratio from the tt seeds is 1.0350 a code, against 1.035 in the trim's design numbers.

The fit leaves out what the trim bench does not print: the mismatch of the divider and the error
amplifier's offset (VOUT at 27 C uses the design divider and no offset), and any link between a part's
spread and its change to the corner. Twenty seeds fix a sigma to about +/-16 %.

## Droop and ripple over the supply

The dynamic model (`opal_pump/dynamics.py`) averages the loop over a pump period. VOUT sits on C_OUT and
its ESR and is fed by the pump's mean current, N x D x ICTRL, where ICTRL is gm_vi x (VEA - vea_zero) with
the feed-forward on. The V-I converter cannot subtract, so with LED_ON low ICTRL is the converter's share
alone, gm_vi x (VEA - vea_zero) less the feed-forward current, and never below zero. The pump's output
impedance caps the current at (2 VDD - VOUT) / R_out. The error amplifier is a transconductance with the
model bench's DC gain and offset, clipped at its slew currents, driving RZ and CZ in series and CP at VEA.
CZ is held no lower than the converter's zero, as the amplifier's floor holds it in RUN. The LED current
and the feed-forward step with LED_ON. Heun's method runs at a fixed 20 ns step from the settled 0 mA
state.

The amplifier's figures come from `benches/dyn_ea.sp` (bench dyn_ea of benches/model_records.toml), which
holds VEA with a source and reads its current: the slew currents with VOUT at 4.0 and 5.5 V, the
transconductance at 10 Hz, and RZ, CZ and CP from the admittance at VEA at 0.1 Hz, 2 kHz and 20 MHz. CP
includes the V-I converter's input. `benches/dyn_ff.sp` (bench dyn_ff) holds MT in phase 2 and reads
ICTRL with LED_ON low and high, with VEA at 1.0 V. The remaining parameters are the model bench's. The
block figures below come from the schematics (the bandgap core of dyn_ea from its extracted layout).

| corner | gm_ea (uA/V) | slew, source / sink (uA) | RZ (Mohm) | CZ (pF) | CP (pF) | DC gain, deck / model bench | feed-forward ICTRL (uA) | feed-forward share of 20 mA (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 17.95 | 2.30 / 2.28 | 1.200 | 66.5 | 0.59 | 372 / 344 | 123.5 | 51 |
| slow_cold | 15.82 | 1.78 / 1.77 | 1.323 | 74.3 | 0.66 | 370 / 365 | 110.4 | 40 |
| slow_hot | 16.15 | 2.20 / 2.21 | 1.396 | 74.3 | 0.64 | 361 / 337 | 100.6 | 35 |
| fast_hot | 20.39 | 2.93 / 2.94 | 1.069 | 59.1 | 0.53 | 361 / 204 | 139.1 | 64 |

Each run holds 0 mA for 40 us and then a 60 us LED pulse at 20 mA. VOUT before the pulse is its mean over the 20 us ahead of LED_ON, and the droop is that less the lowest
VOUT during the pulse. The model's other parameters were measured at the corner's own supply, so across
the supply only the pump's limit moves. The ripple is the model's `ripple_pp` at 20 mA, which does not
depend on VDD, and the headroom is the pump's limit over the regulated VOUT at 20 mA.

| corner | VDD (V) | VOUT before (V) | lowest VOUT (V) | droop (mV) | ripple, peak to peak (mV) | headroom at 20 mA (V) |
|---|---|---|---|---|---|---|
| tt | 3.0 | 4.7539 | 4.7161 | 37.8 | 25.5 | 0.93 |
| tt | 3.3 | 4.7539 | 4.7161 | 37.8 | 25.5 | 1.53 |
| tt | 3.6 | 4.7539 | 4.7161 | 37.8 | 25.5 | 2.13 |
| slow_cold | 3.0 | 4.7498 | 4.6988 | 51.0 | 25.9 | 0.93 |
| slow_cold | 3.3 | 4.7498 | 4.6988 | 51.0 | 25.9 | 1.53 |
| slow_cold | 3.6 | 4.7498 | 4.6988 | 51.0 | 25.9 | 2.13 |
| slow_hot | 3.0 | 4.7450 | 4.6863 | 58.7 | 26.1 | 0.86 |
| slow_hot | 3.3 | 4.7450 | 4.6863 | 58.7 | 26.1 | 1.46 |
| slow_hot | 3.6 | 4.7450 | 4.6863 | 58.7 | 26.1 | 2.06 |
| fast_hot | 3.0 | 4.7511 | 4.7197 | 31.4 | 25.3 | 0.93 |
| fast_hot | 3.3 | 4.7511 | 4.7197 | 31.4 | 25.3 | 1.53 |
| fast_hot | 3.6 | 4.7511 | 4.7197 | 31.4 | 25.3 | 2.13 |

The top bench's droop (`signoff run`, bench top) takes the lowest raw sample, so it also holds about half
the ripple, which the averaged model leaves out. The comparable model figure adds half the model's ripple.
The transistor figures are the top bench's as the README's and datasheet's Results give them: typical
from the datasheet and the worst corner from the README. No other corner's droop is published there.

| corner | model droop (mV) | model droop with half the ripple (mV) | transistors, top bench, schematic (mV) | transistors less model (mV) |
|---|---|---|---|---|
| tt | 37.8 | 50.6 | 89 | +38.4 |
| fast_hot | 31.4 | 44.0 | 116 | +72.0 |

At tt the transistors settle at 4.813 V at 0 mA and 4.742 V at 20 mA (datasheet), so the top bench's
droop holds a move of 71 mV between the two levels and a dip of 18 mV below the 20 mA level. The
model's mean VOUT moves 4.6 mV between the same loads (4.756 and 4.752 V), since nothing in it lifts
VOUT at light load, and it dips 36 mV below its 20 mA level (48 mV with half the ripple). So the model
misses the light-load level and overstates the dip. It has not been tuned to the transistor figures.

## LED pulse train

A train of 100 LED pulses of 60 us at 20 mA, one every 1 ms, runs on the dynamic model at each corner's
parameters, from the settled 0 mA state. We chose 1 ms because it is the shortest period of a heart-rate
sensor sampling at up to 1 kHz, so it leaves the loop the least time to recover between pulses. A second
train every 150 us, faster than a heart-rate sensor needs, shows how the pulses interact once the
loop has no time to settle. The droop and the VOUT before each pulse are measured as in the single pulse.

| corner | period | droop, first pulse (mV) | droop, last pulse (mV) | droop, range (mV) | VOUT before the first (V) | VOUT before the last (V) | VOUT before, last less first (mV) | droop, last less first (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 1 ms | 37.84 | 37.84 | 37.84 to 37.84 | 4.7539 | 4.7539 | +0.000 | +0.000 |
| tt | 150 us | 37.84 | 39.31 | 37.84 to 39.31 | 4.7539 | 4.7624 | +8.472 | +1.468 |
| slow_cold | 1 ms | 51.03 | 51.03 | 51.03 to 51.03 | 4.7498 | 4.7498 | +0.001 | +0.000 |
| slow_cold | 150 us | 51.03 | 52.84 | 51.03 to 52.84 | 4.7498 | 4.7624 | +12.615 | +1.813 |
| slow_hot | 1 ms | 58.75 | 58.75 | 58.75 to 58.75 | 4.7450 | 4.7450 | +0.003 | +0.000 |
| slow_hot | 150 us | 58.75 | 60.85 | 58.75 to 60.85 | 4.7450 | 4.7600 | +14.941 | +2.102 |
| fast_hot | 1 ms | 31.38 | 31.38 | 31.38 to 31.38 | 4.7511 | 4.7511 | +0.000 | +0.000 |
| fast_hot | 150 us | 31.38 | 32.80 | 31.38 to 32.80 | 4.7511 | 4.7571 | +5.947 | +1.417 |

Every 1 ms, VOUT before the last pulse lies 0.003 mV at most from where the first pulse found it, and the last droop differs from the first by 0.000 mV at most (0.001 mV over the whole train). From pulse 1 on, VOUT ahead of every pulse stays within 0.1 mV of its level before the last.

Every 150 us, VOUT before the last pulse lies 14.941 mV at most from where the first pulse found it, and the last droop differs from the first by 2.102 mV at most (2.102 mV over the whole train). From pulse 5 on, VOUT ahead of every pulse stays within 0.1 mV of its level before the last.

![LED pulse train on the model](plots/model_pulse_train.png)

The plot is the model at tt (`make model-records`): VOUT around the first and the last pulse of the 1 ms train, then the droop and the VOUT ahead of each pulse at every corner, solid every 1 ms and dashed every 150 us.

## Failures

Every run and every figure of this record was made.
