# Columns

A column is a block of slices stacked bottom to top, one slice per row of the kit's `CoreSite`, with alternate rows flipped about x so that neighbouring rows share a rail. `aglet column` reads a column file from `columns/`, places the slices that `aglet draw` makes, joins their spines, and writes `build/gds/NAME.gds` (the column and its slice structures) and `build/lef/NAME.lef` (a block LEF). `make gds` runs it after `aglet draw`, and `make lef` copies the column's LEF into `lef/` with the cells' views.

## The column file

```
name = "aglet_sipo_pulsed"
slices = ["tap_end", "pulse_gen", "pulse_latch_1 x 8", "tap_end"]
shift = "Q->D"

[drives]
pulse_gen = ["P", "PB"]
```

| Key | Meaning |
|---|---|
| `name` | the column's cell name, `aglet_` and then letters, digits and underscores |
| `slices` | the slices from the bottom row up, each a cell name without `aglet_`, or `NAME x COUNT` for a run of one slice |
| `shift` | `Q->D` makes the column a shift register, with each bit's `Q` spine joined to the next bit's `D` spine |
| `[drives]` | for each driver slice, the spines whose outputs it drives |

A bit is a row whose slice has a `D` or a `Q` spine. A driver breaks the spines that it drives, so a spine below a driver is a different net from the one that it drives upwards. Every output spine of a slice, other than `D` and `Q`, must be listed under `[drives]`, and each spine may be driven once in a column.

## What is drawn

Row 0 is placed as drawn, and every odd row is flipped. The rails therefore alternate, with `VSS` at every even multiple of 3.78 um and `VDD` at every odd one. The column is as wide as its widest slice, and each narrower row is filled on its right with one-site `aglet_tap_end` slices, so no shape is drawn between slices by hand.

Spines end 0.355 um short of each rail. A Metal2 bridge joins two spines across the rail only where both rows carry the same net on that track. `CLK`, `P` and `PB` are bridged through every run of rows that carry them, except into a driver from below. `D` and `Q` are never bridged. The shift path climbs from a Via2 near the top of one bit's `Q` spine on Metal3, crosses the rail, and runs on Metal3 to a Via2 near the bottom of the next bit's `D` spine, so it never crosses a bridged spine on Metal2. The two bits must lie in neighbouring rows, because a longer wire would cross a reserved track.

Power comes in on two vertical Metal4 straps right of the rightmost spine track, `VSS` at x = 3.39 um and `VDD` at x = 3.89 um. Each rail gets a stack of Via1, Via2 and Via3 under its own strap, with Metal2 and Metal3 pads of 0.50 by 0.29 um. The pads reach 0.145 um either side of the rail, as the platform's power grid pads do, so they keep M2.b from every slice's Metal2. The straps need 4.14 um of width, so the narrowest column is as wide as `aglet_pulse_latch_1` (9 sites).

| Layer | Shapes | Rules it is drawn from |
|---|---|---|
| Metal2 | bridges 0.20 um wide, 0.71 um long, and stack pads | M2.a, M2.b, M2.c1, M2.d |
| Via2 | on spines 0.145 um from their ends, under every pin, in the stacks | V2.a, V2.b, V2.c, V2.c1 |
| Metal3 | shift wires and pins 0.20 um wide, stack pads | M3.a, M3.b, M3.c, M3.c1, M3.d |
| Via3 | in the stacks | V3.a, V3.b, V3.c1 |
| Metal4 | `VDD` and `VSS` straps 0.29 um wide, 0.21 um apart, over the whole height and 0.145 um past the outer rails | M4.a, M4.b, M4.c1 |

Via cuts of different nets stand one grid step more than their space rule apart, as Via1 cuts do. `aglet column` refuses a column in which any shape that it draws comes nearer than its layer's space rule to another shape that it does not touch, or Metal3 within M3.b of a reserved track.

## Pins

Signal pins are Metal3 wires from a Via2 on their spine to the column's edge, each centred on one of the ihp-sg13g2 platform's horizontal Metal3 tracks (a multiple of 0.48 um from the column's origin). Inputs leave at the left edge and outputs at the right. An undriven clock spine (`CLK`, or `P` and `PB` in a column without a generator) becomes an input pin. A driven one is an inner net, labelled on Metal2 at its first bridge so that a testbench can probe it. The ports of `aglet_sipo_pulsed` are listed below in their order.

| Pin | Direction | Layer | Where |
|---|---|---|---|
| `CLK` | input | Metal3 | left edge, in the pulse generator's row |
| `D` | input | Metal3 | left edge, in the first latch's row |
| `Q0` to `Q7` | output | Metal3 | right edge, each in its latch's row |
| `VDD` | inout | Metal4 | strap at x = 3.89 um |
| `VSS` | inout | Metal4 | strap at x = 3.39 um |

The LEF is `CLASS BLOCK` with no site. Every other piece of metal of the column and its slices is an obstruction, and so is the reserved Metal3 track of every row (0.20 um wide at y = 1.89 um in the row), which no slice draws.

## Errors

`aglet column` assembles every column before it writes any, and a bad file stops it with a message that names the file and the line.

| Fault | Example in `tests/cases/columns/` |
|---|---|
| a slice that `aglet draw` does not know | `unknown_slice.toml` |
| a spine driven by two drivers, named twice in one list, or by a driver placed twice | `two_drivers.toml`, `drives_twice.toml`, `driver_placed_twice.toml` |
| a driver that the column does not hold, an output not listed, an input listed as driven | `driver_not_held.toml`, `undeclared_driver.toml`, `input_driven.toml` |
| two nets on one clock spine, below a driver or across a row without the spine | `latch_below_driver.toml`, `split_spine.toml` |
| a shift path between rows that are not neighbours | `shift_gap.toml` |
| a column too narrow for its straps | `taps_only.toml` |
| a garbled file, a count of 0, an unknown shift path | `garbled.toml`, `zero_count.toml`, `unknown_shift.toml` |

A missing file stops it too. The test column `latches.toml` (eight latches between two taps, with `P` and `PB` as pins) is 4.32 um by 37.8 um.
