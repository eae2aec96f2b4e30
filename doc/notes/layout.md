# Drawn arrays

The two capacitor arrays and their bottom-plate, share and LSB top-node switches are drawn by one Magic script, layout/crimsar_cdac.tcl, which writes build/layout/crimsar_cdac.gds. The block is 197.2 um by 101.1 um (20272 um2 as signoff measures it). The P array sits left of a central spine and the N array is its mirror image. The switch bank runs under both arrays, with every gate, reference and supply pin on its bottom edge.

![Drawn arrays](../crimsar_cdac.png)

## Floorplan

Each array is a grid of 10 by 8 cap_cmim units at a pitch of 9.0 um by 8.6 um. The outer ring of 32 units are dummies with both plates on VSS, so every active unit sees the same neighbours. The 48 positions inside hold the 47 units and the coupling capacitor. The group map below gives the P array, bottom row first, with the outer edge on the left.

| Row | Columns from the outer edge |
|---|---|
| 5 | 9 8 C 9 9 6 8 9 |
| 4 | 8 9 3 4 4 3 9 8 |
| 3 | 9 7 4 0 2 4 7 9 |
| 2 | 9 7 4 2 1 4 7 9 |
| 1 | 8 9 3 4 4 3 9 8 |
| 0 | 9 8 6 9 9 5 8 9 |

- Groups 9, 8 and 7 fill whole quads, four units placed symmetrically about the array's centre, so a linear gradient in either direction cancels in each group.
- Group 6 is a point-symmetric pair. Group 5 and the coupling capacitor (C) share the last quad with it, so neither single unit is centred.
- The LSB section fills the central 4 by 4 block about the same centre: group 4 on eight sides, group 3 on the corners, and groups 2, 1 and 0 in the middle 2 by 2 with group 2 on the diagonal. The MSB and LSB sections therefore see the same gradient.
- The coupling capacitor sits in the top row, above the LSB block, where no bottom-plate track runs beneath it.

## Plates and routing

A MIM's top plate is the TopMetal1 pad over it, and every top plate is a top-plate node (TOPP, TOPN, LTOPP, LTOPN). Its Metal5 bottom plate is driven by the switches, so the larger parasitic of the bottom plate lands on the driven side.

| Layer | Use |
|---|---|
| TopMetal2 | LTOPP and LTOPN, from the LSB block to the spine and down to the bank |
| TopMetal1 | top plates and the straps between like units |
| Metal5 | bottom plates, the dummy ring, a shield strip in every row gap, and the spine shield |
| Metal4 | one bottom-plate track per group and column, under the plates |
| Metal3 | the bus: ten rows of P lines and ten rows of N lines |
| Metal2 | vertical lanes in the bank: plate lines up to the bus, gates down to the pins |
| Metal1 | REFP, REFN, VDD and VSS rails |

- Every unit carries TopMetal1 stubs on all four sides, joined into straps where the neighbour is on the same node, so the top-plate metal over each unit's own plate is the same for every unit. The coupling capacitor and the reach to its TopVia1 are the exception.
- The bottom plate reaches 1.3 um below the MIM to hold its Via4 0.9 um clear of it (MIM.i). The Metal4 tracks run under the plates, so the plates shield them from the top plates. In the row gaps, where the TopMetal1 straps cross the tracks, a Metal5 strip on VSS 1.1 um wide lies between them, 0.3 um from the plates on either side.
- The tracks take four slots per column, 0.4, 1.05, 3.95 and 4.6 um from the unit's edge, clear of the vertical TopMetal1 straps at 1.68 to 3.32 um. The vertical stubs are 0.61 um above a unit and 1.35 um below it, so each covers its own plate's margin as a strap would.
- LTOPP leaves the LSB block on TopMetal2 from a strap between two group 4 units and runs to the spine, over TopMetal1 of the TOP node, and then down the spine over a Metal5 sheet on VSS. That sheet also covers the bus where the N rows cross under the spine.
- REFP and REFN run only in the bank, on Metal1 rails. TOPP and TOPN have no extracted capacitance to them. LTOPP and LTOPN come down to their own switches there, which gives each 0.6 fF or less to either reference.
- The coupling capacitor's top plate is LTOP and its bottom plate is TOP, through a TopVia1 on a 1 um tab of its plate to the left.
- The bank holds, for each group, the REFP PMOS and REFN NMOS of each side and the share NMOS beside the P group's switches, and in the spine the five LTOP switches. NMOS sources are within 3.2 um of the VSS tap row, the farthest N+ point from a tie in the block.

## Coupling capacitor and matching from extraction

The extracted LSB top node carries about 16 fF to VSS and 3.3 fF to the other LSB node, which lower the LSB section's weight, and 7.4 fF to its own array's TOP node, which adds to the coupling capacitor. The second effect is the larger one here, because LTOP crosses TOP on TopMetal2. Each step below was drawn, extracted with `signoff extract signoff/cdac.toml crimsar_cdac` and run with `signoff sim signoff/cdac.toml cdac --corner CORNER`, on the extracted arrays with no mismatch. The LSB section column gives group 4's weight against half of group 5's, less one.

| Step | Coupling capacitor | LTOPP to VSS | LTOPP to TOPP | LSB section, tt / ss_cold / ff_hot | dnl_lsb, tt / ss_cold / ff_hot | INL from the weights, tt / ss_cold / ff_hot |
|---|---|---|---|---|---|---|
| 1 | 5.22 um square | 14.74 fF | 7.56 fF | +13.0 % at tt | 2.21 LSB at tt | |
| 2 | 4.83 um square | 14.68 fF | 7.46 fF | +0.1 / -0.9 / +1.3 % | 0.31 / 0.44 / 0.50 LSB | 0.51 / 0.60 / 0.69 LSB |
| 3 | 4.845 um square, shields and track slots changed | 16.31 fF | 7.35 fF | -0.1 / -1.1 / +1.0 % | 0.13 / 0.27 / 0.29 LSB | 0.26 / 0.35 / 0.38 LSB |

Step 1 was the schematic's 16/15 unit, enlarged by the 2 % of the estimated 13 fF on LTOP. It was 13 % too strong, because the estimate had no LTOP to TOP term. Step 2 scaled the coupling capacitor by the ratio of the measured LSB weight to its target.

Step 2 met the row, but the whole converter's error rose from 0.16 to 0.68 LSB at tt and from 0.21 to 0.84 LSB at ff_hot against the schematic arrays, and the residuals of its codes followed the INL that the step 2 weights give, largest near codes 392 and 630. Group 8's units weighed 0.25 % more than group 9's. The extraction showed why: each unit's top plate had 0.92 to 1.08 fF to its own bottom plate, depending on its place. Three things in the drawing set that spread:
- The Metal4 tracks in slots under the vertical TopMetal1 straps were seen by the straps through the gaps beside the 0.6 um row shields.
- The vertical stubs (0.98 um) covered less of a plate's 1.3 um lower margin than a strap does, so a unit with a like unit below it carried more.
- The coupling capacitor's TOP plate reached left over its full height, 0.7 um from the plate of the group 8 unit beside it.

Step 3 moved the track slots out from under the straps, widened the row shields to 1.1 um, set the stub lengths to cover each margin, cut the coupling capacitor's reach to a 1 um tab, and resized the coupling capacitor to center the LSB section between ss_cold and ff_hot. The spread of the units' top-to-bottom parasitic fell to 0.94 to 1.05 fF, the MSB groups now agree within 0.2 % a unit, against 0.4 % before, and the INL from the weights fell by about half. In the clean-clone run at 20bc5d2 the whole converter's error was 0.338, 0.096 and 0.484 LSB at tt, ss_cold and ff_hot. At ss_cold the LSB section is 1.1 % light and at ff_hot 1.0 % heavy, because the MIM and the wiring capacitance move apart between the cap corners.

## Extracted top-plate parasitics

TOPP carries 65.8 fF of extracted wiring capacitance: 27.6 fF to VSS, 30.9 fF to its own array's bottom plates (about 1 fF a unit, inside each group's weight) and 7.4 fF to LTOPP. The route from the block's pin to the sampling switch and the comparator is not drawn, so the top level keeps 10 fF for it on each node.
