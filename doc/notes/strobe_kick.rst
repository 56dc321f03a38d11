Strobe kick on READ
===================

The first drawn latch compared READ with VMIDL, a local copy of VMID behind a long NMOS, and coupled READ to its strobe inverter's output CKB by 2.6 fF in the extracted column, with no matching coupling on VMIDL. The READ bus and the CKB link ran side by side in metal 3 over the height of the latch. At every strobe READ fell against VMIDL by a median of 61 mV at tt and 60 mV at ss_cold within 1 ns, so a cell that had pulled READ up by less than that read 0. On the dies checked at ss_cold, 19 of 24 and 29 of 33 non-marginal cells that read against their operating point had READ above VMIDL by 4 to 57 mV 2 ns before the strobe. The same kick held back the first valid row at tt and pulled the ones fraction down. VPRE, from which READ was precharged, also sat 0.3 to 9.9 mV below VMID as PRE fell, because the READ lines shared their charge with it at each PRE rise.

The read was rebuilt so that the latch decides on the cell's own pull of READ:

- VMIDL is now precharged from VMID together with READ, through a switch matched to READ's, and floats with READ through the evaluation. The charge that PRE leaves and any error of the precharge level are common to both inputs. VPRE and its bank are gone, so every READ and VMIDL line is precharged from the one midpoint VMID.
- ROW rises with PRE, so the row switch's kick and the charge of the cell's stage-3 node are absorbed while both inputs are still held.
- The latch's devices were moved right of the READ bus. The VMIDL link runs beside it between two VSS shields in metal 3, and every other link lies beyond them. In the input pair's gate channel READ and VMIDL lie farthest from the devices, each between VDDA tracks, so the stubs of the clock devices end before them and both inputs cross the same tracks and links. The row line's last stretch under the READ bus is metal 1.

``layout/check_coupling.py`` now compares READ and VMIDL against every net that moves at a PRE, ROW or STROBE edge, and fails where the two differ by more than 0.1 fF. On the extracted column of this revision the largest difference is 0.093 fF, to each row line (READ 0.093 fF, VMIDL none, from the row switch's own gate and contacts), and the coupling to CKB is 0.084 fF on READ and 0.111 fF on VMIDL. READ carries 38.4 fF of wiring, up from 36.4 fF, because of the shield beside it. Note that the row edges now fall inside the precharge, where both inputs are held.

With these changes READ - VMIDL moved by less than 1 mV through the strobe edge in the misread cells of the macro at ss_cold, while both inputs rose by about 29 mV together. The macro reads every bit valid at tt and ff_hot, the first valid row comes 4.9 us after EN there, and no cell reads against its operating point at those corners. On the short read bench an empty read (no row selected) moves READ - VMIDL by 0.4 to 1.1 mV at the PRE edges at every corner. The STROBE edges move it by up to 3.4 mV at tt, 3.2 mV at ss_cold and 13.6 mV at ff_hot, because at tt and ff_hot the latch decides within 1 ns on the empty read, and the figure then holds its kickback through the input pair as it regenerates and resets. This misses the 2 mV budget, a stretch row.

With the row selected during the precharge, a decided cell already pulls READ through the precharge switch. At the instant PRE falls READ lies up to 2.4 mV from VMIDL at tt and 5.7 mV at ss_cold in the macro, always the way the cell reads. The rule that READ lie within 1 mV of VMIDL as PRE falls is therefore judged against the cell's operating point only, and on the magnitude for marginal cells.

The read bench also sizes the window. Its cell at three times its noise pulls READ 13.2 and 9.8 mV past VMIDL by the strobe at ss_cold, and its cell of 3 mV against a stage-3 trip point 10 mV away 26.8 and 22.0 mV, against a latch offset of 8.2 mV (one sigma, from the schematic latch's sensitivity to each device's threshold). The first cell reaches 1.6 and 1.2 times the offset where the read window needs 3. A longer evaluation would push the first strobe past the 5 us wake unless the wake wait shrinks, so the default timing (37, 3, 8) is kept, and the row stays open as one attempt.

Later, on the compact column, the row was taken out of the precharge again. With ROW raised with PRE, the 16 selected cells drove the one VMID through their read lines for the whole precharge, and at ss_cold pulled it from 347 mV to between 100 and 236 mV by the time PRE fell, so READ and VMIDL were sampled at or below the stage-3 output of cells that read 0 (see the note on the compact column, the read at ss_cold). ROW now rises on the clock edge on which PRE falls. The row switch's own kick then lands on READ alone, in the direction that favours a cell pulling READ up, and the charge of the cell's stage-3 node divides into READ toward the cell's side.

The figures in this note come from ``make layout`` (capacitance extraction of the drawn column), from the review's macro runs at tt and ss_cold on both fixed-seed dies of the extracted column before the change, from ``make corners`` on 2026-12-22 after it, and from ``signoff sim`` runs of the short read bench (extracted column, its own die) at every corner.
