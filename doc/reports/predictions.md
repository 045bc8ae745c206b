# Predictions against ngspice

Busora predicts the DC gain, zero, first pole, output pole and 1 GHz peaking of every code with the half circuit of `busora/model.py`, twice. The ideal prediction takes RL, RD and CD at their drawn nominal values (325 ohm a square and 2 fF/um² on the drawn sizes, no heads) and no parasitic capacitance beyond the 30 fF load. The real prediction takes RL and RD with their heads and temperature coefficient from an ngspice operating point at the corner, CD from the kit's MIM figures, the junction and overlap capacitances of the devices and the wiring of the netlist under test. In both, gm, gmb and gds of the pair, the tails' output conductance and MD's channel resistance at the code's gate level come from ngspice operating points of the core (real) or of its ideal-R-and-C twin (ideal), one run for all 16 codes. The first and output poles are the two lowest roots of the half circuit's denominator, not the product of the zero and the boost factor.

The predict bench (`python3 -m busora.predict`, a command bench of `signoff/ctle.toml`) compares both predictions with ngspice `.ac` runs at the corner of the signoff run: the real one with the netlist under test, the ideal one with the twin `benches/ctle_ideal.spice.j2`, which has ideal R and C at the same nominal values and the kit's transistors. It prints the largest error over the codes of each figure.

## Method

The simulated zero and poles come from `busora/fit.py`. The top code is fitted with a DC gain, one zero and two real poles between 1 MHz and 2 GHz, where its zero and first pole lie a decade under the output pole. Every other code is fitted against the top code: its response is divided by the top code's, which cancels the output pole and what lies beyond it, and the ratio is fitted with a DC gain, a zero and a first pole between 1 MHz and 20 GHz, the second pole being the top code's. A fit that misses its response by more than 0.5 dB or 5 degrees anywhere in its band fails the bench. At the low codes the zero and the first pole lie at 1.3 GHz to 5 GHz, next to the output pole, and a fit of each response alone up to 2 GHz merged the first pole with the output pole (pole errors of 33 % to 49 % at code 0 on the same runs).

The peaking is measured on the simulated response, as the ac bench measures it.

These effects had to enter the real prediction before it followed the extracted netlist.

| Effect | Size at tt | Handling |
|---|---|---|
| MD's source and drain resistance, which the operating point's gds leaves out | 61.3 ohm against 54.0 ohm from gds, for MD alone at full gate drive with its source at 0.4 V | MD's channel resistance is measured on a replica with 1 mV across it, in the operating-point run |
| wiring resistance in series with the degeneration | a trunk of 15.5 ohm from the pair's sources to where the paths to RD and MD part, then 31.7 ohm to RD (21.0 ohm of it in the centre-tap strap) and 19.8 ohm to MD, and 13.7 ohm from the sources to CD, both sides together | read from the netlist under test by `busora/wiring.py`, which reduces the wires between the pair's source pins, RD and MD to their star and puts the trunk in series with RD ∥ MD |
| wiring capacitance | 218 fF on each source, 18.6 fF on each output, with a capacitor to the other side counted twice | read from the netlist under test |

Without the wiring resistance the real DC gain was 1.23 dB off and the real zero 70 % off at code 0 (same runs), and without the resistance in series with CD the real peaking was 0.67 dB off at tt. The wiring resistance also narrows the equaliser's range, since it adds to MD's 61 ohm at code 0, but no row fails on it.

## Results

The figures below come from `signoff sim signoff/ctle.toml predict` at each corner on the extracted netlist of the build of commit ef9cb78 (the layout is not changed by the prediction work), run on this machine with the sources of the commit that adds this report. Those sources counted the trunk in both branches, as 47.1 ohm with RD and 35.2 ohm with MD. The locked limits are 1.5 dB and 25 %, and the project's goal is 0.5 dB on peaking and 10 % on the zero.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| `ideal_peak_error_db` | 0.01 | 0.01 | 0.02 | 1.5 |
| `ideal_zero_error_pct` | 12.0 | 7.6 | 24.0 | 25 |
| `ideal_gain_error_db` | 0.12 | 0.10 | 0.15 | 1.5 |
| `ideal_pole_error_pct` | 10.8 | 6.4 | 22.7 | 25 |
| `real_peak_error_db` | 0.49 | 0.39 | 0.67 | 1.5 |
| `real_zero_error_pct` | 8.6 | 7.1 | 11.0 | 25 |
| `real_gain_error_db` | 0.24 | 0.20 | 0.44 | 1.5 |
| `real_pole_error_pct` | 9.4 | 8.6 | 9.4 | 25 |

Every row holds at every corner. The goal is met at tt by the real prediction (0.49 dB, 8.6 %) and missed in three places. The ideal zero is 12 % off at tt and 24 % at ff_cold, both at code 0, where MD is fully on and the zero lies at 2.7 GHz (tt) and 4.7 GHz (ff_cold). The ideal zero at ff_cold code 0 is 1 % inside its limit. At ff_cold the real peaking is 0.67 dB and the real zero 11.0 % off. On the schematic, `signoff sim signoff/ctle.toml predict --corner tt --schematic` gives a real peaking error of 0.06 dB (gain 0.11 dB, zero 7.9 %, pole 7.7 %), so the rest of the real error comes from the extracted wiring, which the half circuit lumps into one capacitance a node, the trunk and one series resistance a branch.

With the half_circuit_rdeg patch (gm·Rdeg in place of gm·Rdeg/2) the same bench at tt gives a real gain error of 4.51 dB and a real peaking error of 2.72 dB, while the zero error stays at 8.6 %.

## Codes at tt

Each cell gives the predicted figure, then the fitted (zero, poles, gain) or simulated (peaking) one. The tables are written by `python3 -m busora.predict --report predict.json` from the tt run above.

### Ideal R and C, against the ideal-R-and-C twin

| code | vctl (V) | DC gain (dB) | zero (MHz) | first pole (MHz) | 1 GHz peaking (dB) |
|---|---|---|---|---|---|
| 0 | 1.800 | 4.46 / 4.34 | 2695 / 2406 | 3206 / 2895 | 0.15 / 0.13 |
| 1 | 1.450 | 3.81 / 3.70 | 1813 / 1706 | 2325 / 2211 | 0.41 / 0.40 |
| 2 | 1.350 | 3.40 / 3.30 | 1488 / 1423 | 2000 / 1933 | 0.64 / 0.64 |
| 3 | 1.300 | 3.12 / 3.02 | 1319 / 1271 | 1832 / 1782 | 0.83 / 0.83 |
| 4 | 1.275 | 2.96 / 2.86 | 1235 / 1195 | 1748 / 1706 | 0.95 / 0.95 |
| 5 | 1.250 | 2.78 / 2.68 | 1154 / 1119 | 1667 / 1632 | 1.09 / 1.09 |
| 6 | 1.225 | 2.59 / 2.49 | 1076 / 1047 | 1590 / 1559 | 1.24 / 1.25 |
| 7 | 1.200 | 2.39 / 2.30 | 1005 / 979 | 1518 / 1492 | 1.41 / 1.42 |
| 8 | 1.175 | 2.19 / 2.10 | 941 / 918 | 1454 / 1431 | 1.59 / 1.60 |
| 9 | 1.150 | 2.00 / 1.91 | 886 / 866 | 1399 / 1378 | 1.77 / 1.78 |
| 10 | 1.125 | 1.83 / 1.75 | 841 / 823 | 1354 / 1335 | 1.93 / 1.94 |
| 11 | 1.100 | 1.69 / 1.61 | 806 / 789 | 1319 / 1301 | 2.07 / 2.08 |
| 12 | 1.070 | 1.56 / 1.48 | 776 / 760 | 1289 / 1272 | 2.20 / 2.21 |
| 13 | 1.040 | 1.47 / 1.39 | 756 / 741 | 1270 / 1252 | 2.29 / 2.30 |
| 14 | 1.000 | 1.40 / 1.32 | 741 / 726 | 1254 / 1238 | 2.36 / 2.37 |
| 15 | 0.000 | 1.34 / 1.26 | 729 / 715 | 1242 / 1227 | 2.42 / 2.43 |

| largest error | value | code |
|---|---|---|
| peak error (dB) | 0.01 | 0 |
| zero error (%) | 12.00 | 0 |
| gain error (dB) | 0.12 | 0 |
| pole error (%) | 10.77 | 0 |

### Real devices, against the netlist under test

| code | vctl (V) | DC gain (dB) | zero (MHz) | first pole (MHz) | 1 GHz peaking (dB) |
|---|---|---|---|---|---|
| 0 | 1.800 | 5.36 / 5.12 | 1151 / 1226 | 1479 / 1632 | 0.74 / 0.53 |
| 1 | 1.450 | 4.54 / 4.33 | 861 / 916 | 1214 / 1334 | 1.39 / 1.16 |
| 2 | 1.350 | 3.91 / 3.77 | 713 / 763 | 1080 / 1186 | 1.96 / 1.70 |
| 3 | 1.300 | 3.43 / 3.35 | 624 / 672 | 999 / 1097 | 2.44 / 2.14 |
| 4 | 1.275 | 3.12 / 3.08 | 577 / 623 | 956 / 1049 | 2.75 / 2.42 |
| 5 | 1.250 | 2.76 / 2.76 | 527 / 572 | 911 / 999 | 3.12 / 2.76 |
| 6 | 1.225 | 2.34 / 2.39 | 478 / 520 | 866 / 948 | 3.56 / 3.16 |
| 7 | 1.200 | 1.86 / 1.97 | 429 / 469 | 822 / 897 | 4.07 / 3.63 |
| 8 | 1.175 | 1.33 / 1.49 | 383 / 419 | 781 / 848 | 4.63 / 4.16 |
| 9 | 1.150 | 0.77 / 0.97 | 342 / 373 | 744 / 802 | 5.23 / 4.75 |
| 10 | 1.125 | 0.21 / 0.42 | 308 / 333 | 712 / 761 | 5.83 / 5.35 |
| 11 | 1.100 | -0.30 / -0.11 | 280 / 299 | 687 / 727 | 6.38 / 5.93 |
| 12 | 1.070 | -0.82 / -0.68 | 255 / 268 | 664 / 696 | 6.94 / 6.55 |
| 13 | 1.040 | -1.21 / -1.11 | 238 / 247 | 649 / 674 | 7.35 / 7.03 |
| 14 | 1.000 | -1.54 / -1.49 | 225 / 231 | 637 / 658 | 7.70 / 7.44 |
| 15 | 0.000 | -1.83 / -1.80 | 215 / 219 | 628 / 646 | 8.00 / 7.77 |

| largest error | value | code |
|---|---|---|
| peak error (dB) | 0.49 | 9 |
| zero error (%) | 8.57 | 8 |
| gain error (dB) | 0.24 | 0 |
| pole error (%) | 9.38 | 0 |

### Zero shift, real against ideal

| code | ideal zero (MHz) | real zero (MHz) | shift (%) |
|---|---|---|---|
| 0 | 2695 | 1151 | -57.3 |
| 1 | 1813 | 861 | -52.5 |
| 2 | 1488 | 713 | -52.1 |
| 3 | 1319 | 624 | -52.7 |
| 4 | 1235 | 577 | -53.3 |
| 5 | 1154 | 527 | -54.3 |
| 6 | 1076 | 478 | -55.6 |
| 7 | 1005 | 429 | -57.3 |
| 8 | 941 | 383 | -59.2 |
| 9 | 886 | 342 | -61.3 |
| 10 | 841 | 308 | -63.4 |
| 11 | 806 | 280 | -65.3 |
| 12 | 776 | 255 | -67.2 |
| 13 | 756 | 238 | -68.5 |
| 14 | 741 | 225 | -69.6 |
| 15 | 729 | 215 | -70.6 |
