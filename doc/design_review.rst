Design review findings
======================

The plan was reviewed by three reviewers before design work began. This table records each finding, what the design does about it and which test or run covers it. The cases of later reviews, of the landed work and of the DAC plan, follow in tables of their own. Test names refer to ``tests/``. Where the part is not built yet, the table names the step that will cover it and the open row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The source node cannot reach 0.55 V and the first point's tails were in triode. A 20/0.3 pair at 1 mA leaves the source node near 0.15 V at ss_hot, so the tails lose their current and the top code drops from 10.4 dB to 3.3 dB.
     - high
     - The input common mode is 1.3 V. The sizing takes the source node, tail Vds and Vdsat from the device tables at every corner and holds the tail 0.15 V above Vdsat. Each round checks the tail margin with an operating point of the whole core in ngspice and corrects the model by it. The tail output conductance and capacitance enter the half circuit.
     - ``test_size.py::test_the_old_20_by_0p3_point_is_rejected_at_ss_hot`` (tail 57 mV above Vdsat at ss_hot, from ngspice operating points). In the build of commit 61dc6b0 the last check round puts the tail margin at 164 mV at ss_hot, the least of the nine conditions (``doc/reports/sizing.md``). The dc bench prints ``vsource_min_v`` at every corner, and ``make crossings`` runs it at the crossings too, where it is least at slow_cold (0.335 V, ``doc/reports/crossings.md``).
   * - 2
     - At Vgs = Vth, MD still conducts (1.0 to 2.1 kohm), which cuts the top-code boost from 4.75 to 2.81.
     - high
     - Code 15 puts MD's gate well below threshold, so its resistance is far above 10·RD at every corner. That resistance enters every prediction. The string DAC switches MD's gate to vss at code 15.
     - ``test_size.py::test_md_at_the_code_15_level_is_far_above_rd_at_every_corner`` and ``test_a_conducting_md_at_code_15_is_reported``. ``test_predict.py::test_the_dac_levels_fall_from_vdd_to_vss_on_the_schematic`` runs the dac bench and finds code 15 within 1 mV of 0 V. The extracted dac bench of the signoff run in ``doc/reports/ctle_with_dac.md`` sweeps the DAC in place.
   * - 3
     - Equal DAC voltage steps cannot hold the bottom code at ss_hot and the 0.05 dB step at ff_cold. The ff_cold steps near code 0 shrink to 0.010 to 0.044 dB.
     - high
     - Each DAC version grades its levels on maps of the core's 1 GHz peaking against MD's gate level at tt, ss_hot, ff_cold and the six crossings, and is then held in circuit to a 0.1 dB step at all nine conditions. The string's taps hang from vdd to a diode at the bias diode's length, so they move with vdd and the threshold as MD's gate levels need.
     - The study's in-circuit table in ``doc/reports/dac.md``: the string's smallest step is 0.237 dB (slow_cold, code 14 to 15) on the sized core's schematic, in the build of commit 61dc6b0. ``test_dac.py::test_the_grading_holds_its_step_at_every_condition_in_either_order``. With the string drawn in ``ctle``, the smallest step after extraction is 0.241 dB at ff_cold in signoff and at least 0.251 dB at every crossing (``doc/reports/crossings.md``), in the same build.
   * - 4
     - Only the string DAC keeps the tracked ends. The R-2R ladder current moves its replica by about 1.5 LSB, a current-steering span follows res_high_po, and the DAC's own sweep does not see either.
     - medium
     - The versions are compared on the in-circuit smallest peaking step with their reference circuitry counted in their area. The R-2R version holds each ladder level with an OTA and an nfet sink, at the ibias node times a divider's gain. The dac bench will sweep the chosen DAC in place.
     - ``doc/reports/dac.md`` gives every version's in-circuit step at all nine conditions with its references in its area. The ``string_tap_short`` fault fails ``spec:dac_string_monotonic`` and ``string_tap_short_in_place`` fails ``spec:dac_monotonic`` of ``ctle`` after extraction. The dac bench sweeps the string in place: ``step_min_lsb`` 0.141 to 0.153 at the corners and at least 0.132 in 40 samples in the build of commit 61dc6b0 (``doc/reports/ctle_with_dac.md``).
   * - 5
     - The half-circuit fault (gm·Rdeg in place of gm·Rdeg/2) moves the 1 GHz peaking by only 0.5 to 1.4 dB but the DC gain by 4.9 dB.
     - high
     - The prediction rows compare DC gain and first pole as well as peaking and zero. The predict bench fits a DC gain, a zero and two poles to every code's extracted and twin responses and prints the largest error of each figure over the codes.
     - The ``half_circuit_rdeg`` fault of ``signoff/ctle.toml``, which must fail ``spec:prediction_gain_real``. With the patch the predict bench at tt on the extracted netlist of the build of commit ef9cb78 gave a real gain error of 4.51 dB and a real peaking error of 2.72 dB, against 0.24 dB and 0.49 dB without it (``doc/reports/predictions.md``). ``test_predict.py::test_a_dc_gain_1p6_db_off_gives_1p6_db`` and the cases just past each limit; ``test_predict.py::test_the_half_circuit_matches_the_hand_figures`` holds gm·Rdeg/2 at one point.
   * - 6
     - The offset budget underestimated mismatch by about 1.8 times. It treated per-device coefficients as pair figures and left out length scaling and the resistor head term.
     - high
     - The offset model in ``busora/model.py`` uses the kit's coefficients with the delvto length and width factors, the res_high_po head term, √2 for each matched pair and gm/I from the tt operating point.
     - ``test_size.py::test_the_offset_model_agrees_with_40_mismatch_samples`` (within 30 %, and ``test_an_offset_model_off_by_two_fails_the_comparison``). The variant without the head term is not caught: it moves the modelled code-15 sigma by 12 %, about the standard error of a 40-sample sigma. That case stays as ``busora:miss:offset_model_without_head_term``.
   * - 7
     - One Verilog-A fit per code misses the 1 dB row at ss_hot and ff_cold, because the top code spans 6.5 dB to 9.7 dB over the corners.
     - high
     - One fitted set for each code and corner, with the corner as a parameter set from SIGNOFF_CORNER.
     - Not built (``busora:model:veriloga``).
   * - 8
     - The guard-ring check cannot import KLayout in a fresh environment, so the removed-ring fault never counts as caught.
     - medium
     - klayout is a dependency of the package and is installed into the virtual environment. A failed import or a missing GDS fails the check.
     - ``test_guardring.py``.
   * - 9
     - The output common mode misses both stretch rows: 0.93 V at ss_hot and 1.50 V at ff_cold with a fixed reference.
     - medium, stretch only
     - None yet. A tail current derived from vdd and a replica of RL remains a candidate for the sizing.
     - The dc bench prints ``vocm_min_v`` and ``vocm_max_v`` at every corner. The miss stays printed under ``busora:stretch:output_common_mode``.

Cases from the second review
----------------------------

Two further cases were found by reading the plan. Both held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - #
     - Case
     - Handling
   * - 1
     - The plan did not say which drain is ``outp``, so an inverting equaliser could pass every row, all of which are magnitudes or a sigma.
     - ``outp`` is the drain of the transistor whose gate is ``inn``, so v(outp) - v(outn) rises with v(inp) - v(inn). The ac measurement fails when the real part of the 1 MHz differential gain is not positive at any code (``test_measure.py``). The model bench must apply the same rule when it is built.
   * - 2
     - The model bench compared peaking only, so a model whose gain is half the true value (outp alone fitted) would pass.
     - The model bench, when built, also compares the differential gain at 1 MHz and at 1 GHz with the extracted netlist's at every code and corner, and exits non-zero when either differs by more than 1 dB (``busora:model:veriloga``).

Layout findings
---------------

The first block's layout was read against the kit's current ratings and traced net by net after extraction. Each finding below was mended in ``busora/layout.py``, which draws the cell as placed parts (tails, degeneration, pair, loads, ties).

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - Finding
     - Change
     - Covered by
   * - L1
     - The tail sources reached vss through one via1 cut at each end of a met2 strap and then through the guard ring's met1. The only vss pin was a thin met1 line on one side.
     - The source strips of both tail rows meet on one met2 strap in the channel between the rows, rated for the whole supply current. It carries a vss pin at each end. Each ring hangs on vss at a single point, so no supply current runs through a ring.
     - ``test_rating.py`` (every path at both case points) and ``make rating`` in CI. In the build of commit 61dc6b0 the vss metal2 strap and the vdd metal3 strap carry 66.5 % of their rating at 125 °C.
   * - L2
     - Single cuts carried the 1 mA branches (a via2 at 2.1 times its rating, a load head via1 at 1.7 times).
     - Every via and strap on the vss, tail, source, drain, load and vdd paths is sized from the branch currents in ``sizing.json`` (the largest over the corners) and the technology LEF's per-cut and per-um ratings. The pair's source and drain strips are widened from the generator's 0.23 um to 0.32 um, and the tail source strips, which take their whole current to the channel, to 0.4 um. Each strip is rated for the share of its current on each side of the via array that drains it. The ratings are taken at 125 °C with Black's equation (n = 2, Ea = 0.9 eV), which gives 0.2825 of the 90 °C figures, and each path must carry at most two thirds of its rating.
     - ``busora.rating`` counts the cuts and measures the straps in the drawn GDS. ``test_rating.py`` holds a case just past the limit for a via and a wire, a removed cut and the current totals of each path. ``test_layout.py::test_the_derating_matches_a_hand_calculation`` checks the derating and a cut count by hand.
   * - L3
     - The loads had no end dummies, so both outn stripes were the array's edge stripes. RD had no dummies.
     - A dummy stripe with both heads on vss ends the load row and the RD row. The tail rows and the pair row also end in dummies. The dummies are in the netlist and pass LVS as devices.
     - ``test_layout.py::test_every_matched_array_ends_in_dummies``.
   * - L4
     - Differential nets were not routed alike. The inp gate line was 8.19 um against 2.97 um for inn, and the outputs differed by 0.75 fF after extraction.
     - The tails form a common-centroid quad (A B over B A), so sp and sn are mirror images. The pair units sit under their own loads and each has its own drain and source segment. The output joiners have equal lengths. The inn line runs beside the source track and the inp line beside the drain track, which couples more, so the inn line reaches 0.5 um further at each end. ``busora.balance`` reads the extracted netlist and fails when inp/inn, outp/outn or sp/sn differ by more than 3 %.
     - ``test_balance.py``, ``make balance`` in CI, and the ``outp_strap_long`` fault, which lengthens outp's joiner and must fail the balance check.
   * - L5
     - The devices filled 52 % of a 3612 um² box, and the single row of tail units set the width.
     - The MIM halves sit over the lower tail row, with their bottom plates on that row's drain tracks. The tails fold into two rows of two units, 35.5 um wide where the single row was 57 um. ``busora.layout.area_um2`` gives the box that the generator will draw without running Magic.
     - ``test_layout.py::test_the_sized_point_fits_in_3000_um2`` and ``test_the_area_function_matches_the_drawn_cell`` (within 2 % of the GDS at both case points).

Cases from the third review
---------------------------

The landed work was run again from a clean clone and its code read. Each case below failed as stated on the build of commit 5089395, and each was mended in the change that this table belongs to. Figures of later builds name their commit.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The layout was rated for the table model's branch current (0.842 mA a side), while the sizing's ngspice check measured about 0.91 mA. At that current the vss strap carried 71.7 % and the load and vdd via1 arrays 69.3 % of their rating at 125 °C, over the two-thirds limit.
     - high
     - ``layout.branch_currents`` takes the largest side current of the ngspice check and the model over the corners and records which one in ``layout.json``. The sizing takes its area at that current, and a point that the layout cannot draw at the measured current is a miss of the check round.
     - ``test_sizing.py::test_the_layout_is_rated_for_the_measured_current_where_it_exceeds_the_model`` (both orders, and a wider vdd strap). In the build of commit 61dc6b0 ``make rating`` takes 0.716 mA a side from the ngspice check at ff_cold, against 0.666 mA from the model at ss_hot, and the vss and vdd straps are the worst paths at 66.5 %.
   * - R2
     - The rating check imported its ratings, derating and limit from the generator it checks. With ``MARGIN = 1.0`` or a 90 °C derating in the generator, ``make rating`` still passed.
     - high
     - ``busora.rating`` reads the per-cut and per-um ratings and their junction temperature from the kit's technology LEF, derates them to 125 °C itself and holds its own two-thirds limit. It imports nothing from ``busora.layout``.
     - The faults ``rating_margin_dropped`` and ``rating_derating_dropped`` of ``signoff/ctle.toml``, whose command is ``make rating``. ``test_rating.py`` holds the LEF reading, a missing or broken LEF and a generator with other constants.
   * - R3
     - The current totals guarded four paths on via1 only. A ``layout.json`` with every load and vdd record cut to a quarter passed.
     - medium
     - Every path is held on every layer that carries its whole current, to the current that the check derives from ``sizing.json``, within 1 %. The metal1 strips must end on a via1 array of their path and carry their length share of its current.
     - ``test_rating.py``: one path's records on one layer cut to a quarter fail, for each of the six paths and every layer.
   * - R4
     - The predict bench counted the shared source wiring in both parallel branches, (442 + 47.1) ∥ (61.3 + 35.2) = 80.6 ohm at code 0 where the T network gives about 85.3 ohm.
     - medium
     - The wires from the pair's sources to RD and MD are reduced to their exact star per side, and the trunk is placed once in series with RD ∥ MD. CD keeps the whole path to its plates.
     - ``test_wiring.py`` with the hand-worked case ``extracted_trunk.spice``. On the build of commit 5089395 the trunk was 15.5 ohm and the arms 31.7 ohm (RD) and 19.8 ohm (MD), and the code-0 combined degeneration at tt rose from 80.6 ohm to 84.7 ohm. The real gain error at code 0 at tt fell from 0.24 dB to 0.13 dB, but the largest real errors rose (peaking 0.49 to 0.61 dB at tt), because CD's branch shares most of the trunk and still takes it inside its branch (``doc/reports/predictions.md``). That part stays as it is.
   * - R5
     - ``test_the_optimiser_is_no_larger_than_the_grid_point`` could not fail, because differential evolution keeps its start in the population and the compass search accepts only lower costs.
     - low
     - The optimiser must beat a named point, the signed-off point of commit 5089395, from the larger grid point.
     - ``test_sizing.py::test_the_optimiser_from_the_grid_point_beats_the_named_point``, with an optimiser that never leaves its start and one that stops at the named point, both of which fail.
   * - R6
     - After extraction the noise was 8.9 % (tt), 5.5 % (ss_hot) and 12 % (ff_cold) above the model, against 6 % of room to the 250 uVrms stretch limit.
     - medium, stretch only
     - The check round runs the noise bench on the schematic at every corner and scales the noise model by ngspice's ratio. The gap that extraction adds is given in ``doc/reports/sizing.md``.
     - ``test_sizing.py::test_a_noise_correction_scales_the_noise_model``. In the build of commit 61dc6b0 the model and the schematic agree within 2 % at every corner, and extraction adds 5.5 % (tt), 4.2 % (ss_hot) and 6.5 % (ff_cold) to the model. The ss_hot figure is 234.8 uVrms against the 250 uVrms stretch row. The ibias line's wiring resistance is part of the extracted gap.
   * - R7
     - The offset model read 3.50 mV at code 15 where 200 samples of the extracted netlist gave 4.31 mV, so the budget hid a thin margin to the 5 mV row.
     - high
     - The check round runs 200 mismatch samples of code 15 at tt on the schematic, scales the offset model by ngspice's ratio and holds the 3.5 mV budget at the upper end of the sigma's 95 % interval (1.109 times the sample sigma).
     - ``test_sizing.py`` (the chi-square factor against hand figures for 40 and 200 samples, a sampled offset just past the budget, garbled samples). In the build of commit 61dc6b0 the check's 200 samples give 2.66 mV (2.95 mV at the upper end of the interval) and signoff's 40 samples 2.73 mV after extraction, against 3.91 mV on the point of commit 5089395.
   * - R8
     - Rows 1 and 3 above and ``doc/reports/sizing.md`` gave the grid point's figures and claimed more than the tests hold.
     - low
     - The rows and the report give the resized core's figures with the runs that made them, and say what each test holds.
     - This table and ``doc/reports/sizing.md``.
   * - R9
     - Three modules built bench decks from ``benches/ac.sp`` with different headers, ``busora.measure`` and ``busora.thd`` imported each other, and ``busora size`` printed nothing for minutes.
     - low
     - ``busora.decks`` builds every bench deck for the sizing, the crossings and the predict bench. ``busora.thd`` holds the DFT alone. ``busora size`` prints the tables, every tenth generation and each check round on stderr.
     - ``test_thd.py``, ``test_noise.py`` and ``test_crossings.py`` run their benches through ``busora.decks``.
   * - R10
     - Found while mending R7. The resized core's extracted ss_hot response at code 15 missed the top-code fit by 0.54 dB under least squares, and its ideal code-0 zero was 37 % (tt) and 89 % (ff_cold) off, because MD had grown until the bottom code's doublet sat near or above the output pole.
     - high
     - The top-code fit goes on to the parameters whose worst point is least (at most 0.24 dB on the same response). The sizing holds the bottom code's zero at most 0.4 of the output pole at every corner, where the old point's 0.5 at ff_cold had given 24 %.
     - ``test_fit.py`` (a ripple just under and just over the misfit limit), ``test_sizing.py::test_a_bottom_code_zero_just_over_its_share_of_the_output_pole_is_missed``. On the resized core of commit f7f90ca the ideal zero error was 24.8 % at ff_cold code 0, 0.2 % inside its row, and in the build of commit 61dc6b0 it is 6.1 % at ff_cold.

Review of the DAC plan
----------------------

The DAC section of the plan was refined and reviewed once more, on a square-law half circuit calibrated to the sized core, before the DAC study was built. Rows D1 to D4 are its findings, with what the study does about each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A budget of 0.3 of the mean step for each output step alone fails every correctly graded DAC. The stand-in levels' interior steps average 0.288 of the mean step, because the end steps take 1.35 V of the 1.8 V span.
     - high
     - Each output step alone is held to at least half of its own value at tt without mismatch, at the three corners and in 40 mismatch samples. The locked rows keep the mean-step figure at 0.1 LSB.
     - ``busora.dac.evaluate`` (seeds 2001 to 2040) and ``test_dac.py::test_each_budget_is_missed_just_past_its_limit``. In the study on the build of commit 61dc6b0 the string keeps at least 0.86 of its tt steps at the corners and 0.89 in the samples, and its ``step_min_lsb`` is 0.138 to 0.150 at the corners and at least 0.129 in the samples (``doc/reports/dac.md``).
   * - D2
     - Binary R-2R and binary current steering cannot be graded, yet their locked rows pass, because a monotonic row measured in volts does not see the ff_cold peaking steps under 0.05 dB.
     - medium-high
     - Every version is judged in circuit first. The R-2R ladder spans a narrow window referenced to the ibias node, and the current steering's units copy the bias diode's fingers. A version that misses an in-circuit budget is reported with its best figures and is never chosen.
     - ``doc/reports/dac.md`` (on the core sized at the nine conditions, in the build of commit 61dc6b0, string 0.237 dB, R-2R 0.148 dB and current steering 0.143 dB as smallest in-circuit steps) and ``test_dac.py::test_a_smaller_version_that_misses_a_budget_is_not_chosen``. The R-2R ladder's reference loops hold at least 78.6° of phase margin and settle at every condition. The current steering keeps only 0.48 of its tt step alone at ss_hot, under 0.5, so it is reported and not chosen, and the study chooses the string as the smallest of the two that meet every budget.
   * - D3
     - An amplifier output cannot make code 0 at ss_hot, since extraction adds about 0.4 dB to the bottom code there and a 1.5 dB budget needs MD's gate within about 0.13 V of the rail.
     - medium
     - Code 0 switches MD's gate to vdd in every version. The string's tree has vdd as its first leaf, and the other two versions pull the output up with a pfet from an end-code decoder.
     - ``test_dac.py::test_the_tree_connects_exactly_the_code_s_leaf_to_the_output_at_every_code`` and the decoder tests of ``test_dac_r2r.py`` and ``test_dac_current.py``. In the build of commit 61dc6b0 the bottom code is 1.31 dB at ss_hot in circuit on the schematic for every version (``doc/reports/dac.md``) and 1.648 dB after extraction with the DAC drawn in the core, under the 2 dB row (``doc/reports/ctle_with_dac.md``). The study's 1.5 dB is a schematic budget, and the 0.5 dB under the row is left for extraction.
   * - D4
     - The step budgets disagreed: the plan asked 0.1 dB at every corner and crossing, the study 0.08 dB at four corners.
     - low-medium
     - One figure: every in-circuit step at least 0.1 dB at the three corners and at every crossing of the crossings report, with the DAC version in place of the stand-in levels.
     - The study's table at all nine conditions in ``doc/reports/dac.md``. ``make crossings`` with the DAC drawn in the core holds every step at 0.241 dB or more at the three corners and the six crossings in the build of commit 61dc6b0 (``doc/reports/crossings.md``); ``test_crossings_budget.py`` holds the budget just past its limit.

Cases from the fourth review
----------------------------

Main at commit c94bf24 was run again from a clean clone and its reports, tests and open list read against that run. Each case below held at c94bf24 and was mended in the change that this table belongs to. The figures in the last column come from the run of commit 61dc6b0 named in ``doc/reports/ctle_with_dac.md`` unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Four tests could not fail. The R-2R and current-steering benches no longer held a ``ctle`` instance, so the test of their code pins checked no line. The second target's drawing test and the DAC's area test compared an area with the expression it was defined from, and the step budget test compared a constant with itself.
     - medium
     - Each test was replaced by one that judges the product: the benches' reference diode against three sizings, the second target's and the DAC's GDS box as Magic writes it against the area function (within 0.1 %), and the study's budget with a step just under 0.1 dB.
     - ``test_netlist.py::test_the_dac_study_benches_take_the_sized_bias_diode``, ``test_sizing.py::test_the_second_target_draws``, ``test_layout_dac.py::test_the_box_hangs_from_y_zero_within_the_width`` and ``test_crossings_budget.py::test_the_study_misses_a_step_just_under_0_1_db_as_the_crossings_do``. Each was seen to fail on a change made in a scratch copy (the bias diode back at 5.48/2 um, ``DAC_GAP`` left out of the area function, the DAC's box drawn 1 um lower).
   * - F2
     - The DAC report's "least of 40 samples" was the least of every value of the samples row, corner entries included, and the samples were never counted.
     - low
     - ``study.sampled_values`` takes the entries of the form "CORNER sample N" alone and requires exactly the count of the locked row.
     - ``test_study_drawn.py``: a corner entry of 0.05 beside a sample of 0.14 gives 0.140, and 39 or 41 samples fail.
   * - F3
     - The R-2R and current-steering benches wrote the bias diode as 5.48/2 um, the size of one sized point.
     - medium
     - Both benches are rendered from ``sizing.json`` into ``build/ctle/benches/`` by ``benches/dac_alone.sp.j2``, and a missing or malformed bias record is refused. The point sized in this change has a 5.14/1 um diode, and the point of commit 0ea67f1 had a 6.77/1.5 um one.
     - ``test_netlist.py`` (three bias sizes, a malformed record, an unknown cell).
   * - F4
     - The sizing graded the string at 18 uA alone and took a grading of 0.111 dB on the maps, under the 0.125 dB aim, without a check.
     - medium
     - ``dac_string`` refuses a grading under the aim. The sizing grades again at 15 uA and 12 uA, and where none reaches the aim the point is a miss of its round and the top-code floor at the corner of least span rises by 15 times the shortfall. In the sizing of commit 0ea67f1 round 3 graded 0.111 dB at every current, and round 4 reached 0.129 dB.
     - ``test_dac_grading.py`` (a grading 1e-4 dB under the aim, both orders of the nearest string, the correction by hand, the study's refusal).
   * - F5
     - Reports and review rows quoted runs that no longer existed or did not end as stated.
     - medium
     - The reports, this table and the README were written again from one run, which they name with its verdict line. ``doc/reports/first_block.md`` says in its first sentence that its point no longer exists.
     - ``doc/reports/ctle_with_dac.md``, ``doc/reports/sizing.md``, ``doc/reports/dac.md``, ``doc/reports/crossings.md`` and ``doc/reports/predictions.md``.
   * - F6
     - The open list missed the distortion stretch row and the current steering's in-circuit step, and quoted output common-mode figures of an earlier point.
     - low
     - ``signoff/pending`` held ``busora:stretch:distortion``, ``busora:dac:current_steering`` and the run's output common-mode figures. The distortion row is met on the core sized at nine conditions and has left the list.
     - ``signoff/pending``, printed by every CI run.
   * - F7
     - The thd bench ran its transient under KLU, which was suspected of rejecting a quarter of its time points.
     - low
     - At ff_cold on the build of commit c94bf24 KLU and Sparse took the same 2008 time points with no rejection and gave the same figure to 1e-11 V, and a 10 ps step moved it by under 0.01 dB. The bench keeps KLU, which was three to seven times faster.
     - ``doc/reports/distortion.md``. On that build the row was missed at ff_cold by the circuit (-38.48 dB at code 0), and a quasi-static sweep agreed. In the run of commit 61dc6b0 it is met (-42.90 dB at ff_cold).
   * - F8
     - A designer fault survived every check: the DAC's vss returned along one edge only, on metal1 with single via1 cuts. The drawing also held 17 single-cut supply joints of its own, the four via3 of the DAC's vdd lines among them.
     - medium
     - Every supply joint takes two cuts at least. ``busora.joints`` traces vdd and vss in the GDS, requires two cuts at every joint and the DAC's returns along both edges, and reads nothing from the generator but the DAC's box.
     - ``test_joints.py`` and the ``dac_vss_single_cut`` fault of ``signoff/ctle.toml``, whose command is ``make joints``.

Cases from the sizing at nine conditions
----------------------------------------

The study chose no version on the core of commit 0ea67f1, and a held-out target failed to size. Each case below was mended in the change that this table belongs to, and the figures in the last column come from the run of commit 61dc6b0 named in ``doc/reports/ctle_with_dac.md``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The sizing held its peaking budgets at the three corners, while the study judged nine conditions. The top code came out at 5.93 dB at slow_low_passives on the schematic, under the study's 6.5 dB, so no version could be chosen.
     - high
     - The sizing holds peaking, steps, tail margin and current at the six crossings as well, each through the corner of its supply and temperature and moved by ngspice's offset, and its ngspice check runs at all nine conditions.
     - ``test_size.py::test_the_sizing_holds_the_corners_and_the_six_crossings_under_the_target``, ``test_a_crossing_moves_by_its_own_correction_alone`` and ``test_a_small_miss_moves_the_next_round_by_its_shortfall_and_no_more``. The study chooses the string, and ``make crossings`` gives at least 8.83 dB on the top code and 0.251 dB on every step at the six crossings (``doc/reports/crossings.md``).
   * - N2
     - A target inside the accepted range asked for a 10.95 um bias diode, whose string bottom diode took two fingers, which the layout refused.
     - medium
     - The layout draws the bias diode and the string's bottom diode with as many fingers as the sizing asks.
     - ``test_layout_wide.py`` (a point with diodes wider than 8 um renders, draws and passes DRC and LVS). The four corners of the accepted range and ``specs/ctle_1g5.toml`` size, and each one's ngspice check meets every budget (``doc/reports/sizing.md``).
   * - N3
     - The R-2R ladder's reference loops swung without settling after a change from code 7 to 8 at six of the nine conditions.
     - medium
     - Each loop takes a MIM Miller capacitor with a res_high_po nulling resistor. A loop-gain bench breaks each loop at every code and condition, and the study refuses a version with less than 60 degrees of phase margin.
     - ``test_dac_loop.py`` and ``test_study_loops.py``. The least phase margin is 78.6° (vh, slow_cold, code 4), and the slowest middle step settles in 4.7 ns (``doc/reports/dac.md``).
   * - N4
     - On a newly sized point a narrow tail unit's drain track stopped short of its node's via2 riser, and LVS found the unit open (the run of commit 9384eaf).
     - high
     - Each tail drain track is drawn on to the via2 pads of its node.
     - ``test_layout_wide.py::test_a_narrow_tail_unit_reaches_its_node_and_passes_lvs``, which fails on the old drawing.
   * - N5
     - The current steering refused the slow_cold characterisation, because ngspice left the unit with its drain at the supply at -6.9e-18 A. The study then wrote no ``dac_current.spice``, and its schematic item could not run.
     - medium
     - A unit current within 1 pA of zero is taken as none, and anything more negative still fails.
     - ``test_dac_current.py::test_a_solver_zero_at_the_supply_is_no_current_and_more_is_garbled``.
   * - N6
     - On the core sized at nine conditions, the ``cdeg_quarter`` fault left 6.64 dB of top-code peaking at ff_cold, so ``peaking_top_corners`` no longer caught it.
     - medium
     - The fault is held to ``prediction_zero_real``, which the quarter-area capacitors move to about 72 % at every corner (``signoff sim signoff/ctle.toml predict`` on a patched copy of the build of commit eeb9637).
     - The faults check of every signoff run, and ``test_fault_patches.py``, which requires every planted patch to apply to the tree.
