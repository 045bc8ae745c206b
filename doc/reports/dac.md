# Boost DAC study

Busora sizes three 4-bit boost DAC versions against the same budgets on the sized core's schematic and picks the smallest that meets them all. The figures below come from one run of `python -m busora.study size build/ctle/sizing.json` on the build of commit 29b4e9e (354 ngspice runs in all, one thread each). This page is written from that run's `build/dac/dac.json` by `python -m busora.study report build/dac/dac.json`.

The resistor string is chosen: it meets every budget with the least area, 680 um².

The R-2R ladder cannot be chosen: the output never settles after code 7 to 8 at tt, ff_cold, slow_cold, fast_high_passives, skewed_sf, skewed_fs; the output never settles after code 8 to 7 at tt, ff_cold, slow_cold, fast_high_passives, skewed_sf, skewed_fs.

## Versions

**Resistor string** (`dac_string`). A res_high_po string of graded lengths hangs from vdd down to an nfet diode at the bias diode's length and current density, so its taps move with vdd and with the threshold the way MD's gate levels need. The segments between taps are 0.69 um wide to match well, and the two long end segments 0.35 um. A binary tree of transmission gates, code0 at the leaves, selects vdd for code 0, taps 1 to 14 and vss for code 15.

**R-2R ladder** (`dac_r2r`). Four R-2R sections of equal res_high_po units take the inverted code bits between two levels vh and vl. Each level is the ibias node times a res_high_po divider's gain, held by an OTA that drives an nfet sink against a mirrored pfet source, so the ladder's code-dependent current cannot move it. An end-code decoder switches vdd onto the output at code 0 and vss at code 15.

**Current steering** (`dac_current`). An nfet copy of the bias diode takes the 20 uA reference from the ibias node into a pfet diode. Units of pfet_01v8 at the diode's own finger size, in binary groups of 1, 2, 4 and 8 beside always-on units, are switched by the code bits into a res_high_po over an nfet diode, which sets MD's gate. An end-code decoder switches vdd onto the output at code 0 and vss at code 15.

| Figure | resistor string | R-2R ladder | current steering |
|---|---|---|---|
| devices | 35 nfet, 34 pfet, 18 res_high_po pieces (59 um) | 39 nfet, 35 pfet, 85 res_high_po pieces (592 um) | 17 nfet, 68 pfet, 2 res_high_po pieces (7 um) |
| area | 680 um² | 3519 um² | 1201 um² |
| static current, most over codes and conditions | 23.8 uA | 52.1 uA | 74.7 uA |
| smallest in-circuit peaking step | 0.126 dB (ff_cold, code 1 to 2) | 0.160 dB (slow_cold, code 1 to 2) | 0.109 dB (fast_high_passives, code 1 to 2) |
| the same on the peaking maps, at sizing | 0.128 dB | 0.160 dB | 0.109 dB |
| highest bottom-code peaking | 0.58 dB (ss_hot) | 0.58 dB (ss_hot) | 0.58 dB (ss_hot) |
| lowest top-code peaking | 6.67 dB (slow_low_passives) | 6.67 dB (slow_low_passives) | 6.67 dB (slow_low_passives) |
| least step alone over its tt value, corners | ff_cold 1.07, ss_hot 0.86, tt 1.00 | ff_cold 1.01, ss_hot 0.69, tt 1.00 | ff_cold 0.87, ss_hot 0.56, tt 1.00 |
| the same, least of 40 samples | 0.88 | 0.88 | 0.76 |
| step_min_lsb, corners | ff_cold 0.149, ss_hot 0.138, tt 0.144 | ff_cold 0.150, ss_hot 0.181, tt 0.161 | ff_cold 0.115, ss_hot 0.118, tt 0.144 |
| step_min_lsb, least of 40 samples | 0.127 | 0.141 | 0.110 |
| settling at ss_hot | 0 to 15: 2.2 ns, 15 to 0: 7.0 ns, 7 to 8: 7.3 ns, 8 to 7: 3.6 ns | 0 to 15: 0.6 ns, 15 to 0: 1.4 ns, 7 to 8: 1.2 ns, 8 to 7: 32.6 ns | 0 to 15: 0.9 ns, 15 to 0: 1.2 ns, 7 to 8: 4.4 ns, 8 to 7: 5.0 ns |
| slowest settling of the middle step, every condition | 9.5 ns (slow_cold, 7 to 8) | never, at fast_high_passives, ff_cold, skewed_fs, skewed_sf, slow_cold, tt | 5.8 ns (ff_cold, 7 to 8) |
| ngspice runs, sizing and check | 83 and 69 | 28 and 69 | 27 and 69 |
| budgets missed | none | the output never settles after code 7 to 8 at tt, ff_cold, slow_cold, fast_high_passives, skewed_sf, skewed_fs; the output never settles after code 8 to 7 at tt, ff_cold, slow_cold, fast_high_passives, skewed_sf, skewed_fs | none |

## Smallest in-circuit step at each condition

| Condition | resistor string | R-2R ladder | current steering |
|---|---|---|---|
| tt | 0.413 dB, code 4 to 5 | 0.282 dB, code 13 to 14 | 0.233 dB, code 1 to 2 |
| ss_hot | 0.187 dB, code 12 to 13 | 0.275 dB, code 1 to 2 | 0.110 dB, code 1 to 2 |
| ff_cold | 0.126 dB, code 1 to 2 | 0.178 dB, code 13 to 14 | 0.117 dB, code 13 to 14 |
| slow_cold | 0.126 dB, code 13 to 14 | 0.160 dB, code 1 to 2 | 0.301 dB, code 13 to 14 |
| fast_hot_low | 0.154 dB, code 12 to 13 | 0.160 dB, code 13 to 14 | 0.177 dB, code 1 to 2 |
| slow_low_passives | 0.168 dB, code 12 to 13 | 0.228 dB, code 1 to 2 | 0.208 dB, code 1 to 2 |
| fast_high_passives | 0.221 dB, code 0 to 1 | 0.241 dB, code 13 to 14 | 0.109 dB, code 1 to 2 |
| skewed_sf | 0.382 dB, code 12 to 13 | 0.163 dB, code 13 to 14 | 0.286 dB, code 1 to 2 |
| skewed_fs | 0.380 dB, code 4 to 5 | 0.206 dB, code 1 to 2 | 0.188 dB, code 1 to 2 |

## Budgets and runs

In circuit, each version drives MD's gate in the sized core's schematic at tt, ss_hot, ff_cold and the six crossings of the crossings report, and every one of the 15 steps of the 1 GHz peaking must be at least 0.1 dB, the bottom code at most 1.5 dB and the top code at least 6.5 dB. Alone, every output step in the boost direction must keep at least 0.5 of its tt value at the three corners and in 40 mismatch samples at tt (seeds 2001 to 2040). The static current of the DAC and its references must stay at or under 0.1 mA at every code and condition, and the output must settle within half a mean step in 1 us at ss_hot after a change from code 0 to 15 and back, with MD's gate as its load. The change from code 7 to 8 and back is held to the same limit at every condition, because it exercises a version's reference loops, and an output that ends away from its code's operating point has not settled.

Each version is graded on peaking maps, the core's 1 GHz peaking against an ideal level on MD's gate at each condition, and the graded cell is then checked in full. The maps' smallest step and the in-circuit one are two simulations of the same figure. The area is the floorplan of each version's device boxes, as Magic's generators draw them, in rows at the core layout's spacing, with its references and decoder.
