# Replica column layout

The replica column is the only drawn block. `layout/replica_column.tcl` reads the flattened schematic (cells/replica_column.spice with replica_cell, column_select and wordline_driver), places every transistor and MIM as a Magic device generator cell from the kit's sky130A.tcl, and wires them with paint and box commands. `make layout` writes build/gds/replica_column.gds, and `make png` draws doc/replica_column.png from it. Sizes come from the netlist, so a changed width or MIM size needs only `make`. A device that is in the netlist but not in the script's floorplan stops the build.

![replica column](../replica_column.png)

## Floorplan

Every device sits in one row with its gate contact on a common line, and a channel of first-metal tracks runs above the row. Each gate, drain and source rises on metal2 to the track of its net. Drains, sources and taps on vss, vddp or vdd fall instead to three first-metal rails under the row, so the gate risers have no supply risers beside them. Each rail is tied to its channel track at the left end, where gates on a supply (the off pass gate, the pull-up gates, the column-select input) pick it up. Nets share a track where their spans are at least 1 um apart. The MIM plates reach the channel through metal4 and a via3 and via2 stack placed 1.75 um above the plate, because metal3 any nearer than 1.34 um to the cap fails capm.11, even where it is the plate's own tab.

From left to right the row holds:

| section | contents |
|---|---|
| common logic | thermometer decode, precharge and reset inverters, in one vddp well and one p-tap group |
| front | column select (NAND2 and inverter), the fifteen pc gate loads, the wordline clamp, XCPC |
| stage 1 | local wordline NAND3 and driver, ten replica cells, precharge pfet, tripping pfets, NAND3, XCB1, XCW1, XCWL1 |
| stage 2 | wlr2 buffer, ten replica cells, precharge pfet, tripping pfets, NAND3, XCB2, XCW2, XCWL2 |
| output | SAE inverter |

Cells go in pairs. The first cell's four nfets run left to right, both cells' pull-ups share one vdd well, and the second cell's nfets are mirrored, so every q net stays inside its cell and all q nets fit on one track. Pfet wells carry an n-tap every eight devices and nfet groups a p-tap every eight, which keeps every diffusion within the 15 um of LU.3.

## Stage matching

Both stages use the same order of devices, the same pitch and the same dummy cell at each end (XRD1 to XRD4, wordline and select on vss). rbl1 and rbl2 share track 0 and wlr1 and wlr2 share track 2. The track above each is kept empty along it, because a wordline next to rbl coupled about 20 fF onto the falling bitline in an early version. The two stages therefore extract to the same sub-bitline wire, 35 fF on rbl1 and on rbl2. The dummy cells are in the schematic as well:

```
XRD1 rbl1 vss vss vdd vss replica_cell
XRD2 rbl1 vss vss vdd vss replica_cell
XRD3 rbl2 vss vss vdd vss replica_cell
XRD4 rbl2 vss vss vdd vss replica_cell
```

## Sign-off

signoff/replica_column.toml checks the block at tt, ss_hot and ff_cold with capacitance-only extraction. Its one row is T_SAE at code 6 from benches/replica_column.sp, which resets the column, releases precharge and measures start at 50% to sae at 50% with 20 fF on sae. The limit of 4.0 ns is 12% above the schematic at ss_hot.

The figures below come from `signoff run signoff/replica_column.toml -v` in the helper-layout worktree on 2026-12-24 (about 20 s in all), and the schematic column from `signoff sim signoff/replica_column.toml replica --corner CORNER --schematic` on the same netlist.

| check | result |
|---|---|
| drc (KLayout deck and Magic full rules) | no violation |
| lvs | 248 devices and 10 ports match |
| area_um2 | 13261 (about 510 um by 26 um) |
| wiring_fF | 1153 |

| corner | schematic | extracted | difference |
|---|---|---|---|
| tt | 2.06 ns | 3.29 ns | 1.24 ns |
| ss_hot | 3.56 ns | 5.52 ns | 1.96 ns |
| ff_cold | 1.21 ns | 2.00 ns | 0.80 ns |

The schematic meets 4.0 ns at every corner, but the extracted column misses it at ss_hot, and the difference is well over the 0.5 ns that the read access budget allows. The extracted netlist with its wire capacitors removed gives exactly the schematic's 2.06 ns at tt, so the whole difference is wire. At tt the stage delays grow as follows (wlr1 to rbl1 and wlr2 to rbl2 are the bitline parts):

| segment | schematic | extracted |
|---|---|---|
| start to pc | 0.15 ns | 0.25 ns |
| pc to wlr1 | 0.20 ns | 0.38 ns |
| wlr1 to rbl1 | 0.70 ns | 1.03 ns |
| rbl1 to wlr2 | 0.18 ns | 0.37 ns |
| wlr2 to rbl2 | 0.69 ns | 1.01 ns |
| rbl2 to sae | 0.14 ns | 0.25 ns |

The extracted wire on the timing nets is 35 fF on each sub-bitline, 38 fF on wlr1, 35 fF on wlr2 and 18 fF on pc, against the 8 fF and 10 fF MIMs that the schematic carries for wire. Those MIMs are drawn too, since LVS needs them, so the extracted column counts the wire twice. A stage of ten cells is about 140 um long in one row. A column that stacks the cells along the bitline, as in the array, would cut the sub-bitline and wordline wire to roughly the schematic's estimate.

## Not done

- The replica bench of the replica worktree (arntrack/replica_bench.py) is not used here. It needs the newer measure.py and trim_bench.py and the sense_amp cell, which are not on this branch, so the row runs on the small deck above.
- The read bench does not yet instantiate the extracted column.
- No layout fault is planted.
