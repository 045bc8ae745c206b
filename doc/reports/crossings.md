# Crossings

The ac and dc benches were run once at the six crossings of the plan by `make crossings` (`python -m busora.crossings`), outside CI, on the netlist that signoff extracted from the layout of commit 853d0a4. Each crossing uses the tt corner's parameters (1.3 V input common mode, 50 ohm sources, 30 fF loads, 20 uA reference) and the boost levels of the ac bench.

| Crossing | Process | vdd | Temperature | R and C | Top peaking | Bottom peaking | Smallest step | Bandwidth | Supply current | Output common mode | Source node |
|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold | ss | 1.62 V | -40 °C | nominal | 9.07 dB | 0.33 dB | 0.033 dB | 6.06 GHz | 1.97 mA | 1.052 V | 0.336 V |
| fast_hot_low | ff | 1.62 V | 125 °C | nominal | 8.54 dB | 0.67 dB | 0.366 dB | 5.68 GHz | 1.98 mA | 0.997 V | 0.418 V |
| slow_low_passives | ss | 1.62 V | 125 °C | low | 7.27 dB | 0.62 dB | 0.298 dB | 6.14 GHz | 1.99 mA | 1.089 V | 0.356 V |
| fast_high_passives | ff | 1.98 V | -40 °C | high | 10.09 dB | -0.16 dB | 0.073 dB | 4.96 GHz | 1.96 mA | 1.334 V | 0.390 V |
| skewed_sf | sf | 1.8 V | 27 °C | nominal | 8.81 dB | 0.14 dB | 0.167 dB | 6.04 GHz | 1.97 mA | 1.214 V | 0.410 V |
| skewed_fs | fs | 1.8 V | 27 °C | nominal | 8.92 dB | 0.17 dB | 0.152 dB | 5.69 GHz | 1.98 mA | 1.212 V | 0.342 V |

Every binding row is met at every crossing except the peaking step at slow_cold. There the smallest step, from code 14 to code 15, is 0.033 dB against the 0.05 dB row. At -40 °C the stand-in level of code 14 (1.0 V on MD's gate) gives almost the same boost as code 15 (0 V), because MD's threshold rises in the cold. fast_high_passives, also at -40 °C, shows the same step at 0.073 dB. The stand-in levels are fixed voltages, and the boost DAC is to set these levels from replicas of MD, which track the threshold. The miss is listed in `signoff/pending` as `busora:crossings:slow_cold` until then.

The output common mode lies between 0.997 V (fast_hot_low, just under the 1.0 V stretch row) and 1.334 V at the crossings.
