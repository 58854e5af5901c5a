# Pulse generator

`aglet_pulse_gen` turns each rising edge of `CLK` into a high pulse on `P` and a low pulse on `PB` for the eight latches of a column. It is one 23-site slice (11.04 um by 3.78 um, 34 transistors) with `CLK` on its `CLK` spine and `P` and `PB` driving their spines up the column. Its steady state is `P` low and `PB` high for either level of `CLK`, which is all that its Verilog model `cells/aglet_pulse_gen.v` says.

## Circuit

The pulse is the time between `CLK` rising and the end of a three-stage delay chain. `P` comes from a NAND and an inverter, and `PB` from a NOR and an inverter. The NOR takes the inverted clock `clk_b` and the inverted chain output `delay`, so its inputs are one inverter later than the NAND's. Two always-on transmission gates give the NAND's inputs about that delay, so `P` and `PB` leave the cell together at both edges.

| Stage | Devices | NMOS (um) | PMOS (um) | Output |
|---|---|---|---|---|
| clock inverter | `XN0`, `XP0` | 0.8 | 1.1 | `clk_b` |
| chain | `XN1`, `XP1` and `XN2`, `XP2` | 0.5 each | 0.8 each | `delay_1`, `delay_b` |
| chain end | `XN3A/B`, `XP3A/B` | 2 x 0.5 | 2 x 0.85 | `delay` |
| transmission gates | `XN10/XP10` (`CLK`), `XN11/XP11` (`delay_b`), gates on `VDD` and `VSS` | 0.5 | 0.5 | `clk_t`, `delay_t` |
| NAND | `XN4`, `XN5` in series, `XP4`, `XP5` | 0.95 | 0.95 | `p_n` |
| NOR | `XN6A/B`, `XN7A/B`, and two series stacks `XP6A/XP7A`, `XP6B/XP7B` | 4 x 0.3 | 4 x 1.24 | `pb_n` |
| `P` driver | `XN8A/B`, `XP8A/B` | 2 x 0.96 | 2 x 1.1 | `P` |
| `PB` driver | `XN9A/B`, `XP9A/B` | 2 x 0.9 | 2 x 1.1 | `PB` |

Every gate is 0.13 um long. The widths that reach 0.96 um (NMOS) and 1.24 um (PMOS) are the widest single fingers that the slice's bands hold.

## How it was sized

The target is the pulse window of `aglet_pulse_latch_1` in `doc/window.md`, between the least capture width and the race limit with alternating data at each corner. No fixed width fits all three corners (the slow capture limit is 123.7 ps and the fast race limit 105.0 ps), so the width comes from a chain of the same `sg13_lv` devices as the latch, which slows down with it.

1. The output drivers carry eight latches, whose `P` pins add up to 32 fF with the generator's own `P` net in the extracted netlists (the hand estimate's table). Two fingers per driver keep the pulse above 90% of VDD at the widths that the window needs.
2. Without the transmission gates, the `PB` path's extra inverter made `PB` late at both edges. Sweeps of the sizes and the chain length on the schematic did not bring that skew under 20% of the width at the widths that the window needs. With the gates it stays under 6% at every corner on the extracted cell.
3. The chain length and widths were then set on the extracted generator driving eight extracted latches. With the chain gates at 0.15 um, `signoff run` at commit 1d059e6 gave `pulse_gen_race_room` of -3.7 ps at the typical corner. At 0.13 um with 0.5 and 0.8 um devices the width sits inside the window at every corner.

## Figures

The generator's own rows run its bench `pulse_gen` (`benches/pulse_gen.sp`, the extracted generator into eight extracted latches, 500 MHz clock with 18.6 ps edges). The column's rows run `aglet pulse-bench` on the extracted `aglet_sipo_pulsed`, with resistance in its wiring, and probe `P` and `PB` at the gates of bit 0 and bit 7. Both were made by `signoff run signoff/aglet.toml` at commit bbe1354.

| Figure | `typ_1p20V_25C` | `slow_1p08V_125C` | `fast_1p32V_m40C` |
|---|---|---|---|
| Window of the latch, capture to race (ps) | 80.0 to 153.8 | 123.7 to 257.2 | 55.0 to 105.0 |
| Generator into eight latches: width (ps) | 125.0 | 206.3 | 84.6 |
| room to the capture limit and to the race limit (ps) | 45.0 and 28.8 | 82.6 and 50.9 | 29.6 and 20.4 |
| `CLK` to `P` (ps) | 144.9 | 229.3 | 95.6 |
| height, the lower of `P` and `PB` (% of VDD) | 96.1 | 97.5 | 96.4 |
| skew at the opening and the closing edge (% of width) | 3.4 and 4.3 | 3.5 and 5.5 | 1.4 and 0.6 |
| Column, bit 0 and bit 7: width (ps) | 133.8 and 133.8 | 216.5 and 216.5 | 93.3 and 93.3 |
| `P` height at bit 7 (`pulse_height`, % of VDD) | 94.2 | 96.1 | 94.1 |
| larger skew at either edge and bit (`pulse_skew`, % of width) | 4.1 | 5.1 | 1.1 |

The column's pulse is 9 ps wider than the generator bench's at every corner, because its spines carry the bridges and the shift wires. At the fast corner that leaves 11.7 ps to the race limit of the latch pair, which the `shift` bench of the column will judge with mismatch.

## Hand estimate of the width

`aglet pulse-hand` (run by `make test`) estimates the width from the extracted generator. Each stage's time is ln 2 times its driving device's effective resistance times the capacitance of the net that it drives. The resistances come from a reference inverter (1 um NMOS, 2 um PMOS, 20 fF, 60 ps input ramp), and each net's capacitance is its extracted wiring, junctions and the gates on it, with eight latches' `P` pins on `P`. The width is the three chain stages and the closing NAND and driver stages, less the opening NAND and driver stages. The transmission gates appear on both sides and cancel.

At commit bbe1354 the estimate is 97.1 ps against a simulated 124.2 ps at `typ_1p20V_25C`, 22% short, inside the 40% that the command allows and far from a factor of 2. The stage table is in `build/char/pulse/pulse_hand.md`.

## Sign-off

| Entry in `signoff/aglet.toml` | What it holds |
|---|---|
| `[[cell]] aglet_pulse_gen` | `bench = "pulse_gen"` and its `reason`, which stand in for the logic and arcs checks |
| `[[bench]] pulse_gen` | the deck `benches/pulse_gen.sp`, with `aglet window-room` as its `post` step |
| `pulse_gen_capture_room`, `pulse_gen_race_room` | the width less the corner's capture limit, and the corner's race limit less the width, both at least 0 ps, with the limits read from `char/window.toml` |
| `pulse_gen_height` | at least 90% of VDD |
| `pulse_gen_skew_open`, `pulse_gen_skew_close` | at most 20% of the width at each edge |
| `[[bench]] pulse` | `aglet pulse-bench` on the extracted column, for the locked rows `pulse_skew` and `pulse_height` |

`aglet window-room` refuses a table whose `cell` is not `aglet_pulse_latch_1`, the latch that the bench drives, and a corner whose capture limit, race limits or room do not follow from its rows for each edge to the printed 0.1 ps. The room rows read the committed `char/window.toml`, so `make test` measures the window again (`make window-current`) and fails when the committed table differs. After a change to the latch, run `make window` and commit the table.
