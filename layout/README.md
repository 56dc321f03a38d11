# Column layout

The column is drawn by `akaveil_column.tcl`, a Magic script that places the kit's device generators and routes them on a fixed grid. It reads the device sizes from `spice/akaveil_cell.spice`, `spice/akaveil_follower.spice` and `spice/akaveil_latch.spice`, so a change of size or of the number of natives in the follower stack needs no edit here. Only devices with nf = 1 are drawn.

From the bottom up, the column holds the latch with its matching capacitor, a dummy cell, cells 0 to 15, a second dummy cell, the follower (bleed, native stack and header) and the 16 by 16 um decap on VVDD. The decap is kept off the array, because over the array it would cover only some of the cells.

Each cell is drawn by hand in local wiring. The NMOS row is sw, 3a, 3b, 2, 1 and a spare unit device, and the PMOS row is the same without sw. In every unit slot a poly column joins the NMOS and PMOS gates, and a metal-2 strap joins the two drains. In the band between the rows, a metal-1 strap joins the stage 3 gates to V2 and another joins the stage 1 and 2 gates to VM1. Because stage 2 sits left of stage 1, V2 leaves to the left and no VM1 wire crosses a V2 wire. V3 is joined by a metal-2 strap below the NMOS row. Only the column nets run through a cell: VSS below it, VVDD and VNW above it, READ in metal 3 over the row switches, and the row line in metal 2 from the left edge, changing to metal 1 before it passes under the READ bus to its own switch gate. The NMOS tap strip is on VPW, and its track leaves from the strip's right end, so no VPW wire runs through the cell.

The latch and the follower are placed by rows. Every row has its source and drain wires in a channel of metal-2 tracks on one side and its gate wires in a channel on the other. Each track runs only from its first tap to its last, or out to its bus, and the tracks of one net are joined by a vertical metal-3 link. The latch's first row holds only the two precharge switches, mirrored about the latch's axis, so that VMID, READ and VMIDL share a channel with no clocked net. The latch's devices start 5.4 um from the left edge. The READ bus, a VSS shield, the VMIDL link and a second VSS shield lie left of them in metal 3, and every other link lies beyond. In the input pair's gate channel READ and VMIDL are the tracks farthest from the devices, each between VDDA tracks, so that the stubs of xckp and xtail end before them. The buses VSS, VVDD, VNW, VPW, VDDA and EN_B run in metal 3 on the right.

## Deep n-well

The lower dummy cell, the 16 cells and the upper dummy cell sit in one deep n-well, so that the NMOS bodies can be biased on VPW apart from the substrate (VSS). An n-well ring on VNW straddles the edge of the deep n-well. The PMOS n-well strip of every cell runs the full width and joins the ring at both sides, and the upper dummy's strip is the top of the ring. The strips therefore split the isolated p-well into 18 islands, one for each NMOS row. No p-well layer is drawn, because Magic forms the isolated p-well from the deep n-well by itself.

Each island is tied to VPW by its own NMOS tap strip. A via at the right end of the strip takes it up to a metal-2 track, which runs out to the VPW bus. The VPW bus lies between VNW and VDDA and spans the dummy cells and the cells, as VNW does, with its port label at its lower end.

Because the islands are joined only in metal, a broken track leaves an island open. The column has a single VPW label, on the bus, and an open island becomes an unnamed body net (`w_...#`) in the extracted netlist. LVS reports that for a cell, but not for a dummy cell, whose devices LVS drops, so you should check that no body net of that form is left. If you place VPW labels anywhere else, treat Magic's warning `Label "VPW" attached to more than one unconnected node` as an error, because LVS then joins the islands by name and misses the open.

The rules below set the new spacings. They are named as Magic reports them, and the values of the first three rows are the `rule` array of the script.

| Rule | Value (um) | Where it applies |
|---|---|---|
| nwell.5a, 7 | 0.40 outside, 1.03 inside | overlap of the ring on the deep n-well edge, checked only in `drc(full)` |
| diff/tap.11 | 0.13 | NMOS tap strip to the ring, so the deep n-well edge lies 1.16 um outside the strip |
| nwell.7 | 4.5 | latch n-well to the deep n-well |
| diff/tap.9 | 0.34 | n-diffusion to the ring (0.365 at the row switch) |
| LU.2.1 | 15 | every NMOS to a contacted p-tap of its own island |

The grid margin is 1.6 um, so that the ring's outer edge stays inside the column's left edge. The gap above the latch grows by itself if the latch's n-well would come closer than 4.5 um to the deep n-well. As drawn it is 4.89 um. The latch, the follower and the decap stay outside the ring.

## Matching

Every cell is the same instance, placed without mirroring, so every cell has the same wiring and the same distance to its row line. Stages 1 and 2 each have a unit device on both sides, and every shape within 1.0 um of their diffusion repeats from slot to slot. Everything that tells the nets apart lies beyond that band. The VM1 strap runs on past stage 1 so that it has the length of the V2 strap, and VM1 and V2 carry the same wire on every layer. The spare device has its drain, gate and source on VSS, so LVS drops it although its body is on VPW. Its PMOS source returns to VSS round the right of the slot.

The dummy cells have the same shapes as a cell, with short ties that put the drain, gate and source of every device on VSS so that LVS drops them. The cells' n-wells are on VNW and their p-wells on VPW. The header's and the latch's wells are on VDDA. The latch input pair is drawn as two fingers each, in the order dummy, in1, in2, in2, in1, dummy.

Above its first row the latch is mirrored about the axis between xcn1 and xcn2. The OP side (xcn1, xr1, xr3, xq4, xcp1, xq1) lies on the left and the ON side (xcn2, xr2, xr4, xb3, xcp2, xb1) on the right, with the source and drain of every right-hand device swapped so that it is drawn as the mirror image of its partner. Where the two halves of a pair meet, OP and ON share one track, and so do P1 and P2. In the gate channels, where the cross-coupled gates make OP and ON cross, they lie on adjacent tracks between two shields (VSS in the NMOS row, VDDA in the top row). OP is the lower of the two in both gate channels, so its stubs are the longer ones in the top row and ON's are in the NMOS row. The links of P1, OP, ON and P2 lie in that order across the axis, and the other links are set in mirrored pairs outside the core (CKB and BIT, STROBE and QB, Q and VMIDL).

The script keeps the halves equal in three ways. A pair net's track takes the hull of its own span and its partner's mirrored span. A track that crosses the axis runs on past the outer pair links. A shield runs from 5.6 um left of the axis out to its bus. The input pair cannot be mirrored, because P1 has the outer fingers and P2 the inner ones. In the second row P1 is therefore placed next to the tap strip and P2 above a VDDA track, which evens out their totals.

The matching capacitor's bottom plate lies over the VSS bus, 1.3 um clear of the VDDA bus. Its top plate is joined in metal 4 to a via on the lowest VMIDL track, because no other metal 3 may come within 1.2 um of the bottom plate.

## Running

`make layout` writes the layout and the LVS schematic under `build/layout/`, runs the pair check, then `signoff extract`, and then the coupling check on the extracted netlist. The schematic is `spice/akaveil_column.spice` with the cell, follower and latch appended. Magic's extraction ends with 56 warnings of the form `device missing 1 terminal`, one for each dummy or spare device whose source and drain are one net.

`check_pairs.py` reads the GDS with KLayout, finds stage 1 and stage 2 of every cell by their wiring and prints the figures below for each. It fails when stage 1 and stage 2 of a cell differ, or when a cell differs from cell 0. A device with every terminal on one net is taken as a spare and is not counted as a diode.

| Figure | How it is found |
|---|---|
| W, L | the extracted transistor |
| orientation | direction of the gate and side of the drain |
| n-well distance | nearest n-well edge to the gate |
| window | digest of every shape within 1.3 um (x) and 1.0 um (y) of the gate, from diffusion to metal 3 |
| output-net wiring | area and perimeter of the stage's output net on each layer from poly to metal 4 |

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
| total capacitance of READ | 40 fF |
| difference between the totals of OP and ON, and between those of P1 and P2 | 3% |

A total is the sum of every extracted capacitor on the net. The check also prints the total of READ beside that of VMIDL with its MIM capacitor at the kit's typical 2.0 fF/um2 and 0.19 fF/um, and does not judge it.

The sign-off configuration is `signoff/akaveil_column.toml`. Its fault `tests/faults/row_switch_next_row.patch` joins cell 7's row switch to row line 8, which LVS must report.
