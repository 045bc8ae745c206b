# Crossings

The ac and dc benches were run once at the six crossings of the plan by `make crossings` (`python -m busora.crossings`), outside CI. The netlist is the one that signoff extracted with resistance and capacitance from the minimised core, whose layout was built from the sources of commit 850e1bc. Each crossing uses the tt corner's parameters (1.3 V input common mode, 50 ohm sources, 30 fF loads, 20 uA reference) and the boost levels of the ac bench.

| Crossing | Process | vdd | Temperature | R and C | Top peaking | Bottom peaking | Smallest step | Bandwidth | Supply current | Output common mode | Source node |
|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold | ss | 1.62 V | -40 °C | nominal | 9.65 dB | 0.29 dB | 0.092 dB | 5.02 GHz | 2.12 mA | 1.259 V | 0.331 V |
| fast_hot_low | ff | 1.62 V | 125 °C | nominal | 9.06 dB | 0.42 dB | 0.291 dB | 4.91 GHz | 2.09 mA | 1.234 V | 0.417 V |
| slow_low_passives | ss | 1.62 V | 125 °C | low | 7.67 dB | 0.42 dB | 0.246 dB | 5.40 GHz | 2.13 mA | 1.285 V | 0.369 V |
| fast_high_passives | ff | 1.98 V | -40 °C | high | 10.86 dB | -0.03 dB | 0.165 dB | 4.65 GHz | 2.08 mA | 1.576 V | 0.378 V |
| skewed_sf | sf | 1.8 V | 27 °C | nominal | 9.33 dB | 0.17 dB | 0.338 dB | 5.10 GHz | 2.08 mA | 1.435 V | 0.403 V |
| skewed_fs | fs | 1.8 V | 27 °C | nominal | 9.31 dB | 0.18 dB | 0.314 dB | 4.90 GHz | 2.11 mA | 1.431 V | 0.344 V |

Every binding row is met at every crossing. The smallest step is again from code 14 to code 15 at slow_cold, where MD's threshold rises in the cold and the stand-in level of code 14 (1.0 V on MD's gate) gives little less boost than code 15 (0 V). On the grid-sized core of commit 3f4dc17 that step was 0.045 dB, under the 0.05 dB row. The minimised core has a wider MD (27.64 um against 12 um), which still conducts at 1.0 V in the cold, and the step is 0.092 dB. The sizing holds a 0.08 dB step budget at ff_cold, which is also at -40 °C.

The output common mode lies between 1.234 V and 1.576 V at the crossings. The three crossings at 1.8 V or 1.98 V are over the 1.4 V stretch row, as ff_cold is in the signoff run.
