# Predictions against ngspice

Busora predicts the DC gain, zero, first pole, output pole and 1 GHz peaking of every code with the half circuit of `busora/model.py`, twice. The ideal prediction takes RL, RD and CD at their drawn nominal values (325 ohm a square and 2 fF/um² on the drawn sizes, no heads) and no parasitic capacitance beyond the 30 fF load. The real prediction takes RL and RD with their heads and temperature coefficient from an ngspice operating point at the corner, CD from the kit's MIM figures, the junction and overlap capacitances of the devices and the wiring of the netlist under test. In both, gm, gmb and gds of the pair, the tails' output conductance and MD's channel resistance at the code's gate level come from ngspice operating points of the core (real) or of its ideal-R-and-C twin (ideal), one run for all 16 codes. The first and output poles are the two lowest roots of the half circuit's denominator, not the product of the zero and the boost factor.

The predict bench (`python3 -m busora.predict`, a command bench of `signoff/ctle.toml`) compares both predictions with ngspice `.ac` runs at the corner of the signoff run: the real one with the netlist under test, the ideal one with the twin `benches/ctle_ideal.spice.j2`, which has ideal R and C at the same nominal values and the kit's transistors. It prints the largest error over the codes of each figure.

## Method

The simulated zero and poles come from `busora/fit.py`. The top code is fitted with a DC gain, one zero and two real poles between 1 MHz and 2 GHz, where its zero and first pole lie a decade under the output pole. Every other code is fitted against the top code: its response is divided by the top code's, which cancels the output pole and what lies beyond it, and the ratio is fitted with a DC gain, a zero and a first pole between 1 MHz and 20 GHz, the second pole being the top code's. A fit that misses its response by more than 0.5 dB or 5 degrees anywhere in its band fails the bench. At the low codes the zero and the first pole lie at 1.3 GHz to 5 GHz, next to the output pole, and a fit of each response alone up to 2 GHz merged the first pole with the output pole (pole errors of 33 % to 49 % at code 0 on the same runs).

The peaking is measured on the simulated response, as the ac bench measures it.

These effects had to enter the real prediction before it followed the extracted netlist.

| Effect | Size at tt | Handling |
|---|---|---|
| MD's source and drain resistance, which the operating point's gds leaves out | 61.3 ohm against 54.0 ohm from gds, for the 17.37/0.15 MD of commit ef9cb78 alone at full gate drive with its source at 0.4 V | MD's channel resistance is measured on a replica with 1 mV across it, in the operating-point run |
| wiring resistance in series with the degeneration | a trunk of 13.4 ohm from the pair's sources to where the paths to RD and MD part, then 31.6 ohm to RD (with the centre-tap strap) and 16.1 ohm to MD, and 11.5 ohm from the sources to CD, both sides together (the resized core of commit f7f90ca, at tt) | read from the netlist under test by `busora/wiring.py`, which reduces the wires between the pair's source pins, RD and MD to their star and puts the trunk once in series with RD ∥ MD |
| wiring capacitance | 250 fF on each source, 21.4 fF on each output, with a capacitor to the other side counted twice (the resized core of commit f7f90ca) | read from the netlist under test |

On the build of commit ef9cb78, without the wiring resistance the real DC gain was 1.23 dB off and the real zero 70 % off at code 0, and without the resistance in series with CD the real peaking was 0.67 dB off at tt. The wiring resistance also narrows the equaliser's range, since it adds to MD's 42.6 ohm at code 0 (the resized core of commit f7f90ca, at tt), but no row fails on it.

## Results

The figures below come from `signoff run signoff/ctle.toml` on the extracted netlist of the core sized with its DAC, in the `.ci/run` of commit 0ea67f1 (`doc/reports/ctle_with_dac.md`). The locked limits are 1.5 dB and 25 %, and the project's goal is 0.5 dB on peaking and 10 % on the zero.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| `ideal_peak_error_db` | 0.07 | 0.05 | 0.10 | 1.5 |
| `ideal_zero_error_pct` | 6.6 | 1.6 | 12.3 | 25 |
| `ideal_gain_error_db` | 0.07 | 0.04 | 0.09 | 1.5 |
| `ideal_pole_error_pct` | 5.8 | 2.0 | 11.5 | 25 |
| `real_peak_error_db` | 0.57 | 0.65 | 0.46 | 1.5 |
| `real_zero_error_pct` | 10.7 | 16.1 | 8.4 | 25 |
| `real_gain_error_db` | 0.40 | 0.63 | 0.31 | 1.5 |
| `real_pole_error_pct` | 9.9 | 14.4 | 8.8 | 25 |

Every row holds at every corner. The real peaking error meets the goal at ff_cold (0.46 dB) and misses it at tt (0.57 dB) and ss_hot (0.65 dB), and the real zero error meets it at ff_cold (8.4 %) and misses it at tt (10.7 %) and ss_hot (16.1 %). The ideal zero is at most 12.3 % off (ff_cold). On the resized core of commit f7f90ca it was 24.8 % off at ff_cold code 0, where MD was fully on and the bottom code's doublet lay near the output pole. The sizing's budget on the bottom-code zero (at most 0.4 of the output pole) keeps the doublet under the pole. Without that budget the same flow sized a core whose ideal zero was 37 % off at tt and 89 % off at ff_cold (`signoff sim signoff/ctle.toml predict` on the build of commit 998dc45).

Counting the trunk of the source wiring once moved the real figures of the build of commit 5089395 by these amounts (`signoff sim signoff/ctle.toml predict` at each corner, before and after the change): the real peaking error from 0.49, 0.39 and 0.67 dB to 0.61, 0.49 and 0.78 dB (tt, ss_hot, ff_cold), the real zero error from 8.6 % to 11.2 % at tt, and the real gain error at code 0 at tt from 0.24 dB to 0.13 dB. The double count had partly offset the part of the trunk that CD's branch shares, which the half circuit still places inside CD's branch. A variant that also took that shared part out of CD's branch cut the real peaking error by 0.2 dB but moved the code-0 real zero error to 42 % (tt) and 64 % (ff_cold) on the build of commit 998dc45, so it was not taken.

With the half_circuit_rdeg patch (gm·Rdeg in place of gm·Rdeg/2) the bench at tt gave a real gain error of 4.51 dB and a real peaking error of 2.72 dB on the build of commit ef9cb78. The fault is run again by every signoff run.

## Codes at tt

Each cell gives the predicted figure, then the fitted (zero, poles, gain) or simulated (peaking) one. The tables are written by `python3 -m busora.predict --report predict.json` from the tt run of the predict bench in the run above.

### Ideal R and C, against the ideal-R-and-C twin

| code | vctl (V) | DC gain (dB) | zero (MHz) | first pole (MHz) | 1 GHz peaking (dB) |
|---|---|---|---|---|---|
| 0 | 1.799 | -0.19 / -0.25 | 1868 / 1752 | 2302 / 2175 | 0.33 / 0.32 |
| 1 | 1.555 | -0.81 / -0.88 | 1339 / 1296 | 1772 / 1729 | 0.72 / 0.71 |
| 2 | 1.463 | -1.25 / -1.31 | 1105 / 1084 | 1539 / 1520 | 1.06 / 1.05 |
| 3 | 1.411 | -1.61 / -1.67 | 962 / 949 | 1396 / 1387 | 1.37 / 1.37 |
| 4 | 1.375 | -1.92 / -1.98 | 862 / 854 | 1296 / 1293 | 1.67 / 1.66 |
| 5 | 1.348 | -2.19 / -2.24 | 786 / 782 | 1220 / 1222 | 1.94 / 1.93 |
| 6 | 1.327 | -2.43 / -2.48 | 728 / 727 | 1162 / 1166 | 2.19 / 2.17 |
| 7 | 1.309 | -2.66 / -2.70 | 680 / 681 | 1114 / 1120 | 2.43 / 2.40 |
| 8 | 1.291 | -2.90 / -2.94 | 634 / 636 | 1068 / 1076 | 2.68 / 2.65 |
| 9 | 1.273 | -3.16 / -3.18 | 591 / 594 | 1025 / 1033 | 2.96 / 2.92 |
| 10 | 1.255 | -3.43 / -3.44 | 550 / 555 | 984 / 994 | 3.25 / 3.20 |
| 11 | 1.237 | -3.70 / -3.70 | 513 / 519 | 947 / 957 | 3.55 / 3.49 |
| 12 | 1.216 | -3.99 / -3.99 | 477 / 483 | 912 / 921 | 3.87 / 3.81 |
| 13 | 1.190 | -4.32 / -4.32 | 441 / 446 | 876 / 884 | 4.24 / 4.17 |
| 14 | 1.154 | -4.67 / -4.67 | 408 / 412 | 843 / 849 | 4.62 / 4.56 |
| 15 | 0.001 | -5.09 / -5.11 | 372 / 374 | 807 / 811 | 5.09 / 5.04 |

| largest error | value | code |
|---|---|---|
| peak error (dB) | 0.07 | 13 |
| zero error (%) | 6.60 | 0 |
| gain error (dB) | 0.07 | 0 |
| pole error (%) | 5.82 | 0 |

### Real devices, against the netlist under test

| code | vctl (V) | DC gain (dB) | zero (MHz) | first pole (MHz) | 1 GHz peaking (dB) |
|---|---|---|---|---|---|
| 0 | 1.799 | 0.41 / 0.32 | 889 / 930 | 1199 / 1299 | 1.22 / 1.03 |
| 1 | 1.555 | -0.18 / -0.22 | 726 / 772 | 1049 / 1148 | 1.77 / 1.54 |
| 2 | 1.463 | -0.63 / -0.61 | 634 / 682 | 964 / 1061 | 2.21 / 1.94 |
| 3 | 1.411 | -1.01 / -0.94 | 569 / 618 | 904 / 999 | 2.60 / 2.29 |
| 4 | 1.375 | -1.36 / -1.24 | 519 / 568 | 857 / 949 | 2.97 / 2.61 |
| 5 | 1.348 | -1.68 / -1.52 | 478 / 526 | 820 / 909 | 3.31 / 2.92 |
| 6 | 1.327 | -1.98 / -1.77 | 445 / 492 | 789 / 876 | 3.62 / 3.20 |
| 7 | 1.309 | -2.27 / -2.02 | 416 / 462 | 762 / 846 | 3.93 / 3.47 |
| 8 | 1.291 | -2.58 / -2.30 | 387 / 432 | 736 / 816 | 4.27 / 3.78 |
| 9 | 1.273 | -2.92 / -2.60 | 359 / 402 | 710 / 786 | 4.64 / 4.12 |
| 10 | 1.255 | -3.30 / -2.95 | 332 / 371 | 685 / 755 | 5.04 / 4.50 |
| 11 | 1.237 | -3.70 / -3.32 | 306 / 342 | 661 / 726 | 5.48 / 4.91 |
| 12 | 1.216 | -4.16 / -3.76 | 279 / 311 | 637 / 695 | 5.97 / 5.40 |
| 13 | 1.190 | -4.70 / -4.31 | 252 / 278 | 612 / 661 | 6.55 / 6.00 |
| 14 | 1.154 | -5.30 / -4.98 | 226 / 244 | 588 / 627 | 7.19 / 6.72 |
| 15 | 0.001 | -6.10 / -6.00 | 197 / 203 | 561 / 585 | 8.03 / 7.82 |

| largest error | value | code |
|---|---|---|
| peak error (dB) | 0.57 | 12 |
| zero error (%) | 10.69 | 10 |
| gain error (dB) | 0.40 | 12 |
| pole error (%) | 9.87 | 6 |

### Zero shift, real against ideal

| code | ideal zero (MHz) | real zero (MHz) | shift (%) |
|---|---|---|---|
| 0 | 1868 | 889 | -52.4 |
| 1 | 1339 | 726 | -45.7 |
| 2 | 1105 | 634 | -42.6 |
| 3 | 962 | 569 | -40.9 |
| 4 | 862 | 519 | -39.8 |
| 5 | 786 | 478 | -39.2 |
| 6 | 728 | 445 | -38.9 |
| 7 | 680 | 416 | -38.8 |
| 8 | 634 | 387 | -38.9 |
| 9 | 591 | 359 | -39.2 |
| 10 | 550 | 332 | -39.7 |
| 11 | 513 | 306 | -40.5 |
| 12 | 477 | 279 | -41.5 |
| 13 | 441 | 252 | -42.9 |
| 14 | 408 | 226 | -44.6 |
| 15 | 372 | 197 | -47.1 |
