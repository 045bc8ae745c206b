# Boost DAC study

Busora sizes three 4-bit boost DAC versions against the same budgets on the sized core's schematic and picks the smallest that meets them all. The figures below come from one run of `python -m busora.study size build/ctle/sizing.json` on the build of commit 25a7627 (354 ngspice runs in all, one thread each). This page is written from that run's `build/dac/dac.json` by `python -m busora.study report build/dac/dac.json`.

No version meets every budget, so none is chosen.

The resistor string cannot be chosen: top code 6.03 dB at slow_low_passives, under 6.5 dB.

The R-2R ladder cannot be chosen: in-circuit step 0.012 dB at ff_cold, code 14 to 15, under 0.1 dB; top code 6.03 dB at slow_low_passives, under 6.5 dB; the output never settles after code 7 to 8 at tt, ff_cold, slow_cold, fast_high_passives, skewed_sf, skewed_fs; the output never settles after code 8 to 7 at tt, ff_cold, slow_cold, fast_high_passives, skewed_sf, skewed_fs.

The current steering cannot be chosen: in-circuit step 0.027 dB at ff_cold, code 13 to 14, under 0.1 dB; top code 6.03 dB at slow_low_passives, under 6.5 dB.

## The string drawn in ctle

The string that `ctle` holds is graded by the core's sizing on the sized core, with the maps and grading above. It is drawn 50.31 um by 28.34 um (1426 um²) below the core, which alone is 50.19 um by 52.70 um (2645 um²). The whole cell is 51.53 um by 83.05 um (4279 um²). The figures below are the extracted netlists' in the signoff run of the same build (`signoff run signoff/ctle.toml`, 6 cores).

| Figure | tt | ss_hot | ff_cold | least of 40 samples |
|---|---|---|---|---|
| step_min_lsb of the DAC in ctle (LSB) | 0.146 | 0.139 | 0.153 | 0.135 |
| step_min_lsb of dac_string alone (LSB) | 0.144 | 0.138 | 0.150 | 0.125 |
| smallest in-circuit peaking step (dB) | 0.361 | 0.190 | 0.123 |  |
| bottom-code peaking (dB) | 0.628 | 1.631 | 0.214 |  |
| top-code peaking (dB) | 8.402 | 8.823 | 7.553 |  |

## Versions

**Resistor string** (`dac_string`). A res_high_po string of graded lengths hangs from vdd down to an nfet diode at the bias diode's length and current density, so its taps move with vdd and with the threshold the way MD's gate levels need. The segments between taps are 0.69 um wide to match well, and the two long end segments 0.35 um. A binary tree of transmission gates, code0 at the leaves, selects vdd for code 0, taps 1 to 14 and vss for code 15.

**R-2R ladder** (`dac_r2r`). Four R-2R sections of equal res_high_po units take the inverted code bits between two levels vh and vl. Each level is the ibias node times a res_high_po divider's gain, held by an OTA that drives an nfet sink against a mirrored pfet source, so the ladder's code-dependent current cannot move it. An end-code decoder switches vdd onto the output at code 0 and vss at code 15.

**Current steering** (`dac_current`). An nfet copy of the bias diode takes the 20 uA reference from the ibias node into a pfet diode. Units of pfet_01v8 at the diode's own finger size, in binary groups of 1, 2, 4 and 8 beside always-on units, are switched by the code bits into a res_high_po over an nfet diode, which sets MD's gate. An end-code decoder switches vdd onto the output at code 0 and vss at code 15.

| Figure | resistor string | R-2R ladder | current steering |
|---|---|---|---|
| devices | 35 nfet, 34 pfet, 21 res_high_po pieces (76 um) | 39 nfet, 35 pfet, 83 res_high_po pieces (580 um) | 17 nfet, 78 pfet, 2 res_high_po pieces (12 um) |
| area | 655 um² | 3724 um² | 1401 um² |
| static current, most over codes and conditions | 22.9 uA | 52.9 uA | 58.5 uA |
| smallest in-circuit peaking step | 0.109 dB (slow_cold, code 14 to 15) | 0.012 dB (ff_cold, code 14 to 15) | 0.027 dB (ff_cold, code 13 to 14) |
| the same on the peaking maps, at sizing | 0.111 dB | 0.015 dB | 0.026 dB |
| highest bottom-code peaking | 1.40 dB (ss_hot) | 1.40 dB (ss_hot) | 1.40 dB (ss_hot) |
| lowest top-code peaking | 6.03 dB (slow_low_passives) | 6.03 dB (slow_low_passives) | 6.03 dB (slow_low_passives) |
| least step alone over its tt value, corners | ff_cold 1.08, ss_hot 0.86, tt 1.00 | ff_cold 1.00, ss_hot 0.63, tt 1.00 | ff_cold 0.86, ss_hot 0.51, tt 1.00 |
| the same, least of 40 samples | 0.89 | 0.87 | 0.75 |
| step_min_lsb, corners | ff_cold 0.150, ss_hot 0.138, tt 0.144 | ff_cold 0.152, ss_hot 0.189, tt 0.166 | ff_cold 0.113, ss_hot 0.113, tt 0.142 |
| step_min_lsb, least of 40 samples | 0.128 | 0.144 | 0.109 |
| settling at ss_hot | 0 to 15: 2.1 ns, 15 to 0: 5.9 ns, 7 to 8: 6.2 ns, 8 to 7: 2.5 ns | 0 to 15: 0.6 ns, 15 to 0: 1.0 ns, 7 to 8: 1.3 ns, 8 to 7: 54.5 ns | 0 to 15: 0.8 ns, 15 to 0: 0.9 ns, 7 to 8: 4.6 ns, 8 to 7: 6.0 ns |
| slowest settling of the middle step, every condition | 7.5 ns (slow_cold, 7 to 8) | never, at fast_high_passives, ff_cold, skewed_fs, skewed_sf, slow_cold, tt | 7.1 ns (ff_cold, 7 to 8) |
| ngspice runs, sizing and check | 83 and 69 | 28 and 69 | 27 and 69 |
| budgets missed | top code 6.03 dB at slow_low_passives, under 6.5 dB | in-circuit step 0.012 dB at ff_cold, code 14 to 15, under 0.1 dB; top code 6.03 dB at slow_low_passives, under 6.5 dB; the output never settles after code 7 to 8 at tt, ff_cold, slow_cold, fast_high_passives, skewed_sf, skewed_fs; the output never settles after code 8 to 7 at tt, ff_cold, slow_cold, fast_high_passives, skewed_sf, skewed_fs | in-circuit step 0.027 dB at ff_cold, code 13 to 14, under 0.1 dB; top code 6.03 dB at slow_low_passives, under 6.5 dB |

## Smallest in-circuit step at each condition

| Condition | resistor string | R-2R ladder | current steering |
|---|---|---|---|
| tt | 0.374 dB, code 5 to 6 | 0.040 dB, code 13 to 14 | 0.124 dB, code 13 to 14 |
| ss_hot | 0.124 dB, code 13 to 14 | 0.057 dB, code 13 to 14 | 0.200 dB, code 1 to 2 |
| ff_cold | 0.110 dB, code 2 to 3 | 0.012 dB, code 14 to 15 | 0.027 dB, code 13 to 14 |
| slow_cold | 0.109 dB, code 14 to 15 | 0.076 dB, code 14 to 15 | 0.080 dB, code 13 to 14 |
| fast_hot_low | 0.162 dB, code 13 to 14 | 0.035 dB, code 13 to 14 | 0.184 dB, code 13 to 14 |
| slow_low_passives | 0.111 dB, code 13 to 14 | 0.040 dB, code 13 to 14 | 0.039 dB, code 13 to 14 |
| fast_high_passives | 0.196 dB, code 0 to 1 | 0.024 dB, code 14 to 15 | 0.240 dB, code 1 to 2 |
| skewed_sf | 0.402 dB, code 5 to 6 | 0.017 dB, code 14 to 15 | 0.076 dB, code 13 to 14 |
| skewed_fs | 0.346 dB, code 5 to 6 | 0.088 dB, code 13 to 14 | 0.192 dB, code 13 to 14 |

## Budgets and runs

In circuit, each version drives MD's gate in the sized core's schematic at tt, ss_hot, ff_cold and the six crossings of the crossings report, and every one of the 15 steps of the 1 GHz peaking must be at least 0.1 dB, the bottom code at most 1.5 dB and the top code at least 6.5 dB. Alone, every output step in the boost direction must keep at least 0.5 of its tt value at the three corners and in 40 mismatch samples at tt (seeds 2001 to 2040). The static current of the DAC and its references must stay at or under 0.1 mA at every code and condition, and the output must settle within half a mean step in 1 us at ss_hot after a change from code 0 to 15 and back, with MD's gate as its load. The change from code 7 to 8 and back is held to the same limit at every condition, because it exercises a version's reference loops, and an output that ends away from its code's operating point has not settled.

Each version is graded on peaking maps, the core's 1 GHz peaking against an ideal level on MD's gate at each condition, and the graded cell is then checked in full. The maps' smallest step and the in-circuit one are two simulations of the same figure. The area is the floorplan of each version's device boxes, as Magic's generators draw them, in rows at the core layout's spacing, with its references and decoder.
