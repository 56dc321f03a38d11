Parasitics of the drawn column
==============================

The first drawn column passed DRC and LVS, and the macro then failed once it simulated the extracted column. Every net had a metal-2 track across the whole column width, and the tracks of one cell ran side by side over their full length. The extraction gave 10.1 fF between VM1 and V2 and 7.1 fF between V2 and V3, both across an inverting stage with a gain of about 15, and 2.9 fF from each row line, which swings 1.6 V, to V2. At ss_cold the stage-1 nodes jumped by 50 to 75 mV whenever a row line switched, the transient sat 20 mV from the operating point, and every bit of both dies read 1. The column's wiring came to 1498 fF.

Each cell is now drawn with local wiring in li1 and metal 1, so that only the column nets run through it, and each row line reaches only its own switch gate. ``layout/check_coupling.py`` reads the extracted netlist in ``make layout`` and fails when any of its limits is missed. The worst cell now has 0.43 fF between VM1 and V2, 0.48 fF between V2 and V3, no measurable coupling from a row line to VM1 or V2, and 3.0 and 3.2 fF in all on VM1 and V2. The column's wiring is 589 fF.

Two latch faults followed. The local copy of VMID, VMIDL, still carried the 14 fF capacitor that matched the schematic's estimate of READ, while the drawn READ line carries 36 fF of wiring and 8 fF of row-switch drains. The strobe kicked VMIDL further than READ, so 78 and 94 cells of the two dies read 1 against their operating point at tt and the ones fraction came to 0.86 and 0.88. The capacitor is now 3.95 um square (34 fF), so that VMIDL carries about what READ does. The latch's regenerative nodes were also unbalanced, with 14.2 fF on OP and 16.5 fF on ON. The upper rows of the latch are now mirrored about its axis, OP and ON agree within 0.2% and P1 and P2 within 0.7%, and the coupling check holds them within 3%.

The figures in this note come from Magic extractions of the column (``make layout``) and from macro bench runs on the extracted column at tt and ss_cold (signoff sim, both fixed-seed dies).
