# Crossings

The ac and dc benches were run once at the six crossings of the plan by `make crossings` (`python -m busora.crossings`), outside CI, on the netlist that signoff extracted with resistance and capacitance from the layout of commit 0255bdf. Each crossing uses the tt corner's parameters (1.3 V input common mode, 50 ohm sources, 30 fF loads, 20 uA reference) and the boost levels of the ac bench.

| Crossing | Process | vdd | Temperature | R and C | Top peaking | Bottom peaking | Smallest step | Bandwidth | Supply current | Output common mode | Source node |
|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold | ss | 1.62 V | -40 °C | nominal | 9.27 dB | 0.70 dB | 0.045 dB | 4.57 GHz | 1.93 mA | 1.057 V | 0.328 V |
| fast_hot_low | ff | 1.62 V | 125 °C | nominal | 8.66 dB | 1.00 dB | 0.331 dB | 4.36 GHz | 1.95 mA | 1.000 V | 0.409 V |
| slow_low_passives | ss | 1.62 V | 125 °C | low | 7.49 dB | 0.94 dB | 0.273 dB | 4.78 GHz | 1.96 mA | 1.091 V | 0.348 V |
| fast_high_passives | ff | 1.98 V | -40 °C | high | 10.17 dB | 0.03 dB | 0.093 dB | 4.20 GHz | 1.92 mA | 1.341 V | 0.382 V |
| skewed_sf | sf | 1.8 V | 27 °C | nominal | 8.99 dB | 0.44 dB | 0.206 dB | 4.57 GHz | 1.94 mA | 1.218 V | 0.402 V |
| skewed_fs | fs | 1.8 V | 27 °C | nominal | 9.08 dB | 0.50 dB | 0.188 dB | 4.37 GHz | 1.94 mA | 1.216 V | 0.334 V |

Every binding row is met at every crossing except the peaking step at slow_cold. There the smallest step, from code 14 to code 15, is 0.045 dB against the 0.05 dB row. At -40 °C the stand-in level of code 14 (1.0 V on MD's gate) gives almost the same boost as code 15 (0 V), because MD's threshold rises in the cold. fast_high_passives, also at -40 °C, shows the same step at 0.093 dB. The stand-in levels are fixed voltages, and the boost DAC is to set these levels from replicas of MD, which track the threshold. The miss is listed in `signoff/pending` as `busora:crossings:slow_cold` until then.

The output common mode lies between 1.000 V (fast_hot_low, on the 1.0 V stretch row) and 1.341 V at the crossings.
