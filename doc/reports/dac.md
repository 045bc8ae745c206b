# Boost DAC study

Busora sizes three 4-bit boost DAC versions against the same budgets on the sized core's schematic and picks the smallest that meets them all. The figures below come from one run of `python -m busora.study size build/ctle/sizing.json` on the build of commit 0ea67f1 (354 ngspice runs in all, one thread each). This page is written from that run's `build/dac/dac.json` by `python -m busora.study report build/dac/dac.json`.

No version meets every budget, so none is chosen.

The resistor string cannot be chosen: top code 5.93 dB at slow_low_passives, under 6.5 dB.

The R-2R ladder cannot be chosen: in-circuit step 0.0203 dB at skewed_sf, code 13 to 14, under 0.1 dB; top code 5.93 dB at slow_low_passives, under 6.5 dB; the output never settles after code 7 to 8 at tt, ff_cold, slow_cold, fast_high_passives, skewed_sf, skewed_fs; the output never settles after code 8 to 7 at tt, ff_cold, slow_cold, fast_high_passives, skewed_sf, skewed_fs.

The current steering cannot be chosen: in-circuit step 0.0354 dB at ff_cold, code 13 to 14, under 0.1 dB; top code 5.93 dB at slow_low_passives, under 6.5 dB.

## The string drawn in ctle

The string that `ctle` holds is graded by the core's sizing on the sized core, with the maps and grading above. It is drawn 49.31 um by 28.52 um (1407 um²) below the core, which alone is 47.85 um by 56.84 um (2720 um²). The whole cell is 50.53 um by 87.37 um (4415 um²). The figures below are the extracted netlists' in the signoff run of `.ci/run` on a clean clone of commit 0ea67f1, which ended `SIGNOFF OPEN ctle (not signed off): 7 passed; open: spec; not applicable: goals`.

| Figure | tt | ss_hot | ff_cold | least of 40 samples |
|---|---|---|---|---|
| step_min_lsb of the DAC in ctle (LSB) | 0.148 | 0.142 | 0.154 | 0.135 |
| step_min_lsb of dac_string alone (LSB) | 0.146 | 0.140 | 0.151 | 0.130 |
| smallest in-circuit peaking step (dB) | 0.276 | 0.236 | 0.121 |  |
| bottom-code peaking (dB) | 1.028 | 1.869 | 0.547 |  |
| top-code peaking (dB) | 7.819 | 8.037 | 7.329 |  |

## Versions

**Resistor string** (`dac_string`). A res_high_po string of graded lengths hangs from vdd down to an nfet diode at the bias diode's length and current density, so its taps move with vdd and with the threshold the way MD's gate levels need. The segments between taps are 0.69 um wide to match well, and the two long end segments 0.35 um. A binary tree of transmission gates, code0 at the leaves, selects vdd for code 0, taps 1 to 14 and vss for code 15.

**R-2R ladder** (`dac_r2r`). Four R-2R sections of equal res_high_po units take the inverted code bits between two levels vh and vl. Each level is the ibias node times a res_high_po divider's gain, held by an OTA that drives an nfet sink against a mirrored pfet source, so the ladder's code-dependent current cannot move it. An end-code decoder switches vdd onto the output at code 0 and vss at code 15.

**Current steering** (`dac_current`). An nfet copy of the bias diode takes the 20 uA reference from the ibias node into a pfet diode. Units of pfet_01v8 at the diode's own finger size, in binary groups of 1, 2, 4 and 8 beside always-on units, are switched by the code bits into a res_high_po over an nfet diode, which sets MD's gate. An end-code decoder switches vdd onto the output at code 0 and vss at code 15.

| Figure | resistor string | R-2R ladder | current steering |
|---|---|---|---|
| devices | 35 nfet, 34 pfet, 21 res_high_po pieces (76 um) | 39 nfet, 35 pfet, 85 res_high_po pieces (593 um) | 17 nfet, 78 pfet, 2 res_high_po pieces (13 um) |
| area | 677 um² | 3519 um² | 1410 um² |
| static current, most over codes and conditions | 23.8 uA | 52.1 uA | 58.7 uA |
| smallest in-circuit peaking step | 0.127 dB (ff_cold, code 2 to 3) | 0.020 dB (skewed_sf, code 13 to 14) | 0.035 dB (ff_cold, code 13 to 14) |
| the same on the peaking maps, at sizing | 0.129 dB | 0.020 dB | 0.036 dB |
| highest bottom-code peaking | 1.46 dB (ss_hot) | 1.46 dB (ss_hot) | 1.46 dB (ss_hot) |
| lowest top-code peaking | 5.93 dB (slow_low_passives) | 5.93 dB (slow_low_passives) | 5.93 dB (slow_low_passives) |
| least step alone over its tt value, corners | ff_cold 1.08, ss_hot 0.86, tt 1.00 | ff_cold 1.01, ss_hot 0.68, tt 1.00 | ff_cold 0.87, ss_hot 0.51, tt 1.00 |
| the same, least of 40 samples | 0.88 | 0.88 | 0.75 |
| step_min_lsb, corners | ff_cold 0.151, ss_hot 0.140, tt 0.146 | ff_cold 0.150, ss_hot 0.181, tt 0.161 | ff_cold 0.113, ss_hot 0.119, tt 0.142 |
| step_min_lsb, least of 40 samples | 0.129 | 0.142 | 0.108 |
| settling at ss_hot | 0 to 15: 2.2 ns, 15 to 0: 7.0 ns, 7 to 8: 6.2 ns, 8 to 7: 1.5 ns | 0 to 15: 0.6 ns, 15 to 0: 1.4 ns, 7 to 8: 1.2 ns, 8 to 7: 15.6 ns | 0 to 15: 0.8 ns, 15 to 0: 1.2 ns, 7 to 8: 4.5 ns, 8 to 7: 6.0 ns |
| slowest settling of the middle step, every condition | 6.5 ns (slow_cold, 7 to 8) | never, at fast_high_passives, ff_cold, skewed_fs, skewed_sf, slow_cold, tt | 6.0 ns (ss_hot, 8 to 7) |
| ngspice runs, sizing and check | 83 and 69 | 28 and 69 | 27 and 69 |
| budgets missed | top code 5.93 dB at slow_low_passives, under 6.5 dB | in-circuit step 0.0203 dB at skewed_sf, code 13 to 14, under 0.1 dB; top code 5.93 dB at slow_low_passives, under 6.5 dB; the output never settles after code 7 to 8 at tt, ff_cold, slow_cold, fast_high_passives, skewed_sf, skewed_fs; the output never settles after code 8 to 7 at tt, ff_cold, slow_cold, fast_high_passives, skewed_sf, skewed_fs | in-circuit step 0.0354 dB at ff_cold, code 13 to 14, under 0.1 dB; top code 5.93 dB at slow_low_passives, under 6.5 dB |

## Smallest in-circuit step at each condition

| Condition | resistor string | R-2R ladder | current steering |
|---|---|---|---|
| tt | 0.332 dB, code 6 to 7 | 0.048 dB, code 13 to 14 | 0.146 dB, code 13 to 14 |
| ss_hot | 0.152 dB, code 13 to 14 | 0.054 dB, code 13 to 14 | 0.170 dB, code 1 to 2 |
| ff_cold | 0.127 dB, code 2 to 3 | 0.033 dB, code 14 to 15 | 0.035 dB, code 13 to 14 |
| slow_cold | 0.128 dB, code 14 to 15 | 0.142 dB, code 13 to 14 | 0.104 dB, code 13 to 14 |
| fast_hot_low | 0.192 dB, code 13 to 14 | 0.031 dB, code 13 to 14 | 0.195 dB, code 13 to 14 |
| slow_low_passives | 0.128 dB, code 11 to 12 | 0.038 dB, code 13 to 14 | 0.043 dB, code 13 to 14 |
| fast_high_passives | 0.201 dB, code 5 to 6 | 0.050 dB, code 14 to 15 | 0.211 dB, code 1 to 2 |
| skewed_sf | 0.357 dB, code 6 to 7 | 0.020 dB, code 13 to 14 | 0.091 dB, code 13 to 14 |
| skewed_fs | 0.308 dB, code 6 to 7 | 0.107 dB, code 13 to 14 | 0.217 dB, code 13 to 14 |

## Budgets and runs

In circuit, each version drives MD's gate in the sized core's schematic at tt, ss_hot, ff_cold and the six crossings of the crossings report, and every one of the 15 steps of the 1 GHz peaking must be at least 0.1 dB, the bottom code at most 1.5 dB and the top code at least 6.5 dB. Alone, every output step in the boost direction must keep at least 0.5 of its tt value at the three corners and in 40 mismatch samples at tt (seeds 2001 to 2040). The static current of the DAC and its references must stay at or under 0.1 mA at every code and condition, and the output must settle within half a mean step in 1 us at ss_hot after a change from code 0 to 15 and back, with MD's gate as its load. The change from code 7 to 8 and back is held to the same limit at every condition, because it exercises a version's reference loops, and an output that ends away from its code's operating point has not settled.

Each version is graded on peaking maps, the core's 1 GHz peaking against an ideal level on MD's gate at each condition, and the graded cell is then checked in full. The maps' smallest step and the in-circuit one are two simulations of the same figure. The area is the floorplan of each version's device boxes, as Magic's generators draw them, in rows at the core layout's spacing, with its references and decoder.
