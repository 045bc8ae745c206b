# Busora

Busora sizes a source-degenerated continuous-time linear equaliser (CTLE) on SKY130 from an equalisation target. It takes operating points of the kit's devices from ngspice, sizes the core against the budgets of the specification with a half-circuit model, grades a resistor-string boost DAC for the sized core, renders the netlist, draws the layout with Magic and hands the result to sign-off.

The `ctle` cell holds the core and its boost DAC.

| Port | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.8 V supply and ground |
| `inp`, `inn` | input | differential input, 1.3 V common mode |
| `outp`, `outn` | output | differential output; `outp` rises with `inp` |
| `ibias` | input | 20 uA reference current into the bias diode |
| `code[3:0]` | input | boost code, 1.8 V CMOS levels; code 0 gives the least peaking and code 15 the most |

## Set-up and use

Two commands do all set-up on a fresh machine. Each creates the virtual environment `.venv` and installs the package with its Python dependencies (numpy, scipy, jinja2, spicelib, klayout, pytest) when it is missing.

| Command | What it does |
|---|---|
| `make` | sizes the core and its DAC for `specs/ctle_2g.toml`, writes the netlists and layouts of `ctle` and `dac_string` under `build/ctle/`, runs Busora's own layout checks and then `signoff run signoff/ctle.toml` |
| `make test` | runs the tests |
| `make dac` | the boost DAC study: sizes the three versions on the sized core, checks each against the study's budgets, picks the smallest that meets them and writes `build/dac/dac.json` and the cells' netlists |
| `make rating` | checks every via and strap of the supply, signal and DAC paths on the drawn GDS against the technology LEF's current rating, derated to 125 °C, for the largest branch current of the sizing's ngspice check or model and the DAC's largest current |
| `make joints` | checks on the drawn GDS that every via joint of vdd and vss has at least two cuts and that the DAC's vdd and vss reach the core along both edges of the cell |
| `make balance` | extracts the layout with `signoff extract` and checks that inp/inn, outp/outn and sp/sn differ by at most 3 % in wiring capacitance |

`make TARGET=specs/other.toml` sizes for another target. `make redraw` renders the netlists and the benches of the DAC versions alone and draws the layouts again from the `sizing.json` already built, without sizing anew, and `make dac-redraw` renders the study's DAC cells again from `dac.json`. Both are build steps of the planted faults. `make crossings` runs the ac, dc and dac benches at the plan's crossings and the three corners on the netlist of the last signoff run, outside CI, and reports every smallest peaking step under the DAC plan's 0.1 dB. `make lock` copies the locked specification from `../shared/lock` and is never run by CI.

## Sizing

`busora size` minimises the drawn area of the cell, as the layout generator would draw it, with scipy's differential evolution (fixed seed, 60 generations of 20 members a free size) followed by a compass search on the snapped sizes. The free sizes are the pair's finger width, finger count and length, the load's width and length, the tails' finger width, finger count and length, the side current (set through the bias diode's width), RD's width and length, CD's side and MD's finger width, finger count and length. Lengths and resistor widths are taken from the lists that the device tables hold, and every other size is snapped to 0.01 um.

Every deck that Busora runs itself takes the `set` lines of the kit's ngspice `spinit` (`ngbehavior=hsa` among them), as signoff runs its benches, and one thread. The operating points come from device tables that one ngspice run a corner measures at the start: nfet_01v8 swept in gate, bulk and drain voltage at each tabled length, drain noise of one device at each length, and res_high_po at each width and three lengths. Every candidate is held at the three corners to the budgets below, and at the six crossings of the DAC plan (`doc/reports/crossings.md`) to those of peaking, step, tail margin and current. The model has device tables at the corners alone, so each crossing is held through the corner of its supply and temperature (slow_cold, fast_hot_low and slow_low_passives through ss_hot, fast_high_passives through ff_cold, skewed_sf and skewed_fs through tt), moved by ngspice's offset between the crossing and that corner's model at the last checked point. MD's gate level at each code is the string DAC's: vdd at code 0, vss at code 15, and between them each tap at its share of the string's resistance above the bottom diode, whose gate sits at the bias diode's level since it runs at the same current density.

| Budget | Value |
|---|---|
| top-code peaking | target plus 1.0 dB at tt, plus 0.5 dB at the other corners |
| bottom-code peaking | target less 0.5 dB |
| smallest peaking step | 0.1 dB, the DAC plan's budget |
| tail Vds above Vdsat | 150 mV |
| MD at the code-15 level | above 10 RD |
| output pole at ss_hot | 3.5 times the Nyquist frequency |
| bottom-code zero | 0.4 of the output pole |
| offset sigma at tt, codes 0 and 15 | 3.5 mV; code 15 held at the upper end of the mismatch run's interval |
| input-referred noise, 1 MHz to 1 GHz, code 15 | 235 uVrms |
| supply current | the target's budget |

Before the minimisation and after each one, the string DAC is graded on the point as the DAC study grades it (below), and the tap shares of that grading enter the next minimisation. A grading must reach 0.125 dB on the maps, the study's aim above its 0.1 dB step budget. The string is graded at 18 uA first and then at 15 uA and 12 uA, and the first current whose grading reaches the aim is taken. Where none does, the point is a miss of its round, and the top-code floor of the next minimisation is raised at the corner whose map spans the fewest dB, by 15 times the shortfall, so that each of the 15 steps can gain it. The sizing never ends on a grading under the aim. The point is then checked in ngspice on the schematic with that DAC on MD's gate. At every corner and crossing the ac bench gives the peaking of all 16 codes, driving the code pins, and an operating point of the whole core the tail margin and the supply current, to which the DAC's largest current at that condition is added. At the corners the noise bench gives the input-referred noise of code 15. A point that holds every other budget is then sampled at tt: 200 mismatch samples of the offset deck (seeds 1001 to 1200) give the offset sigma of code 15, and the offset budget is held by the upper end of its 95 % confidence interval (1.109 times the sample sigma for 200 samples). A round whose point misses some other budget skips the samples, which cost ten times the rest of the check. Where ngspice misses a budget, the model is corrected and the minimisation is run again, at most five times. Peaking at the end codes and on each step, tail margin and current are corrected by ngspice's offsets, and noise and the code-15 offset by ngspice's ratio to the model. The most cautious correction of every round is kept. The layout is drawn for the largest branch current of the check or the model at any corner (the crossings' currents lie within a few microamps of the corners'), and the area is taken at that current. The area is that of the whole `ctle` cell, the DAC included, as the layout generator draws it. `sizing.json` records the point, the DAC (its point, tap shares, largest current at each condition), the predictions, the check, the corrections, the binding budgets and the cost (ngspice runs, of which mismatch samples and DAC gradings, and model evaluations). `busora size` prints its progress on stderr: the tables, every tenth generation of the minimisation and each check round.

The sizing accepts targets in the range below and refuses any other with a message that names the key.

| Key | Range |
|---|---|
| `target.nyquist_hz` | 0.5 to 1.5 GHz |
| `target.peaking_top_min_db` | 3 to 9 dB |
| `target.peaking_bottom_max_db` | 0.5 to 3 dB |
| `target.current_budget_a` | 1.5 to 4 mA |
| `load.load_f` | 10 to 60 fF |
| `bias.ibias_a` | 10 to 40 uA |

`specs/ctle_2g.toml` (1 GHz Nyquist, 30 fF) is the signed-off target, and `specs/ctle_1g5.toml` (1.5 GHz Nyquist, 50 fF) is sized and checked on the schematic by the tests.

## Predictions

`busora predict build/ctle/sizing.json` prints, for every corner and each of the 16 codes, the DC gain, zero, first pole, output pole and 1 GHz peaking that the half circuit predicts, first with RL, RD and CD at their drawn nominal values and no parasitic capacitance, then with the kit's devices at the corner, and the shift of the zero between the two. It writes the same figures to `build/ctle/predict/predictions.json`. `--corner NAME` picks corners, and `--netlist` names an extracted netlist whose wiring resistance and capacitance enter the real prediction. The device figures come from two ngspice operating-point runs a corner, one of the core and one of its ideal-R-and-C twin `benches/ctle_ideal.spice.j2`.

`busora/wiring.py` reads that wiring for each side. The wires between the pair's source pins, RD's end and MD's pins are reduced to their exact star, with the pins of each terminal tied together. The star's trunk is placed in series with RD ∥ MD, and its arms in series with RD (with the centre-tap strap) and with MD, so the trunk is counted once. CD takes the whole resistance from the pair's source pins to its plates. A star with an arm more negative than 1e-9 of the sum of its three pairwise resistances fails the reading, because no network of positive resistors gives one.

The predict bench of `signoff/ctle.toml` runs the same prediction at the corner of the signoff run, with the wiring of the netlist under test, and compares it with ngspice `.ac` runs of that netlist and of the twin. The top code is fitted with a DC gain, one zero and two poles up to 2 GHz, by least squares and then by the parameters whose worst point is least, because the fit must follow the response within 0.5 dB and 5 degrees at every point. Every other code is fitted against the top code's response up to 20 GHz. The bench prints the largest error of the gain, zero, first pole and peaking over the codes, for the ideal and the real prediction, and writes every code's figures to `predict.json` in its run folder. `python3 -m busora.predict --report predict.json` turns that file into the tables of `doc/reports/predictions.md`.

## Boost DAC

The boost DAC sets MD's gate from a 4-bit code. Code 0 gives the least peaking, with MD's gate switched to vdd, and code 15 the most, with the gate switched to vss so that MD is off. Three versions are sized as cells of their own, each rendered from a Jinja2 template in `templates/` with the kit's nfet_01v8, pfet_01v8 and res_high_po only. Every version has the ports below.

| Port | Direction | Function |
|---|---|---|
| `code0` to `code3` | input | boost code, 1.8 V CMOS levels, `code3` the most significant bit |
| `vdd`, `vss` | supply | the core's supplies |
| `ibias` | input | the core's bias-diode gate, from which a version may mirror its reference current; the string version has no such port |
| `vout` | output | MD's gate (the net `vctl` of `ctle`) |

`python -m busora.study size build/ctle/sizing.json` (`make dac`) first maps the core's 1 GHz peaking against an ideal level on MD's gate at tt, ss_hot, ff_cold and the six crossings. Each version grades its levels on those maps and is then checked with the cell driving the core's schematic. In circuit, every one of the 15 peaking steps must be at least 0.1 dB at all nine conditions, the bottom code at most 1.5 dB and the top code at least 6.5 dB. Alone, every output step must keep at least half of its tt value at the three corners and in 40 mismatch samples (seeds 2001 to 2040). The static current of the DAC and its references must stay at or under 0.1 mA at every code and condition. After a change from code 0 to 15 and back at ss_hot, with MD's gate as the load, the output must settle within half a mean step in 1 us. The change from code 7 to 8 and back, which exercises a version's reference loops, is held to the same limit at every condition, and each transient runs for 2 us so that a slow swing shows. Each version's area is the floorplan of its device boxes, as Magic's generators draw them, in rows at the core layout's spacing. The smallest version that meets every budget is chosen. `python -m busora.study report build/dac/dac.json --commit HASH` writes `doc/reports/dac.md`, which compares the versions.

On the core sized at the nine conditions (`doc/reports/dac.md`, from the build of commit 61dc6b0), the study chooses the resistor string, 667 um², whose smallest in-circuit step is 0.237 dB. The R-2R ladder meets every budget too, at 3057 um². The current steering, at 2775 um², keeps only 0.48 of its tt step alone at ss_hot, under the study's 0.5, and is not chosen. The string that `ctle` holds is the one that the core's sizing graded on the sized core, with the study's maps and grading.

The signoff bench `dac` sweeps the DAC inside `ctle` over the 16 codes and reads `vctl`, which is labelled in the top cell. The benches `dac_string`, `dac_r2r` and `dac_current` sweep each cell alone. The last two take the reference current through an nfet diode of the sized bias diode's size (M5), so their deck is rendered from `sizing.json` by `busora netlist`, with the netlists, into `build/ctle/benches/` from the one template `benches/dac_alone.sp.j2`. Each prints `step_min_lsb`, the smallest output step in the falling direction in units of the mean step |V15 − V0|/15 (`python -m busora.measure dac`). A step the wrong way is negative, and a flat, missing or garbled sweep fails.

## Layout

`busora/layout/` draws the cells with Magic from Tcl that Python writes. `draw.py` is the toolkit that both cells use: Magic's 5 nm grid, the kit generators' device boxes, vias and straps rated for their DC current with two cuts at least at every supply joint, tap rings and strips, and the Magic run that writes GDS and LEF. `core.py` places the core: the tail quad with the capacitor halves over its lower row, MD between the RD halves, the input pair in its guard ring and the loads under the vdd strap. `dac.py` places the string DAC: the string's pieces in one row in string order with a dummy at each end, the 16 leaf switches under the taps, the tree's upper levels in a second bank with its n-well, the code inverters at the ends and the bottom diode beside the row.

`ctle` holds the DAC 2 um below the core, across the core's width or the DAC's own least width where that is wider. The gap keeps the capacitors' bottom plates 1.34 um from the DAC's metal3 (capm.11). The capacitors' top-plate metal4 leaves no room on the axis, so `vctl` rises from the DAC's output to MD's gate on a 1.6 um metal5 line along the axis, where it couples equally to both halves. At both edges of the cell, metal2 lines join the DAC's vss rail to the core's vss strap and metal4 lines join its vdd rail to the core's vdd strap. The DAC's drawing is copied flat into `ctle`, and `dac_string.gds` is written alone for the DAC's own `[[cell]]` entry. Its tap strips take their contacts in short pieces every 3 um, which cut the extracted ctle of commit 25a7627 from 16290 to 9763 wire resistors. In the build of commit 61dc6b0 the cell is 55.63 um by 97.19 um (5406 um²), of which the core alone takes 55.61 um by 65.38 um (3636 um²) and the DAC 54.41 um by 29.80 um (1622 um²) (`doc/reports/ctle_with_dac.md`). Each GDS is written in its own Magic run, because a cell that Magic wrote second in one run came out without the rpm of the string's resistors (rpm.1a), which then extracted as res_generic_po.

## Current rating

`make rating` runs `python3 -m busora.rating build/ctle/ctle.gds build/ctle/layout.json --sizing build/ctle/sizing.json`. The check counts the cuts of every rated via array and measures the width of every rated strap in the drawn GDS, and it takes nothing from the layout generator but the list of rated records in `layout.json`.

The per-cut and per-um `DCCURRENTDENSITY AVERAGE` ratings of via, via2, via3 and met1 to met4, and the junction temperature at which they hold, are read from the kit's `sky130_fd_sc_hd__nom.tlef` (`--lef` names another file). They are derated to 125 °C with Black's equation (n = 2, Ea = 0.9 eV), which gives 0.2825 of the 90 °C figures, and no via or strap may carry more than two thirds of its derated rating.

The side current is the largest over the corners of (current_a − ibias)/2, from both the ngspice check and the table model in `sizing.json`, with ibias from the corner's parameters. The path currents follow from it.

| Path | Current | Layers held to it |
|---|---|---|
| vss | 2 side + bias | via1, metal2 |
| vss | 2 side | metal1 (the tail source strips) |
| tail | 2 side | via1, via2, metal2 |
| source, drain | 2 side | via1, via2, metal2, metal3 |
| load | 2 side | via1, via2, metal2 |
| vdd | 2 side | via1, via2, metal2, metal3 |
| dac | the DAC's largest current (`dac.current_max_a`) | every record, each carrying the whole of it |

The DAC's string current runs through its records in series, so each of them must list at least the DAC's largest current, less 1 %, and is rated for the larger of the two. The records of any other path on one layer must add up to its current within 1 %, and each record is rated for its part of the path current in the proportion that `layout.json` gives it. The metal1 strips of the tail, source and drain paths are recorded as segments on each side of the via1 array that drains them. A segment must end on exactly one via1 array of its path and carry at least the share of that array's current that its length is of the whole strip, and it is rated for that share. Any missing input, layer, rating line or temperature makes the check exit with status 2.

## Supply joints

`make joints` runs `python3 -m busora.joints build/ctle/ctle.gds build/ctle/layout.json`. The check traces the vdd and vss nets in the drawn GDS from their port labels through li, metal1 to metal5 and their contacts and vias. Of `layout.json` it reads only the DAC's box.

Every joint of vdd and vss must hold at least two cuts, so that one open cut leaves the net joined. A joint is the set of cuts of one via layer (via1 to via4) that join the same piece of metal below to the same piece above, so cuts between the same two pieces count together wherever they sit. Contacts from li to metal1 belong to the device generators and the tap strips and are not judged. A via3 over capm is the capacitor's top-plate contact and joins no metal3.

The DAC's vdd and vss must each reach the core along both edges of the cell. The metal of each net is cut off at the right side of the DAC's box, which keeps the left edge, and then at its left side, which keeps the right edge. In both cases every piece of the net inside the DAC's box must still be joined, through metal and cuts, to the net's metal of the core, which is the part above the DAC's box and between its sides.

The check prints, for each supply, the number of joints, the joint with the fewest cuts and the edges along which the DAC reaches the core. A missing or unreadable GDS, cell or DAC box, or a GDS without metal1 to metal4 or via1 to via3, makes it exit with status 2.

## Tools

The flow needs ngspice, Magic, Netgen and KLayout on the PATH and the sky130A kit under `$PDK_ROOT`. It also needs `signoff`, the project's sign-off command, which runs DRC, LVS, extraction and the benches on the extracted netlist at every corner. Its last line gives the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is still listed in `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| `busora/` | the package: target reader, kit corners, device tables, operating points, model, noise calculation, sizing, netlist, the guard-ring, rating, joints and balance checks, measurements, predictions, pole-zero fit, wiring reader, the DAC study and its three versions, command line |
| `busora/layout/` | the drawing toolkit and the placements of the core, the string DAC and `ctle` |
| `templates/` | the Jinja2 templates of the `ctle` netlist and the three DAC cells |
| `benches/` | the ngspice decks that signoff runs (ac, dc, dac, offset, noise, thd and the string DAC alone), the template of the R-2R and current-steering DACs' benches, and the ideal-R-and-C twin of the predict bench |
| `specs/` | equalisation targets |
| `signoff/` | `ctle.toml`, the locked `ctle.limits.toml` and the open list `pending` |
| `tests/` | pytest; `cases/` holds inputs written here, `faults/` the planted faults |
| `doc/` | the design review table and reports |
