=====================================
cumdelay design review: findings table
=====================================

1. Scope
========

This table carries every finding of the design review of the architecture (findings R1 to
R10 and B1 to B5), the cases of the second review of the architecture (C1 and C2), and the
cases met while building the libraries, the device tables, the solver, the distributions
and the chains (D1 to D22). For each it gives the failing case in brief, its severity, the
fix or the reason for none, and the test or run that covers it, or the part of the work
that will. Section 3 carries the findings of the review of the turn-2 changes (T1 to T6),
section 7 those of the third review (V0a, V0b and V1 to V5), section 8 those of the
fourth review (W0a, W0b and W1 to W5), and section 9 those of the fifth review (X1 to X8)
and two filed later (X9 and X10).

2. Findings
===========

The findings are listed below in the review's order.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - ngspice's default gmin of 1e-12 S is larger than the sub-threshold leakage and moved
       levels and delays by up to a factor of seven.
     - high
     - Every deck template sets ``gmin=1e-18``, and the locked signoff limits pass the same
       value in ``[spice] options``.
     - ``crates/charz/tests/decks.rs`` (every template carries the option); the signoff run
       re-simulates arcs, capacitance and leakage at the configured gmin.
   * - R2
     - ``set rndseed`` inside ``.control`` did not fix the mismatch draw.
     - high
     - The seed is ``.option seed=N`` in the netlist of each sample deck.
     - ``delvto.rs``: seed 7 of inv_2 run twice in two folders gives the same four
       ``delvto`` values.
   * - R3
     - ``reset`` drew a new mismatch sample inside one sample's deck.
     - high
     - Sample decks change sources and the load with ``alter`` only, print ``delvto`` of
       every device after every analysis, and the run fails when a value changes.
     - ``delvto.rs``: a deck whose ``delvto`` is altered between analyses fails. The case
       itself did not reproduce: with ``.option seed=7`` ngspice 45 reloads the circuit on
       ``reset`` with the same draws, so ``delvto_changed_by_reset_fails`` stands as an
       ignored known miss. ``decks.rs`` requires that no template holds ``reset`` or
       ``alterparam``.
   * - R4
     - The paired replay applied the nominal ``delvto`` twice.
     - high
     - The replay shift is the sample's ``delvto`` less the same instance's value at
       ``tt``; the tables carry a threshold-shift axis.
     - ``cumdelay mc`` records every instance's ``delvto`` at ``tt`` (the typical deck) and
       in every sample. The device tables carry the shift as an axis swept by altering
       ``delvto``, and ``threshold_shift_lookup_matches_ngspice_with_that_delvto``
       (``crates/devtab/tests/ngspice.rs``) compares a shifted lookup with an ngspice operating
       point. ``cumdelay mc`` replays every sample on the solver with the shift from a
       recorded draw, and ``recorded_sample_replays_within_the_pair_bound_and_its_mirror_does_not``
       (``crates/charz/tests/replay.rs``) fails with the shift's sign reversed.
   * - R5
     - Tables of terminal drain current break the log transform.
     - high
     - Channel current, junction currents and terminal charges are tabulated apart.
     - ``cumdelay tables --check`` compares every stored quantity with ngspice operating points
       (``reports/device_tables.md``). ``pfet_terminal_currents_match_ngspice`` and
       ``nfet_with_source_above_drain_matches_ngspice`` compare terminal currents with the
       supplies' currents. See also D5 to D7.
   * - R6
     - Table ranges too small at the grid edges and for mismatch.
     - high
     - Full range to 2.3 V, threshold-shift axis to 6 sigma, lookups outside fail.
     - ``lookup_just_outside_each_axis_fails_and_counts`` (``interpolation.rs``); the solver
       stops on any lookup outside a table, and ``cumdelay proof`` at 1.8 V runs edges down to
       11 ps with none.
   * - R7
     - A CDF not fitted to the 50 samples that judge it fails a perfect model.
     - high
     - Each fit is judged against its own samples; every figure is printed with its
       sampling floor; cross-engine figures gate nothing.
     - ``cumdelay fit`` and ``reports/first_cells_0v30.md``; ``crates/stats/tests``
       (figures, floors, gate just past 0.05).
   * - R8
     - Chain increments from ramp-driven stages are biased.
     - high
     - Increments from a short chain of real cells.
     - Chains, pending ``cumdelay:chains``.
   * - R9
     - The doubled-length nfet is a weak fault at 0.3 V.
     - high
     - The chain study also runs at 1.8 V; the fault's entry names the check it fails.
     - Chains, pending ``cumdelay:faults:nfet_length_doubled``.
   * - R10
     - Solver values plus interpolation could miss signoff's 5%.
     - medium
     - NLDM tables are written from ngspice with signoff's simulator settings
       (``method=gear``, ``reltol=1e-3``, ``chgtol=1e-16``, ``gmin=1e-18``).
     - ``decks.rs``; the signoff run's arcs check.
   * - B1
     - One ngspice deck cannot hold the solver's extra draws.
     - high
     - One deck per sample with one instance; extra draws in Rust from measured
       ``delvto`` statistics.
     - ``montecarlo.rs`` builds one deck per seed. ``cumdelay delvto`` measures the
       standard deviation per size from 500 draws in decks of 25 instances
       (``reports/delvto_statistics.md``, beside the kit's own expression for two sizes).
   * - B2
     - At 50 samples the 0.05 gate sits at the noise floor of unfitted figures.
     - high
     - As R7.
     - As R7.
   * - B3
     - The clean 7 inv_2 chain already misses the composition bound.
     - high
     - None to the bound; the chain stands pending with its figure.
     - Chains, pending ``cumdelay:chains``.
   * - B4
     - Device tables give NaN at Vds = 0 and were too narrow for mismatch.
     - high
     - The Vds = 0 row holds its limit; shift axis over 0.35 V.
     - ``current_just_above_zero_vds_matches_ngspice`` (``ngspice.rs``) compares lookups at
       1.3 mV and 3.1 mV with ngspice operating points; every table loads without a NaN.
   * - B5
     - CI overran its 60 minutes; the inv_2 rise slew at 60 fF passed the transition axis.
     - high
     - Process-section chains and the 16-bit adder in the release run only; budgets
       confirmed by timed runs; ``max_capacitance`` keeps slews inside the axis.
     - ``.ci/run`` prints each step's time. The transition axis ends at 1 ms (see C1), and
       ``max_capacitance`` is computed from the measured slews (``nominal.rs`` tests). Circuits
       above 40 unknowns are solved by rsparse's sparse LU (``dense_and_sparse_agree``).
   * - C1
     - At slow input edges the Vdd/2 delay is negative, where an IG does not exist.
     - high
     - Where any sample is zero or negative, the IG was fitted to the time from the input
       ramp's start. That origin rule was replaced by the shifted IG (V0b), whose location is
       fitted below the earliest sample.
     - Holds: ``negative_delay.rs`` measures the inv_2 fall delay at 1.8 V, 1.5 ns and
       0.5 fF as -77.5 ps, and at 0.3 V the same delay crosses zero near 1.26 ms at 0.5 fF.
       ``negative_delay.rs`` fits the shifted IG to delays of both signs, where the plain IG
       is not defined. At 0.3 V the relative
       3% midpoint bound cannot be met at that zero crossing, so the transition axis ends
       at 1 ms and stands pending (``cumdelay:grid:tt_025C_0v30:transition_axis``). IG fits
       at every grid point come with the solver.
   * - C2
     - IG skewness at CV 0.71 is about 2.1, beyond the 0.995 a skew-normal can have, so
       OpenSTA's skew_normal mode cannot match the LVF moments.
     - high
     - An arc whose fitted skewness passes the skew-normal limit, or whose OpenSTA early and
       late delays miss the Monte Carlo quantiles, is left out of the LVF tables and listed.
     - Holds: ``reports/first_cells_0v30.md`` prints the fitted skewness of every arc
       against 0.995. No moment tables are written. The LVF early and late sigma are checked
       in OpenSTA by ``cumdelay lib`` (``sta/lvf_check.tcl``) within 0.5% of the IG
       quantiles, and an arc that misses is written without LVF and must be pending.

3. Findings of the review of the turn-2 changes
===============================================

The findings of the review of the turn-2 changes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - Negative delays leave the IG, and so the early and late sigma, undefined.
     - high
     - The origin rule of this review (the IG fitted from the ramp's start where any sample is
       zero or negative) was replaced at the third review by the shifted IG (V0b), whose
       location lies below the earliest sample and is taken into every written delay.
     - ``samples_that_straddle_zero_get_a_location_below_the_earliest`` (``gridstats.rs``:
       delays of both signs, the written mean equal to the sample mean, the quantiles on the
       delay axis); ``sigma_puts_nominal_plus_and_minus_three_sigma_on_the_ig_quantiles``
       (``write.rs``, an edge whose location lies before the delay origin). The IG file holds
       gamma at every grid point.
   * - T2
     - The solver's IG gate judged a fit against 50 samples it was not fitted to.
     - high
     - The gated second fit is the IG fitted to the solver's replays of exactly the ngspice
       seeds and judged against those ngspice samples; grid fits are judged against their own
       samples.
     - ``cumdelay fit`` (second fit of every arc and edge, 0.0186 to 0.0317 for the CI cells in
       the CI flow) and ``cumdelay lib``, which fails on a second-fit miss that is not pending.
       ``cumdelay stats`` fits the IG to 2,000 recorded draws at each reference point, judges it
       against its own samples and prints its figure against the 50 ngspice samples beside the
       floor at that size (``reports/distributions_0v30.md``).
   * - T3
     - The mean library's gate mixed engines and seed counts.
     - high
     - One seed list for the library and its check, written in the library's comment; the
       mean axes refined on the mean surface by the 3% midpoint rule.
     - ``a_seed_list_other_than_the_library_s_is_refused_naming_both`` (``meancheck.rs``);
       ``cumdelay stats`` prints each arc's refinement rounds (inv_2 A 17 by 13 to 20 by 16 in
       four rounds); ``cumdelay mean --check`` at 45 committed points off the grid
       (``tests/cases/mean/``). The solver's own error at the reference point is at most 0.039
       of the 5% pair bound in the CI flow.
   * - T4
     - The mean library was read by no tool in CI.
     - medium
     - The library stays out of signoff under the project row ``cumdelay:mean_library``,
       whose reason starts with 'tool:', and two own checks stand in.
     - The mean accuracy gate (``cumdelay mean --check``, a CI step) and
       ``crates/liberty/tests/committed.rs``, where OpenSTA reads the committed mean library
       with warnings counted and Yosys maps a majority gate onto it. CI also compares the
       committed sample with the library it builds.
   * - T5
     - The CI budget did not close for the fallback sample of inv_2, nand2_1 and fa_2.
     - high
     - Monte Carlo in batch decks with a first window of twice the nominal one, doubled only
       for samples that did not switch; the central cells characterised in the release run.
     - Timed (D11): one fa_2 solver event takes 99 ms against 5.8 ms for inv_2, and the CI
       cells' grid statistics with their 2,000-draw sets took 618 s on 2 cores in a clean-clone CI run. fa_2 stays out of the CI cells
       (pending ``cumdelay:ci:fa_2``), and the Table 4-4 Monte Carlo of xor3_1 and maj3_1 runs
       in CI (``cumdelay table-4-4``).
   * - T6
     - Dropping samples that outlast their window biases mu low and lambda high.
     - high
     - A sample that has not switched runs again with its window doubled, up to six times;
       one that still has not enters every fit as right-censored at its window.
     - ``censored.rs`` (``crates/stats/tests``): on IG draws cut at a window, the censored fit
       lies within 0.04 standard errors of mu and lambda and the dropping fit 5.5 and 4.8 away;
       ``run_samples`` in ``montecarlo.rs``; the count per arc in the cells report.

4. Findings of the first two libraries
======================================

The cases below were met while building the 0.3 V and 1.8 V libraries. Each names the run
or test that showed it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - finding
     - case
     - severity
     - fix
     - covered by
   * - D1
     - A relative midpoint bound has no meaning where a delay crosses zero. At 1.8 V the
       inv_2 fall delay at the kit's 1.5 ns row is negative, and with a relative 3% alone
       the refinement of ``cumdelay char --corner tt_025C_1v80`` still missed by 11% after
       five rounds on a 28 by 31 grid.
     - high
     - A midpoint passes within 3% of ngspice or within 2 ps, whichever is larger, the
       absolute floor that the specification pairs with its own 5% arc bound. At 1.8 V all
       three arcs then pass in three rounds. At 0.3 V the floor changes nothing, so the
       transition axis there ends at 1 ms (see C1).
     - ``nominal.rs`` test ``midpoint_bound_is_three_percent`` (cases just past 3% and just
       past 2 ps); pending row ``cumdelay:grid:tt_025C_0v30:transition_axis``.
   * - D2
     - Loading the kit's models through ``combined/sky130.lib.spice`` took 11.8 s per
       ngspice process on this machine, against 4.7 s in the architecture's unit costs,
       while a 0.3 V transient took tens of milliseconds.
     - medium
     - Each refinement round puts all of an arc's new points into one deck; Monte Carlo
       keeps one deck per sample as required.
     - The CI step times printed by ``.ci/run``.
   * - D3
     - A largest step of 1/500 of the window moved the inv_2 fall delay at 0.3 V, 5 us and
       11 fF by 0.8%, and the eight-times-longer sample window by 3.8%.
     - medium
     - The largest step is 1/2000 of the nominal window, in sample decks too (0.04%).
     - The typical-deck column of ``reports/first_cells_0v30.md`` equals the table value.
   * - D4
     - At 1.8 V our cell_rise tables lie about 12% above the kit's, though plain netlists
       are expected to be faster than the kit's extracted ones.
     - low
     - None yet. The median of all entries, 6.05%, is inside the 25% bound.
     - ``reports/kit_comparison_1v80.md``.

5. Findings of the device tables and the solver
===============================================

The cases below were met while building the device tables and the solver. Each names the
run or test that showed it and the one that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - finding
     - case
     - severity
     - fix
     - covered by
   * - D5
     - BSIM4's junction capacitance steps at 0 V. For nfet_01v8 0.65/0.15 the source
       junction gave 1.542e-16 F at -5 mV and 1.316e-16 F at +5 mV in an ngspice dc sweep, so a
       cubic across 0 V missed ngspice's junction capacitance by up to 18% near it.
     - medium
     - The junction tables are two pieces that meet at 0 V, each end sampled at 1 nV from it on
       its own side.
     - ``capbd`` and ``capbs`` of ``cumdelay tables --check``, worst 0.003%.
   * - D6
     - The internal source and drain resistance moves each junction off its terminal voltage:
       at 0.19 mA an nfet_01v8 0.65/0.15 source junction sat at 0.2617 V with 0.2858 V at the
       terminal, and junction curves in terminal voltage missed the junction currents by up to
       491% at 1.8 V.
     - high
     - Junction currents are stored at every table point and interpolated through the
       junction's own voltage, the inverse of a 5 mV junction curve; junction charges follow
       that voltage.
     - ``ibd`` and ``ibs`` of ``cumdelay tables --check``, worst 0.26%, except one point of
       pfet_01v8_hvt 0.42/0.15 (pending row).
   * - D7
     - ngspice's ``qg``, ``qd`` and ``qs`` leave out the gate overlap charges. Over a 0.3 V gate
       ramp of nfet_01v8 0.65/0.15 the integrated gate current was 1.677e-16 C against a change
       of ``qg`` of 7.17e-17 C, and the first solver proof ran the 7 inv_2 chain 50% fast.
     - high
     - Overlap charges are integrated from small-signal capacitances at 1 MHz less the
       intrinsic ``cdg`` and ``csg``, against gate-drain and gate-source voltage.
     - ``gate_charge_with_overlaps_matches_an_ngspice_ramp`` (0.004%) and
       ``drain_charge_with_junction_and_overlap_matches_an_ngspice_ramp`` (0.03%);
       ``cgdo`` and ``cgso`` of the table check.
   * - D8
     - The 2%-of-supply step rule watched the unknown nodes only, so steps grew across a fast
       input ramp while the output had barely moved. ``cumdelay char --engine solver`` gave an
       inv_2 fall delay 13% short of ngspice at 1 us and 4 fF, and refined its grid to 30 by 29.
     - high
     - Driven nodes obey the same share per step.
     - ``driven_node_moves_at_most_the_step_share`` (``linear_circuits.rs``). The solver's
       grids now equal ngspice's (inv_2 17 by 13), and ``cumdelay proof`` passes with a worst
       point at 0.08 of its bound (``reports/solver_proof.md``).
   * - D9
     - BSIM4 clamps its sub-threshold exponent near 1e-36 A, so ln(id) bends where a cubic
       cannot follow it. With the full range's starting axes the check missed 1% of channel
       current by up to 17%, also at vds = 11.5 mV in strong inversion (9%) and near the ends of
       the 100 mV shift axis (up to 1.9%).
     - medium
     - The first vds interval was halved three times, vds up to 0.15 V once, and the shift
       axis once. Halving vgs below -0.8 V did not help (18.8% against 17.3% for the nfet) and
       was taken out. The remaining misses all lie below 7e-32 A.
     - Nine pending rows ``cumdelay:tables:*/25C/full`` with their figures
       (``reports/device_tables.md``).
   * - D10
     - The architecture gives 13.1 mV for the ``delvto`` standard deviation of pfet_01v8_hvt
       1.0/0.15; 500 draws gave 14.79 mV, and the kit's own mismatch expression 14.20 mV.
     - low
     - None; the measured figure is reported beside the kit's expression.
     - ``reports/delvto_statistics.md``.

6. Findings of the distributions
================================

The cases below were met while building the paired replay, the grid statistics, the mean
library and LVF. Each names the run or test that showed it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - finding
     - case
     - severity
     - fix
     - covered by
   * - D11
     - fa_2 does not fit the CI run. ``cumdelay char`` of all six cells at 0.3 V took 2550 s
       on 5 parallel jobs, with each fa_2 deck of 400 transients near 10 min. One fa_2 solver
       event (``cumdelay point``, 5 us and 11.1 fF) took 99 ms on one thread, so its grid
       statistics, 18 arcs of some 200 points with 50 seeds, come to about 5 core-hours.
     - high
     - The CI cells stay inv_2 and nand2_1. fa_2 is characterised and sampled in the release
       run only.
     - Pending rows ``cumdelay:ci:fa_2`` and ``cumdelay:cells:fa_2``.
   * - D12
     - At the release run's reference points (seeds 1 to 50) the IG misses 0.05 on 14 of the
       76 edges of the central cells: 5 of maj3_1 up to 0.202, where one sample of 50 did not
       switch and CV reaches 2.9, 4 of xor3_1 from 0.053 to 0.092, and 5 of fa_2 SUM from
       0.055 to 0.062. The lognormal fits better on 13 of the 14.
     - medium
     - The shifted IG (V0b) and sample outcomes (V0a). In the release run of the third
       review's changes (``config/release.toml``, seeds 1 to 50) the shifted IG passes on all
       82 edges, worst 0.0499 on xor3_1 C_A0B0 rise, and so does the second fit. maj3_1's
       seed 13 is counted as a failure on four edges, not fitted, and the cell is left out
       of the release library; the rows ``cumdelay:ig:*`` and ``cumdelay:ig_solver:*`` were
       removed.
     - The release run's ``cumdelay fit`` (``reports/central_cells_0v30.md``).
   * - D13
     - The solver's grid fits miss 0.05 at slow input edges of the falling output: 13 of 221
       points of inv_2 (worst 0.179), 21 of 144 of nand2_1 A (0.122) and 13 of 156 of
       nand2_1 B (0.267). Every delay there is positive, so no offset is fitted, but some
       samples lie near zero and the mean of 1/x drives lambda down (CV up to 2.4).
     - medium
     - The shifted IG (V0b). With it every point of the CI cells' mean grids passes, worst
       0.0357 (inv_2), 0.0329 (nand2_1 A) and 0.0313 (nand2_1 B) in the CI flow of this
       machine, and the rows ``cumdelay:ig_grid:*`` were removed.
     - ``cumdelay lib`` fails on a grid miss that is not pending;
       ``grid_misses_count_every_point_past_the_bound_and_name_the_worst`` (``write.rs``).
   * - D14
     - A device table was stored under the hash of its sweep deck alone, so a table assembled
       by an earlier version of the assembly (before the junction inversion to 1 nV) was read
       again after the code changed. The LVF and mean tables built on such a cache differed
       from a clean clone's in the ninth digit, and CI's comparison of the committed mean
       library with the built one failed on it.
     - medium
     - The assembly is named in ``ASSEMBLY`` (``crates/devtab/src/store.rs``), which is part
       of every table's key, and the committed libraries are those of a clean-clone CI run.
     - The ``mean_sample`` step of ``.ci/run`` and signoff's ``rebuilt`` check, which compare
       the committed files with the ones just built.
   * - D15
     - With the shifted IG, the fall slew of inv_2 at two slow-input points of its nominal
       grid (200 us and 11 fF, 280 us and 16 fF) has its location just above the smallest of
       the 50 samples and above the nominal slew, so the quantile at Phi(-3) lies 0.043% and
       0.113% above the nominal value and the early sigma would be negative.
     - low
     - A sigma is never negative. Where the nominal value lies beyond a quantile by at most
       the LVF check's relative bound (0.5%), that sigma is written as zero, which places the
       early or late value within the same bound of the quantile; further out the arc has
       no LVF tables and its cell is left out of the library.
     - ``a_nominal_value_just_beyond_a_quantile_gets_a_zero_sigma_and_just_past_the_bound_none``
       and ``a_nominal_value_outside_the_quantiles_has_no_lvf`` (``write.rs``).

   * - D16
     - A clean-clone CI run on 2 cores took 4677 s, over its 60 minutes. On the same day the
       unchanged solver of the earlier commit ran one inv_2 transient (``cumdelay point``,
       5 us and 11.1 fF) in 18 ms against 5.8 ms when D11 was measured, and the cargo build
       took 238 s against 79 s, so the machine ran about three times slower. The grid
       statistics took 1676 s of the run, three quarters of it in table lookups, each of
       which summed 256 table rows although a sample's threshold shift is fixed for its
       whole transient.
     - high
     - Each device's table is collapsed along the threshold-shift axis once per transient,
       node by node as the transient first needs it (``Slice`` in
       ``crates/devtab/src/table.rs``), so a lookup sums 64 rows. Its values equal the full
       lookup but for rounding: the mean library moved by at most 6.7e-10 of a value. The
       grid statistics' time per transient fell from 45.4 to 21.1 ms (inv_2) and from 48.4 to
       22.1 ms (nand2_1) on 6 threads of this machine. The rest of the solver's speed goal
       stands pending (``cumdelay:solver_speed``).
     - ``slice_equals_the_full_lookup_off_the_grid_in_all_four_axes``,
       ``slice_equals_the_full_lookup_in_the_last_interval_of_each_axis``,
       ``a_slice_reuses_its_nodes_and_a_new_shift_collapses_them_again`` and
       ``slice_terminals_equal_the_tables_and_outside_points_fail_and_count``
       (``crates/devtab/tests/interpolation.rs``); CI's solver proof, paired replay and
       second fit.
   * - D17
     - With the collapsed lookup, ``cumdelay point --seed 1 --repeat 20`` (release run's
       tables, 5 us, 11 fF, 2.36 ms window) took 19.7 ms for inv_2 and 282 ms for fa_2 per
       transient. ``perf record`` of the same runs put 70% of the inv_2 transient in
       ``Slice::lookup`` and 16% in the junction and overlap curves, with the node stamps
       and scattered rows of each lookup's 64 nodes among its hottest loads. Every Newton
       iteration and every accepted step looked up every device, although most devices of
       a larger cell hardly move within a step.
     - medium
     - A slice holds the 64 nodes of its last lookup's block side by side and contracts
       them one axis at a time (AVX where the processor has it, with the same sums in the
       same order, so the bits do not change). Axis and curve intervals are tried first
       where the last lookup fell. A device none of whose terminals moved more than
       ``BYPASS_VOLTS`` (10 uV) since its last lookup is moved along that lookup's Jacobian,
       which leaves out at most 1.3e-7 of its current at -40 C. The same ``point`` runs then
       took 6.0 ms and 86 ms, and the CI flow's grid statistics 7.1 ms (inv_2) and 6.7 ms
       (nand2_1) per transient on 5 threads against 19.0 and 20.0 ms in a clean-clone CI run
       of commit 1ec303d on 2 cores. The
       speed run (``reports/solver_speed.md``) gives ratios to batched ngspice of 105
       (inv_2) and 216 (nand2_1) at 0.3 V, 27 to 45 for the four larger cells and 84 and
       99 at 1.8 V, so the goal stands pending for six of the eight cases
       (``cumdelay:solver_speed``). A predictor that started Newton from each node's slope
       over the last step cut fa_2's iterations from 1634 to 1236 but raised its lookups
       from 19513 to 22318, because the predicted start left the bypass, and was dropped.
     - ``a_device_within_the_bypass_is_moved_and_one_just_past_it_is_looked_up``
       (``crates/solver/tests/bypass.rs``),
       ``a_lookup_just_past_its_block_refills_and_equals_the_full_lookup`` and
       ``slice_terminals_along_a_sweep_equal_the_tables_as_curve_intervals_change``
       (``crates/devtab/tests/interpolation.rs``),
       ``both_contraction_paths_give_the_same_bits`` and
       ``interval_near_equals_the_interval_from_every_hint`` (unit tests of ``devtab``),
       ``solver_meets_the_reference_figures_within_a_thousandth``
       (``crates/charz/tests/solver_reference.rs``: the six cells against the solver of
       05ca2ea within 0.1%, measured within 1.2e-8); CI's solver proof, paired replay and
       second fit.
   * - D18
     - The 4-bit fa_2 ripple (176 devices, 74 unknowns, so the sparse LU) took 2.7 s of one
       thread per solver sample. ``perf record`` of it put the sparse LU's fill-reducing
       ordering, redone at every Newton iteration, and the entry-by-entry assembly through an
       ordered map ahead of the device lookups; each factorisation also allocated its factors
       at the ordering's first guess of their size. Each step was sized for the whole 2%
       share at the last step's slope, so a node that began to switch was rejected: 704 of
       2,042 steps of seed 2, and 5,945 Newton iterations.
     - high
     - The sparse pattern, its compressed columns and its ordering are kept until an entry is
       added at a new position, and the factors are sized from the last factorisation with a
       column to spare. The next step is sized for ``STEP_SAFETY`` (0.9) of the share. Seed 2
       then rejected 38 steps and took 4,104 iterations, and seed 3's transient took 0.41 s
       against 1.16 s. In the timed chain run (D19) an adder sample took 0.82 s of one
       thread with both cores busy. The speed run of ``reports/solver_speed.md`` was not
       repeated after this change, because it reads the release run's characterisation,
       which this build does not hold, so its figures are those of the earlier solver.
     - ``sparse_pattern_is_kept_across_values_and_grows_with_a_new_entry`` and
       ``dense_and_sparse_agree`` (``crates/solver/src/linear.rs``);
       ``solver_meets_the_reference_figures_within_a_thousandth``
       (``crates/charz/tests/solver_reference.rs``: the six cells within 3.4e-4 of the
       reference after the change); CI's solver proof, paired replays and second fits.
   * - D19
     - Timed on 2 cores (``cumdelay chain``, 50 ngspice and 1,000 solver samples per chain,
       both cores busy), the three chains took 43 min against the CI budget's 8 min. The 7
       inv_2 chain took 66 s of ngspice samples, 129 s of draw record, 3 s of replay and
       52 s of solver samples; the 5 and2_4 chain 145, 237, 4 and 104 s; the 4-bit adder 799,
       597, 19 and 412 s. The draw record costs 0.26, 0.47 and 1.19 s of one thread per seed,
       because each ``reset`` evaluates every device's mismatch parameters again, and the
       adder's ngspice sample about 32 s of one thread, with its slow samples run again at
       doubled windows. A clean-clone CI run before the chains took 51 min on 2 cores.
       Doubling the chains' largest ngspice step cut the adder's transient from 9 to 2.5 s
       and moved its crossing times by at most 0.05%, but moved the 7 inv_2 chain's first
       output by 1.9%, so it was not adopted.
     - high
     - CI runs the 7 inv_2 chain at 0.3 V with the full counts (about 4 min). The 5 and2_4
       chain and the 4-bit adder run in the chain run, whose report
       (``reports/chains_0v30.md``) is committed, and the overrun stands pending with its
       figures (``cumdelay:ci:chains``). No count is lowered and no gate is eased.
     - CI's ``chain_0v30`` step; ``reports/chains_0v30.md``.
   * - D20
     - The 7 inv_2 chain at 1.8 V, timed on 2 cores with both cores busy, took 71 s of ngspice
       samples, 140 s of draw record, 7 s of replay and 92 s of solver samples. The draw deck
       held the corner's supply, so the record of the same netlist, section, temperature and
       seeds was simulated again at each supply, though ``delvto`` does not depend on it.
     - medium
     - The draw deck holds its supplies at 0 V and names no corner, so one record serves every
       supply at a temperature from the ngspice cache. Each sample deck still prints its own
       ``delvto``, which ``RecordedDraws::check_printed`` compares with the record by seed. The
       0.3 V chain run after the change gave the same figures as before it (0.0408 and 0.0331).
     - CI's ``chain_0v30`` and ``chain_1v80`` steps; ``check_printed`` in every chain run.
   * - D21
     - Timed paths. OpenSTA 3.1 on the CI library put the 7 inv_2 chain at 0.3 V 0.45% under
       ngspice's nominal chain on the rising input and 0.43% over on the falling one, and at
       1.8 V 2.2% and 1.7% over. In POCV normal mode at quantile 3 its late sigma of the chain
       at 0.3 V was 41 and 44 us, the root-sum-of-squares of the stages' table sigmas, where
       the solver's 1,000 chain samples spread by 63 and 67 us and their stage increments' own
       root-sum-of-squares was 44 and 48 us: the stages covary.
     - medium
     - ``cumdelay paths`` gates the nominal path at 10% on every chain and edge; the POCV
       arrivals are printed beside the chain Monte Carlo's quantiles and the composed IG's,
       and gate nothing. A chain whose cells the library lacks stands pending by name.
     - ``a_path_just_past_ten_percent_fails_on_either_side``,
       ``an_opensta_run_that_cannot_read_the_netlist_fails`` and
       ``pocv_arrivals_of_a_one_stage_path_are_the_ig_quantiles``
       (``crates/cumdelay/src/paths.rs``); CI's ``paths_0v30`` and ``paths_1v80`` steps.
   * - D22
     - The doubled-nfet fault, measured on 4 threads with ``cumdelay chain --corner
       tt_025C_1v80 --chain inv_2x7``. Planted in the ngspice decks alone, it moved
       ngspice's nominal chain by 3.6% on the rising input and 7.6% on the falling one, so the
       timed path missed by 1.4% and 5.5% and the worst pair stood at 0.755 of the 10% bound:
       neither check catches it. Planted on both engines, the pairs stay at 0.036 of the bound
       and the composed prediction from the first 4 stages misses the whole chain at 0.4731 and
       0.5000 against 0.0323 and 0.0407 on the clean chain, because the chain's spread at
       1.8 V is 1.1 to 1.3% of its mean (the square root of mu over lambda of the composed IG).
       The faulty run took 255 s on 4 threads with its device
       table of the 0.30 um nfet.
     - medium
     - The fault's entry (``signoff/cumdelay_1v80.toml``) plants it on both engines and names
       the 1.8 V composition gate. Its rebuild does not fit CI's signoff line, so the entry
       runs with ``signoff run --release`` only, and the row
       ``cumdelay:faults:nfet_length_doubled`` stands pending with these figures.
     - ``tests/faults/nfet_length_doubled.patch``; the fault runs named in this row.

7. Findings of the third review
===============================

The findings of the third review, and the two review measurements before it (V0a and V0b),
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - V0a
     - A maj3_1 sample that never switches (seed 13, output near 0.298 V at the input vector
       010) was censored after six window doublings and fitted as a long delay.
     - high
     - Every sample runs an operating point at each input vector of its arc, in the same
       batch deck and draw, and the solver replay does the same with the sample's shifts.
       Each edge is switched, slow or failed; a failed edge has no delay, is never run again
       or censored, and is counted as k of n with a 95% Clopper-Pearson interval.
     - ``a_sample_whose_output_holds_the_wrong_level_fails_and_its_neighbour_switches``
       (``crates/charz/tests/batch.rs``, ngspice, seeds 12 and 13); ``classify`` and
       ``read_arc`` tests in ``montecarlo.rs`` (levels just inside and past each slew
       threshold, a failed sample never run again, garbled levels); ``pair_shares`` and
       ``pair_histogram`` count outcomes that differ between engines as misses;
       ``crates/stats/tests/binomial.rs``; ``defective_figures_of_four_delays_and_one_failure_by_hand``
       (``crates/stats/tests/figures.rs``), where a failure enters the judged CDF as its
       defect; the release run's ``cumdelay mc``.
   * - V0b
     - The origin rule switched the model on one sample (inv_2 fall at 350 us and 1.5 fF).
     - high
     - The shifted IG by maximum likelihood: a profile search over ln(x_min - gamma) from
       1e-4 to 1e4 times the sample spread, 20 points a decade, then golden-section
       refinement. The plain IG, the lognormal and the normal are fitted beside it, and a
       family that cannot be fitted is printed as not defined with its reason.
     - ``crates/stats/tests/shifted.rs`` (200 draws of a known shifted IG recover its three
       parameters within 2 standard errors; the fitted log-likelihood is at least that at
       every location of a 2,000-point grid); ``four_fits`` tests in ``fit.rs``; the CI
       flow's fits, second fits and grid statistics (D13).
   * - V1
     - An edge with failures would be timed with a sigma of zero.
     - high
     - A cell with a failed sample on any edge, in any sample set, is left out of that
       corner's nominal and mean libraries and listed under signoff's key for a missing
       cell with k of n per edge. A cell without grid statistics, or with an arc whose LVF
       tables cannot be formed, is left out the same way, and the writer refuses a library
       in which a timing group has delay tables without its sigma tables.
     - ``a_cell_with_one_failed_sample_is_left_out_and_names_the_edge``,
       ``a_cell_without_failures_is_written_with_every_sigma_table`` (``write.rs``);
       ``crates/liberty/tests/coverage.rs``; ``every_delay_table_of_a_committed_lvf_library_has_its_sigma``
       (``crates/liberty/tests/committed.rs``).
   * - V2
     - Shifted-IG increments make a composed chain depend on skewness noise.
     - high
     - Chain increments from the plain IG of cumulative delays, the deliverable's form; the
       linear rule on the shifted IG's gamma, mu and lambda is printed beside and gates
       nothing, and it has no increments where a short-chain output is fitted at the normal
       limit.
     - ``linear_prediction`` and ``shifted_prediction`` (``crates/cumdelay/src/composition.rs``);
       ``linear_rule_matches_the_hand_formula_on_an_inverter_chain``,
       ``linear_rule_is_exact_for_fully_correlated_stages`` and
       ``variance_additive_matches_convolution_and_lambda_composed_as_mu_does_not``
       (``crates/stats/tests/compose.rs``);
       ``exchanged_increments_fail_an_inverter_chain_that_the_linear_rule_passes``
       (``composition.rs``); the chain run of ``reports/chains_0v30.md``.
   * - V3
     - The chain line of the CI budget did not close.
     - high
     - 1,000 solver samples per chain, set from a timed adder sample and draw record. Timed
       on 2 cores (D19), the three chains take 43 min, so CI runs the 7 inv_2 chain at 50
       ngspice and 1,000 solver samples and the other two run in the chain run, pending
       ``cumdelay:ci:chains``.
     - D19; CI's ``chain_0v30`` step; ``reports/chains_0v30.md``.
   * - V4
     - The closed-form inner fit ignored censored samples.
     - medium
     - Where any sample is censored, mu and lambda are maximised numerically at every
       location, so the fit is a maximisation over all three parameters.
     - ``censored_fit_is_at_least_a_three_parameter_brute_force_grid``
       (``crates/stats/tests/shifted.rs``).
   * - V5
     - The normal limit overflowed the IG CDF.
     - medium
     - A fit whose maximum lies at the far end of the search is stored as a normal with a
       flag. The IG CDF's second term is exp(2 lambda/mu + ln Phi(-b)) with a log-Phi that
       holds in the far tail, and every gate fails on a figure that is not finite.
     - ``normal_sample_is_fitted_at_the_normal_limit_within_its_floor`` (``shifted.rs``);
       ``cdf_matches_integrated_density_at_mu_over_sd_of_100_and_of_the_search_bound`` and
       ``log_normal_cdf_matches_ln_phi_and_the_tail_series`` (``crates/stats/tests/ig.rs``);
       ``gate_a_rounding_step_either_side_of_the_bound_and_on_non_numbers``
       (``crates/stats/tests/figures.rs``).

8. Findings of the fourth review
================================

The findings of the fourth review, and the two review measurements before it (W0a and W0b),
are listed below with the parts of the release run in committed steps that answer them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - W0a
     - The shifted IG's in-sample figure flatters it at 50 samples: the CI fit of inv_2's
       falling output scored 0.025 against its own samples and 0.041 against 200 held-out
       ngspice samples.
     - medium
     - The reference step at seeds 1 to 200 fits each family to seeds 1 to 50, as the CI
       fit does, and judges it against seeds 51 to 200; the distributions report prints
       that figure beside the in-sample one for inv_2 and nand2_1 and gates nothing.
     - ``held_out`` and
       ``the_held_out_figure_judges_the_ci_fit_against_the_later_seeds_only``
       (``crates/cumdelay/src/release.rs``, the figure by hand on five later samples);
       section 2 of ``reports/distributions_0v30.md`` and section 3 of
       ``reports/release_0v30.md``. Measured there: the shifted IG fitted to seeds 1 to 50
       scored 0.0253 against its own samples and 0.0766 against seeds 51 to 200 on inv_2's
       falling output, and 0.0276 against 0.0829 on nand2_1's B rising output; across the
       seven release cells it exceeded 0.05 out of sample on 29 of 84 edges, the plain IG on
       32, the lognormal on 31 and the normal on 54 (of these, fa_2's 36 edges gave 8, 13, 17
       and 23).
   * - W0b
     - xor3_1's grid misses at 50 seeds are a sampling effect.
     - medium
     - xor3_1's grid ran at seeds 1 to 200 in three parts by input pin, each committed as
       it completed (``cumdelay release --step grid --arc``) and merged into its grid step.
       B_A0C1, which missed at 50 seeds (worst 0.0672), passes at every point (worst
       0.0378); C_A0B0's rising output still misses at 25 of 270 points (worst 0.0557,
       against 0.0846 at 50 seeds), so the release assembly leaves xor3_1 out, as it now
       leaves out every cell whose grid misses 0.05, buf_2 at 0.0503 among them. The 50-seed
       figures of the other arcs were not kept, so only these two arcs are compared.
     - ``a_grid_split_into_two_arc_groups_gives_the_unsplit_grid`` (a second computation
       on nand2_1), ``grid_parts_merge_in_the_cells_order_only_when_each_arc_is_in_one_part``
       and ``a_grid_misses_where_a_point_passes_0_05_or_has_no_figure_on_either_edge``
       (``release.rs``); section 4 of ``reports/release_0v30.md``; the
       ``cumdelay:ig_grid:xor3_1/C_A0B0/rise`` row.
   * - W1
     - Step results keyed by the configuration alone go stale.
     - high
     - ``cumdelay release`` writes one file per step and cell under ``lib/release/CORNER/``,
       under a temporary name renamed when complete. Its key hashes the cell's netlist and
       settings, the corner's settings and the kit's paths, the seed list, the keys of the
       step files it read, the device table and draw record keys, the check points it read,
       and every source file of the solver, devtab, charz, stats, spice and ngspice crates,
       the deck templates by name and the program's files that compute a step; a deck added
       later that no step reads (the static failure table's) enters no key. Before the
       decks were named, every file of the folder entered the keys, so xor3_1's B and C grid
       parts, begun by a build of that time after the static deck was added, hashed it.
       ``cumdelay release --rekey`` rewrites a file's key with this build's where the file
       carries exactly the key that this build computes with every file of the folder
       hashed, and leaves any other key alone. A step whose file carries the
       key the build computes is not run again; ``cumdelay lib`` refuses another key, and
       the refused step must stand pending under ``cumdelay:release_steps:CORNER/STEP_CELL``.
     - ``the_key_changes_with_the_seeds_a_table_key_or_a_source``,
       ``source_digests_follow_the_step_sources_and_no_other_file``,
       ``a_file_with_another_key_is_stale_and_one_without_its_needs_too`` and
       ``a_written_step_reads_back_and_a_garbled_or_half_written_one_fails`` and
       ``a_key_taken_with_the_folder_of_decks_is_rewritten_only_where_it_is_that_key``
       (``release.rs``); CI's ``release_0v30`` step, which checks every key. A resume run:
       in a fresh worktree and build folder, with inv_2's reference and mean steps removed,
       ``cumdelay --config config/release.toml release --cell inv_2`` left the nominal and
       grid steps as current, ran the two again under the same keys, and the libraries
       assembled from them were byte-identical to those of the committed steps. The IG file
       differed in one number, the second fit's gamma of inv_2's rising output (-1.73892e-6
       against -1.73893e-6 s), because the solver's replays of the same draws, on
       byte-identical device tables, differed in their last bits (about 1e-15 of each
       delay) between the two runs; this stands pending as
       ``cumdelay:release_steps:bitwise_replay``.
   * - W2
     - The 200-seed mean check had no cost line and no committed results.
     - high
     - The mean step runs ngspice at 2 points per arc of ``tests/cases/mean/release_CORNER.toml``
       (one in the last interval of each axis) at seeds 1 to 200, one cell per step, and
       commits each point's means; ``cumdelay lib`` compares the assembled mean library with
       them at 5% or 2 ps, an accuracy gate.
     - ``MeasuredArc`` and ``compare`` (``crates/cumdelay/src/meancheck.rs``, shared with
       CI's mean check); CI's ``release_0v30`` step.
   * - W3
     - The corner reference rule missed its own 0.3 V anchor.
     - high
     - Not built here: the corners issue builds the rule.
     - ``cumdelay:corners:*`` rows.
   * - W4
     - The corners would have shipped 50-seed statistics.
     - high
     - The release steps run at seeds 1 to 200 at every corner; the corners issue runs them
       at the other corners.
     - ``cumdelay:corners:*`` rows.
   * - W5
     - Committed release files would pass 15 MB in three corners.
     - medium
     - Only step files are committed, every number that is not a count to six significant
       digits, the grid points as arrays of the gated family's parameters, counts and
       figures, each file gzip-compressed JSON (layout 2); the libraries and the IG file are
       assembled from them. ``cumdelay release --repack`` rewrote the 21 plain files of
       layout 1 at ``tt_025C_0v30`` (924,635 bytes) as 229,271 bytes with the same keys and
       values, and the release libraries assembled from them were byte-identical to those
       that CI's ``release_0v30`` step of dc81866 assembled from the plain files.
     - ``step_files_just_past_the_corner_limit_fail``,
       ``the_committed_step_files_of_every_corner_fit_their_limit`` and
       ``a_plain_step_file_is_refused_until_repacked_with_its_values_and_key``
       (``release.rs``).

9. Findings of the fifth review
===============================

The findings of the fifth review, and the review measurement before it (X1), are listed
below with the chain step of the release run that answers them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - X1
     - The solver's chain samples hid a composition miss: on the 7 inv_2 chain with a
       rising input at 0.3 V the linear rule from the solver's short chain scored 0.041
       against the solver's 1,000 samples and 0.062 and 0.063 against two sets of 200
       ngspice samples.
     - high
     - The chain step commits 200 ngspice samples of every chain (seeds 1 to 200), and the
       deciding prediction and the solver's plain IG at the last output are gated against
       them; the solver's own samples give comparisons only.
     - ``a_prediction_fitted_to_solver_samples_ten_percent_wider_passes_them_and_fails_ngspice``
       (``crates/cumdelay/src/composition.rs``); CI's ``chain_0v30`` and ``chain_1v80``
       steps. Measured in ``reports/chains_0v30.md``: the linear rule on inv_2x7's rising
       input scored 0.0408 against the solver's samples and 0.0621 against the
       200 ngspice samples, and stands pending as
       ``cumdelay:chains:inv_2x7/tt_025C_0v30/rise``.
   * - X2
     - A committed verdict goes stale when the code it judges changes, and CI then passes.
     - high
     - The ngspice blocks are keyed by what ngspice read alone, so a change to the fits or
       the composition leaves them current, and every fit, prediction and figure is
       recomputed from them on every run of ``cumdelay chain``. The 7 inv_2 chain at both
       supplies runs with 1,000 fresh solver samples, and its regression check (the
       solver's prediction against those samples) is gated at 0.05.
     - The fault ``tests/faults/increments_exchanged.patch`` (``signoff/cumdelay_0v30.toml``),
       which exchanges the increments in the composition code with every committed file
       untouched. In a copy on 2 cores its command (the inverter chain's fresh solver samples and
       the other chains from their committed steps, 37 s) missed on both inverter edges (0.0746
       and 0.1109 against 0.0621 and 0.0347) and in the regression check (0.0935 and 0.1263), and
       the committed steps stayed current; ``exchanged_increments_fail_an_inverter_chain_that_the_linear_rule_passes``
       (``composition.rs``).
   * - X3
     - The ngspice-increment prediction is judged on the samples it was fitted to.
     - high
     - It is printed as the deliverable's form, marked in sample, with no floor, and gates
       nothing; the solver-increment prediction decides.
     - ``exchanged_increments_fail_an_inverter_chain_that_the_linear_rule_passes``
       (its figure has no floor); section 3 of ``reports/chains_0v30.md``.
   * - X4
     - Seed blocks could not be merged from fitted parameters.
     - high
     - Each block commits its crossing times and outcomes; the blocks are merged into seeds 1
       to 200 before any fit, and a missing, stale or overlapping block leaves the step
       incomplete, which must stand on ``signoff/pending`` as
       ``cumdelay:release_steps:CORNER/chain_NAME``.
     - ``two_blocks_merged_give_the_figures_of_one_unsplit_step``,
       ``blocks_merge_in_seed_order_and_a_missing_one_leaves_the_reference_incomplete`` and
       ``a_stale_or_missing_block_leaves_no_reference_and_a_garbled_file_fails``
       (``crates/cumdelay/src/chainstep.rs``), and
       ``an_incomplete_or_stale_step_must_stand_pending_and_a_current_one_may_not``
       (``chain.rs``); the 4-bit adder's reference at 0.3 V committed in two blocks.
   * - X5
     - The doubled-nfet fault would no longer reach the composition.
     - high
     - The fault's entry names the regression check, which the copy computes afresh from its
       own solver samples; the copy's stale ngspice reference prints its own message, which
       no entry accepts.
     - ``a_stale_chain_step_prints_its_own_message_which_no_fault_entry_accepts``
       (``chain.rs``); the entry of ``signoff/cumdelay_1v80.toml``. In a copy on 2 cores its command took 174 s
       and the regression check missed at 0.4731 and 0.5000 (0.0323 and 0.0407 clean), beside
       the stale reference's own message. It does not fit CI's signoff line, so it keeps
       ``release = true`` and stands pending as ``cumdelay:faults:nfet_length_doubled``.
   * - X6
     - The CI budget added up to 60.5 minutes.
     - low
     - CI runs the 7 inv_2 chain at both supplies and judges the other chains from their
       committed steps, simulating nothing for them.
     - The clean-clone CI run of a2f0901 on 2 cores took 1807 s in all, of which the
       ``chain_0v30`` step took 123 s, ``chain_1v80`` 66 s and ``signoff_0v30``, with the
       increments-exchanged fault, 253 s.
   * - X7
     - Section 12 of the architecture still judged composition against 2,000 solver samples.
     - low
     - The composition check is the solver-increment prediction against 200 ngspice samples
       of the chain step.
     - ``gate_messages`` (``chain.rs``), which every ``cumdelay chain`` run applies.
   * - X8
     - The chain steps' costs left out the solver and the 16-bit transient length.
     - low
     - Each chain step records its wall time and threads per file, and the chain reports
       print them with the ngspice and solver core-seconds.
     - Section 6 of ``reports/chains_0v30.md``. On 8 threads the 4-bit adder's two blocks of
       ngspice samples took 543 and 404 s, most of it in the slow samples' reruns, which run in
       one deck per window; the solver part took 67 s with its draw record from the cache.
   * - X9
     - At a 1.5 ns input the 1.8 V inv_2 chain timed 10.5% slow: whole-swing charge
       overstated the gate load before its output switched.
     - medium
     - Liberty takes each pin's charge until its own output crossing (``pins.rs``).
     - ``tests/cases/paths/`` in CI.
   * - X10
     - A 0.3 V inv_2 and nand2_1 path with a fanout of three timed 10.1% fast: ramp-made
       tables miss a cell output's slow tail.
     - low
     - Its class takes a 20% bound, with the measured reason in its case.
     - ``tests/cases/paths/tt_025C_0v30.toml`` in CI.
