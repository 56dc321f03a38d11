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

Every row runs two fixed-seed mismatch draws (seeds 1 and 2). The supply bench reads the macro's die and gives the range over its 16 columns. The column, reference and one-cell decks hold fewer devices, so their draws are other dies. Start-up is given as the range over the supply ramp and the enable edge.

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
     - 0.647 to 0.661
     - 0.507 to 0.518
     - 0.573 to 0.585
     - 0.622 to 0.633
     - 0.492 to 0.503
     - 0.668 to 0.683
   * -
     -
     - 2
     - 0.656 to 0.669
     - 0.514 to 0.524
     - 0.580 to 0.593
     - 0.630 to 0.641
     - 0.499 to 0.509
     - 0.677 to 0.691
   * - Macro line sensitivity (mV/V)
     - at most 20
     - 1
     - 10.3 to 12.1
     - 10.9 to 12.5
     - 9.5 to 11.1
     - 11.4 to 13.1
     - 10.1 to 11.7
     - 11.2 to 13.1
   * -
     -
     - 2
     - 10.1 to 11.3
     - 11.0 to 12.0
     - 9.4 to 10.6
     - 11.2 to 12.3
     - 10.2 to 11.2
     - 10.9 to 12.3
   * - Extracted column VVDD (V)
     - 0.33 to 0.70
     - 1
     - 0.654
     - 0.511
     - 0.578
     - 0.626
     - 0.496
     - 0.675
   * -
     -
     - 2
     - 0.653
     - 0.516
     - 0.579
     - 0.631
     - 0.501
     - 0.674
   * - Extracted column line sensitivity (mV/V)
     - at most 20
     - 1
     - 10.2
     - 10.7
     - 9.4
     - 11.2
     - 9.9
     - 11.1
   * -
     -
     - 2
     - 10.6
     - 11.5
     - 9.9
     - 11.8
     - 10.7
     - 11.5
   * - Reference start-up (us), ramp to edge
     - at most 1.5
     - 1
     - 0.505 to 0.605
     - 0.390 to 0.465
     - 0.445 to 0.520
     - 0.435 to 0.520
     - 0.495 to 0.580
     - 0.380 to 0.455
   * -
     -
     - 2
     - 0.450 to 0.565
     - 0.365 to 0.440
     - 0.415 to 0.490
     - 0.405 to 0.495
     - 0.465 to 0.545
     - 0.355 to 0.430
   * - Reference loop gain (dB)
     - at most -3
     - 1
     - -7.01
     - -7.22
     - -7.22
     - -7.23
     - -7.27
     - -7.20
   * -
     -
     - 2
     - -7.34
     - -7.48
     - -7.52
     - -7.53
     - -7.55
     - -7.51
   * - One-cell VVDD (V)
     - 0.33 to 0.70
     - 1
     - 0.665
     - 0.576
     - 0.596
     - 0.666
     - 0.559
     - 0.687
   * -
     -
     - 2
     - 0.659
     - 0.579
     - 0.589
     - 0.666
     - 0.562
     - 0.680
   * - One-cell settling (us)
     - at most 2.5 (stretch)
     - 1
     - 1.19
     - 0.62
     - 0.56
     - 0.87
     - 0.75
     - 0.72
   * -
     -
     - 2
     - 1.40
     - 0.58
     - 0.53
     - 0.67
     - 0.69
     - 0.95

Every row holds at every crossing, and ``signoff run`` of the crossings ends with SIGNOFF PASS. The highest VVDD is 0.691 V, at ss_low_rc on the second die. The first run of the crossings, on the design with a replica diode of 4 um, reached 0.702 V there, because the low resistor raises I_REF by about 40% and the locked ss_cold corner pairs slow devices with high resistors. The replica diode was shortened to 3 um, which lowered VVDD by about 11 mV, and ss_low_rc stays a row of the crossings' own configuration. The one-cell bench did not run in that first run, because its deck did not include the follower's netlist once the follower moved into the drawn column. It now includes it.

The figures in this note come from the ``make crossings`` run of 2026-12-22 on the design as committed, with the reference, the bias tree, the one-cell deck's follower and cell as schematics and the column extracted from its layout.
