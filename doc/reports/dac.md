# Boost DAC study

Busora sizes three 4-bit boost DAC versions against the same budgets on the sized core's schematic and picks the smallest that meets them all. The figures below come from one run of `python -m busora.study size build/ctle/sizing.json` on the build of commit 61dc6b0 (363 ngspice runs in all, one thread each). This page is written from that run's `build/dac/dac.json` by `python -m busora.study report build/dac/dac.json`.

The resistor string is chosen: it meets every budget with the least area, 667 um².

The current steering cannot be chosen: an output step alone falls to 0.48 of its nominal value, under 0.5.

## The string drawn in ctle

The string that `ctle` holds is graded by the core's sizing on the sized core, with the maps and grading above. It is drawn 54.41 um by 29.80 um (1622 um²) below the core, which alone is 55.61 um by 65.38 um (3636 um²). The whole cell is 55.63 um by 97.19 um (5406 um²). The figures below are the extracted netlists' in the signoff run of `.ci/run` on a clean clone of commit 61dc6b0, which ended `SIGNOFF OPEN ctle (not signed off): 7 passed; open: spec; not applicable: goals`.

| Figure | tt | ss_hot | ff_cold | least of 40 samples |
|---|---|---|---|---|
| step_min_lsb of the DAC in ctle (LSB) | 0.147 | 0.141 | 0.153 | 0.132 |
| step_min_lsb of dac_string alone (LSB) | 0.144 | 0.138 | 0.150 | 0.131 |
| smallest in-circuit peaking step (dB) | 0.369 | 0.355 | 0.241 |  |
| bottom-code peaking (dB) | 0.868 | 1.648 | 0.443 |  |
| top-code peaking (dB) | 10.493 | 10.474 | 10.348 |  |

## Versions

**Resistor string** (`dac_string`). A res_high_po string of graded lengths hangs from vdd down to an nfet diode at the bias diode's length and current density, so its taps move with vdd and with the threshold the way MD's gate levels need. The segments between taps are 0.69 um wide to match well, and the two long end segments 0.35 um. A binary tree of transmission gates, code0 at the leaves, selects vdd for code 0, taps 1 to 14 and vss for code 15.

**R-2R ladder** (`dac_r2r`). Four R-2R sections of equal res_high_po units take the inverted code bits between two levels vh and vl. Each level is the ibias node times a res_high_po divider's gain, held by an OTA that drives an nfet sink against a mirrored pfet source, so the ladder's code-dependent current cannot move it. Each loop is compensated by a cap_mim_m3_1 Miller capacitor in series with a res_high_po nulling resistor from the level to the sink's gate. An end-code decoder switches vdd onto the output at code 0 and vss at code 15.

**Current steering** (`dac_current`). An nfet copy of the bias diode takes the 20 uA reference from the ibias node into a pfet diode. Units of pfet_01v8 at the diode's own finger size, in binary groups of 1, 2, 4 and 8 beside always-on units, are switched by the code bits into a res_high_po over an nfet diode, which sets MD's gate. An end-code decoder switches vdd onto the output at code 0 and vss at code 15.

| Figure | resistor string | R-2R ladder | current steering |
|---|---|---|---|
| devices | 35 nfet, 34 pfet, 20 res_high_po pieces (72 um) | 37 nfet, 35 pfet, 92 res_high_po pieces (640 um) | 17 nfet, 83 pfet, 3 res_high_po pieces (17 um) |
| area | 667 um² | 3057 um² | 2775 um² |
| static current, most over codes and conditions | 23.9 uA | 68.0 uA | 49.1 uA |
| smallest in-circuit peaking step | 0.237 dB (slow_cold, code 14 to 15) | 0.148 dB (skewed_sf, code 13 to 14) | 0.143 dB (ff_cold, code 13 to 14) |
| the same on the peaking maps, at sizing | 0.250 dB | 0.148 dB | 0.144 dB |
| highest bottom-code peaking | 1.31 dB (ss_hot) | 1.31 dB (ss_hot) | 1.31 dB (ss_hot) |
| lowest top-code peaking | 8.70 dB (slow_low_passives) | 8.70 dB (slow_low_passives) | 8.70 dB (slow_low_passives) |
| least step alone over its tt value, corners | ff_cold 1.07, ss_hot 0.86, tt 1.00 | ff_cold 1.00, ss_hot 0.68, tt 1.00 | ff_cold 0.87, ss_hot 0.48, tt 1.00 |
| the same, least of 40 samples | 0.89 | 0.77 | 0.84 |
| step_min_lsb, corners | ff_cold 0.150, ss_hot 0.138, tt 0.145 | ff_cold 0.150, ss_hot 0.182, tt 0.162 | ff_cold 0.112, ss_hot 0.169, tt 0.141 |
| step_min_lsb, least of 40 samples | 0.129 | 0.125 | 0.119 |
| settling at ss_hot | 0 to 15: 4.5 ns, 15 to 0: 12.2 ns, 7 to 8: 2.2 ns, 8 to 7: 0.1 ns | 0 to 15: 0.8 ns, 15 to 0: 2.2 ns, 7 to 8: 1.3 ns, 8 to 7: 0.2 ns | 0 to 15: 1.4 ns, 15 to 0: 1.7 ns, 7 to 8: 11.8 ns, 8 to 7: 14.2 ns |
| slowest settling of the middle step, every condition | 2.6 ns (fast_hot_low, 7 to 8) | 4.7 ns (slow_cold, 7 to 8) | 19.9 ns (ff_cold, 7 to 8) |
| least phase margin of each reference loop | no loop bench | vh 78.6° (slow_cold, code 4, 10.8 MHz), vl 81.2° (slow_low_passives, code 15, 17.6 MHz) | no loop bench |
| ngspice runs, sizing and check | 83 and 69 | 28 and 78 | 27 and 69 |
| budgets missed | none | none | an output step alone falls to 0.48 of its nominal value, under 0.5 |

## Smallest in-circuit step at each condition

| Condition | resistor string | R-2R ladder | current steering |
|---|---|---|---|
| tt | 0.401 dB, code 4 to 5 | 0.324 dB, code 13 to 14 | 0.251 dB, code 1 to 2 |
| ss_hot | 0.342 dB, code 11 to 12 | 0.287 dB, code 1 to 2 | 0.144 dB, code 1 to 2 |
| ff_cold | 0.253 dB, code 2 to 3 | 0.148 dB, code 13 to 14 | 0.143 dB, code 13 to 14 |
| slow_cold | 0.237 dB, code 14 to 15 | 0.209 dB, code 1 to 2 | 0.273 dB, code 1 to 2 |
| fast_hot_low | 0.245 dB, code 13 to 14 | 0.169 dB, code 13 to 14 | 0.227 dB, code 1 to 2 |
| slow_low_passives | 0.286 dB, code 11 to 12 | 0.261 dB, code 1 to 2 | 0.248 dB, code 1 to 2 |
| fast_high_passives | 0.333 dB, code 4 to 5 | 0.203 dB, code 13 to 14 | 0.186 dB, code 1 to 2 |
| skewed_sf | 0.454 dB, code 4 to 5 | 0.148 dB, code 13 to 14 | 0.318 dB, code 1 to 2 |
| skewed_fs | 0.352 dB, code 4 to 5 | 0.246 dB, code 1 to 2 | 0.198 dB, code 1 to 2 |

## Reference loops of the R-2R ladder

Each loop is broken at its OTA's feedback gate in a copy of the cell made for the loop-gain bench alone, with a series voltage and a shunt current injection (Tian's method), at every code and condition with the DAC in circuit. The table gives the code with the least phase margin. The study refuses the version when a loop has less than 60 degrees anywhere.

| Condition | Loop | Code | Loop gain at 100 Hz | Unity-gain frequency | Phase margin |
|---|---|---|---|---|---|
| fast_high_passives | vh | 2 | 59.0 dB | 16.50 MHz | 93.5° |
| fast_high_passives | vl | 15 | 68.9 dB | 30.06 MHz | 97.9° |
| fast_hot_low | vh | 2 | 54.8 dB | 12.77 MHz | 88.0° |
| fast_hot_low | vl | 15 | 65.1 dB | 20.07 MHz | 92.0° |
| ff_cold | vh | 2 | 54.6 dB | 17.91 MHz | 80.6° |
| ff_cold | vl | 15 | 66.1 dB | 28.70 MHz | 84.4° |
| skewed_fs | vh | 2 | 54.0 dB | 12.48 MHz | 84.7° |
| skewed_fs | vl | 15 | 65.6 dB | 19.74 MHz | 88.7° |
| skewed_sf | vh | 2 | 56.8 dB | 15.17 MHz | 87.6° |
| skewed_sf | vl | 15 | 67.0 dB | 24.15 MHz | 92.4° |
| slow_cold | vh | 4 | 47.0 dB | 10.84 MHz | 78.6° |
| slow_cold | vl | 15 | 64.3 dB | 20.26 MHz | 86.1° |
| slow_low_passives | vh | 2 | 49.6 dB | 11.20 MHz | 79.9° |
| slow_low_passives | vl | 15 | 62.2 dB | 17.59 MHz | 81.2° |
| ss_hot | vh | 2 | 53.7 dB | 9.80 MHz | 90.1° |
| ss_hot | vl | 15 | 65.1 dB | 15.52 MHz | 95.0° |
| tt | vh | 2 | 55.6 dB | 13.83 MHz | 86.3° |
| tt | vl | 15 | 66.4 dB | 21.85 MHz | 90.5° |

## Budgets and runs

In circuit, each version drives MD's gate in the sized core's schematic at tt, ss_hot, ff_cold and the six crossings of the crossings report, and every one of the 15 steps of the 1 GHz peaking must be at least 0.1 dB, the bottom code at most 1.5 dB and the top code at least 6.5 dB. Alone, every output step in the boost direction must keep at least 0.5 of its tt value at the three corners and in 40 mismatch samples at tt (seeds 2001 to 2040). The static current of the DAC and its references must stay at or under 0.1 mA at every code and condition, and the output must settle within half a mean step in 1 us at ss_hot after a change from code 0 to 15 and back, with MD's gate as its load. The change from code 7 to 8 and back is held to the same limit at every condition, because it exercises a version's reference loops, and an output that ends away from its code's operating point has not settled.

Each version is graded on peaking maps, the core's 1 GHz peaking against an ideal level on MD's gate at each condition, and the graded cell is then checked in full. The maps' smallest step and the in-circuit one are two simulations of the same figure. The area is the floorplan of each version's device boxes, as Magic's generators draw them, in rows at the core layout's spacing, with its references and decoder.
