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
| wiring resistance in series with the degeneration | a trunk of 13.4 ohm from the pair's sources to where the paths to RD and MD part, then 31.6 ohm to RD (with the centre-tap strap) and 16.1 ohm to MD, and 11.5 ohm from the sources to CD, both sides together (resized core, tt run above) | read from the netlist under test by `busora/wiring.py`, which reduces the wires between the pair's source pins, RD and MD to their star and puts the trunk once in series with RD ∥ MD |
| wiring capacitance | 250 fF on each source, 21.4 fF on each output, with a capacitor to the other side counted twice (resized core) | read from the netlist under test |

On the build of commit ef9cb78, without the wiring resistance the real DC gain was 1.23 dB off and the real zero 70 % off at code 0, and without the resistance in series with CD the real peaking was 0.67 dB off at tt. The wiring resistance also narrows the equaliser's range, since it adds to MD's 42.6 ohm at code 0 (resized core, tt), but no row fails on it.

## Results

The figures below come from `signoff run signoff/ctle.toml` on the extracted netlist of the resized core, built from the sources of commit f7f90ca on this machine. The predict bench's code is the same at commit 190a59a. The locked limits are 1.5 dB and 25 %, and the project's goal is 0.5 dB on peaking and 10 % on the zero.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| `ideal_peak_error_db` | 0.03 | 0.04 | 0.03 | 1.5 |
| `ideal_zero_error_pct` | 13.2 | 9.1 | 24.8 | 25 |
| `ideal_gain_error_db` | 0.11 | 0.07 | 0.13 | 1.5 |
| `ideal_pole_error_pct` | 12.8 | 8.9 | 24.5 | 25 |
| `real_peak_error_db` | 0.34 | 0.34 | 0.38 | 1.5 |
| `real_zero_error_pct` | 9.9 | 11.1 | 10.0 | 25 |
| `real_gain_error_db` | 0.38 | 0.39 | 0.42 | 1.5 |
| `real_pole_error_pct` | 12.0 | 13.0 | 12.3 | 25 |

Every row holds at every corner. The real peaking error meets the goal at every corner (at most 0.38 dB, at ff_cold), and the real zero error meets it at tt and ff_cold (9.9 % and 10.0 %) and misses it at ss_hot (11.1 %). The ideal zero is 24.8 % off at ff_cold code 0, 0.2 % inside its limit, where MD is fully on and the bottom code's doublet lies near the output pole. The sizing's budget on the bottom-code zero (at most 0.4 of the output pole) keeps it there. Without that budget the same flow sized a core whose ideal zero was 37 % off at tt and 89 % off at ff_cold (`signoff sim signoff/ctle.toml predict` on the build of commit 998dc45).

Counting the trunk of the source wiring once moved the real figures of the build of commit 5089395 by these amounts (`signoff sim signoff/ctle.toml predict` at each corner, before and after the change): the real peaking error from 0.49, 0.39 and 0.67 dB to 0.61, 0.49 and 0.78 dB (tt, ss_hot, ff_cold), the real zero error from 8.6 % to 11.2 % at tt, and the real gain error at code 0 at tt from 0.24 dB to 0.13 dB. The double count had partly offset the part of the trunk that CD's branch shares, which the half circuit still places inside CD's branch. A variant that also took that shared part out of CD's branch cut the real peaking error by 0.2 dB but moved the code-0 real zero error to 42 % (tt) and 64 % (ff_cold) on the build of commit 998dc45, so it was not taken.

With the half_circuit_rdeg patch (gm·Rdeg in place of gm·Rdeg/2) the bench at tt gave a real gain error of 4.51 dB and a real peaking error of 2.72 dB on the build of commit ef9cb78. The fault is run again by every signoff run.

## Codes at tt

Each cell gives the predicted figure, then the fitted (zero, poles, gain) or simulated (peaking) one. The tables are written by `python3 -m busora.predict --report predict.json` from the tt run above.

### Ideal R and C, against the ideal-R-and-C twin

| code | vctl (V) | DC gain (dB) | zero (MHz) | first pole (MHz) | 1 GHz peaking (dB) |
|---|---|---|---|---|---|
| 0 | 1.800 | 0.14 / 0.03 | 2845 / 2514 | 3271 / 2899 | 0.11 / 0.11 |
| 1 | 1.450 | -0.55 / -0.65 | 1740 / 1626 | 2167 / 2030 | 0.40 / 0.40 |
| 2 | 1.350 | -1.05 / -1.14 | 1338 / 1272 | 1764 / 1681 | 0.71 / 0.73 |
| 3 | 1.300 | -1.43 / -1.51 | 1133 / 1085 | 1559 / 1495 | 1.00 / 1.03 |
| 4 | 1.275 | -1.65 / -1.73 | 1033 / 992 | 1459 / 1403 | 1.20 / 1.22 |
| 5 | 1.250 | -1.91 / -1.99 | 937 / 903 | 1363 / 1314 | 1.43 / 1.46 |
| 6 | 1.225 | -2.19 / -2.26 | 847 / 818 | 1274 / 1230 | 1.70 / 1.73 |
| 7 | 1.200 | -2.49 / -2.56 | 767 / 742 | 1193 / 1153 | 2.00 / 2.03 |
| 8 | 1.175 | -2.80 / -2.86 | 697 / 675 | 1124 / 1087 | 2.32 / 2.35 |
| 9 | 1.150 | -3.09 / -3.15 | 640 / 620 | 1066 / 1031 | 2.62 / 2.66 |
| 10 | 1.125 | -3.35 / -3.41 | 595 / 576 | 1021 / 987 | 2.90 / 2.94 |
| 11 | 1.100 | -3.56 / -3.62 | 561 / 543 | 988 / 955 | 3.14 / 3.17 |
| 12 | 1.070 | -3.76 / -3.82 | 533 / 516 | 960 / 927 | 3.35 / 3.39 |
| 13 | 1.040 | -3.89 / -3.95 | 515 / 499 | 942 / 910 | 3.50 / 3.53 |
| 14 | 1.000 | -3.99 / -4.05 | 502 / 486 | 929 / 897 | 3.61 / 3.64 |
| 15 | 0.000 | -4.07 / -4.13 | 493 / 478 | 919 / 889 | 3.70 / 3.72 |

| largest error | value | code |
|---|---|---|
| peak error (dB) | 0.03 | 8 |
| zero error (%) | 13.19 | 0 |
| gain error (dB) | 0.11 | 0 |
| pole error (%) | 12.84 | 0 |

### Real devices, against the netlist under test

| code | vctl (V) | DC gain (dB) | zero (MHz) | first pole (MHz) | 1 GHz peaking (dB) |
|---|---|---|---|---|---|
| 0 | 1.800 | 0.90 / 0.97 | 1189 / 1286 | 1467 / 1646 | 0.64 / 0.43 |
| 1 | 1.450 | 0.12 / 0.24 | 865 / 949 | 1167 / 1323 | 1.26 / 1.02 |
| 2 | 1.350 | -0.52 / -0.36 | 696 / 768 | 1010 / 1148 | 1.86 / 1.61 |
| 3 | 1.300 | -1.05 / -0.85 | 593 / 657 | 915 / 1039 | 2.40 / 2.12 |
| 4 | 1.275 | -1.40 / -1.17 | 538 / 597 | 864 / 979 | 2.76 / 2.47 |
| 5 | 1.250 | -1.82 / -1.56 | 483 / 535 | 812 / 918 | 3.20 / 2.90 |
| 6 | 1.225 | -2.32 / -2.02 | 427 / 474 | 761 / 856 | 3.73 / 3.41 |
| 7 | 1.200 | -2.89 / -2.56 | 374 / 414 | 712 / 796 | 4.34 / 4.02 |
| 8 | 1.175 | -3.53 / -3.17 | 326 / 359 | 667 / 741 | 5.03 / 4.69 |
| 9 | 1.150 | -4.20 / -3.82 | 284 / 311 | 629 / 691 | 5.75 / 5.42 |
| 10 | 1.125 | -4.86 / -4.48 | 250 / 272 | 597 / 650 | 6.46 / 6.14 |
| 11 | 1.100 | -5.46 / -5.09 | 224 / 240 | 573 / 618 | 7.10 / 6.81 |
| 12 | 1.070 | -6.06 / -5.72 | 202 / 214 | 553 / 590 | 7.73 / 7.49 |
| 13 | 1.040 | -6.49 / -6.19 | 187 / 196 | 539 / 572 | 8.19 / 7.99 |
| 14 | 1.000 | -6.84 / -6.58 | 177 / 183 | 529 / 558 | 8.56 / 8.41 |
| 15 | 0.000 | -7.11 / -6.90 | 169 / 173 | 522 / 548 | 8.84 / 8.74 |

| largest error | value | code |
|---|---|---|
| peak error (dB) | 0.34 | 8 |
| zero error (%) | 9.88 | 5 |
| gain error (dB) | 0.38 | 10 |
| pole error (%) | 12.02 | 2 |

### Zero shift, real against ideal

| code | ideal zero (MHz) | real zero (MHz) | shift (%) |
|---|---|---|---|
| 0 | 2845 | 1189 | -58.2 |
| 1 | 1740 | 865 | -50.3 |
| 2 | 1338 | 696 | -48.0 |
| 3 | 1133 | 593 | -47.6 |
| 4 | 1033 | 538 | -47.8 |
| 5 | 937 | 483 | -48.5 |
| 6 | 847 | 427 | -49.6 |
| 7 | 767 | 374 | -51.2 |
| 8 | 697 | 326 | -53.3 |
| 9 | 640 | 284 | -55.6 |
| 10 | 595 | 250 | -57.9 |
| 11 | 561 | 224 | -60.0 |
| 12 | 533 | 202 | -62.1 |
| 13 | 515 | 187 | -63.6 |
| 14 | 502 | 177 | -64.8 |
| 15 | 493 | 169 | -65.7 |
