Design review
=============

The design review of the architecture found seven faults (rows 1 to 7), a second review added three cases (rows S1 to S3), and the review of the change to one ngspice session per cell found six faults (rows R1 to R6). Rows D1 and D2 are faults found while the MVTM solve, the ngspice reference and the drive command were built, and rows D3 to D5 while the remaining cells were characterised (issue 4). Rows D6 and D7 are defects found by running the written library as a user would, and rows M2 and M4 are two findings of the review of the driver methods and the load range. All four are fixed by the load range work (issue 15). Rows M1, M3 and M8 are findings of the same review that the sweep and its accuracy gate cover (issue 16), and rows M5 to M7 and M9 are those that the table current source covers (issue 17). Rows P1 and P2 are findings of the review of the OpenSTA peer, paths, playback and the next release, which the OpenSTA peer covers (issue 23), row P3 is the finding of the same review that the library file and the Yosys mapping cover (issue 24), row P4 is the one that the whole timed paths cover (issue 25), with row D8, a defect of OpenSTA's SDF that they found, and row P5 is the one that the playback covers (issue 26), with row D9, a weakness of the table current source's solve that the playback found. Rows G1 and G2 are the findings of a mapped design timed against ngspice, which the repair of the timing groups and the input capacitance covers (issue 31). Row G3 is the finding of short timed paths into a few pins (issue 42), and row G4 that of slow drivers into many pins, which the delay matching over three drivers and one to 16 copies covers in part (issue 46). Row G5 is the finding that those runs start from rest (issue 49). Rows X1 and X4 are findings of the review of crosstalk, whose groundwork covers them (issue 32); the rest of X1 comes with the coupled solve. The whole paths also close the path part of row P2. A row is fixed when its fix is in the code and the test or run that covers it is part of ``make check``. Parts that are not built yet stand on the pending list. Issue numbers refer to the project's issue list, in which issue 3 is the MVTM solve, issue 5 the sweep as first planned and issue 16 the sweep that replaced it.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 28 23 10

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 1
     - An IHP run leaves the kit's ``.spiceinit`` in the worker's run folder. The next sky130 run on that worker reads it and looks for the OSDI files under ``$PDK_ROOT/$PDK`` with ``PDK=sky130A``. ngspice prints ``Error opening osdi lib``, and every later sky130 run on that worker fails. The cache key also left out the ``.spiceinit``, its OSDI files, ``PDK``, ``PDK_ROOT`` and the files that the model section includes through the source path, so a changed kit could return stale results.
     - high
     - One run folder per kit and worker. The ``.spiceinit`` is written or removed before every run, and ``PDK`` and ``PDK_ROOT`` are set for every run. The cache key follows every include transitively and adds the ``.spiceinit`` text, the OSDI files, both variables and the ngspice version.
     - ``tests/test_spice.py`` runs a sky130 deck after an IHP deck in the same worker, and checks that a changed included file misses the cache.
     - fixed
   * - 2
     - The planted fault that reads the load axis in pF as fF. The misread axis ends far below every Cd,p of the drive solve, so the accuracy gate would stop on an error that the load lies outside the axis, and a crash is no catch.
     - high
     - The Liberty is written from the stored table file through the same reader as the MVTM solve, so the misread axis gives wrong Liberty values. A load outside the axis stays an error and is never counted as a catch. The accuracy gate gets a load whose Cd,p stays inside the axis under both readings (``pi:Cn=0.6f,R=20,Cf=0.3f``).
     - ``tests/faults/load_axis_pf_as_ff.patch``, which must fail signoff ``arcs`` on value on nand2_1 of both kits (the A to Y falling delay between grid points). The load ``pi:Cn=0.6f,R=20,Cf=0.3f`` is among the axis loads of the load axis pre-pass (``AXIS_LOADS`` in ``src/numthreshwave/axes.py``) and among the held-out loads of the accuracy gate (``tests/cases/rc_heldout.csv``) at every slew class on every cell. ``tests/test_sweep.py::test_cd_wrong_interval_fault_fails_the_gate_on_value`` runs the gate with the planted MVTM fault and checks that it fails on value and not on an error.
     - fixed
   * - 3
     - sg13g2_buf_8, A to X falling, 20 ps slew, ``pi:Cn=2f,R=1022,Cf=200f``. The resistor holds the far end back, so its crossing falls in the tail beyond the last threshold, and a straight tail gives a wire delay 6.4 % short of ngspice. Near the rail Cd,p grows well past Cn + Cf and past the 1 pF top of the planned load axis.
     - high
     - V thresholds from 0.05 to 0.95 in steps of 0.05, and 0.98. The load axis top is set per cell and is then extended by a pre-pass until no Cd,p of the sweep loads reaches it (at most three rounds). The bracket search of the solve stays inside the axis, and a Cd,p beyond it is an error that names the value and the axis end.
     - ``tests/test_drive.py::test_finding_three_buffer_solves_inside_the_axis`` solves sg13g2_buf_8 A to X falling at 20 ps on ``pi:Cn=2f,R=1022,Cf=200f`` and ``pi:Cn=20f,R=500,Cf=480f`` with every Cd,p inside the load axis. ``test_capacitance_past_a_cut_axis_names_both_values`` in the same file and ``tests/test_mvtm.py::test_capacitance_past_axis_top_names_both_values`` check the error past the axis top, and ``tests/test_axes.py`` checks the pre-pass. Both loads are held-out loads of the accuracy gate at every slew class on both buf_8 cells (``make sweep``).
     - fixed
   * - 4
     - sg13g2_inv_2, rising output into 1 pF at a 5 ps slew. The transient stopped at 99 % of the swing, yet the full C·VDD² was subtracted, so the internal energy came out negative. The bias of 0.01·C·VDD² puts large loads outside signoff's factor of 1.35.
     - medium
     - The load's share is the charge that the load received in the window (C·VDD·Δv_out). The window ends after the input ramp has finished and the output has settled within 0.1 % of the rail.
     - ``tests/test_energy.py`` compares the internal energy of inv_2 at a large load with a hand calculation, for a rising output on both kits and a falling output on IHP.
     - fixed
   * - 5
     - sky130_fd_sc_hd__inv_2, A to Y falling, at the centre of one grid cell (1082 ps, 4.5 fF). Bilinear interpolation misses ngspice by 5.4 ps against 2 ps allowed, because the planned axes step by more than a factor of two. signoff's check between grid points fails.
     - high
     - After the first grid the centre of every grid cell is simulated, and an axis point is added wherever the interpolation error of delay or transition exceeds 2.5 % or 1 ps. At most three rounds and 16 points on each axis. Liberty and T(V, C) keep the same axes.
     - ``tests/test_refine.py`` checks that refinement adds a point on a table with a known bend. signoff ``arcs`` checks the delays between grid points.
     - fixed
   * - 6
     - ``pi:Cn=2f,R=342,Cf=200f`` with a 20 ps ramp, a row of the grid. The source paper's own MVTM misses the bounds there (gate delay −2.1 ps and near-end slew −16 % on slide 12), and the buf_8 cells of both kits are shielded in the same way. The plan had no error budget for table error, V spacing or the first step.
     - high
     - The gate's error budget allows at most 1 % for table interpolation and 0.3 ps for the ngspice time step, and leaves the rest to the method. The V spacing is 0.05. The MVTM work starts with a risk run on buf_8 and and2_4 at Cn = 2 fF with R = 342 Ω and 1022 Ω, and the design changes (for example with thresholds placed at the waveform's knee) if the slew still misses.
     - The risk run's report, ``reports/risk-run.md`` (written by ``python -m numthreshwave.risk``), gives each figure's error against ngspice and its split into table, time step and method. Then the accuracy gate on the grid (``tests/cases/rc_grid.csv`` in ``make sweep``), which judges every arc of the CI cells at this load and the rest of the grid.
     - V spacing, solve, risk run and gate built. The run found the table and time step parts below 1 ps, and method errors past the bounds on the two-stage drivers at Cn = 2 fF, which thresholds every 0.01 of the swing do not mend. The gate confirms them, and every arc and slew class that misses stands on the pending list as a ``numthreshwave:drive:KIT/CELL/ARC@CLASS`` row with its worst error, slew and load.
   * - 7
     - One ``tran`` line for every point of a deck. The fastest ramp sets a small largest step for every point, and the slowest point sets the stop for all of them. sky130 xor2_1 rising into 1 pF needs 537,000 steps, and characterisation grows to 46 to 50 minutes on 2 cores.
     - medium
     - One ``tran`` per point. Its largest step is a fiftieth of the smaller of its own ramp and expected output transition, and its stop comes from the previous load's crossings at the same slew. The load axis top is set per cell, so weak cells do not run to large loads. The budget is recomputed from measured step costs.
     - ``tests/test_steps.py`` checks the step and stop of each point. ``make check`` prints the characterisation time of each kit.
     - fixed
   * - S1
     - One timing group per pin pair holds the slowest side state's delay. For xor2 and mux2 the faster side state then gets a delay that is too long, which hides hold failures on that path.
     - high
     - One timing group per side state, with ``when``, ``sdf_cond`` and its own ``timing_sense``, after the unconditional groups, which a tool that reads no condition uses for every state. The unconditional groups are one per sense of the pin pair, each with the slowest state of that sense (row G1): a ``non_unate`` group, as first written, charged both input edges with the worse sense. inv_2, nand2_1, and2 and buf_8 have one side state per arc and are not affected.
     - ``tests/test_liberty.py`` checks the conditional groups of a non-unate pair with unequal states in both orders, one unconditional group per sense with the slower of two states of a sense in both orders, a state with both senses refused, and one state writing no condition. ``tests/test_unate_groups.py`` times xor2_1 A and mux2_1 S of both kits alone in OpenSTA with every input free, between grid points, on the Liberty as written and with the states' tables swapped, and each input edge must give each output edge at its own sense's table value. ``tests/test_side_states.py`` times a path through the written xor2_1 of each kit in OpenSTA with no warning, and its max path must take the slowest state's table delay and its min path the fastest. signoff ``arcs`` judges each conditional group in its own state (items such as ``A-X@!B/fall``).
     - fixed
   * - S2
     - On a falling output the load's charge flows to ground and never passes through the supply, so subtracting or adding it biases the internal energy. Energy, leakage and pin capacitance had no check at a single point.
     - medium
     - The load term is applied on rising outputs only. Each of the three figures gets a check at one point.
     - ``tests/test_energy.py`` (rise and fall), ``tests/test_pincap.py`` (pin capacitance of IHP nand2_1 against a slow ramp and an AC sweep) and ``tests/test_leakage.py`` (leakage of IHP nand2_1 against the ground current of a second operating point).
     - fixed
   * - S3
     - A ``numthreshwave:drive`` row for an arc whose MVTM model misses made ``make check`` fail as soon as the cell's Liberty was written, although the cell's NLDM model can pass.
     - medium
     - The project's checker (``src/numthreshwave/pending.py``) reads no Liberty and checks no row against the written library, so a ``numthreshwave:drive`` row stands whatever cells are written. The ``present`` rows carry signoff's own keys, and signoff refuses its own rows under which nothing fails, so the project does not check them a second time. A listed arc must keep running in the sweep, reported as a miss outside the gate, and its row must fail once the arc passes. That part belongs to the sweep (issue 5) and stands on the pending list as ``numthreshwave:sweep:listed_arcs``.
     - ``tests/test_pending.py::test_drive_row_passes``, beside the checker's tests of the form, the reasons and the keys in the same file.
     - Pending rule fixed. Sweep part not built yet.
   * - R1
     - The recomputed budget left the 1,500 reference runs of the sweep as ``ngspice -b`` decks, each loading the sky130 models (9.3 s of CPU), about 58 minutes on 2 cores. It counted 28 arcs a kit instead of 32 and ran the xor2_1 fault rebuild as one session, for about 86 minutes in all.
     - high
     - Reference runs go into the cell's session. CI characterises a fixed list of cells (``CI_CELLS`` in the Makefile), and the other cells are built by ``make characterise`` and committed. A cell with two or more pin pairs is split over two workers when workers would stand idle.
     - ``bench/sessions.py`` prints model loads per cell, points per arc, worker time per point and the projected CI time, and ``reports/characterise.md`` gives them before and after the change. ``tests/test_config.py`` checks that both signoff configurations follow the CI list. The CI run's time per step is in the closing note of the change. The reference runs are in sessions now, one per cell, output and load shape, with the loads of one shape looped by ``alter`` in one block (``src/numthreshwave/reference.py``, ``tests/test_reference.py``).
     - Sessions, CI list, split and reference runs in sessions fixed.
   * - R2
     - In one session, ``alter`` of a side input followed by ``alterparam``, ``reset`` and ``op`` runs with the sourced values. The load columns all equal the sourced load, the two side states of a mux2_1 arc run the same, and nothing fails.
     - high
     - Every point sets the whole circuit state with ``alter`` (the input PWL, every side input and every load), and ``reset`` and ``alterparam`` are not used in a session.
     - ``tests/test_session.py::test_point_sets_side_input_slew_and_load`` runs points that change the side input, the slew and the load in one session of IHP nand2_1, checks the side input by ``op`` and checks that the delay moves with the load and the input crossing with the slew.
     - fixed
   * - R3
     - A ``tran`` that aborts with ``Timestep too small`` leaves the pipe session alive without an ``Error`` line, and ``meas ... integ`` then integrates silently over the part that ran.
     - high
     - Every point prints its last time value and its stop time, and a value short of the stop fails the block. ``aborted``, ``Timestep too small``, a failed ``meas`` and any stderr line outside the short list of harmless ones fail the block too.
     - ``tests/test_session.py::test_abort_after_the_last_crossing_fails_the_block`` forces an abort after the last crossing, ``test_stop_check_alone_fails_a_short_point`` checks the stop rule just inside and just past its allowance, and ``test_failure_rules`` checks each rule on its own.
     - fixed
   * - R4
     - The same block gave 226.8 ps after a block that set ``alterparam cl=30f`` and 193.7 ps in a fresh session, so a warm and an empty cache wrote different Liberty, and a block sent again after a restart ran from another state.
     - high
     - No ``alterparam`` in sessions, and every point sets the whole state, so a block's values do not depend on the blocks before it.
     - ``tests/test_session.py::test_each_block_type_is_the_same_fresh_and_after_another`` runs the function, pin capacitance and refinement round blocks of IHP nand2_1 in fresh sessions and after another block, and compares every value exactly. ``test_session_restarts_once_and_gives_the_same_values`` compares a block sent again after a restart with a fresh session.
     - fixed
   * - R5
     - With no ``./.spiceinit``, ngspice reads ``~/.spiceinit``, so a sky130 session ran whatever a home init file held, under an unchanged cache key.
     - medium
     - The runner writes a ``.spiceinit`` for both kits (the project's short one for sky130) and sets ``HOME`` to the run folder. The init file's text is in the cache key.
     - ``tests/test_session.py::test_home_spiceinit_has_no_effect`` shows that an init file in the caller's home (``option reltol=0.5``) moves a sky130 inv_2 crossing in a plain batch run, and that a session run with that home gives exactly the values of an empty home.
     - fixed
   * - R6
     - Plots were kept until a block ended. One slow IHP mux2_1 point adds 3.25 MB, so a block of about 270 such points held about 0.9 GB per worker.
     - medium
     - ``destroy all`` after every point.
     - ``bench/sessions.py`` reports the peak memory of an sg13g2_mux2_1 session over one block of its first grid with and without ``destroy all``, and the peak of every session of the CI cells. ``reports/characterise.md`` gives the figures.
     - fixed
   * - D1
     - Two ``characterise`` commands started at once on the same ``build/`` folder gave worker 0 of each command the same run folder, ``build/run/sky130A/0``. One session sourced the other's circuit, and a nand2_1 function block failed with ``vector n_y is not available``.
     - high
     - Each process claims a run folder of its own per kit by an exclusive lock, held until it exits, and takes the next free folder when its own is held.
     - ``tests/test_spice.py::test_two_processes_never_share_a_run_folder``
     - fixed
   * - D2
     - The first point of each slew in a sky130_fd_sc_hd__and2_4 rising block (5 ps, 0.5 fF) stopped at 137 ps at 1.749 V, short of the 0.98 threshold, because the first stop guess had no term for the internal delay of a two-stage cell. The failed ``meas`` stopped the characterisation.
     - medium
     - A lag probe per pin pair (5 ps, 0.5 fF, a stop of about 1 ns) measures the time to the last threshold, and the first point of each slew adds it to its stop.
     - ``tests/test_steps.py::test_probe_gives_the_lag_of_its_bottom_load`` and ``test_first_stop_covers_the_probed_lag`` check the mechanism on a synthetic probe. The and2_4 case itself ran in the risk run's characterisation (``build/risk``), and and2_4 is not among the CI cells, so ``make check`` does not run it.
     - Lag probe built and its mechanism tested. The and2_4 case is not in ``make check``.
   * - D3
     - The load axis pre-pass carries weak cells to large loads (sky130 xor2_1 from 70.9 fF to 836 fF). A 5 ps ramp into 836 fF took a largest step of a hundredth of the 8.3 ps ramp over a run of more than 100 ns, about 40 s of CPU for that one point, and sky130 xor2_1 alone took about 25 minutes on one worker.
     - medium
     - The largest step is never less than a 300th of the expected output transition. The ramp's corners are breakpoints of the source, so ngspice still places time points on them. The first point of each slew takes as its expected transition at least the one that the lag probe measured at the bottom load, where the transition per farad times 0.5 fF had given 1.5 to 4.2 ps against 20 to 35 ps measured (sg13g2_xor2_1), and a step of 0.04 ps over a 2.5 ns ramp. With two or more workers, every cell with two or more pin pairs is split over two, so that xor2_1 does not run on one worker while the other stands idle.
     - ``tests/test_steps.py::test_step_floor_keeps_the_crossings`` runs a chained IHP inv_2 point at 5 ps into 400 fF with and without the floor, and every crossing must agree within 0.35 ps or 0.05 %. ``test_step_floor_takes_over_just_past_the_ramp_bound`` checks the limit on both sides, ``test_first_step_follows_the_probed_bottom_transition`` the first point's step, and ``tests/test_plan.py`` the split. ``bench/step_floor.py`` gives the CPU ratio and the crossing difference on the largest loads of xor2_1 and buf_8 of both kits.
     - fixed
   * - D4
     - The pin capacitance block of sky130_fd_sc_hd__mux2_1 ran before the lag probe with no lag in its stop, and the output of the two-stage path had not crossed 0.3 of the swing at the stop. Its failed ``meas`` stopped the characterisation.
     - medium
     - The pin capacitance points take the lag probe's stop allowance (1 ns), as the lag probe itself does.
     - ``tests/test_steps.py::test_pin_capacitance_stop_covers_the_lag`` checks that the pin capacitance points carry the allowance. The mux2_1 case itself is not among the CI cells, so ``make check`` does not run it, and ``make characterise`` runs it on both kits.
     - Fixed and its mechanism tested. The mux2_1 case is not in ``make check``.
   * - D5
     - sg13g2_mux2_1 S to X falling, 1.5 ns into 0.5 fF: ngspice shrank its last step to 5e-26 s at 2.75226 ns, the point's own stop, and printed ``Timestep too small`` and ``aborted`` after every value of the point was taken. The runner failed the block, as it must for any abort, and the characterisation stopped.
     - medium
     - A characterisation block whose only problems are such collapses, each within 1e-5 of the stop of a point that reached its stop, is sent again with the next longer tail. Any other abort, and a collapse anywhere else, still fails the block.
     - ``tests/test_spice.py::test_collapse_at_the_stop_is_told_apart`` (a collapse at the stop, one just past the tolerance, a point short of its stop, another failure beside it, a garbled time, an abort alone) and ``tests/test_steps.py::test_block_is_sent_again_after_a_collapse_at_the_stop``. The mux2_1 case itself runs in ``make characterise`` only.
     - Fixed and its mechanism tested. The mux2_1 case is not in ``make check``.
   * - D6
     - Every written output pin carried the top of its load axis as ``max_capacitance``, for example 0.836 pF on sky130_fd_sc_hd__xor2_1, whose A to X rising transition with B = 1 reaches 1.5 ns at about 70 fF at the largest slew. OpenSTA therefore accepted loads on which a cell hands on transitions of several ns, past the slew axis of every receiving cell.
     - high
     - After the first grid the load axis is extended, at most three rounds (``transition extension`` blocks), until the slowest arc of the pin pair passes 1.5 ns at the largest slew. This is the top of the slew axis and the written header's ``default_max_transition``. ``max_capacitance`` is then the smallest load at which any arc of the output reaches that transition at the largest slew, interpolated linearly on the final table (``tables.limit_load``, ``characterise.max_capacitance``). An output that does not reach it inside its axis is an error, never a default.
     - ``tests/test_max_capacitance.py`` (``test_max_capacitance_by_hand_in_either_order``, ``test_max_capacitance_in_the_first_interval``, ``test_output_that_never_reaches_the_limit_is_an_error`` and ``test_max_capacitance_against_a_second_simulation``, which runs sky130 xor2_1 in ngspice at its ``max_capacitance`` and the largest slew), ``tests/test_tables.py`` (``test_limit_load_by_hand``, ``test_limit_load_refuses``) and ``tests/test_axes.py::test_axis_reaches_the_largest_transition_first``.
     - fixed
   * - D7
     - ``drive`` stopped in the middle of a solve on loads whose total lies inside the table. On the sky130A nand2_1 table, A to Y falling at 20 ps, ``pi:Cn=5f,R=2000,Cf=500f`` stopped with "Cd,p reaches 917.1 fF, past 824.4 fF", and ``pi:Cn=2f,R=1022,Cf=598f`` the same way at 867.6 fF. The printed limit said only that the load and the slew lie inside the table. Loads drawn at random failed this way on 12 of 72 cases over both kits, and sky130 inv_2 ``pi:Cn=0.3f,R=1022,Cf=200f`` was refused with a message about the axis bottom.
     - high
     - Each output pin has a solved range (``tables.SolvedRange``), stored in the table file under ``pins.<output>.solved_range`` (format ``numthreshwave-mvtm 2``). Its largest total is the larger of ``max_capacitance`` and 600 fF, its largest resistance the largest of 2000, 1400 and 1022 Ω that the axis can afford, and its smallest near-end capacitance 0.5 fF. The pre-pass solves the range's worst shapes at every slew and the axis loads at 20 ps on the table extrapolated past its top, and extends the axis until all of them solve. After refinement every case is solved again on the final table, and a Cd,p past the axis top is an error of the characterisation. ``drive`` refuses a load outside the range before any solve, with an error that names each limit it passes (``drive.check_range``), and its limits line prints the range. The inv_2 load lies below the smallest near-end capacitance and is now refused before the solve with that limit named.
     - ``tests/test_max_capacitance.py::test_nand2_loads_that_failed_mid_solve_now_meet_the_bounds`` (both nand2_1 loads against ngspice within the accuracy bounds), ``test_drive_refuses_a_load_just_past_each_limit_before_any_solve`` and ``test_worst_shapes_just_inside_solve_at_both_slew_ends`` in the same file, ``tests/test_tables.py::test_solved_range_names_each_limit_passed`` and ``tests/test_axes.py``.
     - fixed
   * - M2
     - sg13g2_buf_8 reaches a rising transition of only 1.471 ns at its 2.93 pF load axis top, so its ``max_capacitance`` at 1.5 ns lay off the table.
     - high
     - The axis is first extended until the slowest arc passes the header's ``default_max_transition``, then ``max_capacitance`` is interpolated on the table, and only then does the pre-pass run.
     - ``tests/test_max_capacitance.py::test_buf8_max_capacitance_lies_on_its_table`` and ``test_max_capacitance_against_a_second_simulation``.
     - fixed
   * - M4
     - Cd,p keeps growing with R as the near end settles on the divider of driver and wire. sky130 inv_2 A to Y falling at 20 ps on ``pi:Cn=2f,R=5000,Cf=400f`` reaches a Cd,p of 3.07 pF, and the worst shape of sky130 buf_8 at 1138 fF with R = 2 kΩ reaches 18.4 pF, so a worst shape at a fixed R is not the worst and the axis top that it sets can be too short.
     - medium
     - The solved range is stated by its largest total, largest R and smallest Cn, chosen per cell. R is the largest of 2000, 1400 and 1022 Ω whose worst shapes need a load axis top of at most 16 times the total, and 1022 Ω is taken whatever it needs. The pre-pass solves the worst shapes at every slew of the axis, and a load outside the range is refused before the solve.
     - ``tests/test_axes.py`` (``test_range_takes_the_largest_affordable_resistance``, ``test_axis_grows_until_every_case_of_the_range_solves`` and ``test_case_still_short_after_the_rounds_is_an_error``) and the tests of row D7.
     - fixed
   * - M1
     - sky130 inv_2 A to Y falling at a 500 ps slew on ``pi:Cn=2f,R=1022,Cf=200f``. ngspice gives 359.8 ps of gate delay and MVTM 246.5 ps (−31.5 %), and on the specification's ``pi:Cn=20f,R=500,Cf=480f`` MVTM is −10.3 %. The grid has only a 20 ps ramp, so a gate on it would not see either.
     - high
     - The held-out loads of the accuracy gate cover the slew axis at 20 ps, 200 ps, 500 ps and 1.5 ns on every arc of the CI cells, with the design review's loads and the specification's load at each, and one pi and one ladder load drawn inside each cell's solved range.
     - ``tests/cases/rc_heldout.csv`` in the gate of ``make sweep``, and ``tests/test_sweep.py::test_heldout_covers_the_slew_axis_and_the_named_loads``. The sweep measures both cases (−31.5 % and −10.3 % gate delay), and the arc stands on the pending list at 200 ps, 500 ps and 1.5 ns. The table current source gives −1.5 % and −0.1 % on the two cases (``tests/test_current.py::test_time_variant_case_against_ngspice``).
     - gate built. MVTM's misses stand on the list.
   * - M3
     - The six arcs that the pending list held as MVTM misses were refused by ``drive``, so no method ran on the arcs that need one and the failing cases dropped out of every report.
     - high
     - A listed arc is solved by every method, and its misses are printed as listed misses with the row's reason. The sweep fails on a listed row under which nothing misses, so a mended arc leaves the list.
     - ``tests/test_drive.py::test_listed_arc_is_solved_and_printed_as_a_listed_miss``, ``tests/test_sweep.py::test_listed_arc_runs_as_a_listed_miss_and_a_second_sweep_starts_no_ngspice`` and ``test_listed_row_with_nothing_missing_fails``.
     - fixed
   * - M8
     - MVTM misses at 500 ps or 1.5 ns on most arcs of the CI cells while it passes at 20 ps on most of them, so a pending row per arc would make every point of those arcs a listed miss, and a 20 ps regression on inv_2 or nand2_1 would pass CI.
     - high
     - Rows are keyed by arc and slew class (``numthreshwave:drive:KIT/CELL/ARC@CLASS``), and only the points of a listed arc in its listed class are listed misses.
     - ``tests/test_sweep.py::test_listed_class_passes_and_another_class_fails``, and the same arc through real ngspice runs in ``test_listed_arc_runs_as_a_listed_miss_and_a_second_sweep_starts_no_ngspice``.
     - fixed
   * - M5
     - The sky130 buf_8 A to X rising gate delay on ``pi:Cn=2f,R=1022,Cf=200f`` by the anchored step moved from −2.7 % to −19.4 % as C_o went over the 5.1 to 10.8 fF that small-signal runs give at different biases, so a C_o set by hand or from one bias decides the result.
     - medium
     - C_o is fitted per arc and edge during characterisation on six points of its own (three pi loads from the solved range at 50 ps and 800 ps), never on a gate load, and stored in the table file with its unit, loads and slews. The ac charge per volt over the swing stands beside it as the second determination.
     - ``tests/test_calibrate.py`` (the calibration loads, their overlap with a gate load as an error, the fit in both orders of two valleys, and C_o against its ac determination on both buf_8 rising arcs), ``tests/test_sweep.py::test_grid_row_on_a_calibration_load_is_refused``, and the current source's gate of ``make sweep``.
     - fixed
   * - M6
     - The ideal 2 kΩ resistor driver's table on ``pi:Cn=20f,R=500,Cf=480f``, stepped in sub-steps of 0.01 of the swing, put the wire delay 4.6 % off its exact value, because the current jumps at every threshold and a voltage-stepping solve stalls there.
     - high
     - One step per threshold interval, with both currents read on that interval's curve.
     - ``tests/test_current.py``: the resistor driver against its exact solution within 1 % on both edges on three pi loads and a ladder, and the wire delay of this case within 0.5 % (0.17 %).
     - fixed
   * - M7
     - C_o from an ac run of the output (6.27 fF sky130 buf_8, 15.0 fF IHP buf_8) put buf_8 rising on ``pi:Cn=2f,R=1022,Cf=200f`` at −9.0 % gate delay (sky130) and −18.3 % near-end slew (IHP). The bounds held only for C_o from 3.2 to 5.4 fF and from 8.7 to 12.9 fF.
     - high
     - C_o is an effective value fitted on RC loads of its own, and the ac determination (6.20 fF and 15.01 fF here, at 11 biases and 100 MHz) must agree with it within a factor of 2. An arc where the two disagree fails the current source's gate unless it stands on the list as ``numthreshwave:current-co:KIT/CELL/ARC``.
     - ``tests/test_calibrate.py::test_output_capacitance_agrees_with_its_ac_determination`` and ``test_ac_capacitance_against_a_transient_step``, ``tests/test_sweep.py::test_output_capacitance_disagreement_just_past_a_factor_of_two_fails``, and the gate. The fitted C_o of buf_8 rising is 4.89 fF on sky130 and 12.80 fF on IHP. Eight fall arcs of the two-stage cells that CI does not rebuild (sky130 and2_4 and mux2_1, IHP mux2_1) disagree by 2.08 to 2.46 times and stand on the list.
     - fixed for the CI cells. The eight arcs stand on the list.
   * - M9
     - The budget rows added up to 26.8 to 32.3 min on idle cores before the current source, and its solves at 10 times MVTM on 1,500 points would add 4 min.
     - medium
     - The RC solver steps the chain in its modes instead of by a matrix exponential, and takes a single node in scalars, which makes an MVTM solve on a pi load about six times cheaper, in the sweep and in the characterisation's pre-pass. The current source costs 0.8 to 1.2 times MVTM a solve (``bench/drive.py``), pytest runs in two processes side by side, and sky130 sessions load a copy of the model section whose FET models keep only the two devices of the cell library, which cuts a model load from 5 to 8 s to about 1 s with byte-equal tables.
     - The CI time per step in the closing note and ``reports/drive-bench.md``. CI on a clean clone on 2 idle cores took 31.4 min at 965f7cc, with the test step at 353 s, and 26.9 min at cf736dc, where pytest runs in two processes side by side (install 63 s, characterisation of the CI cells with C_o 893 s, tests 192 s, sweep 164 s, signoff 292 s). With the trimmed sky130 models at a4c9ae8 the tests took 148 s and the sweep 117 s, but the host ran slower (characterisation 1234 s, signoff 361 s), and the whole run took 32.5 min. At 8db3e3c a clean clone took 18.3 min (install 52 s, characterisation of the CI cells with C_o 751 s, tests 41 s, sweep 60 s, signoff 186 s), and the characterisation ran 1.66 times faster than at 3152080 with the same work, so the host's speed sets most of the spread.
     - Met at 8db3e3c and 1a3961d to 4db95e3 (18.3 to 27.7 min). Over at 66c3a8e, where a clean clone took 32.2 min with the characterisation of the CI cells 1.40 times and signoff 1.60 times slower than at 2939b53 for the same work, and met again at e89979e (25.6 min) with the same steps, so the budget holds only while the host runs at its faster speed and the ``numthreshwave:budget:ci_time`` row is on the list again.
   * - P1
     - sky130 nand2_1 on the SPEF of ``pi:Cn=20f,R=500,Cf=480f`` to a port with ``set_load 0``. ``report_dcalc`` from the driver pin to the port prints nothing under any calculator, and the ``Slew =`` line of the arc gives the table's slew at Ceff (3.315 ns) where OpenSTA puts 3.685 ns on the driver pin. ``dmp_ceff_two_pole`` set after another calculator in the same process gives a wire delay of 0, ``prima`` gives exactly the figures of ``dmp_ceff_elmore``, the default digits in ns are too coarse for the comparison, and ``report_parasitic_annotation`` finds the input nets unannotated. A peer read from these reports would compare the wrong figures with no error.
     - high
     - The gate delay, the slew at the driver pin and the wire delay come from ``report_checks -unconstrained -fields {slew cap} -digits 6`` per output edge (the driver pin's delay and slew, and the port's delay). ``report_dcalc -digits 6`` gives the table slew, the driver waveform slew and Ceff of the group that the side state enables, after a listing of the pin pair's timing edges, because it prints no ``when``. Its delay must equal the path's gate delay except under ``arnoldi``, which prints the table value at the total capacitance. Each kit and calculator runs in a fresh OpenSTA process with ``set_delay_calculator`` before ``read_spef``. ``prima`` and ``ccs_ceff`` are not run, with the measured reason (``LEFT_OUT`` in ``src/numthreshwave/stapeer.py``). Every net of the netlist is in the SPEF, and each input net is one 1 mΩ link, because ``dmp_ceff_two_pole`` of OpenSTA 3.1.0 stops on an assertion at a net whose only resistor is 0 Ω. Every net file is read back before the runs, and each run's SPEF is checked, for no warning and no unannotated or partly annotated driver. A warning or error line, a missing section, an unknown line, an input edge that differs from the arc's, or a point that a method cannot solve fails the command and names the net, the cell and the arc.
     - ``tests/test_opensta.py`` (the parser on the fixture of real output in ``tests/fixtures/opensta/``, garbled lines, missing sections, empty output, warnings and unannotated drivers). ``tests/test_stapeer.py::test_lumped_cap_gives_the_written_table``, the second determination, on both kits and both edges off the grid points. ``test_committed_net_reads_back`` and ``test_net_that_cannot_be_annotated_fails`` in the same file for the read-back, and ``test_two_pole_alone_equals_the_full_run`` for the fresh process. The read-back of every net file in ``make sta-peer``.
     - fixed
   * - P2
     - sky130 xor2_1 A to X falling with B = 0 held by ``set_case_analysis``, at 20 ps on ``pi:Cn=20f,R=500,Cf=480f``. OpenSTA takes the delay from the ``when !B`` group but puts on X the slew of the ``when B`` group, 3690.8 ps against 2210.3 ps of its own group. A path through xor2_1 in that state then moves by OpenSTA's merging, not by the library. The slew on the pin is the largest over every timing group into the output pin, those of a held side input included, so sky130 nand2_1 A to Y rising with B = 1 at 33 ps into 37 fF takes the slew of B's table.
     - high
     - The peer writes both slews, OpenSTA's at the driver pin and the own slew of the enabled group. Where the slew at the pin lies more than 1e-4 of it above the own slew, the ``slew_group`` column of ``results.csv`` names the group that it came from, of any input pin. The summary states that OpenSTA's slew is the largest over every timing group into the output pin, and lists these points under "Slews from another group". On the whole paths, every gated stage with several side states is put in the state whose transition, at the stage's load and averaged over the slew axis and both edges, is the largest of its pin pair's conditional groups, so the slew that OpenSTA hands on is that of the state that ngspice runs. ``paths`` refuses a gated path file whose stage holds another state. One further path per kit (``sky130A_merge``, ``sg13g2_merge``) puts its xor2_1 stage in the other state, is reported and not gated, and its summary row gives OpenSTA's slew at that stage's output, ngspice's, and the path's end error against that of its gated twin.
     - ``tests/test_opensta.py::test_xor_groups_and_the_merged_slew`` on the fixture of real output, ``tests/test_stapeer.py::test_xor_pin_slew_comes_from_another_group`` on both kits, ``test_largest_group_in_both_orders`` for the naming of the group, and the pin slew of nand2_1 in ``test_lumped_cap_gives_the_written_table``, which must be the largest of A's and B's transition tables. The "Slews from another group" table of the summary. For the paths, ``tests/test_paths.py::test_side_states_of_gated_paths_are_the_largest_transition``, ``test_gated_xor_in_the_other_state_fails`` and ``test_largest_state_in_both_orders``, and the table "What OpenSTA's merging of slews costs" of ``reports/paths.md``.
     - fixed
   * - P4
     - A path through and2_4 or mux2_1 in CI. Their T(V, C) tables are not committed and CI characterises only the CI cells, so a stage-by-stage solve has no table and the path gate would fail on every run. Building them in CI would double the characterisation, about 14 minutes more on 2 cores.
     - high
     - The path gate needs only the library file, the SPEF and ngspice, and judges every path in CI. MVTM and the table current source time a path only where every cell of it has a table in the tables folder, which in CI holds the paths of CI cells alone (``sky130A_ci``, ``sky130A_merge``, ``sg13g2_ci``, ``sg13g2_merge``). On any other path each method's column reads ``not run`` with the reason, and ``make paths-all`` runs every path by every method after ``make characterise``.
     - ``make paths`` in ``make check``, whose summary lists the mixed paths as not timed by the methods, and ``reports/paths.md`` from ``make paths-all``.
     - fixed
   * - D8
     - The SDF that OpenSTA 3.1.0 writes for a path through xor2_1 or mux2_1. ``write_sdf`` puts a pin pair's unconditional ``IOPATH`` after its ``COND`` entries, and ``read_sdf`` applies an ``IOPATH`` without ``COND`` to every timing group of the pin pair, so the slowest state's delay replaces the conditional ones. Read back as written, the arrival moved by up to 147 ps on ``sky130A_mixed`` (mux2_1 S to X), with no warning.
     - high
     - ``pathsta.ordered_sdf`` moves the unconditional entries of each delay block ahead of the ``COND`` entries, which then override them, and fails on an entry that it does not know. The read-back also runs ``report_annotated_delay -report_unannotated`` and fails on any arc that the SDF leaves unannotated, because ``read_sdf`` gives no warning for a missing arc.
     - ``tests/test_pathsta.py``, which keeps a test that the SDF as written is still off by more than 1 ps, the hand-edited SDF whose changed arc must move the read-back arrival, and the read-back of every path in ``make paths``.
     - fixed
   * - G1
     - sky130 xor2_1 A rising to X falling at 100 ps and 20 fF with B free: OpenSTA gave 207.6 ps from the unconditional ``non_unate`` group (the falling-input state's table) against 161.1 ps of the arc's own ``when B`` group. On a 35-stage path of a mapped design a mux2_1 with S rising got 350.4 ps against 267.2 ps of its own group and 271.9 ps in ngspice.
     - high
     - No ``non_unate`` group. A pin pair whose side states have both senses gets an unconditional ``positive_unate`` group and an unconditional ``negative_unate`` group, each with the slowest state of that sense, then the conditional groups. signoff's ``liberty`` check passes the two unate groups on xor2_1.
     - ``tests/test_unate_groups.py`` (see row S1), which fails on all eight cases with the former writer, and ``make mapping``, which maps and proves both designs on both kits' rebuilt library files.
     - fixed
   * - G2
     - 16 IHP mux2_1 S pins driven by nand2_1 act as 80.3 fF for its 50 % delay, against 98.05 fF summed from the written charge-based capacitance, so that stage was 67.5 ps slow while the nand2_1 table itself matched ngspice to 0.1 ps.
     - medium
     - ``rise_capacitance`` and ``fall_capacitance`` are delay-matched (see row G3). ``capacitance`` stays the charge over the swing.
     - ``tests/test_pin_match.py``, and the path ``sg13g2_fanout_mux16`` of ``make paths``, in which nand2_1 drives 16 mux2_1 S pins.
     - fixed
   * - G3
     - A driver's delay into one to four inv_2 A pins was up to 18.7 % slow in OpenSTA on short paths, because the value matched on 16 copies counts receiver Miller charge that a fast edge leaves out.
     - high
     - The written value balances the largest delay errors over three drivers into 1 to 16 copies (see row G4).
     - ``tests/test_pin_match.py`` (real copies of the worst situations, the balance either way, the spline and its refusals) and the short paths of ``make paths``.
     - fixed
   * - G4
     - Balanced on inv_2 drivers alone, sky130 pins behind nand2_1 or xor2_1 into 4 to 16 pins were up to 20.1 % fast.
     - high
     - Three drivers into 1 to 16 copies; four sky130 pin edges still miss (pending).
     - ``tests/test_pin_match.py``, ``make paths``
     - open
   * - G5
     - The matching and path runs start at rest; sky130 xor2_1 B pins with A = 0 that switched before draw more, so their early error is larger than listed.
     - medium
     - Listed as figures for pins at rest.
     - the guide, signoff/pending
     - open
   * - P5
     - The playback as first planned drives the RC network with the computed near-end waveform through an ideal PWL source. The far end comes out at 296.98 ps whether Cn is 20 fF or 2000 fF, so the check repeats the RC solver's test and cannot see a Cd,p error or the wrong-interval fault.
     - medium
     - ``numthreshwave playback`` writes the table current source itself into a stand-alone deck: its I(t, V) at the point's slew, tabulated as an XSPICE ``table2D`` current source on a clock ramp and the near-end voltage, with C_o beside it and the whole load, Cn included, from the first threshold on. Its near-end and far-end crossings at the output and both slew thresholds are judged against the solve within ``rc_solver.crossing``. ``drive --pwl`` writes a method's near-end waveform as a PWL source for a user's deck, and says that such a source does not test the driver model.
     - ``make playback`` in ``make check`` on nand2_1 A to Y of both kits, both edges, at 20 ps on ``pi:Cn=20f,R=500,Cf=480f``, with ``reports/playback.md``. ``tests/test_playback.py``: the resistor driver's playback against its closed form on three loads, and ``tests/faults/current_previous_interval.patch``, applied to a copy, which makes the playback miss on value where the package as built agrees.
     - fixed
   * - D9
     - The table current source's solve just past MVTM's first step on a shielded near end. On ihp-sg13g2 nand2_1 A to Y falling at 20 ps on ``pi:Cn=20f,R=500,Cf=480f`` the playback crosses the slew-low threshold 10.53 ps (1.82 %) after the solve, and the transistor-level run 10.47 ps after it. The difference alternates in sign over the first thresholds (+28.35, −16.40, +10.53, −5.79 ps at 0.10 to 0.25 of the swing), because the RC state that the first step leaves does not match the source's current, and a near end that moves linearly inside each interval carries the mismatch from step to step.
     - medium
     - Not fixed. The point stands on the pending list as ``numthreshwave:playback:ihp-sg13g2/sg13g2_nand2_1/A-Y-fall_B1@20p``. Steps finer than the threshold intervals stall (row M6), so a fix needs another start for the source than MVTM's first step.
     - ``make playback``, which prints the point as a listed miss and fails once the point agrees while it is still listed.
     - open
   * - X1
     - inv_2 victim falling and inv_2 aggressor rising against it on ``coupled:N=8,R=800,C=100f,Cn=2f,Cf=20f,Cc=100f`` at 20 ps, aligned. The aggressor starts 427 ps earlier on sky130, so at the victim's input crossing its near end lies 175 mV beyond VDD (67.7 mV on IHP), and the T(V, C) family, which starts at 0.05 of the swing, holds no current there.
     - high
     - The characterisation measures a starting band per arc and slew: the driver's current with the output forced to six levels from half a swing beyond the starting rail to the first threshold while the input ramps, stored in the table file. The current source is to read it until its near end reaches the first threshold, and MVTM is to refuse a case that starts outside the band from the rail to the first threshold (with the coupled solve, not built yet).
     - ``tests/test_band.py`` (samples against a transient of the same level run alone, within 1 %), and ``tests/test_crosstalk_reference.py``, whose run of this case puts the victim's near end 183.2 mV beyond VDD on sky130A (the aggressor 473.2 ps earlier) and 72.3 mV on ihp-sg13g2 at its input crossing.
     - partly fixed
   * - X4
     - A coupled waveform that crosses a threshold more than once. On sky130 with a rising victim and the aggressor falling 899 ps after it, the far end's dip bottoms out 0.4 mV below 50 % and its last crossing is at 1468.3 ps, while at 900 ps the dip stays 0.4 mV above and the crossing is at 802.2 ps.
     - medium
     - The coupled reference takes the last crossing of every threshold and gives how close the waveform comes back to it after it has gone the glitch bound's floor past it, negative where it crosses back, so a crossing that a dip nearly repeats can be judged on the dip's voltage.
     - ``tests/test_crosstalk_reference.py``: a dip 2 mV above and 2 mV below the output threshold after the first crossing, which keep the last crossing at the first or move it, with closeness +2 and −2 mV.
     - fixed in the reference
   * - P3
     - The six cell files of a kit joined under one header. ``abc -liberty`` stops with an assertion in ``Scl_LibertyScanTable``, because ``delay_A_X`` is defined three times with different lengths, while OpenSTA and ``read_liberty`` read the file with no warning. ``equiv_status -assert`` on the mapped adder stops with five unproven cells.
     - high
     - ``numthreshwave library`` names every template of the joined file for its cell (``src/numthreshwave/library.py``), and the file's check is the mapping run with ``abc -liberty`` of ``numthreshwave map``, after OpenSTA reads it. The proof flattens the mapped module before ``equiv_make`` (``src/numthreshwave/yosys/prove.ys``).
     - ``tests/test_mapping.py::test_templates_of_one_name_and_two_lengths_fail_on_the_mapping_run``, which joins the sky130 cell files without renaming, shows that OpenSTA reads the result with no warning and that the mapping run stops on ABC's assertion. ``test_a_swapped_cell_fails_the_proof`` and ``test_the_adder_maps_without_xor2`` on both kits. ``make mapping`` in ``make check``, which maps and proves the adder and the parity tree on both kits' library files.
     - fixed
