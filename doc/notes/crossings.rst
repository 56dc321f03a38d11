Corner crossings
================

VVDD is one native Vgs at the density that I_REF sets, and I_REF is set by a
high-resistance poly resistor. The kit moves the resistor and the MIM
capacitors on their own corners, apart from the transistors, and the locked
corners move them together with the devices. The highest and lowest VVDD can
therefore lie at corners that the sign-off never runs. Before the corners count
as closed, you run the short benches once, outside CI, at the crossings that
the supply range (1.62 to 1.98 V) and the temperature range (0 to 70 C) allow.

Running the crossings
---------------------

``make crossings`` draws and extracts the column (``make layout``), then runs
``signoff run crossings/akaveil_crossings.toml``. The report is written to
``build/signoff/akaveil_crossings/report.json`` and the table to
``build/signoff/akaveil_crossings/spec/table.md``. The simulations take about
two minutes. CI does not run this target.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDDA (V)
     - Temperature (C)
     - R and C
   * - ss_0c_1v62
     - ss
     - 1.62
     - 0
     - high
   * - ff_70c_1v62
     - ff
     - 1.62
     - 70
     - low
   * - sf_27c
     - sf
     - 1.8
     - 27
     - typical
   * - fs_27c
     - fs
     - 1.8
     - 27
     - typical
   * - ff_high_rc
     - ff
     - 1.62
     - 70
     - high
   * - ss_low_rc
     - ss
     - 1.98
     - 0
     - low

The two passive crossings are placed where VVDD comes closest to its limits.
At ff_high_rc the high resistor gives the fast devices their least bias current
while the hot cells draw the most from VVDD, and 1.62 V is the low end of the
line, so VVDD is at its lowest. At ss_low_rc the low resistor gives the slow,
cold devices their largest bias current, and 1.98 V is the high end of the
line, so VVDD is at its highest. The two supply benches still sweep VDDA from
1.62 V, so the headroom at low supply is checked at both.

Results
-------

Every row runs two fixed-seed mismatch draws (seeds 1 and 2). The supply bench
reads the macro's die and gives the range over its 16 columns. The column and
reference decks hold fewer devices, so their draws are other dies. Start-up is
given for the supply ramp, then for the enable edge. The reference current has
no limit and is listed because it explains the failure below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Seed
     - ss_0c_1v62
     - ff_70c_1v62
     - sf_27c
     - fs_27c
     - ff_high_rc
     - ss_low_rc
   * - Macro VVDD (V)
     - 0.33 to 0.70
     - 1
     - 0.666 to 0.675
     - 0.518 to 0.529
     - 0.590 to 0.599
     - 0.635 to 0.642
     - 0.502 to 0.513
     - 0.689 to 0.698
   * -
     -
     - 2
     - 0.671 to 0.680
     - 0.526 to 0.535
     - 0.595 to 0.604
     - 0.642 to 0.651
     - 0.510 to 0.519
     - 0.693 to 0.702 (missed)
   * - Macro line sensitivity (mV/V)
     - at most 20
     - 1
     - 10.8 to 12.1
     - 11.2 to 12.4
     - 10.1 to 11.3
     - 11.7 to 13.0
     - 10.3 to 11.5
     - 11.8 to 13.2
   * -
     -
     - 2
     - 10.8 to 12.3
     - 11.4 to 12.9
     - 10.2 to 11.6
     - 11.8 to 13.4
     - 10.6 to 12.0
     - 11.8 to 13.5
   * - Extracted column VVDD (V)
     - 0.33 to 0.70
     - 1
     - 0.672
     - 0.523
     - 0.596
     - 0.639
     - 0.507
     - 0.695
   * -
     -
     - 2
     - 0.676
     - 0.531
     - 0.600
     - 0.647
     - 0.515
     - 0.699
   * - Extracted column line sensitivity (mV/V)
     - at most 20
     - 1
     - 11.2
     - 11.7
     - 10.4
     - 12.2
     - 10.8
     - 12.2
   * -
     -
     - 2
     - 11.7
     - 12.2
     - 11.0
     - 12.6
     - 11.3
     - 12.8
   * - Reference start-up (us)
     - at most 1.5
     - 1
     - 0.510, 0.605
     - 0.390, 0.465
     - 0.445, 0.520
     - 0.435, 0.520
     - 0.495, 0.580
     - 0.380, 0.455
   * -
     -
     - 2
     - 0.450, 0.565
     - 0.365, 0.440
     - 0.415, 0.490
     - 0.405, 0.495
     - 0.465, 0.545
     - 0.355, 0.430
   * - Reference loop gain (dB)
     - at most -3
     - 1
     - -7.01
     - -7.22
     - -7.22
     - -7.23
     - -7.27
     - -7.19
   * -
     -
     - 2
     - -7.34
     - -7.48
     - -7.52
     - -7.53
     - -7.55
     - -7.51
   * - Reference current (uA)
     - none
     - 1
     - 0.191
     - 0.296
     - 0.236
     - 0.237
     - 0.220
     - 0.273
   * -
     -
     - 2
     - 0.206
     - 0.314
     - 0.252
     - 0.253
     - 0.234
     - 0.291
   * - One-cell VVDD (V)
     - 0.33 to 0.70
     - 1 and 2
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
   * - One-cell settling (us)
     - at most 2.5 (stretch)
     - 1 and 2
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run

The run ended with ``SIGNOFF FAIL``. The macro VVDD row missed at ss_low_rc,
and the one-cell rows have no figures because their bench did not run. The
line sensitivity, the extracted column and the reference met their limits at
every crossing.

VVDD above 0.70 V at ss_low_rc
------------------------------

On seed 2 at ss_low_rc, columns 2 and 4 of the macro reach 0.7024 V and
0.7017 V against the specification's 0.70 V. The extracted column alone
reaches 0.699 V on its own die. On the same die VVDD is about 23 mV higher than
at ss_0c_1v62. The supply step from 1.62 to 1.98 V accounts for at most 4.5 mV
of that (11.8 and 12.5 mV/V in those two columns). The rest comes from the low
resistor, which raises I_REF by about 40% in the reference deck and lifts every
Vgs of the replica with it. The locked ss_cold corner pairs the slow
devices with high passives, so it cannot show this case. As the specification
asks, the bias must be mended with ss_low_rc kept as a row, or the case must be
listed as open.

One-cell settling bench
-----------------------

All 12 runs of the one-cell settling bench (``benches/cell_settling.sp``)
stopped in ngspice with ``unknown subckt`` on ``akaveil_follower``. The deck
instantiates the follower by name, but the follower is no longer a cell of the
configuration, because it now lies inside the drawn column, which is simulated
extracted and flat. The deck does not include the follower's netlist either.
The run therefore has no cell_settle_us, cell_vvdd_v or cell_vnw_v, the
one-cell VVDD row is reported as an error, and the settling stretch row was not
measured. The bench was not changed for this run. If the deck includes
``spice/akaveil_follower.spice`` itself, as the column deck includes the
reference and the bias tree, it can run at the crossings.

The figures in this note come from the ``make crossings`` run of 2026-12-21,
with the reference and the bias tree simulated from their schematics and the
column extracted from its layout. The sign-off table marks them as met or
missed on the schematic, because every bench holds schematic blocks beside the
extracted column.
