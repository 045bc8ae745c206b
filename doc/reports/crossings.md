# Crossings

The ac, dc and dac benches were run once at the six crossings of the plan and at the three corners by `make crossings` (`python -m busora.crossings --corners`), outside CI, with the DAC driving MD's gate through the code pins. The netlist is the one that signoff extracted with resistance and capacitance in the `.ci/run` of commit 0ea67f1 (`doc/reports/ctle_with_dac.md`). Each crossing uses the tt corner's parameters (1.3 V input common mode, 50 ohm sources, 30 fF loads, 20 uA reference), and each corner its own.

Note that Busora's own decks run under ngspice's default compatibility mode, where signoff and the kit's `spinit` set `ngbehavior=hsa`. At tt the two give the same figures, but at ss_hot and ff_cold they do not. The bottom code at ss_hot reads 2.00 dB here and 1.869 dB in signoff, and the same deck run with the kit's settings gives 1.869 dB. This is listed as `busora:miss:own_decks_without_kit_behaviour`, and the crossings' figures below carry that error.

| Condition | Process | vdd | Temperature | R and C | Top peaking | Bottom peaking | Smallest step | Bandwidth | Supply current | Output common mode | Source node | Gain at 1 GHz, code 15 | DAC step_min_lsb |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold | ss | 1.62 V | -40 °C | nominal | 8.29 dB | 1.12 dB | 0.158 dB | 7.86 GHz | 1.32 mA | 1.494 V | 0.360 V | 2.56 dB | 0.134 |
| fast_hot_low | ff | 1.62 V | 125 °C | nominal | 7.50 dB | 1.48 dB | 0.232 dB | 7.82 GHz | 1.31 mA | 1.484 V | 0.447 V | 1.29 dB | 0.139 |
| slow_low_passives | ss | 1.62 V | 125 °C | low | 6.36 dB | 1.54 dB | 0.166 dB | 8.75 GHz | 1.32 mA | 1.503 V | 0.396 V | -0.61 dB | 0.140 |
| fast_high_passives | ff | 1.98 V | -40 °C | high | 9.22 dB | 0.82 dB | 0.174 dB | 7.25 GHz | 1.31 mA | 1.837 V | 0.404 V | 3.92 dB | 0.155 |
| skewed_sf | sf | 1.8 V | 27 °C | nominal | 7.81 dB | 1.00 dB | 0.302 dB | 8.08 GHz | 1.32 mA | 1.671 V | 0.430 V | 1.80 dB | 0.152 |
| skewed_fs | fs | 1.8 V | 27 °C | nominal | 7.82 dB | 1.05 dB | 0.252 dB | 7.77 GHz | 1.32 mA | 1.671 V | 0.369 V | 1.78 dB | 0.144 |
| tt | tt | 1.8 V | 27 °C | nominal | 7.82 dB | 1.03 dB | 0.276 dB | 7.92 GHz | 1.32 mA | 1.671 V | 0.400 V | 1.79 dB | 0.148 |
| ss_hot | ss | 1.62 V | 125 °C | high | 8.02 dB | 2.00 dB | 0.202 dB | 6.89 GHz | 1.32 mA | 1.466 V | 0.395 V | 2.11 dB | 0.142 |
| ff_cold | ff | 1.98 V | -40 °C | low | 7.25 dB | 0.57 dB | 0.128 dB | 8.99 GHz | 1.32 mA | 1.872 V | 0.405 V | 1.03 dB | 0.154 |

Every peaking step holds the DAC plan's 0.1 dB budget at every condition. The smallest is 0.128 dB at ff_cold, and the DAC's own smallest step is 0.134 LSB at slow_cold.

The bottom code at ss_hot is 2.002 dB, 0.002 dB over the 2 dB row, under the default mode alone. It is listed as `busora:crossings:ss_hot_peaking_bottom`. The top code is lowest at slow_low_passives (6.36 dB), over the 6 dB row but under the DAC plan's 6.5 dB, and the DAC study sees 5.93 dB there on the schematic (`busora:miss:study_budgets_on_the_resized_core`). The DAC plan's 1.5 dB budget for the bottom code is missed at ss_hot (1.869 dB in signoff) and, by 0.04 dB, at slow_low_passives. The output common mode lies between 1.466 V and 1.872 V, over the 1.4 V stretch row at every condition, and the gain at 1 GHz of code 15 is -0.61 dB at slow_low_passives, under the 0 dB stretch row.
