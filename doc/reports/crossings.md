# Crossings

The ac, dc and dac benches were run once at the six crossings of the plan and at the three corners by `make crossings` (`python -m busora.crossings --corners`), outside CI, with the DAC driving MD's gate through the code pins. The netlist is the one that signoff extracted with resistance and capacitance in the `.ci/run` of commit 61dc6b0, which ended `SIGNOFF OPEN ctle (not signed off): 7 passed; open: spec; not applicable: goals` (`doc/reports/ctle_with_dac.md`). Each crossing uses the tt corner's parameters (1.3 V input common mode, 50 ohm sources, 30 fF loads, 20 uA reference), and each corner its own. Every deck takes the kit's `spinit` settings (`ngbehavior=hsa`), as signoff's do, and the corners' figures match signoff's.

| Condition | Process | vdd | Temperature | R and C | Top peaking | Bottom peaking | Smallest step | Bandwidth | Supply current | Output common mode | Source node | Gain at 1 GHz, code 15 | DAC step_min_lsb |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold | ss | 1.62 V | -40 °C | nominal | 11.02 dB | 0.96 dB | 0.261 dB | 8.89 GHz | 1.47 mA | 1.481 V | 0.335 V | 2.33 dB | 0.133 |
| fast_hot_low | ff | 1.62 V | 125 °C | nominal | 10.06 dB | 1.48 dB | 0.251 dB | 8.78 GHz | 1.41 mA | 1.476 V | 0.407 V | 0.99 dB | 0.140 |
| slow_low_passives | ss | 1.62 V | 125 °C | low | 8.83 dB | 1.39 dB | 0.295 dB | 9.94 GHz | 1.44 mA | 1.495 V | 0.369 V | -0.86 dB | 0.139 |
| fast_high_passives | ff | 1.98 V | -40 °C | high | 12.24 dB | 0.60 dB | 0.298 dB | 8.07 GHz | 1.44 mA | 1.826 V | 0.377 V | 4.00 dB | 0.154 |
| skewed_sf | sf | 1.8 V | 27 °C | nominal | 10.49 dB | 0.85 dB | 0.428 dB | 9.08 GHz | 1.44 mA | 1.661 V | 0.403 V | 1.58 dB | 0.151 |
| skewed_fs | fs | 1.8 V | 27 °C | nominal | 10.48 dB | 0.88 dB | 0.317 dB | 8.77 GHz | 1.45 mA | 1.660 V | 0.339 V | 1.58 dB | 0.143 |
| tt | tt | 1.8 V | 27 °C | nominal | 10.49 dB | 0.87 dB | 0.369 dB | 8.93 GHz | 1.44 mA | 1.660 V | 0.371 V | 1.59 dB | 0.147 |
| ss_hot | ss | 1.62 V | 125 °C | high | 10.47 dB | 1.65 dB | 0.355 dB | 7.82 GHz | 1.43 mA | 1.455 V | 0.369 V | 1.64 dB | 0.141 |
| ff_cold | ff | 1.98 V | -40 °C | low | 10.35 dB | 0.44 dB | 0.241 dB | 10.03 GHz | 1.45 mA | 1.862 V | 0.378 V | 1.41 dB | 0.153 |

Every peaking step holds the DAC plan's 0.1 dB budget at every condition. The smallest is 0.241 dB at ff_cold, and the DAC's own smallest step is 0.133 LSB at slow_cold. The top code is at least 8.83 dB (slow_low_passives), over both the 6 dB row and the DAC plan's 6.5 dB, and at most 12.24 dB (fast_high_passives). The bottom code is at most 1.65 dB (ss_hot), under the 2 dB row, and over the DAC plan's 1.5 dB at ss_hot, because the sizing holds that budget on the schematic and extraction adds to it.

The source node is lowest at slow_cold (0.335 V). The output common mode lies between 1.455 V (ss_hot) and 1.862 V (ff_cold), over the 1.4 V stretch row at every condition, and the gain at 1 GHz of code 15 is least at slow_low_passives (-0.86 dB), under the 0 dB stretch row.
