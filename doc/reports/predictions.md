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

The figures below come from `signoff run signoff/ctle.toml` on the extracted netlist of the core sized with its DAC, in the `.ci/run` of commit 61dc6b0, which ended `SIGNOFF OPEN ctle (not signed off): 7 passed; open: spec; not applicable: goals` (`doc/reports/ctle_with_dac.md`). The locked limits are 1.5 dB and 25 %, and the project's goal is 0.5 dB on peaking and 10 % on the zero.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| `ideal_peak_error_db` | 0.16 | 0.12 | 0.24 | 1.5 |
| `ideal_zero_error_pct` | 3.7 | 1.5 | 6.1 | 25 |
| `ideal_gain_error_db` | 0.08 | 0.06 | 0.12 | 1.5 |
| `ideal_pole_error_pct` | 4.0 | 1.7 | 6.3 | 25 |
| `real_peak_error_db` | 0.32 | 0.31 | 0.32 | 1.5 |
| `real_zero_error_pct` | 12.0 | 5.7 | 8.7 | 25 |
| `real_gain_error_db` | 0.26 | 0.12 | 0.15 | 1.5 |
| `real_pole_error_pct` | 12.8 | 6.9 | 9.8 | 25 |

Every row holds at every corner. The real peaking error meets the goal at tt (0.32 dB), ss_hot (0.31 dB) and ff_cold (0.32 dB), and the real zero error meets the goal at ss_hot (5.7 %) and ff_cold (8.7 %) and misses it at tt (12.0 %). The ideal zero is at most 6.1 % off (ff_cold). On the resized core of commit f7f90ca it was 24.8 % off at ff_cold code 0, where MD was fully on and the bottom code's doublet lay near the output pole. The sizing's budget on the bottom-code zero (at most 0.4 of the output pole) keeps the doublet under the pole. Without that budget the same flow sized a core whose ideal zero was 37 % off at tt and 89 % off at ff_cold (`signoff sim signoff/ctle.toml predict` on the build of commit 998dc45).

Counting the trunk of the source wiring once moved the real figures of the build of commit 5089395 by these amounts (`signoff sim signoff/ctle.toml predict` at each corner, before and after the change): the real peaking error from 0.49, 0.39 and 0.67 dB to 0.61, 0.49 and 0.78 dB (tt, ss_hot, ff_cold), the real zero error from 8.6 % to 11.2 % at tt, and the real gain error at code 0 at tt from 0.24 dB to 0.13 dB. The double count had partly offset the part of the trunk that CD's branch shares, which the half circuit still places inside CD's branch. A variant that also took that shared part out of CD's branch cut the real peaking error by 0.2 dB but moved the code-0 real zero error to 42 % (tt) and 64 % (ff_cold) on the build of commit 998dc45, so it was not taken.

With the half_circuit_rdeg patch (gm·Rdeg in place of gm·Rdeg/2) the bench at tt gave a real gain error of 4.51 dB and a real peaking error of 2.72 dB on the build of commit ef9cb78. Every signoff run plants the fault again, and in the run above it failed `prediction_gain_real` with 4.94 dB at tt.

## Codes at tt

Each cell gives the predicted figure, then the fitted (zero, poles, gain) or simulated (peaking) one. The tables are written by `python3 -m busora.predict --report predict.json` from the tt run of the predict bench in the run above.

### Ideal R and C, against the ideal-R-and-C twin

| code | vctl (V) | DC gain (dB) | zero (MHz) | first pole (MHz) | 1 GHz peaking (dB) |
|---|---|---|---|---|---|
| 0 | 1.798 | -0.89 / -0.98 | 1404 / 1354 | 1672 / 1609 | 0.45 / 0.43 |
| 1 | 1.367 | -2.49 / -2.57 | 622 / 613 | 890 / 876 | 1.99 / 1.98 |
| 2 | 1.326 | -2.92 / -3.00 | 533 / 526 | 801 / 790 | 2.47 / 2.45 |
| 3 | 1.296 | -3.30 / -3.38 | 469 / 465 | 738 / 729 | 2.90 / 2.87 |
| 4 | 1.273 | -3.66 / -3.73 | 421 / 418 | 690 / 682 | 3.29 / 3.26 |
| 5 | 1.255 | -3.99 / -4.05 | 383 / 381 | 651 / 645 | 3.67 / 3.62 |
| 6 | 1.237 | -4.35 / -4.39 | 348 / 347 | 616 / 611 | 4.06 / 4.00 |
| 7 | 1.219 | -4.74 / -4.78 | 314 / 314 | 583 / 578 | 4.49 / 4.42 |
| 8 | 1.201 | -5.17 / -5.19 | 283 / 284 | 551 / 548 | 4.97 / 4.88 |
| 9 | 1.183 | -5.64 / -5.64 | 254 / 256 | 522 / 520 | 5.48 / 5.37 |
| 10 | 1.166 | -6.12 / -6.10 | 229 / 231 | 497 / 495 | 6.00 / 5.87 |
| 11 | 1.148 | -6.60 / -6.57 | 207 / 209 | 475 / 473 | 6.51 / 6.37 |
| 12 | 1.129 | -7.10 / -7.06 | 187 / 189 | 455 / 453 | 7.05 / 6.89 |
| 13 | 1.105 | -7.65 / -7.60 | 169 / 170 | 437 / 434 | 7.63 / 7.46 |
| 14 | 1.074 | -8.20 / -8.17 | 152 / 153 | 421 / 417 | 8.21 / 8.06 |
| 15 | 0.001 | -8.96 / -8.98 | 133 / 133 | 401 / 397 | 9.01 / 8.90 |

| largest error | value | code |
|---|---|---|
| peak error (dB) | 0.16 | 13 |
| zero error (%) | 3.71 | 0 |
| gain error (dB) | 0.08 | 0 |
| pole error (%) | 3.95 | 0 |

### Real devices, against the netlist under test

| code | vctl (V) | DC gain (dB) | zero (MHz) | first pole (MHz) | 1 GHz peaking (dB) |
|---|---|---|---|---|---|
| 0 | 1.798 | 0.17 / 0.21 | 738 / 838 | 923 / 1059 | 1.13 / 0.87 |
| 1 | 1.367 | -1.36 / -1.27 | 424 / 472 | 631 / 707 | 2.69 / 2.43 |
| 2 | 1.326 | -1.79 / -1.68 | 374 / 415 | 585 / 652 | 3.14 / 2.88 |
| 3 | 1.296 | -2.18 / -2.05 | 336 / 372 | 549 / 609 | 3.56 / 3.30 |
| 4 | 1.273 | -2.55 / -2.40 | 306 / 337 | 521 / 576 | 3.95 / 3.68 |
| 5 | 1.255 | -2.90 / -2.74 | 280 / 309 | 498 / 547 | 4.33 / 4.05 |
| 6 | 1.237 | -3.28 / -3.10 | 256 / 282 | 476 / 521 | 4.73 / 4.45 |
| 7 | 1.219 | -3.71 / -3.51 | 233 / 255 | 454 / 494 | 5.19 / 4.89 |
| 8 | 1.201 | -4.20 / -3.98 | 210 / 229 | 432 / 468 | 5.70 / 5.40 |
| 9 | 1.183 | -4.74 / -4.50 | 188 / 204 | 412 / 444 | 6.26 / 5.95 |
| 10 | 1.166 | -5.30 / -5.05 | 168 / 182 | 394 / 422 | 6.85 / 6.53 |
| 11 | 1.148 | -5.88 / -5.62 | 151 / 163 | 378 / 402 | 7.45 / 7.13 |
| 12 | 1.129 | -6.51 / -6.25 | 135 / 145 | 363 / 384 | 8.10 / 7.79 |
| 13 | 1.105 | -7.21 / -6.95 | 120 / 127 | 349 / 366 | 8.83 / 8.53 |
| 14 | 1.074 | -7.95 / -7.71 | 106 / 111 | 336 / 350 | 9.58 / 9.31 |
| 15 | 0.001 | -9.02 / -8.86 | 89 / 92 | 321 / 331 | 10.68 / 10.49 |

| largest error | value | code |
|---|---|---|
| peak error (dB) | 0.32 | 11 |
| zero error (%) | 12.00 | 0 |
| gain error (dB) | 0.26 | 12 |
| pole error (%) | 12.84 | 0 |

### Zero shift, real against ideal

| code | ideal zero (MHz) | real zero (MHz) | shift (%) |
|---|---|---|---|
| 0 | 1404 | 738 | -47.5 |
| 1 | 622 | 424 | -31.8 |
| 2 | 533 | 374 | -29.8 |
| 3 | 469 | 336 | -28.4 |
| 4 | 421 | 306 | -27.5 |
| 5 | 383 | 280 | -26.8 |
| 6 | 348 | 256 | -26.3 |
| 7 | 314 | 233 | -26.0 |
| 8 | 283 | 210 | -25.8 |
| 9 | 254 | 188 | -26.0 |
| 10 | 229 | 168 | -26.3 |
| 11 | 207 | 151 | -26.9 |
| 12 | 187 | 135 | -27.8 |
| 13 | 169 | 120 | -29.0 |
| 14 | 152 | 106 | -30.4 |
| 15 | 133 | 89 | -32.9 |
