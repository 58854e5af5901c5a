# AGLET

AGLET draws pulse-triggered register bit-slices for the IHP SG13G2 process and stacks them into datapath columns. Every shape is drawn from `rules/sg13g2.toml`, a table of the kit's minimum layout rules in which each entry cites its rule, and from `template/slice.toml`, which places every slice on the kit's `CoreSite` row (0.48 um by 3.78 um). A slice abuts the kit's standard cells and can be placed by OpenROAD in an ordinary row.

The library holds these slices today:

| Cell | Circuit | Pins | Width | Area |
|---|---|---|---|---|
| `aglet_tap_end` | substrate and NWell ties on both rails; tap, end cap and padding slice | `VDD`, `VSS` | 1 site | 1.81 um2 |
| `aglet_pulse_latch_1` | static latch with a clocked keeper, transparent while `P` is high and `PB` is low | `D`, `P`, `PB`, `Q`, `VDD`, `VSS` | 9 sites | 16.33 um2 |
| `aglet_ms_dff_1` | transmission-gate master-slave D flip-flop with its own clock inverters, the reference for the pulsed bits | `D`, `CLK`, `Q`, `VDD`, `VSS` | 19 sites | 34.47 um2 |
| `aglet_pulse_chain` | the pulse generator's delay chain: `CLKB` is `CLK` inverted, `DLB` and `DL` are `CLK` delayed by three and four stages | `CLK`, `CLKB`, `DLB`, `DL`, `VDD`, `VSS` | 9 sites | 16.33 um2 |
| `aglet_pulse_nor` | `PBN` = NOR(`CLKB`, `DL`), and `CLKT`, `CLK` through an always-on transmission gate; `DLB` passes through | `CLK`, `CLKB`, `DL`, `DLB`, `CLKT`, `PBN`, `VDD`, `VSS` | 9 sites | 16.33 um2 |
| `aglet_pulse_nand` | `PN` = NAND(`CLKT`, `DLB`), `DLB` through an always-on transmission gate; `PBN` passes through | `CLKT`, `DLB`, `PBN`, `PN`, `VDD`, `VSS` | 9 sites | 16.33 um2 |
| `aglet_clock_driver_4` | clock driver: `X` is `A` inverted and `XB` is `AB` inverted, three fingers each, inputs at its `VDD` edge | `A`, `AB`, `X`, `XB`, `VDD`, `VSS` | 8 sites | 14.52 um2 |

The widths and areas are those that `make` printed on the build of this commit. The four rows of the pulse generator stack into `aglet_pulse_gen` (`CLK` in, `P` and `PB` out), a block of 4.32 um by 15.56 um that `aglet column` assembles from `columns/pulse_gen.toml` and that `doc/pulse_gen.md` describes. `P` and `PB` must switch together (`legal = "P ^ PB"` in the sign-off configuration), because every latch of a column shares one pulse generator and no latch has its own clock inverter.

`aglet column` stacks these slices into the datapath columns listed in `columns/`, each a block with its own GDS and LEF, as `doc/column.md` describes. The first is `aglet_sipo_pulsed`, eight pulsed latches in a shift path over the four rows of the pulse generator, 4.32 um by 45.8 um (197.86 um2, 24.73 um2 a bit with the generator, against 48.99 um2 for the kit's `sg13g2_dfrbpq_1`). Every row is as wide as the latch, so no storage row is padded and the column needs no end-cap row. `doc/pulse_gen.md` describes the generator, how its pulse was fitted to the latch's window, and its figures.

The cells of the plan that are not drawn yet, and every check that can't pass until they are, are listed in `signoff/pending`.

## Setting up and testing

You need the IHP SG13G2 kit under `$PDK_ROOT`, OpenROAD-flow-scripts with its `ihp-sg13g2` platform under `$FLOW_HOME` (the column's pins sit on that platform's routing tracks), a Rust toolchain, KLayout with `$PYTHON_EXE` pointing at a Python that has the `klayout` module, Magic, Netgen, ngspice, and the `signoff` command on the `PATH`. On a fresh machine two commands do all the set-up:

```
make
make test
```

`make` builds the command line `aglet`, draws every cell into `build/gds/CELL.gds` and `build/lef/CELL.lef`, and assembles every column of `columns/` into `build/gds/COLUMN.gds` and `build/lef/COLUMN.lef`. `make test` checks the layout of the Rust sources with `cargo fmt --check` (line width in `rustfmt.toml`), runs the Rust tests and the rule table test, measures the storage cells beside the kit's flip-flop into `build/char/compare/compare.md`, compares the pulse width by hand with a simulation, runs `signoff run signoff/aglet.toml` on the freshly drawn cells, and prints `signoff/pending`. It fails when any of them fails, and it leaves every tracked file unchanged.

| Target | What it does |
|---|---|
| `make` or `make gds` | builds `aglet`, draws every cell and assembles every column |
| `make lef` | copies the drawn LEF of the cells and columns over the committed views in `lef/` |
| `make rules` | the rule table test, `aglet rules check`, with its report in `build/rules/report.md` |
| `make compare-check` | extracts `aglet_ms_dff_1`, `aglet_pulse_latch_1`, `aglet_pulse_gen`, `aglet_sipo_pulsed` and the kit's `sg13g2_dfrbpq_1` with `signoff extract`, measures them alike with `aglet compare`, and writes `build/char/compare/compare.md` |
| `make compare` | runs `make compare-check` and copies its page over `doc/compare.md` once it has passed |
| `make window-check` | extracts `aglet_pulse_latch_1` and measures its pulse window with `aglet window` into `build/char/window/` |
| `make window` | runs `make window-check` and copies `window.toml` over `char/window.toml` and its page over `doc/window.md` |
| `make window-current` | runs `make window-check` and fails when `char/window.toml` differs from the window just measured, apart from its comment lines |
| `make pulse-hand` | extracts `aglet_pulse_gen` and `aglet_pulse_latch_1` and compares the pulse width by hand with a simulation at the typical corner, into `build/char/pulse/pulse_hand.md` |
| `make signoff` | runs `signoff run signoff/aglet.toml` |
| `make pending` | prints the open items |
| `make test` | `cargo fmt --check`, the Rust tests, the rule table test, `make compare-check`, `make pulse-hand`, `make window-current`, sign-off and the open items, as CI runs them |

GDS is never committed. The LEF views in `lef/` are committed, and sign-off compares them with the ones just drawn, so run `make lef` after you change a generator, the rule table or the template.

## Sign-off

The project needs the `signoff` command, which judges what the project has built and builds nothing itself. Its configuration is `signoff/aglet.toml`, which includes the locked limits in `signoff/aglet.limits.toml` (the kit, the three corners and the specification rows). Only a run whose last line reads `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item is on the pending list, which is the normal state while the library grows.

| Corner | Process | VDD | Temperature |
|---|---|---|---|
| `typ_1p20V_25C` | tt | 1.20 V | 25 C |
| `slow_1p08V_125C` | ss | 1.08 V | 125 C |
| `fast_1p32V_m40C` | ff | 1.32 V | -40 C |

The configuration runs two benches of the project's own at every corner.

| Bench | What it runs | Rows |
|---|---|---|
| `pulse_gen` | `benches/pulse_gen.sp`, the extracted generator into eight extracted latches, then `aglet window-room`, which reads the corner's window from `char/window.toml` | `pulse_gen_capture_room`, `pulse_gen_race_room`, `pulse_gen_height`, `pulse_gen_skew_open`, `pulse_gen_skew_close`, which stand in for the generator's logic and arcs |
| `pulse` | `aglet pulse-bench`, the extracted `aglet_sipo_pulsed` with wire resistance under a 500 MHz clock, with `P` and `PB` probed at the gates of its first and last bit | the locked `pulse_skew` and the stretch row `pulse_height` |

## The comparison with the kit's flip-flop

`aglet compare` measures the master-slave flip-flop, the pulsed latch, bit 0 of the eight-bit pulsed SIPO column `aglet_sipo_pulsed` and the kit's `sg13g2_dfrbpq_1` (with `RESET_B` high) in the same ngspice benches, on the netlists that `signoff extract` writes, at the typical and slow corners. The pulsed latch alone is driven by an ideal 150 ps `P` pulse and its exact complement on `PB`. The column bit is driven from the column's `CLK` through its own pulse generator, as the kit cell is from its `CLK`, and its energy, leakage and area are the column's divided by eight. Each figure of a project cell carries its ratio to the kit cell, except hold, which is a time of either sign from the clock's edge.

Every clock edge under test in the delay, least `D` to `Q` and hold benches comes after `CLK` has been low for a half period at 500 MHz (1 ns), and the search and hold benches keep that edge at one time for every point and move only `D`. A pulse generator whose `CLK` was low for less time makes a shorter and lower pulse, and an earlier bench that moved the edge with `D` read the column bit's least `D` to `Q` beside failed captures.

A deck includes a cell's netlist and the netlist of every subcircuit that it instantiates and does not define, read from `NAME.spice` in the same folder, so the column's schematic brings in the schematics of the generator's four rows and `cells/aglet_pulse_latch_1.spice`. A cell measured on its extracted netlist must find it in `build/extracted`, and `aglet compare` stops with the `signoff extract` command to run when it is missing. To measure a cell on its schematic instead, name it with `aglet compare --schematic` (all project cells when none is named).

| Figure | How it is measured |
|---|---|
| Area | from the LEF that `aglet draw` or `aglet column` has just written in `build/lef`, else from the committed view in `lef/`, and a cell measured on its extracted netlist with neither stops the command |
| Clock to `Q` | `Q` rising and `Q` falling, with a 15 fF load |
| Least `D` to `Q` | `D` rising and `D` falling, by a bracketed search over the lead of `D` on the clock's opening edge, with the lead at which it was found. The first bracket reaches 100 ps past the time at which the window opens at the latch (`P` at the gates of bit 0 for the column bit, which each run times), so data that arrive while the latch is transparent are simulated, and a search that never simulated such data fails. A search whose least value lies next to a lead at which the cell did not capture, while `D` to `Q` still falls toward it, fails too. |
| Hold | a late `D` rising and a late `D` falling, by a bracketed search over the time of the change after the opening edge. A change passes while `Q` keeps the captured value and comes no more than 10% later than with `D` held. |
| Energy per cycle | at 500 MHz and four data activities, from `VDD`, from the clock pins and as their sum. A clock pin counts the charge that its source delivers while it sources current, as a CMOS driver would draw it from its own supply. The column bit's rows at 0% activity are the pulse generator's share, the column's energy with the data held divided by eight. |
| Leakage | with `Q` low and with `Q` high |

Several figures are checked by a second method, each under its own key.

| Key | Second method |
|---|---|
| `energy_0` | energy from `VDD` of `aglet_ms_dff_1` at 0% activity against V^2 times the capacitance of its internal clock nets |
| `latch_energy_p`, `latch_energy_pb`, `ms_dff_energy_clk` | energy from a clock pin's source against V^2 times the pin's extracted capacitance |
| `column_energy_0` | energy from `VDD` of `aglet_sipo_pulsed` at 0% activity against V^2 times the capacitance of every net that follows `CLK` alone (the generator's nets and the `P` and `PB` spines) |
| `column_energy_clk` | energy from the column's `CLK` source against V^2 times the pin's capacitance |
| `latch_energy_25`, `latch_energy_50`, `latch_energy_100` | energy from `VDD` of `aglet_pulse_latch_1` at 25, 50 and 100% activity less its 0% figure, against the activity times half of V^2 times the capacitance of every net that follows `D` (the outputs of the inverters after `D` and the far side of its transmission gate) and of the load on `Q` |
| `column_latch_energy_25`, `column_latch_energy_50`, `column_latch_energy_100` | the same for the column bit: energy from `VDD` a bit at each activity less the 0% row, the generator's share, against the nets that follow `D` through all eight bits and the load on each output, divided by eight |
| `column_delay_pair` | the column bit's `CLK` to `Q` against `aglet_pulse_latch_1` alone driven by the `P` and `PB` that `aglet_pulse_gen` alone records into eight copies of the column's latch, at the typical corner, with `CLK` high for the same half period as in the column. A pair whose two edges lie within 1 ps of each other can't tell a swap and does not agree. With the stacked generator the column bit's edges lie 34.4 ps apart and the pair agrees (`doc/compare.md`, from `make compare-check` on a clean clone of commit 6ec85cd). |
| `column_least_sweep` | the column bit's least `D` to `Q` against a sweep of the lead of `D` in 10 ps steps from the same bench at the typical corner, within 10 ps on each edge and closer than the swapped edges |
| `kit_delay_pair`, `kit_transition_pair` | the kit cell's `CLK` to `Q` delays and transitions against its Liberty at the typical corner, each edge within tolerance and the matched edges closer than the swapped ones |
| `kit_delay_pair_slow`, `kit_transition_pair_slow` | the same at the slow corner |
| `kit_hold_rise`, `kit_hold_fall` | the kit cell's hold against the Liberty's `hold_rising` table |
| `kit_least_d_to_q_pair` | the kit cell's least `D` to `Q` against the Liberty's setup plus 110% of its clock to `Q` |

A second method that disagrees fails the command unless `signoff/pending` lists it as `compare:KEY` with its reason, and a row for one that agrees fails it too. The page itself states each bench setting, the search schedules, the hold criterion and the tolerances.

`make test` runs `make compare-check`, which writes the page to `build/char/compare/compare.md`. Run `make compare` when you want to refresh the committed `doc/compare.md`. It copies the same page there once the comparison has passed.

## The pulse window

`aglet window` measures how wide a pulse on `P` and `PB` may be for `aglet_pulse_latch_1`, at all three corners, on the netlist that `signoff extract` writes. The least capture width is the narrowest pulse that writes the latch, with `D` rising and with `D` falling. The race limit is the widest pulse at which a second latch, whose `D` is the first latch's `Q`, still keeps the first latch's old value. It is measured with the second latch holding that old value (held data) and holding the opposite (alternating data), for both edges. Both are found by the bracketed search with ideal complementary `P` and `PB`, and every run starts from a state set on the latch's storage node.

| Output | Contents |
|---|---|
| `build/char/window/window.toml` | every limit per corner in picoseconds, the room between them, and the widest capture limit against the narrowest race limit over all corners |
| `build/char/window/window.md` | the same as a table, with the bench settings and the second methods |
| `char/window.toml`, `doc/window.md` | the committed copies, written by `make window` |

The second method sweeps the width in 1 ps steps at the typical corner, in long transients that set every state by real writes. A race sweep passes over only the widths at which the first latch is not written, and it fails on a race below its first width that does not race and on a cycle whose outputs can't be read. Each sweep must agree with the search within 10% on both edges and fit them better than the swapped edges, or `aglet window` fails unless `signoff/pending` lists the comparison as `window:KEY` with its reason.

## The rule table

Each entry of `rules/sg13g2.toml` holds the rule name as the kit spells it, its kind, its layers by the kit's names, its minimum value in micrometres, a citation of the form `SG13G2 Layout Rules, section 5.16, M1.b`, and either its key in the kit's rule value file or the reason it has none. `aglet` refuses a table with an entry that has no citation, a value off the 0.005 um grid, an unknown layer or a duplicate name, and a table for any kit but `ihp-sg13g2`. It then names the file and the entry and writes nothing.

`aglet rules check` proves each entry against the kit. It draws every entry at its value into one GDS and one grid step under it into another, each structure in its own cell with its own substrate and NWell ties, and runs the kit's `run_drc.py --no_density` once on each. An entry behaves when its passing cell is clean and its failing cell shows its own rule and no other. Each value is also compared with the kit's rule value file through the entry's key, or with the kit's DRC rule tables where it has none. An entry that does not behave must stand in `signoff/pending` as `rules:NAME` with its reason, and a row for an entry that behaves fails the test too.

## Layout

| Folder | Contents |
|---|---|
| `crates/aglet-geom` | shapes on the 0.005 um grid, the kit's layers, the rule table, GDS and LEF writers |
| `crates/aglet-cells` | one generator per cell, the slice frame, the rule test structures, the column assembler |
| `crates/aglet-char` | ngspice decks and runs, the bracketed search, the comparison bench and its second methods |
| `crates/aglet` | the command line |
| `columns/` | column files, the slices of each column from the bottom up |
| `cells/` | schematics and functional Verilog models, written from the circuit |
| `lef/` | LEF views, generated by `aglet draw` and `aglet column` |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/cases/` | inputs of the project's own tests |
