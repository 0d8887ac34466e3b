# Replica column layout

The replica column is the only drawn block. `layout/replica_column.tcl` reads the flattened schematic (cells/replica_column.spice with replica_cell), places every transistor and MIM as a Magic device generator cell from the kit's sky130A.tcl, and wires them with paint and box commands. `make layout` writes build/gds/replica_column.gds, and `make png` draws doc/replica_column.png from it. Models and sizes come from the netlist, so a changed width, length or device model needs only an edit to the SPICE file and `make layout`. For example, we turned XT1P and XT2P into sky130_fd_pr__pfet_01v8_hvt at 6/0.35 in a scratch copy, and the rebuilt column passed DRC and LVS without a change to the script. So did a copy with both pass gates at 0.42/1.5, where the sub-bitline spine moves with XPGL. A device that is in the netlist but not in the script's floorplan stops the build.

![replica column](../replica_column.png)

The picture is drawn by `make png` from the GDS that `make layout` wrote on 2026-12-24, with stage 2's NAND2. The two cell stacks are at the top right, stage 1 on the left, each with its MIM near the top, and the general spines run down the left edge.

## Floorplan

The column is drawn like a piece of the array. Each stage is a stack of ten cells (a dummy, the eight replica cells, a dummy) on a vertical sub-bitline, and both stacks share the same ten rows, so stage 1's cell k sits beside stage 2's cell k. Under the stacks are three rows of logic. From the top down:

| rows | contents |
|---|---|
| 10 cell rows | one cell of each stage per row, XRD1 and XRD3 at the top, XRD2 and XRD4 at the bottom |
| stage feet | column select and local wordline driver (left of stage 1); under each stack its precharge pfet, tripping gate, NAND (NAND3 in stage 1, NAND2 in stage 2) and output stage (the wlr2 buffer under stage 1, the SAE inverter under stage 2) |
| pc load | the pc-input pairs of the fifteen other wordline drivers, alone in their row |
| decode | pre and resetb complements, thermometer decode |

Every row is built the same way. Devices sit side by side with their gate contacts on one line, first-metal tracks run above them and first-metal supply rails below them, and each terminal rises or falls to its track or rail on metal2. A net that spans rows runs on a vertical metal2 spine, and its track or rail in each row reaches over to that spine. The spines of the ports and the shared logic nets stand in a column at the left edge of the block. In each row, short nets take the lowest tracks, so the risers of the local logic cross no long track. The x and y nets of each tripping gate are pinned with a track between them, and a cell's q keeps a track away from its wordline, because each pair switches in opposite directions. On a wide device the contact vias sit at the top of the drain and source strips, next to the tracks, and a device whose drain and source both fall to a rail is packed at a 1 um pitch in place of 1.3 um.

Each stage has two spines of its own. The wordline spine runs 0.4 um left of the stack. The sub-bitline spine runs through the stack between the two pass gates of every cell. XPGL is turned round, so both pass-gate drains sit 0.28 um either side of the spine and join it with a short metal2 bar, and a cell needs no sub-bitline track. The foot rows keep a slot under the spine free of risers, and there the spine meets the track to the precharge drain and the tripping pfet's gate. The cell pitch is 4.06 um, set by three tracks (wordline, q, onK) and two rails (vss, vdd) around devices 0.42 um wide, so each sub-bitline spine is about 43 um long. A cell row is 14.5 um wide.

The 6 x 6 um bitline MIMs XCB1 and XCB2 lie over the second and third cell rows of their own stacks, on metal3 and metal4. Both plates rise on metal4 to a via3 and via2 stack 1.75 um above the plate, because metal3 any nearer than 1.34 um to the cap fails capm.11. The top plate lands on the sub-bitline spine, and the bottom plate on the XPDL source drop of the top dummy cell, which is on vss.

The block is 94.5 um by 72.0 um. The column select and wordline driver take 28 um of the foot row left of stage 1, and stage 1's foot is 27 um wide, so the cell rows leave 28 um free left of stage 1 and 12 um between the stacks. The supply rails and the onK tracks cross those gaps to reach the spines at the left edge.

## Stage matching

Both stages use the same cells in the same rows, the same device order and orientation, and the same spine offsets from their own stack, so their tracks and spines are the same shape. They extract to the same sub-bitline wire, 14.5 fF on rbl1 and on rbl2. The stage wordlines differ only in their drivers, which sit just left of their own wordline spine, and stage 1's carries the reset clamp as well. wlr1 extracts to 19.0 fF and wlr2 to 18.3 fF. The dummy cells are in the schematic as well:

```
XRD1 rbl1 vss vss vdd vss replica_cell
XRD2 rbl1 vss vss vdd vss replica_cell
XRD3 rbl2 vss vss vdd vss replica_cell
XRD4 rbl2 vss vss vdd vss replica_cell
```

## Wire loads

The schematic no longer carries the MIMs that stood for wire (XCPC on pc, XCWL1 and XCWL2 on the stage wordlines, XCW1 and XCW2 on the sub-bitlines), since the drawn wire now takes their place. XCB1 and XCB2 stay, because they are every data bitline's own MIM.

The extracted wire on the timing nets compares with the first floorplan (every device in one 510 um row) as follows. The last column is what Magic finds inside the kit's generator cells alone, each extracted on its own. A 6 x 6 um MIM gives 3.65 fF between its plates and 0.59 fF from its top plate to substrate beside the MIM device, and a 0.42/2 pass gate gives 0.77 fF on its gate. That part stays whatever the floorplan.

| net | first floorplan (fF) | now (fF) | inside the device cells (fF) |
|---|---|---|---|
| rbl1, rbl2 | 35 | 14.5 | 7.2 |
| wlr1 | 38 | 19.0 | 7.6 |
| wlr2 | 35 | 18.3 | 8.0 |
| pc | 18 | 21.3 | 8.0 |

In the first floorplan pc also carried XCPC (about 10 fF), so its load is lower now although its drawn wire is longer. The 10 fF aimed at for each sub-bitline and 12 fF for each stage wordline are not met.

## Sign-off

signoff/replica_column.toml checks the block at tt, ss_hot and ff_cold with capacitance-only extraction. Its one row is T_SAE at code 6 from benches/replica_column.sp, which resets the column, releases precharge and measures start at 50% to sae at 50% with 20 fF on sae. The limit is 4.0 ns. The fault tests/faults/replica_layout_open.patch leaves the metal2 bars out when the script sets how far each sub-bitline spine runs, so the spines shrink to a pad in the foot row and every cell falls off its sub-bitline. lvs must catch it.

The figures below come from `signoff run signoff/replica_column.toml -v` on 2026-12-24 (19 s in all), before stage 2's NAND3 became a NAND2, and the timing table from `signoff sim signoff/replica_column.toml replica --corner CORNER` with and without `--schematic` on the same netlist and the same day (10 to 19 s each).

| check | result |
|---|---|
| drc (KLayout deck and Magic full rules) | no violation |
| lvs | 243 devices and 10 ports match |
| faults | replica_layout_open caught by lvs |
| area_um2 | 6808 (94.5 um by 72.0 um) |
| wiring_fF | 726 |

| corner | schematic | extracted | difference | first floorplan, extracted |
|---|---|---|---|---|
| tt | 1.87 ns | 2.50 ns | 0.63 ns | 3.29 ns |
| ss_hot | 3.25 ns | 4.21 ns | 0.97 ns | 5.52 ns |
| ff_cold | 1.10 ns | 1.52 ns | 0.42 ns | 2.00 ns |

The schematic is faster than in the first floorplan's table (2.06 ns at tt), because its wire MIMs are gone. The extracted column gains 0.79 ns at tt and 1.31 ns at ss_hot over the first floorplan, but it still misses the 4.0 ns row at ss_hot, and the difference to the schematic is about twice the 0.5 ns that the read access budget allows. At tt the stage delays grow as follows (wlr1 to x1 and wlr2 to x2 are the bitline parts, with the tripping gate):

| segment | schematic | extracted |
|---|---|---|
| start to pc | 0.12 ns | 0.22 ns |
| pc to wlr1 | 0.17 ns | 0.30 ns |
| wlr1 to x1 | 0.69 ns | 0.85 ns |
| x1 to wlr2 | 0.12 ns | 0.18 ns |
| wlr2 to x2 | 0.68 ns | 0.84 ns |
| x2 to sae | 0.10 ns | 0.13 ns |

These come from scratch copies of the two tt decks with more `.meas` lines. In another scratch copy of the ss_hot deck we scaled every extracted capacitor down to what the generator cells alone give on its nets. T_SAE was then 3.60 ns at ss_hot (2.10 ns at tt), so 0.36 ns of the 0.97 ns difference at ss_hot comes from the device cells themselves and 0.61 ns from the drawn wire. Removing the drawn wire one net group at a time at ss_hot saved about 0.17 ns for the two sub-bitlines, 0.14 ns for the stage wordlines, 0.12 ns for x and the tripping pfet sources, 0.10 ns for pc, 0.09 ns for the wordline driver's inner nets, 0.08 ns for the NAND3 nets and 0.05 ns for the column select's inner nets, so no single net closes the gap.

## After stage 2's NAND2

Stage 2's NAND3 became a NAND2 (the two pre_b devices left its foot row). `signoff run signoff/replica_column.toml` on 2026-12-24 then gave no DRC violation, an LVS match, the fault caught, an area of 6620 um2 and T_SAE at code 6 of 4.18 ns at ss_hot, still over the 4.0 ns row, which stays in `signoff/pending`. Inside the whole macro the extracted column brings read access at ss_hot to 6.37 ns (`signoff sim signoff/arntrack.toml read --corner ss_hot`, the same day), against 5.66 ns with the schematic column and its wire MIMs.
