# Sizing

`busora size specs/ctle_2g.toml` chooses the core by minimising the drawn area of the whole `ctle` cell, DAC included, as `busora.layout` would draw it. The model holds every budget of the sizing at tt, ss_hot and ff_cold, and the budgets of peaking, step, tail margin and supply current at the six crossings as well, each crossing through the corner of its supply and temperature. Each round's point has its string DAC graded on maps of the core's peaking at the nine conditions and is then checked in ngspice on the schematic with that DAC: the ac bench and an operating point of the core at every condition, the noise bench at the corners, and, on a point that holds every other budget, 200 mismatch samples of code 15 at tt. The figures below come from the build of commit 61dc6b0 made by `.ci/run` on a clean clone (two cores, an empty HOME, CI=true), whose signoff run ended `SIGNOFF OPEN ctle (not signed off): 7 passed; open: spec; not applicable: goals`. The sizing has a fixed seed and fixed counts, so every build of that commit gives the same point.

## Design point

| Device | Size |
|---|---|
| input pair, per unit (two units a side) | 19.14/0.25 um, 6 fingers, a 3.19/0.25 um dummy at each end |
| loads, per unit (two units a side) | res_high_po 5.73 x 5.43 um |
| tails, per unit (two units a side) | 88.08/1 um, 6 fingers |
| bias diode | 5.14/1 um, 1 finger, for a 34.3:1 mirror a side |
| RD, per half | res_high_po 5.73 x 4.37 um |
| CD, per half | MIM 24.73 x 24.73 um |
| MD | 32.04/0.25 um, 4 fingers |
| string DAC | res_high_po string at 18 uA at tt, its bottom diode 4.63/1 um, 1 finger |

The cell is 55.63 um by 97.19 um (5406 um²). The area function gives 5404.5 um² at the measured branch current.

## Budgets and the check rounds

| Budget | Figure at the optimum (model, corrected) |
|---|---|
| ss_hot: noise | 235 uVrms, at most 235 uVrms |
| ss_hot: tail margin | 151 mV, at least 150 mV |
| fast_hot_low: peaking step | 0.102 dB, at least 0.100 dB |

These are the three budgets nearest their limits, as `sizing.json` records them. At tt the check's 200 mismatch samples (seeds 1001 to 1200) gave a code-15 offset sigma of 2.66 mV on the schematic, 2.95 mV at the upper end of its 95 % interval.

The step budget binds in the corrected model at 0.102 dB at fast_hot_low, where the last check gives 0.245 dB on the schematic, because each correction keeps the most cautious offset of every round. In the check the ss_hot noise and tail margin lie nearer their budgets (226 uVrms against 235 uVrms, 164 mV against 150 mV).

The rounds, with the ngspice check's misses:

| Round | Area at the measured current | Grading on the maps | Offset sampled | Missed |
|---|---|---|---|---|
| 1 | not drawable | 0.155 dB | no | ss_hot: bottom-code peaking 1.50 dB over 1.50 dB; ss_hot: input noise 240 uVrms over 235 uVrms; slow_low_passives: top-code peaking 6.32 dB under 6.50 dB; the layout cannot draw it at the measured current: a load unit's 0.509 mA is more than its heads are drawn to carry |
| 2 | 4396 um² | 0.237 dB | no | ss_hot: tail Vds only 140 mV above Vdsat, under 150 mV; slow_low_passives: tail Vds only 141 mV above Vdsat, under 150 mV |
| 3 | 5404 um² | 0.250 dB | yes | nothing |

A missed budget moves its correction on by the shortfall beyond ngspice's offset, because the optimiser puts the corrected model exactly on the budget. From the second round on, the sizing also repairs the last round's point by compass search under the new corrections and keeps it where it is smaller than the new minimum, since a small miss is usually mended next to the point where the corrections were measured.

## Nine conditions on the schematic and after extraction

The sizing holds the top code at 6.5 dB (7 dB at tt), the bottom code at 1.5 dB and every step at 0.1 dB on the schematic. The 0.5 dB under the 2 dB bottom-code row is the margin for what extraction adds. The table compares the sizing's last ngspice check on the schematic with `make crossings` on the netlist that signoff extracted in the same run.

| Condition | Top, schematic | Top, extracted | Bottom, schematic | Bottom, extracted | Bottom shift | Smallest step, schematic | Smallest step, extracted |
|---|---|---|---|---|---|---|---|
| tt | 10.44 dB | 10.49 dB | 0.45 dB | 0.87 dB | +0.42 dB | 0.401 dB | 0.369 dB |
| ss_hot | 10.50 dB | 10.47 dB | 1.31 dB | 1.65 dB | +0.34 dB | 0.341 dB | 0.355 dB |
| ff_cold | 10.18 dB | 10.35 dB | 0.12 dB | 0.44 dB | +0.32 dB | 0.253 dB | 0.241 dB |
| slow_cold | 10.98 dB | 11.02 dB | 0.50 dB | 0.96 dB | +0.46 dB | 0.237 dB | 0.261 dB |
| fast_hot_low | 10.01 dB | 10.06 dB | 1.09 dB | 1.48 dB | +0.39 dB | 0.245 dB | 0.251 dB |
| slow_low_passives | 8.70 dB | 8.83 dB | 1.01 dB | 1.39 dB | +0.37 dB | 0.286 dB | 0.295 dB |
| fast_high_passives | 12.27 dB | 12.24 dB | 0.19 dB | 0.60 dB | +0.41 dB | 0.333 dB | 0.298 dB |
| skewed_sf | 10.42 dB | 10.49 dB | 0.44 dB | 0.85 dB | +0.42 dB | 0.454 dB | 0.428 dB |
| skewed_fs | 10.44 dB | 10.48 dB | 0.47 dB | 0.88 dB | +0.42 dB | 0.352 dB | 0.317 dB |

Extraction moves the bottom code by +0.32 dB (ff_cold) to +0.46 dB (slow_cold). Every shift lies inside the 0.5 dB margin, so the bottom code stays under the 2 dB row after extraction (at most 1.648 dB, at ss_hot). Extraction moves the top code by -0.03 dB to +0.17 dB and the smallest step by -0.036 dB to +0.024 dB.

## Cost

| Item | Count |
|---|---|
| ngspice runs for the device tables (one a corner) | 3 |
| ngspice runs of the check, each round (the ac bench and an operating point at nine conditions, the noise bench at three corners) | 21 |
| rounds | 3 |
| mismatch samples, in the last round only | 200 |
| core ngspice runs in all | 266 |
| ngspice runs grading the DAC (the start point and each round's point) | 188 |
| ngspice runs in all | 454 |
| model evaluations (differential evolution and compass search, all rounds) | 56780 |

A grading at one string current takes 47 runs: 9 for the peaking maps, 2 for the resistance of the two piece widths, 27 for three attempts at the nine conditions and 9 for the graded string's supply current. A string that falls short of its aim at 18 uA is graded again at 15 and 12 uA, which costs more. The 454 runs are over the 400 that the sizing-cost plan asks, which `signoff/pending` lists as `busora:miss:sizing_runs_over_400`.

In the `.ci/run` above, the sizing took 709 s on its two cores, which it shared with the test suite. Measured one after the other on the same machine, on two cores with other runs on the rest, the sizing took 1079 s at commit d85a39e (4 rounds, 839 core runs of which 800 mismatch samples, and 293 DAC runs), before the check ran its mismatch samples only on a point that holds every other budget, and 457 s at commit f416a86, which sized the same point with the same runs as this commit. The same sizing took 579 s in the targets run below, with every core of the machine busy.

## Targets across the accepted range

The four corners of the accepted range (Nyquist 0.5 and 1.5 GHz, loads of 10 and 60 fF, every other key at the default target's value) and `specs/ctle_1g5.toml` were sized outside CI at commit eeb9637, whose sizing code is the same as this commit's, each by `busora size` on two cores of its own while other runs used the rest of the machine. Every one sized, and its ngspice check met every budget.

| Target | Nyquist | Load | Area | Rounds | Core ngspice runs (mismatch samples) | DAC grading runs | Runs in all | Wall time | ngspice check |
|---|---|---|---|---|---|---|---|---|---|
| `specs/ctle_2g.toml` | 1 GHz | 30 fF | 5404 um² | 3 | 266 (200) | 188 | 454 | 9.7 min | every budget met |
| `specs/ctle_0g5_10ff.toml` | 0.5 GHz | 10 fF | 6068 um² | 2 | 245 (200) | 141 | 386 | 6.2 min | every budget met |
| `specs/ctle_0g5_60ff.toml` | 0.5 GHz | 60 fF | 4603 um² | 3 | 266 (200) | 188 | 454 | 9.8 min | every budget met |
| `specs/ctle_1g5_10ff.toml` | 1.5 GHz | 10 fF | 4243 um² | 3 | 266 (200) | 304 | 570 | 11.8 min | every budget met |
| `specs/ctle_1g5_60ff.toml` | 1.5 GHz | 60 fF | 4424 um² | 2 | 245 (200) | 199 | 444 | 7.2 min | every budget met |
| `specs/ctle_1g5.toml` | 1.5 GHz | 50 fF | 3876 um² | 3 | 266 (200) | 246 | 512 | 9.3 min | every budget met |

The wall times depend on the load of the other cores. Of the six, only `specs/ctle_0g5_10ff.toml` stays within 400 ngspice runs.

## Noise

| Corner | Model | Schematic, ngspice | Extracted, signoff |
|---|---|---|---|
| tt | 191.5 uVrms | 193.6 uVrms | 202.0 uVrms |
| ss_hot | 225.4 uVrms | 226.2 uVrms | 234.8 uVrms |
| ff_cold | 166.7 uVrms | 169.3 uVrms | 177.6 uVrms |

## Figures after extraction

Generated by `python -m busora.report build/signoff/ctle/spec/values.csv signoff/ctle.limits.toml` from the signoff run above. The rows with samples are judged on the 40 mismatch samples at tt.

| Row | Limit | tt | ss_hot | ff_cold | samples | layout |
|---|---|---|---|---|---|---|
| peaking_top | at least 6 dB | 10.49 | 10.47 | 10.35 | 10.38 |  |
| peaking_bottom | at most 2 dB | 0.8683 | 1.648 | 0.4429 | 0.8758 |  |
| peaking_step | at least 0.05 dB | 0.3693 | 0.3546 | 0.2412 | 0.3307 |  |
| peaking_top_corners | at least 6 dB | 10.49 | 10.47 | 10.35 |  |  |
| peaking_bottom_corners | at most 2 dB | 0.8683 | 1.648 | 0.4429 |  |  |
| peaking_step_corners | at least 0.05 dB | 0.3693 | 0.3546 | 0.2412 |  |  |
| bandwidth | at least 1.5 GHz | 8.925 | 7.823 | 10.03 |  |  |
| supply_current | at most 3 mA | 1.443 | 1.432 | 1.448 |  |  |
| offset_top | at most 5 mV |  |  |  | 2.73 |  |
| offset_bottom | at most 5 mV |  |  |  | 2.066 |  |
| area | at most 10000 um2 |  |  |  |  | 5406 |
| prediction_peaking_ideal | at most 1.5 dB | 0.1649 | 0.1183 | 0.2398 |  |  |
| prediction_zero_ideal | at most 25 % | 3.706 | 1.486 | 6.101 |  |  |
| prediction_gain_ideal | at most 1.5 dB | 0.08297 | 0.05536 | 0.1152 |  |  |
| prediction_pole_ideal | at most 25 % | 3.955 | 1.733 | 6.275 |  |  |
| prediction_peaking_real | at most 1.5 dB | 0.3172 | 0.3092 | 0.315 |  |  |
| prediction_zero_real | at most 25 % | 12 | 5.668 | 8.68 |  |  |
| prediction_gain_real | at most 1.5 dB | 0.2639 | 0.1238 | 0.15 |  |  |
| prediction_pole_real | at most 25 % | 12.84 | 6.909 | 9.783 |  |  |
| dac_monotonic | at least 0.1 LSB | 0.147 | 0.1407 | 0.1533 |  |  |
| dac_monotonic_samples | at least 0.1 LSB | 0.147 | 0.1407 | 0.1533 | 0.132 |  |
| dac_string_monotonic | at least 0.1 LSB | 0.1445 | 0.1383 | 0.1503 |  |  |
| dac_string_monotonic_samples | at least 0.1 LSB | 0.1445 | 0.1383 | 0.1503 | 0.1305 |  |
| dac_r2r_monotonic | at least 0.1 LSB | 0.1617 | 0.1819 | 0.1498 |  |  |
| dac_r2r_monotonic_samples | at least 0.1 LSB | 0.1617 | 0.1819 | 0.1498 | 0.1481 |  |
| dac_current_monotonic | at least 0.1 LSB | 0.1409 | 0.1686 | 0.1117 |  |  |
| dac_current_monotonic_samples | at least 0.1 LSB | 0.1409 | 0.1686 | 0.1117 | 0.1092 |  |
| noise (stretch) | at most 250 uVrms | 202 | 234.8 | 177.6 |  |  |
| distortion (stretch) | at most -40 dB | -47.15 | -51.2 | -42.9 |  |  |
| output_common_mode_low (stretch) | at least 1 V | 1.66 | 1.455 | 1.862 |  |  |
| output_common_mode_high (stretch) | at most 1.4 V | 1.66 | 1.455 | 1.862 |  |  |
| gain_top (stretch) | at least 0 dB | 1.587 | 1.639 | 1.406 |  |  |

Every binding row of `ctle` is met. The bottom code at ss_hot (1.648 dB) is nearest its limit, because the sizing holds it at 1.5 dB on the schematic (1.31 dB in its check) and extraction adds 0.34 dB. The top code lies 4.3 dB or more over the 6 dB row, because the sizing is bound by the noise and the tail margin at ss_hot and the step at fast_hot_low, and the specification sets no ceiling on it. The R-2R and current-steering rows are judged on their schematics and are met there (the least of 40 samples is 0.1481 LSB and 0.1092 LSB).

## Layout checks

| Check | Result |
|---|---|
| guard ring | closed around the input pair |
| current rating | branch current 0.716 mA a side, from the ngspice check at ff_cold (the table model gives 0.666 mA at ss_hot); every path within 66.7 % of its rating at 125 C |
| supply joints | every supply joint has 2 cuts or more, and the DAC reaches both supplies at both edges |
| balance | all 3 pairs within 3 % |
