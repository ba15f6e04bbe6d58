Design review
=============

The design was reviewed three times before it was built, once more after its first steps had landed, and a fifth time against real inputs. The first review found R1 to R10, each with a worked case; the second, by reading the plan and the specification, found S1 to S5; the third, with small ngspice decks of its own, found T1 to T5; the fourth measured the landed work against nets, tables and a peer's step policy that the project never saw and found U1 to U5, and one more reading of the plan as changed for them found V1 to V4; the fifth found W1 to W5. Faults found while building stand as B rows. Each row gives the failing case in short, the fix or the reason for none, and the test or run that covers it. Where the cover belongs to a part that is not built yet, the row names that part, and the part stands on ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Gaver-Stehfest on the ramp transform cannot resolve the kink at the end of the ramp: a single-pole RC with a 1 ps time constant under a 0.1 ns ramp is 1.23% off over 10-90% and its delay 12% to 31% off.
     - high
     - invert H(s)/(Ts^2) and form the ramp response as g(t) - g(t - T); the study of the number of terms runs on that form.
     - the exact-model part (``kupole-spec:tline:gaver-stehfest``): single-pole RC step and ramp at three ratios of time constant to ramp within 0.5%.
   * - R2
     - Gaver-Stehfest on an underdamped RLC net (the book's T-tree of Table 2.1) misses delay by 1.8% and overshoot by 25 mV at every number of terms.
     - high
     - the pole-residue response is the exact reference and the gate against ngspice; Gaver-Stehfest is gated on RC nets, and its errors on RLC nets are a result of its study. See also S4.
     - ``kupole check nets``: ``NAME/ngspice`` on every net, ``NAME/gaver-stehfest`` on every RC net; the Gaver-Stehfest study table in the reference manual, with its RLC columns.
   * - R3
     - The book's equal-size pole clusters miss delay by 24.7% and 3.0% at orders 1 and 2 on a 200 µm M4 line, and give residues of 1e4 to 1e17 at order 4 and above.
     - high
     - rank poles per sink by their weight in the step response, keep the k - 1 most dominant as single clusters and gather the rest in a tail cluster; keep the equal split as an option for the book's example.
     - ``kupole check nets``: the reduced model of every sink against the pole-residue response, a gate at its committed order; the fixture test of the book's centres -1.0186 and -4.5606. On ``line_rc_m4_200um_n20`` (its own 20 ps ramp and 500 Ω) the equal split misses delay by 24.0% and 2.9% at orders 1 and 2 and slew by 17.5% at order 3, and exceeds the conditioning limit from order 5; the default meets 0.0066% of delay at order 3 (a one-off run of the order search at commit e4d12ae).
   * - R4
     - The driving-point admittance has Y(0) = 0, so equation 1.12 reduces it to zero and the driver sees no load.
     - high
     - reduce Y(s)/s, whose value at s = 0 is the total capacitance; a Newton step that does not converge is an error.
     - the test of Y(s)/s of a one-segment net against its hand-derived form, and its total capacitance at s = 0 on every net; ``kupole check nets``: the root voltage from the reduced Y(s)/s on every net (``NAME/admittance``). The Newton step waits for the evaluator (``kupole-spec:evaluate:driver``). See B3.
   * - R5
     - Planted faults that need not fail: a dropped cluster is hidden by a higher order; flipping the first Stehfest weight moves the response by 2e-5.
     - high
     - commit each sink's order and fail when it changes; flip the largest-magnitude weight.
     - ``tests/cases/orders.csv`` and the ``[[fault]]`` entries ``stehfest_sign``, ``dropped_cluster`` and ``xor_ecsm_swap`` (XOR2xp5's ECSM rise and fall swapped, which ``kupole check ecsm`` must fail on).
   * - R6
     - Four of the six cells end their load axis at 23.04 fF while the nets they drive reach hundreds of fF; the ECSM record ends before the far sinks switch.
     - high
     - a drive matrix extends each cell's load axis to its nets; the ECSM record runs to 0.999 of the swing and a holding resistance continues it.
     - the crossing times to 0.999 are measured in every characterisation run (``kupole/char/points.py``) and the output's ``tf`` resistance at the rail once per timing group, side state and edge, and both are written in the ECSM files (design review W2); ``tests/cases/drive.toml`` records each driven net's total and near-end capacitance, including the 1000 µm M4 T-tree at 324.15 fF driven by INVx8; ``kupole char`` extends each load axis to the largest total of its nets and refuses a committed index that falls short, with one line naming the cell, the net and its capacitance (``tests/test_drive.py``, and ``tests/test_bad_inputs.py``: ``test_an_index_short_of_the_drive_matrix_fails_before_any_run``); the run of ``make library`` at commit 6a75e56 refined every cell on the extended axes (NAND2x1p5 to 47.9 fF) with SIGNOFF PASS (``reports/library.md``). ``kupole check drive`` on the 1000 µm T-tree waits for ``kupole-spec:check:drive``.
   * - R7
     - One signoff configuration of 18 cells fails CI on the absent ones, and a 13-point index would take 53 minutes for one flavour.
     - high
     - two configurations, ``signoff/ci.toml`` (exactly the CI sample) and ``signoff/kupole.toml`` (all cells), both including ``signoff/kupole.limits.toml``; CI measures the committed refined index and never refines.
     - ``.ci/run``, which prints each stage's time; ``tests/cases/index.toml``.
   * - R8
     - Without a split of the 5% drive bound, refinement at 2.5% and a reduced-rise allowance leave almost nothing for the driver model.
     - medium
     - the split is fixed: ECSM interpolation 1%, reduced tree 0.5%, driver current model 2.5%, convolution and time step 1%, each measured on its own.
     - the interpolation share at every grid-cell centre in ``kupole check ecsm``; the other shares wait for the drive check (``kupole-spec:check:drive``), which prints each share.
   * - R9
     - float64 cancellation in pole-residue sums at high order gives -262144 V at the Elmore time of a 1000 µm M2 line.
     - medium
     - reject a model whose sum of abs(r/p) over abs(sum of r/p) exceeds 1e6.
     - the conditioning tests of ``tests/test_reduce.py``: a case just past 1e6 and one just under, and crowded centres.
   * - R10
     - A shielded root sees little more than its first segment early in the transition, so with the kit's load axis INVx8 leaves the family's voltage range below the lightest waveform.
     - high
     - every load axis starts at 0.36 fF or lower.
     - ``Characteriser.initial_index`` extends each cell's kit index down to 0.36 fF and below it to the smallest near-end capacitance of the nets it drives; in the run of ``make library`` at commit 6a75e56 INVx8 starts at 0.184 fF and XOR2xp5 at 0.23 fF, and the unseen points of ``tests/cases/unseen.toml`` include the first load interval of every cell (``kupole check ecsm`` there left XOR2xp5_R and XOR2xp5_SL out for a playback miss, listed); the driver models reach the same loads (``kupole check driver``). ``kupole check drive`` on the 150/60/100 µm T-tree waits for ``kupole-spec:check:drive``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The root of a resistively shielded net approaches the rail more slowly than the slowest capacitive-load waveform, and a ringing RLC net lifts it above the rail; in both the plan's driver current I(t, v) is undefined, so such nets get no result.
     - high
     - the driver is also characterised with its output forced to fixed voltages from below the slowest load waveform to beyond both rails, and that current is used wherever the root leaves the capacitive-load family; a root outside both stays an error.
     - the driver model (reference manual, section Driver model): held levels from -0.25 to 1.25 VDD, and ``kupole check driver`` into every table load at table slews and slew midpoints; its use on a net waits for ``kupole-spec:evaluate:driver`` and ``kupole-spec:check:drive``.
   * - S2
     - ``make library`` runs signoff, which judges only the NLDM Liberty, so ECSM sets of cells outside the CI sample would be delivered unchecked.
     - high
     - ``make library`` runs the ECSM playback and drive checks on every cell, flavour and corner it writes, and a cell that fails or was not checked is left out of the ECSM file and listed.
     - ``make library`` runs ``kupole check ecsm`` on every cell it writes and leaves a cell that misses out of the ECSM file; the drive check is not built (``kupole-spec:check:library-drive``).
   * - S3
     - The SPEF holds the whole sink load at ``snkK:A``, and a delay calculator adds the receiver's pin capacitance on top, so a correct calculator appears wrong against ngspice.
     - medium
     - deliver a receiver cell with zero input capacitance for the sinks, use it in the Verilog given to OpenSTA, and state in the net files that the SPEF holds the whole sink load.
     - ``kupole check read``: every sink of every net is a ``kupole_sink`` instance, and OpenSTA reports zero pin capacitance and the SPEF's whole capacitance on every RC net. The comparison of delays (``kupole-spec:check:sta``) is not built.
   * - S4
     - Gaver-Stehfest alone cannot meet 1% and 10 mV on ringing RLC nets or on the distributed line against LTRA, so its rows could never leave the pending list.
     - high
     - add an inversion with complex abscissae (the Euler method) for RLC and distributed responses, held to the same 1% and 10 mV on the same nets.
     - ``kupole check nets``: ``NAME/euler`` on every RLC net and ``NAME/ltra`` (the distributed form by the Euler method against LTRA) on every book net, all gates; the Euler study table in the reference manual; ``tests/test_euler.py``, an underdamped section against its closed form where Gaver-Stehfest misses.
   * - S5
     - The plan allowed a wider bound, up to twice the table's, for a class of arcs with a measured reason, so a cell could pass by a doubled bound.
     - high
     - no bound is widened: the manual states that a cell, arc or class that misses is left out and listed with its measured error, and no configuration sets signoff's ``wider`` key.
     - ``doc/manual.rst``, section Bounds; ``signoff/kupole.limits.toml``.

Third review
------------

The second review's answer to S1 and the changes of the same revision were reviewed again by reading the plan and running small ngspice decks. T1, T3 and T4 concern the driver model, which is not built; their rows name the pending parts that must answer them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - The driver current forced at fixed output levels, interpolated between table slews at equal absolute time, misses delay by up to 6% and slew by up to 6.4% on INVx8 with a falling output (80 and 160 ps to 120 ps), and the driver gate ran only at table slews.
     - high
     - interpolate on a time axis scaled by the input ramp and linearly in 1/slew; refine the sweep's slew axis until slew midpoints hold the driver share; run the driver gate at off-grid slews. Built, the scaled axis held INVx8 but missed BUFx4_R at every slew midpoint, by up to 16% of delay, because its output stage switches a first stage's delay after the input; each slew's current now carries the anchor and width of its switch at mid-swing, linear in slew between slews, and I_F is read at the same share of the width and weighted linearly in 1/slew (reference manual, section Driver model).
     - ``tests/test_driver.py``: ``test_interpolation_between_slews_off_the_grid_in_the_last_intervals`` (off the grid in v and t, in the last interval of both, on tables whose corners all differ), ``test_at_a_stored_slew_the_model_is_that_slews_table`` and ``test_a_slew_beyond_the_model_fails``; ``kupole check driver`` at every slew midpoint, in CI on INVx8_R and NAND2x1p5_R and in ``make library`` on every cell; the slew refinement of ``kupole char --refine --driver``. ``kupole check drive`` at unseen slews waits for ``kupole-spec:check:drive``.
   * - T2
     - One transient a point with a step limit from a transition interpolated in log load between the table's corners takes a step of 5.5 ps where 1.0 ps is due (INVx8, falling, 120 ps, 2.88 fF), and misses slew by 5.9% and delay by 1.6%.
     - high
     - interpolate the transition linearly in load, the stop time in log load; measure the policy against a quarter of its step on every table of the CI sample.
     - ``tests/test_points.py`` (the corner estimate by hand off the corners in both axes, a transition just inside and just past its factor, the rerun and its failure); ``kupole char --step-check`` in CI prints each table's worst error against a quarter of the step; signoff's ``rebuilt`` check of the sample.
   * - T3
     - The forced-output sweep finds no operating point on BUFx4 at mid-rail output levels, and NAND2x1p5 loses its operating point with a side input tied straight to the supply node.
     - high
     - start the forced source at the cell's own output level and ramp it to its target before the input edge; each side input on its own source; run every level of every cell in a test. Built, the held source at the cell's own level still had no operating point on BUFx4_L with A low, so it meets the output through a switch that closes after the free output's operating point; it passes 0.1 VDD toward mid-rail on its way, since a source flat from the operating point stalled the step control.
     - ``tests/test_forced.py``: ``test_every_level_of_every_side_state_runs_at_the_fastest_slew`` (all 31 levels of every side state of BUFx4, XOR2xp5 and MAJIxp5 in R, L and SL at 5 ps).
   * - T4
     - The forced-output sweep, 7290 runs a flavour, was left out of the CI time sum.
     - medium
     - count it in the sum, measure it in ``make bench``, use the fewest levels that hold the driver share, and run it in CI only for the cells of the drive check.
     - ``make bench``'s forced-sweep table (``reports/bench.md``); ``kupole check driver --levels-study`` in ``make library`` prints each model's worst error on every second, third and fifth level; the CI sample builds the models of INVx8_R and NAND2x1p5_R only, and ``.ci/run`` prints each stage's time; ``tests/test_bench.py``: ``test_the_bench_runs_one_point_of_each_policy_on_its_own_deck`` (the forced sweep's runs, levels and CPU).
   * - T5
     - The bench charged CharLib's policy with a process start per point, while CharLib runs ngspice in process and stops at its last measurement, so its ratio measured start-up.
     - medium
     - run both step policies through the same in-process ngspice, stopped at the same measured level; print the start-up cost as its own row.
     - ``make bench`` (``kupole/bench.py``) and ``tests/test_bench.py``.

Fourth review
-------------

U1, U2 and V4 concern step 5, the driver model and its evaluator, which is not built; their rows name the pending parts that must answer them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - U1
     - The evaluator's load was the reduced Y(s)/s. Behind 500 Ω and a 20 ps ramp, moment matching at s = 0 leaves the root delay of ``ttree_rc_m4_1000x300x200um_n50`` 6.7% off at order 7 and ``line_rc_m4_1000um_n50`` 0.8% off; equation 1.13 with Markov parameters gives unstable root responses from order 4. Both nets are in the drive matrix.
     - high
     - the driver's load is the exact Y(s)/s with every pole; the reduced Y(s)/s stays a gated study in ``kupole check nets``.
     - the study: ``kupole check nets``, the ``NAME/admittance`` items and their ``kupole-check:nets`` rows. The fix: not built, ``kupole-spec:evaluate:driver`` and ``kupole-spec:check:drive``.
   * - U2
     - Sink transfers taken from the root voltage need a forced-root pencil, which ``mna.pencil`` refuses (Rs = 0); held through 1 Ω every even order is refused on the book's T-trees, and no order up to 8 meets 5% or 2 ps on any of their twelve sinks under a 50 ps root ramp. On the 28 nets of the drive matrix the reducer met 0.5% and 10 mV at order 2 or 3.
     - high
     - a forced-root pencil; the order search offers every order, the tail cluster taking one pole or a pair; forced-root orders committed and gated per sink; the book's ringing nets are a study.
     - not built: ``kupole-spec:evaluate:driver`` (step 5, the evaluator with forced-root reduced transfers).
   * - U3
     - A SPEF from another tool, its ``*D_NET`` total written to six significant digits, is refused at a tolerance of 1e-9, so no external net can be read.
     - medium
     - the total is checked to half a unit in its last written digit, with V3's addition.
     - ``tests/test_nets.py``: ``test_total_is_held_to_half_a_unit_in_each_written_last_digit`` (just inside and just past the bound, in decimal, exponent and integer forms, the refusal naming its line), ``test_committed_nets_written_to_fewer_digits_are_read``; a ``*NAME_MAP`` is read (``test_name_map_is_read`` and its garbled cases).
   * - U4
     - The bench compared the step policies at CharLib's own step, where CharLib's runs cost 0.61 to 0.62 times ours at ten to a hundred times our error, so the goal, three times less CPU at an equal or smaller error, was never measured at an equal error.
     - medium
     - the bench halves CharLib's step from slew/8 until its worst delay and slew errors are both no larger than ours, to at most slew/512, and reports the CPU ratio there.
     - ``tests/test_bench.py``: ``test_the_search_halves_the_step_until_both_errors_reach_ours_and_stops_there``, ``test_a_step_just_past_our_error_on_delay_or_slew_goes_on_halving``, ``test_the_search_stops_at_slew_over_512_and_reports_a_lower_bound``, ``test_each_row_is_held_against_a_quarter_of_the_smaller_step_at_each_point``, ``test_a_reference_is_run_again_only_where_its_step_changes`` and the garbled cases; ``make bench`` at commit f68dae0 (reference manual, section Results).
   * - U5
     - BUFx4_L with A low: gmin and source stepping fail from a fresh start, and the workers had switched ngspice's transient operating point off, so the cell was left out; in one run a worker found the point after other decks, so the library depended on a worker's history.
     - high
     - as V1. ``optran``'s first field turns the first Newton iteration on, so the workers' ``optran 1 1 1 0 0 0`` was Newton first, then gmin and source stepping in one solve.
     - ``tests/test_char.py``: ``test_bufx4_rise_at_the_lowest_corner_is_measured`` (BUFx4_L found by gmin stepping alone, BUFx4_SL by the gmin stepping after a failed Newton); ``make library`` writes all eighteen cells (reference manual, section Results).
   * - V1
     - U5's fallback as first written (gmin stepping, source stepping, the transient operating point, then a final Newton solve) drops BUFx4_L again: the transient operating point ends with no DC solve, and a Newton solve seeded from its state fails at an internal node of the output stage. Newton first finds BUFx4_L with A low and its output free, but not with its output held at 0 V.
     - high
     - a fixed list of methods, each from a reset circuit: Newton with gmin stepping after it (``optran 1 1 0 0 0 0``), gmin stepping alone (``optran 0 1 0 0 0 0``), source stepping alone (``optran 0 0 1 0 0 0``); the first converged DC solve is taken and the stepping that found it recorded with the result; the transient operating point is not used, and a deck that no method solves is an error. The review's "Newton first", ``optran 0 1 1 0 0 0``, is gmin stepping with no Newton before it, and that is what finds BUFx4_L.
     - ``tests/test_operating_point.py``: BUFx4 in R, L and SL, A low and high, the output free and held at 0 V, 0.35 V and 0.7 V, first in a fresh worker and after decks of other cells, every two methods that converge within 1 µV on every node. Two held outputs, each at the level the cell drives, have no operating point by any method (the last two iterates of the supply's current stay apart) and stand on ``signoff/pending`` as ``kupole-test:operating-point`` rows. ``tests/test_spice.py`` holds the order of the methods, a failure after the operating point tried by one method only, and a deck with none an error.
   * - V2
     - The kit comparison was held to the 25% bound for plain netlists, but the kit's ``.sp`` netlists are Calibre xACT 3D extractions (34,965 capacitors in the L netlist), and the specification holds extracted netlists to 10%.
     - high
     - ``signoff/kupole.limits.toml`` tightens ``reference_plain_pct``, which signoff applies to ASAP7, to 10.
     - ``signoff run`` on the CI sample and the library; ``tests/test_kit.py``: ``test_the_kit_netlists_are_extractions_held_to_the_bound_for_extracted_netlists``.
   * - V3
     - U3's tolerance ignored the rounding of the ``*CAP`` entries: nets written with ``%.6g`` were refused in 388 of 2598 cases (``line_rc_m2_2um_n1`` into 10 fF: a gap of 5.8e-5 against 5e-5), and with ``%.4f`` in 1951.
     - medium
     - half a unit of the total's last digit plus half a unit of each entry's.
     - ``tests/test_nets.py``: ``test_committed_nets_written_to_fewer_digits_are_read`` (every committed net in ``%.6g`` and ``%.4f``), ``test_line_into_ten_femtofarads_written_to_six_digits`` (read at the review's figures, refused just past the combined bound).
   * - V4
     - The CI time sum left out the driver gate's runs at slew midpoints (2160 to 3744 a flavour) and the forced sweep's inserted slews (810 runs each), so a sample sized at 45 minutes could end past 60.
     - medium
     - both stages counted; the sample sized on measured stage times.
     - ``make bench``'s forced-sweep table counts a table's sweep runs and the gate's runs at its slew midpoints; ``build/lib/summary.json`` counts each cell's forced runs, those of inserted slews among them; the CI sample builds and gates the driver models of INVx8_R and NAND2x1p5_R, and ``.ci/run`` prints each stage's time (reference manual, section Driver model). ``kupole check drive`` waits for ``kupole-spec:check:drive``.

Fifth review
------------

A review measured the landed project against real inputs: a routed SPEF from the installed OpenROAD flow, a second simulation of the ECSM file, and about 170 bad inputs. All five rows are answered here.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - The routed ``gcd`` SPEF of the installed OpenROAD flow (431 nets, NS and PF units, ``*PORTS``, ``*P`` ports, ``*D`` fields on every ``*I`` line, 2786 coupling pairs, 1503 zero entries, totals that include coupling) was refused whole at ``*PORTS``, and each net cut from it on ``*D`` or ``*P``. Once read, 380 of its 796 sinks hold no capacitance (``PIN_CAP NONE``), and the pencil refused a sink without capacitance (``_232_``, sink ``_456_:B1``).
     - high
     - the file is a fixture (``tests/fixtures/gcd/``, with the script that ran the flow); the reader takes what OpenRCX writes and most of what IEEE 1481 allows (the rest stands on ``signoff/pending`` as ``kupole-spec:nets:spef-other-tools``), grounds each coupling capacitance at its full value on the net's own node and holds the total against ground plus coupling; the exact model eliminates every node without capacitance before the eigenproblem and gives a bare sink the response of the node it hangs from; ``check read`` reads the fixture with its routed Verilog, and ``check nets`` runs the exact and reduced models on a committed list of its nets. Its nets stay out of the drive matrix.
     - ``tests/test_spef.py`` (each construct read, each refusal with its file and line, ``test_routed_gcd_is_read_whole``); ``tests/test_nodes_without_capacitance.py`` (the closed form, the hand-merged tree, and ``test_elmore_delay_of_the_routed_net_by_hand`` on ``_232_``, within 1e-6); ``tests/test_routed.py``; the items ``gcd`` of ``kupole check read`` and the nets of ``tests/cases/gcd_nets.csv`` in ``kupole check nets``.
   * - W2
     - The ECSM holding resistance was each run's tail time constant over its load, not a resistance: against the output's DC resistance at the rail it was within 0.2% only on INVx8_R at its heaviest point, 24% high on NAND2x1p5_R pin A rising at 23.04 fF (2086 Ω against 1677 Ω) and 85 times at 0.36 fF, and linear interpolation gave a light unseen load 29.6 times the run's tail constant. Holding the output to measure it fails on BUFx4_L (no operating point near 0 V), and side states differ by up to 2.0 times (XOR2xp5_R fall).
     - medium
     - ngspice's ``tf`` at the free operating point, the output unloaded and not held, once per timing group, side state and edge (``decks/holding.sp``); each table point stores the value of the side state whose run it holds. The run's tail time constant stays a measured figure of each point, in no file. ``kupole check ecsm`` holds the file's interpolated resistance at every unseen point within the ``tf`` values that the corners of its grid cell hold, widened by 1%, from its own runs.
     - ``tests/test_holding.py``: ``test_tf_against_a_small_current_drawn_from_the_output`` (within 1% of a 0.25 µA pull on INVx8_R, NAND2x1p5_R and AOI22xp5_R in two side states; the other edge lies 2.6% to 27% away), ``test_the_stored_resistance_at_a_light_and_a_heavy_load``, ``test_the_stored_resistance_follows_the_side_state_of_each_point`` and ``test_every_cell_and_side_state_has_a_holding_resistance``; ``tests/test_playback.py``: ``test_holding_resistance_just_past_one_percent_beyond_its_range`` and ``test_a_pulling_resistance_unit_of_one_ohm_fails``; ``make library`` (reference manual, section ECSM).
   * - W3
     - ``make bench`` took 1129 of 2241 s of CI at commit 0e4c5d3, before step 5 adds its stages, and its ratio moves with the machine's load (INVx8_R 5.07 to 9.42, AOI22xp5_R 3.49 to 6.25 across runs), so it cannot be a gate.
     - medium
     - the bench leaves CI: ``make test`` no longer runs it. ``make library`` runs it on the first table of each of the six R cells, one process a cell, and writes ``reports/bench.md``, which names its run. A unit test runs one table point of each policy through the bench's own deck and worker.
     - ``tests/test_bench.py``: ``test_the_bench_runs_one_point_of_each_policy_on_its_own_deck``, ``test_the_bench_writes_its_figures_and_report_whole_once_every_cell_is_measured`` and the search's stop-rule tests; ``reports/bench.md``.
   * - W4
     - The ECSM gate held delay and slew only, so every other crossing was free: the 0.999 crossing of every rise point made ten times late passed. A 10 mV bound on the outer crossings alone fails correct models: BUFx4_R falling at 240.4 ps and 1.547 fF is 1.4 ps early at every crossing (delay -1.95%), 22.4 mV at 0.95 where the edge moves 17 mV/ps.
     - high
     - every crossing from 0.1 to 0.9 of the swing within 5% or 2 ps of the cell's; every other crossing within 5% or 2 ps in time, or 10 mV in voltage, whichever is looser, the voltage error being the time error at the cell's own rate through that fraction; a crossing miss is a playback miss. The file's index is held to the committed one relatively, with no absolute tolerance.
     - ``tests/test_playback.py``: ``test_inner_crossing_just_past_its_time_bound``, ``test_outer_crossing_just_past_its_time_or_voltage_bound``, ``test_bufx4_one_and_a_half_picoseconds_early_everywhere_passes``, ``test_bufx4_last_crossing_ten_times_late_fails``, ``test_playback_of_a_file_whose_last_rise_crossing_is_ten_times_late``, ``test_an_index_just_past_the_committed_one`` and ``test_an_ecsm_file_whose_load_unit_is_picofarads``; the fault ``xor_ecsm_swap`` in ``signoff run``.
   * - W5
     - A listed miss excused any size of miss: a waveform tripled at one grid point passed as "51 of 128, +31.895%" where the row states 50 and -1.983%. Comparing with the written figure alone fails an identical rerun (-1.98321% against -1.983%), and one centre at 0.9976 of its share moves the count on a 0.24% change. The limits file held the corners and the library paths, which follow the implementation, beside the specification's limits, so it could not be locked.
     - medium
     - a miss carries its figures, and its row must state each: a figure is excused up to its written value plus half a unit of its last written digit plus 1% of itself, and a count grows only by items beyond their bound by more than 1% of it. ``signoff/kupole.limits.toml`` holds only the kind, the kit and ``[limits]``; the ``[[corner]]`` entry stands in ``signoff/ci.toml`` and in ``signoff/kupole.toml``.
     - ``tests/test_pending.py``: ``test_an_identical_rerun_passes``, ``test_a_figure_just_within_and_just_past_the_margin``, ``test_the_count_grows_only_by_items_beyond_the_margin``, ``test_the_tripled_waveform_fails_on_its_count_and_its_delay``, ``test_a_missing_or_garbled_figure_fails`` and ``test_every_committed_row_of_a_measured_miss_states_its_figures``; ``tests/test_playback.py``: ``test_the_count_of_centres_grows_only_beyond_the_margin``; ``signoff validate`` on the three files; ``tests/test_bad_inputs.py``: ``test_the_corner_is_read_from_the_configuration_and_its_includes``, ``test_a_corner_other_than_tt_fails_before_any_run`` and ``test_each_signoff_configuration_holds_the_tt_corner_and_the_limits_file_none``.

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - OpenSTA 3.1 reads a SPEF ``*INDUC`` section without a warning but drops the inductors, and with them the series path of every RLC section: on ``ttree_rlc_book_in1cm`` it sees 45 fF of 2800 fF and leaves both sinks unannotated. The plan expected it to see R and C.
     - high
     - none in the SPEF, which is correct; the read check tests annotation and capacitance, not only warnings, and lists each RLC net. The OpenSTA peer comparison must give OpenSTA a view of each RLC net without its inductors and say so beside the net.
     - ``kupole check read``: the 12 ``kupole-check:read`` rows of ``signoff/pending``; ``kupole-spec:check:sta``.
   * - B2
     - The ramp response v(t) = g(t) - g(t - T) of design review R1 cancels on a slow net under a fast ramp: g grows as t/T, and Gaver-Stehfest holds g only to the rounding of its largest weight (1.6e12 at M = 10). At M = 10 (the check's measurement at commit b78226a), ``ttree_rc_m4_1000x300x200um_n50`` under its 20 ps ramp shows a false overshoot of 61 mV and a slew 1.9% off the pole-residue response, and ``line_rc_m2_1000um_n50`` 32 mV and 0.59%; in the study the largest pointwise error of an RC net is 6.1% of the swing. R1's figure of about 1e-7 of the swing holds only where the net is about as fast as the ramp.
     - high
     - M is the measured best of the study over these nets, 7, where the largest error of any RC net is 0.0054% of the swing; the book's M = 10 is a row of the study
     - ``kupole check nets``: Gaver-Stehfest on every RC net is a gate; the study table in the reference manual
   * - B3
     - The reduced Y(s)/s does not reproduce the root voltage of a long net: moment matching at s = 0 keeps the slow modes, while the root's edge under a 20 ps ramp is set by the fast ones. No order up to 8 holds 0.5% at the root of the three 1000 µm asap7 lines, ``ttree_rc_m4_1000x300x200um_n50`` (6.7% of delay at its closest) and ``ttree_rlc_m6_500x200x300um_n25``, nor of the six book RLC nets. On ``line_rc_m4_1000um_n50`` orders 9 and 10 give an unstable root and 11 to 20 exceed the conditioning limit (a one-off run at commit e4d12ae); the other figures are from the reduction report's run at f69cf36.
     - high
     - none yet; each of the 12 admittances (with ``line_rlc_m6_1000um_n50`` since B6) stands on ``signoff/pending`` with its closest errors. The evaluator must not use a listed admittance.
     - ``kupole check nets``: the ``NAME/admittance`` items.
   * - B4
     - The forced levels of the plan, -0.15 to 1.15 VDD, are short of the transistor-level cell's own excursions: NAND2x1p5_R at 5 ps into 0.184 fF dips to -0.112 V (-0.16 VDD) with B falling and rises to 0.811 V (1.16 VDD) with B rising, and its model at 0.36 fF left the levels.
     - high
     - 31 levels from -0.25 to 1.25 VDD, 0.05 VDD apart as before.
     - ``tests/test_driver.py``: ``test_an_output_beyond_the_levels_fails``; ``kupole check driver`` at the 5 ps slew and the lightest load of every cell.
   * - B5
     - A timing group of several side states holds at each point the delay of the slowest and the greatest slew of any, while a driver model is one side state's. Gated against those table values, AOI22xp5_R's models missed at 92 slew-midpoint points with 13 slews, the worst slew 8.0% short at 280 ps and 0.36 fF, where side states differ by more than the gate's share (the run of ``make library`` at commit 2c016ce, stopped after that cell).
     - medium
     - each model is the side state slowest at the most index points, its C_o fitted on that state's runs, and the gate holds it against that state's runs; which state the tables hold is the tables' figure, not the model's.
     - ``kupole check driver`` on AOI22xp5 and MAJIxp5 in ``make library``; ``tests/test_driver.py``: ``test_the_side_state_held_at_most_points_is_chosen``.
   * - B6
     - The admittance of ``line_rlc_m6_1000um_n50`` was committed at order 8, where it met its bounds; a clean clone's ``.ci/run`` at commit b534153, on an AVX2 machine, found no order, its order-8 root delay 8.5% early, and the signoff faults that run ``kupole check nets`` failed with it. Its residues solve a moment-matching system of condition 4.1e15, so its figures follow the rounding of the BLAS kernel: under four OpenBLAS and numpy SIMD settings of one machine the same order gave -8.5%, -0.42% and +5.24%, and orders 7 and 8 of five other long admittances moved by up to 34 times a bound.
     - high
     - an order whose moment-matching system, each column scaled to unit length, is conditioned beyond 1e8 is refused; up to 9.2e7 no figure moved by more than 0.0026 of its bound across the four settings. The admittance of ``line_rlc_m6_1000um_n50`` stands on the pending list, and the closest orders of four listed admittances moved from 7 or 8 to 6.
     - ``tests/test_reduce.py``: ``test_matching_condition_of_two_poles_by_hand``, ``test_matching_guard_just_past_and_just_under_its_bound`` and ``test_long_rlc_line_admittance_is_refused_where_rounding_sets_it``; ``kupole check nets`` with ``tests/cases/orders.csv``.
