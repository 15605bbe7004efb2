# Held levels

The whole macro on the schematic, trimmed at 27 C, runs a 1 ms LED pulse at 20 mA (4.0 V LED) and then holds
0 mA for 1 ms. VOUT is averaged over the last 10 us of each, and its drift is the change of the one-period
average over the last 100 us. VOUT must end inside 4.6075 to 4.8925 V. Made by `make hold`.

| corner | VOUT, end of pulse (V) | drift (mV) | VOUT, end of hold (V) | drift (mV) | verdict |
|---|---|---|---|---|---|
| fast_hot | 4.7474 | +0.15 | 4.7500 | +0.01 | pass |
| slow_cold | 4.7464 | +0.21 | 4.7500 | +0.03 | pass |
