# Pulse generator

`aglet_pulse_gen` turns each rising edge of `CLK` into a high pulse on `P` and a low pulse on `PB` for the eight latches of a column. It is a stack of four one-row slices, each no wider than `aglet_pulse_latch_1`, so a column is as wide as its latch, as a memory compiler draws its word-line drivers at the bit-cell pitch. `aglet column` assembles the stack from `columns/pulse_gen.toml` into a block of 4.32 um by 15.56 um (44 transistors) with `CLK` in and `P` and `PB` out, and `aglet_sipo_pulsed` places the same four rows under its latches. Its steady state is `P` low and `PB` high for either level of `CLK`, which is all that its Verilog model `cells/aglet_pulse_gen.v` says. Each row has a static function of its own, so each is an ordinary row cell with its own schematic, Verilog model and logic check.

## Circuit

The pulse is the time between `CLK` rising and the end of a three-stage delay chain. `P` comes from a NAND and an inverter, and `PB` from a NOR and an inverter. The NOR takes the inverted clock `CLKB` and the chain's inverted output `DL`, so its inputs are one inverter later than the NAND's. Two always-on transmission gates give the NAND's inputs about that delay, so `P` and `PB` leave the stack together at both edges.

| Row | Cell | Placed | Devices | NMOS (um) | PMOS (um) | Output |
|---|---|---|---|---|---|---|
| 0 | `aglet_pulse_chain` | as drawn | clock inverter | 2 x 0.6 | 2 x 0.85 | `CLKB` |
| | | | two chain stages, 0.13 um gates (`CHAIN_LENGTH`) | 0.5 each | 0.8 each | `delay_1`, `DLB` |
| | | | chain end | 2 x 0.6 | 2 x 1.0 | `DL` |
| 1 | `aglet_pulse_nor` | flipped | transmission gate of `CLK`, gates on `VDD` and `VSS` | 0.66 | 0.93 | `CLKT` |
| | | | NOR, two fingers per input, two series PMOS stacks | 4 x 0.42 | 4 x 1.24 | `PBN` |
| 2 | `aglet_pulse_nand` | as drawn | transmission gate of `DLB` | 0.66 | 0.93 | `dlt` |
| | | | NAND, two series NMOS stacks, two PMOS fingers per input | 4 x 0.96 | 4 x 1.24 | `PN` |
| 3 | `aglet_clock_driver_4` | flipped | two inverters, `PN` to `P` and `PBN` to `PB` | 2 x 3 x 0.96 | 2 x 3 x 1.24 | `P`, `PB` |

Every gate is 0.13 um long. The 0.96 um NMOS and 1.24 um PMOS fingers are the widest that a row's bands hold, and the transmission gates are the widest that their channels hold beside their tie bars.

The rows hand their nets up on the five spine tracks of the slice template, and a row's input pins reach the edge that faces the row below it.

| Track | chain | NOR row | NAND row | clock driver |
|---|---|---|---|---|
| `D` | `CLKB` out | `CLKB` in | | |
| `PB` | `DL` out | `DL` in, `PBN` out | `PBN` through | `AB` in, `XB` out (`PB`) |
| `P` | | | `PN` out | `A` in, `X` out (`P`) |
| `CLK` | `CLK` in, through | `CLK` in, `CLKT` out | `CLKT` in | |
| `Q` | `DLB` out | `DLB` through | `DLB` in | |

The NOR and NAND rows carry a net through without a device where a row above needs it (`DLB` and `PBN`). The clock driver takes its inputs at its `VDD` edge, so it must sit in a flipped row, and row 3 is one.

## How it was sized

The target is the pulse window of `aglet_pulse_latch_1` in `doc/window.md`, between the least capture width and the race limit with alternating data at each corner. No fixed width fits all three corners (the slow capture limit is 123.7 ps and the fast race limit 105.0 ps), so the width comes from a chain of the same `sg13_lv` devices as the latch, which slows down with it.

1. A 9-site row holds about eight gate columns with their diffusion islands, so the generator's 44 devices take four rows. The drivers take three fingers each, the most that two drivers in one row allow.
2. The NAND takes two fingers per input. Schematic runs of the stack into eight extracted latches, made outside the project's benches while the rows were planned, showed that with one finger its series NMOS could not pull the drivers' gates down within the pulse, so `P` did not reach full height.
3. The first drawn stack (transmission gates of 0.6 um, NOR NMOS of 0.6 um) made a pulse of 104.2 ps at the typical corner, which the latch of bit 0 did not capture on `D` falling in the logic check of `signoff run`, and its closing edge had `PB` 23% of the width ahead of `P` at the fast corner.
4. The transmission gates were the slow stage of `P`'s path. At their widest (0.66 um NMOS and 0.93 um PMOS) they bring `CLK` to `P` from 141.5 to 122.7 ps at the typical corner and widen the pulse from 104.2 to 128.1 ps. A NOR NMOS of 0.42 um slows `PB`'s closing edge to meet `P`'s, so both edges' skew stays at 6.1% of the width or less at every corner. The chain stayed at 0.13 um, because the wider pulse sits in the window at every corner. These figures are those of the `pulse_gen` bench in the table below.

The table compares the sizings. Each row names the run that made it.

| Sizing | Drivers, NMOS and PMOS (um) | NAND | NOR NMOS | Transmission gates | `CLK` to `P`, typical (ps) | Width, typical, slow, fast (ps) | Bit 7, typical: width and larger skew | Bit 0, typical: `CLK` to `Q`, `Q` rising and falling (ps) | Bit 0, typical: least `D` to `Q`, `D` rising and falling (ps) | Energy a bit at 50%, typical (fJ) |
|---|---|---|---|---|---|---|---|---|---|---|
| A, one row of 23 sites | 2 x 0.96 and 2 x 1.1 | one finger, 0.95 and 0.95 | 4 x 0.3 | 0.5 and 0.5 | 144.9 | 125.0, 206.3, 84.6 | 133.8 ps, 4.1% | 386.2 and 386.3 (2.20 and 2.13) | 239.5 and 248.2 (0.68 and 0.72) | 34.05 (0.75) |
| B, first stack | 3 x 0.96 and 3 x 1.24 | two fingers, 0.96 and 1.24 | 4 x 0.6 | 0.6 and 0.6 | 141.5 | 104.2, 167.5, 73.7 | 109.7 ps, 24.8% | none: bit 0 wrote neither value | none | none |
| C, this release | 3 x 0.96 and 3 x 1.24 | two fingers, 0.96 and 1.24 | 4 x 0.42 | 0.66 and 0.93 | 122.7 | 128.1, 209.8, 86.1 | 136.3 ps, 7.2% | 324.7 and 359.1 (1.85 and 1.98) | 200.2 and 235.2 (0.57 and 0.68) | 39.37 (0.87) |

The widths are those of the `pulse_gen` bench (the generator into eight latches), against a window of 80.0 to 153.8 ps at the typical corner, 123.7 to 257.2 ps at the slow corner and 55.0 to 105.0 ps at the fast corner. Ratios in parentheses are to `sg13g2_dfrbpq_1` in the same benches. Sizing A's figures come from `signoff run` at commit bbe1354 and `make compare` at commit 34d18a0, and sizing C's from `signoff run` and `make compare-check` at commit 8678891.

Sizing B's figures come from `signoff run --only spec` and `make compare-check` at commit 32c2587. Its `PB` rose 27 ps before `P` fell at bit 7, so the window that the latch saw (from `P` rising to `PB` rising) was 82.5 ps, at the latch's least capture width. Bit 0 then wrote neither value in the comparison benches (17 of 95 measurements failed, so no page was written) nor in the logic check of `signoff run`, and `pulse_skew` and `pulse_gen_skew_close` failed at the fast corner.

Sizing C is the one drawn. Its bit costs 24.73 um2, 0.50 of the kit cell, and its least `D` to `Q` with `D` rising (0.57) meets the mark of 0.65. Its `CLK` to `Q` (1.85 and 1.98 against 1.50), its least `D` to `Q` with `D` falling (0.68 against 0.65) and its energy at 50% (0.87 against 0.80) miss their marks, and `signoff/pending` lists each. `P` opens at bit 0 128 ps after `CLK`, and the latch then takes 197 and 231 ps, where it takes 145 and 155 ps behind an ideal pulse. A sharper `P` at the latches, from a driver of more fingers in a row of its own, and a `P` path without its transmission gate, would be needed to reach 1.50.

## Figures

The generator's rows run the bench `pulse_gen` (`benches/pulse_gen.sp`, the extracted stack into eight extracted latches, 500 MHz clock with 18.6 ps edges). The column's rows run `aglet pulse-bench` on the extracted `aglet_sipo_pulsed`, with resistance in its wiring, and probe `P` and `PB` at the gates of bit 0 and bit 7. Both were made by `signoff run signoff/aglet.toml` at commit 8678891.

| Figure | `typ_1p20V_25C` | `slow_1p08V_125C` | `fast_1p32V_m40C` |
|---|---|---|---|
| Window of the latch, capture to race (ps) | 80.0 to 153.8 | 123.7 to 257.2 | 55.0 to 105.0 |
| Generator into eight latches: width (ps) | 128.1 | 209.8 | 86.1 |
| room to the capture limit and to the race limit (ps) | 48.1 and 25.7 | 86.1 and 47.4 | 31.1 and 18.9 |
| `CLK` to `P` (ps) | 122.7 | 195.8 | 81.5 |
| height, the lower of `P` and `PB` (% of VDD) | 100.8 | 101.4 | 100.4 |
| skew at the opening and the closing edge (% of width) | 4.6 and 4.7 | 2.3 and 3.1 | 5.3 and 6.1 |
| Column, bit 0 and bit 7: width (ps) | 136.3 and 136.3 | 219.2 and 219.2 | 94.0 and 94.0 |
| `P` height at bit 7 (`pulse_height`, % of VDD) | 100.5 | 101.1 | 99.4 |
| larger skew at either edge and bit (`pulse_skew`, % of width) | 7.2 | 4.9 | 9.5 |

A height over 100% is `P` overshooting `VDD` after its rising edge. The column's pulse is 8 to 10 ps wider than the generator bench's at every corner, because its spines carry the bridges and the shift wires. At the fast corner that leaves 11.0 ps to the race limit of the latch pair. The column already fails under mismatch at `typ_1p20V_25C` with one kit gate input on each `Q`. A bit that must write a 0 while the bit below it writes a 1 in the same pulse can keep its old 1, because its storage node has not passed the switching point of its loop when `P` falls and the keeper restores the old value. The error is a race through the latch pair with alternating data, and a light load on `Q` makes it likelier because the bit below then changes this bit's `D` sooner. The capture and shift benches that would count such errors are not written yet.

## Hand estimate of the width

`aglet pulse-hand` (run by `make test`) estimates the width from the extracted generator. Each stage's time is ln 2 times its driving device's effective resistance times the capacitance of the net that it drives. The resistances come from a reference inverter (1 um NMOS, 2 um PMOS, 20 fF, 60 ps input ramp), and each net's capacitance is its extracted wiring, junctions and the gates on it, with eight latches' `P` pins on `P`. The width is the three chain stages and the closing NAND and driver stages, less the opening NAND and driver stages. The transmission gates appear on both sides and cancel.

At commit 8678891 the estimate is 94.5 ps against a simulated 127.7 ps at `typ_1p20V_25C`, 26% short, inside the 40% that the command allows and far from a factor of 2. The stage table is in `build/char/pulse/pulse_hand.md`.

## Sign-off

| Entry in `signoff/aglet.toml` | What it holds |
|---|---|
| `[[cell]] aglet_pulse_gen` | `row = false`, `bench = "pulse_gen"` and its `reason`, which stand in for the logic and arcs checks |
| `aglet_pulse_chain`, `aglet_pulse_nor`, `aglet_pulse_nand`, `aglet_clock_driver_4` | row cells with every row-cell check, `logic` and `abutment` among them |
| `[[bench]] pulse_gen` | the deck `benches/pulse_gen.sp`, with `aglet window-room` as its `post` step |
| `pulse_gen_capture_room`, `pulse_gen_race_room` | the width less the corner's capture limit, and the corner's race limit less the width, both at least 0 ps, with the limits read from `char/window.toml` |
| `pulse_gen_height` | at least 90% of VDD |
| `pulse_gen_skew_open`, `pulse_gen_skew_close` | at most 20% of the width at each edge |
| `[[bench]] pulse` | `aglet pulse-bench` on the extracted column, for the locked rows `pulse_skew` and `pulse_height` |

`aglet window-room` refuses a table whose `cell` is not `aglet_pulse_latch_1`, the latch that the bench drives, and a corner whose capture limit, race limits or room do not follow from its rows for each edge to the printed 0.1 ps. The room rows read the committed `char/window.toml`, so `make test` measures the window again (`make window-current`) and fails when the committed table differs. After a change to the latch, run `make window` and commit the table.
