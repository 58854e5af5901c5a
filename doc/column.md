# Columns

A column is a block of slices stacked bottom to top, one slice per row of the kit's `CoreSite`, with alternate rows flipped about x so that neighbouring rows share a rail. `aglet column` reads a column file from `columns/`, places the slices that `aglet draw` makes, joins their spines, and writes `build/gds/NAME.gds` (the column and its slice structures) and `build/lef/NAME.lef` (a block LEF). `make gds` runs it after `aglet draw`, and `make lef` copies the column's LEF into `lef/` with the cells' views.

## The column file

```
name = "aglet_sipo_pulsed"
slices = ["pulse_chain", "pulse_nor", "pulse_nand", "clock_driver_4", "pulse_latch_1 x 8"]
shift = "Q->D"

[drives]
clock_driver_4 = ["P", "PB"]
```

| Key | Meaning |
|---|---|
| `name` | the column's cell name, `aglet_` and then letters, digits and underscores |
| `slices` | the slices from the bottom row up, each a cell name without `aglet_`, or `NAME x COUNT` for a run of one slice |
| `shift` | `Q->D` makes the column a shift register, with each bit's `Q` spine joined to the next bit's `D` spine |
| `sites` | the column's width in sites, where it must be wider than its widest slice (the stacked pulse generator is 9 sites, to hold its straps) |
| `[drives]` | for each driver slice, the tracks whose outputs it drives |

A bit is a row with a pin named `D` on the `D` track or `Q` on the `Q` track. Other rows may carry any net on any of the five tracks, as the pulse generator's rows do. A driver takes its inputs from the row below on the tracks that it drives and drives its outputs up the same tracks, so a track below a driver is a different net from the one above it. The driven net is named after its track (`P`, `PB`), and each track may be driven once in a column.

## What is drawn

Row 0 is placed as drawn, and every odd row is flipped. The rails therefore alternate, with `VSS` at every even row boundary and `VDD` at every odd one. The column is as wide as its widest slice, or `sites` where that is wider, and each narrower row is filled on its right with one-site `aglet_tap_end` slices, so no shape is drawn between slices by hand.

Spine pins end 0.355 um short of each rail. A Metal2 bridge joins two pins across the rail wherever both rows carry a pin on that track up to the shared edge, whatever their names, except a bit's `D` and `Q`, which only the shift path joins. The nets are then named.

| Net | Name | Becomes |
|---|---|---|
| driven by a listed driver | its track (`P`, `PB`) | an output pin where the driver is the top row, else an inner net |
| driven by another row's output | that output pin's name (`CLKB`, `PN`) | an inner net |
| with inputs only | their pin name (`CLK`) | an input pin |

Every pin on a net must carry the net's name, except the inputs of a listed driver, which take whatever net feeds them. Inner nets are labelled on Metal2 at their first bridge, so that a testbench can probe them.

A driver must sit in a row whose flip leaves its inputs facing down. Rows alternate their flip, so `aglet column` refuses a column in which a driver's output faces the row below, and you must then reorder the stack or draw the driver's other form. `aglet_clock_driver_4` takes its inputs at its `VDD` edge, so it belongs in a flipped (odd) row, as in both columns of `columns/`.

The shift path climbs from a Via2 near the top of one bit's `Q` spine on Metal3, crosses the rail, and runs on Metal3 to a Via2 near the bottom of the next bit's `D` spine, so it never crosses a bridged spine on Metal2. The two bits must lie in neighbouring rows, because a longer wire would cross a reserved track.

Power comes in on two vertical Metal4 straps right of the rightmost spine track, `VSS` at x = 3.39 um and `VDD` at x = 3.89 um. Each rail gets a stack of Via1, Via2 and Via3 under its own strap, with Metal2 and Metal3 pads of 0.50 by 0.29 um. The pads reach 0.145 um either side of the rail, as the platform's power grid pads do, so they keep M2.b from every slice's Metal2. The straps need 4.14 um of width, so the narrowest column is as wide as `aglet_pulse_latch_1` (9 sites).

Every metal and cut shape of the column lies inside its outline, so a cell or macro placed against any edge meets none of it. The outer rails are half rails of the slices, 0.22 um past the first and last row, so the rows start 0.22 um above the column's bottom edge and end 0.22 um below its top edge. That margin is the farthest that any metal of the slices, pads or straps reaches past the rows. The wells and implants of the outer rows reach past the outline, as the kit's own cells' wells reach past their boundaries.

A column needs no end-cap row. Every slice ties its own wells to its rails, so no row depends on a neighbour for its taps, and the margin keeps the outer rails inside the outline. `aglet_sipo_pulsed` and `aglet_pulse_gen` have none.

| Layer | Shapes | Rules it is drawn from |
|---|---|---|
| Metal2 | bridges 0.20 um wide, 0.71 um long, and stack pads | M2.a, M2.b, M2.c1, M2.d |
| Via2 | on spines 0.145 um from their ends, under every pin, in the stacks | V2.a, V2.b, V2.c, V2.c1 |
| Metal3 | shift wires and pins 0.20 um wide, stack pads | M3.a, M3.b, M3.c, M3.c1, M3.d |
| Via3 | in the stacks | V3.a, V3.b, V3.c1 |
| Metal4 | `VDD` and `VSS` straps 0.29 um wide, 0.21 um apart, over the whole height and 0.145 um past the outer rails | M4.a, M4.b, M4.c1 |

Via cuts of different nets stand one grid step more than their space rule apart, as Via1 cuts do. `aglet column` refuses a column in which any shape that it draws comes nearer than its layer's space rule to another shape that it does not touch, or Metal3 within M3.b of a reserved track.

## Pins

Signal pins are Metal3 wires from a Via2 on their spine to the column's edge, each centred on one of the ihp-sg13g2 platform's horizontal Metal3 tracks (a multiple of 0.48 um from the column's origin). Inputs leave at the left edge and outputs at the right, unless every track that reaches the spine is taken on that side, when an output leaves at the left. An undriven net (`CLK`, or `P` and `PB` in a column without a generator) becomes an input pin, and a net that a listed driver in the top row drives becomes an output pin (the stacked generator's `P` and `PB`). The ports of `aglet_sipo_pulsed` are listed below in their order.

| Pin | Direction | Layer | Where |
|---|---|---|---|
| `CLK` | input | Metal3 | left edge, in the delay chain's row |
| `D` | input | Metal3 | left edge, in the first latch's row |
| `Q0` to `Q7` | output | Metal3 | right edge, each in its latch's row |
| `VDD` | inout | Metal4 | strap at x = 3.89 um |
| `VSS` | inout | Metal4 | strap at x = 3.39 um |

The column's timing figures (`doc/compare.md`) are measured with 15 fF on each `Q`, and the latch's window limits (`doc/window.md`) with 15 fF on the `Q` that each search reads. With one kit gate input on each `Q` instead, the column fails to shift under mismatch at `typ_1p20V_25C`, because a bit that writes a 0 while the bit below it writes a 1 in the same pulse can keep its old value. The pulse figures of `doc/pulse_gen.md` come from benches that load no `Q`.

Every bench of the project drives `CLK` with a transition of 18.6 ps (20% to 80%), and the column's figures hold for that edge. The column has no Liberty yet to carry a limit, so you must constrain the transition at its `CLK` pin in your flow. A slower edge makes a shorter and lower pulse, and far slower edges shorten it until the column fails to shift, at the fast corner first. Such edges still lie far inside the kit cells' default maximum transition, so a flow that keeps only that default does not protect the column.

The ports of `aglet_pulse_gen` are `CLK` (input, left edge, in the delay chain's row), `P` and `PB` (outputs in the clock driver's row), `VDD` and `VSS`. `P` and `PB` end on the same Metal3 track, so `P` leaves at the right edge and `PB`, whose wire would cross `P`'s via, at the left.

The LEF is `CLASS BLOCK` with no site. Every other piece of metal of the column and its slices is an obstruction, and so is the reserved Metal3 track of every row (0.20 um wide at y = 1.89 um in the row), which no slice draws.

A column is a whole number of rows plus the two margins high, which is rarely a whole number of 0.48 um Metal3 tracks. Mirroring about the y axis (`FN`) keeps every pin's height, so it keeps every pin on its track. Mirroring about the x axis (`FS` and `S`) moves a pin at height y to the column's height less y, which is on a track only when the height is a whole number of tracks. The LEF therefore writes `SYMMETRY Y`, and `SYMMETRY X Y` only for a column whose height is a whole number of tracks. Place a column in `N` or `FN`.

## Errors

`aglet column` assembles every column before it writes any, and a bad file stops it with a message that names the file and the line.

| Fault | Example in `tests/cases/columns/` |
|---|---|
| a slice that `aglet draw` does not know | `unknown_slice.toml` |
| a spine driven by two drivers, named twice in one list, or by a driver placed twice | `two_drivers.toml`, `drives_twice.toml`, `driver_placed_twice.toml` |
| a driver that the column does not hold, an output not listed, an input listed as driven | `driver_not_held.toml`, `undeclared_driver.toml`, `input_driven.toml` |
| a driver in a row whose flip turns its outputs down | `driver_wrong_parity.toml` |
| two outputs on one net | `two_outputs.toml` |
| two nets of one name on a spine, below a driver or across a row without the spine | `latch_below_driver.toml`, `split_spine.toml` |
| a width in sites under the widest slice, or of no sites | `narrow_sites.toml`, `zero_sites.toml` |
| a shift path between rows that are not neighbours | `shift_gap.toml` |
| a column too narrow for its straps | `taps_only.toml` |
| a garbled file, a count of 0, an unknown shift path | `garbled.toml`, `zero_count.toml`, `unknown_shift.toml` |

A missing file stops it too, and so does a metal or cut shape outside the outline. The test column `latches.toml` (eight latches between two taps, with `P` and `PB` as pins) is 4.32 um by 38.24 um.
