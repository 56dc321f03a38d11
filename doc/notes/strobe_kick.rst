Strobe kick on READ
===================

The first drawn latch compared READ with VMIDL, a local copy of VMID behind a long NMOS, and coupled READ to its strobe inverter's output CKB by 2.6 fF in the extracted column, with no matching coupling on VMIDL. The READ bus and the CKB link ran side by side in metal 3 over the height of the latch. At every strobe READ fell against VMIDL by a median of 61 mV at tt and 60 mV at ss_cold within 1 ns, so a cell that had pulled READ up by less than that read 0. On the dies checked at ss_cold, 19 of 24 and 29 of 33 non-marginal cells that read against their operating point had READ above VMIDL by 4 to 57 mV 2 ns before the strobe. The same kick held back the first valid row at tt and pulled the ones fraction down. VPRE, from which READ was precharged, also sat 0.3 to 9.9 mV below VMID as PRE fell, because the READ lines shared their charge with it at each PRE rise.

The read was rebuilt so that the latch decides on the cell's own pull of READ:

- VMIDL is now precharged from VMID together with READ, through a switch matched to READ's, and floats with READ through the evaluation. The charge that PRE leaves and any error of the precharge level are common to both inputs. VPRE and its bank are gone, so every READ and VMIDL line is precharged from the one midpoint VMID.
- ROW rises with PRE, so the row switch's kick and the charge of the cell's stage-3 node are absorbed while both inputs are still held.
- The latch's devices were moved right of the READ bus. The VMIDL link runs beside it between two VSS shields in metal 3, and every other link lies beyond them. In the input pair's gate channel READ and VMIDL lie farthest from the devices, each between VDDA tracks, so the stubs of the clock devices end before them and both inputs cross the same tracks and links. The row line's last stretch under the READ bus is metal 1.

``layout/check_coupling.py`` now compares READ and VMIDL against every net that moves at a PRE, ROW or STROBE edge, and fails where the two differ by more than 0.1 fF. On the extracted column of this revision the largest difference is 0.093 fF, to each row line (READ 0.093 fF, VMIDL none, from the row switch's own gate and contacts), and the coupling to CKB is 0.084 fF on READ and 0.111 fF on VMIDL. READ carries 38.4 fF of wiring, up from 36.4 fF, because of the shield beside it. Note that the row edges now fall inside the precharge, where both inputs are held.

The figures in this note come from ``make layout`` (capacitance extraction of the drawn column) and, for the kicks, from the review's macro runs at tt and ss_cold on both fixed-seed dies of the extracted column before the change.
