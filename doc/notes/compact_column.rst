The compact column
==================

The column is drawn by one Magic script that paints every shape itself. The first drawing placed the kit's device generators in rows and routed them in channels of metal-2 tracks. Its cell was 28.2 um by 9.8 um (277 um2), and the column 31.1 um by 275.7 um (8,580 um2) with 38.5 fF of wiring on READ. A weak cell's pull on READ falls with that capacitance, so the cell was redrawn by hand to shorten READ, and the latch and the follower were redrawn to the cell's width.

The cell
--------

The cell is 7.0 um by 5.6 um (39.2 um2). The paper on the self-regulated subthreshold inverter PUF gives 562 F2 for its cell, about 12.6 um2 at 0.15 um. Its rails run vertically through the column: READ, VSS, VPW, VNW and VVDD. Each gate is one horizontal poly line over an NMOS and a PMOS strip, so a band of the cell is one inverter, and the row line crosses the column in metal 3.

The height is five bands 1.0 um apart plus stage 3's second gate: the row switch with the well taps, stage 3's two pairs on one island (gates 0.6 um apart), stage 2, stage 1 and a spare pair. The pitch of 1.0 um holds a 0.68 um island and a 0.32 um gap, which is what keeps the implants alike around stages 1 and 2 (attempt 1 below). The spare pair gives stage 1 the same upper neighbour that stage 2 has.

The width is set by the rules across a band:

.. list-table::
   :header-rows: 1

   * - Span (um)
     - Width
     - Set by
   * - 0 to 1.43
     - 1.43
     - the deep n-well ring, 0.40 outside and 1.03 inside the deep n-well edge (nwell.5a, 7)
   * - 1.43 to 1.77
     - 0.34
     - NMOS diffusion to the ring (diff/tap.9)
   * - 1.77 to 2.77
     - 1.0
     - the NMOS strip (W)
   * - 2.77 to 3.42
     - 0.65
     - 0.34 to the n-well and 0.18 inside it at least; 0.65 so that the implants of band 0's taps leave no sliver (nsdm.2, psdm.2, attempt 5)
   * - 3.42 to 4.42
     - 1.0
     - the PMOS strip (W)
   * - 4.42 to 5.72
     - 1.3
     - the pair window of the matching check, which holds the poly contacts (licon.9, 0.235 to P diffusion)
   * - 5.72 to 7.0
     - 1.28
     - the V3, V2 and VM1 verticals and their vias (met1.2, met2.2)

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - First drawing
     - Compact column
   * - cell
     - 28.2 um by 9.8 um, 277 um2
     - 7.0 um by 5.6 um, 39.2 um2
   * - column
     - 31.1 um by 275.7 um, 8,580 um2
     - 7.0 um by 172.0 um, 1,204 um2
   * - READ wiring, extracted
     - 38.5 fF
     - 18.8 fF
   * - VM1-V2, V2-V3, VM1-V3 of a cell
     - 0.43, 0.48, 0.00 fF
     - 0.44, 0.45, 0.03 fF

The figures come from ``make layout`` on the extracted column. The column area is sign-off's ``akaveil_column.area_um2``.

Attempts
--------

1. **Four single-gate bands 0.95 um apart** (stages 3a, 2, 1 and 3b). The pair check failed in every cell. Magic bridges each implant across gaps under 0.38 um, and at the ends of the run of bands the bridge filled the gap between the NMOS and PMOS strips from 0.255 um inside the last island. Stage 1's window saw that fill above it and stage 2's below it. With the bands 1.0 um apart the fill lies outside both windows.
2. **READ in metal 2 at x 0.6.** Cell 15's stages differed from cell 0's, because READ stops at cell 15 and lay inside the window (1.3 um from the NMOS strip). READ moved to x 0.35.
3. **The row line over READ.** The row line coupled 0.114 fF into READ, against a limit of 0.1 fF on the difference between READ's and VMIDL's coupling to it, and VMIDL sees no row line. Moving the row line and the switch's poly contact away from READ's stub gave 0.104 fF. A metal-4 bridge over READ gave 0.099 fF. A local-interconnect underpass gave 0.184 fF, because its via stacks sat close to READ. A metal-1 riser under the row line gave 0.096 fF. A VMIDL line beside READ through the array balanced every row line, but coupled READ to VMIDL by 5.9 fF, which would divide the read signal, so it was dropped. READ in metal 1 under a VSS shield in metal 2 gave 0.064 fF but 15.0 fF of wiring in the array. The kept drawing has READ in metal 1 with a VSS patch only where each row line crosses: 0.079 fF, and 14.7 fF in the array.
4. **Stage 3's pairs in bands 1 and 4.** VM1-V2 read 1.07 fF and VM1-V3 0.65 fF, against 0.5 fF. The V2 vertical had to join bands 1, 2 and 4, so it ran beside VM1's over four bands, and each drain strap ran 2.4 um over its own gate's poly. Stage 3's pairs moved onto one island next to stage 2 and the spare pair took stage 1's upper neighbour (0.57 fF). V2's strap then stopped at its own vertical, with a metal-1 spur that keeps VM1's and V2's wiring equal, and the drain straps were narrowed to 0.14 um and lifted off the poly: 0.44, 0.45 and 0.03 fF.
5. **Stage 3's gates 0.43 um apart.** Their poly contacts came 0.16 um apart (poly.2, 0.21 um), and the vias of V2 too close. The gates are 0.6 um apart.
6. **NMOS and PMOS strips 0.52 um apart.** The kit's KLayout deck found 140 implant slivers narrower than 0.38 um (nsdm.2, psdm.2) in the gap between the strips. Band 0's p-tap and n-tap put the other implant within 0.27 um of the gap, and Magic's bridging left slivers where they met. With the strips 0.65 um apart the implants are 0.40 um apart and no bridge forms. Magic's own rules do not check implant widths, so only the KLayout deck saw this.
7. **EN_B in metal 4 beside the follower's VVDD strap.** They came 0.295 um apart (m4.2). EN_B's line is 0.3 um wide.

The wells
---------

The compact column holds 173 fF on VNW and 59 fF on VPW, against 546 and 288 fF in the first drawing, because its deep n-well and n-wells are a fraction of the size. READ still couples 3.3 fF into VNW (it runs in metal 1 over the ring's left side) and 1.4 fF into VPW. The wells' native followers pull up hard but down only through their bleed sinks, so every row's swing of the 16 read lines lifts VNW and VPW, and the bias tree with them. On the first full run at ss_cold, die 2, every VVDD sat 5.4 to 5.8 mV and VBIAS 7.4 mV above the operating point at row 15's capture, and the macro bench stopped on its 5 mV check that the transient and the operating point read one die. Just before each row's precharge the same nodes sat within 3.5 mV. The bias tree now decouples VNW with 2.96 pF and VPW with 1.97 pF of MIM (design review, D9), which gives back about the share of the read's kick that the first drawing's wells took. With the 16 columns' wells, the followers then charge about 5.7 pF on VNW and 2.9 pF on VPW at wake, against 8.7 and 4.6 pF in the first drawing.

The script
----------

``layout/akaveil_column.tcl`` has 444 lines, against the 300 that the plan sets for the whole column. The cell takes 135 of them, the latch 100, the follower and decap 77, the assembly of the column 82 and the shared procedures 47. Each of the 60 devices of the cell, the latch and the follower is painted as its own shapes, with the wires that keep the pairs matched and the latch's inputs balanced, and the script was shortened until it still reads as one statement a line in the cell and the assembly. Reaching 300 lines would take several statements on most lines of the cell as well, as in the latch and the follower. The miss is recorded here, and the line count was not traded against the matching.

The read at ss_cold
-------------------

On the read bench (ideal rails) the compact column reads no cell against its operating point at any corner, and the weak forced cell pulls READ 47.2 and 37.8 mV past VMIDL at ss_cold (25.1 and 28.7 mV on the first drawing), 5.58 and 4.46 times the latch's offset. In the macro at ss_cold (CI of the first compact revision), 8 and 6 settled cells read against their operating point (1 and 2 on the first drawing), and on die 2 the model's flip fraction missed the transistors' by 2.5 points, a row that the first drawing met (0.09 points), so CI failed.

The first reading of die 2, row 0, column 0 put this down to the precharge edge: VMID fell from 347 to 232 mV, and as PRE opened VMIDL fell 14 mV and READ, which carries the selected cell's V3 node, 9 mV. The waveforms of all six misread cells of that die (READ, VMIDL, VMID, V2 and V3 around each strobe) then showed the cause. At row 0 every READ line had sat at VMID through the wake, yet VMID fell from 347 to 298 mV in the first 100 ns after ROW0 and PRE rose together, and to 236 mV by PRE's fall: the 16 selected cells drove VMID through their read lines for the whole precharge. At the later rows VMID stood at 100 to 236 mV as PRE fell. The six cells' stage-3 outputs sat at 24 to 107 mV at their operating points, so READ started at or just above them. Rows 10/12 and 0/0 started below or near their V3 and rose 10 and 20 mV against VMIDL; rows 6/12, 7/11 and 7/15 fell only 3 to 14 mV, and the latch, deciding at a common mode of 90 to 190 mV, read them against it. At tt the same overlap pulled VMID from 326 to 244 mV.

Two timings were run in the macro at ss_cold on both dies, with nothing else changed:

.. list-table::
   :header-rows: 1

   * - ROW rises
     - VMID as PRE falls (die 2)
     - settled cells read against their operating point
     - valid_bits
     - wake_us
   * - with PRE (3 cycles before it falls)
     - 100 to 236 mV
     - 8, 6
     - 248, 250
     - 6.2, 6.2
   * - 1 cycle before PRE falls
     - 235 mV at row 1 (VMID fell 70 mV in the first 50 ns of the row)
     - 7, 3
     - 249, 253
     - 6.2, 6.2
   * - as PRE falls
     - within 10 mV of 347 mV
     - 1, 0
     - 255, 256
     - 6.2, 4.9

ROW now rises as PRE falls (design review, D8). The row switch's own kick then lands on READ alone, in the direction that helps a cell that pulls READ up, the weak side at ss_cold. The cell left on die 1 (row 0, column 3) shows both effects: its V2 sat 23 mV below its operating point at row 0, so V3 waited 5 mV below VMID instead of at 52 mV, and 5 ns after PRE fell READ stood 25 mV above VMIDL; it fell back to 3.6 mV above by the strobe and read 1 against its operating point. The size of the row edge's kick with a cell selected has not been measured on its own (finding E5 of the design review asks for each edge's kick up to the latch's decision). On the read bench the forced cells, which pull READ up, now reach 87.1 and 71.5 mV at ss_cold (10.3 and 8.4 times the latch's offset).

The macro figures of this section come from ``signoff sim`` runs of the macro bench at ss_cold on both fixed-seed dies with the extracted compact column, one run for each timing, and the read bench's from ``signoff sim`` of the read bench at every corner with the new timing.

What is not drawn
-----------------

The column is drawn to abut 16 times, with every crossing line in metal 3 at the same height on both sides, but the macro's array was not drawn, so abutment was not checked. Each column has its own deep n-well and ring, and two such wells 2.4 um apart would break the kit's deep n-well spacing (dnwell.3). The macro must draw one deep n-well under all 16 columns.
