# Crossings

The ac and dc benches were run once at the six crossings of the plan by `make crossings` (`python -m busora.crossings`), outside CI, on the netlist that signoff extracted with resistance and capacitance from the layout of commit 3f4dc17. Each crossing uses the tt corner's parameters (1.3 V input common mode, 50 ohm sources, 30 fF loads, 20 uA reference) and the boost levels of the ac bench.

| Crossing | Process | vdd | Temperature | R and C | Top peaking | Bottom peaking | Smallest step | Bandwidth | Supply current | Output common mode | Source node |
|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold | ss | 1.62 V | -40 °C | nominal | 9.27 dB | 0.69 dB | 0.045 dB | 4.54 GHz | 1.94 mA | 1.056 V | 0.328 V |
| fast_hot_low | ff | 1.62 V | 125 °C | nominal | 8.67 dB | 1.00 dB | 0.331 dB | 4.33 GHz | 1.95 mA | 0.999 V | 0.409 V |
| slow_low_passives | ss | 1.62 V | 125 °C | low | 7.50 dB | 0.94 dB | 0.272 dB | 4.75 GHz | 1.96 mA | 1.090 V | 0.348 V |
| fast_high_passives | ff | 1.98 V | -40 °C | high | 10.18 dB | 0.03 dB | 0.093 dB | 4.17 GHz | 1.92 mA | 1.339 V | 0.382 V |
| skewed_sf | sf | 1.8 V | 27 °C | nominal | 8.99 dB | 0.43 dB | 0.207 dB | 4.53 GHz | 1.94 mA | 1.217 V | 0.401 V |
| skewed_fs | fs | 1.8 V | 27 °C | nominal | 9.08 dB | 0.49 dB | 0.189 dB | 4.33 GHz | 1.95 mA | 1.215 V | 0.334 V |

Every binding row is met at every crossing except the peaking step at slow_cold. There the smallest step, from code 14 to code 15, is 0.045 dB against the 0.05 dB row. At -40 °C the stand-in level of code 14 (1.0 V on MD's gate) gives almost the same boost as code 15 (0 V), because MD's threshold rises in the cold. fast_high_passives, also at -40 °C, shows the same step at 0.093 dB. The stand-in levels are fixed voltages, and the boost DAC is to set these levels from replicas of MD, which track the threshold. The miss is listed in `signoff/pending` as `busora:crossings:slow_cold` until then.

The output common mode lies between 0.999 V (fast_hot_low, 0.7 mV under the 1.0 V stretch row) and 1.339 V at the crossings.
