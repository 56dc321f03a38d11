# Column layout

The column is drawn by `akaveil_column.tcl`, one Magic script that paints every shape itself. It plans nothing: there is no channel router, track planner or placement engine. The device sizes of the latch, the follower and the decap come from their netlists (`spice/akaveil_latch.spice`, `spice/akaveil_follower.spice`, `spice/akaveil_column.spice`), and everything else is written out. The cell is drawn for the unit devices of `spice/akaveil_cell.spice` (W 1 um, L 0.15 um, the row switch W 0.42 um), so a change of cell size needs an edit here.

From the bottom up, the column holds the latch with its matching capacitor, a gap, a dummy cell, cells 0 to 15, a second dummy cell, the follower (bleed, native stack and header) and the VVDD decap. It is 7.0 um wide, the width of a cell, so that 16 columns abut side by side.

## Cell

The cell is 7.0 um by 5.6 um. Its rails run vertically and are shared by every cell of the column, and every cell is the same instance in the same orientation.

| x (um) | Content |
|---|---|
| 0 to 1.43 | n-well on VNW, the left side of the deep n-well ring, with READ in metal 1 at 0.35 |
| 1.77 to 2.77 | NMOS strip in the isolated p-well, VSS rail (metal 2) at 1.985, VPW rail at 2.615 |
| 3.42 to 4.42 | PMOS strip in the n-well, VNW rail at 3.63, VVDD rail at 4.205 |
| 4.75 | poly contacts of the gates |
| 5.87, 6.32, 6.80 | the V3 (metal 1), V2 and VM1 (metal 2) verticals |

Each gate is one horizontal poly line over both strips, so a band of the cell is one inverter. From the bottom:

| Gate y (um) | Band |
|---|---|
| 0.475 | row switch, p-tap (VPW) and n-tap (VNW); the row line (metal 3) at 0.9 |
| 1.475, 2.075 | stage 3's two pairs on one island, V3 below, between (sources) and above them |
| 3.075 | stage 2 |
| 4.075 | stage 1 |
| 5.075 | spare pair, NMOS drain on VSS, PMOS drain and both gates on VVDD |

The row line crosses the column in metal 3 and leaves it on both sides at the same height. A VSS patch in metal 2 lies between it and READ where they cross, because the crossing alone coupled 0.05 fF into READ, which VMIDL has no share of.

## Matching

Stages 1 and 2 are single islands 1.0 um apart, each with an island of the same shape on either side (stage 3b below stage 2, the spare pair above stage 1). Every shape within 1.3 um (x) and 1.0 um (y) of their gates repeats from stage to stage: the implants, the contacts, the source vias, the drain strap and the gate stub up to x 5.72. Everything that tells the nets apart lies beyond that window: the V2 and VM1 verticals, the drops onto them and the spare pair's ties. V2's drain strap stops at its own vertical and a metal-1 spur makes up its length, so that VM1 and V2 carry the same wire on every layer. The spare NMOS, with its gate on VVDD and both diffusions on VSS, is in the cell's netlist; its PMOS has every terminal on VVDD and drops out.

The dummy cells have the same diffusion and poly as a cell, with every device tied to VSS so that LVS drops them.

`check_pairs.py` reads the GDS with KLayout, finds stage 1 and stage 2 of every cell by their wiring and prints the figures below for each. It fails when stage 1 and stage 2 of a cell differ, or when a cell differs from cell 0.

| Figure | How it is found |
|---|---|
| W, L | the extracted transistor |
| orientation | direction of the gate and side of the drain |
| n-well distance | nearest n-well edge to the gate |
| window | digest of every shape within 1.3 um (x) and 1.0 um (y) of the gate, from diffusion to metal 3 |
| output-net wiring | area and perimeter of the stage's output net on each layer from poly to metal 4 |

## Deep n-well

The dummies and the cells sit in one deep n-well from x 0.40 to 5.0. The cells' n-well strips on VNW are the ring's sides, and two n-well bands 1.43 um high close it below the lower dummy and above the upper one. The whole NMOS region of the array is one p-well island on VPW, tapped in every cell. VPW and VNW leave the array on metal-3 lines above it.

| Rule | Value (um) | Where it applies |
|---|---|---|
| nwell.5a, 7 | 0.40 outside, 1.03 inside | the ring on the deep n-well edge |
| nwell.7 | 4.5 | the latch's and header's n-wells to the deep n-well, so each block keeps its n-well 3.5 um from the edge that faces the array |
| diff/tap.9 | 0.34 | NMOS diffusion to the ring |
| nsdm.2, psdm.2 | 0.38 | the N and P strips 0.65 um apart, so that the implants of band 0's taps leave no sliver in the gap |

## Latch, follower and decap

The latch is mirrored about x 3.5, the OP half on the left and the ON half on the right. Its crossing lines VSS, VMID, EN_B, PRE, STROBE and VDDA run in metal 3 over the full width. READ enters on the left at x 0.60 in metal 2 and joins the array's READ in metal 1 above the latch, and VMIDL is its mirror image on the right. The input pair is drawn as two fingers each in the order dummy, in1, in2, in2, in1, dummy, and the matching capacitor lies at the bottom, its top plate on VMIDL.

The follower folds its native stack into two rows that share each gate. The bleed sits beside the stack, and the header's n-well lies above it. The decap is two MIM units of 6 um by 21 um, whose bottom plate covers the column's width on VSS. EN_B and VDDA run from the latch up to the follower in metal 4 at x 4.90 and 6.30.

## Running

`make layout` writes the layout and the LVS schematic under `build/layout/`, runs the pair check, then `signoff extract`, and then the coupling check on the extracted netlist. The schematic is `spice/akaveil_column.spice` with the cell, follower and latch appended.

`check_coupling.py` reads `build/extracted/akaveil_column.spice` and prints the figures below for every cell and for the latch. It fails when any figure is over its limit.

| Figure | Limit |
|---|---|
| coupling between any two of VM1, V2 and V3 of a cell | 0.5 fF |
| coupling from a row line, PRE, STROBE or EN_B to VM1 or V2 | 0.2 fF |
| coupling from a row line to V3 | 0.5 fF |
| total capacitance of VM1 and of V2 | 4 fF |
| difference between the totals of VM1 and V2 | 10% |
| coupling of VMID to a clocked latch node (ckb, op, on, p1, p2, tail, q, qb, STROBE, PRE) | 0.3 fF |
| difference between the couplings of READ and of VMIDL to each net that moves at an edge (ckb, tail, p1, p2, op, on, q, qb, STROBE, PRE, every row line) | 0.1 fF |
| total capacitance of READ | 20 fF |
| difference between the totals of OP and ON, and between those of P1 and P2 | 3% |

A total is the sum of every extracted capacitor on the net. The check also prints the total of READ beside that of VMIDL with its MIM capacitor at the kit's typical 2.0 fF/um2 and 0.19 fF/um, and does not judge it.

The sign-off configuration is `signoff/akaveil_column.toml`. Its fault `tests/faults/row_switch_next_row.patch` joins cell 7's row switch to row line 8, which LVS must report.
