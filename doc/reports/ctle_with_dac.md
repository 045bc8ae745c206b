# ctle with its boost DAC

The ctle cell holds the core and the resistor-string DAC that the core's sizing graded for it. The core was sized by `busora size specs/ctle_2g.toml` with the DAC in its ngspice rounds (3 rounds, 266 core ngspice runs of which 200 mismatch samples, and 188 runs grading the DAC), drawn by `busora layout` and judged by `signoff run signoff/ctle.toml` on the extracted netlist with resistance and capacitance. The build and the run are those of `.ci/run` on a clean clone of commit 61dc6b0 with an empty HOME and CI=true, held to two cores, which ended `SIGNOFF OPEN ctle (not signed off): 7 passed; open: spec; not applicable: goals`. The checks lock, drc, lvs, pex, lef, rebuilt, faults passed, and spec is open only on the rows of `signoff/pending`.

The cell is 55.63 um by 97.19 um (5406 um² in signoff's `ctle.area_um2`, 5404 um² from the area function). The DAC is 54.41 um by 29.80 um (1621 um² in signoff's `dac_string.area_um2`), held 2 um below the core, which takes the upper 65.38 um of the cell. Extraction gives 10058 wire resistors and 1395 capacitors.

## Figures after extraction

The table gives each row's worst value at each corner, over the 40 mismatch samples at tt, and for the layout. It was generated from that run by `python -m busora.report build/signoff/ctle/spec/values.csv signoff/ctle.limits.toml`.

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

Every binding row of `ctle` and its string DAC is met after extraction. The R-2R and current-steering rows are judged on their schematics, since neither version is drawn, and both are met there (the least of 40 samples is 0.1481 LSB for the R-2R ladder and 0.1092 LSB for the current steering). The model row waits for the Verilog-A model. Of the stretch rows, noise (234.8 uVrms at ss_hot), distortion (-42.90 dB at ff_cold) and the gain of code 15 at 1 GHz (1.41 dB at ff_cold) are met, and the output common mode is over its 1.4 V ceiling at every corner (1.455 V at ss_hot to 1.862 V at ff_cold), with a fixed reference current.

The bottom code at ss_hot is the row nearest its limit, 1.648 dB against 2 dB. The sizing holds it at 1.5 dB on the schematic (1.31 dB in its last check), and extraction adds 0.34 dB. The top code lies between 10.35 dB (ff_cold) and 10.49 dB (tt), far over the 6 dB row, because the budgets that bind the sizing are the noise and the tail margin at ss_hot and the peaking step at fast_hot_low, and the specification sets no ceiling on the top code.

11 of the 11 planted faults were caught:

| Fault | Caught by |
|---|---|
| `tail_open` | caught by lvs:ctle: nfet_01v8: 44 in the layout, 41 in the schematic (parallel ones as one) |
| `pair_spacing` | caught by drc:ctle/difftap.3: KLayout: 2 of 'difftap.3 : min. difftap spacing : 0.27um' at (-12.56, 29.995), (12.56, 29.995) |
| `cdeg_quarter` | caught by spec:prediction_zero_real: 72.1219 % (at most 25) at tt |
| `half_circuit_rdeg` | caught by spec:prediction_gain_real: 4.93708 dB (at most 1.5) at tt |
| `guard_ring_removed` | the command exited with 2 and printed 'no closed ring of tap and li around the input pair' |
| `outp_strap_long` | the command exited with 2 and printed 'out of balance' |
| `rating_margin_dropped` | the command exited with 2 and printed 'more than two thirds of' |
| `rating_derating_dropped` | the command exited with 2 and printed 'more than two thirds of' |
| `dac_vss_single_cut` | the command exited with 2 and printed 'along the left edge only' |
| `string_tap_short` | caught by spec:dac_string_monotonic: -0.000370377 LSB (at least 0.1) at ss_hot |
| `string_tap_short_in_place` | caught by spec:dac_monotonic: 0.00037101 LSB (at least 0.1) at ss_hot |

## Layout checks

These are the outputs of the same `.ci/run`.

| Check | Result |
|---|---|
| guard ring (`make guardring`) | closed around the input pair |
| current rating (`make rating`) | branch current 0.716 mA a side, from the ngspice check at ff_cold (the table model gives 0.666 mA at ss_hot); every path within 66.7 % of its rating at 125 C |
| supply joints (`make joints`) | every supply joint has 2 cuts or more, and the DAC reaches both supplies at both edges |
| balance (`make balance`) | inp/inn: 9.76 fF against 9.68 fF, 0.76 % apart (limit 3 %); outp/outn: 18.83 fF against 18.35 fF, 2.60 % apart (limit 3 %); sp/sn: 203.05 fF against 200.07 fF, 1.49 % apart (limit 3 %) |

## Other reports

The crossings are in `doc/reports/crossings.md`, the sizing's rounds in `doc/reports/sizing.md`, the predictions in `doc/reports/predictions.md` and the DAC study in `doc/reports/dac.md`, each from the same build.
