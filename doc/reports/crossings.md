# Crossings

The ac and dc benches were run once at the six crossings of the plan by `make crossings` (`python -m busora.crossings`), outside CI. The netlist is the one that signoff extracted with resistance and capacitance from the resized core built from the sources of commit f7f90ca. Each crossing uses the tt corner's parameters (1.3 V input common mode, 50 ohm sources, 30 fF loads, 20 uA reference) and the boost levels of the ac bench.

| Crossing | Process | vdd | Temperature | R and C | Top peaking | Bottom peaking | Smallest step | Bandwidth | Supply current | Output common mode | Source node | Gain at 1 GHz, code 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold | ss | 1.62 V | -40 °C | nominal | 9.23 dB | 0.58 dB | 0.093 dB | 6.81 GHz | 1.57 mA | 1.466 V | 0.327 V | 2.45 dB |
| fast_hot_low | ff | 1.62 V | 125 °C | nominal | 8.34 dB | 0.76 dB | 0.276 dB | 6.75 GHz | 1.56 mA | 1.453 V | 0.410 V | 1.20 dB |
| slow_low_passives | ss | 1.62 V | 125 °C | low | 7.13 dB | 0.72 dB | 0.234 dB | 7.42 GHz | 1.57 mA | 1.477 V | 0.362 V | -0.76 dB |
| fast_high_passives | ff | 1.98 V | -40 °C | high | 10.26 dB | 0.19 dB | 0.148 dB | 6.32 GHz | 1.55 mA | 1.806 V | 0.374 V | 3.89 dB |
| skewed_sf | sf | 1.8 V | 27 °C | nominal | 8.74 dB | 0.41 dB | 0.333 dB | 6.92 GHz | 1.56 mA | 1.642 V | 0.396 V | 1.73 dB |
| skewed_fs | fs | 1.8 V | 27 °C | nominal | 8.74 dB | 0.45 dB | 0.292 dB | 6.74 GHz | 1.57 mA | 1.642 V | 0.338 V | 1.71 dB |

Every binding row is met at every crossing. The top-code peaking is lowest at slow_low_passives (7.13 dB against the 6 dB row), where hot slow devices meet low-value passives. The smallest step is again from code 14 to code 15 at slow_cold (0.093 dB against the 0.05 dB row), where MD's threshold rises in the cold and the stand-in level of code 14 (1.0 V on MD's gate) gives little less boost than code 15 (0 V).

Two stretch rows are missed at crossings. The output common mode lies between 1.453 V and 1.806 V, over the 1.4 V row at every crossing. The gain at 1 GHz of code 15 is -0.76 dB at slow_low_passives, under the 0 dB row, because the resized core's loads are short and wide (5.73 x 5.77 um units) and its DC gain is low.
