Design review findings
======================

The findings come from the Design review of the architecture, held once before any design work, from its Second review, which added three cases on the pulsed column's timing, and from its Third review of the landed library. This table keeps every finding with the fix that the project carries and the test or run that covers it. Where the part that answers a finding is not built yet, the part is named and its row stands in ``signoff/pending``. The toy circuits of the review are not the project's cells, so every covering test or run is made on AGLET's own extracted cells.

Ordinary operation
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - O1
     - high
     - A clocked keeper holds until ``PB`` falls, so a ``PB`` that lags ``P`` by tens of picoseconds closes the capture window, while benches driven by exact complements pass.
     - ``P`` and ``PB`` come from matched paths of one pulse generator, and the skew at the first and last latch is a specification row at every corner.
     - ``pulse_skew`` in the locked limits, measured by the ``pulse`` bench (``aglet pulse-bench``) at the first and last bit of the extracted ``aglet_sipo_pulsed`` at every corner, on both edges. The generator's own rows ``pulse_gen_skew_open`` and ``pulse_gen_skew_close`` hold it into eight extracted latches. The transmission gates in front of the generator's NAND give the ``P`` path the delay of the inverter that the ``PB`` path has in front of its NOR.
   * - O2
     - high
     - A cut in the delay chain turns ``P`` into a copy of the clock, which an ideal-pulse capture check can't see.
     - The ``capture`` bench shifts a fixed pattern at 500 MHz through the extracted column with its own generator and counts wrong bits.
     - ``capture_errors`` and the ``delay_node_cut`` fault (bench and fault not built yet, both pending).
   * - O3
     - medium
     - The pulse generator's outputs are constant in every steady state, so no Liberty function fits both the logic check and a ``CLK`` to ``P`` arc.
     - The generator is signed off by its own bench with binding rows, and its Liberty and Verilog carry only the static function.
     - ``aglet_pulse_gen`` in ``signoff/aglet.toml`` with ``bench = "pulse_gen"`` and its ``reason``, and the binding rows ``pulse_gen_capture_room``, ``pulse_gen_race_room``, ``pulse_gen_height``, ``pulse_gen_skew_open`` and ``pulse_gen_skew_close`` at every corner. The room rows take the corner's limits from ``char/window.toml`` through ``aglet window-room``. ``cells/aglet_pulse_gen.v`` holds only ``P = 0`` and ``PB = 1``.
   * - O4
     - medium
     - Bridging every spine through every slice joins a driver's input to its output, and pins of two stacked row cells on one track short across the row boundary.
     - Spine segments stop 0.355 um short of both edges, and the column assembler bridges a track only where both slices carry the same net.
     - The spine gap: the Rust tests ``edge_gap_is_the_grid_pad_and_a_metal2_space``, ``every_metal2_shape_keeps_the_edge_gap`` and ``shape_one_step_into_the_gap_fails``, and the ``abutment`` check of ``signoff run`` on stacked rows. The bridging rule: ``aglet column`` bridges a spine only where both rows carry the same net and a driver breaks the spines that its column file names, with the Rust tests ``spines_bridged_only_where_both_sides_carry_one_net``, ``spine_driven_twice_stops_with_its_line`` and ``drivers_must_match_their_slices``, and ``lvs`` of ``aglet_sipo_pulsed`` against its hand-written schematic.
   * - O5
     - medium
     - The kit's power grid reaches only Metal1 and the top metals, so the columns' Metal4 pins meet none of it.
     - ``demo`` has its own PDN script with a macro grid from Metal4 through Metal5 to a TopMetal1 strap over each column.
     - The ``demo`` block (``block:demo`` pending).

Limits, errors and mode changes
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - high
     - A cut that leaves no pulse at all makes the 50% width measure fail, which voids the run instead of giving a failing figure.
     - Benches print the wrong-bit count, which exists in every failure mode, the width measures are in the bench's ``may_fail``, and the fault cuts a node where ``P`` stays low.
     - The ``capture`` bench and the ``delay_node_cut`` fault (both pending).
   * - L2
     - high
     - An NMOS pass node keeps rising for tens of nanoseconds, so its level depends on when it is read, and a DC sweep disagrees with a transient by almost a factor of 2.
     - The degraded level is read at the next edge of the 500 MHz clock and at the logic check's step time, and its second method is a transient of one pass device into the same load.
     - The ``npass_level`` bench (``bench:npass_level`` and ``cell:aglet_npass_det_ff_1`` pending).
   * - L3
     - medium
     - A lone test transistor trips LU.b, a contact pad at M1.a width trips M1.d, density runs by default, and a 0.005 um grid check rejects legal areas such as Act.d.
     - Every rule test cell carries its own substrate tie and a tie in every NWell, every dimension not under test clears the other rules, DRC runs with ``--no_density``, areas are checked on the 0.000025 um2 grid and stepped by one side.
     - ``aglet rules check`` in ``make test`` (42 entries, 39 behave and 3 are listed misses), and the Rust tests ``every_cell_carries_a_substrate_tie_and_its_wells_a_tie``, ``failing_structure_is_one_step_under_the_passing_one`` and ``area_on_area_grid_passes``.
   * - L4
     - medium
     - The kit's rule value file names Metal2 rules by generic keys (``Mn_b``) and lacks M2.c1, so a lookup by rule name finds nothing.
     - Every entry carries an explicit key or the reason it has none, and an entry without a key is compared with the kit's DRC rule tables.
     - ``aglet rules check`` (every entry agrees with the kit) and the Rust tests ``missing_key_fails`` and ``kit_comparison_by_key_and_by_table``, which make a missing and a garbled key fail.
   * - L5
     - medium
     - A hold time between -20 and -10 ps is never bracketed by a bisection that starts at 0, which then reports 0 ps.
     - The search simulates both ends of its bracket, widens on a fixed schedule into negative values, and fails a point that never brackets.
     - The bracketed search of ``aglet char`` and its tests (``char:liberty`` pending).

Budgets
-------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - B1
     - high
     - Kit grids, full-cycle windows and long bisections put characterisation alone at about five times the whole CI budget.
     - One-edge windows from a set state, 3x3 constraint points, small tables for columns, five narrowing steps, a 10 ps step, and a cap per CI stage.
     - ``doc/ci_budget.md``, measured with ``taskset -c 0,1``, and ``aglet char`` (``char:liberty`` pending).
   * - B2
     - high
     - A plain ``make`` in every fault's copy would redraw, characterise and route everything once per fault.
     - Each fault's build remakes only what its check reads.
     - The ``rule_lowered`` fault, whose build is ``make gds`` and which ``drc`` catches in ``signoff run``. The other four faults are pending.
   * - B3
     - medium
     - ``rowblock`` routed with the central cells only fails the ``routed`` check once further cells exist.
     - ``rowblock`` holds every row cell that exists and is routed on every run.
     - The ``rowblock`` block (``block:rowblock`` and ``aglet:routed`` pending).
   * - B4
     - medium
     - One- and two-pitch quantisation makes a master-slave bit 1.43 times the kit flip-flop's area, and a pulse generator at the kit's density does not fit one pitch.
     - Slices are any whole number of sites wide, spines sit at fixed positions, narrow rows are padded with tap slices, and per-bit area counts padding and end caps.
     - The Rust test ``slices_are_whole_sites_with_both_rails`` and the ``abutment`` check. The master-slave flip-flop is drawn at 19 sites, 0.70 of the kit flip-flop's area (``signoff run``, area figure 34.474 um2). Per-bit area comes with the columns (pending).
   * - B5
     - medium
     - Requiring all ten circuits to fit before any further one is drawn blocks the library.
     - The spine positions are fixed by the central circuits, the others are estimated at the kit's density, and a misfit takes more sites.
     - The fit table of ``doc/template.md``.

Second review
-------------

These three cases came from reading the plan and the specification, with nothing simulated. Each is now a row of the locked limits, and each will be shown or refuted on the extracted column.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - high
     - A shift hold margin of a few picoseconds at the fast corner turns negative when mismatch slows the delay chain and speeds the previous latch, and only capture was sampled.
     - ``shift_hold_margin_mismatch`` holds the margin over 30 samples at the typical and fast corners, with mismatch in the clock driver, the pulse generator and every latch.
     - The ``shift`` bench (``aglet:spec:shift_hold_margin_mismatch`` pending).
   * - S2
     - high
     - A capture margin found against an ideal pulse passes while the keeper, held until a late ``PB`` falls, leaves less clean window than the latch needs.
     - The minimum window is found by replaying each latch's own ``P`` and ``PB`` waveforms with their closing edges moved earlier, and ``capture_errors_mismatch`` counts wrong bits over the same 30 samples.
     - The ``capture`` bench (``aglet:spec:capture_margin``, ``capture_margin_mismatch`` and ``capture_errors_mismatch`` pending).
   * - S3
     - high
     - A skew row on the opening edge only passes a ``PB`` that rises well after ``P`` falls, while the PMOS half of the input gate still passes new data.
     - ``pulse_skew`` bounds the skew at both edges, and the hold bench takes the window as closed at the later of ``P`` falling and ``PB`` rising.
     - The ``pulse`` and ``shift`` benches (``aglet:spec:pulse_skew`` and ``aglet:spec:shift_hold_margin`` pending).

Third review
------------

These findings came from a routed trial block, a reading of the generators and benches, and simulations of the extracted cells at main 0451c12, and then from a reading of the changed plan with small probe decks.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - Under the ihp-sg13g2 platform's power grid, each strap's via stack puts a Metal2 pad 0.145 um either side of the rail's centre, and spines ending 0.105 um short of the edge shorted ``D``, ``P`` and ``PB`` of latches to ``VDD``. The kit's DRC showed only notches, and LVS found the shorts.
     - Every Metal2 shape of a row cell stops 0.355 um from the top and bottom edges, the pad's half-height from the template plus M2.b from the rule table, and ``aglet draw`` refuses a cell that breaks it.
     - The Rust tests ``every_metal2_shape_keeps_the_edge_gap`` and ``shape_one_step_into_the_gap_fails``, with ``drc``, ``lvs``, ``abutment`` and ``lef`` of ``signoff run`` on the redrawn cells. The routed check under the platform's grid comes with ``rowblock`` (``block:rowblock`` and ``aglet:routed`` pending).
   * - R2
     - high
     - With ideal edges on the extracted latch, the least capture window at the slow corner is longer than the race limit with alternating data at the fast corner, so no fixed pulse width meets both, and a race test with a held value hides the worse case.
     - The pulse width tracks the latch's speed through a delay chain of the same devices and is set near the middle of the window, and the benches shift alternating data as well as runs.
     - The window table ``doc/window.md`` and ``char/window.toml``, written by ``aglet window`` (``make window``) on the extracted latch with held and alternating data at every corner, with its Rust tests in ``crates/aglet-char/tests/window.rs`` and its width sweeps as second method. The tracking delay chain: ``aglet_pulse_gen`` (``cell:aglet_pulse_gen`` and ``bench:pulse`` pending), and the ``capture`` and ``shift`` benches (``bench:capture`` and ``bench:shift`` pending).
   * - R3
     - medium
     - The comparison counted only the charge from ``VDD``, left out the latch's hold beside its least ``D`` to ``Q``, let a swap of rising and falling delays agree, and set the pulsed latch beside a reference flip-flop 1.37 times slower than the kit cell.
     - Energy is reported from ``VDD``, from the clock pins and as their sum, hold stands beside least ``D`` to ``Q`` for every storage cell, each edge pair is compared against the swapped pair too, and the reference is sized to the kit cell's ``CLK`` to ``Q``.
     - ``aglet compare`` in ``make test`` and ``doc/compare.md`` from ``make compare``, with energy by source, hold and least ``D`` to ``Q`` for each data edge at both corners. The second methods ``kit_delay_pair``, ``kit_transition_pair``, their slow-corner twins, ``kit_hold_rise``, ``kit_hold_fall`` and ``kit_least_d_to_q_pair``, and the tests ``swapped_pair_fails``, ``pair_that_cant_tell_a_swap_fails`` and ``hold_below_the_first_bracket`` with its neighbours. ``aglet_ms_dff_1``'s ``CLK`` to ``Q`` against the kit cell's is on the same page.
   * - R4
     - medium
     - The AGLET LEFs carry no antenna figures, so the router's antenna check passes AGLET pins without looking at them.
     - Every signal pin's LEF carries ``ANTENNAGATEAREA`` or ``ANTENNADIFFAREA`` measured from the drawn shapes, with a hand check of one pin.
     - Not built yet (``views:antenna`` pending).
   * - R5
     - medium
     - Two Via1 cuts of different nets at exactly V1.b were joined by the extraction that ``signoff`` runs, though the kit's DRC passed them.
     - Via1 cuts stand one grid step more than V1.b apart, set once in ``kit.rs`` with its reason, and ``aglet draw`` refuses a cell with nearer cuts.
     - The Rust tests ``via1_cuts_stand_one_step_over_v1_b_apart`` and ``via1_cuts_at_v1_b_fail``, and ``lvs`` and ``pex`` of ``signoff run``. A routed block in which the router places such cuts is judged with ``rowblock`` (pending).
   * - R6
     - high
     - An ideal ``P`` or ``PB`` source takes back on its falling edge the charge it gave on the rising one, so a pin energy integrated over the cycle is near zero where a CMOS driver spends several femtojoules.
     - Each clock source's charge is counted only while it sources current, and the figure is checked once against the pin's capacitance times ``VDD``.
     - The clock-pin rows of ``doc/compare.md`` and the second methods ``latch_energy_p``, ``latch_energy_pb`` and ``ms_dff_energy_clk`` against the extracted pin capacitance, with the tests ``clock_pin_energy_must_be_sourced`` and ``clock_pin_energy_by_hand``.
   * - R7
     - high
     - The kit draws mismatch per device in netlist order, so a replay deck of one latch judges another draw than the column's latch, and the wrong-bit rows ran their samples at the typical corner only.
     - The replay runs on the whole column netlist in the same instance order and seed, the capture mismatch rows run at the typical and slow corners, and ``shift_errors_mismatch`` counts wrong bits of alternating data over 30 samples at the typical and fast corners.
     - The locked limits, copied again (``signoff lock`` passes). The ``capture`` and ``shift`` benches (``bench:capture``, ``bench:shift`` and the ``aglet:spec`` capture and shift rows, ``shift_errors_mismatch`` among them, pending).
   * - R8
     - medium
     - A fault build that remakes only the patched generator leaves the column GDS with the uncut generator, so no column bench can catch the three pulse faults.
     - A fault's build also re-assembles every column that holds the patched cell, and a test shows the column holds the patched generator.
     - The three pulse faults (``fault:delay_node_cut``, ``fault:pulse_too_narrow`` and ``fault:pulse_too_wide`` pending).
   * - R9
     - medium
     - Replaying each of eight latches one at a time on the whole column costs about 75 core-minutes against a 40 core-minute cap for the ``signoff`` stage.
     - The eight searches run in lockstep in one transient, timed before the benches are merged.
     - The ``capture`` bench and its row in ``doc/ci_budget.md`` (``bench:capture`` pending).
   * - R10
     - medium
     - The 0.355 um end applied to spines only, while any other Metal2 shape near the top or bottom edge overlaps or crowds a power-grid pad and the cell's own DRC passes it.
     - No Metal2 shape of a row cell comes within 0.355 um of its top or bottom edge.
     - The Rust tests ``every_metal2_shape_keeps_the_edge_gap`` and ``shape_one_step_into_the_gap_fails``, and the refusal in ``aglet draw``.

Fourth review
-------------

These findings came from a reading of the comparison and window code, probe decks on the extracted column and a trial that placed the column as a macro beside kit cells, at main a86bfbb, and from a reading of the plan for the stacked generator (G1 to G5). T1 to T5 were answered first. M1, M2 and G1 to G5 are answered by the pitch-matched generator, and M3 stays open until the CDL view exists.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - high
     - The delay and least ``D`` to ``Q`` benches put the capture edge 0.6 ns after the first edge plus the data lead, with ``CLK`` high for 0.4 ns, so ``CLK`` was low only 200 ps before a capture with late data. The generator then made a short, low pulse, bit 0 missed ``D`` rising 100 ps after ``CLK``, and the column's least ``D`` to ``Q`` of 414.6 ps at 0.0 ps lead was read beside that failure.
     - Every clock edge under test in the delay, search and hold benches comes after ``CLK`` has been low for a half period at 500 MHz, and the search and hold benches keep it at one time (``CAPTURE_EDGE``) for every point and move only ``D``.
     - The Rust tests ``clock_edge_under_test_stays_at_one_time`` (every offset gives the same ``CLK`` source, with 1 ns low before each edge under test, in the delay bench too) and ``data_stays_inside_the_reach_of_the_fixed_edge``, and ``doc/compare.md`` refreshed by ``make compare`` from the repaired benches.
   * - T2
     - high
     - The least ``D`` to ``Q`` search returned the best value it saw even where later offsets never captured, and the check that data arrived after the opening edge ran only for cells driven by ``P``. A fake cell that stops capturing reproduced 414.6 ps at 0.0 ps lead with no error.
     - The search fails, naming both offsets, when its least lies next to an offset without a capture while ``D`` to ``Q`` still falls toward it, and when no run had ``D`` arrive after the window opened at the latch. Each column run times ``P`` at the gates of bit 0, and the column's first bracket reaches 100 ps past that opening.
     - The Rust tests ``search_fails_beside_a_failed_capture`` (the fake cell of the review), ``search_fails_when_no_d_comes_after_the_window_opens``, ``search_passes_a_flat_least_beside_the_closing_window``, ``first_bracket_reaches_past_the_opening`` and ``window_opening_is_read_or_fails``. The second method ``column_least_sweep``, a sweep of the lead in 10 ps steps on the extracted column, with the tests ``sweep_least_in_either_order``, ``sweep_least_beside_a_failed_capture`` and ``sweep_check_at_its_limits``.
   * - T3
     - medium
     - The race sweep passed over every cycle below the first safe width, raced or unreadable, and returned 154 ps for a probe with garbled early cycles.
     - Only cycles in which the first latch was not written are passed over. An unreadable cycle or a race below the first safe width fails the sweep, naming the width.
     - The Rust tests ``race_sweep_passes_over_unwritten_first_latches_only``, ``race_sweep_fails_on_an_unreadable_early_cycle`` and ``race_sweep_fails_on_a_race_below_the_first_safe_width``, and ``make window-current`` on the extracted latch, which measures the committed table again with the stricter sweep.
   * - T4
     - medium
     - The window table reader ignored the table's ``cell`` and whether its two limits follow from its own rows, so a table naming ``aglet_ms_dff_1`` with a 10 ps capture limit and a 900 ps race limit passed.
     - ``aglet window-room`` reads a table only of ``aglet_pulse_latch_1``, the latch that the ``pulse_gen`` bench drives, and only where each corner's capture limit, race limits and room follow from its rows.
     - The Rust tests ``table_of_another_cell_fails``, ``capture_limit_off_its_rows_fails``, ``capture_limit_is_the_wider_edge_in_both_orders``, ``race_limits_off_their_rows_fail``, ``race_limits_are_the_narrower_in_both_orders``, ``missing_section_or_row_fails``, ``garbled_window_fails``, ``latch_is_the_load_of_the_bench`` and ``written_table_is_read_back_at_every_corner``.
   * - T5
     - medium
     - The page and README said that ``column_delay_pair`` catches an edge swap while it was a listed miss, its ``Q`` rising differed by 15% without a reason, and the latches' own energy at 25 to 100% activity had no second method.
     - A pair whose two edges lie within 1 ps of each other can't tell a swap and does not agree, and the page and README say that ``column_delay_pair`` is such a miss. The pending row gives the cause of the 15%. The latch's own energy, and the column bit's, are checked by hand from the switched capacitance of the nets that follow ``D`` and the load.
     - The Rust test ``pair_edges_within_the_resolution_cant_tell_a_swap``, the listed miss ``compare:column_delay_pair`` with its cause (which left ``signoff/pending`` when the stacked generator made the pair agree), and the second methods ``latch_energy_25``, ``latch_energy_50``, ``latch_energy_100`` and their ``column_latch_energy`` twins with the tests ``column_data_energy_is_shared_out_by_bit``, ``nets_that_follow_the_data``, ``data_energy_by_hand``, ``data_energy_needs_d_and_q``, ``a_single_clocked_device_is_no_transmission_gate``, ``latch_energy_checks_at_their_limits`` and ``latch_energy_checks_need_every_activity``.
   * - M1
     - medium
     - Placed as a macro beside kit cells, the column's straps and its Metal2 and Metal3 obstructions reached 0.145 um below and above its ``SIZE``, and its Metal1 obstructions 0.22 um, so a cell abutting its top or bottom edge would overlap them.
     - The rows start 0.22 um above the column's bottom edge and end 0.22 um below its top edge, the farthest that any metal of the slices, pads or straps reaches past the rows, and ``aglet column`` refuses a column with a metal or cut shape outside its outline.
     - The Rust tests ``every_metal_shape_lies_inside_the_outline`` (with a shape one grid step past either edge) and ``columns_assemble_on_the_drawn_rows``, and the ``lef`` check of ``signoff run`` on both columns.
   * - M2
     - low
     - The column is not a whole number of 0.48 um tracks high while its LEF allowed mirroring about x, so a mirrored placement put every pin off its track.
     - The LEF writes ``SYMMETRY Y``, and ``SYMMETRY X Y`` only for a column whose height is a whole number of tracks. ``doc/column.md`` names ``N`` and ``FN`` as the orientations to use.
     - The Rust tests ``symmetry_lists_only_the_mirrors_given`` and ``lef_is_a_block_with_straps_obstruction_and_pins_on_tracks``, which reads the written ``SYMMETRY`` line of each column.
   * - M3
     - medium
     - The schematics write each transistor as a subcircuit call, which the kit's KLayout LVS reads as an undefined subcircuit, so a block's LVS with the kit's deck fails until the devices are rewritten as ``M`` lines.
     - The CDL view (``views:cdl`` in ``signoff/pending``) writes devices as ``M`` lines, and a block's LVS with the kit's deck runs once on it.
     - Open: ``views:cdl`` in ``signoff/pending``, to be answered with the views.
   * - G1
     - high
     - A 9-site row holds about eight gate columns with their islands, so the planned gate row (NAND, NOR and two transmission gates, about 13 sites) and a shared row of two four-finger drivers could not be drawn.
     - The generator is four rows: the delay chain, the NOR with the transmission gate of ``CLK``, the two-finger NAND with the transmission gate of the chain's output, and ``aglet_clock_driver_4`` with two three-finger inverters. Each is at most 9 sites.
     - ``aglet draw`` (each generator refuses a row over 9 sites, with unit tests at the limit), and the ``drc``, ``lvs``, ``abutment`` and ``logic`` checks of ``signoff run`` on the four rows.
   * - G2
     - high
     - Odd rows are flipped, so a driver that takes its inputs from below faces the wrong way in an odd row.
     - ``aglet column`` refuses a column in which a driver's output faces the row below or its input the row above. ``aglet_clock_driver_4`` takes its inputs at its ``VDD`` edge, so it sits in a flipped row, as row 3 of both columns.
     - The column case ``driver_wrong_parity.toml`` and the Rust test ``driver_whose_outputs_face_down_is_refused``, which also assembles the same stack one row lower.
   * - G3
     - high
     - A repeater half way up a 16-bit column closes the upper bits' windows about 30 ps after the lower bits' at the fast corner, against a margin of about -18 ps.
     - Eight-bit columns have no repeater, and a longer column gets its own capture and shift rows before it is built.
     - ``columns/`` holds eight-bit columns only, and ``pulse_skew`` at bit 0 and bit 7 of ``aglet_sipo_pulsed`` at every corner.
   * - G4
     - medium
     - A master-slave column with an inverting driver row has no ``CLK`` output and would clock its flip-flops on the falling edge.
     - The master-slave column has no driver row, and its ``CLK`` runs from its pin up the spine.
     - Open with ``column:sipo_ms`` in ``signoff/pending``. The assembler already makes an undriven ``CLK`` spine an input pin (``padded.toml``).
   * - G5
     - medium
     - Bridging only between equal net names never joins a gate row's output to the driver's input, and a stack built by the assembler turned its driven ``P`` and ``PB`` into inner nets, so the stacked generator had no ``P`` or ``PB`` port.
     - Tracks are bridged wherever both rows carry a pin up to the shared edge, a listed driver's inputs take whatever net feeds them, and a net that a driver in the top row drives becomes an output pin.
     - The Rust tests ``spines_bridged_only_where_both_sides_carry_one_net``, ``pulse_gen_stack_takes_clk_and_drives_p_and_pb_out_of_its_top``, ``two_outputs_on_one_net_are_refused`` and ``drivers_must_match_their_slices``, and the ``lvs`` check of ``signoff run`` on ``aglet_pulse_gen`` with its ports ``CLK``, ``P``, ``PB``.
