Die fingerprint of the transient
================================

The macro bench prints the fingerprint of its awake operating point (VM1 of cells 0/0, 7/7 and 15/15, VVDD of column 0 and VNW) and compares the operating point with the transient. The first plan asked for 0.1 mV between the two, and the transient never came that close. Sampled 10 ns before EN falls or 10 ns before the last capture edge, it sat 0.4 to 3.8 mV from the operating point at every corner. On nodes near 0.6 V, ngspice's transient tolerance (reltol of 1e-3) is itself about 0.6 mV, and VVDD still carries the load of the last row. A tighter tolerance would take the run past its CPU budget.

The comparison covers 20 nodes, VM1 of the three fingerprint cells, VVDD of all 16 columns and VNW, 10 ns before the capture edge of row 15, within 5 mV. These nodes spread by 13 to 17 mV between dies, so 20 of them within 5 mV still tell dies apart. The operating point is held to the enrolled fingerprint within 0.1 mV at tt, where two operating points of one die agree exactly.

With the first drawn column the transient sat 20 mV from the operating point at ss_cold, because the row lines coupled into the cells' internal nodes (see the note on the column's parasitics). The check stopped that run, as it should.

The figures in this note come from schematic and extracted runs of the macro bench (signoff sim, both fixed-seed dies) at the corners named, made while the design changed.
