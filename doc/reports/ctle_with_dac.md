# ctle with its boost DAC

The ctle cell holds the core and the resistor-string DAC that the core's sizing graded for it. The core was sized by `busora size specs/ctle_2g.toml` with the DAC in its ngspice rounds (4 rounds, 839 core ngspice runs of which 800 mismatch samples, and 293 runs grading the DAC), drawn by `busora layout` and judged by `signoff run signoff/ctle.toml` on the extracted netlist with resistance and capacitance. The build and the run are those of `.ci/run` on a clean clone of commit 0ea67f1 with an empty HOME and CI=true, held to six cores, which ended `SIGNOFF OPEN ctle (not signed off): 7 passed; open: spec; not applicable: goals`. Every check passed (rebuilt, lock, lef, lvs, pex, drc, faults) except spec, which is open only on the rows of `signoff/pending`.

The cell is 50.53 um by 87.37 um (4414 um² in signoff's `ctle.area_um2`, 4413 um² from the area function). The core alone is 47.85 um by 56.84 um (2720 um²) and the DAC 49.31 um by 28.52 um (1407 um²), 2 um below it. Extraction gives 11798 wire resistors and 1420 capacitors.

## Figures after extraction

The table gives each row's worst value at each corner, over the 40 mismatch samples at tt, and for the layout. It was generated from that run by `python -m busora.report build/signoff/ctle/spec/values.csv signoff/ctle.limits.toml`.

| Row | Limit | tt | ss_hot | ff_cold | samples | layout |
|---|---|---|---|---|---|---|
| peaking_top | at least 6 dB | 7.819 | 8.037 | 7.329 | 7.708 |  |
| peaking_bottom | at most 2 dB | 1.028 | 1.869 | 0.5472 | 1.042 |  |
| peaking_step | at least 0.05 dB | 0.2764 | 0.2364 | 0.1211 | 0.2533 |  |
| peaking_top_corners | at least 6 dB | 7.819 | 8.037 | 7.329 |  |  |
| peaking_bottom_corners | at most 2 dB | 1.028 | 1.869 | 0.5472 |  |  |
| peaking_step_corners | at least 0.05 dB | 0.2764 | 0.2364 | 0.1211 |  |  |
| bandwidth | at least 1.5 GHz | 7.92 | 6.912 | 8.955 |  |  |
| supply_current | at most 3 mA | 1.319 | 1.318 | 1.318 |  |  |
| offset_top | at most 5 mV |  |  |  | 2.34 |  |
| offset_bottom | at most 5 mV |  |  |  | 1.96 |  |
| area | at most 10000 um2 |  |  |  |  | 4414 |
| prediction_peaking_ideal | at most 1.5 dB | 0.07197 | 0.05459 | 0.09525 |  |  |
| prediction_zero_ideal | at most 25 % | 6.603 | 1.577 | 12.33 |  |  |
| prediction_gain_ideal | at most 1.5 dB | 0.06745 | 0.04483 | 0.08838 |  |  |
| prediction_pole_ideal | at most 25 % | 5.818 | 2.019 | 11.54 |  |  |
| prediction_peaking_real | at most 1.5 dB | 0.5691 | 0.6484 | 0.4608 |  |  |
| prediction_zero_real | at most 25 % | 10.69 | 16.11 | 8.398 |  |  |
| prediction_gain_real | at most 1.5 dB | 0.3974 | 0.6251 | 0.3054 |  |  |
| prediction_pole_real | at most 25 % | 9.874 | 14.35 | 8.752 |  |  |
| dac_monotonic | at least 0.1 LSB | 0.1481 | 0.142 | 0.1541 |  |  |
| dac_monotonic_samples | at least 0.1 LSB | 0.1481 | 0.142 | 0.1541 | 0.135 |  |
| dac_string_monotonic | at least 0.1 LSB | 0.1458 | 0.1402 | 0.1514 |  |  |
| dac_string_monotonic_samples | at least 0.1 LSB | 0.1458 | 0.1402 | 0.1514 | 0.1298 |  |
| dac_r2r_monotonic | at least 0.1 LSB | 0.1614 | 0.1814 | 0.1502 |  |  |
| dac_r2r_monotonic_samples | at least 0.1 LSB | 0.1614 | 0.1814 | 0.1502 | 0.1442 |  |
| dac_current_monotonic | at least 0.1 LSB | 0.1417 | 0.1192 | 0.113 |  |  |
| dac_current_monotonic_samples | at least 0.1 LSB | 0.1417 | 0.1192 | 0.113 | 0.09892 |  |
| noise (stretch) | at most 250 uVrms | 188.7 | 221.5 | 164.4 |  |  |
| distortion (stretch) | at most -40 dB | -45.31 | -49.35 | -41.32 |  |  |
| output_common_mode_low (stretch) | at least 1 V | 1.671 | 1.466 | 1.872 |  |  |
| output_common_mode_high (stretch) | at most 1.4 V | 1.671 | 1.466 | 1.872 |  |  |
| gain_top (stretch) | at least 0 dB | 1.794 | 2.116 | 1.19 |  |  |

Every binding row of `ctle` and its string DAC is met after extraction. The R-2R and current-steering rows are judged on their schematics, since neither version is drawn, and the current steering misses its samples row there (0.0989 LSB at tt sample 30), which `signoff/pending` lists. The model row waits for the Verilog-A model. Of the stretch rows, noise (221.5 uVrms at ss_hot), distortion (-41.32 dB at ff_cold) and the gain of code 15 at 1 GHz (1.19 dB at ff_cold) are met, and the output common mode is over its 1.4 V ceiling at every corner (1.466 V to 1.872 V), with a fixed reference current.

The bottom code at ss_hot is the row nearest its limit, 1.869 dB against 2 dB. The sizing holds it at 1.50 dB on the schematic, and extraction adds 0.37 dB.

The 11 faults were caught, among them `dac_vss_single_cut` by `make joints` and `string_tap_short_in_place`, which fails `dac_monotonic` of ctle after extraction (0.0005 LSB at ss_hot).

## Layout checks

These are the outputs of the same `.ci/run`.

| Check | Result |
|---|---|
| guard ring (`make guardring`) | closed ring of tap and li around the input pair |
| current rating (`make rating`) | branch current 0.646 mA a side, from the ngspice check at ss_hot; worst paths the vss strap and the vdd strap at 66.6 % of their rating at 125 °C, the DAC's path at 29.0 %, limit 66.7 % |
| supply joints (`make joints`) | 18 vdd and 22 vss via joints, each of 2 cuts or more; the DAC reaches both supplies along both edges |
| balance (`make balance`) | inp/inn 1.28 %, outp/outn 2.40 %, sp/sn 0.48 % apart in wiring capacitance, limit 3 % |

## Other reports

The crossings are in `doc/reports/crossings.md`, the sizing's rounds in `doc/reports/sizing.md`, the predictions in `doc/reports/predictions.md` and the DAC study in `doc/reports/dac.md`, each from the same build.
