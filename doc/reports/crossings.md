# Crossings

The ac and dc benches were run once at the six crossings of the plan by `make crossings` (`python -m busora.crossings`), outside CI. The netlist is the one that signoff extracted with resistance and capacitance from the minimised core built from the sources of commit 36dc730. Each crossing uses the tt corner's parameters (1.3 V input common mode, 50 ohm sources, 30 fF loads, 20 uA reference) and the boost levels of the ac bench.

| Crossing | Process | vdd | Temperature | R and C | Top peaking | Bottom peaking | Smallest step | Bandwidth | Supply current | Output common mode | Source node |
|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold | ss | 1.62 V | -40 °C | nominal | 8.26 dB | 0.72 dB | 0.093 dB | 6.48 GHz | 1.86 mA | 1.313 V | 0.306 V |
| fast_hot_low | ff | 1.62 V | 125 °C | nominal | 7.39 dB | 0.97 dB | 0.235 dB | 6.31 GHz | 1.73 mA | 1.311 V | 0.386 V |
| slow_low_passives | ss | 1.62 V | 125 °C | low | 6.22 dB | 0.81 dB | 0.196 dB | 7.05 GHz | 1.74 mA | 1.354 V | 0.331 V |
| fast_high_passives | ff | 1.98 V | -40 °C | high | 9.24 dB | 0.27 dB | 0.214 dB | 5.96 GHz | 1.81 mA | 1.638 V | 0.352 V |
| skewed_sf | sf | 1.8 V | 27 °C | nominal | 7.77 dB | 0.51 dB | 0.277 dB | 6.60 GHz | 1.77 mA | 1.499 V | 0.373 V |
| skewed_fs | fs | 1.8 V | 27 °C | nominal | 7.75 dB | 0.55 dB | 0.293 dB | 6.33 GHz | 1.79 mA | 1.495 V | 0.311 V |

Every binding row is met at every crossing. The top-code peaking is lowest at slow_low_passives (6.22 dB against the 6 dB row), where hot slow devices meet low-value passives. The sizing holds its top-code budget at the three signoff corners only, so this crossing has the least margin. The smallest step is from code 14 to code 15 at slow_cold, where MD's threshold rises in the cold and the stand-in level of code 14 (1.0 V on MD's gate) gives little less boost than code 15 (0 V). On the grid-sized core of commit 3f4dc17 that step was 0.045 dB, under the 0.05 dB row. On the minimised core it is 0.093 dB, because the sizing now holds a 0.08 dB step budget at ff_cold, which is also at -40 °C.

The output common mode lies between 1.311 V and 1.638 V at the crossings. The three crossings at 1.8 V or 1.98 V are over the 1.4 V stretch row, as tt and ff_cold are in the signoff run.
