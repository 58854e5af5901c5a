# Slice template

Every AGLET slice is a row cell on the kit's `CoreSite`, so it abuts the kit's standard cells and OpenROAD places it in an ordinary row. A column stacks slices with alternate rows flipped about x, so neighbouring slices share a rail. The numbers below are those of `template/slice.toml`.

| Number | Value | Reason |
|---|---|---|
| Slice height | 3.78 um | one `CoreSite` row, also the bit pitch of a column |
| Slice pitch | 0.48 um | every slice is a whole number of sites wide |
| Rails | Metal1, 0.44 um wide, centred on the bottom (`VSS`) and top (`VDD`) edges | as the kit's rows and the flow's follow-pin straps |
| NWell | from y = 1.75 um to 0.39 um above the top edge, 0.24 um past each side | the kit's well edges, so wells merge with kit cells and with flipped rows |
| pSD over the PMOS band | from y = 1.76 um to 3.60 um, 0.11 um past each side | the kit's implant edges |
| pSD over the `VSS` tie strip | 0.18 um either side of the bottom edge, 0.11 um past each side | 0.70 um by 0.36 um is 0.252 um2, so a lone one-site tap meets pSD.k (0.25 um2) |
| Tie strips | Activ 0.15 um either side of each rail's centre, one Cont per site at the site centre | each slice ties its own wells, so no tap cell is needed between slices |
| Spine tracks | Metal2, 0.20 um wide, `D` at 0.48 um, `PB` at 1.155 um, `P` at 1.665 um, `CLK` at 2.25 um, `Q` at 2.83 um from the slice's left edge | fixed by the pulsed latch's gate columns (see below) |
| Metal2 keep-out | no Metal2 of a row cell, spine or inner wire, within 0.355 um of the top and bottom edges | the power grid's Metal2 pad on the rail (0.145 um half-height) plus M2.b (0.21 um), see below |
| Reserved track | Metal3, 0.20 um wide, centred at y = 1.89 um | kept free for the body-bias line of the next release |

## Metal2 at the rails

OpenROAD places AGLET slices under the ihp-sg13g2 platform's own power grid (`pdn.tcl` in OpenROAD-flow-scripts). Wherever a TopMetal1 strap crosses a row, the grid drops a via stack onto the Metal1 rail, and its Metal2 pad reaches 0.145 um either side of the rail's centre line. That is half of a 0.19 um Via1 cut plus the 0.05 um Metal2 enclosure of the `via1Array` rule in the platform's technology LEF, and the template keeps it as `power_grid.metal2_pad_half_height`. A spine that ends 0.105 um short of the edge runs into that pad and shorts its net to the rail. The kit's DRC of the routed block shows only a notch (M2.a, M2.b), so the short is found by LVS alone.

Every Metal2 shape of a row cell therefore stops 0.355 um from the top and bottom edges, which is the pad's half-height plus M2.b from the rule table. `aglet draw` refuses a cell that breaks the keep-out, and a Rust test holds every slice to it. Spines of stacked slices stop 0.71 um apart across a shared rail, so a column joins them with bridges of its own where both slices carry the same net.

The kit's own cells draw the `VSS` pSD band 0.07 um past each side. AGLET draws it 0.11 um past each side, because a one-site tap with the kit's band (0.62 um by 0.36 um, 0.2232 um2) violates pSD.k when it stands alone. The extra 0.04 um lies inside the kit's own band wherever a kit cell abuts, so it adds no edge beside a kit cell. A taller band was tried first and came 0.09 um from the N+ Activ of `sg13g2_fill_1` and `sg13g2_dfrbpq_1` (pSD.d).

## Spine positions

The spine positions are fixed by placing the devices of the central circuits. In the pulsed latch, `PB` and `P` sit over the two gate columns of the input transmission gate, `Q` over the output inverter's drains and `D` over the input inverter's gate contact, so each spine lands on its own net with one Via1 and no Metal1 jog. `CLK` lies between `P` and `Q` in the latch, where the latch draws no Metal2, so it passes through without a connection. The master-slave flip-flop takes `D`, `CLK` and `Q`, and the pulse generator's rows pass their inner nets up on the same five tracks while its clock driver drives `P` and `PB`, so every central circuit uses only spines that the latch already fixes.

In the master-slave flip-flop, `D` lands on its input inverter's gate contact as in the latch, `CLK` on its first clock inverter's gate contact, and `Q` on the shared drain of its output inverter's two fingers, which the spine joins. The three spines leave no Metal2 room between `CLK` and `Q`, so the flip-flop's own Metal2 lies right of the `Q` spine, apart from the column that joins the `cn` drains between the `D` and `CLK` spines. `dn` and `cn` cross under the `CLK` and `Q` spines on Metal1, and `sb` crosses under `Q` from the output gates to the slave. Left of `Q` the flip-flop holds only the input inverter and the first clock inverter, and the slave inverter and the slave follow right of `Q`, so `sb` stays short. A circuit that can't land a via under a spine takes more sites, never a new spine position.

The generator of the pulsed latch stops with an error if a spine is not over the gate column or drain that it must reach, so a change of the template that breaks the fit is found when the latch is drawn.

## Fit of the ten circuits

Widths marked drawn are those of the generators in this release, as `aglet draw` printed them (19 sites, 34.474 um2 for the flip-flop). The pulse generator is not a row of its own but the stack of its three rows and the clock driver, 9 sites wide, which `doc/pulse_gen.md` describes. The others are estimated at the kit's density of 0.36 to 0.45 um of width per transistor, rounded up to whole sites. Transistor counts of the further circuits are those of the source papers, and the pulse generator, the master-slave flip-flop and the clock driver are counted from the circuits that the plan names.

| Cell | Transistors | Width | Sites | How |
|---|---|---|---|---|
| `aglet_tap_end` | 0 | 0.48 um | 1 | drawn |
| `aglet_pulse_latch_1` | 12 | 4.32 um | 9 | drawn |
| `aglet_pulse_chain` | 12 (clock inverter and chain end of two fingers each, two chain stages) | 4.32 um | 9 | drawn |
| `aglet_pulse_nor` | 10 (NOR2 with two fingers per input and two PMOS stacks, the transmission gate of `CLK`) | 4.32 um | 9 | drawn |
| `aglet_pulse_nand` | 10 (NAND2 with two fingers per input, the transmission gate of the chain's output) | 4.32 um | 9 | drawn |
| `aglet_ms_dff_1` | 24 (two local clock inverters, input inverter, two latches with transmission gates and clocked keepers, output inverter), drawn as 30 because three inverters have two fingers | 9.12 um | 19 | drawn |
| `aglet_ipdco_1` | 23 (boost body-driven paper, Table 1) | 8.28 to 10.35 um | 18 to 22 | estimated |
| `aglet_cpe_ff_1` | 19 (same table) | 6.84 to 8.55 um | 15 to 18 | estimated |
| `aglet_sft_ff_1` | 23 (same table, the proposed flip-flop) | 8.28 to 10.35 um | 18 to 22 | estimated |
| `aglet_tg_det_ff_1` | 26 (double-edge paper, section Existing Designs, the conventional form) | 9.36 to 11.70 um | 20 to 25 | estimated |
| `aglet_npass_det_ff_1` | 18 (double-edge paper, section Proposed Design) | 6.48 to 8.10 um | 14 to 17 | estimated |
| `aglet_clock_driver_4` | 12 (two inverters of three fingers each) | 3.84 um | 8 | drawn |

The master-slave flip-flop is the reference for the pulsed bits, so it is sized until its extracted `CLK` to `Q` at the typical corner is no slower than that of `sg13g2_dfrbpq_1` on either edge, as `doc/compare.md` shows. Its device sizes are those of `cells/aglet_ms_dff_1.spice`. The first clock inverter, the slave inverter and the output inverter have two fingers each. The output's fingers centre `Q` on its spine, and the slave inverter's fingers share their supplies with the output and the slave keeper, so the fingers cost no site. Every device but the second clock inverter lies in one island from the input inverter to the master, which is why the flip-flop takes 19 sites. The slave transmission gate can't grow further, because its clock contacts above and below it bound both rows. The wider devices cost energy and leakage, which `doc/compare.md` sets beside the kit cell's.

The drawn latch reaches the dense end of the kit's range (0.36 um per transistor). For comparison, the kit's `sg13g2_dfrbpq_1` is 27 sites (12.96 um, 48.99 um2). The master-slave flip-flop is 34.474 um2, 0.70 of the kit cell, which also holds a reset. The latch alone is 16.33 um2, a third of the kit cell, but a fair comparison per bit adds the latch's share of the pulse generator and the clock driver of an eight-bit column, which comes with the column.
