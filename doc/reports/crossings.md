# Crossings

The ac, dc and dac benches were run once at the six crossings of the plan and at the three corners by `make crossings` (`python -m busora.crossings --corners`), outside CI, with the DAC driving MD's gate through the code pins. The netlist is the one that signoff extracted with resistance and capacitance from the build of commit 25a7627 (`doc/reports/ctle_with_dac.md`). Each crossing uses the tt corner's parameters (1.3 V input common mode, 50 ohm sources, 30 fF loads, 20 uA reference), and each corner its own. The corners here run under the crossings' deck header, so they differ slightly from signoff's figures (1.76 dB against 1.63 dB for the bottom code at ss_hot).

| Condition | Process | vdd | Temperature | R and C | Top peaking | Bottom peaking | Smallest step | Bandwidth | Supply current | Output common mode | Source node | Gain at 1 GHz, code 15 | DAC step_min_lsb |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold | ss | 1.62 V | -40 °C | nominal | 8.79 dB | 0.73 dB | 0.146 dB | 7.02 GHz | 1.30 mA | 1.499 V | 0.379 V | 1.97 dB | 0.133 |
| fast_hot_low | ff | 1.62 V | 125 °C | nominal | 8.04 dB | 1.13 dB | 0.162 dB | 7.00 GHz | 1.27 mA | 1.493 V | 0.477 V | 0.87 dB | 0.137 |
| slow_low_passives | ss | 1.62 V | 125 °C | low | 6.76 dB | 1.26 dB | 0.163 dB | 7.74 GHz | 1.28 mA | 1.510 V | 0.430 V | -1.03 dB | 0.136 |
| fast_high_passives | ff | 1.98 V | -40 °C | high | 9.95 dB | 0.37 dB | 0.213 dB | 6.52 GHz | 1.29 mA | 1.844 V | 0.425 V | 3.47 dB | 0.154 |
| skewed_sf | sf | 1.8 V | 27 °C | nominal | 8.37 dB | 0.60 dB | 0.386 dB | 7.21 GHz | 1.28 mA | 1.678 V | 0.455 V | 1.35 dB | 0.150 |
| skewed_fs | fs | 1.8 V | 27 °C | nominal | 8.43 dB | 0.66 dB | 0.337 dB | 6.93 GHz | 1.29 mA | 1.678 V | 0.395 V | 1.39 dB | 0.142 |
| tt | tt | 1.8 V | 27 °C | nominal | 8.40 dB | 0.63 dB | 0.361 dB | 7.07 GHz | 1.29 mA | 1.678 V | 0.425 V | 1.37 dB | 0.146 |
| ss_hot | ss | 1.62 V | 125 °C | high | 8.81 dB | 1.76 dB | 0.187 dB | 6.21 GHz | 1.27 mA | 1.475 V | 0.430 V | 1.99 dB | 0.139 |
| ff_cold | ff | 1.98 V | -40 °C | low | 7.51 dB | 0.24 dB | 0.137 dB | 7.96 GHz | 1.29 mA | 1.877 V | 0.425 V | 0.21 dB | 0.153 |

Every binding row is met at every condition, and every peaking step holds the DAC plan's 0.1 dB budget. The smallest step is 0.137 dB at ff_cold, and the DAC's own smallest step is 0.133 LSB at slow_cold. The top code is lowest at slow_low_passives (6.76 dB), over the 6 dB row and the plan's 6.5 dB, although the DAC study sees 6.03 dB there on the schematic.

The DAC plan's 1.5 dB budget for the bottom code is missed at ss_hot (1.76 dB here, 1.63 dB in signoff), under the 2 dB row. It is listed in `signoff/pending` as a miss. The output common mode lies between 1.475 V and 1.877 V, over the 1.4 V stretch row at every condition, and the gain at 1 GHz of code 15 is -1.03 dB at slow_low_passives, under the 0 dB stretch row.
