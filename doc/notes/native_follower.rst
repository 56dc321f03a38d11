Native follower output resistance
=================================

The first follower was one nfet_03v3_nvt of 2 um by 0.9 um, and its replica a single diode-connected native. VVDD came out 40 mV above the replica rail VR at tt. At 0.1 uA the native sits near its threshold, and its drain current rose from 111 nA to 320 nA as Vds went from 0.165 V to 1.24 V, so the follower at full VDDA carried more current than the diode at Vds = Vgs. The same output conductance put the line sensitivity near 76 mV/V.

Every native was then stacked three high on one gate (0.42 um by 0.9 um each), in the followers and in the replica alike. The stack shields the bottom device's drain, and the replica is built the same way, so the two densities match again. That stack held VVDD only to about 12 mV (one sigma) between columns, so the follower is now six natives of 1.26 um by 0.9 um (about 4 mV), and the replica two stacks of 12 at the same density.

Missing DIBL
------------

The model bins of 0.6 um and more hold no subthreshold DIBL (eta0 is zero), so a silicon follower may show more line sensitivity than the simulation. To bound it, the supply bench was run once with every native of the followers, of the replica rail and of the replica at 0.5 um, a bin that models DIBL, and with the column drawn again from that netlist. The line sensitivity came out at 7.6 to 10.9 mV/V over three corners and two dies, below the 0.9 um design's 10 to 13 mV/V, because the six-high stack shields the bottom drain. VVDD, however, rose to 0.66 to 0.72 V, about 80 mV above the 0.9 um design at tt, because the follower's drain sits at VDDA and DIBL lowers its threshold against the replica, whose drain sits at VBIAS. A silicon VVDD can therefore sit higher than the simulated one, and at ss_cold it could pass the specification's 0.70 V.

Runs
----

The first-version figures come from a schematic operating point of the bias tree and one column and from a single native device at tt. The mismatch spreads come from 30 schematic follower copies with the kit's mismatch models at tt. The 0.5 um figures come from ``signoff sim`` of the supply bench at tt, ss_cold and ff_hot with both fixed-seed dies, on a copy of the project with the natives changed and the column drawn and extracted again, made on the design of 2026-12-21 (before the replica diode was shortened from 4 um to 3 um). The 0.9 um figures come from the ``make crossings`` run of the same day.
